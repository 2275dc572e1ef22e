# ifpac_12t datasheet index

Written by `make datasheet` (`flow/datasheet.py --index`); the full datasheet with a picture of every cell, Rdh / Rdl, leakage and input capacitance at every corner and delay-against-load plots is `build/datasheet/datasheet.md`. Every corner's tables: `reports/timing.md`. A logic gate: the largest Rdh and Rdl over its input arcs (each arc in the full datasheet).

| cell | class | size (um) | area (um^2) / hd cell (um^2) | pins | input cap tt (fF) | Rdh / Rdl tt_025C_1v80 (ohm) | Rdh / Rdl ss_125C_1v62 (ohm) | Rdh / Rdl ff_n40C_1v98 (ohm) |
|---|---|---|---|---|---|---|---|---|
| inv_1 | CORE | 1.38 x 4.08 | 5.630 / 3.754 `inv_1` | A, Y, VPWR, VGND, VPB, VNB | 2.49 | 7563 / 3426 | 9185 / 5135 | 6296 / 2479 |
| inv_2 | CORE | 1.38 x 4.08 | 5.630 / 3.754 `inv_2` | A, Y, VPWR, VGND, VPB, VNB | 4.70 | 3841 / 1731 | 4648 / 2585 | 3214 / 1257 |
| inv_4 | CORE | 1.84 x 4.08 | 7.507 / 6.256 `inv_4` | A, Y, VPWR, VGND, VPB, VNB | 9.22 | 1999 / 887 | 2364 / 1299 | 1748 / 667 |
| inv_8 | CORE | 2.76 x 4.08 | 11.261 / 11.261 `inv_8` | A, Y, VPWR, VGND, VPB, VNB | 18.37 | 1052 / 440 | 1234 / 640 | 935 / 335 |
| inv_12 | CORE | 3.68 x 4.08 | 15.014 / 16.266 `inv_12` | A, Y, VPWR, VGND, VPB, VNB | 26.53 | 682 / 299 | 805 / 431 | 601 / 229 |
| inv_16 | CORE | 4.60 x 4.08 | 18.768 / 20.019 `inv_16` | A, Y, VPWR, VGND, VPB, VNB | 35.24 | 519 / 226 | 611 / 324 | 457 / 174 |
| buf_1 | CORE | 1.84 x 4.08 | 7.507 / 3.754 `buf_1` | A, X, VPWR, VGND, VPB, VNB | 2.12 | 9431 / 4456 | 11695 / 6648 | 7374 / 3159 |
| buf_2 | CORE | 1.84 x 4.08 | 7.507 / 5.005 `buf_2` | A, X, VPWR, VGND, VPB, VNB | 1.84 | 4225 / 2053 | 5066 / 2965 | 3549 / 1522 |
| buf_4 | CORE | 2.30 x 4.08 | 9.384 / 7.507 `buf_4` | A, X, VPWR, VGND, VPB, VNB | 2.56 | 2040 / 1001 | 2419 / 1434 | 1779 / 762 |
| buf_8 | CORE | 3.68 x 4.08 | 15.014 / 15.014 `buf_8` | A, X, VPWR, VGND, VPB, VNB | 6.57 | 1047 / 470 | 1233 / 676 | 926 / 361 |
| buf_12 | CORE | 5.06 x 4.08 | 20.645 / 20.019 `buf_12` | A, X, VPWR, VGND, VPB, VNB | 9.04 | 696 / 329 | 820 / 466 | 613 / 256 |
| buf_16 | CORE | 6.44 x 4.08 | 26.275 / 27.526 `buf_16` | A, X, VPWR, VGND, VPB, VNB | 13.13 | 544 / 264 | 636 / 363 | 482 / 213 |
| clkinv_2 | CORE | 1.38 x 4.08 | 5.630 / 5.005 `clkinv_2` | A, Y, VPWR, VGND, VPB, VNB | 5.13 | 2571 / 2548 | 3053 / 4009 | 2282 / 1810 |
| clkinv_4 | CORE | 1.84 x 4.08 | 7.507 / 8.758 `clkinv_4` | A, Y, VPWR, VGND, VPB, VNB | 9.87 | 1365 / 1266 | 1609 / 1888 | 1195 / 912 |
| clkinv_8 | CORE | 3.22 x 4.08 | 13.138 / 16.266 `clkinv_8` | A, Y, VPWR, VGND, VPB, VNB | 19.55 | 691 / 635 | 813 / 946 | 606 / 459 |
| clkinv_16 | CORE | 5.98 x 4.08 | 24.398 / 30.029 `clkinv_16` | A, Y, VPWR, VGND, VPB, VNB | 38.81 | 360 / 327 | 421 / 474 | 317 / 247 |
| clkbuf_2 | CORE | 1.84 x 4.08 | 7.507 / 5.005 `clkbuf_2` | A, X, VPWR, VGND, VPB, VNB | 2.43 | 3338 / 2872 | 3943 / 4598 | 2981 / 2035 |
| clkbuf_4 | CORE | 2.30 x 4.08 | 9.384 / 7.507 `clkbuf_4` | A, X, VPWR, VGND, VPB, VNB | 2.43 | 1616 / 1427 | 1933 / 2100 | 1419 / 1038 |
| clkbuf_8 | CORE | 3.68 x 4.08 | 15.014 / 13.763 `clkbuf_8` | A, X, VPWR, VGND, VPB, VNB | 4.57 | 815 / 714 | 969 / 1021 | 710 / 549 |
| clkbuf_16 | CORE | 6.44 x 4.08 | 26.275 / 25.024 `clkbuf_16` | A, X, VPWR, VGND, VPB, VNB | 8.48 | 441 / 371 | 520 / 538 | 388 / 279 |
| clkbuf_20 | CORE | 8.28 x 4.08 | 33.782 / - | A, X, VPWR, VGND, VPB, VNB | 10.88 | 360 / 332 | 422 / 447 | 317 / 274 |
| clkbuf_24 | CORE | 9.20 x 4.08 | 37.536 / - | A, X, VPWR, VGND, VPB, VNB | 12.30 | 306 / 259 | 358 / 370 | 270 / 197 |
| invh_1 | CORE | 1.38 x 4.08 | 5.630 / - | A, Y, VPWR, VGND, VPB, VNB | 2.80 | 7517 / 3439 | 9542 / 5154 | 6572 / 2486 |
| invh_2 | CORE | 1.38 x 4.08 | 5.630 / - | A, Y, VPWR, VGND, VPB, VNB | 5.19 | 3801 / 1843 | 4812 / 2718 | 3329 / 1351 |
| invh_4 | CORE | 1.84 x 4.08 | 7.507 / - | A, Y, VPWR, VGND, VPB, VNB | 10.13 | 1970 / 887 | 2454 / 1299 | 1711 / 667 |
| invh_8 | CORE | 3.22 x 4.08 | 13.138 / - | A, Y, VPWR, VGND, VPB, VNB | 20.47 | 991 / 443 | 1233 / 648 | 862 / 334 |
| invh_12 | CORE | 4.60 x 4.08 | 18.768 / - | A, Y, VPWR, VGND, VPB, VNB | 30.72 | 673 / 307 | 834 / 444 | 586 / 234 |
| invh_16 | CORE | 5.98 x 4.08 | 24.398 / - | A, Y, VPWR, VGND, VPB, VNB | 39.99 | 504 / 231 | 625 / 329 | 439 / 180 |
| bufh_1 | CORE | 1.84 x 4.08 | 7.507 / - | A, X, VPWR, VGND, VPB, VNB | 2.28 | 9466 / 4359 | 12193 / 6545 | 7915 / 3083 |
| bufh_2 | CORE | 1.84 x 4.08 | 7.507 / - | A, X, VPWR, VGND, VPB, VNB | 2.17 | 4259 / 2018 | 5351 / 2940 | 3684 / 1491 |
| bufh_4 | CORE | 2.30 x 4.08 | 9.384 / - | A, X, VPWR, VGND, VPB, VNB | 2.60 | 1970 / 990 | 2467 / 1428 | 1706 / 756 |
| bufh_8 | CORE | 4.60 x 4.08 | 18.768 / - | A, X, VPWR, VGND, VPB, VNB | 7.79 | 998 / 476 | 1245 / 688 | 866 / 362 |
| bufh_12 | CORE | 5.98 x 4.08 | 24.398 / - | A, X, VPWR, VGND, VPB, VNB | 9.70 | 674 / 331 | 839 / 474 | 586 / 255 |
| bufh_16 | CORE | 8.28 x 4.08 | 33.782 / - | A, X, VPWR, VGND, VPB, VNB | 14.77 | 514 / 259 | 637 / 359 | 448 / 207 |
| clkinvh_2 | CORE | 1.38 x 4.08 | 5.630 / - | A, Y, VPWR, VGND, VPB, VNB | 5.56 | 2685 / 2624 | 3338 / 3896 | 2346 / 1943 |
| clkinvh_4 | CORE | 2.30 x 4.08 | 9.384 / - | A, Y, VPWR, VGND, VPB, VNB | 11.03 | 1373 / 1312 | 1703 / 1947 | 1198 / 972 |
| clkinvh_8 | CORE | 4.60 x 4.08 | 18.768 / - | A, Y, VPWR, VGND, VPB, VNB | 23.91 | 653 / 649 | 810 / 941 | 569 / 492 |
| clkinvh_16 | CORE | 8.28 x 4.08 | 33.782 / - | A, Y, VPWR, VGND, VPB, VNB | 47.73 | 343 / 329 | 420 / 475 | 302 / 250 |
| clkbufh_2 | CORE | 2.30 x 4.08 | 9.384 / - | A, X, VPWR, VGND, VPB, VNB | 2.74 | 2973 / 2797 | 3749 / 4093 | 2578 / 2092 |
| clkbufh_4 | CORE | 2.76 x 4.08 | 11.261 / - | A, X, VPWR, VGND, VPB, VNB | 2.76 | 1553 / 1332 | 1968 / 1950 | 1341 / 1002 |
| clkbufh_8 | CORE | 5.52 x 4.08 | 22.522 / - | A, X, VPWR, VGND, VPB, VNB | 5.24 | 800 / 756 | 1009 / 1185 | 693 / 546 |
| clkbufh_16 | CORE | 8.74 x 4.08 | 35.659 / - | A, X, VPWR, VGND, VPB, VNB | 9.97 | 461 / 420 | 560 / 578 | 408 / 342 |
| clkbufh_20 | CORE | 11.96 x 4.08 | 48.797 / - | A, X, VPWR, VGND, VPB, VNB | 12.41 | 395 / 313 | 473 / 440 | 353 / 246 |
| clkbufh_24 | CORE | 12.42 x 4.08 | 50.674 / - | A, X, VPWR, VGND, VPB, VNB | 14.60 | 325 / 253 | 391 / 360 | 290 / 196 |
| nand2_1 | CORE | 1.38 x 4.08 | 5.630 / 3.754 `nand2_1` | A, B, Y, VPWR, VGND, VPB, VNB | 2.89, 2.53 | 7260 / 5252 | 8766 / 8589 | 6165 / 3529 |
| nand2_2 | CORE | 1.38 x 4.08 | 5.630 / 6.256 `nand2_2` | A, B, Y, VPWR, VGND, VPB, VNB | 4.35, 4.23 | 4174 / 2769 | 4957 / 4403 | 3651 / 1936 |
| nand2_4 | CORE | 2.30 x 4.08 | 9.384 / 11.261 `nand2_4` | A, B, Y, VPWR, VGND, VPB, VNB | 8.28, 7.98 | 2092 / 1516 | 2485 / 2348 | 1833 / 1083 |
| nor2_1 | CORE | 1.38 x 4.08 | 5.630 / 3.754 `nor2_1` | A, B, Y, VPWR, VGND, VPB, VNB | 2.89, 2.65 | 14521 / 3220 | 17849 / 4837 | 11792 / 2329 |
| nor2_2 | CORE | 2.30 x 4.08 | 9.384 / 6.256 `nor2_2` | A, B, Y, VPWR, VGND, VPB, VNB | 4.51, 4.44 | 8152 / 1887 | 9893 / 2786 | 6757 / 1377 |
| nor2_4 | CORE | 3.22 x 4.08 | 13.138 / 11.261 `nor2_4` | A, B, Y, VPWR, VGND, VPB, VNB | 9.21, 8.79 | 4506 / 909 | 5388 / 1334 | 3826 / 680 |
| and2_2 | CORE | 2.30 x 4.08 | 9.384 / 7.507 `and2_2` | A, B, X, VPWR, VGND, VPB, VNB | 1.93, 1.78 | 4269 / 2115 | 5142 / 3059 | 3578 / 1567 |
| and2_4 | CORE | 2.76 x 4.08 | 11.261 / 8.758 `and2_4` | A, B, X, VPWR, VGND, VPB, VNB | 2.78, 2.44 | 2079 / 1022 | 2473 / 1465 | 1814 / 774 |
| clkmux2_2 | CORE | 4.60 x 4.08 | 18.768 / 11.261 `mux2_2` | A0, A1, S, X, VPWR, VGND, VPB, VNB | 2.58, 2.72, 4.15 | 4310 / 2476 | 5233 / 3507 | 3600 / 1851 |
| clkmux2_4 | CORE | 6.90 x 4.08 | 28.152 / 15.014 `mux2_4` | A0, A1, S, X, VPWR, VGND, VPB, VNB | 5.07, 5.14, 6.97 | 2193 / 1175 | 2612 / 1659 | 1906 / 901 |
| tiehi_1 | CORE TIEHIGH | 1.38 x 4.08 | 5.630 / 3.754 `conb_1` | HI, VPWR, VGND, VPB, VNB | - | - | - | - |
| tielo_1 | CORE TIELOW | 1.38 x 4.08 | 5.630 / 3.754 `conb_1` | LO, VPWR, VGND, VPB, VNB | - | - | - | - |
| tap_1 | CORE WELLTAP | 0.46 x 4.08 | 1.877 / - | VPWR, VGND, VPB, VNB | - | - | - | - |
| fill_1 | CORE SPACER | 0.46 x 4.08 | 1.877 / - | VPWR, VGND, VPB, VNB | - | - | - | - |
| fill_2 | CORE SPACER | 0.92 x 4.08 | 3.754 / - | VPWR, VGND, VPB, VNB | - | - | - | - |
| fill_4 | CORE SPACER | 1.84 x 4.08 | 7.507 / - | VPWR, VGND, VPB, VNB | - | - | - | - |
| fill_8 | CORE SPACER | 3.68 x 4.08 | 15.014 / - | VPWR, VGND, VPB, VNB | - | - | - | - |
| decap_4 | CORE SPACER | 1.84 x 4.08 | 7.507 / 5.005 `decap_4` | VPWR, VGND, VPB, VNB | - | - | - | - |
| decap_8 | CORE SPACER | 3.68 x 4.08 | 15.014 / 10.010 `decap_8` | VPWR, VGND, VPB, VNB | - | - | - | - |
| diode_2 | CORE ANTENNACELL | 0.92 x 4.08 | 3.754 / 2.502 `diode_2` | DIODE, VPWR, VGND, VPB, VNB | 1.17 | - | - | - |
