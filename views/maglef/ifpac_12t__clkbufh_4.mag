magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 51 52 85 68
rect 219 66 253 85
rect 22 68 88 102
rect 213 85 271 119
rect 29 102 85 118
rect 29 118 63 120
rect 219 119 271 254
rect 237 254 271 388
rect 189 388 523 422
rect 219 422 253 740
rect 391 422 425 740
<< metal1 >>
rect 0 -48 552 48
rect 0 768 552 864
<< nwell >>
rect 0 380 552 816
<< pwell >>
rect 42 0 50 8
<< obsli1 >>
rect 0 -17 552 17
rect 122 17 156 254
rect 305 17 339 254
rect 36 160 70 303
rect 169 288 203 303
rect 36 303 203 338
rect 36 338 70 739
rect 169 338 203 354
rect 122 456 156 799
rect 305 456 339 799
rect 477 456 511 799
rect 0 799 552 833
<< labels >>
rlabel locali s 51 52 85 68 0 A
port 1 nsew signal input
rlabel locali s 22 68 88 102 0 A
port 1 nsew signal input
rlabel locali s 29 102 85 118 0 A
port 1 nsew signal input
rlabel locali s 29 118 63 120 0 A
port 1 nsew signal input
rlabel locali s 219 66 253 85 0 X
port 2 nsew signal output
rlabel locali s 213 85 271 119 0 X
port 2 nsew signal output
rlabel locali s 219 119 271 254 0 X
port 2 nsew signal output
rlabel locali s 237 254 271 388 0 X
port 2 nsew signal output
rlabel locali s 189 388 523 422 0 X
port 2 nsew signal output
rlabel locali s 219 422 253 740 0 X
port 2 nsew signal output
rlabel locali s 391 422 425 740 0 X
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
