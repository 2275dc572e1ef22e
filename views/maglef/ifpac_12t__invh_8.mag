magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 133 51 167 289
rect 305 51 339 289
rect 477 51 511 289
rect 29 288 95 289
rect 28 289 99 323
rect 133 289 616 323
rect 133 323 167 746
rect 305 323 339 746
rect 477 323 511 746
<< metal1 >>
rect 0 -48 644 48
rect 0 768 644 864
<< nwell >>
rect 0 380 644 816
<< pwell >>
rect 42 0 50 8
<< obsli1 >>
rect 0 -17 644 17
rect 47 17 81 237
rect 219 17 253 237
rect 391 17 425 237
rect 563 17 597 237
rect 47 454 81 799
rect 219 454 253 799
rect 391 454 425 799
rect 563 454 597 799
rect 0 799 644 833
<< labels >>
rlabel locali s 29 288 95 289 0 A
port 1 nsew signal input
rlabel locali s 28 289 99 323 0 A
port 1 nsew signal input
rlabel locali s 133 51 167 289 0 Y
port 2 nsew signal output
rlabel locali s 305 51 339 289 0 Y
port 2 nsew signal output
rlabel locali s 477 51 511 289 0 Y
port 2 nsew signal output
rlabel locali s 133 289 616 323 0 Y
port 2 nsew signal output
rlabel locali s 133 323 167 746 0 Y
port 2 nsew signal output
rlabel locali s 305 323 339 746 0 Y
port 2 nsew signal output
rlabel locali s 477 323 511 746 0 Y
port 2 nsew signal output
rlabel metal1 s 0 768 644 864 0 VPWR
port 3 nsew power bidirectional abutment
rlabel metal1 s 0 -48 644 48 0 VGND
port 4 nsew ground bidirectional abutment
rlabel nwell s 0 380 644 816 0 VPB
port 5 nsew power bidirectional
rlabel pwell s 42 0 50 8 0 VNB
port 6 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 644 816
string LEFclass CORE
string LEFsite ifpac_12t
string LEFsymmetry X Y
string LEFview TRUE
<< end >>
