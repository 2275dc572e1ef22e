# Corners: characterisation time and spot checks

Written by `make corners` (`tests/flow/test_corners.py --corners all --regen --report`). Times depend on the machine and its load; the Liberty files do not.

Characterisation of one corner: one ngspice session per logic cell (every arc) plus one for the tie and physical cells, 8 in parallel on 8 cores (the target: under 120 s wall on 2). Other work on the machine shares those cores and slows every session: load is the machine's 5-minute load average when the corner ended (8 cores in all). Spot checks seeded with `2026-12-16`.

| corner | conditions | wall (s) | ngspice CPU (s) | load | committed = regenerated | OpenSTA, no warning | spot check | delay / transition error (%) | trimmed models = whole lib |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | tt, 25 C, 1.8 V | 54.8 | 392.9 | 4.9 | yes | yes | nor2_1 B rise at slew 0.35 ns, load 15 fF (point 5,5) | 0.03 / 0.13 | yes |
| ss_125C_1v62 | ss, 125 C, 1.62 V | 48.8 | 335.2 | 5.2 | yes | yes | bufh_8 A rise at slew 0.025 ns, load 256 fF (point 2,6) | 0.01 / 0.03 | yes |
| ff_n40C_1v98 | ff, -40 C, 1.98 V | 54.4 | 350.4 | 5.6 | yes | yes | clkbuf_16 A rise at slew 1.4 ns, load 1120 fF (point 7,7) | 0.02 / 0.01 | yes |
| ss_n40C_1v62 | ss, -40 C, 1.62 V | 57.0 | 353.7 | 6.0 | yes | yes | bufh_1 A fall at slew 0.7 ns, load 0.5 fF (point 6,1) | 0.01 / 0.11 | yes |
| tt_100C_1v80 | tt, 100 C, 1.8 V | 45.7 | 253.9 | 6.4 | yes | yes | clkbuf_8 A fall at slew 0.15 ns, load 56 fF (point 4,4) | 0.01 / 0.03 | yes |
| ss_100C_1v60 | ss, 100 C, 1.6 V | 30.1 | 218.3 | 6.3 | yes | yes | clkbuf_20 A rise at slew 0.35 ns, load 1400 fF (point 5,7) | 0.01 / 0.02 | yes |
| ss_n40C_1v60 | ss, -40 C, 1.6 V | 28.7 | 207.4 | 6.3 | yes | yes | clkbuf_16 A rise at slew 0.025 ns, load 512 fF (point 2,6) | 0.03 / 0.06 | yes |
| ff_100C_1v95 | ff, 100 C, 1.95 V | 30.7 | 222.5 | 6.3 | yes | yes | clkbuf_2 A fall at slew 0.35 ns, load 14 fF (point 5,4) | 0.01 / 0.08 | yes |
| ff_n40C_1v95 | ff, -40 C, 1.95 V | 37.2 | 269.4 | 6.3 | yes | yes | clkbuf_2 A rise at slew 0.15 ns, load 30 fF (point 4,5) | 0.01 / 0.05 | yes |

## ngspice CPU seconds per cell and corner

