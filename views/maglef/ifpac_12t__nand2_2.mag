magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 35 51 161 85
rect 35 85 69 309
rect 121 85 155 765
rect 53 343 87 357
rect 189 348 223 357
rect 21 357 87 391
rect 189 357 255 391
rect 53 391 87 409
rect 189 391 228 398
rect 189 398 223 414
<< metal1 >>
rect 0 -48 276 48
rect 0 768 276 864
<< nwell >>
rect 0 380 276 816
<< pwell >>
rect 42 0 50 8
<< obsli1 >>
rect 0 -17 276 17
rect 207 17 241 309
rect 35 457 69 799
rect 207 457 241 799
rect 0 799 276 833
<< labels >>
rlabel locali s 53 343 87 357 0 A
port 1 nsew signal input
rlabel locali s 21 357 87 391 0 A
port 1 nsew signal input
rlabel locali s 53 391 87 409 0 A
port 1 nsew signal input
rlabel locali s 189 348 223 357 0 B
port 2 nsew signal input
rlabel locali s 189 357 255 391 0 B
port 2 nsew signal input
rlabel locali s 189 391 228 398 0 B
port 2 nsew signal input
rlabel locali s 189 398 223 414 0 B
port 2 nsew signal input
rlabel locali s 35 51 161 85 0 Y
port 3 nsew signal output
rlabel locali s 35 85 69 309 0 Y
port 3 nsew signal output
rlabel locali s 121 85 155 765 0 Y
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
