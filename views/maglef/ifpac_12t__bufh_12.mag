magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 436 68 470 357
rect 608 68 642 357
rect 780 68 814 357
rect 952 68 986 357
rect 1124 68 1158 357
rect 114 288 180 289
rect 110 289 180 322
rect 110 322 176 323
rect 436 357 1158 391
rect 436 391 470 744
rect 608 391 642 744
rect 780 391 814 744
rect 952 391 986 744
rect 1124 391 1158 744
<< metal1 >>
rect 0 -48 1196 48
rect 0 768 1196 864
<< nwell >>
rect 0 380 1196 816
<< pwell >>
rect 42 0 50 8
<< obsli1 >>
rect 0 -17 1196 17
rect 128 17 162 254
rect 300 17 334 254
rect 522 17 556 254
rect 694 17 728 254
rect 866 17 900 254
rect 1038 17 1072 254
rect 42 69 76 371
rect 214 69 248 371
rect 368 355 402 371
rect 42 371 402 405
rect 42 405 76 744
rect 214 405 248 744
rect 368 405 402 421
rect 128 451 162 799
rect 300 451 334 799
rect 522 451 556 799
rect 694 451 728 799
rect 866 451 900 799
rect 1038 451 1072 799
rect 0 799 1196 833
<< labels >>
rlabel locali s 114 288 180 289 0 A
port 1 nsew signal input
rlabel locali s 110 289 180 322 0 A
port 1 nsew signal input
rlabel locali s 110 322 176 323 0 A
port 1 nsew signal input
rlabel locali s 436 68 470 357 0 X
port 2 nsew signal output
rlabel locali s 608 68 642 357 0 X
port 2 nsew signal output
rlabel locali s 780 68 814 357 0 X
port 2 nsew signal output
rlabel locali s 952 68 986 357 0 X
port 2 nsew signal output
rlabel locali s 1124 68 1158 357 0 X
port 2 nsew signal output
rlabel locali s 436 357 1158 391 0 X
port 2 nsew signal output
rlabel locali s 436 391 470 744 0 X
port 2 nsew signal output
rlabel locali s 608 391 642 744 0 X
port 2 nsew signal output
rlabel locali s 780 391 814 744 0 X
port 2 nsew signal output
rlabel locali s 952 391 986 744 0 X
port 2 nsew signal output
rlabel locali s 1124 391 1158 744 0 X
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
