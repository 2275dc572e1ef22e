magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 121 51 155 357
rect 293 51 327 357
rect 465 51 499 357
rect 637 51 671 357
rect 809 51 843 357
rect 82 357 1042 391
rect 1076 357 1167 391
rect 121 391 155 746
rect 293 391 327 746
rect 465 391 499 746
rect 637 391 671 746
rect 809 391 843 746
rect 981 391 1015 746
<< metal1 >>
rect 0 -48 1196 48
rect 0 768 1196 864
<< nwell >>
rect 0 380 1196 816
<< pwell >>
rect 42 0 50 8
<< obsli1 >>
rect 0 -17 1196 17
rect 35 17 69 295
rect 207 17 241 295
rect 379 17 413 295
rect 551 17 585 295
rect 723 17 757 295
rect 35 453 69 799
rect 207 453 241 799
rect 379 453 413 799
rect 551 453 585 799
rect 723 453 757 799
rect 895 453 929 799
rect 1067 453 1101 799
rect 0 799 1196 833
<< labels >>
rlabel locali s 1076 357 1167 391 0 A
port 1 nsew signal input
rlabel locali s 121 51 155 357 0 Y
port 2 nsew signal output
rlabel locali s 293 51 327 357 0 Y
port 2 nsew signal output
rlabel locali s 465 51 499 357 0 Y
port 2 nsew signal output
rlabel locali s 637 51 671 357 0 Y
port 2 nsew signal output
rlabel locali s 809 51 843 357 0 Y
port 2 nsew signal output
rlabel locali s 82 357 1042 391 0 Y
port 2 nsew signal output
rlabel locali s 121 391 155 746 0 Y
port 2 nsew signal output
rlabel locali s 293 391 327 746 0 Y
port 2 nsew signal output
rlabel locali s 465 391 499 746 0 Y
port 2 nsew signal output
rlabel locali s 637 391 671 746 0 Y
port 2 nsew signal output
rlabel locali s 809 391 843 746 0 Y
port 2 nsew signal output
rlabel locali s 981 391 1015 746 0 Y
port 2 nsew signal output
rlabel metal1 s 0 768 1196 864 0 VPWR
port 3 nsew power bidirectional abutment
rlabel metal1 s 0 -48 1196 48 0 VGND
port 4 nsew ground bidirectional abutment
rlabel nwell s 0 380 1196 816 0 VPB
port 5 nsew power bidirectional
rlabel pwell s 42 0 50 8 0 VNB
port 6 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1196 816
string LEFclass CORE
string LEFsite ifpac_12t
string LEFsymmetry X Y
string LEFview TRUE
<< end >>
