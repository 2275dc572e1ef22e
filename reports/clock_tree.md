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
| instances | buf_1 1, buf_12 1, buf_16 1, buf_2 1, buf_4 1, buf_8 1, bufh_1 1, bufh_12 1, bufh_16 1, bufh_2 1, bufh_4 1, bufh_8 1, clkbuf_16 1, clkbuf_2 1, clkbuf_20 1, clkbuf_24 1, clkbuf_4 1, clkbuf_8 4, clkbufh_16 1, clkbufh_2 1, clkbufh_20 1, clkbufh_24 1, clkbufh_4 1, clkbufh_8 1, clkinv_16 1, clkinv_2 1, clkinv_4 16, clkinv_8 1, clkinvh_16 1, clkinvh_2 1, clkinvh_4 1, clkinvh_8 1, decap_4 30, decap_8 78, diode_2 1, fill_1 51, fill_2 38, inv_1 65, inv_12 1, inv_16 1, inv_2 1, inv_4 1, inv_8 1, invh_1 1, invh_12 1, invh_16 1, invh_2 1, invh_4 1, invh_8 1, tap_1 30, tiehi_1 1, tielo_1 1 |

## Clock tree: ours vs the kit

Latency = arrival at the leaf minus the clk edge at the input port, with the OpenRCX parasitics of the routed
block (SPEF) in OpenSTA; skew = max - min over the 64 leaves. `A` = leaf input (the sinks of the tree);
`Y` = leaf output (includes the inv_1 and its routed wire to the output pin). Clock edge = the clk edge.

