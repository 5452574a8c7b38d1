magic
tech sky130A
<< metal1 >>
rect 0 0 ten 20
<< end >>
