# clock_tree: routed proof of ifpac_12t, and the same tree in sky130_fd_sc_hd

Written by `flow/block/run_block.py report` from `build/block/*/results.json` (`make block`). Do not edit.

> **PROVISIONAL timing and energy for ifpac_12t:** `views/lib/*.lib` were not there, so the flow used the
> uncharacterised stand-in written by `flow/block/standin_lib.py` into `build/block/lib_provisional/`.
> Latency, skew and energy of ifpac_12t below are NOT library numbers; rerun `make block` once the Liberty is in.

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
| instances | buf_1 1, buf_12 1, buf_16 1, buf_2 1, buf_4 1, buf_8 1, clkbuf_16 1, clkbuf_2 1, clkbuf_4 1, clkbuf_8 4, clkinv_2 1, clkinv_4 16, clkinv_8 1, decap_4 18, decap_8 47, fill_1 33, fill_2 21, inv_1 64, inv_12 1, inv_16 1, inv_2 1, inv_4 1, inv_8 1, tap_1 18, tiehi_1 1, tielo_1 1 |

## Clock tree: ours vs the kit

Latency = arrival at the leaf minus the clk edge at the input port, with the OpenRCX parasitics of the routed
block (SPEF) in OpenSTA; skew = max - min over the 64 leaves. `A` = leaf input (the sinks of the tree);
`Y` = leaf output (includes the inv_1 and its routed wire to the output pin). Clock edge = the clk edge.

| quantity | ifpac_12t | sky130_fd_sc_hd |
|---|---|---|
| **tt** liberty | `ifpac_12t__tt_025C_1v80.lib` (PROVISIONAL) | `sky130_fd_sc_hd__tt_025C_1v80.lib` |
| tt, clk rise: latency max / min at leaf A (ps) | 127.7 / 120.8 | 377.1 / 364.2 |
| tt, clk rise: skew at leaf A (ps) | 6.9 | 12.9 |
| tt, clk rise: latency max / min at leaf Y (ps) | 181.6 / 150.0 | 438.5 / 408.6 |
| tt, clk rise: skew at leaf Y (ps) | 31.6 | 29.9 |
| tt, clk rise: worst slew at leaf A (ps, lib thresholds) | 50.8 | 46.5 |
| tt, clk fall: latency max / min at leaf A (ps) | 135.3 / 130.3 | 392.2 / 382.3 |
| tt, clk fall: skew at leaf A (ps) | 5.0 | 9.9 |
| tt, clk fall: latency max / min at leaf Y (ps) | 179.2 / 155.4 | 431.9 / 412.5 |
| tt, clk fall: skew at leaf Y (ps) | 23.8 | 19.4 |
| tt, clk fall: worst slew at leaf A (ps, lib thresholds) | 38.9 | 41.9 |
| tt: switched capacitance per edge (fF) | 588.5 | 587.0 |
| tt: switching energy per clock edge, 1/2 C V^2 (fJ, V = 1.80/1.80) | 953.4 | 951.0 |
| tt: report_power (internal + switching) per edge at 100 MHz (fJ) | 937.1 | 1576.0 |
| **ss** liberty | `ifpac_12t__ss_125C_1v62.lib` (PROVISIONAL) | `sky130_fd_sc_hd__ss_100C_1v60.lib` |
| ss, clk rise: latency max / min at leaf A (ps) | 215.2 / 204.3 | 650.5 / 630.7 |
| ss, clk rise: skew at leaf A (ps) | 10.9 | 19.8 |
| ss, clk rise: latency max / min at leaf Y (ps) | 309.3 / 257.6 | 748.5 / 702.1 |
| ss, clk rise: skew at leaf Y (ps) | 51.7 | 46.4 |
| ss, clk rise: worst slew at leaf A (ps, lib thresholds) | 86.4 | 76.3 |
| ss, clk fall: latency max / min at leaf A (ps) | 231.2 / 223.0 | 657.5 / 641.6 |
| ss, clk fall: skew at leaf A (ps) | 8.2 | 15.9 |
| ss, clk fall: latency max / min at leaf Y (ps) | 308.1 / 269.1 | 734.8 / 699.4 |
| ss, clk fall: skew at leaf Y (ps) | 39.0 | 35.4 |
| ss, clk fall: worst slew at leaf A (ps, lib thresholds) | 69.2 | 66.8 |
| ss: switched capacitance per edge (fF) | 588.5 | 583.8 |
| ss: switching energy per clock edge, 1/2 C V^2 (fJ, V = 1.62/1.60) | 772.2 | 747.3 |
| ss: report_power (internal + switching) per edge at 100 MHz (fJ) | 759.1 | 1274.0 |
| logic cell area, all instanced logic and tie cells (um^2) | 786.4 | 638.1 |
| core area at 40 % utilization (um^2) | 1801.7 (44.16 x 40.80 um) | 1506.4 (39.56 x 38.08 um) |
| die area (um^2) | 2739.5 | 2298.2 |
| taps / decap+filler instances | 18 / 119 | 16 / 157 |
| route violations | 0 | 0 |

Energy method: switched capacitance = sum over every net an edge of clk toggles (the clk input net, the
outputs of the root, of the 4 + 16 inner drivers and of the 64 leaves, each with its 2 fF output load) of the
driver-pin load reported by OpenSTA (Liberty pin caps + SPEF wire caps); energy per edge = 1/2 C V^2 (a
rising edge draws C V^2 from the supply, a falling one none, so 1/2 C V^2 per edge on average). It leaves out
the cells' internal (short-circuit and internal-node) energy; `report_power` includes it where the Liberty has
power tables (the kit's do; the provisional stand-in has none), at a 10 ns period, 2 edges per period.

Corners: ours tt_025C_1v80 and ss_125C_1v62; the kit has no 125 C / 1.62 V library, so its ss column is
ss_100C_1v60 (read in place from `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib`). Kit tie cells: two conb_1
(HI, LO). The kit run skips GDS/DRC/LVS (not this library's cells).

## Wall time

| platform | pnr | gds | drc | lvs | sta | total |
|---|---|---|---|---|---|---|
| ifpac_12t | 9.5 s | 7.5 s | 17.4 s | 4.0 s | 0.4 s | 35.4 s |
| sky130_fd_sc_hd | 24.8 s | - | - | - | 3.4 s | 28.2 s |

