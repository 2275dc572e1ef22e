# Rule tightening

Every length rule of `tech/sky130_12t.rules` raised by 0.005 um, one at a time; 54 cells rebuilt (`make tightening-all`). *reused*: the committed layout satisfies the tightened model; *wider*: cells that grew; *refused*: cells the generator rejects naming the rule; *shapes*: shapes of the three-row abutment array the rule applies to (KLayout). Rules the generator never reads are checked on the baseline.

| rule | old | new | built | reused | wider | refused | shapes | result |
|---|---|---|---|---|---|---|---|---|
| nwell.1 | 0.840 | 0.845 | 54 | 48 | 0 | 0 | 2 | PASS |
| nwell.2a | 1.270 | 1.275 | 0 | 0 | 0 | 0 | 2 | PASS |
| difftap.1 | 0.150 | 0.155 | 54 | 48 | 0 | 0 | 461 | PASS |
| difftap.2 | 0.420 | 0.425 | 52 | 46 | 0 | 2 | 1914 | PASS |
| difftap.3 | 0.270 | 0.275 | 54 | 18 | 7 | 0 | 465 | PASS |
| difftap.8 | 0.180 | 0.185 | 54 | 39 | 0 | 0 | 150 | PASS |
| difftap.9 | 0.340 | 0.345 | 54 | 43 | 1 | 0 | 150 | PASS |
| difftap.10 | 0.180 | 0.185 | 54 | 48 | 0 | 0 | 82 | PASS |
| difftap.11 | 0.130 | 0.135 | 0 | 0 | 0 | 0 | 82 | PASS |
| nsd.1 | 0.380 | 0.385 | 54 | 48 | 0 | 0 | 84 | PASS |
| nsd.2 | 0.380 | 0.385 | 0 | 0 | 0 | 0 | 84 | PASS |
| nsd.5a | 0.125 | 0.130 | 54 | 48 | 0 | 0 | 229 | PASS |
| psd.1 | 0.380 | 0.385 | 54 | 48 | 0 | 0 | 84 | PASS |
| psd.2 | 0.380 | 0.385 | 0 | 0 | 0 | 0 | 84 | PASS |
| psd.5a | 0.125 | 0.130 | 54 | 39 | 0 | 0 | 232 | PASS |
| hvtp.1 | 0.380 | 0.385 | 0 | 0 | 0 | 0 | 43 | PASS |
| hvtp.2 | 0.380 | 0.385 | 54 | 43 | 0 | 0 | 43 | PASS |
| hvtp.3 | 0.180 | 0.185 | 54 | 41 | 0 | 0 | 43 | PASS |
| hvtp.4 | 0.360 | 0.365 | 54 | 48 | 0 | 0 | 606 | PASS |
| poly.1a | 0.150 | 0.155 | 8 | 2 | 0 | 46 | 6 | PASS |
| poly.2 | 0.210 | 0.215 | 54 | 33 | 1 | 0 | 216 | PASS |
| poly.4 | 0.075 | 0.080 | 54 | 38 | 2 | 0 | 2175 | PASS |
| poly.5 | 0.055 | 0.060 | 0 | 0 | 0 | 0 | 164 | PASS |
| poly.7 | 0.250 | 0.255 | 54 | 43 | 2 | 0 | 1929 | PASS |
| poly.8 | 0.130 | 0.135 | 54 | 43 | 1 | 0 | 1929 | PASS |
| licon.1 | 0.170 | 0.175 | 54 | 0 | 11 | 0 | 6981 | PASS |
| licon.2 | 0.170 | 0.175 | 54 | 48 | 0 | 0 | 7004 | PASS |
| licon.4 | 0.090 | 0.095 | 54 | 48 | 0 | 0 | 6836 | PASS |
| licon.5a | 0.040 | 0.045 | 54 | 19 | 7 | 0 | 6669 | PASS |
| licon.5c | 0.060 | 0.065 | 54 | 0 | 0 | 0 | 6585 | PASS |
| licon.7 | 0.120 | 0.125 | 54 | 48 | 0 | 0 | 164 | PASS |
| licon.8 | 0.050 | 0.055 | 54 | 38 | 2 | 0 | 216 | PASS |
| licon.8a | 0.080 | 0.085 | 54 | 36 | 0 | 0 | 216 | PASS |
| licon.9 | 0.110 | 0.115 | 54 | 39 | 0 | 0 | 216 | PASS |
| licon.11 | 0.055 | 0.060 | 54 | 1 | 14 | 0 | 6888 | PASS |
| licon.14 | 0.190 | 0.195 | 54 | 40 | 0 | 0 | 216 | PASS |
| licon.15 | 0.100 | 0.105 | 54 | 39 | 0 | 0 | 216 | PASS |
| npc.1 | 0.270 | 0.275 | 54 | 48 | 0 | 0 | 216 | PASS |
| npc.2 | 0.270 | 0.275 | 54 | 39 | 0 | 0 | 216 | PASS |
| li.1 | 0.170 | 0.175 | 54 | 2 | 1 | 0 | 355 | PASS |
| li.3 | 0.170 | 0.175 | 54 | 1 | 1 | 0 | 355 | PASS |
| li.5 | 0.080 | 0.085 | 54 | 4 | 1 | 0 | 7019 | PASS |
| ct.1 | 0.170 | 0.175 | 54 | 2 | 1 | 0 | 1858 | PASS |
| ct.2 | 0.190 | 0.195 | 54 | 48 | 0 | 0 | 1854 | PASS |
| ct.4 | 0.000 | 0.005 | 54 | 0 | 2 | 0 | 1862 | PASS |
| m1.1 | 0.140 | 0.145 | 0 | 0 | 0 | 0 | 4 | PASS |
| m1.2 | 0.140 | 0.145 | 54 | 48 | 0 | 0 | 4 | PASS |
| m1.4 | 0.030 | 0.035 | 54 | 48 | 0 | 0 | 1854 | PASS |
| m1.5 | 0.060 | 0.065 | 0 | 0 | 0 | 0 | 1854 | PASS |
| via.1a | 0.150 | 0.155 | 0 | 0 | 0 | 0 | none | PASS |
| via.2 | 0.170 | 0.175 | 0 | 0 | 0 | 0 | none | PASS |
| via.4a | 0.055 | 0.060 | 0 | 0 | 0 | 0 | none | PASS |
| via.5a | 0.085 | 0.090 | 0 | 0 | 0 | 0 | none | PASS |
| m2.1 | 0.140 | 0.145 | 0 | 0 | 0 | 0 | none | PASS |
| m2.2 | 0.140 | 0.145 | 0 | 0 | 0 | 0 | none | PASS |
| m2.4 | 0.055 | 0.060 | 0 | 0 | 0 | 0 | none | PASS |
| m2.5 | 0.085 | 0.090 | 0 | 0 | 0 | 0 | none | PASS |

57 passed, 0 failed.
