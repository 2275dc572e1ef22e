magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 22 74 156 276
<< metal1 >>
rect 0 -48 184 48
rect 0 768 184 864
<< nwell >>
rect 0 380 184 816
<< pwell >>
rect 42 0 50 8
<< obsli1 >>
rect 0 -17 184 17
rect 0 799 184 833
<< labels >>
rlabel locali s 22 74 156 276 0 DIODE
port 1 nsew signal input
rlabel metal1 s 0 768 184 864 0 VPWR
port 2 nsew power bidirectional abutment
rlabel metal1 s 0 -48 184 48 0 VGND
port 3 nsew ground bidirectional abutment
rlabel nwell s 0 380 184 816 0 VPB
port 4 nsew power bidirectional
rlabel pwell s 42 0 50 8 0 VNB
port 5 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 184 816
string LEFclass CORE ANTENNACELL
string LEFsite ifpac_12t
string LEFsymmetry X Y
string LEFview TRUE
<< end >>
