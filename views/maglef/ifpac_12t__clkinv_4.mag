magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 107 69 141 85
rect 107 85 177 119
rect 107 119 141 135
rect 125 169 159 355
rect 297 169 331 355
rect 110 355 351 367
rect 39 367 351 389
rect 39 389 350 401
rect 125 401 159 765
rect 297 401 331 765
<< metal1 >>
rect 0 -48 368 48
rect 0 768 368 864
<< nwell >>
rect 0 380 368 816
<< pwell >>
rect 42 0 50 8
<< obsli1 >>
rect 0 -17 368 17
rect 39 17 73 303
rect 211 17 245 303
rect 39 435 73 799
rect 211 435 245 799
rect 0 799 368 833
<< labels >>
rlabel locali s 107 69 141 85 0 A
port 1 nsew signal input
rlabel locali s 107 85 177 119 0 A
port 1 nsew signal input
rlabel locali s 107 119 141 135 0 A
port 1 nsew signal input
rlabel locali s 125 169 159 355 0 Y
port 2 nsew signal output
rlabel locali s 297 169 331 355 0 Y
port 2 nsew signal output
rlabel locali s 110 355 351 367 0 Y
port 2 nsew signal output
rlabel locali s 39 367 351 389 0 Y
port 2 nsew signal output
rlabel locali s 39 389 350 401 0 Y
port 2 nsew signal output
rlabel locali s 125 401 159 765 0 Y
port 2 nsew signal output
rlabel locali s 297 401 331 765 0 Y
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
