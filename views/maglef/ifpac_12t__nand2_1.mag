magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 52 54 86 70
rect 52 70 170 104
rect 52 104 86 120
rect 120 104 170 119
rect 120 153 190 187
rect 35 154 69 221
rect 156 187 190 341
rect 28 221 87 255
rect 29 255 69 302
rect 29 302 63 493
rect 156 341 223 357
rect 97 357 259 391
rect 189 391 223 407
rect 121 477 155 493
rect 29 493 155 527
rect 121 527 155 653
<< metal1 >>
rect 0 -48 276 48
rect 0 768 276 864
<< nwell >>
rect 0 380 276 816
<< pwell >>
rect 42 0 50 8
<< obsli1 >>
rect 0 -17 276 17
rect 204 17 238 108
rect 207 477 241 799
rect 38 699 72 799
rect 0 799 276 833
<< labels >>
rlabel locali s 52 54 86 70 0 A
port 1 nsew signal input
rlabel locali s 52 70 170 104 0 A
port 1 nsew signal input
rlabel locali s 52 104 86 120 0 A
port 1 nsew signal input
rlabel locali s 120 104 170 119 0 A
port 1 nsew signal input
rlabel locali s 120 153 190 187 0 B
port 2 nsew signal input
rlabel locali s 156 187 190 341 0 B
port 2 nsew signal input
rlabel locali s 156 341 223 357 0 B
port 2 nsew signal input
rlabel locali s 97 357 259 391 0 B
port 2 nsew signal input
rlabel locali s 189 391 223 407 0 B
port 2 nsew signal input
rlabel locali s 35 154 69 221 0 Y
port 3 nsew signal output
rlabel locali s 28 221 87 255 0 Y
port 3 nsew signal output
rlabel locali s 29 255 69 302 0 Y
port 3 nsew signal output
rlabel locali s 29 302 63 493 0 Y
port 3 nsew signal output
rlabel locali s 121 477 155 493 0 Y
port 3 nsew signal output
rlabel locali s 29 493 155 527 0 Y
port 3 nsew signal output
rlabel locali s 121 527 155 653 0 Y
port 3 nsew signal output
rlabel metal1 s 0 768 276 864 0 VPWR
port 4 nsew power bidirectional abutment
rlabel metal1 s 0 -48 276 48 0 VGND
port 5 nsew ground bidirectional abutment
rlabel nwell s 0 380 276 816 0 VPB
port 6 nsew power bidirectional
rlabel pwell s 42 0 50 8 0 VNB
port 7 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 276 816
string LEFclass CORE
string LEFsite ifpac_12t
string LEFsymmetry X Y
string LEFview TRUE
<< end >>
