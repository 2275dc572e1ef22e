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
| instances | and2_2 1, and2_4 1, buf_1 1, buf_12 1, buf_16 1, buf_2 1, buf_4 1, buf_8 1, bufh_1 1, bufh_12 1, bufh_16 1, bufh_2 1, bufh_4 1, bufh_8 1, clkbuf_16 1, clkbuf_2 1, clkbuf_20 1, clkbuf_24 1, clkbuf_4 1, clkbuf_8 4, clkbufh_16 1, clkbufh_2 1, clkbufh_20 1, clkbufh_24 1, clkbufh_4 1, clkbufh_8 1, clkinv_16 1, clkinv_2 1, clkinv_4 16, clkinv_8 1, clkinvh_16 1, clkinvh_2 1, clkinvh_4 1, clkinvh_8 1, decap_4 39, decap_8 90, diode_2 1, fill_1 50, fill_2 40, inv_1 65, inv_12 1, inv_16 1, inv_2 1, inv_4 1, inv_8 1, invh_1 1, invh_12 1, invh_16 1, invh_2 1, invh_4 1, invh_8 1, nand2_1 1, nand2_2 1, nand2_4 1, nor2_1 1, nor2_2 1, nor2_4 1, tap_1 32, tiehi_1 1, tielo_1 1 |

## Clock tree: ours vs the kit

Latency = arrival at the leaf minus the clk edge at the input port, with the OpenRCX parasitics of the routed
block (SPEF) in OpenSTA; skew = max - min over the 64 leaves. `A` = leaf input (the sinks of the tree);
`Y` = leaf output (includes the inv_1 and its routed wire to the output pin). Clock edge = the clk edge.

