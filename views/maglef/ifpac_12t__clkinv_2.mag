magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 121 214 155 629
rect 105 629 155 663
rect 121 697 155 713
rect 105 713 173 747
rect 121 747 155 763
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
rect 35 414 69 799
rect 207 414 241 799
rect 0 799 276 833
<< labels >>
rlabel locali s 121 697 155 713 0 A
port 1 nsew signal input
rlabel locali s 105 713 173 747 0 A
port 1 nsew signal input
rlabel locali s 121 747 155 763 0 A
port 1 nsew signal input
rlabel locali s 121 214 155 629 0 Y
port 2 nsew signal output
rlabel locali s 105 629 155 663 0 Y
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
