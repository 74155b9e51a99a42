magic
tech sky130A
magscale 1 2
timestamp 0
<< nmos >>
rect 180 120 580 920
rect 634 120 1034 920
<< ndiff >>
rect 580 0 634 100
<< poly >>
rect 0 537 180 920
rect 0 503 47 537
rect 81 503 180 537
rect 0 120 180 503
rect 580 120 634 920
rect 1034 120 1060 920
<< polycont >>
rect 47 503 81 537
<< locali >>
rect 31 537 97 554
