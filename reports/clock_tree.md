# clock_tree: routed proof of ifpac_12t, and the same tree in sky130_fd_sc_hd

Written by `flow/block/run_block.py report` from `build/block/*/results.json` (`make block`). Do not edit.

Design `tests/cases/clock_tree.v`: clk -> clkbuf_16 -> 4 x clkbuf_8 -> 16 x clkinv_4 -> 64 x inv_1 -> leaf[63:0]
(fanout 4 per level, leaves in phase with clk), plus every other logic and tie cell off the tree. The tree is the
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
| instances | buf_1 1, buf_12 1, buf_16 1, buf_2 1, buf_4 1, buf_8 1, bufh_1 1, bufh_12 1, bufh_16 1, bufh_2 1, bufh_4 1, bufh_8 1, clkbuf_16 1, clkbuf_2 1, clkbuf_20 1, clkbuf_24 1, clkbuf_4 1, clkbuf_8 4, clkbufh_16 1, clkbufh_2 1, clkbufh_20 1, clkbufh_24 1, clkbufh_4 1, clkbufh_8 1, clkinv_16 1, clkinv_2 1, clkinv_4 16, clkinv_8 1, clkinvh_16 1, clkinvh_2 1, clkinvh_4 1, clkinvh_8 1, decap_4 31, decap_8 78, fill_1 49, fill_2 38, inv_1 65, inv_12 1, inv_16 1, inv_2 1, inv_4 1, inv_8 1, invh_1 1, invh_12 1, invh_16 1, invh_2 1, invh_4 1, invh_8 1, tap_1 30, tiehi_1 1, tielo_1 1 |

## Clock tree: ours vs the kit

Latency = arrival at the leaf minus the clk edge at the input port, with the OpenRCX parasitics of the routed
block (SPEF) in OpenSTA; skew = max - min over the 64 leaves. `A` = leaf input (the sinks of the tree);
`Y` = leaf output (includes the inv_1 and its routed wire to the output pin). Clock edge = the clk edge.

| quantity | ifpac_12t | sky130_fd_sc_hd |
|---|---|---|
| **tt_025C_1v80** liberty | `ifpac_12t__tt_025C_1v80.lib` | `sky130_fd_sc_hd__tt_025C_1v80.lib` |
| tt_025C_1v80, clk rise: latency max / min at leaf A (ps) | 347.1 / 331.3 | 388.5 / 366.9 |
| tt_025C_1v80, clk rise: skew at leaf A (ps) | 15.8 | 21.6 |
| tt_025C_1v80, clk rise: latency max / min at leaf Y (ps) | 433.5 / 389.5 | 444.5 / 409.8 |
| tt_025C_1v80, clk rise: skew at leaf Y (ps) | 44.0 | 34.7 |
| tt_025C_1v80, clk rise: worst slew at leaf A (ps, lib thresholds) | 25.6 | 49.3 |
| tt_025C_1v80, clk fall: latency max / min at leaf A (ps) | 371.5 / 355.4 | 400.9 / 384.6 |
| tt_025C_1v80, clk fall: skew at leaf A (ps) | 16.1 | 16.3 |
| tt_025C_1v80, clk fall: latency max / min at leaf Y (ps) | 421.8 / 391.2 | 439.1 / 413.5 |
| tt_025C_1v80, clk fall: skew at leaf Y (ps) | 30.6 | 25.6 |
| tt_025C_1v80, clk fall: worst slew at leaf A (ps, lib thresholds) | 30.3 | 44.1 |
| tt_025C_1v80: switched capacitance per edge (fF) | 644.8 | 586.2 |
| tt_025C_1v80: switching energy per clock edge, 1/2 C V^2 (fJ, V = 1.80/1.80) | 1044.6 | 949.7 |
| tt_025C_1v80: report_power (internal + switching) per edge at 100 MHz (fJ) | 1647.0 | 1579.5 |
| **ss_100C_1v60** liberty | `ifpac_12t__ss_100C_1v60.lib` | `sky130_fd_sc_hd__ss_100C_1v60.lib` |
| ss_100C_1v60, clk rise: latency max / min at leaf A (ps) | 472.7 / 451.5 | 668.8 / 635.0 |
| ss_100C_1v60, clk rise: skew at leaf A (ps) | 21.2 | 33.8 |
| ss_100C_1v60, clk rise: latency max / min at leaf Y (ps) | 585.0 / 527.0 | 759.2 / 704.4 |
| ss_100C_1v60, clk rise: skew at leaf Y (ps) | 58.0 | 54.8 |
| ss_100C_1v60, clk rise: worst slew at leaf A (ps, lib thresholds) | 34.9 | 80.3 |
| ss_100C_1v60, clk fall: latency max / min at leaf A (ps) | 483.9 / 463.3 | 671.1 / 645.0 |
| ss_100C_1v60, clk fall: skew at leaf A (ps) | 20.6 | 26.1 |
| ss_100C_1v60, clk fall: latency max / min at leaf Y (ps) | 556.1 / 514.8 | 745.0 / 701.1 |
| ss_100C_1v60, clk fall: skew at leaf Y (ps) | 41.3 | 43.9 |
| ss_100C_1v60, clk fall: worst slew at leaf A (ps, lib thresholds) | 37.3 | 70.3 |
| ss_100C_1v60: switched capacitance per edge (fF) | 639.6 | 583.0 |
| ss_100C_1v60: switching energy per clock edge, 1/2 C V^2 (fJ, V = 1.60/1.60) | 818.7 | 746.2 |
| ss_100C_1v60: report_power (internal + switching) per edge at 100 MHz (fJ) | 1311.4 | 1276.6 |
| logic cell area, all instanced logic and tie cells (um^2) | 1281.9 | 1023.5 |
| core area at 40 % utilization (um^2) | 2976.6 (56.12 x 53.04 um) | 2454.9 (50.14 x 48.96 um) |
| die area (um^2) | 4174.5 | 3432.2 |
| taps / decap+filler instances | 30 / 196 | 30 / 236 |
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

