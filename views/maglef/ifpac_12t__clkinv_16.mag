magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 157 92 191 358
rect 329 92 363 358
rect 501 92 535 358
rect 673 92 707 358
rect 845 92 879 358
rect 1088 273 1122 289
rect 997 289 1122 290
rect 997 290 1123 323
rect 998 323 1123 324
rect 1088 324 1122 339
rect 156 358 1051 392
rect 157 392 191 755
rect 329 392 363 755
rect 501 392 535 755
rect 673 392 707 755
rect 845 392 879 755
rect 1017 392 1051 755
<< metal1 >>
rect 0 -48 1196 48
rect 0 768 1196 864
<< nwell >>
rect 0 380 1196 816
<< pwell >>
rect 42 0 50 8
<< obsli1 >>
rect 0 -17 1196 17
rect 71 17 105 268
rect 243 17 277 268
rect 415 17 449 268
rect 587 17 621 268
rect 759 17 793 268
rect 71 426 105 799
rect 243 426 277 799
rect 415 426 449 799
rect 587 426 621 799
rect 759 426 793 799
rect 931 426 965 799
rect 1103 426 1137 799
rect 0 799 1196 833
<< labels >>
rlabel locali s 1088 273 1122 289 0 A
port 1 nsew signal input
rlabel locali s 997 289 1122 290 0 A
port 1 nsew signal input
rlabel locali s 997 290 1123 323 0 A
port 1 nsew signal input
rlabel locali s 998 323 1123 324 0 A
port 1 nsew signal input
rlabel locali s 1088 324 1122 339 0 A
port 1 nsew signal input
rlabel locali s 157 92 191 358 0 Y
port 2 nsew signal output
rlabel locali s 329 92 363 358 0 Y
port 2 nsew signal output
rlabel locali s 501 92 535 358 0 Y
port 2 nsew signal output
rlabel locali s 673 92 707 358 0 Y
port 2 nsew signal output
rlabel locali s 845 92 879 358 0 Y
port 2 nsew signal output
rlabel locali s 156 358 1051 392 0 Y
port 2 nsew signal output
rlabel locali s 157 392 191 755 0 Y
port 2 nsew signal output
rlabel locali s 329 392 363 755 0 Y
port 2 nsew signal output
rlabel locali s 501 392 535 755 0 Y
port 2 nsew signal output
rlabel locali s 673 392 707 755 0 Y
port 2 nsew signal output
rlabel locali s 845 392 879 755 0 Y
port 2 nsew signal output
rlabel locali s 1017 392 1051 755 0 Y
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
