magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 121 84 155 85
rect 120 85 155 119
rect 121 119 155 176
<< metal1 >>
rect 0 -48 276 48
rect 0 768 276 864
<< nwell >>
rect 0 380 276 816
<< pwell >>
rect 42 0 50 8
<< obsli1 >>
rect 0 -17 276 17
rect 35 17 69 176
rect 101 335 167 369
rect 121 369 155 504
rect 35 412 69 799
rect 0 799 276 833
<< labels >>
rlabel locali s 121 84 155 85 0 LO
port 1 nsew signal output
rlabel locali s 120 85 155 119 0 LO
port 1 nsew signal output
rlabel locali s 121 119 155 176 0 LO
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
string LEFclass CORE TIELOW
string LEFsite ifpac_12t
string LEFsymmetry X Y
string LEFview TRUE
<< end >>