| corner | latency rise (ps) | latency fall (ps) | skew rise / fall (ps) | worst slew at A rise / fall (ps) | energy per edge 1/2 C V^2 (fJ) |
|---|---|---|---|---|---|
| tt_025C_1v80 | 347.1 / 388.5 | 371.5 / 400.9 | 15.8, 16.1 / 21.6, 16.3 | 25.6, 30.3 / 49.3, 44.1 | 1044.6 / 949.7 |
| ss_125C_1v62 | 464.4 / - | 468.6 / - | 21.1, 20.2 / - | 35.5, 36.9 / - | 844.4 / - |
| ff_n40C_1v98 | 266.3 / - | 304.3 / - | 12.6, 13.5 / - | 20.3, 26.1 / - | 1274.6 / - |
| ss_n40C_1v62 | 467.9 / - | 522.6 / - | 20.2, 22.5 / - | 28.7, 41.4 / - | 815.6 / - |
| tt_100C_1v80 | 354.7 / 394.1 | 362.4 / 390.4 | 16.4, 16.0 / 22.3, 16.6 | 28.1, 30.8 / 52.8, 44.7 | 1058.5 / 967.2 |
| ss_100C_1v60 | 472.7 / 668.8 | 483.9 / 671.1 | 21.2, 20.6 / 33.8, 26.1 | 34.9, 37.3 / 80.3, 70.3 | 818.7 / 746.2 |
| ss_n40C_1v60 | 479.4 / 700.7 | 536.4 / 786.0 | 20.6, 23.1 / 36.4, 31.8 | 29.1, 42.6 / 67.1, 85.1 | 794.3 / 710.4 |
| ff_100C_1v95 | 289.3 / 282.0 | 300.7 / 279.2 | 13.8, 13.7 / 15.8, 13.0 | 23.8, 27.6 / 42.7, 35.8 | 1261.3 / 1144.8 |
| ff_n40C_1v95 | 271.3 / 266.1 | 309.9 / 286.9 | 12.8, 13.8 / 14.9, 12.1 | 20.5, 26.4 / 36.8, 34.0 | 1234.6 / 1115.3 |

Kit tie cells: two conb_1 (HI, LO). The kit run skips GDS/DRC/LVS (not this library's cells).

Wall times depend on the machine and its load; the flow prints them (and keeps them in
`build/block/<platform>/results.json`), this report does not.

