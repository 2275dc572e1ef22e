magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 118 178 152 357
rect 290 178 324 357
rect 96 357 324 391
rect 358 357 443 391
rect 102 391 254 393
rect 370 391 442 392
rect 204 393 238 592
rect 18 493 84 527
rect 29 527 63 694
rect 17 694 336 728
<< metal1 >>
rect 0 -48 460 48
rect 0 768 460 864
<< nwell >>
rect 0 380 460 816
<< pwell >>
rect 42 0 50 8
<< obsli1 >>
rect 0 -17 460 17
rect 204 17 238 316
rect 389 17 423 316
rect 288 426 325 460
rect 118 434 152 626
rect 389 434 423 799
rect 290 460 325 626
rect 117 626 353 660
rect 0 799 460 833
<< labels >>
rlabel locali s 18 493 84 527 0 A
port 1 nsew signal input
rlabel locali s 29 527 63 694 0 A
port 1 nsew signal input
rlabel locali s 17 694 336 728 0 A
port 1 nsew signal input
rlabel locali s 358 357 443 391 0 B
port 2 nsew signal input
rlabel locali s 370 391 442 392 0 B
port 2 nsew signal input
rlabel locali s 118 178 152 357 0 Y
port 3 nsew signal output
rlabel locali s 290 178 324 357 0 Y
port 3 nsew signal output
rlabel locali s 96 357 324 391 0 Y
port 3 nsew signal output
rlabel locali s 102 391 254 393 0 Y
port 3 nsew signal output
rlabel locali s 204 393 238 592 0 Y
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
