magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 121 70 155 289
rect 293 70 327 289
rect 36 289 327 323
rect 134 323 168 434
rect 17 357 100 391
rect 118 434 168 468
rect 121 468 155 763
<< metal1 >>
rect 0 -48 368 48
rect 0 768 368 864
<< nwell >>
rect 0 380 368 816
<< pwell >>
rect 42 0 50 8
<< obsli1 >>
rect 0 -17 368 17
rect 35 17 69 255
rect 207 17 241 255
rect 35 434 69 799
rect 207 434 241 799
rect 0 799 368 833
<< labels >>
rlabel locali s 17 357 100 391 0 A
port 1 nsew signal input
rlabel locali s 121 70 155 289 0 Y
port 2 nsew signal output
rlabel locali s 293 70 327 289 0 Y
port 2 nsew signal output
rlabel locali s 36 289 327 323 0 Y
port 2 nsew signal output
rlabel locali s 134 323 168 434 0 Y
port 2 nsew signal output
rlabel locali s 118 434 168 468 0 Y
port 2 nsew signal output
rlabel locali s 121 468 155 763 0 Y
port 2 nsew signal output
rlabel metal1 s 0 768 368 864 0 VPWR
port 3 nsew power bidirectional abutment
rlabel metal1 s 0 -48 368 48 0 VGND
port 4 nsew ground bidirectional abutment
rlabel nwell s 0 380 368 816 0 VPB
port 5 nsew power bidirectional
rlabel pwell s 42 0 50 8 0 VNB
port 6 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 368 816
string LEFclass CORE
string LEFsite ifpac_12t
string LEFsymmetry X Y
string LEFview TRUE
<< end >>
