magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 145 52 179 273
rect 317 52 351 273
rect 489 52 523 273
rect 661 52 695 273
rect 833 52 867 273
rect 59 273 867 307
rect 145 307 179 739
rect 317 307 351 739
rect 489 307 523 739
rect 661 307 695 739
rect 833 307 867 739
rect 77 341 111 357
rect 29 357 111 391
rect 77 391 111 407
<< metal1 >>
rect 0 -48 920 48
rect 0 768 920 864
<< nwell >>
rect 0 380 920 816
<< pwell >>
rect 42 0 50 8
<< obsli1 >>
rect 0 -17 920 17
rect 59 17 93 238
rect 231 17 265 238
rect 403 17 437 238
rect 575 17 609 238
rect 747 17 781 238
rect 59 446 93 799
rect 231 446 265 799
rect 403 446 437 799
rect 575 446 609 799
rect 747 446 781 799
rect 0 799 920 833
<< labels >>
rlabel locali s 77 341 111 357 0 A
port 1 nsew signal input
rlabel locali s 29 357 111 391 0 A
port 1 nsew signal input
rlabel locali s 77 391 111 407 0 A
port 1 nsew signal input
rlabel locali s 145 52 179 273 0 Y
port 2 nsew signal output
rlabel locali s 317 52 351 273 0 Y
port 2 nsew signal output
rlabel locali s 489 52 523 273 0 Y
port 2 nsew signal output
rlabel locali s 661 52 695 273 0 Y
port 2 nsew signal output
rlabel locali s 833 52 867 273 0 Y
port 2 nsew signal output
rlabel locali s 59 273 867 307 0 Y
port 2 nsew signal output
rlabel locali s 145 307 179 739 0 Y
port 2 nsew signal output
rlabel locali s 317 307 351 739 0 Y
port 2 nsew signal output
rlabel locali s 489 307 523 739 0 Y
port 2 nsew signal output
rlabel locali s 661 307 695 739 0 Y
port 2 nsew signal output
rlabel locali s 833 307 867 739 0 Y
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
