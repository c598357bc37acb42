magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 314 582
<< locali >>
rect 0 -17 276 17
rect 0 527 276 561
<< metal1 >>
rect 0 -48 276 48
rect 0 496 two hundred
<< properties >>
string FIXED_BBOX 0 0 276 544
<< end >>
