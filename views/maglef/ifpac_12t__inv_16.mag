magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 146 51 180 357
rect 318 51 352 357
rect 490 51 524 357
rect 662 51 696 357
rect 834 51 868 357
rect 75 341 109 357
rect 29 357 110 391
rect 144 357 868 391
rect 75 391 109 407
rect 146 391 180 740
rect 318 391 352 740
rect 490 391 524 740
rect 662 391 696 740
rect 834 391 868 740
<< metal1 >>
rect 0 -48 920 48
rect 0 768 920 864
<< nwell >>
rect 0 380 920 816
<< pwell >>
rect 42 0 50 8
<< obsli1 >>
rect 0 -17 920 17
rect 60 17 94 295
rect 232 17 266 295
rect 404 17 438 295
rect 576 17 610 295
rect 748 17 782 295
rect 60 447 94 799
rect 232 447 266 799
rect 404 447 438 799
rect 576 447 610 799
rect 748 447 782 799
rect 0 799 920 833
<< labels >>
rlabel locali s 75 341 109 357 0 A
port 1 nsew signal input
rlabel locali s 29 357 110 391 0 A
port 1 nsew signal input
rlabel locali s 75 391 109 407 0 A
port 1 nsew signal input
rlabel locali s 146 51 180 357 0 Y
port 2 nsew signal output
rlabel locali s 318 51 352 357 0 Y
port 2 nsew signal output
rlabel locali s 490 51 524 357 0 Y
port 2 nsew signal output
rlabel locali s 662 51 696 357 0 Y
port 2 nsew signal output
rlabel locali s 834 51 868 357 0 Y
port 2 nsew signal output
rlabel locali s 144 357 868 391 0 Y
port 2 nsew signal output
rlabel locali s 146 391 180 740 0 Y
port 2 nsew signal output
rlabel locali s 318 391 352 740 0 Y
port 2 nsew signal output
rlabel locali s 490 391 524 740 0 Y
port 2 nsew signal output
rlabel locali s 662 391 696 740 0 Y
port 2 nsew signal output
rlabel locali s 834 391 868 740 0 Y
port 2 nsew signal output
rlabel metal1 s 0 768 920 864 0 VPWR
port 3 nsew power bidirectional abutment
rlabel metal1 s 0 -48 920 48 0 VGND
port 4 nsew ground bidirectional abutment
rlabel nwell s 0 380 920 816 0 VPB
port 5 nsew power bidirectional
rlabel pwell s 42 0 50 8 0 VNB
port 6 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 920 816
string LEFclass CORE
string LEFsite ifpac_12t
string LEFsymmetry X Y
string LEFview TRUE
<< end >>
