# clock_tree: routed proof of ifpac_12t, and the same tree in sky130_fd_sc_hd

Written by `flow/block/run_block.py report` from `build/block/*/results.json` (`make block`). Do not edit.

Design `tests/cases/clock_tree.v`: clk -> clkbuf_16 -> 4 x clkbuf_8 -> 16 x clkinv_4 -> 64 x inv_1 -> leaf[63:0]
(fanout 4 per level, leaves in phase with clk), plus every other logic and tie cell off the tree; the logic gates
in one chain d -> nand2_1 .. and2_4 -> clkmux2_2 -> clkmux2_4 -> gate_q, each side input on a tie cell (the mux:
clkmux2_2 passes d on A0, clkmux2_4 on S and A1 with A0 low; the kit's mux2 in its place). The tree is the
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
| instances | and2_2 1, and2_4 1, buf_1 1, buf_12 1, buf_16 1, buf_2 1, buf_4 1, buf_8 1, bufh_1 1, bufh_12 1, bufh_16 1, bufh_2 1, bufh_4 1, bufh_8 1, clkbuf_16 1, clkbuf_2 1, clkbuf_20 1, clkbuf_24 1, clkbuf_4 1, clkbuf_8 4, clkbufh_16 1, clkbufh_2 1, clkbufh_20 1, clkbufh_24 1, clkbufh_4 1, clkbufh_8 1, clkinv_16 1, clkinv_2 1, clkinv_4 16, clkinv_8 1, clkinvh_16 1, clkinvh_2 1, clkinvh_4 1, clkinvh_8 1, clkmux2_2 1, clkmux2_4 1, decap_4 44, decap_8 86, diode_2 1, fill_1 47, fill_2 51, inv_1 65, inv_12 1, inv_16 1, inv_2 1, inv_4 1, inv_8 1, invh_1 1, invh_12 1, invh_16 1, invh_2 1, invh_4 1, invh_8 1, nand2_1 1, nand2_2 1, nand2_4 1, nor2_1 1, nor2_2 1, nor2_4 1, tap_1 32, tiehi_1 1, tielo_1 1 |

## Clock tree: ours vs the kit

Latency = arrival at the leaf minus the clk edge at the input port, with the OpenRCX parasitics of the routed
block (SPEF) in OpenSTA; skew = max - min over the 64 leaves. `A` = leaf input (the sinks of the tree);
`Y` = leaf output (includes the inv_1 and its routed wire to the output pin). Clock edge = the clk edge.

| quantity | ifpac_12t | sky130_fd_sc_hd |
|---|---|---|
| **tt_025C_1v80** liberty | `ifpac_12t__tt_025C_1v80.lib` | `sky130_fd_sc_hd__tt_025C_1v80.lib` |
| tt_025C_1v80, clk rise: latency max / min at leaf A (ps) | 353.1 / 335.4 | 396.2 / 374.8 |
| tt_025C_1v80, clk rise: skew at leaf A (ps) | 17.7 | 21.4 |
| tt_025C_1v80, clk rise: latency max / min at leaf Y (ps) | 418.0 / 384.9 | 468.8 / 418.8 |
| tt_025C_1v80, clk rise: skew at leaf Y (ps) | 33.1 | 50.0 |
| tt_025C_1v80, clk rise: worst slew at leaf A (ps, lib thresholds) | 27.7 | 48.6 |
| tt_025C_1v80, clk fall: latency max / min at leaf A (ps) | 377.0 / 359.3 | 407.2 / 391.0 |
| tt_025C_1v80, clk fall: skew at leaf A (ps) | 17.7 | 16.2 |
| tt_025C_1v80, clk fall: latency max / min at leaf Y (ps) | 417.7 / 390.9 | 455.4 / 420.7 |
| tt_025C_1v80, clk fall: skew at leaf Y (ps) | 26.8 | 34.7 |
| tt_025C_1v80, clk fall: worst slew at leaf A (ps, lib thresholds) | 32.3 | 43.3 |
| tt_025C_1v80: switched capacitance per edge (fF) | 623.5 | 615.9 |
| tt_025C_1v80: switching energy per clock edge, 1/2 C V^2 (fJ, V = 1.80/1.80) | 1010.0 | 997.8 |
| tt_025C_1v80: report_power (internal + switching) per edge at 100 MHz (fJ) | 1634.2 | 1629.7 |
| tt_025C_1v80: logic-gate chain d -> gate_q, d rise / fall (ps) | 1009.0 / 1309.0 | 1008.0 / 1306.0 |
| **ss_100C_1v60** liberty | `ifpac_12t__ss_100C_1v60.lib` | `sky130_fd_sc_hd__ss_100C_1v60.lib` |
| ss_100C_1v60, clk rise: latency max / min at leaf A (ps) | 481.7 / 457.6 | 680.8 / 647.5 |
| ss_100C_1v60, clk rise: skew at leaf A (ps) | 24.1 | 33.3 |
| ss_100C_1v60, clk rise: latency max / min at leaf Y (ps) | 569.2 / 523.7 | 796.3 / 718.2 |
| ss_100C_1v60, clk rise: skew at leaf Y (ps) | 45.5 | 78.1 |
| ss_100C_1v60, clk rise: worst slew at leaf A (ps, lib thresholds) | 38.9 | 78.9 |
| ss_100C_1v60, clk fall: latency max / min at leaf A (ps) | 491.0 / 468.4 | 680.5 / 654.9 |
| ss_100C_1v60, clk fall: skew at leaf A (ps) | 22.6 | 25.6 |
| ss_100C_1v60, clk fall: latency max / min at leaf Y (ps) | 550.8 / 514.3 | 772.8 / 712.2 |
| ss_100C_1v60, clk fall: skew at leaf Y (ps) | 36.5 | 60.6 |
| ss_100C_1v60, clk fall: worst slew at leaf A (ps, lib thresholds) | 39.5 | 69.0 |
| ss_100C_1v60: switched capacitance per edge (fF) | 618.2 | 612.7 |
| ss_100C_1v60: switching energy per clock edge, 1/2 C V^2 (fJ, V = 1.60/1.60) | 791.3 | 784.2 |
| ss_100C_1v60: report_power (internal + switching) per edge at 100 MHz (fJ) | 1303.2 | 1316.1 |
| ss_100C_1v60: logic-gate chain d -> gate_q, d rise / fall (ps) | 1441.0 / 1842.0 | 1987.0 / 2521.0 |
| logic cell area, all instanced logic and tie cells (um^2) | 1398.2 | 1108.6 |
| core area at 40 % utilization (um^2) | 3363.2 (58.88 x 57.12 um) | 2567.5 (52.44 x 48.96 um) |
| die area (um^2) | 4515.8 | 3685.1 |
| taps / decap+filler instances | 32 / 228 | 30 / 246 |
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
| tt_025C_1v80 | 353.1 / 396.2 | 377.0 / 407.2 | 17.7, 17.7 / 21.4, 16.2 | 27.7, 32.3 / 48.6, 43.3 | 1010.0 / 997.8 | 1009.0, 1309.0 / 1008.0, 1306.0 |
| ss_125C_1v62 | 473.2 / - | 475.5 / - | 23.8, 22.0 / - | 39.4, 39.0 / - | 816.4 / - | 1396.0, 1759.0 / - |
| ff_n40C_1v98 | 269.4 / - | 308.9 / - | 13.8, 14.9 / - | 21.5, 27.9 / - | 1232.8 / - | 752.3, 969.2 / - |
| ss_n40C_1v62 | 477.0 / - | 530.0 / - | 23.1, 24.8 / - | 31.9, 44.3 / - | 787.4 / - | 1521.0, 2161.0 / - |
| tt_100C_1v80 | 360.9 / 401.4 | 368.0 / 396.9 | 18.4, 17.6 / 22.0, 16.6 | 30.4, 32.7 / 52.9, 44.2 | 1024.1 / 1015.3 | 1008.0, 1259.0 / 1042.0, 1275.0 |
| ss_100C_1v60 | 481.7 / 680.8 | 491.0 / 680.5 | 24.1, 22.6 / 33.3, 25.6 | 38.9, 39.5 / 78.9, 69.0 | 791.3 / 784.2 | 1441.0, 1842.0 / 1987.0, 2521.0 |
| ss_n40C_1v60 | 488.6 / 717.4 | 543.9 / 794.8 | 23.5, 25.4 / 36.2, 30.7 | 32.5, 45.7 / 66.2, 83.0 | 766.8 / 748.4 | 1569.0, 2235.0 / 2023.0, 2956.0 |
| ff_100C_1v95 | 292.9 / 286.8 | 305.5 / 283.7 | 15.2, 15.1 / 15.7, 12.9 | 25.5, 29.3 / 42.1, 35.4 | 1221.0 / 1201.3 | 789.8, 962.6 / 681.2, 810.6 |
| ff_n40C_1v95 | 274.5 / 271.2 | 314.6 / 291.3 | 14.0, 15.2 / 14.9, 12.1 | 21.7, 28.3 / 36.3, 33.4 | 1194.2 / 1171.7 | 769.1, 991.8 / 638.1, 824.6 |

Kit tie cells: two conb_1 (HI, LO). The kit run skips GDS/DRC/LVS (not this library's cells).

Wall times depend on the machine and its load; the flow prints them (and keeps them in
`build/block/<platform>/results.json`), this report does not.

