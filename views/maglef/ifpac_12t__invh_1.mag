magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 207 85 256 119
rect 207 119 241 662
rect 53 341 87 357
rect 20 357 87 391
rect 53 391 87 407
<< metal1 >>
rect 0 -48 276 48
rect 0 768 276 864
<< nwell >>
rect 0 380 276 816
<< pwell >>
rect 42 0 50 8
<< obsli1 >>
rect 0 -17 276 17
rect 121 17 155 308
rect 121 441 155 799
rect 0 799 276 833
<< labels >>
rlabel locali s 53 341 87 357 0 A
port 1 nsew signal input
rlabel locali s 20 357 87 391 0 A
port 1 nsew signal input
rlabel locali s 53 391 87 407 0 A
port 1 nsew signal input
rlabel locali s 207 85 256 119 0 Y
port 2 nsew signal output
rlabel locali s 207 119 241 662 0 Y
port 2 nsew signal output
rlabel metal1 s 0 768 276 864 0 VPWR
port 3 nsew power bidirectional abutment
rlabel metal1 s 0 -48 276 48 0 VGND
port 4 nsew ground bidirectional abutment
rlabel nwell s 0 380 276 816 0 VPB
port 5 nsew power bidirectional
rlabel pwell s 42 0 50 8 0 VNB
port 6 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 276 816
string LEFclass CORE
string LEFsite ifpac_12t
string LEFsymmetry X Y
string LEFview TRUE
<< end >>
