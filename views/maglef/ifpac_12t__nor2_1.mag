magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 103 54 171 88
rect 121 88 171 119
rect 121 162 155 163
rect 103 163 259 197
rect 121 197 188 310
rect 154 310 188 344
rect 35 344 258 378
rect 35 378 69 681
rect 186 412 220 425
rect 186 425 259 462
rect 186 462 220 478
<< metal1 >>
rect 0 -48 276 48
rect 0 768 276 864
<< nwell >>
rect 0 380 276 816
<< pwell >>
rect 42 0 50 8
<< obsli1 >>
rect 0 -17 276 17
rect 35 17 69 310
rect 205 17 239 116
rect 205 727 239 799
rect 0 799 276 833
<< labels >>
rlabel locali s 103 54 171 88 0 A
port 1 nsew signal input
rlabel locali s 121 88 171 119 0 A
port 1 nsew signal input
rlabel locali s 186 412 220 425 0 B
port 2 nsew signal input
rlabel locali s 186 425 259 462 0 B
port 2 nsew signal input
rlabel locali s 186 462 220 478 0 B
port 2 nsew signal input
rlabel locali s 121 162 155 163 0 Y
port 3 nsew signal output
rlabel locali s 103 163 259 197 0 Y
port 3 nsew signal output
rlabel locali s 121 197 188 310 0 Y
port 3 nsew signal output
rlabel locali s 154 310 188 344 0 Y
port 3 nsew signal output
rlabel locali s 35 344 258 378 0 Y
port 3 nsew signal output
rlabel locali s 35 378 69 681 0 Y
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