| quantity | ifpac_12t | sky130_fd_sc_hd |
|---|---|---|
| **tt_025C_1v80** liberty | `ifpac_12t__tt_025C_1v80.lib` | `sky130_fd_sc_hd__tt_025C_1v80.lib` |
| tt_025C_1v80, clk rise: latency max / min at leaf A (ps) | 347.1 / 331.3 | 388.0 / 367.0 |
| tt_025C_1v80, clk rise: skew at leaf A (ps) | 15.8 | 21.0 |
| tt_025C_1v80, clk rise: latency max / min at leaf Y (ps) | 433.6 / 389.5 | 444.1 / 410.4 |
| tt_025C_1v80, clk rise: skew at leaf Y (ps) | 44.1 | 33.7 |
| tt_025C_1v80, clk rise: worst slew at leaf A (ps, lib thresholds) | 25.7 | 49.4 |
| tt_025C_1v80, clk fall: latency max / min at leaf A (ps) | 371.6 / 355.4 | 400.5 / 384.6 |
| tt_025C_1v80, clk fall: skew at leaf A (ps) | 16.2 | 15.9 |
| tt_025C_1v80, clk fall: latency max / min at leaf Y (ps) | 421.9 / 391.2 | 438.8 / 413.9 |
| tt_025C_1v80, clk fall: skew at leaf Y (ps) | 30.7 | 24.9 |
| tt_025C_1v80, clk fall: worst slew at leaf A (ps, lib thresholds) | 30.4 | 44.2 |
| tt_025C_1v80: switched capacitance per edge (fF) | 647.0 | 588.8 |
| tt_025C_1v80: switching energy per clock edge, 1/2 C V^2 (fJ, V = 1.80/1.80) | 1048.2 | 953.8 |
| tt_025C_1v80: report_power (internal + switching) per edge at 100 MHz (fJ) | 1650.7 | 1583.8 |
| **ss_100C_1v60** liberty | `ifpac_12t__ss_100C_1v60.lib` | `sky130_fd_sc_hd__ss_100C_1v60.lib` |
| ss_100C_1v60, clk rise: latency max / min at leaf A (ps) | 472.7 / 451.5 | 667.9 / 635.0 |
| ss_100C_1v60, clk rise: skew at leaf A (ps) | 21.2 | 32.9 |
| ss_100C_1v60, clk rise: latency max / min at leaf Y (ps) | 585.2 / 527.1 | 758.5 / 705.2 |
| ss_100C_1v60, clk rise: skew at leaf Y (ps) | 58.1 | 53.3 |
| ss_100C_1v60, clk rise: worst slew at leaf A (ps, lib thresholds) | 35.0 | 80.4 |
| ss_100C_1v60, clk fall: latency max / min at leaf A (ps) | 483.9 / 463.3 | 670.5 / 645.0 |
| ss_100C_1v60, clk fall: skew at leaf A (ps) | 20.6 | 25.5 |
| ss_100C_1v60, clk fall: latency max / min at leaf Y (ps) | 556.2 / 514.9 | 744.5 / 701.8 |
| ss_100C_1v60, clk fall: skew at leaf Y (ps) | 41.3 | 42.7 |
| ss_100C_1v60, clk fall: worst slew at leaf A (ps, lib thresholds) | 37.4 | 70.4 |
| ss_100C_1v60: switched capacitance per edge (fF) | 641.9 | 585.5 |
| ss_100C_1v60: switching energy per clock edge, 1/2 C V^2 (fJ, V = 1.60/1.60) | 821.6 | 749.5 |
| ss_100C_1v60: report_power (internal + switching) per edge at 100 MHz (fJ) | 1314.3 | 1280.0 |
| logic cell area, all instanced logic and tie cells (um^2) | 1281.9 | 1023.5 |
| core area at 40 % utilization (um^2) | 2976.6 (56.12 x 53.04 um) | 2454.9 (50.14 x 48.96 um) |
| die area (um^2) | 4184.8 | 3439.2 |
| taps / decap+filler instances | 30 / 197 | 30 / 227 |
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
| tt_025C_1v80 | 347.1 / 388.0 | 371.6 / 400.5 | 15.8, 16.2 / 21.0, 15.9 | 25.7, 30.4 / 49.4, 44.2 | 1048.2 / 953.8 |
| ss_125C_1v62 | 464.5 / - | 468.6 / - | 21.1, 20.1 / - | 35.6, 37.0 / - | 847.4 / - |
| ff_n40C_1v98 | 266.3 / - | 304.3 / - | 12.6, 13.5 / - | 20.3, 26.2 / - | 1279.1 / - |
| ss_n40C_1v62 | 467.9 / - | 522.7 / - | 20.2, 22.5 / - | 28.8, 41.5 / - | 818.5 / - |
| tt_100C_1v80 | 354.7 / 393.6 | 362.5 / 390.0 | 16.4, 16.1 / 21.7, 16.2 | 28.2, 30.9 / 52.7, 44.7 | 1062.2 / 971.2 |
| ss_100C_1v60 | 472.7 / 667.9 | 483.9 / 670.5 | 21.2, 20.6 / 32.9, 25.5 | 35.0, 37.4 / 80.4, 70.4 | 821.6 / 749.5 |
| ss_n40C_1v60 | 479.3 / 699.5 | 536.4 / 785.5 | 20.5, 23.1 / 35.3, 31.2 | 29.2, 42.8 / 67.2, 85.3 | 797.2 / 713.6 |
| ff_100C_1v95 | 289.3 / 281.7 | 300.8 / 278.9 | 13.8, 13.7 / 15.5, 12.7 | 23.9, 27.7 / 42.7, 35.9 | 1265.6 / 1149.7 |
| ff_n40C_1v95 | 271.3 / 265.7 | 309.9 / 286.6 | 12.8, 13.7 / 14.6, 11.7 | 20.6, 26.5 / 36.8, 34.0 | 1238.9 / 1120.1 |

Kit tie cells: two conb_1 (HI, LO). The kit run skips GDS/DRC/LVS (not this library's cells).

Wall times depend on the machine and its load; the flow prints them (and keeps them in
`build/block/<platform>/results.json`), this report does not.

