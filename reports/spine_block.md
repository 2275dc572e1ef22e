# Clock spine in an hd block: ifpac_12t clock cells in bands of 4.08 um rows between sky130_fd_sc_hd rows

Written by `flow/spine/run_spine.py report` from `build/spine/*/*/results.json` (`make spine-gcd`,
`make spine-large`; `make test` runs gcd). Do not edit. Pictures: `build/spine/<design>_<variant>.png`.

Both variants of a design go through the same ORFS recipe (`flow/spine/spine.mk`), die, SDC and settings:
`ifpac` = hd rows with bands of 2 ifpac_12t rows, CTS from ifpac_12t clock buffers; `hd` = the same die with
hd rows only, CTS from sky130_fd_sc_hd clock buffers of the same drives (each design's buffers below).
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
| rows | ifpac_12t 4, unithd 25 |
| die / core (um) | 0.00 0.00 90.00 90.00 / 2.30 2.72 87.86 87.04 |
| detailed route violations | 0 |
| merged GDS | ok, all LEF cells have GDS |
| Magic drc(full), whole merged GDS | 0 errors  |
| KLayout sky130A_mr.drc feol beol offgrid, whole merged GDS | 0 errors  |
| cells with shapes off the 5 nm grid (Magic snaps them with a warning) | sky130_fd_sc_hd__a2111o_1 (kit cells) |
| netgen LVS: Magic extraction vs power-aware netlist (cells/ + kit hd spice) | Circuits match uniquely., devices 439 / 439 |
| instances off their site's rows | 0 |
| block power pins | VDD (power) met5 x3, VSS (ground) met5 x3 |
| ifpac_12t instances | clkbuf_8 5, fill_1 14, fill_2 10, fill_4 14, fill_8 75, tap_1 14 |

### ifpac_12t spine vs hd-only clock tree

| quantity | ifpac | hd |
|---|---|---|
| flops (sinks) | 35 | 35 |
| CTS buffers (root) | ifpac_12t__clkbuf_4, ifpac_12t__clkbuf_8 (ifpac_12t__clkbuf_8) | sky130_fd_sc_hd__clkbuf_4, sky130_fd_sc_hd__clkbuf_8 (sky130_fd_sc_hd__clkbuf_8) |
| tt: clock latency max / mean / min (ps) | 250.9 / 248.0 / 245.4 | 290.5 / 286.8 / 282.1 |
| tt: skew, max - min over the flops (ps) | 5.5 | 8.4 |
| tt: report_clock_skew -setup (ps) | 5.5 | 8.4 |
| tt: clock-tree power, total (uW) | 1003.8 | 976.3 |
| tt: clock-tree power, internal / switching (uW) | 450.0 / 553.8 | 468.0 / 508.3 |
| tt: worst setup / hold slack (ns) | -2.545 / 0.605 | -2.563 / 0.560 |
| ss: clock latency max / mean / min (ps) | 347.4 / 344.0 / 340.6 | 514.8 / 510.0 / 503.4 |
| ss: skew, max - min over the flops (ps) | 6.8 | 11.3 |
| ss: report_clock_skew -setup (ps) | 6.8 | 11.3 |
| ss: clock-tree power, total (uW) | 797.1 | 783.0 |
| ss: clock-tree power, internal / switching (uW) | 364.9 / 432.1 | 385.8 / 397.2 |
| ss: worst setup / hold slack (ns) | -5.788 / 1.036 | -5.766 / 0.839 |
| clock cells (count, area um^2) | 8, 95.1 | 8, 88.8 |
| clock cells by type | ifpac_12t__clkbuf_8 5, sky130_fd_sc_hd__clkinv_2 1, sky130_fd_sc_hd__clkinvlp_4 2 | sky130_fd_sc_hd__clkbuf_4 1, sky130_fd_sc_hd__clkbuf_8 5, sky130_fd_sc_hd__clkinv_2 1, sky130_fd_sc_hd__clkinvlp_4 1 |
| total cell area, netlist instances with Liberty (um^2) | 3928.8 | 4005.1 |
| die / core area (um^2) | 8100.0 / 7214.4 | 8100.0 / 7214.4 |
| route violations | 0 | 0 |
| ORFS wall time (s, 2 threads) | 254 | 262 |
| checks wall time: DRC / LVS / STA (s) | 23 / 12 / 5 | - / - / 5 |

Goal (ours ahead on latency and skew at both corners and on clock power at tt):

| quantity | ifpac / hd | ahead |
|---|---|---|
| tt latency (max) | 250.9 / 290.5 ps (-13.6 %) | yes |
| ss latency (max) | 347.4 / 514.8 ps (-32.5 %) | yes |
| tt skew (max - min) | 5.5 / 8.4 ps (-35.0 %) | yes |
| ss skew (max - min) | 6.8 / 11.3 ps (-39.7 %) | yes |
| tt report_clock_skew | 5.5 / 8.4 ps (-35.0 %) | yes |
| ss report_clock_skew | 6.8 / 11.3 ps (-39.7 %) | yes |
| tt clock-tree power | 1003.8 / 976.3 uW (+2.8 %) | no |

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
| cells with shapes off the 5 nm grid (Magic snaps them with a warning) | sky130_fd_sc_hd__a2111o_1, sky130_fd_sc_hd__a2111oi_1, spine_lfsr |
| netgen LVS: Magic extraction vs power-aware netlist (cells/ + kit hd spice) | Circuits match uniquely., devices 7830 / 7830 |
| instances off their site's rows | 0 |
| block power pins | VDD (power) met5 x15, VSS (ground) met5 x15 |
| ifpac_12t instances | clkbuf_16 117, fill_1 186, fill_2 181, fill_4 185, fill_8 964, tap_1 198 |

### ifpac_12t spine vs hd-only clock tree

| quantity | ifpac | hd |
|---|---|---|
| flops (sinks) | 1056 | 1056 |
| CTS buffers (root) | ? | ? |
| tt: clock latency max / mean / min (ps) | 593.5 / 580.5 / 566.9 | 807.6 / 790.6 / 776.5 |
| tt: skew, max - min over the flops (ps) | 26.6 | 31.1 |
| tt: report_clock_skew -setup (ps) | 21.5 | 28.9 |
| tt: clock-tree power, total (uW) | 5609.4 | 6196.8 |
| tt: clock-tree power, internal / switching (uW) | 3169.1 / 2439.8 | 3599.7 / 2597.1 |
| tt: worst setup / hold slack (ns) | 0.106 / 0.501 | 0.248 / 0.496 |
| ss: clock latency max / mean / min (ps) | 798.7 / 782.4 / 765.7 | 1384.4 / 1354.5 / 1330.2 |
| ss: skew, max - min over the flops (ps) | 33.1 | 54.2 |
| ss: report_clock_skew -setup (ps) | 28.0 | 51.9 |
| ss: clock-tree power, total (uW) | 4428.1 | 4961.5 |
| ss: clock-tree power, internal / switching (uW) | 2538.7 / 1886.5 | 2941.9 / 2016.2 |
| ss: worst setup / hold slack (ns) | -7.942 / 0.638 | -7.684 / 0.037 |
| clock cells (count, area um^2) | 215, 3958.8 | 240, 4473.0 |
| clock cells by type | ifpac_12t__clkbuf_16 117, sky130_fd_sc_hd__bufinv_16 13, sky130_fd_sc_hd__clkinv_1 26, sky130_fd_sc_hd__clkinv_16 2, sky130_fd_sc_hd__clkinv_2 17, sky130_fd_sc_hd__clkinv_4 3, sky130_fd_sc_hd__clkinvlp_4 7, sky130_fd_sc_hd__inv_1 22, sky130_fd_sc_hd__inv_12 2, sky130_fd_sc_hd__inv_6 4, sky130_fd_sc_hd__inv_8 2 | sky130_fd_sc_hd__bufinv_16 4, sky130_fd_sc_hd__clkbuf_16 133, sky130_fd_sc_hd__clkbuf_4 24, sky130_fd_sc_hd__clkbuf_8 32, sky130_fd_sc_hd__clkinv_16 1, sky130_fd_sc_hd__clkinv_2 25, sky130_fd_sc_hd__clkinv_4 2, sky130_fd_sc_hd__clkinv_8 5, sky130_fd_sc_hd__clkinvlp_4 5, sky130_fd_sc_hd__inv_16 3, sky130_fd_sc_hd__inv_6 6 |
| total cell area, netlist instances with Liberty (um^2) | 76756.1 | 77322.9 |
| die / core area (um^2) | 176400.0 / 171734.7 | 176400.0 / 171734.7 |
| route violations | 0 | 0 |
| ORFS wall time (s, 2 threads) | 4470 | 4684 |
| checks wall time: DRC / LVS / STA (s) | 225 / 68 / 11 | - / - / 8 |

Goal (ours ahead on latency and skew at both corners and on clock power at tt):

| quantity | ifpac / hd | ahead |
|---|---|---|
| tt latency (max) | 593.5 / 807.6 ps (-26.5 %) | yes |
| ss latency (max) | 798.7 / 1384.4 ps (-42.3 %) | yes |
| tt skew (max - min) | 26.6 / 31.1 ps (-14.4 %) | yes |
| ss skew (max - min) | 33.1 / 54.2 ps (-39.0 %) | yes |
| tt report_clock_skew | 21.5 / 28.9 ps (-25.5 %) | yes |
| ss report_clock_skew | 28.0 / 51.9 ps (-46.0 %) | yes |
| tt clock-tree power | 5609.4 / 6196.8 uW (-9.5 %) | yes |

