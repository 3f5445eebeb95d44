magic
tech sky130A
magscale 1 2
<< metal1 >>
rect 0 0 100 58
something 1 2
<< properties >>
string FIXED_BBOX 0 0 378 708
<< end >>
