magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 219 131 253 357
rect 391 131 425 357
rect 193 357 425 391
rect 213 391 247 436
rect 213 436 253 730
rect 47 681 81 697
rect 24 697 90 731
rect 192 730 253 764
rect 47 731 81 747
rect 219 764 253 765
<< metal1 >>
rect 0 -48 460 48
rect 0 768 460 864
<< nwell >>
rect 0 380 460 816
<< pwell >>
rect 42 0 50 8
<< obsli1 >>
rect 0 -17 460 17
rect 124 17 158 316
rect 305 17 339 316
rect 56 51 90 67
rect 38 67 90 117
rect 38 117 72 350
rect 38 350 159 384
rect 38 384 72 604
rect 124 436 158 799
rect 305 436 339 799
rect 0 799 460 833
<< labels >>
rlabel locali s 47 681 81 697 0 A
port 1 nsew signal input
rlabel locali s 24 697 90 731 0 A
port 1 nsew signal input
rlabel locali s 47 731 81 747 0 A
port 1 nsew signal input
rlabel locali s 219 131 253 357 0 X
port 2 nsew signal output
rlabel locali s 391 131 425 357 0 X
port 2 nsew signal output
rlabel locali s 193 357 425 391 0 X
port 2 nsew signal output
rlabel locali s 213 391 247 436 0 X
port 2 nsew signal output
rlabel locali s 213 436 253 730 0 X
port 2 nsew signal output
rlabel locali s 192 730 253 764 0 X
port 2 nsew signal output
rlabel locali s 219 764 253 765 0 X
port 2 nsew signal output
rlabel metal1 s 0 768 460 864 0 VPWR
port 3 nsew power bidirectional abutment
rlabel metal1 s 0 -48 460 48 0 VGND
port 4 nsew ground bidirectional abutment
rlabel nwell s 0 380 460 816 0 VPB
port 5 nsew power bidirectional
rlabel pwell s 42 0 50 8 0 VNB
port 6 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 460 816
string LEFclass CORE
string LEFsite ifpac_12t
string LEFsymmetry X Y
string LEFview TRUE
<< end >>
