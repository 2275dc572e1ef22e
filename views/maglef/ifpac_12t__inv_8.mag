magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 133 51 167 306
rect 305 51 339 306
rect 477 51 511 306
rect 133 306 530 340
rect 133 340 167 765
rect 305 340 339 765
rect 477 340 511 765
rect 17 357 83 374
rect 17 374 99 391
rect 29 391 99 408
<< metal1 >>
rect 0 -48 552 48
rect 0 768 552 864
<< nwell >>
rect 0 380 552 816
<< pwell >>
rect 42 0 50 8
<< obsli1 >>
rect 0 -17 552 17
rect 47 17 81 272
rect 219 17 253 272
rect 391 17 425 272
rect 47 501 81 799
rect 219 501 253 799
rect 391 501 425 799
rect 0 799 552 833
<< labels >>
rlabel locali s 17 357 83 374 0 A
port 1 nsew signal input
rlabel locali s 17 374 99 391 0 A
port 1 nsew signal input
rlabel locali s 29 391 99 408 0 A
port 1 nsew signal input
rlabel locali s 133 51 167 306 0 Y
port 2 nsew signal output
rlabel locali s 305 51 339 306 0 Y
port 2 nsew signal output
rlabel locali s 477 51 511 306 0 Y
port 2 nsew signal output
rlabel locali s 133 306 530 340 0 Y
port 2 nsew signal output
rlabel locali s 133 340 167 765 0 Y
port 2 nsew signal output
rlabel locali s 305 340 339 765 0 Y
port 2 nsew signal output
rlabel locali s 477 340 511 765 0 Y
port 2 nsew signal output
rlabel metal1 s 0 768 552 864 0 VPWR
port 3 nsew power bidirectional abutment
rlabel metal1 s 0 -48 552 48 0 VGND
port 4 nsew ground bidirectional abutment
rlabel nwell s 0 380 552 816 0 VPB
port 5 nsew power bidirectional
rlabel pwell s 42 0 50 8 0 VNB
port 6 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 552 816
string LEFclass CORE
string LEFsite ifpac_12t
string LEFsymmetry X Y
string LEFview TRUE
<< end >>
