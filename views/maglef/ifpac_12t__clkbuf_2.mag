magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 53 52 87 68
rect 21 68 87 85
rect 17 85 88 119
rect 191 151 331 185
rect 210 185 244 257
rect 297 185 331 425
rect 210 424 244 425
rect 190 425 339 459
rect 210 459 244 639
<< metal1 >>
rect 0 -48 368 48
rect 0 768 368 864
<< nwell >>
rect 0 380 368 816
<< pwell >>
rect 42 0 50 8
<< obsli1 >>
rect 0 -17 368 17
rect 122 17 156 257
rect 293 17 327 117
rect 36 163 70 286
rect 36 286 88 319
rect 229 303 263 319
rect 22 319 263 353
rect 36 353 70 639
rect 229 353 263 369
rect 122 424 156 799
rect 293 685 327 799
rect 0 799 368 833
<< labels >>
rlabel locali s 53 52 87 68 0 A
port 1 nsew signal input
rlabel locali s 21 68 87 85 0 A
port 1 nsew signal input
rlabel locali s 17 85 88 119 0 A
port 1 nsew signal input
rlabel locali s 191 151 331 185 0 X
port 2 nsew signal output
rlabel locali s 210 185 244 257 0 X
port 2 nsew signal output
rlabel locali s 297 185 331 425 0 X
port 2 nsew signal output
rlabel locali s 210 424 244 425 0 X
port 2 nsew signal output
rlabel locali s 190 425 339 459 0 X
port 2 nsew signal output
rlabel locali s 210 459 244 639 0 X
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
