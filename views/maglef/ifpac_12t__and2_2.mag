magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 90 85 173 119
rect 308 174 342 280
rect 308 280 410 314
rect 308 314 342 315
rect 376 314 410 425
rect 305 425 410 459
rect 308 459 342 594
rect 121 612 155 628
rect 113 628 179 662
rect 121 662 155 678
<< metal1 >>
rect 0 -48 460 48
rect 0 768 460 864
<< nwell >>
rect 0 380 460 816
<< pwell >>
rect 42 0 50 8
<< obsli1 >>
rect 0 -17 460 17
rect 213 17 247 315
rect 391 17 425 128
rect 35 207 69 349
rect 35 349 310 383
rect 121 383 155 518
rect 35 426 69 799
rect 213 426 247 799
rect 391 640 425 799
rect 0 799 460 833
<< labels >>
rlabel locali s 121 612 155 628 0 A
port 1 nsew signal input
rlabel locali s 113 628 179 662 0 A
port 1 nsew signal input
rlabel locali s 121 662 155 678 0 A
port 1 nsew signal input
rlabel locali s 90 85 173 119 0 B
port 2 nsew signal input
rlabel locali s 308 174 342 280 0 X
port 3 nsew signal output
rlabel locali s 308 280 410 314 0 X
port 3 nsew signal output
rlabel locali s 308 314 342 315 0 X
port 3 nsew signal output
rlabel locali s 376 314 410 425 0 X
port 3 nsew signal output
rlabel locali s 305 425 410 459 0 X
port 3 nsew signal output
rlabel locali s 308 459 342 594 0 X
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
