magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 492 175 526 696
rect 833 408 867 424
rect 833 424 899 458
rect 833 458 891 460
rect 833 460 867 474
rect 492 696 527 697
rect 161 697 329 731
rect 489 697 527 731
rect 671 697 738 731
<< metal1 >>
rect 0 -48 920 48
rect 0 768 920 864
<< nwell >>
rect 0 380 920 816
<< pwell >>
rect 42 0 50 8
<< obsli1 >>
rect 0 -17 920 17
rect 121 17 155 316
rect 397 17 431 316
rect 575 17 609 129
rect 35 85 69 316
rect 851 85 885 316
rect 207 140 241 316
rect 679 140 713 316
rect 765 140 799 459
rect 311 224 345 357
rect 58 357 345 391
rect 311 391 345 621
rect 560 410 594 476
rect 207 425 241 647
rect 679 425 713 647
rect 35 509 69 799
rect 121 509 155 647
rect 397 509 431 799
rect 765 509 799 647
rect 851 509 885 799
rect 575 723 609 799
rect 0 799 920 833
<< obsm1 >>
rect 23 79 897 125
rect 195 215 725 261
rect 195 419 811 465
rect 109 555 811 601
<< labels >>
rlabel locali s 833 408 867 424 0 A0
port 1 nsew signal input
rlabel locali s 833 424 899 458 0 A0
port 1 nsew signal input
rlabel locali s 833 458 891 460 0 A0
port 1 nsew signal input
rlabel locali s 833 460 867 474 0 A0
port 1 nsew signal input
rlabel locali s 671 697 738 731 0 A1
port 2 nsew signal input
rlabel locali s 161 697 329 731 0 S
port 3 nsew signal input
rlabel locali s 492 175 526 696 0 X
port 4 nsew signal output
rlabel locali s 492 696 527 697 0 X
port 4 nsew signal output
rlabel locali s 489 697 527 731 0 X
port 4 nsew signal output
rlabel metal1 s 0 768 920 864 0 VPWR
port 5 nsew power bidirectional abutment
rlabel metal1 s 0 -48 920 48 0 VGND
port 6 nsew ground bidirectional abutment
rlabel nwell s 0 380 920 816 0 VPB
port 7 nsew power bidirectional
rlabel pwell s 42 0 50 8 0 VNB
port 8 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 920 816
string LEFclass CORE
string LEFsite ifpac_12t
string LEFsymmetry X Y
string LEFview TRUE
<< end >>
