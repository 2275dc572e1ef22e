magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 17 84 83 85
rect 17 85 100 118
rect 29 118 100 119
rect 299 150 333 151
rect 272 151 339 185
rect 299 185 339 270
rect 305 270 339 412
rect 299 412 339 554
rect 272 554 340 588
rect 299 588 333 589
<< metal1 >>
rect 0 -48 368 48
rect 0 768 368 864
<< nwell >>
rect 0 380 368 816
<< pwell >>
rect 42 0 50 8
<< obsli1 >>
rect 0 -17 368 17
rect 204 17 238 270
rect 118 155 152 235
rect 116 235 166 269
rect 116 269 152 270
rect 116 270 150 412
rect 116 412 152 647
rect 204 412 238 799
rect 116 647 167 697
rect 133 697 167 713
rect 0 799 368 833
<< labels >>
rlabel locali s 17 84 83 85 0 A
port 1 nsew signal input
rlabel locali s 17 85 100 118 0 A
port 1 nsew signal input
rlabel locali s 29 118 100 119 0 A
port 1 nsew signal input
rlabel locali s 299 150 333 151 0 X
port 2 nsew signal output
rlabel locali s 272 151 339 185 0 X
port 2 nsew signal output
rlabel locali s 299 185 339 270 0 X
port 2 nsew signal output
rlabel locali s 305 270 339 412 0 X
port 2 nsew signal output
rlabel locali s 299 412 339 554 0 X
port 2 nsew signal output
rlabel locali s 272 554 340 588 0 X
port 2 nsew signal output
rlabel locali s 299 588 333 589 0 X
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
