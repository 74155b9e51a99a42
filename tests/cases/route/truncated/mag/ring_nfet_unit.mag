magic
tech sky130A
timestamp 1798081471
<< checkpaint >>
rect -630 -630 1392 1392
<< metal1 >>
rect 421 634 453 637
rect 421 608 424 634
rect 450 608 453 634
rect 421 605 453 608
rect 145 404 177 407
rect 145 378 148 404
