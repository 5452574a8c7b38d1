magic
tech sky130A
magscale 1 2
timestamp 0
<< nmoslvt >>
rect 10 0 16 40
rect 30 0 36 40
rect 50 0 56 40
rect 75 0 81 10
rect 95 0 101 40
rect 110 0 116 40
<< ndiff >>
rect 0 0 10 40
rect 16 0 30 40
rect 36 0 50 40
rect 56 0 75 40
rect 81 0 95 40
rect 101 0 110 40
rect 116 0 124 40
<< psubdiff >>
rect -20 -20 154 -10
rect -20 50 154 60
rect -20 -10 -10 50
rect 144 -10 154 50
<< end >>
