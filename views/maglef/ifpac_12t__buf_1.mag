magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 265 130 299 153
rect 213 153 299 188
rect 265 188 299 569
rect 118 289 231 323
rect 146 323 180 357
rect 116 357 182 391
<< metal1 >>
rect 0 -48 368 48
rect 0 768 368 864
<< nwell >>
rect 0 380 368 816
<< pwell >>
rect 42 0 50 8
<< obsli1 >>
rect 0 -17 368 17
rect 134 17 168 250
rect 48 135 82 643
rect 134 434 168 799
rect 32 643 98 677
rect 0 799 368 833
<< labels >>
rlabel locali s 118 289 231 323 0 A
port 1 nsew signal input
rlabel locali s 146 323 180 357 0 A
port 1 nsew signal input
rlabel locali s 116 357 182 391 0 A
port 1 nsew signal input
rlabel locali s 265 130 299 153 0 X
port 2 nsew signal output
rlabel locali s 213 153 299 188 0 X
port 2 nsew signal output
rlabel locali s 265 188 299 569 0 X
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
