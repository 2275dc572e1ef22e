magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 121 51 155 279
rect 293 51 327 279
rect 474 51 508 279
rect 36 279 523 313
rect 37 313 71 415
rect 547 357 627 391
rect 593 391 627 392
rect 35 415 71 661
rect 207 415 241 661
rect 35 661 254 695
rect 288 697 354 730
rect 90 730 354 731
rect 90 731 322 764
<< metal1 >>
rect 0 -48 644 48
rect 0 768 644 864
<< nwell >>
rect 0 380 644 816
<< pwell >>
rect 42 0 50 8
<< obsli1 >>
rect 0 -17 644 17
rect 35 17 69 233
rect 207 17 241 233
rect 388 17 422 233
rect 560 17 594 233
rect 105 347 513 381
rect 121 381 155 627
rect 293 381 327 627
rect 474 381 508 729
rect 388 415 422 799
rect 0 799 644 833
<< labels >>
rlabel locali s 288 697 354 730 0 A
port 1 nsew signal input
rlabel locali s 90 730 354 731 0 A
port 1 nsew signal input
rlabel locali s 90 731 322 764 0 A
port 1 nsew signal input
rlabel locali s 547 357 627 391 0 B
port 2 nsew signal input
rlabel locali s 593 391 627 392 0 B
port 2 nsew signal input
rlabel locali s 121 51 155 279 0 Y
port 3 nsew signal output
rlabel locali s 293 51 327 279 0 Y
port 3 nsew signal output
rlabel locali s 474 51 508 279 0 Y
port 3 nsew signal output
rlabel locali s 36 279 523 313 0 Y
port 3 nsew signal output
rlabel locali s 37 313 71 415 0 Y
port 3 nsew signal output
rlabel locali s 35 415 71 661 0 Y
port 3 nsew signal output
rlabel locali s 207 415 241 661 0 Y
port 3 nsew signal output
rlabel locali s 35 661 254 695 0 Y
port 3 nsew signal output
rlabel metal1 s 0 768 644 864 0 VPWR
port 4 nsew power bidirectional abutment
rlabel metal1 s 0 -48 644 48 0 VGND
port 5 nsew ground bidirectional abutment
rlabel nwell s 0 380 644 816 0 VPB
port 6 nsew power bidirectional
rlabel pwell s 42 0 50 8 0 VNB
port 7 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 644 816
string LEFclass CORE
string LEFsite ifpac_12t
string LEFsymmetry X Y
string LEFview TRUE
<< end >>
