# clock_tree: routed proof of ifpac_12t, and the same tree in sky130_fd_sc_hd

Written by `flow/block/run_block.py report` from `build/block/*/results.json` (`make block`). Do not edit.

Design `tests/cases/clock_tree.v`: clk -> clkbuf_16 -> 4 x clkbuf_8 -> 16 x clkinv_4 -> 64 x inv_1 -> leaf[63:0]
(fanout 4 per level, leaves in phase with clk), plus every other logic and tie cell off the tree; the logic gates
in one chain d -> nand2_1 .. and2_4 -> gate_q, each side input on a tie cell (non-controlling). The tree is the
design: no CTS, no resizing, no buffering. Same script, same utilization (40 %), same SDC for both platforms
(`flow/block/clock_tree.sdc`: 100 ps input transition, 2 fF on every output, clock period 10 ns).

## Physical proof (ifpac_12t)

| check | result |
|---|---|
| detailed route violations (TritonRoute, met1-met5) | 0 |
| merged GDS (def2stream: routed DEF + our cell GDS) | ok, all LEF cells have GDS |
| Magic drc(full) on the merged GDS | 0 errors  |
| KLayout sky130A_mr.drc feol beol offgrid | 0 errors  |
| netgen LVS: Magic extraction vs `write_verilog -include_pwr_gnd`, cells from `views/spice/ifpac_12t.spice` | Circuits match uniquely. |
| netgen LVS, cells as black boxes from `views/verilog/ifpac_12t.pp.v` (power pins; tap/fill ignored: no devices) | Circuits match uniquely. |
| the same with a pp.v copy whose inv_1 lacks VPB (fault control) | Top level cell failed pin matching. |
| instances | and2_2 1, and2_4 1, buf_1 1, buf_12 1, buf_16 1, buf_2 1, buf_4 1, buf_8 1, bufh_1 1, bufh_12 1, bufh_16 1, bufh_2 1, bufh_4 1, bufh_8 1, clkbuf_16 1, clkbuf_2 1, clkbuf_20 1, clkbuf_24 1, clkbuf_4 1, clkbuf_8 4, clkbufh_16 1, clkbufh_2 1, clkbufh_20 1, clkbufh_24 1, clkbufh_4 1, clkbufh_8 1, clkinv_16 1, clkinv_2 1, clkinv_4 16, clkinv_8 1, clkinvh_16 1, clkinvh_2 1, clkinvh_4 1, clkinvh_8 1, decap_4 45, decap_8 86, diode_2 1, fill_1 56, fill_2 43, inv_1 65, inv_12 1, inv_16 1, inv_2 1, inv_4 1, inv_8 1, invh_1 1, invh_12 1, invh_16 1, invh_2 1, invh_4 1, invh_8 1, nand2_1 1, nand2_2 1, nand2_4 1, nor2_1 1, nor2_2 1, nor2_4 1, tap_1 32, tiehi_1 1, tielo_1 1 |

## Clock tree: ours vs the kit

Latency = arrival at the leaf minus the clk edge at the input port, with the OpenRCX parasitics of the routed
block (SPEF) in OpenSTA; skew = max - min over the 64 leaves. `A` = leaf input (the sinks of the tree);
`Y` = leaf output (includes the inv_1 and its routed wire to the output pin). Clock edge = the clk edge.

| quantity | ifpac_12t | sky130_fd_sc_hd |
|---|---|---|
| **tt_025C_1v80** liberty | `ifpac_12t__tt_025C_1v80.lib` | `sky130_fd_sc_hd__tt_025C_1v80.lib` |
| tt_025C_1v80, clk rise: latency max / min at leaf A (ps) | 360.3 / 341.6 | 393.5 / 367.2 |
| tt_025C_1v80, clk rise: skew at leaf A (ps) | 18.7 | 26.3 |
| tt_025C_1v80, clk rise: latency max / min at leaf Y (ps) | 421.0 / 391.8 | 449.1 / 411.3 |
| tt_025C_1v80, clk rise: skew at leaf Y (ps) | 29.2 | 37.8 |
| tt_025C_1v80, clk rise: worst slew at leaf A (ps, lib thresholds) | 31.1 | 50.8 |
| tt_025C_1v80, clk fall: latency max / min at leaf A (ps) | 383.8 / 364.8 | 404.6 / 384.8 |
| tt_025C_1v80, clk fall: skew at leaf A (ps) | 19.0 | 19.8 |
| tt_025C_1v80, clk fall: latency max / min at leaf Y (ps) | 423.4 / 396.2 | 443.2 / 414.5 |
| tt_025C_1v80, clk fall: skew at leaf Y (ps) | 27.2 | 28.7 |
| tt_025C_1v80, clk fall: worst slew at leaf A (ps, lib thresholds) | 36.5 | 46.8 |
| tt_025C_1v80: switched capacitance per edge (fF) | 648.0 | 611.1 |
| tt_025C_1v80: switching energy per clock edge, 1/2 C V^2 (fJ, V = 1.80/1.80) | 1049.7 | 990.0 |
| tt_025C_1v80: report_power (internal + switching) per edge at 100 MHz (fJ) | 1673.5 | 1621.6 |
| tt_025C_1v80: logic-gate chain d -> gate_q, d rise / fall (ps) | 748.4 / 737.7 | 662.2 / 707.9 |
| **ss_100C_1v60** liberty | `ifpac_12t__ss_100C_1v60.lib` | `sky130_fd_sc_hd__ss_100C_1v60.lib` |
| ss_100C_1v60, clk rise: latency max / min at leaf A (ps) | 491.2 / 465.6 | 676.4 / 635.5 |
| ss_100C_1v60, clk rise: skew at leaf A (ps) | 25.6 | 40.9 |
| ss_100C_1v60, clk rise: latency max / min at leaf Y (ps) | 574.2 / 532.5 | 767.5 / 706.7 |
| ss_100C_1v60, clk rise: skew at leaf Y (ps) | 41.7 | 60.8 |
| ss_100C_1v60, clk rise: worst slew at leaf A (ps, lib thresholds) | 44.7 | 85.8 |
| ss_100C_1v60, clk fall: latency max / min at leaf A (ps) | 500.0 / 476.1 | 677.0 / 645.4 |
| ss_100C_1v60, clk fall: skew at leaf A (ps) | 23.9 | 31.6 |
| ss_100C_1v60, clk fall: latency max / min at leaf Y (ps) | 558.3 / 522.0 | 752.0 / 702.8 |
| ss_100C_1v60, clk fall: skew at leaf Y (ps) | 36.3 | 49.2 |
| ss_100C_1v60, clk fall: worst slew at leaf A (ps, lib thresholds) | 44.8 | 75.2 |
| ss_100C_1v60: switched capacitance per edge (fF) | 642.8 | 607.9 |
| ss_100C_1v60: switching energy per clock edge, 1/2 C V^2 (fJ, V = 1.60/1.60) | 822.7 | 778.0 |
| ss_100C_1v60: report_power (internal + switching) per edge at 100 MHz (fJ) | 1334.3 | 1309.7 |
| ss_100C_1v60: logic-gate chain d -> gate_q, d rise / fall (ps) | 1064.0 / 1031.0 | 1282.0 / 1344.0 |
| logic cell area, all instanced logic and tie cells (um^2) | 1351.3 | 1082.3 |
| core area at 40 % utilization (um^2) | 3310.7 (57.96 x 57.12 um) | 2522.4 (51.52 x 48.96 um) |
| die area (um^2) | 4383.1 | 3609.0 |
| taps / decap+filler instances | 32 / 230 | 30 / 245 |
| route violations | 0 | 0 |

