magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 230 51 264 272
rect 402 51 436 272
rect 1290 271 1324 425
rect 230 272 436 306
rect 230 306 264 425
rect 213 425 264 459
rect 1289 425 1351 459
rect 230 459 264 746
rect 397 561 463 576
rect 397 576 467 595
rect 401 595 467 610
rect 1035 627 1069 629
rect 949 629 1069 663
rect 1035 663 1069 693
<< metal1 >>
rect 0 -48 1380 48
rect 0 768 1380 864
<< nwell >>
rect 0 380 1380 816
<< pwell >>
rect 42 0 50 8
<< obsli1 >>
rect 0 -17 1380 17
rect 121 17 155 236
rect 316 17 350 236
rect 764 17 798 236
rect 1221 17 1255 236
rect 506 60 540 236
rect 592 60 626 340
rect 678 60 712 236
rect 850 60 884 236
rect 954 60 988 236
rect 1040 60 1074 340
rect 1126 60 1160 236
rect 1307 60 1341 236
rect 35 144 69 731
rect 103 270 137 336
rect 443 340 1256 374
rect 1040 374 1074 555
rect 1221 374 1255 685
rect 121 417 155 799
rect 316 417 350 799
rect 506 417 540 799
rect 592 417 626 555
rect 678 417 712 799
rect 764 417 798 555
rect 850 417 884 799
rect 954 417 988 555
rect 1126 417 1160 555
rect 405 690 439 756
rect 0 799 1380 833
<< obsm1 >>
rect 494 147 896 193
rect 942 147 1353 193
rect 91 283 1336 329
rect 580 419 1172 465
rect 1023 623 1113 669
rect 23 691 451 737
<< labels >>
rlabel locali s 397 561 463 576 0 A0
port 1 nsew signal input
rlabel locali s 397 576 467 595 0 A0
port 1 nsew signal input
rlabel locali s 401 595 467 610 0 A0
port 1 nsew signal input
rlabel locali s 1035 627 1069 629 0 A1
port 2 nsew signal input
rlabel locali s 949 629 1069 663 0 A1
port 2 nsew signal input
rlabel locali s 1035 663 1069 693 0 A1
port 2 nsew signal input
rlabel locali s 1290 271 1324 425 0 S
port 3 nsew signal input
rlabel locali s 1289 425 1351 459 0 S
port 3 nsew signal input
rlabel locali s 230 51 264 272 0 X
port 4 nsew signal output
rlabel locali s 402 51 436 272 0 X
port 4 nsew signal output
rlabel locali s 230 272 436 306 0 X
port 4 nsew signal output
rlabel locali s 230 306 264 425 0 X
port 4 nsew signal output
rlabel locali s 213 425 264 459 0 X
port 4 nsew signal output
rlabel locali s 230 459 264 746 0 X
port 4 nsew signal output
rlabel metal1 s 0 768 1380 864 0 VPWR
port 5 nsew power bidirectional abutment
rlabel metal1 s 0 -48 1380 48 0 VGND
port 6 nsew ground bidirectional abutment
rlabel nwell s 0 380 1380 816 0 VPB
port 7 nsew power bidirectional
rlabel pwell s 42 0 50 8 0 VNB
port 8 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1380 816
string LEFclass CORE
string LEFsite ifpac_12t
string LEFsymmetry X Y
string LEFview TRUE
<< end >>
