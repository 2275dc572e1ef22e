magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 51 52 85 68
rect 218 66 252 85
rect 17 68 87 102
rect 189 85 270 119
rect 29 102 86 126
rect 218 119 270 254
rect 236 254 270 388
rect 188 388 535 422
rect 218 422 252 740
rect 390 422 424 740
<< metal1 >>
rect 0 -48 552 48
rect 0 768 552 864
<< nwell >>
rect 0 380 552 816
<< pwell >>
rect 42 0 50 8
<< obsli1 >>
rect 0 -17 552 17
rect 121 17 155 254
rect 304 17 338 254
rect 35 160 69 303
rect 168 288 202 303
rect 35 303 202 338
rect 35 338 69 739
rect 168 338 202 354
rect 121 456 155 799
rect 304 456 338 799
rect 476 456 510 799
rect 0 799 552 833
<< labels >>
rlabel locali s 51 52 85 68 0 A
port 1 nsew signal input
rlabel locali s 17 68 87 102 0 A
port 1 nsew signal input
rlabel locali s 29 102 86 126 0 A
port 1 nsew signal input
rlabel locali s 218 66 252 85 0 X
port 2 nsew signal output
rlabel locali s 189 85 270 119 0 X
port 2 nsew signal output
rlabel locali s 218 119 270 254 0 X
port 2 nsew signal output
rlabel locali s 236 254 270 388 0 X
port 2 nsew signal output
rlabel locali s 188 388 535 422 0 X
port 2 nsew signal output
rlabel locali s 218 422 252 740 0 X
port 2 nsew signal output
rlabel locali s 390 422 424 740 0 X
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
