magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 121 51 155 289
rect 29 289 241 323
rect 35 323 69 651
rect 207 323 241 651
rect 403 339 437 357
rect 403 357 523 391
rect 403 391 437 405
rect 29 697 97 731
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
rect 380 17 414 233
rect 552 17 586 233
rect 293 51 327 255
rect 466 51 500 255
rect 121 439 155 663
rect 293 439 327 663
rect 380 439 414 799
rect 466 439 500 663
rect 549 697 583 799
rect 0 799 644 833
<< obsm1 >>
rect 108 215 512 261
rect 359 351 449 397
rect 109 623 512 669
<< labels >>
rlabel locali s 29 697 97 731 0 A
port 1 nsew signal input
rlabel locali s 403 339 437 357 0 B
port 2 nsew signal input
rlabel locali s 403 357 523 391 0 B
port 2 nsew signal input
rlabel locali s 403 391 437 405 0 B
port 2 nsew signal input
rlabel locali s 121 51 155 289 0 Y
port 3 nsew signal output
rlabel locali s 29 289 241 323 0 Y
port 3 nsew signal output
rlabel locali s 35 323 69 651 0 Y
port 3 nsew signal output
rlabel locali s 207 323 241 651 0 Y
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
