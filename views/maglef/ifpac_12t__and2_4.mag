magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 310 56 344 275
rect 482 56 516 275
rect 197 275 535 309
rect 378 309 412 425
rect 54 411 88 425
rect 23 425 89 459
rect 197 425 535 459
rect 23 459 88 461
rect 310 459 344 733
rect 482 459 516 733
rect 54 461 88 477
rect 114 697 180 730
rect 107 730 181 764
<< metal1 >>
rect 0 -48 552 48
rect 0 768 552 864
<< nwell >>
rect 0 380 552 816
<< pwell >>
rect 42 0 50 8
<< obsli1 >>
rect 0 -17 552 17
rect 215 17 249 241
rect 396 17 430 241
rect 37 73 71 343
rect 37 343 337 377
rect 123 377 157 649
rect 37 511 71 799
rect 215 511 249 799
rect 396 511 430 799
rect 0 799 552 833
<< labels >>
rlabel locali s 54 411 88 425 0 A
port 1 nsew signal input
rlabel locali s 23 425 89 459 0 A
port 1 nsew signal input
rlabel locali s 23 459 88 461 0 A
port 1 nsew signal input
rlabel locali s 54 461 88 477 0 A
port 1 nsew signal input
rlabel locali s 114 697 180 730 0 B
port 2 nsew signal input
rlabel locali s 107 730 181 764 0 B
port 2 nsew signal input
rlabel locali s 310 56 344 275 0 X
port 3 nsew signal output
rlabel locali s 482 56 516 275 0 X
port 3 nsew signal output
rlabel locali s 197 275 535 309 0 X
port 3 nsew signal output
rlabel locali s 378 309 412 425 0 X
port 3 nsew signal output
rlabel locali s 197 425 535 459 0 X
port 3 nsew signal output
rlabel locali s 310 459 344 733 0 X
port 3 nsew signal output
rlabel locali s 482 459 516 733 0 X
port 3 nsew signal output
rlabel metal1 s 0 768 552 864 0 VPWR
port 4 nsew power bidirectional abutment
rlabel metal1 s 0 -48 552 48 0 VGND
port 5 nsew ground bidirectional abutment
rlabel nwell s 0 380 552 816 0 VPB
port 6 nsew power bidirectional
rlabel pwell s 42 0 50 8 0 VNB
port 7 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 552 816
string LEFclass CORE
string LEFsite ifpac_12t
string LEFsymmetry X Y
string LEFview TRUE
<< end >>
