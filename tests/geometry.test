source [file join [file dirname [file normalize [info script]]] copies.tcl]

# GEOMETRY

test geometry-touching {rects connect on a shared edge or area, not on a corner alone} -body {
    list [check::touching {0 0 10 10} {10 5 20 15}] [check::touching {0 0 10 10} {5 10 8 20}] \
        [check::touching {0 0 10 10} {5 5 20 20}] [check::touching {0 0 10 10} {10 10 20 20}] \
        [check::touching {0 0 10 10} {11 0 20 10}]
} -result {1 1 1 0 0}


test geometry-closed {a closed square ring encloses its centre, not a point outside} -body {
    check::encloses $square {{50 50} {150 50} {5 50} {50 95}}
} -result {1 0 0 0}

test geometry-gap-one {a gap of one unit opens the ring, on the left side and on the right side} -body {
    set left [lreplace $square 2 2 {0 10 10 49} {0 50 10 90}]
    set right [lreplace $square 3 3 {90 10 100 49} {90 50 100 90}]
    concat [check::encloses $left {{50 50}}] [check::encloses $right {{50 50}}]
} -result {0 0}

test geometry-corner-only {sides that meet at a corner alone leave the ring open} -body {
    check::encloses {{0 0 100 10} {0 90 100 100} {0 10 10 90} {100 10 110 90}} {{50 50}}
} -result 0

test geometry-overlap {sides that overlap by one unit close the ring} -body {
    check::encloses {{0 0 100 10} {0 90 100 100} {0 9 10 91} {90 10 100 90}} {{50 50}}
} -result 1

test geometry-deflection {with the drain up the field pushes electrons left; every direction turns by +90 degrees} -body {
    list [check::deflection bottom] [check::deflection top] [check::deflection left] [check::deflection right]
} -result {{-1 0} {1 0} {0 1} {0 -1}}

test geometry-garbled {a flat layout with a line it cannot read is refused} -body {
    check::parse_mag "magic\ntech sky130A\n<< metal1 >>\nrect 0 0 10\n<< end >>"
} -returnCodes error -match glob -result {*cannot read 'rect 0 0 10'*}

test geometry-truncated {a flat layout without its end line is refused} -body {
    check::parse_mag "magic\ntech sky130A\n<< metal1 >>\nrect 0 0 10 10"
} -returnCodes error -match glob -result {*not a complete .mag file*}

test geometry-unknown-layer {a layer without a connectivity rule is refused} -body {
    check::connect [check::parse_mag "magic\ntech sky130A\n<< mvnmos >>\nrect 0 0 10 10\n<< end >>"]
} -returnCodes error -match glob -result {*no connectivity rule for layer mvnmos*}

test geometry-scale {rects of a magscale 1 2 file are read in nm} -body {
    dict get [check::parse_mag "magic\ntech sky130A\nmagscale 1 2\n<< metal1 >>\nrect 0 0 1 3\n<< end >>"] rects
} -result {{metal1 0 0 5 15}}

# NETLIST

test netlist-no-ends {a .subckt without .ends is refused} -body {
    check::parse_netlist ".subckt cell A\nX1 A A A A sky130_fd_pr__nfet_01v8 w=1 l=1\n"
} -returnCodes error -match glob -result {*has no .ends*}

test netlist-two-tops {two subckts that nothing instantiates are refused} -body {
    check::parse_netlist ".subckt one A\n.ends\n.subckt two B\n.ends\n"
} -returnCodes error -match glob -result {*2 top subckts*}

test netlist-unknown-model {an instance of neither a subckt nor a kit device is refused} -body {
    check::parse_netlist ".subckt cell A\nX1 A A A A nokit_nfet w=1 l=1\n.ends\n"
} -returnCodes error -match glob -result {*neither a subckt here nor a kit device*}

test netlist-port-count {an instance with too few nets for its subckt is refused} -body {
    check::parse_netlist ".subckt cell A\nX1 A leaf\n.ends\n.subckt leaf P Q\n.ends\n"
} -returnCodes error -match glob -result {*1 nets for the 2 ports of leaf*}

cleanupTests
