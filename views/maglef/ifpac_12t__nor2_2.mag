magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 276 66 342 85
rect 276 85 343 100
rect 277 100 343 119
rect 122 174 156 347
rect 305 174 339 347
rect 373 221 439 255
rect 405 255 439 331
rect 376 331 439 347
rect 106 347 340 381
rect 376 347 440 381
rect 140 381 174 424
rect 376 381 410 397
rect 122 424 174 431
rect 104 431 174 465
rect 122 465 156 583
<< metal1 >>
rect 0 -48 460 48
rect 0 768 460 864
<< nwell >>
rect 0 380 460 816
<< pwell >>
rect 42 0 50 8
<< obsli1 >>
rect 0 -17 460 17
rect 36 17 70 313
rect 208 17 242 313
rect 388 17 422 128
rect 36 424 70 699
rect 208 424 242 699
rect 305 424 339 799
rect 36 699 252 733
rect 0 799 460 833
<< labels >>
rlabel locali s 276 66 342 85 0 A
port 1 nsew signal input
rlabel locali s 276 85 343 100 0 A
port 1 nsew signal input
rlabel locali s 277 100 343 119 0 A
port 1 nsew signal input
rlabel locali s 373 221 439 255 0 B
port 2 nsew signal input
rlabel locali s 405 255 439 331 0 B
port 2 nsew signal input
rlabel locali s 376 331 439 347 0 B
port 2 nsew signal input
rlabel locali s 376 347 440 381 0 B
port 2 nsew signal input
rlabel locali s 376 381 410 397 0 B
port 2 nsew signal input
rlabel locali s 122 174 156 347 0 Y
port 3 nsew signal output
rlabel locali s 305 174 339 347 0 Y
port 3 nsew signal output
rlabel locali s 106 347 340 381 0 Y
port 3 nsew signal output
rlabel locali s 140 381 174 424 0 Y
port 3 nsew signal output
rlabel locali s 122 424 174 431 0 Y
port 3 nsew signal output
rlabel locali s 104 431 174 465 0 Y
port 3 nsew signal output
rlabel locali s 122 465 156 583 0 Y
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
