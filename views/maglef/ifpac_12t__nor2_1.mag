magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 121 51 155 288
rect 31 288 155 289
rect 29 289 155 322
rect 29 322 69 323
rect 35 323 69 609
rect 167 356 248 390
rect 213 390 248 391
rect 29 696 109 730
rect 29 730 63 731
<< metal1 >>
rect 0 -48 276 48
rect 0 768 276 864
<< nwell >>
rect 0 380 276 816
<< pwell >>
rect 42 0 50 8
<< obsli1 >>
rect 0 -17 276 17
rect 35 17 69 199
rect 207 17 241 199
rect 207 433 241 799
rect 0 799 276 833
<< labels >>
rlabel locali s 29 696 109 730 0 A
port 1 nsew signal input
rlabel locali s 29 730 63 731 0 A
port 1 nsew signal input
rlabel locali s 167 356 248 390 0 B
port 2 nsew signal input
rlabel locali s 213 390 248 391 0 B
port 2 nsew signal input
rlabel locali s 121 51 155 288 0 Y
port 3 nsew signal output
rlabel locali s 31 288 155 289 0 Y
port 3 nsew signal output
rlabel locali s 29 289 155 322 0 Y
port 3 nsew signal output
rlabel locali s 29 322 69 323 0 Y
port 3 nsew signal output
rlabel locali s 35 323 69 609 0 Y
port 3 nsew signal output
rlabel metal1 s 0 768 276 864 0 VPWR
port 4 nsew power bidirectional abutment
rlabel metal1 s 0 -48 276 48 0 VGND
port 5 nsew ground bidirectional abutment
rlabel nwell s 0 380 276 816 0 VPB
port 6 nsew power bidirectional
rlabel pwell s 42 0 50 8 0 VNB
port 7 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 276 816
string LEFclass CORE
string LEFsite ifpac_12t
string LEFsymmetry X Y
string LEFview TRUE
<< end >>
