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
| instances | buf_1 1, buf_12 1, buf_16 1, buf_2 1, buf_4 1, buf_8 1, bufh_1 1, bufh_12 1, bufh_16 1, bufh_2 1, bufh_4 1, bufh_8 1, clkbuf_16 1, clkbuf_2 1, clkbuf_20 1, clkbuf_24 1, clkbuf_4 1, clkbuf_8 4, clkbufh_16 1, clkbufh_2 1, clkbufh_20 1, clkbufh_24 1, clkbufh_4 1, clkbufh_8 1, clkinv_16 1, clkinv_2 1, clkinv_4 16, clkinv_8 1, clkinvh_16 1, clkinvh_2 1, clkinvh_4 1, clkinvh_8 1, decap_4 34, decap_8 78, diode_2 1, fill_1 39, fill_2 36, inv_1 65, inv_12 1, inv_16 1, inv_2 1, inv_4 1, inv_8 1, invh_1 1, invh_12 1, invh_16 1, invh_2 1, invh_4 1, invh_8 1, tap_1 30, tiehi_1 1, tielo_1 1 |

## Clock tree: ours vs the kit

Latency = arrival at the leaf minus the clk edge at the input port, with the OpenRCX parasitics of the routed
block (SPEF) in OpenSTA; skew = max - min over the 64 leaves. `A` = leaf input (the sinks of the tree);
`Y` = leaf output (includes the inv_1 and its routed wire to the output pin). Clock edge = the clk edge.

| quantity | ifpac_12t | sky130_fd_sc_hd |
|---|---|---|
| **tt_025C_1v80** liberty | `ifpac_12t__tt_025C_1v80.lib` | `sky130_fd_sc_hd__tt_025C_1v80.lib` |
| tt_025C_1v80, clk rise: latency max / min at leaf A (ps) | 351.2 / 334.2 | 388.0 / 367.0 |
| tt_025C_1v80, clk rise: skew at leaf A (ps) | 17.0 | 21.0 |
| tt_025C_1v80, clk rise: latency max / min at leaf Y (ps) | 417.5 / 387.5 | 444.1 / 410.4 |
| tt_025C_1v80, clk rise: skew at leaf Y (ps) | 30.0 | 33.7 |
| tt_025C_1v80, clk rise: worst slew at leaf A (ps, lib thresholds) | 27.6 | 49.4 |
| tt_025C_1v80, clk fall: latency max / min at leaf A (ps) | 375.3 / 358.1 | 400.5 / 384.6 |
| tt_025C_1v80, clk fall: skew at leaf A (ps) | 17.2 | 15.9 |
| tt_025C_1v80, clk fall: latency max / min at leaf Y (ps) | 416.7 / 392.1 | 438.8 / 413.9 |
| tt_025C_1v80, clk fall: skew at leaf Y (ps) | 24.6 | 24.9 |
| tt_025C_1v80, clk fall: worst slew at leaf A (ps, lib thresholds) | 32.1 | 44.2 |
| tt_025C_1v80: switched capacitance per edge (fF) | 651.9 | 588.8 |
| tt_025C_1v80: switching energy per clock edge, 1/2 C V^2 (fJ, V = 1.80/1.80) | 1056.0 | 953.8 |
| tt_025C_1v80: report_power (internal + switching) per edge at 100 MHz (fJ) | 1679.5 | 1583.8 |
| **ss_100C_1v60** liberty | `ifpac_12t__ss_100C_1v60.lib` | `sky130_fd_sc_hd__ss_100C_1v60.lib` |
| ss_100C_1v60, clk rise: latency max / min at leaf A (ps) | 479.2 / 456.0 | 667.9 / 635.0 |
| ss_100C_1v60, clk rise: skew at leaf A (ps) | 23.2 | 32.9 |
| ss_100C_1v60, clk rise: latency max / min at leaf Y (ps) | 568.6 / 526.9 | 758.5 / 705.2 |
| ss_100C_1v60, clk rise: skew at leaf Y (ps) | 41.7 | 53.3 |
| ss_100C_1v60, clk rise: worst slew at leaf A (ps, lib thresholds) | 38.7 | 80.4 |
| ss_100C_1v60, clk fall: latency max / min at leaf A (ps) | 488.7 / 466.9 | 670.5 / 645.0 |
| ss_100C_1v60, clk fall: skew at leaf A (ps) | 21.8 | 25.5 |
| ss_100C_1v60, clk fall: latency max / min at leaf Y (ps) | 549.5 / 515.9 | 744.5 / 701.8 |
| ss_100C_1v60, clk fall: skew at leaf Y (ps) | 33.6 | 42.7 |
| ss_100C_1v60, clk fall: worst slew at leaf A (ps, lib thresholds) | 39.4 | 70.4 |
| ss_100C_1v60: switched capacitance per edge (fF) | 646.6 | 585.5 |
| ss_100C_1v60: switching energy per clock edge, 1/2 C V^2 (fJ, V = 1.60/1.60) | 827.6 | 749.5 |
| ss_100C_1v60: report_power (internal + switching) per edge at 100 MHz (fJ) | 1338.8 | 1280.0 |
| logic cell area, all instanced logic and tie cells (um^2) | 1281.9 | 1023.5 |
| core area at 40 % utilization (um^2) | 2976.6 (56.12 x 53.04 um) | 2454.9 (50.14 x 48.96 um) |
| die area (um^2) | 4184.8 | 3439.2 |
| taps / decap+filler instances | 30 / 187 | 30 / 227 |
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
| tt_025C_1v80 | 351.2 / 388.0 | 375.3 / 400.5 | 17.0, 17.2 / 21.0, 15.9 | 27.6, 32.1 / 49.4, 44.2 | 1056.0 / 953.8 |
| ss_125C_1v62 | 470.9 / - | 473.2 / - | 23.1, 21.2 / - | 39.3, 38.8 / - | 853.5 / - |
| ff_n40C_1v98 | 267.9 / - | 307.5 / - | 13.2, 14.5 / - | 21.3, 27.7 / - | 1288.4 / - |
| ss_n40C_1v62 | 474.2 / - | 527.8 / - | 21.7, 24.2 / - | 31.7, 44.2 / - | 824.6 / - |
| tt_100C_1v80 | 359.0 / 393.6 | 366.2 / 390.0 | 17.8, 17.1 / 21.7, 16.2 | 30.3, 32.5 / 52.7, 44.7 | 1070.0 / 971.2 |
| ss_100C_1v60 | 479.2 / 667.9 | 488.7 / 670.5 | 23.2, 21.8 / 32.9, 25.5 | 38.7, 39.4 / 80.4, 70.4 | 827.6 / 749.5 |
| ss_n40C_1v60 | 485.8 / 699.5 | 541.7 / 785.5 | 22.1, 24.8 / 35.3, 31.2 | 32.3, 45.5 / 67.2, 85.3 | 803.1 / 713.6 |
| ff_100C_1v95 | 291.3 / 281.7 | 304.0 / 278.9 | 14.6, 14.6 / 15.5, 12.7 | 25.3, 29.1 / 42.7, 35.9 | 1274.9 / 1149.7 |
| ff_n40C_1v95 | 272.9 / 265.7 | 313.1 / 286.6 | 13.4, 14.7 / 14.6, 11.7 | 21.5, 28.1 / 36.8, 34.0 | 1248.1 / 1120.1 |

Kit tie cells: two conb_1 (HI, LO). The kit run skips GDS/DRC/LVS (not this library's cells).

Wall times depend on the machine and its load; the flow prints them (and keeps them in
`build/block/<platform>/results.json`), this report does not.

