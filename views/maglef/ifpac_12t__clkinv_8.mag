magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 141 156 175 357
rect 313 156 347 357
rect 485 156 519 357
rect 48 324 82 340
rect 17 340 83 357
rect 17 357 84 374
rect 119 357 602 391
rect 29 374 84 391
rect 141 391 175 763
rect 313 391 347 763
rect 485 391 519 763
<< metal1 >>
rect 0 -48 644 48
rect 0 768 644 864
<< nwell >>
rect 0 380 644 816
<< pwell >>
rect 42 0 50 8
<< obsli1 >>
rect 0 -17 644 17
rect 55 17 89 290
rect 227 17 261 290
rect 399 17 433 290
rect 571 17 605 290
rect 55 434 89 799
rect 227 434 261 799
rect 399 434 433 799
rect 571 434 605 799
rect 0 799 644 833
<< labels >>
rlabel locali s 48 324 82 340 0 A
port 1 nsew signal input
rlabel locali s 17 340 83 357 0 A
port 1 nsew signal input
rlabel locali s 17 357 84 374 0 A
port 1 nsew signal input
rlabel locali s 29 374 84 391 0 A
port 1 nsew signal input
rlabel locali s 141 156 175 357 0 Y
port 2 nsew signal output
rlabel locali s 313 156 347 357 0 Y
port 2 nsew signal output
rlabel locali s 485 156 519 357 0 Y
port 2 nsew signal output
rlabel locali s 119 357 602 391 0 Y
port 2 nsew signal output
rlabel locali s 141 391 175 763 0 Y
port 2 nsew signal output
rlabel locali s 313 391 347 763 0 Y
port 2 nsew signal output
rlabel locali s 485 391 519 763 0 Y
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
