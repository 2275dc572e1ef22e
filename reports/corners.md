# Corners: characterisation time and spot checks

Written by `make corners` (`tests/flow/test_corners.py --corners all --regen --report`). Times depend on the machine and its load; the Liberty files do not.

Characterisation of one corner: one ngspice session per logic cell (every arc) plus one for the tie and physical cells, 2 in parallel on 2 cores (the target: under 120 s wall on 2). Other work on the machine shares those cores and slows every session: load is the machine's 5-minute load average when the corner ended (8 cores in all). Spot checks seeded with `2026-12-16`.

| corner | conditions | wall (s) | ngspice CPU (s) | load | committed = regenerated | OpenSTA, no warning | spot check | delay / transition error (%) | trimmed models = whole lib |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | tt, 25 C, 1.8 V | 177.2 | 336.9 | 5.2 | yes | yes | nor2_1 B rise at slew 0.35 ns, load 15 fF (point 5,5) | 0.03 / 0.13 | yes |
| ss_125C_1v62 | ss, 125 C, 1.62 V | 149.3 | 289.2 | 7.6 | yes | yes | bufh_8 A rise at slew 0.025 ns, load 256 fF (point 2,6) | 0.01 / 0.03 | yes |
| ff_n40C_1v98 | ff, -40 C, 1.98 V | 147.4 | 279.6 | 8.3 | yes | yes | clkbuf_16 A rise at slew 1.4 ns, load 1120 fF (point 7,7) | 0.02 / 0.01 | yes |
| ss_n40C_1v62 | ss, -40 C, 1.62 V | 142.7 | 269.2 | 9.4 | yes | yes | bufh_1 A fall at slew 0.7 ns, load 0.5 fF (point 6,1) | 0.01 / 0.11 | yes |
| tt_100C_1v80 | tt, 100 C, 1.8 V | 112.0 | 215.1 | 7.4 | yes | yes | clkbuf_8 A fall at slew 0.15 ns, load 56 fF (point 4,4) | 0.01 / 0.03 | yes |
| ss_100C_1v60 | ss, 100 C, 1.6 V | 126.5 | 246.4 | 5.8 | yes | yes | clkbuf_20 A rise at slew 0.35 ns, load 1400 fF (point 5,7) | 0.01 / 0.02 | yes |
| ss_n40C_1v60 | ss, -40 C, 1.6 V | 102.4 | 198.7 | 4.9 | yes | yes | clkbuf_16 A rise at slew 0.025 ns, load 512 fF (point 2,6) | 0.03 / 0.06 | yes |
| ff_100C_1v95 | ff, 100 C, 1.95 V | 130.4 | 227.7 | 13.1 | yes | yes | clkbuf_2 A fall at slew 0.35 ns, load 14 fF (point 5,4) | 0.01 / 0.08 | yes |
| ff_n40C_1v95 | ff, -40 C, 1.95 V | 149.6 | 273.7 | 19.7 | yes | yes | clkbuf_2 A rise at slew 0.15 ns, load 30 fF (point 4,5) | 0.01 / 0.05 | yes |

## ngspice CPU seconds per cell and corner

