magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 133 84 167 276
rect 305 84 339 276
rect 478 84 512 276
rect 650 84 684 276
rect 718 256 811 290
rect 132 276 684 310
rect 17 288 98 322
rect 719 290 811 323
rect 133 310 167 654
rect 29 322 63 722
rect 305 412 339 654
rect 133 654 392 688
rect 18 722 443 756
<< metal1 >>
rect 0 -48 828 48
rect 0 768 828 864
<< nwell >>
rect 0 380 828 816
<< pwell >>
rect 42 0 50 8
<< obsli1 >>
rect 0 -17 828 17
rect 47 17 81 222
rect 219 17 253 222
rect 391 17 425 222
rect 564 17 598 222
rect 736 17 770 222
rect 201 344 685 378
rect 219 378 253 620
rect 391 378 425 620
rect 564 378 598 620
rect 478 412 512 799
rect 650 412 684 799
rect 0 799 828 833
<< labels >>
rlabel locali s 17 288 98 322 0 A
port 1 nsew signal input
rlabel locali s 29 322 63 722 0 A
port 1 nsew signal input
rlabel locali s 18 722 443 756 0 A
port 1 nsew signal input
rlabel locali s 718 256 811 290 0 B
port 2 nsew signal input
rlabel locali s 719 290 811 323 0 B
port 2 nsew signal input
rlabel locali s 133 84 167 276 0 Y
port 3 nsew signal output
rlabel locali s 305 84 339 276 0 Y
port 3 nsew signal output
rlabel locali s 478 84 512 276 0 Y
port 3 nsew signal output
rlabel locali s 650 84 684 276 0 Y
port 3 nsew signal output
rlabel locali s 132 276 684 310 0 Y
port 3 nsew signal output
rlabel locali s 133 310 167 654 0 Y
port 3 nsew signal output
rlabel locali s 305 412 339 654 0 Y
port 3 nsew signal output
rlabel locali s 133 654 392 688 0 Y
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
