# clock_tree: routed proof of ifpac_12t, and the same tree in sky130_fd_sc_hd

Written by `flow/block/run_block.py report` from `build/block/*/results.json` (`make block`). Do not edit.

Design `tests/cases/clock_tree.v`: clk -> clkbuf_16 -> 4 x clkbuf_8 -> 16 x clkinv_4 -> 64 x inv_1 -> leaf[63:0]
(fanout 4 per level, leaves in phase with clk), plus every other logic and tie cell off the tree and every physical
cell (tap, decaps, fillers) once, unconnected (the kit's cells of the same names in its run); the logic gates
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
| instances | and2_2 1, and2_4 1, buf_1 1, buf_12 1, buf_16 1, buf_2 1, buf_4 1, buf_8 1, bufh_1 1, bufh_12 1, bufh_16 1, bufh_2 1, bufh_4 1, bufh_8 1, clkbuf_16 1, clkbuf_2 1, clkbuf_20 1, clkbuf_24 1, clkbuf_4 1, clkbuf_8 4, clkbufh_16 1, clkbufh_2 1, clkbufh_20 1, clkbufh_24 1, clkbufh_4 1, clkbufh_8 1, clkinv_16 1, clkinv_2 1, clkinv_4 16, clkinv_8 1, clkinvh_16 1, clkinvh_2 1, clkinvh_4 1, clkinvh_8 1, clkmux2_2 1, clkmux2_4 1, decap_4 41, decap_8 88, diode_2 1, fill_1 56, fill_2 52, fill_4 1, fill_8 1, inv_1 65, inv_12 1, inv_16 1, inv_2 1, inv_4 1, inv_8 1, invh_1 1, invh_12 1, invh_16 1, invh_2 1, invh_4 1, invh_8 1, nand2_1 1, nand2_2 1, nand2_4 1, nor2_1 1, nor2_2 1, nor2_4 1, tap_1 33, tiehi_1 1, tielo_1 1 |

## Clock tree: ours vs the kit

Latency = arrival at the leaf minus the clk edge at the input port, with the OpenRCX parasitics of the routed
block (SPEF) in OpenSTA; skew = max - min over the 64 leaves. `A` = leaf input (the sinks of the tree);
`Y` = leaf output (includes the inv_1 and its routed wire to the output pin). Clock edge = the clk edge.

| quantity | ifpac_12t | sky130_fd_sc_hd |
|---|---|---|
| **tt_025C_1v80** liberty | `ifpac_12t__tt_025C_1v80.lib` | `sky130_fd_sc_hd__tt_025C_1v80.lib` |
| tt_025C_1v80, clk rise: latency max / min at leaf A (ps) | 357.4 / 335.5 | 386.6 / 365.1 |
| tt_025C_1v80, clk rise: skew at leaf A (ps) | 21.9 | 21.5 |
| tt_025C_1v80, clk rise: latency max / min at leaf Y (ps) | 426.3 / 387.7 | 445.6 / 409.7 |
| tt_025C_1v80, clk rise: skew at leaf Y (ps) | 38.6 | 35.9 |
| tt_025C_1v80, clk rise: worst slew at leaf A (ps, lib thresholds) | 29.6 | 50.1 |
| tt_025C_1v80, clk fall: latency max / min at leaf A (ps) | 381.3 / 359.4 | 399.3 / 383.1 |
| tt_025C_1v80, clk fall: skew at leaf A (ps) | 21.9 | 16.2 |
| tt_025C_1v80, clk fall: latency max / min at leaf Y (ps) | 424.6 / 392.7 | 440.0 / 413.1 |
| tt_025C_1v80, clk fall: skew at leaf Y (ps) | 31.9 | 26.9 |
| tt_025C_1v80, clk fall: worst slew at leaf A (ps, lib thresholds) | 34.6 | 46.3 |
| tt_025C_1v80: switched capacitance per edge (fF) | 651.5 | 588.5 |
| tt_025C_1v80: switching energy per clock edge, 1/2 C V^2 (fJ, V = 1.80/1.80) | 1055.5 | 953.4 |
| tt_025C_1v80: report_power (internal + switching) per edge at 100 MHz (fJ) | 1681.1 | 1583.9 |
| tt_025C_1v80: logic-gate chain d -> gate_q, d rise / fall (ps) | 1016.0 / 1323.0 | 996.1 / 1298.0 |
| **ss_100C_1v60** liberty | `ifpac_12t__ss_100C_1v60.lib` | `sky130_fd_sc_hd__ss_100C_1v60.lib` |
| ss_100C_1v60, clk rise: latency max / min at leaf A (ps) | 487.6 / 457.6 | 665.2 / 632.2 |
| ss_100C_1v60, clk rise: skew at leaf A (ps) | 30.0 | 33.0 |
| ss_100C_1v60, clk rise: latency max / min at leaf Y (ps) | 580.6 / 527.2 | 761.7 / 703.7 |
| ss_100C_1v60, clk rise: skew at leaf Y (ps) | 53.4 | 58.0 |
| ss_100C_1v60, clk rise: worst slew at leaf A (ps, lib thresholds) | 41.8 | 84.9 |
| ss_100C_1v60, clk fall: latency max / min at leaf A (ps) | 496.6 / 468.5 | 668.7 / 642.8 |
| ss_100C_1v60, clk fall: skew at leaf A (ps) | 28.1 | 25.9 |
| ss_100C_1v60, clk fall: latency max / min at leaf Y (ps) | 560.1 / 516.7 | 747.6 / 700.6 |
| ss_100C_1v60, clk fall: skew at leaf Y (ps) | 43.4 | 47.0 |
| ss_100C_1v60, clk fall: worst slew at leaf A (ps, lib thresholds) | 42.3 | 74.5 |
| ss_100C_1v60: switched capacitance per edge (fF) | 646.2 | 585.3 |
| ss_100C_1v60: switching energy per clock edge, 1/2 C V^2 (fJ, V = 1.60/1.60) | 827.2 | 749.2 |
| ss_100C_1v60: report_power (internal + switching) per edge at 100 MHz (fJ) | 1340.0 | 1280.1 |
| ss_100C_1v60: logic-gate chain d -> gate_q, d rise / fall (ps) | 1451.0 / 1861.0 | 1967.0 / 2504.0 |
| logic cell area, all instanced logic and tie cells (um^2) | 1398.2 | 1108.6 |
| core area at 40 % utilization (um^2) | 3415.8 (59.80 x 57.12 um) | 2757.6 (53.36 x 51.68 um) |
| die area (um^2) | 4664.9 | 3785.9 |
| taps / decap+filler instances | 32 / 233 | 31 / 260 |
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
| tt_025C_1v80 | 357.4 / 386.6 | 381.3 / 399.3 | 21.9, 21.9 / 21.5, 16.2 | 29.6, 34.6 / 50.1, 46.3 | 1055.5 / 953.4 | 1016.0, 1323.0 / 996.1, 1298.0 |
| ss_125C_1v62 | 479.1 / - | 480.9 / - | 29.8, 27.3 / - | 42.5, 41.5 / - | 853.1 / - | 1407.0, 1776.0 / - |
| ff_n40C_1v98 | 272.7 / - | 312.5 / - | 16.9, 18.4 / - | 22.9, 30.0 / - | 1287.7 / - | 758.3, 980.3 / - |
| ss_n40C_1v62 | 482.6 / - | 536.2 / - | 28.5, 31.0 / - | 34.4, 48.0 / - | 824.1 / - | 1528.0, 2185.0 / - |
| tt_100C_1v80 | 365.3 / 392.3 | 372.3 / 388.5 | 22.7, 21.9 / 22.2, 16.3 | 32.5, 34.9 / 54.8, 47.1 | 1069.4 / 970.9 | 1016.0, 1272.0 / 1031.0, 1267.0 |
| ss_100C_1v60 | 487.6 / 665.2 | 496.6 / 668.7 | 30.0, 28.1 / 33.0, 25.9 | 41.8, 42.3 / 84.9, 74.5 | 827.2 / 749.2 | 1451.0, 1861.0 / 1967.0, 2504.0 |
| ss_n40C_1v60 | 494.4 / 693.1 | 550.3 / 785.1 | 29.1, 31.9 / 32.6, 32.8 | 35.2, 49.5 / 70.5, 91.8 | 802.7 / 713.3 | 1577.0, 2260.0 / 1993.0, 2941.0 |
| ff_100C_1v95 | 296.5 / 281.4 | 309.1 / 278.3 | 18.6, 18.5 / 16.3, 13.1 | 27.2, 31.3 / 44.6, 36.9 | 1274.2 / 1149.2 | 796.5, 972.8 / 673.7, 805.7 |
| ff_n40C_1v95 | 277.9 / 265.1 | 318.2 / 286.0 | 17.2, 18.7 / 15.1, 12.2 | 23.2, 30.4 / 38.4, 36.0 | 1247.4 / 1119.7 | 775.1, 1003.0 / 629.3, 819.4 |

Kit tie cells: two conb_1 (HI, LO). The kit run skips GDS/DRC/LVS (not this library's cells).

Wall times depend on the machine and its load; the flow prints them (and keeps them in
`build/block/<platform>/results.json`), this report does not.

