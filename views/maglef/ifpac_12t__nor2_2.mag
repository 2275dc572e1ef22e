magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 122 174 156 357
rect 294 174 328 357
rect 53 341 87 357
rect 21 357 87 391
rect 121 357 328 391
rect 362 357 431 391
rect 53 391 87 407
rect 122 391 156 744
<< metal1 >>
rect 0 -48 460 48
rect 0 768 460 864
<< nwell >>
rect 0 380 460 816
<< pwell >>
rect 42 0 50 8
<< obsli1 >>
rect 0 -17 460 17
rect 39 17 73 128
rect 208 17 242 313
rect 377 17 411 128
rect 294 434 328 799
rect 0 799 460 833
<< labels >>
rlabel locali s 53 341 87 357 0 A
port 1 nsew signal input
rlabel locali s 21 357 87 391 0 A
port 1 nsew signal input
rlabel locali s 53 391 87 407 0 A
port 1 nsew signal input
rlabel locali s 362 357 431 391 0 B
port 2 nsew signal input
rlabel locali s 122 174 156 357 0 Y
port 3 nsew signal output
rlabel locali s 294 174 328 357 0 Y
port 3 nsew signal output
rlabel locali s 121 357 328 391 0 Y
port 3 nsew signal output
rlabel locali s 122 391 156 744 0 Y
port 3 nsew signal output
rlabel metal1 s 0 768 460 864 0 VPWR
port 4 nsew power bidirectional abutment
rlabel metal1 s 0 -48 460 48 0 VGND
port 5 nsew ground bidirectional abutment
rlabel nwell s 0 380 460 816 0 VPB
port 6 nsew power bidirectional
rlabel pwell s 42 0 50 8 0 VNB
port 7 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 460 816
string LEFclass CORE
string LEFsite ifpac_12t
string LEFsymmetry X Y
string LEFview TRUE
<< end >>
