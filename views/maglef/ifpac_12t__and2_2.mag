magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 281 54 356 85
rect 281 85 357 119
rect 308 162 342 182
rect 288 182 429 216
rect 308 216 342 303
rect 395 216 429 697
rect 308 437 342 697
rect 104 697 179 731
rect 289 697 429 731
rect 308 731 342 765
<< metal1 >>
rect 0 -48 460 48
rect 0 768 460 864
<< nwell >>
rect 0 380 460 816
<< pwell >>
rect 42 0 50 8
<< obsli1 >>
rect 0 -17 460 17
rect 213 17 247 303
rect 391 17 425 116
rect 35 121 179 155
rect 35 155 69 303
rect 142 155 176 353
rect 284 337 318 353
rect 121 353 361 387
rect 121 387 155 529
rect 284 387 318 403
rect 35 437 69 799
rect 213 437 247 799
rect 0 799 460 833
<< labels >>
rlabel locali s 104 697 179 731 0 A
port 1 nsew signal input
rlabel locali s 281 54 356 85 0 B
port 2 nsew signal input
rlabel locali s 281 85 357 119 0 B
port 2 nsew signal input
rlabel locali s 308 162 342 182 0 X
port 3 nsew signal output
rlabel locali s 288 182 429 216 0 X
port 3 nsew signal output
rlabel locali s 308 216 342 303 0 X
port 3 nsew signal output
rlabel locali s 395 216 429 697 0 X
port 3 nsew signal output
rlabel locali s 308 437 342 697 0 X
port 3 nsew signal output
rlabel locali s 289 697 429 731 0 X
port 3 nsew signal output
rlabel locali s 308 731 342 765 0 X
port 3 nsew signal output
rlabel metal1 s 0 768 460 864 0 VPWR
port 4 nsew power bidirectional abutment
rlabel metal1 s 0 -48 460 48 0 VGND
port 5 nsew ground bidirectional abutment
rlabel nwell s 0 380 460 816 0 VPB
port 6 nsew power bidirectional
rlabel pwell s 42 0 50 8 0 VNB
port 7 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 460 816
string LEFclass CORE
string LEFsite ifpac_12t
string LEFsymmetry X Y
string LEFview TRUE
<< end >>
