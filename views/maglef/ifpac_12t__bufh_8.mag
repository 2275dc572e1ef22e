magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 410 52 444 356
rect 582 52 616 356
rect 754 52 788 356
rect 408 356 788 357
rect 408 357 804 390
rect 409 390 804 391
rect 410 391 444 717
rect 582 391 616 717
rect 754 391 788 717
rect 213 693 247 709
rect 189 709 259 743
rect 213 743 247 759
<< metal1 >>
rect 0 -48 920 48
rect 0 768 920 864
<< nwell >>
rect 0 380 920 816
<< pwell >>
rect 42 0 50 8
<< obsli1 >>
rect 0 -17 920 17
rect 121 17 155 238
rect 293 17 327 238
rect 496 17 530 238
rect 668 17 702 238
rect 840 17 874 238
rect 35 97 69 288
rect 207 97 241 288
rect 340 272 374 288
rect 35 288 376 322
rect 35 322 69 646
rect 207 322 241 646
rect 340 322 374 338
rect 121 425 155 799
rect 293 425 327 799
rect 496 425 530 799
rect 668 425 702 799
rect 840 425 874 799
rect 0 799 920 833
<< labels >>
rlabel locali s 213 693 247 709 0 A
port 1 nsew signal input
rlabel locali s 189 709 259 743 0 A
port 1 nsew signal input
rlabel locali s 213 743 247 759 0 A
port 1 nsew signal input
rlabel locali s 410 52 444 356 0 X
port 2 nsew signal output
rlabel locali s 582 52 616 356 0 X
port 2 nsew signal output
rlabel locali s 754 52 788 356 0 X
port 2 nsew signal output
rlabel locali s 408 356 788 357 0 X
port 2 nsew signal output
rlabel locali s 408 357 804 390 0 X
port 2 nsew signal output
rlabel locali s 409 390 804 391 0 X
port 2 nsew signal output
rlabel locali s 410 391 444 717 0 X
port 2 nsew signal output
rlabel locali s 582 391 616 717 0 X
port 2 nsew signal output
rlabel locali s 754 391 788 717 0 X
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
