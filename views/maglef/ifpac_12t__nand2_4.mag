magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 422 84 524 118
rect 17 85 388 119
rect 423 118 523 119
rect 18 119 52 444
rect 180 119 214 310
rect 352 119 386 310
rect 744 344 778 357
rect 744 357 810 360
rect 744 360 811 394
rect 744 394 778 410
rect 18 444 792 478
rect 180 478 214 740
rect 352 478 386 740
rect 567 478 601 740
rect 739 478 773 740
<< metal1 >>
rect 0 -48 828 48
rect 0 768 828 864
<< nwell >>
rect 0 380 828 816
<< pwell >>
rect 42 0 50 8
<< obsli1 >>
rect 0 -17 828 17
rect 567 17 601 310
rect 739 17 773 310
rect 653 52 687 344
rect 94 177 128 344
rect 266 177 300 344
rect 438 177 472 344
rect 86 344 710 378
rect 94 532 128 799
rect 266 532 300 799
rect 481 532 515 799
rect 653 532 687 799
rect 0 799 828 833
<< labels >>
rlabel locali s 422 84 524 118 0 A
port 1 nsew signal input
rlabel locali s 423 118 523 119 0 A
port 1 nsew signal input
rlabel locali s 744 344 778 357 0 B
port 2 nsew signal input
rlabel locali s 744 357 810 360 0 B
port 2 nsew signal input
rlabel locali s 744 360 811 394 0 B
port 2 nsew signal input
rlabel locali s 744 394 778 410 0 B
port 2 nsew signal input
rlabel locali s 17 85 388 119 0 Y
port 3 nsew signal output
rlabel locali s 18 119 52 444 0 Y
port 3 nsew signal output
rlabel locali s 180 119 214 310 0 Y
port 3 nsew signal output
rlabel locali s 352 119 386 310 0 Y
port 3 nsew signal output
rlabel locali s 18 444 792 478 0 Y
port 3 nsew signal output
rlabel locali s 180 478 214 740 0 Y
port 3 nsew signal output
rlabel locali s 352 478 386 740 0 Y
port 3 nsew signal output
rlabel locali s 567 478 601 740 0 Y
port 3 nsew signal output
rlabel locali s 739 478 773 740 0 Y
port 3 nsew signal output
rlabel metal1 s 0 768 828 864 0 VPWR
port 4 nsew power bidirectional abutment
rlabel metal1 s 0 -48 828 48 0 VGND
port 5 nsew ground bidirectional abutment
rlabel nwell s 0 380 828 816 0 VPB
port 6 nsew power bidirectional
rlabel pwell s 42 0 50 8 0 VNB
port 7 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 828 816
string LEFclass CORE
string LEFsite ifpac_12t
string LEFsymmetry X Y
string LEFview TRUE
<< end >>
