magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 121 146 155 153
rect 103 153 205 187
rect 120 187 155 287
rect 120 287 154 412
rect 192 288 258 321
rect 188 321 259 355
rect 192 355 226 371
rect 120 412 155 413
rect 120 413 171 447
rect 121 447 155 633
<< metal1 >>
rect 0 -48 276 48
rect 0 768 276 864
<< nwell >>
rect 0 380 276 816
<< pwell >>
rect 42 0 50 8
<< obsli1 >>
rect 0 -17 276 17
rect 35 17 69 287
rect 204 17 238 100
rect 35 412 69 799
rect 207 412 241 799
rect 0 799 276 833
<< labels >>
rlabel locali s 192 288 258 321 0 A
port 1 nsew signal input
rlabel locali s 188 321 259 355 0 A
port 1 nsew signal input
rlabel locali s 192 355 226 371 0 A
port 1 nsew signal input
rlabel locali s 121 146 155 153 0 Y
port 2 nsew signal output
rlabel locali s 103 153 205 187 0 Y
port 2 nsew signal output
rlabel locali s 120 187 155 287 0 Y
port 2 nsew signal output
rlabel locali s 120 287 154 412 0 Y
port 2 nsew signal output
rlabel locali s 120 412 155 413 0 Y
port 2 nsew signal output
rlabel locali s 120 413 171 447 0 Y
port 2 nsew signal output
rlabel locali s 121 447 155 633 0 Y
port 2 nsew signal output
rlabel metal1 s 0 768 276 864 0 VPWR
port 3 nsew power bidirectional abutment
rlabel metal1 s 0 -48 276 48 0 VGND
port 4 nsew ground bidirectional abutment
rlabel nwell s 0 380 276 816 0 VPB
port 5 nsew power bidirectional
rlabel pwell s 42 0 50 8 0 VNB
port 6 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 276 816
string LEFclass CORE
string LEFsite ifpac_12t
string LEFsymmetry X Y
string LEFview TRUE
<< end >>
