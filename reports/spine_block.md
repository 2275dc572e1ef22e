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
| ifpac_12t instances | clkbuf_16 5, fill_1 8, fill_2 5, fill_4 6, fill_8 31, tap_1 7 |

### ifpac_12t spine vs hd-only clock tree

| quantity | ifpac | hd |
|---|---|---|
| flops (sinks) | 35 | 35 |
| tt: clock latency max / mean / min (ps) | 245.4 / 242.3 / 239.7 | 282.6 / 279.4 / 276.5 |
| tt: skew, max - min over the flops (ps) | 5.7 | 6.0 |
| tt: report_clock_skew -setup (ps) | 5.7 | 6.0 |
| tt: clock-tree power, total (uW) | 1444.9 | 1424.8 |
| tt: clock-tree power, internal / switching (uW) | 851.7 / 593.3 | 860.8 / 564.0 |
| tt: worst setup / hold slack (ns) | -2.473 / 0.602 | -2.551 / 0.572 |
| ss: clock latency max / mean / min (ps) | 337.5 / 334.0 / 330.9 | 492.2 / 487.4 / 482.9 |
| ss: skew, max - min over the flops (ps) | 6.6 | 9.4 |
| ss: report_clock_skew -setup (ps) | 6.6 | 9.4 |
| ss: clock-tree power, total (uW) | 1145.8 | 1148.5 |
| ss: clock-tree power, internal / switching (uW) | 683.4 / 462.3 | 707.2 / 441.2 |
| ss: worst setup / hold slack (ns) | -5.776 / 1.051 | -5.750 / 0.867 |
| clock cells (count, area um^2) | 8, 164.5 | 8, 145.1 |
| clock cells by type | ifpac_12t__clkbuf_16 5, sky130_fd_sc_hd__clkinvlp_4 2, sky130_fd_sc_hd__inv_6 1 | sky130_fd_sc_hd__clkbuf_16 5, sky130_fd_sc_hd__clkbuf_4 1, sky130_fd_sc_hd__clkinv_2 1, sky130_fd_sc_hd__clkinvlp_4 1 |
| total cell area, netlist instances with Liberty (um^2) | 4035.7 | 4061.4 |
| die / core area (um^2) | 8100.0 / 7214.4 | 8100.0 / 7214.4 |
| route violations | 0 | 0 |
| ORFS wall time (s, 2 threads) | 1291 | 1337 |
| checks wall time: DRC / LVS / STA (s) | 45 / 17 / 6 | - / - / 6 |

Goal (ours ahead on latency and skew at both corners and on clock power at tt):

| quantity | ifpac / hd | ahead |
|---|---|---|
| tt latency (max) | 245.4 / 282.6 ps (-13.2 %) | yes |
| ss latency (max) | 337.5 / 492.2 ps (-31.4 %) | yes |
| tt skew (max - min) | 5.7 / 6.0 ps (-6.0 %) | yes |
| ss skew (max - min) | 6.6 / 9.4 ps (-30.1 %) | yes |
| tt report_clock_skew | 5.7 / 6.0 ps (-6.0 %) | yes |
| ss report_clock_skew | 6.6 / 9.4 ps (-30.1 %) | yes |
| tt clock-tree power | 1444.9 / 1424.8 uW (+1.4 %) | no |

## lfsr

### Physical proof (ifpac variant)

| check | result |
|---|---|
| rows | ifpac_12t 12, unithd 134 |
| die / core (um) | 0.00 0.00 420.00 420.00 / 2.30 2.72 417.68 416.16 |
| detailed route violations | 0 |
| merged GDS | ok, all LEF cells have GDS |
| Magic drc(full), whole merged GDS | 0 errors  |
| KLayout sky130A_mr.drc feol beol offgrid, whole merged GDS | 0 errors  |
| netgen LVS: Magic extraction vs power-aware netlist (cells/ + kit hd spice) | Circuits match uniquely., devices 7834 / 7834 |
| instances off their site's rows | 0 |
| block power pins | VDD (power) met5 x15, VSS (ground) met5 x15 |
| ifpac_12t instances | clkbuf_16 118, clkbuf_4 23, fill_1 178, fill_2 182, fill_4 179, fill_8 934, tap_1 198 |

