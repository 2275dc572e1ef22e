magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 133 76 167 350
rect 305 76 339 350
rect 477 76 511 350
rect 649 76 683 350
rect 132 350 702 384
rect 29 357 97 380
rect 28 380 98 414
rect 133 384 167 740
rect 305 384 339 740
rect 477 384 511 740
rect 649 384 683 740
<< metal1 >>
rect 0 -48 736 48
rect 0 768 736 864
<< nwell >>
rect 0 380 736 816
<< pwell >>
rect 42 0 50 8
<< obsli1 >>
rect 0 -17 736 17
rect 47 17 81 312
rect 219 17 253 312
rect 391 17 425 312
rect 563 17 597 312
rect 47 457 81 799
rect 219 457 253 799
rect 391 457 425 799
rect 563 457 597 799
rect 0 799 736 833
<< labels >>
rlabel locali s 29 357 97 380 0 A
port 1 nsew signal input
rlabel locali s 28 380 98 414 0 A
port 1 nsew signal input
rlabel locali s 133 76 167 350 0 Y
port 2 nsew signal output
rlabel locali s 305 76 339 350 0 Y
port 2 nsew signal output
rlabel locali s 477 76 511 350 0 Y
port 2 nsew signal output
rlabel locali s 649 76 683 350 0 Y
port 2 nsew signal output
rlabel locali s 132 350 702 384 0 Y
port 2 nsew signal output
rlabel locali s 133 384 167 740 0 Y
port 2 nsew signal output
rlabel locali s 305 384 339 740 0 Y
port 2 nsew signal output
rlabel locali s 477 384 511 740 0 Y
port 2 nsew signal output
rlabel locali s 649 384 683 740 0 Y
port 2 nsew signal output
rlabel metal1 s 0 768 736 864 0 VPWR
port 3 nsew power bidirectional abutment
rlabel metal1 s 0 -48 736 48 0 VGND
port 4 nsew ground bidirectional abutment
rlabel nwell s 0 380 736 816 0 VPB
port 5 nsew power bidirectional
rlabel pwell s 42 0 50 8 0 VNB
port 6 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 736 816
string LEFclass CORE
string LEFsite ifpac_12t
string LEFsymmetry X Y
string LEFview TRUE
<< end >>
