magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 311 70 345 289
rect 483 70 517 289
rect 162 289 247 323
rect 311 289 517 323
rect 465 323 499 459
rect 103 687 137 697
rect 103 697 169 731
rect 103 731 137 753
<< metal1 >>
rect 0 -48 552 48
rect 0 768 552 864
<< nwell >>
rect 0 380 552 816
<< pwell >>
rect 42 0 50 8
<< obsli1 >>
rect 0 -17 552 17
rect 214 17 248 255
rect 397 17 431 255
rect 35 87 69 357
rect 35 357 356 391
rect 121 391 155 572
rect 311 425 345 763
rect 35 434 69 799
rect 214 434 248 799
rect 397 434 431 799
rect 0 799 552 833
<< obsm1 >>
rect 299 419 511 465
<< labels >>
rlabel locali s 103 687 137 697 0 A
port 1 nsew signal input
rlabel locali s 103 697 169 731 0 A
port 1 nsew signal input
rlabel locali s 103 731 137 753 0 A
port 1 nsew signal input
rlabel locali s 162 289 247 323 0 B
port 2 nsew signal input
rlabel locali s 311 70 345 289 0 X
port 3 nsew signal output
rlabel locali s 483 70 517 289 0 X
port 3 nsew signal output
rlabel locali s 311 289 517 323 0 X
port 3 nsew signal output
rlabel locali s 465 323 499 459 0 X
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
