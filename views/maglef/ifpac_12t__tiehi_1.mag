magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 121 357 155 553
<< metal1 >>
rect 0 -48 276 48
rect 0 768 276 864
<< nwell >>
rect 0 380 276 816
<< pwell >>
rect 42 0 50 8
<< obsli1 >>
rect 0 -17 276 17
rect 35 17 69 181
rect 121 89 155 215
rect 103 215 169 249
rect 35 425 69 799
rect 0 799 276 833
<< labels >>
rlabel locali s 121 357 155 553 0 HI
port 1 nsew signal output
rlabel metal1 s 0 768 276 864 0 VPWR
port 2 nsew power bidirectional abutment
rlabel metal1 s 0 -48 276 48 0 VGND
port 3 nsew ground bidirectional abutment
rlabel nwell s 0 380 276 816 0 VPB
port 4 nsew power bidirectional
rlabel pwell s 42 0 50 8 0 VNB
port 5 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 276 816
string LEFclass CORE TIEHIGH
string LEFsite ifpac_12t
string LEFsymmetry X Y
string LEFview TRUE
<< end >>
