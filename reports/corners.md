# Corners: characterisation time and spot checks

Written by `make corners` (`tests/flow/test_corners.py --corners all --regen --report`). Times depend on the machine and its load; the Liberty files do not.

Characterisation of one corner: one ngspice session per driver cell plus one for the tie and physical cells, 2 in parallel on 2 cores (the target: under 120 s wall on 2). Other work on the machine shares those cores and slows every session: load is the machine's 5-minute load average when the corner ended (8 cores in all). Spot checks seeded with `2026-12-16`.

| corner | conditions | wall (s) | ngspice CPU (s) | load | committed = regenerated | OpenSTA, no warning | spot check | delay / transition error (%) | trimmed models = whole lib |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | tt, 25 C, 1.8 V | 195.4 | 374.3 | 5.1 | yes | yes | inv_16 rise at slew 0.7 ns, load 19.2 fF (point 6,2) | 0.05 / 0.06 | yes |
| ss_125C_1v62 | ss, 125 C, 1.62 V | 161.3 | 311.1 | 5.3 | yes | yes | bufh_8 rise at slew 0.025 ns, load 256 fF (point 2,6) | 0.01 / 0.03 | yes |
| ff_n40C_1v98 | ff, -40 C, 1.98 V | 183.7 | 356.1 | 5.5 | yes | yes | clkbuf_16 rise at slew 1.4 ns, load 1120 fF (point 7,7) | 0.02 / 0.01 | yes |
| ss_n40C_1v62 | ss, -40 C, 1.62 V | 145.3 | 279.6 | 5.6 | yes | yes | bufh_1 fall at slew 0.7 ns, load 0.5 fF (point 6,1) | 0.01 / 0.11 | yes |
| tt_100C_1v80 | tt, 100 C, 1.8 V | 171.4 | 334.1 | 4.8 | yes | yes | clkbuf_8 fall at slew 0.15 ns, load 56 fF (point 4,4) | 0.01 / 0.03 | yes |
| ss_100C_1v60 | ss, 100 C, 1.6 V | 142.5 | 274.7 | 3.7 | yes | yes | clkbuf_20 rise at slew 0.35 ns, load 1400 fF (point 5,7) | 0.01 / 0.02 | yes |
| ss_n40C_1v60 | ss, -40 C, 1.6 V | 156.1 | 301.5 | 3.8 | yes | yes | clkbuf_16 rise at slew 0.025 ns, load 512 fF (point 2,6) | 0.03 / 0.06 | yes |
| ff_100C_1v95 | ff, 100 C, 1.95 V | 130.3 | 252.4 | 3.2 | yes | yes | clkbuf_2 fall at slew 0.35 ns, load 14 fF (point 5,4) | 0.01 / 0.08 | yes |
| ff_n40C_1v95 | ff, -40 C, 1.95 V | 133.5 | 259.0 | 2.7 | yes | yes | clkbuf_2 rise at slew 0.15 ns, load 30 fF (point 4,5) | 0.01 / 0.05 | yes |

## ngspice CPU seconds per cell and corner

