magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 121 79 155 289
rect 293 79 327 289
rect 465 79 499 289
rect 637 79 671 289
rect 809 79 843 289
rect 1523 273 1557 289
rect 35 289 1444 323
rect 1478 289 1638 323
rect 776 323 810 373
rect 1523 323 1557 339
rect 1604 323 1638 372
rect 1591 372 1639 406
rect 34 373 1553 407
rect 121 407 155 743
rect 293 407 327 743
rect 465 407 499 743
rect 637 407 671 743
rect 809 407 843 743
rect 981 407 1015 743
rect 1153 407 1187 743
rect 1325 407 1359 743
rect 1497 407 1531 743
<< metal1 >>
rect 0 -48 1656 48
rect 0 768 1656 864
<< nwell >>
rect 0 380 1656 816
<< pwell >>
rect 42 0 50 8
<< obsli1 >>
rect 0 -17 1656 17
rect 35 17 69 255
rect 207 17 241 255
rect 379 17 413 255
rect 551 17 585 255
rect 723 17 757 255
rect 35 441 69 799
rect 207 441 241 799
rect 379 441 413 799
rect 551 441 585 799
rect 723 441 757 799
rect 895 441 929 799
rect 1067 441 1101 799
rect 1239 441 1273 799
rect 1411 441 1445 799
rect 1583 441 1617 799
rect 0 799 1656 833
<< labels >>
rlabel locali s 1523 273 1557 289 0 A
port 1 nsew signal input
rlabel locali s 1478 289 1638 323 0 A
port 1 nsew signal input
rlabel locali s 1523 323 1557 339 0 A
port 1 nsew signal input
rlabel locali s 1604 323 1638 372 0 A
port 1 nsew signal input
rlabel locali s 1591 372 1639 406 0 A
port 1 nsew signal input
rlabel locali s 121 79 155 289 0 Y
port 2 nsew signal output
rlabel locali s 293 79 327 289 0 Y
port 2 nsew signal output
rlabel locali s 465 79 499 289 0 Y
port 2 nsew signal output
rlabel locali s 637 79 671 289 0 Y
port 2 nsew signal output
rlabel locali s 809 79 843 289 0 Y
port 2 nsew signal output
rlabel locali s 35 289 1444 323 0 Y
port 2 nsew signal output
rlabel locali s 776 323 810 373 0 Y
port 2 nsew signal output
rlabel locali s 34 373 1553 407 0 Y
port 2 nsew signal output
rlabel locali s 121 407 155 743 0 Y
port 2 nsew signal output
rlabel locali s 293 407 327 743 0 Y
port 2 nsew signal output
rlabel locali s 465 407 499 743 0 Y
port 2 nsew signal output
rlabel locali s 637 407 671 743 0 Y
port 2 nsew signal output
rlabel locali s 809 407 843 743 0 Y
port 2 nsew signal output
rlabel locali s 981 407 1015 743 0 Y
port 2 nsew signal output
rlabel locali s 1153 407 1187 743 0 Y
port 2 nsew signal output
rlabel locali s 1325 407 1359 743 0 Y
port 2 nsew signal output
rlabel locali s 1497 407 1531 743 0 Y
port 2 nsew signal output
rlabel metal1 s 0 768 1656 864 0 VPWR
port 3 nsew power bidirectional abutment
rlabel metal1 s 0 -48 1656 48 0 VGND
port 4 nsew ground bidirectional abutment
rlabel nwell s 0 380 1656 816 0 VPB
port 5 nsew power bidirectional
rlabel pwell s 42 0 50 8 0 VNB
port 6 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1656 816
string LEFclass CORE
string LEFsite ifpac_12t
string LEFsymmetry X Y
string LEFview TRUE
<< end >>
