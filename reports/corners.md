# Corners: characterisation time and spot checks

Written by `make corners` (`tests/flow/test_corners.py --corners all --regen --report`). Times depend on the machine and its load; the Liberty files do not.

Characterisation of one corner: one ngspice session per driver cell plus one for the tie and physical cells, 2 in parallel on 2 cores (the target: under 120 s wall on 2). Other work on the machine shares those cores and slows every session: load is the machine's 5-minute load average when the corner ended (8 cores in all). Spot checks seeded with `2026-12-16`.

| corner | conditions | wall (s) | ngspice CPU (s) | load | committed = regenerated | OpenSTA, no warning | spot check | delay / transition error (%) | trimmed models = whole lib |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | tt, 25 C, 1.8 V | 197.9 | 390.6 | 4.5 | yes | yes | inv_16 rise at slew 0.7 ns, load 19.2 fF (point 6,2) | 0.03 / 0.09 | yes |
| ss_125C_1v62 | ss, 125 C, 1.62 V | 190.7 | 377.0 | 3.7 | yes | yes | bufh_8 rise at slew 0.025 ns, load 256 fF (point 2,6) | 0.01 / 0.03 | yes |
| ff_n40C_1v98 | ff, -40 C, 1.98 V | 195.9 | 388.9 | 4.6 | yes | yes | clkbuf_16 rise at slew 1.4 ns, load 1120 fF (point 7,7) | 0.02 / 0.01 | yes |
| ss_n40C_1v62 | ss, -40 C, 1.62 V | 197.5 | 378.2 | 6.5 | yes | yes | bufh_1 fall at slew 0.7 ns, load 0.5 fF (point 6,1) | 0.01 / 0.11 | yes |
| tt_100C_1v80 | tt, 100 C, 1.8 V | 213.6 | 400.9 | 5.2 | yes | yes | clkbuf_8 fall at slew 0.15 ns, load 56 fF (point 4,4) | 0.01 / 0.03 | yes |
| ss_100C_1v60 | ss, 100 C, 1.6 V | 215.5 | 422.1 | 5.1 | yes | yes | clkbuf_20 rise at slew 0.35 ns, load 1400 fF (point 5,7) | 0.01 / 0.02 | yes |
| ss_n40C_1v60 | ss, -40 C, 1.6 V | 197.0 | 383.4 | 5.6 | yes | yes | clkbuf_16 rise at slew 0.025 ns, load 512 fF (point 2,6) | 0.03 / 0.06 | yes |
| ff_100C_1v95 | ff, 100 C, 1.95 V | 183.8 | 364.6 | 4.2 | yes | yes | clkbuf_2 fall at slew 0.35 ns, load 14 fF (point 5,4) | 0.01 / 0.08 | yes |
| ff_n40C_1v95 | ff, -40 C, 1.95 V | 239.9 | 461.7 | 6.0 | yes | yes | clkbuf_2 rise at slew 0.15 ns, load 30 fF (point 4,5) | 0.01 / 0.05 | yes |

## ngspice CPU seconds per cell and corner