| cell | tt_025C_1v80 | ss_125C_1v62 | ff_n40C_1v98 | ss_n40C_1v62 | tt_100C_1v80 | ss_100C_1v60 | ss_n40C_1v60 | ff_100C_1v95 | ff_n40C_1v95 |
|---|---|---|---|---|---|---|---|---|---|
| inv_1 | 0.7 | 1.2 | 0.8 | 0.8 | 0.7 | 0.7 | 0.8 | 0.7 | 0.7 |
| inv_2 | 1.8 | 1.5 | 1.5 | 1.4 | 1.1 | 1.1 | 1.6 | 1.0 | 1.4 |
| inv_4 | 2.4 | 1.6 | 1.7 | 1.9 | 1.3 | 1.7 | 2.3 | 1.3 | 1.4 |
| inv_8 | 2.7 | 2.9 | 4.5 | 4.5 | 3.2 | 3.0 | 3.4 | 2.8 | 2.9 |
| inv_12 | 6.4 | 6.0 | 7.2 | 5.1 | 4.6 | 4.1 | 5.6 | 3.8 | 4.0 |
| inv_16 | 5.5 | 7.1 | 8.8 | 6.0 | 6.8 | 5.8 | 7.6 | 5.0 | 5.4 |
| buf_1 | 2.3 | 1.4 | 1.8 | 1.5 | 1.4 | 1.5 | 1.6 | 1.2 | 1.3 |
| buf_2 | 3.4 | 2.1 | 3.4 | 2.4 | 2.2 | 2.1 | 2.2 | 1.8 | 1.9 |
| buf_4 | 3.6 | 2.3 | 3.8 | 2.3 | 2.5 | 2.2 | 3.0 | 2.1 | 2.6 |
| buf_8 | 8.2 | 6.5 | 9.4 | 5.6 | 5.4 | 5.6 | 9.0 | 4.7 | 5.3 |
| buf_12 | 9.7 | 8.4 | 14.6 | 8.0 | 10.9 | 9.4 | 12.2 | 7.4 | 8.1 |
| buf_16 | 20.9 | 13.4 | 19.7 | 13.5 | 17.6 | 13.5 | 16.4 | 11.3 | 13.3 |
| clkinv_2 | 1.8 | 1.1 | 1.1 | 1.9 | 1.0 | 1.3 | 1.6 | 1.1 | 1.1 |
| clkinv_4 | 2.7 | 1.5 | 1.7 | 2.1 | 1.6 | 1.7 | 2.2 | 1.6 | 1.5 |
| clkinv_8 | 3.3 | 3.3 | 5.4 | 4.4 | 3.8 | 3.8 | 4.3 | 4.2 | 3.3 |
| clkinv_16 | 6.6 | 6.5 | 11.3 | 7.1 | 9.0 | 7.0 | 8.1 | 6.5 | 7.0 |
| clkbuf_2 | 3.2 | 2.6 | 2.6 | 2.3 | 1.8 | 2.4 | 1.9 | 1.9 | 1.8 |
| clkbuf_4 | 4.1 | 2.7 | 4.4 | 2.7 | 2.8 | 2.6 | 3.5 | 2.6 | 2.6 |
| clkbuf_8 | 3.9 | 4.2 | 6.3 | 4.2 | 3.9 | 4.9 | 5.2 | 3.8 | 4.0 |
| clkbuf_16 | 14.8 | 12.1 | 13.7 | 13.5 | 18.0 | 12.2 | 14.2 | 10.1 | 10.5 |
| clkbuf_20 | 19.1 | 17.4 | 14.0 | 12.5 | 16.8 | 12.2 | 13.2 | 10.9 | 12.2 |
| clkbuf_24 | 30.3 | 23.2 | 18.9 | 24.7 | 25.9 | 22.6 | 22.2 | 19.5 | 18.1 |
| invh_1 | 1.2 | 0.7 | 0.8 | 0.7 | 0.7 | 0.8 | 1.0 | 0.7 | 0.7 |
| invh_2 | 1.8 | 1.9 | 1.4 | 1.2 | 1.2 | 1.1 | 1.5 | 1.0 | 1.1 |
| invh_4 | 2.7 | 2.7 | 3.0 | 1.9 | 1.6 | 1.7 | 2.2 | 1.6 | 1.7 |
| invh_8 | 4.4 | 3.5 | 6.2 | 3.8 | 3.5 | 3.7 | 4.0 | 3.4 | 3.7 |
| invh_12 | 5.3 | 5.5 | 9.7 | 6.7 | 7.7 | 5.2 | 8.0 | 5.6 | 5.4 |
| invh_16 | 8.1 | 8.5 | 9.4 | 7.7 | 6.6 | 7.7 | 9.6 | 6.7 | 7.1 |
| bufh_1 | 2.3 | 1.4 | 2.1 | 1.9 | 1.4 | 1.4 | 2.3 | 1.3 | 1.3 |
| bufh_2 | 3.3 | 2.4 | 2.6 | 2.8 | 2.2 | 2.1 | 2.8 | 1.9 | 1.9 |
| bufh_4 | 2.7 | 3.6 | 4.5 | 3.0 | 2.9 | 2.9 | 3.9 | 2.6 | 3.1 |
| bufh_8 | 9.6 | 11.6 | 10.5 | 7.5 | 8.5 | 7.2 | 10.0 | 7.0 | 7.0 |
| bufh_12 | 15.2 | 12.0 | 17.0 | 10.2 | 12.3 | 11.6 | 13.7 | 9.2 | 10.8 |
| bufh_16 | 25.1 | 19.8 | 18.5 | 15.1 | 20.1 | 15.0 | 14.2 | 13.6 | 16.4 |
| clkinvh_2 | 1.1 | 1.4 | 1.1 | 1.1 | 0.9 | 0.9 | 1.5 | 0.9 | 0.9 |
| clkinvh_4 | 2.8 | 1.7 | 3.0 | 1.7 | 2.0 | 1.7 | 1.6 | 1.6 | 1.7 |
| clkinvh_8 | 5.9 | 4.2 | 6.2 | 4.4 | 4.0 | 4.1 | 4.8 | 3.5 | 3.8 |
| clkinvh_16 | 11.4 | 10.2 | 12.2 | 10.6 | 13.6 | 9.4 | 9.9 | 8.2 | 10.3 |
| clkbufh_2 | 2.9 | 1.9 | 1.9 | 2.8 | 1.8 | 2.1 | 2.4 | 1.6 | 1.7 |
| clkbufh_4 | 4.3 | 4.2 | 4.7 | 2.4 | 2.6 | 3.4 | 3.0 | 2.6 | 3.1 |
| clkbufh_8 | 8.6 | 8.2 | 11.3 | 7.7 | 8.5 | 7.7 | 10.3 | 6.9 | 8.2 |
| clkbufh_16 | 25.0 | 16.9 | 16.4 | 15.7 | 24.2 | 18.4 | 12.8 | 15.9 | 14.3 |
| clkbufh_20 | 34.6 | 33.6 | 29.8 | 20.2 | 30.1 | 21.2 | 20.5 | 25.1 | 20.6 |
| clkbufh_24 | 38.2 | 26.0 | 27.1 | 21.9 | 35.3 | 23.8 | 19.0 | 26.1 | 23.5 |
| ties + physical (one session) | 0.3 | 0.2 | 0.2 | 0.2 | 0.1 | 0.2 | 0.2 | 0.1 | 0.1 |
