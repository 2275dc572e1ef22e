# z3 against CP-SAT: result quality and time

`make solver-comparison` (`tests/flow/solver_comparison.py`). Every logic cell of the library and every stress case (`tests/cases/stress/`) is solved by both solvers from the same model: z3 as the generator runs it (`ifpac cell`, traced), CP-SAT on the SMT-LIB2 model that run dumped, translated term by term (`tests/flow/cpsat_crosscheck.py`). Each solver finds the narrowest width and proves it on its own, then minimises the model's secondary objective at that width. CP-SAT's final layout goes back into the generator (`ifpac cell --reuse`): z3 accepts it in its own model, extracts and draws it, so both layouts are measured the same way. The times are wall seconds of this run (machine- and load-dependent; this report is written only by its own target). The widths, bounds and quality figures do not depend on time: every limit is deterministic.

## Settings

- z3 5.5.0: the generator's settings, `--rlimit` default (40000000) resource units per solver call, tidy budget 600000 units, `arith.solver` 2 (legacy simplex), one thread, one process per cell. Width scan upward from one site below the model-independent bound; then the tidy step (li1 length, the discrete choices of the scan held, exponential then binary search to a quarter site).
- OR-Tools CP-SAT 9.15.6755: 1 worker(s), random seed 1; phase 1 minimises `sites` (`sites` >= the same model-independent bound z3's scan starts from, `sites` <= 96) within 300 deterministic seconds; phase 2 holds the width and minimises `objective.li1` over the whole model (discrete choices free), hinted with phase 1's layout, within 60 deterministic seconds. z3's layout is checked in the translated model with every variable fixed (30 deterministic seconds).
- 4 cells at a time on 8 cores (each solver single-threaded).

## Columns

- **sites**: the optimum width in sites (0.46 um); `N (bound B)` when the solver found a layout of N sites but proved only that none narrower than B exists within its limit. The proven bound equals the width when it is proven.
- **first / proof**: wall seconds from the start of the solve to the first layout found, and to the proof that its width is optimal (`-`: not proven within the limit). z3's clock starts before it builds its model (the trace of `IFPAC_TRACE=1`); its first layout is its proven one (the scan goes upward). CP-SAT's clock starts after the translation (the translation is z3-model parsing, not solving: 84.8 s in all for the library) and includes its presolve.
- **li1 um**: the secondary objective of the model (the tidy step's): the li1 length of the net routes (lower and upper trunk, riser, a supply gate's drop), the dumped term `objective.li1` evaluated on each solver's layout, in um. CP-SAT's is proven optimal at that width (its proof time in brackets) or shown with its proven bound. **li1**: which is shorter. **z3's choices held**: the optimum of the tidy step's own problem (the width and every Boolean of z3's layout held, the coordinates free), proven by CP-SAT: where z3's li1 is above it, the tidy step stopped early (its budget, or its quarter-site resolution); where it equals it but CP-SAT's is shorter, the difference comes from the discrete choices the tidy step does not revisit.
- **cuts**: licon cuts in the drawn GDS (diffusion contact arrays and gate contacts). The model asks for full contact ranges as a constraint, so the count follows from the finger splits and the sharing.
- **pin access**: positions on the pin grid (0.46 um li1 column x 0.34 um met1 track) where the pin's li1 holds an mcon with ct.4 clear of the rails (m1.2): the model's pin rule counted over every position, summed over the signal pins (a router's choices; not optimised by either solver).
- **layouts**: `identical`, or how many of z3's shapes CP-SAT's layout does not have, and how many of the model's variables differ.
- **result**: `agree` when both solvers proved the same optimum width and each accepts the other's layout; `FAIL` on any contradiction (listed below).

## Totals (library, logic cells)

| | z3 | CP-SAT |
|---|---|---|
| optimum width proven | 48 of 48 | 48 of 48 |
| time to first layout, sum (s) | 54.8 | 122.1 |
| time to proven width, sum (s) | 54.8 | 128.3 |
| secondary objective: z3 tidy end / CP-SAT li1 proofs, sum (s) | 57.3 (tidy 14 optimal, 34 limited by its budget) | 197.4 (48 proven) |
| li1 length, sum (um) | 320.935 | 155.785 |
| z3's tidy at the optimum of its own problem (z3's discrete choices held) | 2 of 48 | |
| licon cuts, sum | 2273 | 2303 |
| pin access positions, sum | 384 | 390 |

Both proved the same optimum width on **48 of 48** cells. li1 length: equal on 0, shorter with CP-SAT on 48, shorter with z3 on 0 (of 48). Contact cuts equal on 32, pin access equal on 8. Layouts identical on 0 of 48.

## Per cell

| cell | sites z3 | sites CP-SAT | z3 first / proof (s) | CP-SAT first / proof (s) | li1 um z3 | li1 um, z3's choices held | li1 um CP-SAT (proof s) | li1 | cuts z3 / CP-SAT | pin access z3 / CP-SAT | layouts | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ifpac_12t__buf_1 | 4 | 4 | 0.13 / 0.13 | 0.96 / 0.99 | 2.430 | 1.210 | 0.700 (1.85) | CP-SAT shorter | 11 / 11 | 3 / 2 | 35/35 shapes, 58/91 vars | agree |
| ifpac_12t__buf_12 | 11 | 11 | 1.33 / 1.33 | 4.15 / 4.44 | 9.895 | 8.725 | 4.775 (1.99) | CP-SAT shorter | 71 / 71 | 7 / 6 | 75/75 shapes, 41/96 vars | agree |
| ifpac_12t__buf_16 | 14 | 14 | 0.72 / 0.72 | 4.33 / 4.60 | 10.095 | 9.415 | 5.635 (3.55) | CP-SAT shorter | 95 / 95 | 10 / 10 | 53/88 shapes, 31/97 vars | agree |
| ifpac_12t__buf_2 | 4 | 4 | 0.36 / 0.36 | 2.05 / 2.07 | 4.960 | 3.220 | 2.560 (1.03) | CP-SAT shorter | 12 / 12 | 3 / 2 | 44/44 shapes, 49/94 vars | agree |
| ifpac_12t__buf_4 | 5 | 5 | 0.25 / 0.25 | 2.09 / 2.19 | 6.240 | 2.085 | 1.575 (1.32) | CP-SAT shorter | 24 / 24 | 8 / 2 | 24/43 shapes, 26/93 vars | agree |
| ifpac_12t__buf_8 | 8 | 8 | 0.50 / 0.50 | 3.68 / 3.85 | 3.680 | 3.225 | 3.055 (0.91) | CP-SAT shorter | 50 / 50 | 5 / 4 | 46/56 shapes, 33/96 vars | agree |
| ifpac_12t__bufh_1 | 4 | 4 | 0.17 / 0.17 | 1.67 / 1.71 | 5.945 | 1.210 | 0.700 (5.10) | CP-SAT shorter | 11 / 11 | 7 / 2 | 35/35 shapes, 55/91 vars | agree |
| ifpac_12t__bufh_12 | 13 | 13 | 1.31 / 1.31 | 3.75 / 3.84 | 11.580 | 10.445 | 5.635 (2.08) | CP-SAT shorter | 80 / 80 | 17 / 8 | 85/85 shapes, 53/94 vars | agree |
| ifpac_12t__bufh_16 | 18 | 18 | 5.72 / 5.72 | 11.86 / 12.44 | 11.605 | 8.730 | 6.745 (8.39) | CP-SAT shorter | 110 / 119 | 23 / 10 | 100/100 shapes, 52/119 vars | agree |
| ifpac_12t__bufh_2 | 4 | 4 | 0.47 / 0.47 | 1.77 / 1.80 | 6.000 | 2.900 | 2.560 (1.41) | CP-SAT shorter | 15 / 15 | 5 / 2 | 44/44 shapes, 47/94 vars | agree |
| ifpac_12t__bufh_4 | 5 | 5 | 0.28 / 0.28 | 0.73 / 1.05 | 7.100 | 2.945 | 1.575 (0.32) | CP-SAT shorter | 30 / 30 | 3 / 2 | 41/45 shapes, 44/92 vars | agree |
| ifpac_12t__bufh_8 | 10 | 10 | 0.60 / 0.60 | 2.90 / 3.70 | 7.975 | 7.005 | 3.915 (5.20) | CP-SAT shorter | 58 / 58 | 5 / 13 | 70/70 shapes, 55/94 vars | agree |
| ifpac_12t__clkbuf_16 | 14 | 14 | 1.33 / 1.33 | 6.70 / 6.88 | 9.660 | 9.415 | 5.635 (8.40) | CP-SAT shorter | 82 / 82 | 9 / 17 | 88/88 shapes, 41/97 vars | agree |
| ifpac_12t__clkbuf_2 | 4 | 4 | 0.86 / 0.86 | 2.79 / 2.84 | 5.215 | 2.900 | 0.700 (0.50) | CP-SAT shorter | 16 / 18 | 3 / 7 | 44/44 shapes, 55/94 vars | agree |
| ifpac_12t__clkbuf_20 | 18 | 18 | 3.25 / 3.25 | 8.63 / 8.86 | 9.590 | 7.525 | 7.355 (55.42) | CP-SAT shorter | 98 / 95 | 13 / 12 | 90/92 shapes, 40/98 vars | agree |
| ifpac_12t__clkbuf_24 | 20 | 20 | 6.82 / 6.82 | 14.19 / 14.58 | 11.015 | 9.505 | 8.215 (8.55) | CP-SAT shorter | 121 / 122 | 10 / 14 | 120/120 shapes, 53/116 vars | agree |
| ifpac_12t__clkbuf_4 | 5 | 5 | 1.43 / 1.43 | 3.16 / 3.33 | 7.050 | 4.245 | 1.575 (2.04) | CP-SAT shorter | 25 / 25 | 3 / 2 | 45/45 shapes, 57/99 vars | agree |
| ifpac_12t__clkbuf_8 | 8 | 8 | 0.85 / 0.85 | 3.70 / 3.78 | 6.475 | 4.425 | 2.390 (2.81) | CP-SAT shorter | 49 / 47 | 5 / 4 | 54/54 shapes, 63/99 vars | agree |
| ifpac_12t__clkbufh_16 | 19 | 19 | 5.30 / 5.30 | 6.64 / 7.09 | 23.570 | 13.705 | 12.505 (16.60) | CP-SAT shorter | 106 / 107 | 3 / 3 | 90/108 shapes, 40/109 vars | agree |
| ifpac_12t__clkbufh_2 | 5 | 5 | 1.01 / 1.01 | 3.40 / 3.47 | 7.330 | 1.845 | 0.670 (2.56) | CP-SAT shorter | 22 / 22 | 4 / 8 | 38/38 shapes, 60/98 vars | agree |
| ifpac_12t__clkbufh_20 | 26 | 26 | 7.45 / 7.45 | 5.90 / 6.17 | 23.295 | 15.280 | 10.130 (16.08) | CP-SAT shorter | 140 / 144 | 21 / 18 | 130/130 shapes, 54/105 vars | agree |
| ifpac_12t__clkbufh_24 | 27 | 27 | 6.81 / 6.81 | 9.28 / 9.68 | 24.235 | 17.325 | 11.655 (9.79) | CP-SAT shorter | 146 / 146 | 21 / 19 | 110/136 shapes, 40/129 vars | agree |
| ifpac_12t__clkbufh_4 | 6 | 6 | 0.82 / 0.82 | 2.85 / 2.89 | 5.740 | 3.615 | 3.445 (1.21) | CP-SAT shorter | 32 / 32 | 2 / 6 | 46/46 shapes, 50/102 vars | agree |
| ifpac_12t__clkbufh_8 | 12 | 12 | 1.68 / 1.68 | 5.79 / 5.93 | 9.830 | 7.005 | 3.250 (13.71) | CP-SAT shorter | 62 / 62 | 8 / 14 | 83/83 shapes, 46/109 vars | agree |
| ifpac_12t__clkinv_16 | 13 | 13 | 0.24 / 0.24 | 0.72 / 0.73 | 11.245 | 7.720 | 4.800 (1.37) | CP-SAT shorter | 77 / 79 | 18 / 9 | 66/66 shapes, 37/57 vars | agree |
| ifpac_12t__clkinv_2 | 3 | 3 | 0.14 / 0.14 | 0.11 / 0.16 | 1.470 | 0.840 | 0.500 (1.79) | CP-SAT shorter | 12 / 11 | 8 / 9 | 26/26 shapes, 33/54 vars | agree |
| ifpac_12t__clkinv_4 | 4 | 4 | 0.25 / 0.25 | 0.45 / 0.52 | 1.730 | 1.560 | 1.360 (0.63) | CP-SAT shorter | 23 / 25 | 10 / 12 | 20/27 shapes, 28/58 vars | agree |
| ifpac_12t__clkinv_8 | 7 | 7 | 0.18 / 0.18 | 0.74 / 0.99 | 4.895 | 3.420 | 2.220 (1.49) | CP-SAT shorter | 39 / 39 | 12 / 14 | 42/42 shapes, 30/62 vars | agree |
| ifpac_12t__clkinvh_16 | 18 | 18 | 0.87 / 0.87 | 0.77 / 0.80 | 7.485 | 7.380 | 7.380 (1.78) | CP-SAT shorter | 98 / 103 | 25 / 6 | 48/78 shapes, 24/66 vars | agree |
| ifpac_12t__clkinvh_2 | 3 | 3 | 0.13 / 0.13 | 0.40 / 0.51 | 2.435 | 1.620 | 0.500 (1.25) | CP-SAT shorter | 16 / 16 | 6 / 11 | 28/28 shapes, 28/58 vars | agree |
| ifpac_12t__clkinvh_4 | 5 | 5 | 0.25 / 0.25 | 0.29 / 0.30 | 5.750 | 1.700 | 1.360 (0.37) | CP-SAT shorter | 27 / 27 | 4 / 12 | 32/32 shapes, 29/56 vars | agree |
| ifpac_12t__clkinvh_8 | 10 | 10 | 0.26 / 0.26 | 0.51 / 0.63 | 5.885 | 5.830 | 3.940 (2.42) | CP-SAT shorter | 51 / 51 | 8 / 8 | 49/49 shapes, 30/57 vars | agree |
| ifpac_12t__decap_4 | 4 | 4 | 0.05 / 0.05 | 0.05 / 0.05 | 0.665 | 0.665 | 0.585 (0.03) | CP-SAT shorter | 11 / 11 | 0 / 0 | 12/12 shapes, 15/37 vars | agree |
| ifpac_12t__decap_8 | 8 | 8 | 0.08 / 0.08 | 0.07 / 0.07 | 0.745 | 0.665 | 0.585 (0.05) | CP-SAT shorter | 11 / 11 | 0 / 0 | 12/12 shapes, 16/36 vars | agree |
| ifpac_12t__inv_1 | 3 | 3 | 0.11 / 0.11 | 0.38 / 0.44 | 0.900 | 0.870 | 0.500 (1.65) | CP-SAT shorter | 7 / 9 | 2 / 9 | 25/25 shapes, 37/53 vars | agree |
| ifpac_12t__inv_12 | 8 | 8 | 0.34 / 0.34 | 0.29 / 0.33 | 6.055 | 6.000 | 3.080 (0.36) | CP-SAT shorter | 57 / 57 | 6 / 6 | 48/51 shapes, 24/54 vars | agree |
| ifpac_12t__inv_16 | 10 | 10 | 0.22 / 0.22 | 0.46 / 0.47 | 7.890 | 7.720 | 3.940 (0.90) | CP-SAT shorter | 71 / 71 | 8 / 8 | 61/61 shapes, 26/53 vars | agree |
| ifpac_12t__inv_2 | 3 | 3 | 0.26 / 0.26 | 0.11 / 0.13 | 0.870 | 0.840 | 0.500 (1.05) | CP-SAT shorter | 12 / 10 | 9 / 8 | 28/28 shapes, 29/56 vars | agree |
| ifpac_12t__inv_4 | 4 | 4 | 0.13 / 0.13 | 0.46 / 0.54 | 1.635 | 1.530 | 1.360 (1.02) | CP-SAT shorter | 21 / 21 | 10 / 2 | 29/29 shapes, 28/55 vars | agree |
| ifpac_12t__inv_8 | 6 | 6 | 0.28 / 0.28 | 0.84 / 0.87 | 2.445 | 2.390 | 2.220 (0.49) | CP-SAT shorter | 37 / 37 | 5 / 14 | 39/39 shapes, 27/55 vars | agree |
| ifpac_12t__invh_1 | 3 | 3 | 0.12 / 0.12 | 0.30 / 0.34 | 0.840 | 0.840 | 0.500 (1.59) | CP-SAT shorter | 9 / 11 | 9 / 9 | 22/23 shapes, 24/53 vars | agree |
| ifpac_12t__invh_12 | 10 | 10 | 0.14 / 0.14 | 0.22 / 0.23 | 7.650 | 7.550 | 3.940 (0.87) | CP-SAT shorter | 61 / 61 | 11 / 8 | 59/59 shapes, 26/54 vars | agree |
| ifpac_12t__invh_16 | 13 | 13 | 0.41 / 0.41 | 0.52 / 0.53 | 4.980 | 4.970 | 4.800 (0.82) | CP-SAT shorter | 79 / 83 | 19 / 20 | 74/74 shapes, 27/56 vars | agree |
| ifpac_12t__invh_2 | 3 | 3 | 0.23 / 0.23 | 0.27 / 0.32 | 5.005 | 1.605 | 0.500 (0.96) | CP-SAT shorter | 10 / 14 | 4 / 8 | 34/34 shapes, 35/56 vars | agree |
| ifpac_12t__invh_4 | 4 | 4 | 0.22 / 0.22 | 0.36 / 0.42 | 2.790 | 2.560 | 1.360 (0.41) | CP-SAT shorter | 25 / 25 | 3 / 12 | 31/31 shapes, 28/54 vars | agree |
| ifpac_12t__invh_8 | 7 | 7 | 0.26 / 0.26 | 0.36 / 0.37 | 4.345 | 4.280 | 2.220 (0.20) | CP-SAT shorter | 43 / 43 | 4 / 14 | 46/46 shapes, 29/56 vars | agree |
| ifpac_12t__tiehi_1 | 3 | 3 | 0.05 / 0.05 | 0.22 / 0.23 | 0.525 | 0.510 | 0.340 (4.66) | CP-SAT shorter | 5 / 5 | 1 / 2 | 23/23 shapes, 24/51 vars | agree |
| ifpac_12t__tielo_1 | 3 | 3 | 0.12 / 0.12 | 0.19 / 0.22 | 2.190 | 0.680 | 0.340 (0.41) | CP-SAT shorter | 5 / 5 | 4 / 2 | 25/25 shapes, 36/51 vars | agree |

## Stress set: how time grows with size

Cases that are not library cells (`tests/cases/stress/`: x32 and x48 inverters and buffers, chains of three and four inverters), beside the library cells they grow from. A solver that ran into its limit shows the width it found and the bound it proved. The z3 rlimit count is its deterministic effort (resource units over every call); CP-SAT's is its deterministic time over phase 1.

| case | devices W n / p (um) | z3: sites (bound), status | z3 first / proof / end (s) | z3 rlimit count | CP-SAT: sites (bound), phase 1 | CP-SAT first / proof (s) | CP-SAT det. time | model vars / CP-SAT constraints |
|---|---|---|---|---|---|---|---|---|
| ifpac_12t__inv_16 (library) | 10.620 / 12.825 | 10 (10), optimal | 0.22 / 0.22 / 0.26 | 748976 | 10 (10), OPTIMAL | 0.46 / 0.47 | 0.0 | 72 / 6903 |
| ifpac_12t__buf_16 (library) | 14.600 / 17.625 | 14 (14), optimal | 0.72 / 0.72 / 0.74 | 6284699 | 14 (14), OPTIMAL | 4.33 / 4.60 | 0.3 | 118 / 24350 |
| ifpac_12t__clkbuf_24 (library) | 12.950 / 30.800 | 20 (20), optimal | 6.82 / 6.82 / 6.87 | 47197377 | 20 (20), OPTIMAL | 14.19 / 14.58 | 1.1 | 137 / 35078 |
| stress__buf_32 | 29.200 / 35.250 | 26 (26), optimal | 6.30 / 6.30 / 6.33 | 31664279 | 26 (26), OPTIMAL | 12.06 / 13.43 | 1.2 | 127 / 48752 |
| stress__buf_48 | 43.800 / 52.875 | 38 (38), optimal | 10.95 / 10.95 / 11.17 | 34907431 | 38 (38), OPTIMAL | 14.53 / 16.28 | 1.9 | 125 / 72093 |
| stress__chain3_16 | 13.940 / 16.835 | 15 (15), optimal | 12.56 / 12.56 / 12.64 | 44962704 | 15 (15), OPTIMAL | 16.96 / 17.63 | 1.8 | 160 / 41875 |
| stress__chain4_16 | 17.940 / 21.625 | 23 (19), feasible, 4 width(s) stopped by the resource limit | 40.17 / - / 40.23 | 266081174 | 19 (19), OPTIMAL | 39.14 / 44.87 | 3.5 | 202 / 67753 |
| stress__inv_32 | 21.240 / 25.650 | 18 (18), optimal | 0.54 / 0.54 / 0.61 | 4636387 | 18 (18), OPTIMAL | 1.43 / 1.49 | 0.1 | 77 / 15523 |
| stress__inv_48 | 31.860 / 38.475 | 27 (27), optimal | 0.32 / 0.32 / 0.33 | 1536991 | 27 (27), OPTIMAL | 1.25 / 1.34 | 0.2 | 73 / 22331 |

Secondary figures on the stress cases:

| cell | sites z3 | sites CP-SAT | z3 first / proof (s) | CP-SAT first / proof (s) | li1 um z3 | li1 um, z3's choices held | li1 um CP-SAT (proof s) | li1 | cuts z3 / CP-SAT | pin access z3 / CP-SAT | layouts | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| stress__buf_32 | 26 | 26 | 6.30 / 6.30 | 12.06 / 13.43 | 23.525 | 20.010 | 10.795 (7.74) | CP-SAT shorter | 185 / 185 | 5 / 5 | 113/149 shapes, 40/106 vars | agree |
| stress__buf_48 | 38 | 38 | 10.95 / 10.95 | 14.53 / 16.28 | 33.645 | 32.810 | 16.815 (5.98) | CP-SAT shorter | 267 / 269 | 25 / 25 | 222/222 shapes, 39/104 vars | agree |
| stress__chain3_16 | 15 | 15 | 12.56 / 12.56 | 16.96 / 17.63 | 13.735 | 10.785 | 5.375 (15.43) | CP-SAT shorter | 94 / 96 | 11 / 8 | 103/103 shapes, 82/139 vars | agree |
| stress__chain4_16 | 23 (bound 19) | 19 | 40.17 / - | 39.14 / 44.87 | 18.100 | 15.060 | 6.405 (90.73) | CP-SAT shorter | 124 / 120 | 11 / 17 | 145/145 shapes, 108/181 vars | only CP-SAT proved (z3's layout wider) |
| stress__inv_32 | 18 | 18 | 0.54 / 0.54 | 1.43 / 1.49 | 14.540 | 14.430 | 7.380 (1.01) | CP-SAT shorter | 134 / 134 | 16 / 25 | 104/104 shapes, 17/58 vars | agree |
| stress__inv_48 | 27 | 27 | 0.32 / 0.32 | 1.25 / 1.34 | 12.060 | 11.850 | 11.680 (2.48) | CP-SAT shorter | 197 / 197 | 10 / 34 | 149/149 shapes, 25/54 vars | agree |

Plot (not committed): `build/solver_comparison.png`, time to a proven width and to a first layout against the cell width, both solvers, library (filled) and stress (open) cells; crosses at the top: not within the limit.