| cell | tt_025C_1v80 | ss_125C_1v62 | ff_n40C_1v98 | ss_n40C_1v62 | tt_100C_1v80 | ss_100C_1v60 | ss_n40C_1v60 | ff_100C_1v95 | ff_n40C_1v95 |
|---|---|---|---|---|---|---|---|---|---|
| inv_1 | 1.2 | 1.2 | 1.3 | 1.3 | 1.3 | 1.2 | 1.2 | 1.3 | 1.1 |
| inv_2 | 2.0 | 2.0 | 1.6 | 2.0 | 1.9 | 1.8 | 1.6 | 2.0 | 1.9 |
| inv_4 | 2.8 | 2.7 | 2.6 | 2.6 | 2.8 | 2.8 | 1.7 | 2.8 | 2.8 |
| inv_8 | 4.6 | 4.3 | 4.8 | 4.6 | 5.1 | 4.9 | 4.7 | 4.7 | 4.8 |
| inv_12 | 7.1 | 5.7 | 5.2 | 6.3 | 6.8 | 6.9 | 6.4 | 6.7 | 7.3 |
| inv_16 | 8.6 | 9.5 | 7.4 | 9.0 | 8.8 | 9.6 | 8.6 | 8.8 | 10.1 |
| buf_1 | 2.1 | 2.0 | 2.2 | 2.4 | 2.4 | 2.2 | 1.7 | 2.5 | 2.4 |
| buf_2 | 3.4 | 3.0 | 3.2 | 3.0 | 3.5 | 3.1 | 3.0 | 3.1 | 3.4 |
| buf_4 | 3.6 | 3.7 | 3.5 | 3.8 | 3.8 | 3.8 | 4.0 | 4.0 | 4.1 |
| buf_8 | 8.8 | 9.4 | 7.1 | 7.9 | 8.6 | 9.0 | 8.7 | 7.6 | 9.6 |
| buf_12 | 12.2 | 12.3 | 10.9 | 13.0 | 13.9 | 14.3 | 13.6 | 12.2 | 15.1 |
| buf_16 | 15.2 | 16.3 | 16.6 | 20.1 | 15.0 | 19.4 | 18.4 | 14.6 | 21.5 |
| clkinv_2 | 1.6 | 1.7 | 1.7 | 1.6 | 1.6 | 1.7 | 1.7 | 1.9 | 1.7 |
| clkinv_4 | 2.1 | 2.1 | 2.1 | 2.3 | 2.4 | 2.4 | 1.8 | 2.6 | 2.6 |
| clkinv_8 | 5.1 | 5.1 | 4.0 | 4.7 | 4.6 | 5.0 | 3.5 | 5.5 | 4.8 |
| clkinv_16 | 9.9 | 7.1 | 10.8 | 8.5 | 10.2 | 10.2 | 9.6 | 10.3 | 10.8 |
| clkbuf_2 | 2.6 | 2.8 | 3.2 | 3.2 | 3.1 | 3.4 | 2.9 | 3.6 | 3.2 |
| clkbuf_4 | 4.5 | 4.4 | 3.7 | 4.3 | 4.4 | 4.2 | 4.2 | 4.5 | 4.3 |
| clkbuf_8 | 6.7 | 6.2 | 5.0 | 6.4 | 5.6 | 5.9 | 5.5 | 6.6 | 7.1 |
| clkbuf_16 | 18.2 | 16.3 | 12.0 | 17.8 | 19.9 | 18.9 | 17.0 | 14.1 | 19.8 |
| clkbuf_20 | 15.4 | 15.3 | 15.8 | 19.3 | 19.9 | 20.8 | 18.5 | 18.3 | 22.0 |
| clkbuf_24 | 28.8 | 30.6 | 27.9 | 26.9 | 25.3 | 32.9 | 31.7 | 24.7 | 33.9 |
| invh_1 | 0.9 | 1.2 | 1.3 | 1.3 | 1.2 | 1.3 | 1.4 | 1.2 | 1.2 |
| invh_2 | 2.0 | 1.5 | 2.0 | 2.0 | 2.0 | 1.9 | 1.8 | 1.9 | 1.6 |
| invh_4 | 2.8 | 2.4 | 3.0 | 2.6 | 2.8 | 2.9 | 2.2 | 2.9 | 2.8 |
| invh_8 | 6.2 | 5.7 | 5.2 | 5.7 | 4.9 | 5.8 | 5.7 | 5.9 | 6.3 |
| invh_12 | 9.7 | 7.4 | 8.9 | 8.0 | 8.9 | 9.3 | 8.8 | 9.2 | 9.8 |
| invh_16 | 12.3 | 14.2 | 13.0 | 13.1 | 11.2 | 13.9 | 13.0 | 10.3 | 15.4 |
| bufh_1 | 2.1 | 2.2 | 2.4 | 2.2 | 2.4 | 2.3 | 2.0 | 2.3 | 2.3 |
| bufh_2 | 3.3 | 2.8 | 2.8 | 2.8 | 3.4 | 3.4 | 2.5 | 3.5 | 3.4 |
| bufh_4 | 4.3 | 3.7 | 3.7 | 4.0 | 4.2 | 4.5 | 4.2 | 4.6 | 4.6 |
| bufh_8 | 11.2 | 11.0 | 10.7 | 10.2 | 11.8 | 11.5 | 10.7 | 11.4 | 12.3 |
| bufh_12 | 16.5 | 14.1 | 17.4 | 17.2 | 18.3 | 16.1 | 14.6 | 11.6 | 19.4 |
| bufh_16 | 20.5 | 20.1 | 24.0 | 22.3 | 21.2 | 22.6 | 22.6 | 18.6 | 29.1 |
| clkinvh_2 | 1.9 | 1.4 | 1.9 | 1.8 | 1.9 | 1.8 | 1.7 | 1.9 | 2.0 |
| clkinvh_4 | 2.6 | 2.5 | 2.9 | 2.8 | 2.9 | 2.9 | 2.4 | 3.0 | 3.1 |
| clkinvh_8 | 5.5 | 5.2 | 5.1 | 6.0 | 6.7 | 5.8 | 4.2 | 5.8 | 6.4 |
| clkinvh_16 | 10.9 | 12.0 | 14.8 | 11.8 | 14.3 | 13.6 | 12.2 | 9.2 | 15.1 |
| clkbufh_2 | 3.1 | 1.9 | 2.8 | 2.7 | 3.1 | 2.9 | 1.9 | 3.1 | 3.0 |
| clkbufh_4 | 4.1 | 4.2 | 4.2 | 4.2 | 4.7 | 4.5 | 4.2 | 4.5 | 4.9 |
| clkbufh_8 | 12.8 | 11.3 | 12.7 | 11.8 | 13.3 | 13.4 | 11.7 | 10.2 | 13.5 |
| clkbufh_16 | 25.7 | 21.1 | 21.7 | 23.7 | 24.3 | 23.3 | 22.5 | 18.3 | 27.8 |
| clkbufh_20 | 30.7 | 33.3 | 36.1 | 24.7 | 31.5 | 33.2 | 30.8 | 31.6 | 38.8 |
| clkbufh_24 | 34.5 | 33.6 | 39.7 | 25.9 | 35.0 | 40.8 | 32.3 | 31.2 | 44.2 |
| ties + physical (one session) | 0.3 | 0.2 | 0.3 | 0.3 | 0.3 | 0.2 | 0.3 | 0.3 | 0.2 |
