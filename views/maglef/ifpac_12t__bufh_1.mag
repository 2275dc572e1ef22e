magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 17 85 83 86
rect 17 86 100 119
rect 18 119 100 120
rect 299 149 333 425
rect 295 425 339 459
rect 299 459 333 590
<< metal1 >>
rect 0 -48 368 48
rect 0 768 368 864
<< nwell >>
rect 0 380 368 816
<< pwell >>
rect 42 0 50 8
<< obsli1 >>
rect 0 -17 368 17
rect 204 17 238 269
rect 118 154 152 648
rect 204 413 238 799
rect 118 648 167 664
rect 116 664 167 698
rect 133 698 167 714
rect 0 799 368 833
<< labels >>
rlabel locali s 17 85 83 86 0 A
port 1 nsew signal input
rlabel locali s 17 86 100 119 0 A
port 1 nsew signal input
rlabel locali s 18 119 100 120 0 A
port 1 nsew signal input
rlabel locali s 299 149 333 425 0 X
port 2 nsew signal output
rlabel locali s 295 425 339 459 0 X
port 2 nsew signal output
rlabel locali s 299 459 333 590 0 X
port 2 nsew signal output
rlabel metal1 s 0 768 368 864 0 VPWR
port 3 nsew power bidirectional abutment
rlabel metal1 s 0 -48 368 48 0 VGND
port 4 nsew ground bidirectional abutment
rlabel nwell s 0 380 368 816 0 VPB
port 5 nsew power bidirectional
rlabel pwell s 42 0 50 8 0 VNB
port 6 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 368 816
string LEFclass CORE
string LEFsite ifpac_12t
string LEFsymmetry X Y
string LEFview TRUE
<< end >>