| cell | tt_025C_1v80 | ss_125C_1v62 | ff_n40C_1v98 | ss_n40C_1v62 | tt_100C_1v80 | ss_100C_1v60 | ss_n40C_1v60 | ff_100C_1v95 | ff_n40C_1v95 |
|---|---|---|---|---|---|---|---|---|---|
| inv_1 | 1.0 | 0.8 | 0.8 | 0.9 | 0.6 | 0.5 | 0.5 | 0.6 | 0.7 |
| inv_2 | 1.6 | 1.3 | 1.2 | 1.4 | 1.1 | 0.8 | 0.8 | 0.8 | 1.1 |
| inv_4 | 2.0 | 1.3 | 2.0 | 1.6 | 1.5 | 1.1 | 1.1 | 1.1 | 1.3 |
| inv_8 | 4.0 | 3.7 | 3.7 | 3.7 | 2.4 | 2.2 | 2.1 | 2.5 | 2.6 |
| inv_12 | 5.9 | 3.6 | 4.9 | 5.3 | 4.0 | 3.2 | 3.1 | 3.1 | 3.9 |
| inv_16 | 7.8 | 5.1 | 6.8 | 7.7 | 5.0 | 4.2 | 4.1 | 4.3 | 5.5 |
| buf_1 | 1.9 | 1.6 | 1.7 | 1.6 | 1.4 | 1.1 | 1.1 | 1.0 | 1.3 |
| buf_2 | 2.6 | 2.3 | 2.2 | 2.8 | 2.1 | 1.6 | 1.6 | 1.5 | 1.7 |
| buf_4 | 3.3 | 2.9 | 3.1 | 3.2 | 2.1 | 1.8 | 1.8 | 1.8 | 2.1 |
| buf_8 | 7.5 | 4.8 | 6.8 | 7.2 | 4.8 | 4.0 | 3.9 | 3.9 | 5.3 |
| buf_12 | 11.8 | 7.9 | 9.3 | 10.6 | 6.7 | 6.2 | 5.9 | 6.4 | 7.8 |
| buf_16 | 16.0 | 14.5 | 14.5 | 14.7 | 9.9 | 9.0 | 8.5 | 8.2 | 10.0 |
| clkinv_2 | 1.6 | 1.3 | 1.4 | 1.3 | 1.1 | 0.9 | 0.9 | 0.9 | 1.1 |
| clkinv_4 | 2.3 | 1.7 | 2.0 | 1.9 | 1.4 | 1.3 | 1.2 | 1.3 | 1.5 |
| clkinv_8 | 4.8 | 4.0 | 4.1 | 4.2 | 2.9 | 2.6 | 2.5 | 3.0 | 2.9 |
| clkinv_16 | 9.3 | 6.9 | 7.4 | 7.9 | 5.6 | 5.1 | 4.6 | 6.0 | 6.8 |
| clkbuf_2 | 2.6 | 2.2 | 2.1 | 2.8 | 1.9 | 1.6 | 1.6 | 1.6 | 1.8 |
| clkbuf_4 | 3.6 | 3.1 | 2.7 | 3.4 | 2.5 | 2.2 | 2.0 | 2.3 | 2.5 |
| clkbuf_8 | 5.6 | 4.9 | 4.8 | 4.6 | 3.6 | 3.0 | 2.9 | 3.4 | 3.6 |
| clkbuf_16 | 14.5 | 13.3 | 14.0 | 13.9 | 9.3 | 8.3 | 8.7 | 8.6 | 11.1 |
| clkbuf_20 | 16.0 | 14.5 | 14.1 | 15.6 | 10.2 | 9.3 | 8.9 | 8.4 | 9.7 |
| clkbuf_24 | 24.9 | 23.5 | 22.0 | 24.5 | 15.4 | 13.8 | 13.2 | 13.0 | 15.9 |
| invh_1 | 1.0 | 0.9 | 0.8 | 0.9 | 0.7 | 0.5 | 0.6 | 0.6 | 0.7 |
| invh_2 | 1.6 | 1.1 | 1.3 | 1.4 | 1.3 | 0.9 | 1.0 | 0.9 | 1.0 |
| invh_4 | 2.3 | 1.8 | 2.2 | 2.0 | 1.6 | 1.2 | 1.3 | 1.3 | 1.6 |
| invh_8 | 4.9 | 3.8 | 4.1 | 3.9 | 3.3 | 2.6 | 2.6 | 2.9 | 3.2 |
| invh_12 | 8.0 | 5.3 | 7.2 | 7.3 | 5.1 | 4.2 | 3.9 | 4.5 | 5.7 |
| invh_16 | 9.7 | 7.0 | 8.3 | 8.6 | 5.9 | 5.2 | 4.8 | 5.6 | 6.9 |
| bufh_1 | 2.1 | 1.8 | 1.6 | 1.5 | 1.5 | 1.0 | 1.0 | 1.1 | 1.4 |
| bufh_2 | 2.7 | 2.1 | 2.3 | 2.6 | 1.9 | 1.5 | 1.6 | 1.6 | 1.9 |
| bufh_4 | 3.7 | 3.1 | 2.9 | 3.3 | 2.6 | 2.1 | 2.0 | 2.5 | 2.5 |
| bufh_8 | 10.2 | 6.8 | 8.5 | 8.9 | 6.2 | 5.4 | 4.8 | 5.5 | 7.1 |
| bufh_12 | 13.0 | 12.3 | 13.0 | 12.0 | 8.9 | 7.7 | 7.3 | 8.2 | 11.6 |
| bufh_16 | 18.8 | 17.6 | 19.2 | 16.4 | 12.3 | 10.6 | 10.1 | 10.3 | 13.4 |
| clkinvh_2 | 1.3 | 1.2 | 1.1 | 1.1 | 1.0 | 0.7 | 0.7 | 0.8 | 1.1 |
| clkinvh_4 | 2.3 | 2.0 | 2.0 | 2.5 | 1.8 | 1.3 | 1.3 | 1.4 | 1.8 |
| clkinvh_8 | 5.2 | 3.5 | 4.6 | 4.3 | 3.5 | 2.8 | 2.7 | 2.9 | 3.6 |
| clkinvh_16 | 12.5 | 10.7 | 11.1 | 9.5 | 8.2 | 6.8 | 6.0 | 6.7 | 7.4 |
| clkbufh_2 | 2.5 | 2.1 | 2.3 | 2.0 | 1.7 | 1.3 | 1.4 | 1.4 | 1.6 |
| clkbufh_4 | 3.9 | 3.5 | 3.9 | 3.6 | 2.5 | 2.1 | 1.9 | 2.5 | 2.6 |
| clkbufh_8 | 10.5 | 8.7 | 8.7 | 9.4 | 6.4 | 5.8 | 5.5 | 6.2 | 8.2 |
| clkbufh_16 | 19.6 | 18.6 | 18.7 | 15.9 | 13.5 | 11.6 | 9.7 | 11.1 | 12.3 |
| clkbufh_20 | 26.8 | 24.9 | 25.2 | 23.5 | 16.9 | 14.6 | 13.1 | 13.7 | 18.3 |
| clkbufh_24 | 29.1 | 26.9 | 27.1 | 23.2 | 17.4 | 15.3 | 13.6 | 15.4 | 20.4 |
| nand2_1 | 3.0 | 2.5 | 2.5 | 3.2 | 2.5 | 1.8 | 1.8 | 2.3 | 2.0 |
| nand2_2 | 3.3 | 2.8 | 2.8 | 3.2 | 2.4 | 1.9 | 1.9 | 2.2 | 2.1 |
| nand2_4 | 9.6 | 9.3 | 8.0 | 9.4 | 6.4 | 5.6 | 5.5 | 7.1 | 7.0 |
| nor2_1 | 3.2 | 2.6 | 2.2 | 3.3 | 2.2 | 1.9 | 1.9 | 2.0 | 2.0 |
| nor2_2 | 4.7 | 4.2 | 3.9 | 4.2 | 3.1 | 2.8 | 2.7 | 2.7 | 3.0 |
| nor2_4 | 10.2 | 11.0 | 9.9 | 10.9 | 7.1 | 6.3 | 6.8 | 6.2 | 8.6 |
| and2_2 | 6.5 | 5.1 | 4.7 | 5.4 | 4.3 | 3.5 | 3.4 | 3.9 | 3.9 |
| and2_4 | 9.7 | 6.6 | 8.4 | 8.9 | 6.1 | 5.4 | 5.0 | 5.3 | 6.5 |
| ties + physical (one session) | 0.2 | 0.2 | 0.2 | 0.1 | 0.2 | 0.1 | 0.1 | 0.1 | 0.1 |
