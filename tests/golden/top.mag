magic
tech sky130A
magscale 1 2
timestamp 0
<< poly >>
rect 20 20 50 180
<< metal1 >>
rect 180 180 250 189
rect 180 189 189 241
rect 241 189 250 241
rect 180 241 250 250
<< via1 >>
rect 189 189 241 241
<< metal2 >>
rect 180 180 250 189
rect 180 189 189 241
rect 241 189 250 241
rect 180 241 250 250
use leaf  leaf_0
timestamp 0
transform 1 0 92 0 1 0
box -10 0 92 816
use leaf  leaf_1
timestamp 0
transform 1 0 92 0 -1 1632
box -10 0 92 816
<< properties >>
<< end >>
