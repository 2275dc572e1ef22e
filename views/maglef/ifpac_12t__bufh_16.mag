magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 629 51 663 357
rect 801 51 835 357
rect 973 51 1007 357
rect 1145 51 1179 357
rect 1317 51 1351 357
rect 18 74 84 108
rect 29 108 63 316
rect 17 316 97 350
rect 613 357 1577 391
rect 629 391 663 745
rect 801 391 835 745
rect 973 391 1007 745
rect 1145 391 1179 745
rect 1317 391 1351 745
rect 1489 391 1523 745
<< metal1 >>
rect 0 -48 1656 48
rect 0 768 1656 864
<< nwell >>
rect 0 380 1656 816
<< pwell >>
rect 42 0 50 8
<< obsli1 >>
rect 0 -17 1656 17
rect 138 17 172 295
rect 310 17 344 295
rect 482 17 516 295
rect 715 17 749 295
rect 887 17 921 295
rect 1059 17 1093 295
rect 1231 17 1265 295
rect 224 87 258 351
rect 396 87 430 351
rect 139 351 579 384
rect 52 384 579 385
rect 52 385 569 418
rect 52 418 86 716
rect 224 418 258 716
rect 396 418 430 716
rect 138 452 172 799
rect 310 452 344 799
rect 482 452 516 799
rect 715 452 749 799
rect 887 452 921 799
rect 1059 452 1093 799
rect 1231 452 1265 799
rect 1403 452 1437 799
rect 1575 452 1609 799
rect 0 799 1656 833
<< labels >>
rlabel locali s 18 74 84 108 0 A
port 1 nsew signal input
rlabel locali s 29 108 63 316 0 A
port 1 nsew signal input
rlabel locali s 17 316 97 350 0 A
port 1 nsew signal input
rlabel locali s 629 51 663 357 0 X
port 2 nsew signal output
rlabel locali s 801 51 835 357 0 X
port 2 nsew signal output
rlabel locali s 973 51 1007 357 0 X
port 2 nsew signal output
rlabel locali s 1145 51 1179 357 0 X
port 2 nsew signal output
rlabel locali s 1317 51 1351 357 0 X
port 2 nsew signal output
rlabel locali s 613 357 1577 391 0 X
port 2 nsew signal output
rlabel locali s 629 391 663 745 0 X
port 2 nsew signal output
rlabel locali s 801 391 835 745 0 X
port 2 nsew signal output
rlabel locali s 973 391 1007 745 0 X
port 2 nsew signal output
rlabel locali s 1145 391 1179 745 0 X
port 2 nsew signal output
rlabel locali s 1317 391 1351 745 0 X
port 2 nsew signal output
rlabel locali s 1489 391 1523 745 0 X
port 2 nsew signal output
rlabel metal1 s 0 768 1656 864 0 VPWR
port 3 nsew power bidirectional abutment
rlabel metal1 s 0 -48 1656 48 0 VGND
port 4 nsew ground bidirectional abutment
rlabel nwell s 0 380 1656 816 0 VPB
port 5 nsew power bidirectional
rlabel pwell s 42 0 50 8 0 VNB
port 6 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1656 816
string LEFclass CORE
string LEFsite ifpac_12t
string LEFsymmetry X Y
string LEFview TRUE
<< end >>
