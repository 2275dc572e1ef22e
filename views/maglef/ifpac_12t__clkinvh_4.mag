magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 305 75 339 289
rect 29 289 227 323
rect 261 289 392 323
rect 288 323 322 357
rect 133 357 391 391
rect 133 391 167 742
rect 305 391 339 742
<< metal1 >>
rect 0 -48 460 48
rect 0 768 460 864
<< nwell >>
rect 0 380 460 816
<< pwell >>
rect 42 0 50 8
<< obsli1 >>
rect 0 -17 460 17
rect 219 17 253 255
rect 391 17 425 255
rect 47 425 81 799
rect 219 425 253 799
rect 391 425 425 799
rect 0 799 460 833
<< labels >>
rlabel locali s 29 289 227 323 0 A
port 1 nsew signal input
rlabel locali s 305 75 339 289 0 Y
port 2 nsew signal output
rlabel locali s 261 289 392 323 0 Y
port 2 nsew signal output
rlabel locali s 288 323 322 357 0 Y
port 2 nsew signal output
rlabel locali s 133 357 391 391 0 Y
port 2 nsew signal output
rlabel locali s 133 391 167 742 0 Y
port 2 nsew signal output
rlabel locali s 305 391 339 742 0 Y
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
