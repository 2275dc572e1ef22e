# z3 against CP-SAT: result quality and time

`make solver-comparison` (`tests/flow/solver_comparison.py`). Every logic cell of the library and every stress case (`tests/cases/stress/`) is solved by both solvers from the same model: z3 as the generator runs it (`ifpac cell`, traced), CP-SAT on the SMT-LIB2 model that run dumped, translated term by term (`tests/flow/cpsat_crosscheck.py`). Each solver finds the narrowest width and proves it on its own, then minimises the model's secondary objective at that width. CP-SAT's final layout goes back into the generator (`ifpac cell --reuse`): z3 accepts it in its own model, extracts and draws it, so both layouts are measured the same way. The times are wall seconds of this run (machine- and load-dependent; this report is written only by its own target). The widths, bounds and quality figures do not depend on time: every limit is deterministic.

## Settings

- z3 5.5.0: the generator's settings, `--rlimit` default (40000000) resource units per solver call, tidy budget 600000 units, `arith.solver` 2 (legacy simplex), one thread, one process per cell. Width scan upward from one site below the model-independent bound; then the tidy step (li1 length, the discrete choices of the scan held, exponential then binary search to a quarter site).
- OR-Tools CP-SAT 9.15.6755: 1 worker(s), random seed 1; phase 1 minimises `sites` (`sites` >= the same model-independent bound z3's scan starts from, `sites` <= 96) within 300 deterministic seconds; phase 2 holds the width and minimises `objective.li1` over the whole model (discrete choices free), hinted with phase 1's layout, within 60 deterministic seconds. z3's layout is checked in the translated model with every variable fixed (30 deterministic seconds).
- 2 cells at a time on 8 cores (each solver single-threaded).

## Columns

- **sites**: the optimum width in sites (0.46 um); `N (bound B)` when the solver found a layout of N sites but proved only that none narrower than B exists within its limit. The proven bound equals the width when it is proven.
- **first / proof**: wall seconds from the start of the solve to the first layout found, and to the proof that its width is optimal (`-`: not proven within the limit). z3's clock starts before it builds its model (the trace of `IFPAC_TRACE=1`); its first layout is its proven one (the scan goes upward). CP-SAT's clock starts after the translation (the translation is z3-model parsing, not solving: 66.5 s in all for the library) and includes its presolve.
- **li1 um**: the secondary objective of the model (the tidy step's): the li1 length of the net routes (lower and upper trunk, riser, a supply gate's drop), the dumped term `objective.li1` evaluated on each solver's layout, in um. CP-SAT's is proven optimal at that width (its proof time in brackets) or shown with its proven bound. **li1**: which is shorter. **z3's choices held**: the optimum of the tidy step's own problem (the width and every Boolean of z3's layout held, the coordinates free), proven by CP-SAT: where z3's li1 is above it, the tidy step stopped early (its budget, or its quarter-site resolution); where it equals it but CP-SAT's is shorter, the difference comes from the discrete choices the tidy step does not revisit.
- **cuts**: licon cuts in the drawn GDS (diffusion contact arrays and gate contacts). The model asks for full contact ranges as a constraint, so the count follows from the finger splits and the sharing.
- **pin access**: positions on the pin grid (0.46 um li1 column x 0.34 um met1 track) where the pin's li1 holds an mcon with ct.4 clear of the rails (m1.2): the model's pin rule counted over every position, summed over the signal pins (a router's choices; not optimised by either solver).
- **layouts**: `identical`, or how many of z3's shapes CP-SAT's layout does not have, and how many of the model's variables differ.
- **result**: `agree` when both solvers proved the same optimum width and each accepts the other's layout; `FAIL` on any contradiction (listed below).

## Totals (library, logic cells)

| | z3 | CP-SAT |
|---|---|---|
| optimum width proven | 48 of 48 | 48 of 48 |
| time to first layout, sum (s) | 32.7 | 102.8 |
| time to proven width, sum (s) | 32.7 | 108.3 |
| secondary objective: z3 tidy end / CP-SAT li1 proofs, sum (s) | 34.4 (tidy 8 optimal, 40 limited by its budget) | 133.8 (48 proven) |
| li1 length, sum (um) | 313.665 | 155.785 |
| z3's tidy at the optimum of its own problem (z3's discrete choices held) | 1 of 48 | |
| licon cuts, sum | 2290 | 2294 |
| pin access positions, sum | 401 | 403 |

Both proved the same optimum width on **48 of 48** cells. li1 length: equal on 0, shorter with CP-SAT on 48, shorter with z3 on 0 (of 48). Contact cuts equal on 35, pin access equal on 7. Layouts identical on 0 of 48.

## Per cell

| cell | sites z3 | sites CP-SAT | z3 first / proof (s) | CP-SAT first / proof (s) | li1 um z3 | li1 um, z3's choices held | li1 um CP-SAT (proof s) | li1 | cuts z3 / CP-SAT | pin access z3 / CP-SAT | layouts | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ifpac_12t__buf_1 | 4 | 4 | 0.23 / 0.23 | 1.44 / 1.50 | 2.430 | 1.210 | 0.700 (1.73) | CP-SAT shorter | 11 / 11 | 3 / 2 | 35/35 shapes, 58/91 vars | agree |
| ifpac_12t__buf_12 | 11 | 11 | 0.75 / 0.75 | 3.56 / 3.71 | 9.895 | 8.725 | 4.775 (1.78) | CP-SAT shorter | 71 / 71 | 7 / 6 | 75/75 shapes, 41/96 vars | agree |
| ifpac_12t__buf_16 | 14 | 14 | 0.99 / 0.99 | 4.15 / 4.37 | 10.095 | 9.415 | 5.635 (4.59) | CP-SAT shorter | 95 / 95 | 10 / 10 | 53/88 shapes, 31/97 vars | agree |
| ifpac_12t__buf_2 | 4 | 4 | 0.46 / 0.46 | 1.60 / 1.62 | 4.960 | 3.220 | 2.560 (1.24) | CP-SAT shorter | 12 / 12 | 3 / 2 | 44/44 shapes, 49/94 vars | agree |
| ifpac_12t__buf_4 | 5 | 5 | 0.43 / 0.43 | 2.59 / 2.66 | 6.240 | 2.085 | 1.575 (1.05) | CP-SAT shorter | 24 / 24 | 8 / 2 | 24/43 shapes, 26/93 vars | agree |
| ifpac_12t__buf_8 | 8 | 8 | 0.71 / 0.71 | 3.70 / 3.78 | 3.680 | 3.225 | 3.055 (1.00) | CP-SAT shorter | 50 / 50 | 5 / 4 | 46/56 shapes, 33/96 vars | agree |
| ifpac_12t__bufh_1 | 4 | 4 | 0.18 / 0.18 | 1.51 / 1.53 | 5.945 | 1.210 | 0.700 (4.61) | CP-SAT shorter | 11 / 11 | 7 / 2 | 35/35 shapes, 55/91 vars | agree |
| ifpac_12t__bufh_12 | 13 | 13 | 0.94 / 0.94 | 4.35 / 4.40 | 11.580 | 10.445 | 5.635 (2.02) | CP-SAT shorter | 80 / 80 | 17 / 8 | 85/85 shapes, 53/94 vars | agree |
| ifpac_12t__bufh_16 | 18 | 18 | 4.54 / 4.54 | 9.37 / 9.84 | 11.605 | 8.730 | 6.745 (5.83) | CP-SAT shorter | 110 / 119 | 23 / 10 | 100/100 shapes, 52/119 vars | agree |
| ifpac_12t__bufh_2 | 4 | 4 | 0.31 / 0.31 | 1.97 / 2.01 | 6.000 | 2.900 | 2.560 (1.44) | CP-SAT shorter | 15 / 15 | 5 / 2 | 44/44 shapes, 47/94 vars | agree |
| ifpac_12t__bufh_4 | 5 | 5 | 0.49 / 0.49 | 1.21 / 1.66 | 7.100 | 2.945 | 1.575 (0.39) | CP-SAT shorter | 30 / 30 | 3 / 2 | 41/45 shapes, 44/92 vars | agree |
| ifpac_12t__bufh_8 | 10 | 10 | 0.26 / 0.26 | 1.11 / 1.69 | 7.975 | 7.005 | 3.915 (2.10) | CP-SAT shorter | 58 / 58 | 5 / 13 | 70/70 shapes, 55/94 vars | agree |
| ifpac_12t__clkbuf_16 | 14 | 14 | 1.07 / 1.07 | 3.42 / 3.53 | 9.660 | 9.415 | 5.635 (5.64) | CP-SAT shorter | 82 / 82 | 9 / 17 | 88/88 shapes, 41/97 vars | agree |
| ifpac_12t__clkbuf_2 | 4 | 4 | 0.44 / 0.44 | 1.94 / 1.98 | 5.215 | 2.900 | 0.700 (0.83) | CP-SAT shorter | 16 / 18 | 3 / 7 | 44/44 shapes, 55/94 vars | agree |
| ifpac_12t__clkbuf_20 | 18 | 18 | 2.09 / 2.09 | 4.13 / 4.26 | 9.590 | 7.525 | 7.355 (29.03) | CP-SAT shorter | 98 / 95 | 13 / 12 | 90/92 shapes, 40/98 vars | agree |
| ifpac_12t__clkbuf_24 | 20 | 20 | 4.34 / 4.34 | 7.34 / 7.66 | 11.015 | 9.505 | 8.215 (5.11) | CP-SAT shorter | 121 / 122 | 10 / 14 | 120/120 shapes, 53/116 vars | agree |
| ifpac_12t__clkbuf_4 | 5 | 5 | 0.60 / 0.60 | 2.49 / 2.53 | 7.050 | 4.245 | 1.575 (0.56) | CP-SAT shorter | 25 / 25 | 3 / 2 | 45/45 shapes, 57/99 vars | agree |
| ifpac_12t__clkbuf_8 | 8 | 8 | 0.55 / 0.55 | 1.68 / 1.73 | 6.475 | 4.425 | 2.390 (1.78) | CP-SAT shorter | 49 / 47 | 5 / 4 | 54/54 shapes, 63/99 vars | agree |
| ifpac_12t__clkbufh_16 | 19 | 19 | 1.66 / 1.66 | 3.26 / 3.44 | 23.570 | 13.705 | 12.505 (7.52) | CP-SAT shorter | 106 / 107 | 3 / 3 | 90/108 shapes, 40/109 vars | agree |
| ifpac_12t__clkbufh_2 | 5 | 5 | 0.30 / 0.30 | 2.25 / 2.30 | 7.330 | 1.845 | 0.670 (1.40) | CP-SAT shorter | 22 / 22 | 4 / 8 | 38/38 shapes, 60/98 vars | agree |
| ifpac_12t__clkbufh_20 | 26 | 26 | 3.64 / 3.64 | 3.70 / 3.90 | 23.295 | 15.280 | 10.130 (12.26) | CP-SAT shorter | 140 / 144 | 21 / 18 | 130/130 shapes, 54/105 vars | agree |
| ifpac_12t__clkbufh_24 | 27 | 27 | 3.24 / 3.24 | 8.05 / 8.68 | 24.235 | 17.325 | 11.655 (6.95) | CP-SAT shorter | 146 / 146 | 21 / 19 | 110/136 shapes, 40/129 vars | agree |
| ifpac_12t__clkbufh_4 | 6 | 6 | 0.53 / 0.53 | 3.02 / 3.09 | 5.740 | 3.615 | 3.445 (1.29) | CP-SAT shorter | 32 / 32 | 2 / 6 | 46/46 shapes, 50/102 vars | agree |
| ifpac_12t__clkbufh_8 | 12 | 12 | 1.28 / 1.28 | 3.47 / 3.58 | 9.830 | 7.005 | 3.250 (11.91) | CP-SAT shorter | 62 / 62 | 8 / 14 | 83/83 shapes, 46/109 vars | agree |
| ifpac_12t__clkinv_16 | 13 | 13 | 0.28 / 0.28 | 2.65 / 2.71 | 5.730 | 4.970 | 4.800 (3.10) | CP-SAT shorter | 73 / 74 | 10 / 20 | 68/68 shapes, 38/57 vars | agree |
| ifpac_12t__clkinv_2 | 3 | 3 | 0.08 / 0.08 | 0.19 / 0.25 | 0.590 | 0.500 | 0.500 (2.21) | CP-SAT shorter | 13 / 11 | 8 / 8 | 22/22 shapes, 29/54 vars | agree |
| ifpac_12t__clkinv_4 | 4 | 4 | 0.07 / 0.07 | 0.72 / 0.75 | 3.505 | 2.560 | 1.360 (0.94) | CP-SAT shorter | 25 / 23 | 2 / 2 | 31/31 shapes, 37/58 vars | agree |
| ifpac_12t__clkinv_8 | 7 | 7 | 0.17 / 0.17 | 0.84 / 0.95 | 3.105 | 2.390 | 2.220 (0.98) | CP-SAT shorter | 43 / 43 | 6 / 12 | 44/44 shapes, 29/62 vars | agree |
| ifpac_12t__clkinvh_16 | 18 | 18 | 0.28 / 0.28 | 0.65 / 0.77 | 16.515 | 11.200 | 7.380 (2.96) | CP-SAT shorter | 97 / 95 | 25 / 15 | 88/88 shapes, 33/66 vars | agree |
| ifpac_12t__clkinvh_2 | 3 | 3 | 0.11 / 0.11 | 0.63 / 0.68 | 1.050 | 0.670 | 0.500 (0.54) | CP-SAT shorter | 17 / 17 | 11 / 11 | 22/22 shapes, 30/58 vars | agree |
| ifpac_12t__clkinvh_4 | 5 | 5 | 0.08 / 0.08 | 0.41 / 0.45 | 3.840 | 2.045 | 1.360 (1.26) | CP-SAT shorter | 27 / 27 | 13 / 8 | 32/32 shapes, 27/56 vars | agree |
| ifpac_12t__clkinvh_8 | 10 | 10 | 0.14 / 0.14 | 9.15 / 9.41 | 5.105 | 4.110 | 3.940 (0.67) | CP-SAT shorter | 51 / 51 | 10 / 14 | 49/49 shapes, 34/57 vars | agree |
| ifpac_12t__decap_4 | 4 | 4 | 0.02 / 0.02 | 0.07 / 0.08 | 0.665 | 0.665 | 0.585 (0.04) | CP-SAT shorter | 11 / 11 | 0 / 0 | 12/12 shapes, 15/37 vars | agree |
| ifpac_12t__decap_8 | 8 | 8 | 0.02 / 0.02 | 0.03 / 0.03 | 0.745 | 0.665 | 0.585 (0.02) | CP-SAT shorter | 11 / 11 | 0 / 0 | 12/12 shapes, 16/36 vars | agree |
| ifpac_12t__inv_1 | 3 | 3 | 0.06 / 0.06 | 0.19 / 0.26 | 0.785 | 0.670 | 0.500 (1.01) | CP-SAT shorter | 9 / 9 | 2 / 11 | 19/19 shapes, 29/53 vars | agree |
| ifpac_12t__inv_12 | 8 | 8 | 0.12 / 0.12 | 0.31 / 0.32 | 3.655 | 3.250 | 3.080 (0.35) | CP-SAT shorter | 57 / 57 | 11 / 16 | 49/49 shapes, 29/54 vars | agree |
| ifpac_12t__inv_16 | 10 | 10 | 0.12 / 0.12 | 0.39 / 0.43 | 4.025 | 3.940 | 3.940 (0.33) | CP-SAT shorter | 71 / 71 | 8 / 18 | 57/57 shapes, 20/53 vars | agree |
| ifpac_12t__inv_2 | 3 | 3 | 0.08 / 0.08 | 0.22 / 0.30 | 0.935 | 0.670 | 0.500 (0.81) | CP-SAT shorter | 13 / 13 | 7 / 9 | 24/24 shapes, 27/56 vars | agree |
| ifpac_12t__inv_4 | 4 | 4 | 0.10 / 0.10 | 0.56 / 0.60 | 2.765 | 1.875 | 1.360 (0.80) | CP-SAT shorter | 21 / 21 | 10 / 2 | 27/27 shapes, 34/55 vars | agree |
| ifpac_12t__inv_8 | 6 | 6 | 0.09 / 0.09 | 0.60 / 0.67 | 2.675 | 2.390 | 2.220 (0.73) | CP-SAT shorter | 37 / 37 | 11 / 4 | 39/39 shapes, 26/55 vars | agree |
| ifpac_12t__invh_1 | 3 | 3 | 0.06 / 0.06 | 0.17 / 0.23 | 0.750 | 0.670 | 0.500 (0.77) | CP-SAT shorter | 11 / 11 | 2 / 8 | 18/19 shapes, 25/53 vars | agree |
| ifpac_12t__invh_12 | 10 | 10 | 0.16 / 0.16 | 0.19 / 0.20 | 8.390 | 7.720 | 3.940 (0.28) | CP-SAT shorter | 61 / 61 | 11 / 17 | 61/61 shapes, 33/54 vars | agree |
| ifpac_12t__invh_16 | 13 | 13 | 0.27 / 0.27 | 2.14 / 2.30 | 9.960 | 8.410 | 4.800 (1.00) | CP-SAT shorter | 83 / 79 | 20 / 10 | 68/68 shapes, 31/56 vars | agree |
| ifpac_12t__invh_2 | 3 | 3 | 0.11 / 0.11 | 0.19 / 0.20 | 2.915 | 0.840 | 0.500 (0.26) | CP-SAT shorter | 15 / 16 | 6 / 8 | 28/28 shapes, 33/56 vars | agree |
| ifpac_12t__invh_4 | 4 | 4 | 0.08 / 0.08 | 0.32 / 0.35 | 1.685 | 1.530 | 1.360 (0.23) | CP-SAT shorter | 25 / 25 | 11 / 2 | 29/29 shapes, 28/54 vars | agree |
| ifpac_12t__invh_8 | 7 | 7 | 0.11 / 0.11 | 0.51 / 0.56 | 3.025 | 2.390 | 2.220 (0.36) | CP-SAT shorter | 43 / 43 | 15 / 14 | 44/44 shapes, 23/56 vars | agree |
| ifpac_12t__tiehi_1 | 3 | 3 | 0.05 / 0.05 | 0.13 / 0.14 | 0.350 | 0.340 | 0.340 (1.47) | CP-SAT shorter | 5 / 5 | 3 / 5 | 16/17 shapes, 23/51 vars | agree |
| ifpac_12t__tielo_1 | 3 | 3 | 0.06 / 0.06 | 0.19 / 0.21 | 0.390 | 0.340 | 0.340 (0.62) | CP-SAT shorter | 5 / 5 | 1 / 2 | 13/17 shapes, 23/51 vars | agree |

## Stress set: how time grows with size

Cases that are not library cells (`tests/cases/stress/`: x32 and x48 inverters and buffers, chains of three and four inverters), beside the library cells they grow from. A solver that ran into its limit shows the width it found and the bound it proved. The z3 rlimit count is its deterministic effort (resource units over every call); CP-SAT's is its deterministic time over phase 1.

| case | devices W n / p (um) | z3: sites (bound), status | z3 first / proof / end (s) | z3 rlimit count | CP-SAT: sites (bound), phase 1 | CP-SAT first / proof (s) | CP-SAT det. time | model vars / CP-SAT constraints |
|---|---|---|---|---|---|---|---|---|
| ifpac_12t__inv_16 (library) | 10.620 / 12.825 | 10 (10), optimal | 0.12 / 0.12 / 0.12 | 734127 | 10 (10), OPTIMAL | 0.39 / 0.43 | 0.0 | 72 / 6935 |
| ifpac_12t__buf_16 (library) | 14.600 / 17.625 | 14 (14), optimal | 0.99 / 0.99 / 1.04 | 6284699 | 14 (14), OPTIMAL | 4.15 / 4.37 | 0.3 | 118 / 24350 |
| ifpac_12t__clkbuf_24 (library) | 12.950 / 30.800 | 20 (20), optimal | 4.34 / 4.34 / 4.38 | 47197377 | 20 (20), OPTIMAL | 7.34 / 7.66 | 1.1 | 137 / 35078 |
| stress__buf_32 | 29.200 / 35.250 | 26 (26), optimal | 3.01 / 3.01 / 3.04 | 31664279 | 26 (26), OPTIMAL | 11.44 / 13.49 | 1.2 | 127 / 48752 |
| stress__buf_48 | 43.800 / 52.875 | 38 (38), optimal | 5.77 / 5.77 / 5.86 | 34907431 | 38 (38), OPTIMAL | 14.07 / 16.03 | 1.9 | 125 / 72093 |
| stress__chain3_16 | 13.940 / 16.835 | 15 (15), optimal | 5.53 / 5.53 / 5.57 | 44962704 | 15 (15), OPTIMAL | 14.47 / 15.14 | 1.8 | 160 / 41875 |
| stress__chain4_16 | 17.940 / 21.625 | 23 (19), feasible, 4 width(s) stopped by the resource limit | 23.86 / - / 23.94 | 266081174 | 19 (19), OPTIMAL | 34.06 / 38.18 | 3.5 | 202 / 67753 |
| stress__inv_32 | 21.240 / 25.650 | 18 (18), optimal | 0.46 / 0.46 / 0.50 | 4135616 | 18 (18), OPTIMAL | 1.60 / 1.66 | 0.2 | 77 / 15555 |
| stress__inv_48 | 31.860 / 38.475 | 27 (27), optimal | 0.33 / 0.33 / 0.38 | 1226933 | 27 (27), OPTIMAL | 2.17 / 2.26 | 0.2 | 73 / 22363 |

Secondary figures on the stress cases:

| cell | sites z3 | sites CP-SAT | z3 first / proof (s) | CP-SAT first / proof (s) | li1 um z3 | li1 um, z3's choices held | li1 um CP-SAT (proof s) | li1 | cuts z3 / CP-SAT | pin access z3 / CP-SAT | layouts | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| stress__buf_32 | 26 | 26 | 3.01 / 3.01 | 11.44 / 13.49 | 23.525 | 20.010 | 10.795 (8.57) | CP-SAT shorter | 185 / 185 | 5 / 5 | 113/149 shapes, 40/106 vars | agree |
| stress__buf_48 | 38 | 38 | 5.77 / 5.77 | 14.07 / 16.03 | 33.645 | 32.810 | 16.815 (6.79) | CP-SAT shorter | 267 / 269 | 25 / 25 | 222/222 shapes, 39/104 vars | agree |
| stress__chain3_16 | 15 | 15 | 5.53 / 5.53 | 14.47 / 15.14 | 13.735 | 10.785 | 5.375 (17.66) | CP-SAT shorter | 94 / 96 | 11 / 8 | 103/103 shapes, 82/139 vars | agree |
| stress__chain4_16 | 23 (bound 19) | 19 | 23.86 / - | 34.06 / 38.18 | 18.100 | 15.060 | 6.405 (64.31) | CP-SAT shorter | 124 / 120 | 11 / 17 | 145/145 shapes, 108/181 vars | only CP-SAT proved (z3's layout wider) |
| stress__inv_32 | 18 | 18 | 0.46 / 0.46 | 1.60 / 1.66 | 14.730 | 14.430 | 7.380 (0.68) | CP-SAT shorter | 134 / 134 | 25 / 25 | 104/104 shapes, 22/58 vars | agree |
| stress__inv_48 | 27 | 27 | 0.33 / 0.33 | 2.17 / 2.26 | 23.430 | 23.030 | 11.680 (2.69) | CP-SAT shorter | 197 / 197 | 25 / 25 | 149/149 shapes, 24/54 vars | agree |

Plot (not committed): `build/solver_comparison.png`, time to a proven width and to a first layout against the cell width, both solvers, library (filled) and stress (open) cells; crosses at the top: not within the limit.
