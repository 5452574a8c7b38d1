magic
tech sky130A
timestamp 1797816795
<< checkpaint >>
rect -659 -659 686 686
<< psubdiff >>
rect -29 50 56 56
rect -29 33 -12 50
rect 5 33 22 50
rect 39 33 56 50
rect -29 27 56 33
rect -29 0 0 27
rect 27 0 56 27
rect -29 -6 56 0
rect -29 -23 -12 -6
rect 5 -23 22 -6
rect 39 -23 56 -6
rect -29 -29 56 -23
<< psubdiffcont >>
rect -12 33 5 50
rect 22 33 39 50
rect -12 -23 5 -6
rect 22 -23 39 -6
<< locali >>
rect -29 50 56 56
rect -29 33 -13 50
rect 5 33 22 50
rect 40 33 56 50
rect -29 27 56 33
rect -29 0 0 27
rect 27 0 56 27
rect -29 -6 56 0
rect -29 -23 -13 -6
rect 5 -23 22 -6
rect 40 -23 56 -6
rect -29 -29 56 -23
<< viali >>
rect -13 33 -12 50
rect -12 33 4 50
rect 23 33 39 50
rect 39 33 40 50
rect -13 -23 -12 -6
rect -12 -23 4 -6
rect 23 -23 39 -6
rect 39 -23 40 -6
<< metal1 >>
rect -26 50 53 53
rect -26 33 -13 50
rect 4 33 23 50
rect 40 33 53 50
rect -26 30 53 33
rect -26 -3 -3 30
rect 30 -3 53 30
rect -26 -6 53 -3
rect -26 -23 -13 -6
rect 4 -23 23 -6
rect 40 -23 53 -6
rect -26 -26 53 -23
<< labels >>
rlabel metal1 -26 -26 -3 -3 0 B
port 1 nsew
<< end >>