Energy method: switched capacitance = sum over every net an edge of clk toggles (the clk input net, the
outputs of the root, of the 4 + 16 inner drivers and of the 64 leaves, each with its 2 fF output load) of the
driver-pin load reported by OpenSTA (Liberty pin caps + SPEF wire caps); energy per edge = 1/2 C V^2 (a
rising edge draws C V^2 from the supply, a falling one none, so 1/2 C V^2 per edge on average). It leaves out
the cells' internal (short-circuit and internal-node) energy; `report_power` includes it where the Liberty has
power tables (both libraries have them), at a 10 ns period, 2 edges per period.

## Every corner

Same PVT names on both sides: the kit's Liberty files are read in place from
`$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib` at every corner name we characterise that the kit also has;
ours only: ss_125C_1v62, ff_n40C_1v98, ss_n40C_1v62. Latency = max over the 64 leaves at leaf A; ours / kit.

| corner | latency rise (ps) | latency fall (ps) | skew rise / fall (ps) | worst slew at A rise / fall (ps) | energy per edge 1/2 C V^2 (fJ) | gate chain d rise, fall (ps) |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 360.3 / 393.5 | 383.8 / 404.6 | 18.7, 19.0 / 26.3, 19.8 | 31.1, 36.5 / 50.8, 46.8 | 1049.7 / 990.0 | 748.4, 737.7 / 662.2, 707.9 |
| ss_125C_1v62 | 482.8 / - | 484.4 / - | 25.7, 23.2 / - | 45.4, 43.7 / - | 848.5 / - | 1029.0, 990.7 / - |
| ff_n40C_1v98 | 275.1 / - | 314.5 / - | 14.4, 16.3 / - | 23.7, 31.7 / - | 1280.9 / - | 557.7, 558.5 / - |
| ss_n40C_1v62 | 487.1 / - | 539.9 / - | 23.9, 27.8 / - | 36.4, 51.8 / - | 819.6 / - | 1144.0, 1159.0 / - |
| tt_100C_1v80 | 368.0 / 398.8 | 374.8 / 393.9 | 19.5, 18.7 / 26.8, 20.0 | 34.2, 36.5 / 55.5, 47.7 | 1063.8 / 1007.5 | 742.8, 718.2 / 673.7, 694.9 |
| ss_100C_1v60 | 491.2 / 676.4 | 500.0 / 677.0 | 25.6, 23.9 / 40.9, 31.6 | 44.7, 44.8 / 85.8, 75.2 | 822.7 / 778.0 | 1064.0, 1031.0 / 1282.0, 1344.0 |
| ss_n40C_1v60 | 499.0 / 708.9 | 554.2 / 793.1 | 24.3, 28.7 / 43.6, 38.5 | 37.0, 53.4 / 71.6, 92.1 | 798.2 / 742.2 | 1181.0, 1197.0 / 1344.0, 1536.0 |
| ff_100C_1v95 | 298.7 / 285.6 | 311.0 / 282.1 | 16.0, 16.2 / 19.3, 15.8 | 28.4, 32.6 / 45.3, 37.3 | 1267.6 / 1192.2 | 579.8, 559.5 / 443.6, 457.7 |
| ff_n40C_1v95 | 280.4 / 269.5 | 320.3 / 289.6 | 14.7, 16.6 / 18.2, 14.7 | 24.0, 32.2 / 39.2, 36.2 | 1240.8 / 1162.7 | 570.6, 570.8 / 418.9, 467.3 |

Kit tie cells: two conb_1 (HI, LO). The kit run skips GDS/DRC/LVS (not this library's cells).

Wall times depend on the machine and its load; the flow prints them (and keeps them in
`build/block/<platform>/results.json`), this report does not.

