magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 433 68 467 357
rect 605 68 639 357
rect 777 68 811 357
rect 949 68 983 357
rect 1121 68 1155 357
rect 109 288 176 289
rect 107 289 177 323
rect 433 357 1155 392
rect 433 392 467 746
rect 605 392 639 746
rect 777 392 811 746
rect 949 392 983 746
rect 1121 392 1155 746
<< metal1 >>
rect 0 -48 1196 48
rect 0 768 1196 864
<< nwell >>
rect 0 380 1196 816
<< pwell >>
rect 42 0 50 8
<< obsli1 >>
rect 0 -17 1196 17
rect 125 17 159 254
rect 297 17 331 254
rect 519 17 553 254
rect 691 17 725 254
rect 863 17 897 254
rect 1035 17 1069 254
rect 39 69 73 357
rect 211 69 245 357
rect 365 355 399 357
rect 39 357 399 371
rect 38 371 399 405
rect 39 405 73 746
rect 211 405 245 746
rect 365 405 399 421
rect 125 453 159 799
rect 297 453 331 799
rect 519 453 553 799
rect 691 453 725 799
rect 863 453 897 799
rect 1035 453 1069 799
rect 0 799 1196 833
<< labels >>
rlabel locali s 109 288 176 289 0 A
port 1 nsew signal input
rlabel locali s 107 289 177 323 0 A
port 1 nsew signal input
rlabel locali s 433 68 467 357 0 X
port 2 nsew signal output
rlabel locali s 605 68 639 357 0 X
port 2 nsew signal output
rlabel locali s 777 68 811 357 0 X
port 2 nsew signal output
rlabel locali s 949 68 983 357 0 X
port 2 nsew signal output
rlabel locali s 1121 68 1155 357 0 X
port 2 nsew signal output
rlabel locali s 433 357 1155 392 0 X
port 2 nsew signal output
rlabel locali s 433 392 467 746 0 X
port 2 nsew signal output
rlabel locali s 605 392 639 746 0 X
port 2 nsew signal output
rlabel locali s 777 392 811 746 0 X
port 2 nsew signal output
rlabel locali s 949 392 983 746 0 X
port 2 nsew signal output
rlabel locali s 1121 392 1155 746 0 X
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
