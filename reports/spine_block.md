# Clock spine in an hd block: ifpac_12t clock cells in bands of 4.08 um rows between sky130_fd_sc_hd rows

Written by `flow/spine/run_spine.py report` from `build/spine/*/*/results.json` (`make spine-gcd`,
`make spine-large`; `make test` runs gcd). Do not edit. Pictures: `build/spine/<design>_<variant>.png`.

Both variants of a design go through the same ORFS recipe (`flow/spine/spine.mk`), die, SDC and settings:
`ifpac` = hd rows with bands of 2 ifpac_12t rows, CTS from ifpac_12t clkbuf_4/8/16 with clkbuf_16 at the root;
`hd` = the same die with hd rows only, CTS from sky130_fd_sc_hd clkbuf_4/8/16 with clkbuf_16 at the root.
Sinks are the design's hd flops in both. STA: OpenSTA on 6_final.v with the OpenRCX SPEF; tt = both
libraries at tt_025C_1v80, ss = both at ss_100C_1v60. Latency = clock arrival at a flop clock pin (rising
edge, propagated, from the clock port); skew = max - min over all flops; `report_clock_skew` = OpenSTA's
setup skew. Clock power = the `Clock` group of `report_power` (the clock-tree cells with the switching of
the nets they drive, flop clock pins included), default activities. Clock cells = every buffer/inverter
reached from the clock port through buffers/inverters (CTS's dummy loads included).

## gcd

### Physical proof (ifpac variant)

| check | result |
|---|---|
| rows | ifpac_12t 2, unithd 28 |
| die / core (um) | 0.00 0.00 90.00 90.00 / 2.30 2.72 87.86 87.04 |
| detailed route violations | 0 |
| merged GDS | ok, all LEF cells have GDS |
| Magic drc(full), whole merged GDS | 0 errors  |
| KLayout sky130A_mr.drc feol beol offgrid, whole merged GDS | 0 errors  |
| cells with shapes off the 5 nm grid (Magic snaps them with a warning) | sky130_fd_sc_hd__a2111o_1 (kit cells) |
| netgen LVS: Magic extraction vs power-aware netlist (cells/ + kit hd spice) | Circuits match uniquely., devices 444 / 444 |
| instances off their site's rows | 0 |
| block power pins | VDD (power) met5 x3, VSS (ground) met5 x3 |
| ifpac_12t instances | clkbuf_16 5, fill_1 7, fill_2 4, fill_4 6, fill_8 32, tap_1 7 |

### ifpac_12t spine vs hd-only clock tree

| quantity | ifpac | hd |
|---|---|---|
| flops (sinks) | 35 | 35 |
| tt: clock latency max / mean / min (ps) | 245.7 / 241.8 / 237.9 | 282.6 / 279.4 / 276.5 |
| tt: skew, max - min over the flops (ps) | 7.8 | 6.0 |
| tt: report_clock_skew -setup (ps) | 7.8 | 6.0 |
| tt: clock-tree power, total (uW) | 1464.4 | 1424.8 |
| tt: clock-tree power, internal / switching (uW) | 863.6 / 600.8 | 860.8 / 564.0 |
| tt: worst setup / hold slack (ns) | -2.519 / 0.602 | -2.551 / 0.572 |
| ss: clock latency max / mean / min (ps) | 339.1 / 334.3 / 329.7 | 492.2 / 487.4 / 482.9 |
| ss: skew, max - min over the flops (ps) | 9.3 | 9.4 |
| ss: report_clock_skew -setup (ps) | 9.3 | 9.4 |
| ss: clock-tree power, total (uW) | 1161.7 | 1148.5 |
| ss: clock-tree power, internal / switching (uW) | 693.4 / 468.3 | 707.2 / 441.2 |
| ss: worst setup / hold slack (ns) | -5.758 / 1.050 | -5.750 / 0.867 |
| clock cells (count, area um^2) | 8, 155.1 | 8, 145.1 |
| clock cells by type | ifpac_12t__clkbuf_16 5, sky130_fd_sc_hd__clkinvlp_4 2, sky130_fd_sc_hd__inv_6 1 | sky130_fd_sc_hd__clkbuf_16 5, sky130_fd_sc_hd__clkbuf_4 1, sky130_fd_sc_hd__clkinv_2 1, sky130_fd_sc_hd__clkinvlp_4 1 |
| total cell area, netlist instances with Liberty (um^2) | 4026.4 | 4061.4 |
| die / core area (um^2) | 8100.0 / 7214.4 | 8100.0 / 7214.4 |
| route violations | 0 | 0 |
| ORFS wall time (s, 2 threads) | 220 | 242 |
| checks wall time: DRC / LVS / STA (s) | 14 / 5 / 2 | - / - / 2 |

Goal (ours ahead on latency and skew at both corners and on clock power at tt):

| quantity | ifpac / hd | ahead |
|---|---|---|
| tt latency (max) | 245.7 / 282.6 ps (-13.0 %) | yes |
| ss latency (max) | 339.1 / 492.2 ps (-31.1 %) | yes |
| tt skew (max - min) | 7.8 / 6.0 ps (+29.3 %) | no |
| ss skew (max - min) | 9.3 / 9.4 ps (-0.5 %) | yes |
| tt report_clock_skew | 7.8 / 6.0 ps (+29.3 %) | no |
| ss report_clock_skew | 9.3 / 9.4 ps (-0.5 %) | yes |
| tt clock-tree power | 1464.4 / 1424.8 uW (+2.8 %) | no |

