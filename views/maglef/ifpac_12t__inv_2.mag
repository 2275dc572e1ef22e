magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 103 85 173 119
rect 105 153 171 187
rect 121 187 155 580
<< metal1 >>
rect 0 -48 276 48
rect 0 768 276 864
<< nwell >>
rect 0 380 276 816
<< pwell >>
rect 42 0 50 8
<< obsli1 >>
rect 0 -17 276 17
rect 35 17 69 316
rect 207 17 241 316
rect 35 412 69 799
rect 207 412 241 799
rect 0 799 276 833
<< labels >>
rlabel locali s 103 85 173 119 0 A
port 1 nsew signal input
rlabel locali s 105 153 171 187 0 Y
port 2 nsew signal output
rlabel locali s 121 187 155 580 0 Y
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
