magic
tech sky130A
magscale 1 2
<< metal1 >>
rect 0 0 1x0 58
<< properties >>
string FIXED_BBOX 0 0 378 708
<< end >>
