magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 131 114 165 425
rect 29 289 97 323
rect 119 425 165 459
rect 131 459 165 580
<< metal1 >>
rect 0 -48 276 48
rect 0 768 276 864
<< nwell >>
rect 0 380 276 816
<< pwell >>
rect 42 0 50 8
<< obsli1 >>
rect 0 -17 276 17
rect 45 17 79 255
rect 45 412 79 799
rect 0 799 276 833
<< labels >>
rlabel locali s 29 289 97 323 0 A
port 1 nsew signal input
rlabel locali s 131 114 165 425 0 Y
port 2 nsew signal output
rlabel locali s 119 425 165 459 0 Y
port 2 nsew signal output
rlabel locali s 131 459 165 580 0 Y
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
