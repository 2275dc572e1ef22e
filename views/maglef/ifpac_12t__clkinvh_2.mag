magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 105 85 171 119
rect 121 119 155 742
rect 192 312 226 328
rect 189 328 255 362
rect 192 362 254 378
rect 205 378 254 391
<< metal1 >>
rect 0 -48 276 48
rect 0 768 276 864
<< nwell >>
rect 0 380 276 816
<< pwell >>
rect 42 0 50 8
<< obsli1 >>
rect 0 -17 276 17
rect 207 17 241 278
rect 35 425 69 799
rect 207 425 241 799
rect 0 799 276 833
<< labels >>
rlabel locali s 192 312 226 328 0 A
port 1 nsew signal input
rlabel locali s 189 328 255 362 0 A
port 1 nsew signal input
rlabel locali s 192 362 254 378 0 A
port 1 nsew signal input
rlabel locali s 205 378 254 391 0 A
port 1 nsew signal input
rlabel locali s 105 85 171 119 0 Y
port 2 nsew signal output
rlabel locali s 121 119 155 742 0 Y
port 2 nsew signal output
rlabel metal1 s 0 768 276 864 0 VPWR
port 3 nsew power bidirectional abutment
rlabel metal1 s 0 -48 276 48 0 VGND
port 4 nsew ground bidirectional abutment
rlabel nwell s 0 380 276 816 0 VPB
port 5 nsew power bidirectional
rlabel pwell s 42 0 50 8 0 VNB
port 6 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 276 816
string LEFclass CORE
string LEFsite ifpac_12t
string LEFsymmetry X Y
string LEFview TRUE
<< end >>