| cell | tt_025C_1v80 | ss_125C_1v62 | ff_n40C_1v98 | ss_n40C_1v62 | tt_100C_1v80 | ss_100C_1v60 | ss_n40C_1v60 | ff_100C_1v95 | ff_n40C_1v95 |
|---|---|---|---|---|---|---|---|---|---|
| inv_1 | 0.8 | 0.6 | 0.6 | 0.8 | 0.6 | 0.6 | 0.5 | 0.6 | 0.9 |
| inv_2 | 1.6 | 1.1 | 1.1 | 1.0 | 1.1 | 0.9 | 0.8 | 0.9 | 1.2 |
| inv_4 | 1.8 | 1.3 | 1.4 | 1.5 | 1.3 | 1.3 | 1.0 | 1.1 | 1.6 |
| inv_8 | 3.9 | 2.9 | 2.9 | 2.4 | 2.1 | 2.4 | 2.0 | 2.4 | 3.3 |
| inv_12 | 3.7 | 5.0 | 3.7 | 4.0 | 2.9 | 3.3 | 3.4 | 3.5 | 4.0 |
| inv_16 | 4.8 | 6.4 | 4.8 | 5.2 | 3.9 | 4.2 | 4.8 | 4.3 | 5.5 |
| buf_1 | 1.9 | 1.3 | 1.2 | 1.3 | 1.4 | 1.2 | 1.0 | 1.1 | 1.5 |
| buf_2 | 2.7 | 2.4 | 1.9 | 1.9 | 1.7 | 1.8 | 1.4 | 1.7 | 2.2 |
| buf_4 | 3.0 | 2.4 | 2.3 | 2.1 | 1.9 | 2.1 | 1.6 | 1.9 | 3.2 |
| buf_8 | 4.6 | 6.8 | 4.7 | 5.1 | 3.7 | 4.1 | 4.8 | 4.4 | 5.5 |
| buf_12 | 8.0 | 7.8 | 7.8 | 8.4 | 6.7 | 6.9 | 6.5 | 5.8 | 9.9 |
| buf_16 | 9.9 | 9.5 | 12.0 | 12.8 | 7.7 | 11.5 | 8.2 | 8.1 | 10.4 |
| clkinv_2 | 1.6 | 1.1 | 1.0 | 1.1 | 1.1 | 1.0 | 0.8 | 0.9 | 1.1 |
| clkinv_4 | 2.1 | 1.8 | 1.6 | 1.7 | 1.4 | 1.4 | 1.1 | 1.5 | 1.9 |
| clkinv_8 | 4.2 | 3.5 | 3.1 | 3.2 | 2.6 | 2.8 | 2.8 | 3.2 | 3.5 |
| clkinv_16 | 6.7 | 7.3 | 7.2 | 7.5 | 5.2 | 5.2 | 4.5 | 4.8 | 8.2 |
| clkbuf_2 | 2.6 | 2.2 | 1.9 | 1.9 | 1.9 | 1.8 | 1.3 | 1.9 | 2.1 |
| clkbuf_4 | 3.7 | 2.8 | 2.5 | 2.5 | 2.1 | 2.7 | 1.7 | 2.8 | 3.5 |
| clkbuf_8 | 5.0 | 4.0 | 4.0 | 3.4 | 2.9 | 3.2 | 2.6 | 3.3 | 5.3 |
| clkbuf_16 | 9.9 | 10.4 | 10.6 | 11.0 | 7.3 | 10.9 | 7.3 | 7.8 | 9.1 |
| clkbuf_20 | 14.1 | 10.4 | 12.2 | 12.9 | 8.3 | 11.7 | 8.6 | 9.0 | 8.7 |
| clkbuf_24 | 25.5 | 16.4 | 16.9 | 18.2 | 12.9 | 14.1 | 12.2 | 15.0 | 12.5 |
| invh_1 | 1.1 | 0.6 | 0.7 | 0.8 | 0.7 | 0.6 | 0.5 | 0.6 | 0.9 |
| invh_2 | 1.6 | 1.0 | 1.0 | 1.2 | 1.1 | 0.9 | 0.8 | 0.9 | 1.2 |
| invh_4 | 2.2 | 1.6 | 1.7 | 1.6 | 1.4 | 1.6 | 1.2 | 1.4 | 1.9 |
| invh_8 | 4.5 | 3.7 | 3.6 | 3.0 | 2.7 | 2.7 | 2.5 | 3.0 | 4.0 |
| invh_12 | 5.5 | 6.3 | 5.2 | 4.7 | 4.0 | 4.1 | 4.7 | 4.5 | 6.0 |
| invh_16 | 7.4 | 6.8 | 6.7 | 6.7 | 5.4 | 5.6 | 5.3 | 5.1 | 8.8 |
| bufh_1 | 1.9 | 1.3 | 1.3 | 1.2 | 1.6 | 1.1 | 1.0 | 1.2 | 1.6 |
| bufh_2 | 2.7 | 1.9 | 2.2 | 2.1 | 1.7 | 1.8 | 1.4 | 1.8 | 2.3 |
| bufh_4 | 3.7 | 2.8 | 2.8 | 2.3 | 2.2 | 2.4 | 1.8 | 2.4 | 3.3 |
| bufh_8 | 7.4 | 8.3 | 6.4 | 7.1 | 5.3 | 5.6 | 5.8 | 5.5 | 8.4 |
| bufh_12 | 10.5 | 12.0 | 11.3 | 9.3 | 7.3 | 8.7 | 6.1 | 7.6 | 9.8 |
| bufh_16 | 17.2 | 12.2 | 15.9 | 14.1 | 10.2 | 12.2 | 9.1 | 10.8 | 11.9 |
| clkinvh_2 | 1.4 | 0.9 | 0.9 | 0.9 | 1.1 | 0.8 | 0.7 | 0.8 | 1.2 |
| clkinvh_4 | 2.2 | 2.0 | 1.8 | 1.7 | 1.5 | 1.5 | 1.2 | 1.5 | 2.0 |
| clkinvh_8 | 4.0 | 4.3 | 3.6 | 3.2 | 2.8 | 3.0 | 2.9 | 3.4 | 4.0 |
| clkinvh_16 | 7.4 | 6.8 | 9.1 | 9.1 | 6.1 | 8.6 | 5.8 | 6.6 | 8.2 |
| clkbufh_2 | 2.4 | 1.8 | 1.8 | 1.6 | 1.9 | 1.6 | 1.2 | 1.5 | 1.9 |
| clkbufh_4 | 3.7 | 2.8 | 3.0 | 2.3 | 2.0 | 2.5 | 1.8 | 2.3 | 3.2 |
| clkbufh_8 | 7.1 | 8.8 | 7.6 | 7.1 | 5.6 | 6.5 | 4.8 | 5.5 | 7.7 |
| clkbufh_16 | 20.4 | 13.7 | 14.7 | 12.6 | 11.1 | 11.8 | 9.0 | 12.2 | 10.7 |
| clkbufh_20 | 28.8 | 20.3 | 17.3 | 14.5 | 14.5 | 16.6 | 12.2 | 15.5 | 13.5 |
| clkbufh_24 | 30.6 | 21.3 | 20.1 | 15.3 | 15.2 | 17.4 | 12.5 | 16.9 | 15.1 |
| nand2_1 | 3.0 | 2.4 | 2.1 | 2.1 | 1.9 | 2.2 | 1.6 | 2.4 | 2.8 |
| nand2_2 | 3.2 | 2.9 | 2.6 | 2.3 | 2.0 | 2.4 | 1.7 | 2.5 | 3.0 |
| nand2_4 | 7.4 | 7.7 | 6.7 | 8.3 | 5.7 | 6.0 | 5.0 | 5.8 | 7.8 |
| nor2_1 | 3.0 | 2.5 | 2.1 | 2.2 | 1.8 | 2.2 | 1.7 | 2.2 | 2.8 |
| nor2_2 | 4.3 | 3.5 | 3.5 | 3.1 | 2.5 | 2.9 | 2.5 | 2.9 | 3.8 |
| nor2_4 | 7.3 | 8.9 | 8.0 | 7.5 | 5.7 | 8.4 | 5.7 | 5.6 | 6.6 |
| and2_2 | 5.7 | 4.8 | 4.2 | 3.9 | 3.5 | 3.7 | 3.5 | 3.7 | 5.4 |
| and2_4 | 7.2 | 7.7 | 6.3 | 7.4 | 5.4 | 5.9 | 5.7 | 5.2 | 8.7 |
| ties + physical (one session) | 0.2 | 0.1 | 0.1 | 0.2 | 0.2 | 0.1 | 0.1 | 0.1 | 0.2 |