| quantity | ifpac_12t | sky130_fd_sc_hd |
|---|---|---|
| **tt_025C_1v80** liberty | `ifpac_12t__tt_025C_1v80.lib` | `sky130_fd_sc_hd__tt_025C_1v80.lib` |
| tt_025C_1v80, clk rise: latency max / min at leaf A (ps) | 352.6 / 336.2 | 393.5 / 367.2 |
| tt_025C_1v80, clk rise: skew at leaf A (ps) | 16.4 | 26.3 |
| tt_025C_1v80, clk rise: latency max / min at leaf Y (ps) | 416.3 / 386.6 | 449.1 / 411.3 |
| tt_025C_1v80, clk rise: skew at leaf Y (ps) | 29.7 | 37.8 |
| tt_025C_1v80, clk rise: worst slew at leaf A (ps, lib thresholds) | 27.5 | 50.8 |
| tt_025C_1v80, clk fall: latency max / min at leaf A (ps) | 376.6 / 360.0 | 404.6 / 384.8 |
| tt_025C_1v80, clk fall: skew at leaf A (ps) | 16.6 | 19.8 |
| tt_025C_1v80, clk fall: latency max / min at leaf Y (ps) | 416.6 / 392.4 | 443.2 / 414.5 |
| tt_025C_1v80, clk fall: skew at leaf Y (ps) | 24.2 | 28.7 |
| tt_025C_1v80, clk fall: worst slew at leaf A (ps, lib thresholds) | 32.0 | 46.8 |
| tt_025C_1v80: switched capacitance per edge (fF) | 637.9 | 611.1 |
| tt_025C_1v80: switching energy per clock edge, 1/2 C V^2 (fJ, V = 1.80/1.80) | 1033.5 | 990.0 |
| tt_025C_1v80: report_power (internal + switching) per edge at 100 MHz (fJ) | 1658.2 | 1621.6 |
| tt_025C_1v80: logic-gate chain d -> gate_q, d rise / fall (ps) | 826.8 / 789.8 | 662.2 / 707.9 |
| **ss_100C_1v60** liberty | `ifpac_12t__ss_100C_1v60.lib` | `sky130_fd_sc_hd__ss_100C_1v60.lib` |
| ss_100C_1v60, clk rise: latency max / min at leaf A (ps) | 481.1 / 458.5 | 676.4 / 635.5 |
| ss_100C_1v60, clk rise: skew at leaf A (ps) | 22.6 | 40.9 |
| ss_100C_1v60, clk rise: latency max / min at leaf Y (ps) | 567.0 / 525.7 | 767.5 / 706.7 |
| ss_100C_1v60, clk rise: skew at leaf Y (ps) | 41.3 | 60.8 |
| ss_100C_1v60, clk rise: worst slew at leaf A (ps, lib thresholds) | 38.5 | 85.8 |
| ss_100C_1v60, clk fall: latency max / min at leaf A (ps) | 490.5 / 469.3 | 677.0 / 645.4 |
| ss_100C_1v60, clk fall: skew at leaf A (ps) | 21.2 | 31.6 |
| ss_100C_1v60, clk fall: latency max / min at leaf Y (ps) | 549.3 / 516.2 | 752.0 / 702.8 |
| ss_100C_1v60, clk fall: skew at leaf Y (ps) | 33.1 | 49.2 |
| ss_100C_1v60, clk fall: worst slew at leaf A (ps, lib thresholds) | 39.2 | 75.2 |
| ss_100C_1v60: switched capacitance per edge (fF) | 632.7 | 607.9 |
| ss_100C_1v60: switching energy per clock edge, 1/2 C V^2 (fJ, V = 1.60/1.60) | 809.8 | 778.0 |
| ss_100C_1v60: report_power (internal + switching) per edge at 100 MHz (fJ) | 1322.1 | 1309.7 |
| ss_100C_1v60: logic-gate chain d -> gate_q, d rise / fall (ps) | 1165.0 / 1097.0 | 1282.0 / 1344.0 |
| logic cell area, all instanced logic and tie cells (um^2) | 1358.8 | 1082.3 |
| core area at 40 % utilization (um^2) | 3310.7 (57.96 x 57.12 um) | 2522.4 (51.52 x 48.96 um) |
| die area (um^2) | 4404.3 | 3609.0 |
| taps / decap+filler instances | 32 / 219 | 30 / 245 |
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
| tt_025C_1v80 | 352.6 / 393.5 | 376.6 / 404.6 | 16.4, 16.6 / 26.3, 19.8 | 27.5, 32.0 / 50.8, 46.8 | 1033.5 / 990.0 | 826.8, 789.8 / 662.2, 707.9 |
| ss_125C_1v62 | 472.6 / - | 475.0 / - | 22.4, 20.6 / - | 39.1, 38.7 / - | 835.3 / - | 1125.0, 1055.0 / - |
| ff_n40C_1v98 | 269.1 / - | 308.5 / - | 12.7, 13.9 / - | 21.3, 27.6 / - | 1261.1 / - | 621.7, 599.7 / - |
| ss_n40C_1v62 | 476.4 / - | 529.4 / - | 21.3, 23.4 / - | 31.6, 43.9 / - | 806.3 / - | 1257.0, 1230.0 / - |
| tt_100C_1v80 | 360.4 / 398.8 | 367.6 / 393.9 | 17.1, 16.5 / 26.8, 20.0 | 30.2, 32.5 / 55.5, 47.7 | 1047.4 / 1007.5 | 817.7, 769.1 / 673.7, 694.9 |
| ss_100C_1v60 | 481.1 / 676.4 | 490.5 / 677.0 | 22.6, 21.2 / 40.9, 31.6 | 38.5, 39.2 / 85.8, 75.2 | 809.8 / 778.0 | 1165.0, 1097.0 / 1282.0, 1344.0 |
| ss_n40C_1v60 | 488.0 / 708.9 | 543.3 / 793.1 | 21.7, 24.1 / 43.6, 38.5 | 32.2, 45.3 / 71.6, 92.1 | 785.4 / 742.2 | 1297.0, 1270.0 / 1344.0, 1536.0 |
| ff_100C_1v95 | 292.5 / 285.6 | 305.0 / 282.1 | 14.0, 13.9 / 19.3, 15.8 | 25.3, 29.1 / 45.3, 37.3 | 1248.4 / 1192.2 | 641.0, 599.3 / 443.6, 457.7 |
| ff_n40C_1v95 | 274.2 / 269.5 | 314.1 / 289.6 | 12.9, 14.1 / 18.2, 14.7 | 21.6, 28.0 / 39.2, 36.2 | 1221.7 / 1162.7 | 636.0, 612.5 / 418.9, 467.3 |

Kit tie cells: two conb_1 (HI, LO). The kit run skips GDS/DRC/LVS (not this library's cells).

Wall times depend on the machine and its load; the flow prints them (and keeps them in
`build/block/<platform>/results.json`), this report does not.