### ifpac_12t spine vs hd-only clock tree

| quantity | ifpac | hd |
|---|---|---|
| flops (sinks) | 1056 | 1056 |
| tt: clock latency max / mean / min (ps) | 602.5 / 585.3 / 570.2 | 807.6 / 790.6 / 776.5 |
| tt: skew, max - min over the flops (ps) | 32.3 | 31.1 |
| tt: report_clock_skew -setup (ps) | 22.6 | 28.9 |
| tt: clock-tree power, total (uW) | 5968.7 | 6196.8 |
| tt: clock-tree power, internal / switching (uW) | 3526.9 / 2441.3 | 3599.7 / 2597.1 |
| tt: worst setup / hold slack (ns) | 0.056 / 0.500 | 0.248 / 0.496 |
| ss: clock latency max / mean / min (ps) | 807.8 / 786.2 / 766.8 | 1384.4 / 1354.5 / 1330.2 |
| ss: skew, max - min over the flops (ps) | 41.0 | 54.2 |
| ss: report_clock_skew -setup (ps) | 27.9 | 51.9 |
| ss: clock-tree power, total (uW) | 4716.8 | 4961.5 |
| ss: clock-tree power, internal / switching (uW) | 2825.7 / 1887.9 | 2941.9 / 2016.2 |
| ss: worst setup / hold slack (ns) | -8.061 / 0.612 | -7.684 / 0.037 |
| clock cells (count, area um^2) | 218, 4560.6 | 240, 4473.0 |
| clock cells by type | ifpac_12t__clkbuf_16 118, ifpac_12t__clkbuf_4 23, sky130_fd_sc_hd__bufinv_16 21, sky130_fd_sc_hd__clkinv_1 26, sky130_fd_sc_hd__clkinv_16 1, sky130_fd_sc_hd__clkinv_2 15, sky130_fd_sc_hd__clkinv_4 3, sky130_fd_sc_hd__clkinvlp_4 6, sky130_fd_sc_hd__inv_12 2, sky130_fd_sc_hd__inv_16 1, sky130_fd_sc_hd__inv_8 2 | sky130_fd_sc_hd__bufinv_16 4, sky130_fd_sc_hd__clkbuf_16 133, sky130_fd_sc_hd__clkbuf_4 24, sky130_fd_sc_hd__clkbuf_8 32, sky130_fd_sc_hd__clkinv_16 1, sky130_fd_sc_hd__clkinv_2 25, sky130_fd_sc_hd__clkinv_4 2, sky130_fd_sc_hd__clkinv_8 5, sky130_fd_sc_hd__clkinvlp_4 5, sky130_fd_sc_hd__inv_16 3, sky130_fd_sc_hd__inv_6 6 |
| total cell area, netlist instances with Liberty (um^2) | 77357.9 | 77322.9 |
| die / core area (um^2) | 176400.0 / 171734.7 | 176400.0 / 171734.7 |
| route violations | 0 | 0 |
| ORFS wall time (s, 2 threads) | 4449 | 4709 |
| checks wall time: DRC / LVS / STA (s) | 170 / 46 / 7 | - / - / 8 |

Goal (ours ahead on latency and skew at both corners and on clock power at tt):

| quantity | ifpac / hd | ahead |
|---|---|---|
| tt latency (max) | 602.5 / 807.6 ps (-25.4 %) | yes |
| ss latency (max) | 807.8 / 1384.4 ps (-41.7 %) | yes |
| tt skew (max - min) | 32.3 / 31.1 ps (+4.1 %) | no |
| ss skew (max - min) | 41.0 / 54.2 ps (-24.5 %) | yes |
| tt report_clock_skew | 22.6 / 28.9 ps (-21.6 %) | yes |
| ss report_clock_skew | 27.9 / 51.9 ps (-46.3 %) | yes |
| tt clock-tree power | 5968.7 / 6196.8 uW (-3.7 %) | yes |

