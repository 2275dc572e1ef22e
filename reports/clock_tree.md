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
| netgen LVS: Magic extraction vs `write_verilog -include_pwr_gnd` | Circuits match uniquely. |
| instances | buf_1 1, buf_12 1, buf_16 1, buf_2 1, buf_4 1, buf_8 1, clkbuf_16 1, clkbuf_2 1, clkbuf_4 1, clkbuf_8 4, clkinv_2 1, clkinv_4 16, clkinv_8 1, decap_4 20, decap_8 45, fill_1 35, fill_2 24, inv_1 64, inv_12 1, inv_16 1, inv_2 1, inv_4 1, inv_8 1, tap_1 18, tiehi_1 1, tielo_1 1 |

## Clock tree: ours vs the kit

Latency = arrival at the leaf minus the clk edge at the input port, with the OpenRCX parasitics of the routed
block (SPEF) in OpenSTA; skew = max - min over the 64 leaves. `A` = leaf input (the sinks of the tree);
`Y` = leaf output (includes the inv_1 and its routed wire to the output pin). Clock edge = the clk edge.

| quantity | ifpac_12t | sky130_fd_sc_hd |
|---|---|---|
| **tt** liberty | `ifpac_12t__tt_025C_1v80.lib` | `sky130_fd_sc_hd__tt_025C_1v80.lib` |
| tt, clk rise: latency max / min at leaf A (ps) | 347.4 / 339.2 | 377.1 / 364.2 |
| tt, clk rise: skew at leaf A (ps) | 8.2 | 12.9 |
| tt, clk rise: latency max / min at leaf Y (ps) | 441.7 / 388.1 | 438.5 / 408.6 |
| tt, clk rise: skew at leaf Y (ps) | 53.6 | 29.9 |
| tt, clk rise: worst slew at leaf A (ps, lib thresholds) | 24.5 | 46.5 |
| tt, clk fall: latency max / min at leaf A (ps) | 370.0 / 361.8 | 392.2 / 382.3 |
| tt, clk fall: skew at leaf A (ps) | 8.2 | 9.9 |
| tt, clk fall: latency max / min at leaf Y (ps) | 421.7 / 393.5 | 431.9 / 412.5 |
| tt, clk fall: skew at leaf Y (ps) | 28.2 | 19.4 |
| tt, clk fall: worst slew at leaf A (ps, lib thresholds) | 28.8 | 41.9 |
| tt: switched capacitance per edge (fF) | 630.4 | 587.0 |
| tt: switching energy per clock edge, 1/2 C V^2 (fJ, V = 1.80/1.80) | 1021.2 | 951.0 |
| tt: report_power (internal + switching) per edge at 100 MHz (fJ) | 1649.1 | 1576.0 |
| **ss** liberty | `ifpac_12t__ss_125C_1v62.lib` | `sky130_fd_sc_hd__ss_100C_1v60.lib` |
| ss, clk rise: latency max / min at leaf A (ps) | 474.1 / 463.1 | 650.5 / 630.7 |
| ss, clk rise: skew at leaf A (ps) | 11.0 | 19.8 |
| ss, clk rise: latency max / min at leaf Y (ps) | 591.5 / 525.3 | 748.5 / 702.1 |
| ss, clk rise: skew at leaf Y (ps) | 66.2 | 46.4 |
| ss, clk rise: worst slew at leaf A (ps, lib thresholds) | 34.5 | 76.3 |
| ss, clk fall: latency max / min at leaf A (ps) | 468.4 / 458.0 | 657.5 / 641.6 |
| ss, clk fall: skew at leaf A (ps) | 10.4 | 15.9 |
| ss, clk fall: latency max / min at leaf Y (ps) | 545.3 / 503.9 | 734.8 / 699.4 |
| ss, clk fall: skew at leaf Y (ps) | 41.4 | 35.4 |
| ss, clk fall: worst slew at leaf A (ps, lib thresholds) | 35.3 | 66.8 |
| ss: switched capacitance per edge (fF) | 629.1 | 583.8 |
| ss: switching energy per clock edge, 1/2 C V^2 (fJ, V = 1.62/1.60) | 825.5 | 747.3 |
| ss: report_power (internal + switching) per edge at 100 MHz (fJ) | 1359.5 | 1274.0 |
| logic cell area, all instanced logic and tie cells (um^2) | 786.4 | 638.1 |
| core area at 40 % utilization (um^2) | 1801.7 (44.16 x 40.80 um) | 1506.4 (39.56 x 38.08 um) |
| die area (um^2) | 2739.5 | 2298.2 |
| taps / decap+filler instances | 18 / 124 | 16 / 157 |
| route violations | 0 | 0 |

Energy method: switched capacitance = sum over every net an edge of clk toggles (the clk input net, the
outputs of the root, of the 4 + 16 inner drivers and of the 64 leaves, each with its 2 fF output load) of the
driver-pin load reported by OpenSTA (Liberty pin caps + SPEF wire caps); energy per edge = 1/2 C V^2 (a
rising edge draws C V^2 from the supply, a falling one none, so 1/2 C V^2 per edge on average). It leaves out
the cells' internal (short-circuit and internal-node) energy; `report_power` includes it where the Liberty has
power tables (both libraries have them), at a 10 ns period, 2 edges per period.

Corners: ours tt_025C_1v80 and ss_125C_1v62; the kit has no 125 C / 1.62 V library, so its ss column is
ss_100C_1v60 (read in place from `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib`). Kit tie cells: two conb_1
(HI, LO). The kit run skips GDS/DRC/LVS (not this library's cells).

## Wall time

| platform | pnr | gds | drc | lvs | sta | total |
|---|---|---|---|---|---|---|
| ifpac_12t | 2.6 s | 2.2 s | 4.1 s | 0.9 s | 0.2 s | 9.3 s |
| sky130_fd_sc_hd | 6.3 s | - | - | - | 1.1 s | 7.4 s |

