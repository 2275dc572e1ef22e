magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 507 55 541 289
rect 679 55 713 289
rect 851 55 885 289
rect 62 257 96 273
rect 29 273 116 307
rect 163 289 901 323
rect 29 307 96 323
rect 29 323 63 357
rect 163 323 197 727
rect 335 323 369 727
rect 507 323 541 727
rect 679 323 713 727
rect 851 323 885 727
rect 17 357 129 391
<< metal1 >>
rect 0 -48 920 48
rect 0 768 920 864
<< nwell >>
rect 0 380 920 816
<< pwell >>
rect 42 0 50 8
<< obsli1 >>
rect 0 -17 920 17
rect 593 17 627 252
rect 765 17 799 252
rect 77 425 111 799
rect 249 425 283 799
rect 421 425 455 799
rect 593 425 627 799
rect 765 425 799 799
rect 0 799 920 833
<< labels >>
rlabel locali s 62 257 96 273 0 A
port 1 nsew signal input
rlabel locali s 29 273 116 307 0 A
port 1 nsew signal input
rlabel locali s 29 307 96 323 0 A
port 1 nsew signal input
rlabel locali s 29 323 63 357 0 A
port 1 nsew signal input
rlabel locali s 17 357 129 391 0 A
port 1 nsew signal input
rlabel locali s 507 55 541 289 0 Y
port 2 nsew signal output
rlabel locali s 679 55 713 289 0 Y
port 2 nsew signal output
rlabel locali s 851 55 885 289 0 Y
port 2 nsew signal output
rlabel locali s 163 289 901 323 0 Y
port 2 nsew signal output
rlabel locali s 163 323 197 727 0 Y
port 2 nsew signal output
rlabel locali s 335 323 369 727 0 Y
port 2 nsew signal output
rlabel locali s 507 323 541 727 0 Y
port 2 nsew signal output
rlabel locali s 679 323 713 727 0 Y
port 2 nsew signal output
rlabel locali s 851 323 885 727 0 Y
port 2 nsew signal output
rlabel metal1 s 0 768 920 864 0 VPWR
port 3 nsew power bidirectional abutment
rlabel metal1 s 0 -48 920 48 0 VGND
port 4 nsew ground bidirectional abutment
rlabel nwell s 0 380 920 816 0 VPB
port 5 nsew power bidirectional
rlabel pwell s 42 0 50 8 0 VNB
port 6 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 920 816
string LEFclass CORE
string LEFsite ifpac_12t
string LEFsymmetry X Y
string LEFview TRUE
<< end >>
