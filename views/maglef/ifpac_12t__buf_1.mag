magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 299 153 333 221
rect 213 221 333 255
rect 299 255 333 569
rect 199 289 265 323
rect 213 323 247 357
rect 148 357 247 391
<< metal1 >>
rect 0 -48 368 48
rect 0 768 368 864
<< nwell >>
rect 0 380 368 816
<< pwell >>
rect 42 0 50 8
<< obsli1 >>
rect 0 -17 368 17
rect 131 17 165 273
rect 45 158 79 643
rect 131 434 165 799
rect 31 643 97 677
rect 45 677 79 678
rect 0 799 368 833
<< labels >>
rlabel locali s 199 289 265 323 0 A
port 1 nsew signal input
rlabel locali s 213 323 247 357 0 A
port 1 nsew signal input
rlabel locali s 148 357 247 391 0 A
port 1 nsew signal input
rlabel locali s 299 153 333 221 0 X
port 2 nsew signal output
rlabel locali s 213 221 333 255 0 X
port 2 nsew signal output
rlabel locali s 299 255 333 569 0 X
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
