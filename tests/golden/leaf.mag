magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 0 0 34 40
rect 0 74 34 102
<< viali >>
rect 0 40 34 74
<< metal1 >>
rect -10 40 0 68
rect 34 40 80 68
<< labels >>
flabel locali s 0 0 34 34 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
<< properties >>
string FIXED_BBOX 0 0 92 816
<< end >>
