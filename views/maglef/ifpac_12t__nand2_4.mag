magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 121 51 155 751
rect 50 343 84 357
rect 18 357 84 391
rect 363 357 431 391
rect 50 391 84 409
<< metal1 >>
rect 0 -48 460 48
rect 0 768 460 864
<< nwell >>
rect 0 380 460 816
<< pwell >>
rect 42 0 50 8
<< obsli1 >>
rect 0 -17 460 17
rect 293 17 327 309
rect 35 51 69 309
rect 207 51 241 309
rect 379 51 413 309
rect 35 443 69 799
rect 207 443 241 799
rect 293 443 327 751
rect 379 443 413 799
rect 0 799 460 833
<< obsm1 >>
rect 23 215 425 261
rect 109 623 339 669
<< labels >>
rlabel locali s 50 343 84 357 0 A
port 1 nsew signal input
rlabel locali s 18 357 84 391 0 A
port 1 nsew signal input
rlabel locali s 50 391 84 409 0 A
port 1 nsew signal input
rlabel locali s 363 357 431 391 0 B
port 2 nsew signal input
rlabel locali s 121 51 155 751 0 Y
port 3 nsew signal output
rlabel metal1 s 0 768 460 864 0 VPWR
port 4 nsew power bidirectional abutment
rlabel metal1 s 0 -48 460 48 0 VGND
port 5 nsew ground bidirectional abutment
rlabel nwell s 0 380 460 816 0 VPB
port 6 nsew power bidirectional
rlabel pwell s 42 0 50 8 0 VNB
port 7 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 460 816
string LEFclass CORE
string LEFsite ifpac_12t
string LEFsymmetry X Y
string LEFview TRUE
<< end >>
