package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks run.tcl]
source [file join $root tiles plan.tcl]
source [file join $root tiles draw.tcl]
source [file join $root tiles route.tcl]
set cases [file join $root tests cases route]
set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

# SCRATCH TILES
# The cases read their tiles from a copy in the run folder and take it as
# cue::build, so that a block saved by a case never lands in build/.
set scratch [file join [tcltest::temporaryDirectory] tiles]
file delete -force $scratch
file mkdir [file join $scratch mag]
foreach cell {ring_nfet_unit ring_nfet_half_unit} {
    set built [file join $root build mag $cell.mag]
    if {![file readable $built]} {
        error "route.test: no $built; run make tiles first"
    }
    file copy $built [file join $scratch mag]
}
set cue::build $scratch

# MAGIC STAND-INS
# Outside Magic the drawing commands are recorded rather than run.
proc cue::box_nm {x0 y0 x1 y1} {
    set ::box [list $x0 $y0 $x1 $y1]
}

proc cue::paint_nm {layer x0 y0 x1 y1} {
    lappend ::painted [list $layer $x0 $y0 $x1 $y1]
}

proc cue::getcell {cell orient} {}
proc cue::identify {instance} {}
proc cue::port {args} {}

proc cue::label {name position layer} {
    lappend ::labels [list $name $layer {*}$::box]
}

proc fresh {} {
    cue::clear_routes
    set ::painted {}
    set ::labels {}
}

# left at the origin, right so that its S pin (metal2) is level with left's D pin
proc place_pair {} {
    fresh
    cue::use ring_nfet_unit left 0 0
    cue::use ring_nfet_unit right 10000 4600
}

# via squares as {layer x y} at their centres
proc vias {} {
    set result {}
    foreach rect $::painted {
        lassign $rect layer x0 y0 x1 y1
        if {[string match via* $layer]} {
            lappend result [list $layer [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]]
        }
    }
    return [lsort -dictionary $result]
}

proc stack_paint {x y from to} {
    set ::painted {}
    cue::stack $x $y $from $to
    return [lsort $::painted]
}

# A straight route of the given length along x
proc straight {route layer length} {
    cue::wire $route $layer {0 0} [list $length 0]
}

# MAGIC
# Draws a block from the scratch tiles in Magic, saves it into the scratch
# folder and reads it back flat with the project's own checks.
proc magic_block {cell body} {
    global root scratch magicrc
    set script [file join $scratch $cell.tcl]
    set handle [open $script w]
    puts $handle [list source [file join $root tiles draw.tcl]]
    puts $handle [list source [file join $root tiles route.tcl]]
    puts $handle [list set cue::build $scratch]
    puts $handle [list addpath [file join $scratch mag]]
    puts $handle "if {\[catch {\ncue::begin $cell\n$body\ncue::finish_block\n} message\]} {"
    puts $handle "    puts \"block: \$message\""
    puts $handle "    exit 1"
    puts $handle "}"
    puts $handle "quit -noprompt"
    close $handle
    exec magic -dnull -noconsole -rcfile $magicrc $script < /dev/null 2>@1
    lassign [check::flatten [file join $scratch mag $cell.mag] \
        [list [file join $root leaf] [file join $scratch mag]] [file join $scratch flat $cell]] flat
    return $flat
}

# Tile pins (INSTANCE.PORT) of a flat layout on the net of the named one
proc net_pins {flat name} {
    set nets {}
    foreach label [dict get $flat labels] {
        if {[dict get $label name] eq $name} {
            lappend nets {*}[dict get $label nets]
        }
    }
    set pins {}
    foreach label [dict get $flat labels] {
        set other [dict get $label name]
        if {![regexp {^[^.]+\.[^.]+$} $other]} {
            continue
        }
        foreach net [dict get $label nets] {
            if {$net in $nets} {
                lappend pins $other
            }
        }
    }
    return [lsort -unique $pins]
}

# name, time and size of every built view
proc build_stamps {} {
    set stamps {}
    foreach folder {mag spice lef gds} {
        foreach path [lsort [glob -nocomplain -directory [file join $::root build $folder] *]] {
            lappend stamps [list $folder/[file tail $path] [file mtime $path] [file size $path]]
        }
    }
    return $stamps
}

# SOURCING

test route-plain-tclsh {plan, draw and route source in a tclsh without Magic} -body {
    set script [file join [tcltest::temporaryDirectory] plain.tcl]
    set handle [open $script w]
    foreach file {plan draw route} {
        puts $handle [list source [file join $root tiles $file.tcl]]
    }
    puts $handle {set missing {}}
    puts $handle {foreach name {use pin_rect end_point stack wire elbow strap block_pin route_length route_layers matched} {
        if {[info commands cue::$name] eq ""} {
            lappend missing $name
        }
    }}
    puts $handle {puts "missing {$missing}, magic [llength [info commands ::magic::*]]"}
    close $handle
    set output [exec [info nameofexecutable] $script 2>@1]
    file delete $script
    set output
} -result {missing {}, magic 0}

# PIN RECTANGLES

test tile-ports {ring_nfet_half_unit is 6260 x 7620 nm with D on metal2 at (2840 6060 3140 6360)} -body {
    list [cue::tile_bbox ring_nfet_half_unit] [dict get [cue::tile_ports ring_nfet_half_unit] D]
} -result {{0 0 6260 7620} {metal2 2840 6060 3140 6360}}

test pin-rect-orient {D of the tile at (1000, 2000) under R0, MY, MX and R180, by hand from its size and pin} -setup fresh -body {
    set result {}
    foreach orient {R0 MY MX R180} {
        cue::use ring_nfet_half_unit [string tolower $orient] 1000 2000 $orient
        lappend result $orient [cue::pin_rect [string tolower $orient].D]
    }
    set result
} -result {R0 {metal2 3840 8060 4140 8360} MY {metal2 4120 8060 4420 8360} MX {metal2 3840 3260 4140 3560} R180 {metal2 4120 3260 4420 3560}}

test end-point {a pin gives its layer and centre, a point its own layer or none} -setup place_pair -body {
    list [cue::end_point left.D] [cue::end_point right.S] [cue::end_point {100 200}] [cue::end_point {100 200 metal3}]
} -result {{metal2 4370 6210} {metal2 14370 6210} {{} 100 200} {metal3 100 200}}

test pin-rect-in-magic {every pin of the tile as Magic places it under R0, MY, MX and R180 is where pin_rect puts it} -setup fresh -body {
    set placements {r0 0 R0 my 10000 MY mx 20000 MX r180 30000 R180}
    set body {}
    foreach {instance x orient} $placements {
        append body [list cue::use ring_nfet_half_unit $instance $x 2000 $orient] \n
        cue::use ring_nfet_half_unit $instance $x 2000 $orient
    }
    set flat [magic_block route_turns $body]
    set compared 0
    set wrong {}
    foreach {instance x orient} $placements {
        foreach port {D G S VSS} {
            set drawn {}
            foreach label [dict get $flat labels] {
                if {[dict get $label name] eq "$instance.$port"} {
                    set drawn [list [dict get $label type] {*}[dict get $label rect]]
                }
            }
            set expected [cue::pin_rect $instance.$port]
            if {$drawn ne $expected} {
                lappend wrong "$instance.$port: Magic {$drawn}, pin_rect {$expected}"
            }
            incr compared
        }
    }
    list $compared $wrong
} -result {16 {}}

# WIRES

test wire-pins {a metal2 wire between two level metal2 pins runs centre to centre with no via} -setup place_pair -body {
    cue::wire LINK metal2 left.D right.S
    list $::painted [cue::route_length LINK] [cue::route_layers LINK]
} -result {{{metal2 4220 6060 14520 6360}} 10000 metal2}

test wire-lands {a metal3 wire on two metal2 pins lands on each through via2} -setup place_pair -body {
    cue::wire LINK metal3 left.D right.S
    vias
} -result {{via2 4370 6210} {via2 14370 6210}}

test wire-in-magic {in Magic a wire from left.D to right.S joins both pins on one net, and build/ is left alone} -body {
    set before [build_stamps]
    set flat [magic_block route_pair {
        cue::clear_routes
        cue::use ring_nfet_unit left 0 0
        cue::use ring_nfet_unit right 10000 4600
        cue::wire LINK metal2 left.D right.S
    }]
    list [net_pins $flat left.D] [expr {[build_stamps] eq $before}]
} -result {{left.D right.S} 1}

test elbow-length {an elbow from left.G to right.D is as long as its legs, 12760 + 6900 nm, either way round} -setup place_pair -body {
    cue::elbow ACROSS left.G right.D metal3 metal4
    cue::elbow UP left.G right.D metal3 metal4 v
    list [cue::route_length ACROSS] [cue::route_length UP] [cue::route_layers ACROSS]
} -result {19660 19660 {metal3 metal4}}

test elbow-vias {an elbow has via3 at its corner and lands on its metal2 pins through via stacks} -setup place_pair -body {
    cue::elbow ACROSS left.G right.D metal3 metal4
    vias
} -result {{via2 1610 3910} {via2 14370 10810} {via3 14370 3910} {via3 14370 10810}}

test strap-width {a strap is painted at its own width} -setup fresh -body {
    cue::strap RAIL metal1 {0 500} {4000 500} 800
    list $::painted [cue::route_length RAIL]
} -result {{{metal1 -400 100 4400 900}} 4000}

test block-pin {a block pin on a tile pin is a labelled square on its centre, and off its grid is refused} -setup place_pair -body {
    cue::block_pin OUT metal2 left.D
    catch {cue::block_pin IN metal3 left.D} message
    list $::painted $::labels $message
} -result {{{metal2 4220 6060 4520 6360}} {{OUT metal2 4220 6060 4520 6360}} {cue: pin IN at (4370, 6210) is off the metal3 grid}}

# VIA STACKS

test stack-one-to-three {a stack from metal1 to metal3 paints via1 and via2 with their pads and nothing above} -setup fresh -body {
    stack_paint 1000 2000 metal1 metal3
} -result {{metal1 840 1840 1160 2160} {metal2 810 1810 1190 2190} {metal2 840 1840 1160 2160} {metal3 810 1810 1190 2190} {via1 870 1870 1130 2130} {via2 860 1860 1140 2140}}

test stack-three-to-one {a stack from metal3 down to metal1 paints exactly what the upward one does} -setup fresh -body {
    expr {[stack_paint 1000 2000 metal3 metal1] eq [stack_paint 1000 2000 metal1 metal3]}
} -result 1

test stack-same-layer {a stack from a layer to itself is refused and paints nothing} -setup fresh -body {
    list [catch {cue::stack 1000 2000 metal2 metal2} message] $message $::painted
} -result {1 {cue::stack: metal2 to metal2 joins nothing} {}}

# REFUSED INPUT

test pin-unknown {an unknown pin is refused with the tile's pins named} -setup place_pair -body {
    cue::pin_rect left.Q
} -returnCodes error -result {cue: left (ring_nfet_unit) has no pin Q; it has D, G, S, VSS}

test instance-unknown {a pin of an instance that was never placed is refused} -setup place_pair -body {
    cue::wire LINK metal2 middle.D right.S
} -returnCodes error -result {cue: no placed instance middle}

test wire-no-axis {a wire between pins that share no axis is refused before anything is painted} -setup place_pair -body {
    list [catch {cue::wire LINK metal2 left.D left.G} message] $message $::painted [dict exists $cue::routes LINK]
} -result {1 {cue::wire: no straight wire joins left.D (4370, 6210) and left.G (1610, 3910); use cue::elbow} {} 0}

test elbow-shared-axis {an elbow between pins that share an axis is refused before anything is painted} -setup place_pair -body {
    list [catch {cue::elbow LINK left.D left.S metal3 metal4} message] $message $::painted [dict exists $cue::routes LINK]
} -result {1 {cue::elbow: left.D (4370, 6210) and left.S (4370, 1610) share an axis, so no L joins them; use cue::wire} {} 0}

test strap-no-width {a strap with an empty width, or none at all, is refused} -setup fresh -body {
    catch {cue::strap RAIL metal1 {0 500} {4000 500} ""} empty
    catch {cue::strap RAIL metal1 {0 500} {4000 500}} missing
    list $empty $missing $::painted
} -result {{cue::strap: a strap needs its width} {wrong # args: should be "cue::strap route layer from to width"} {}}

test wire-narrow {a metal3 wire of 290 nm, under the layer's 300 nm, is refused} -setup fresh -body {
    list [catch {cue::wire LINK metal3 {0 0} {5000 0} 290} message] $message $::painted
} -result {1 {cue: a metal3 wire of width '290' nm; 300 nm or more, in steps of 10 nm} {}}

test use-twice {an instance placed a second time is refused and keeps its first place} -setup place_pair -body {
    list [catch {cue::use ring_nfet_unit left 20000 0} message] $message [cue::placed left]
} -result {1 {cue::use: instance left is placed twice} {ring_nfet_unit 0 0 R0 7620 7620}}

test use-unbuilt {a tile with no .mag in the build is refused and not placed} -setup fresh -body {
    list [catch {cue::use ring_nokit_unit ghost 0 0} message] $message [dict exists $cue::uses ghost]
} -match glob -result {1 {cue: no built tile ring_nokit_unit (*/tiles/mag/ring_nokit_unit.mag); run make tiles first} 0}

test use-truncated {a tile whose .mag has no end line is refused} -setup fresh -body {
    set saved $cue::build
    set cue::build [file join $cases truncated]
    try { cue::use ring_nfet_unit cut 0 0 } finally { set cue::build $saved }
} -returnCodes error -result {cue: tile ring_nfet_unit is not a complete .mag file}

test use-turned {a tile turned by 90 degrees is refused, since pins have no transform for it} -setup fresh -body {
    list [catch {cue::use ring_nfet_unit turned 0 0 R90} message] $message [dict exists $cue::uses turned]
} -result {1 {cue: no port transform for orientation R90} 0}

test end-garbled {four numbers, a fraction, a via as layer and a pin path of three words are refused} -setup place_pair -body {
    set result {}
    foreach end {{1 2 3 4} {1.5 2} {1 2 via1} left.D.x} {
        catch {cue::wire LINK metal2 $end {5000 2}} message
        lappend result $message
    }
    lappend result [llength $::painted]
    join $result \n
} -result {cue: '1 2 3 4' is neither INSTANCE.PORT nor a point {x y ?layer?} in nm
cue: '1.5 2' is neither INSTANCE.PORT nor a point {x y ?layer?} in nm
cue: via1 is not a routing layer (metal1, metal2, metal3, metal4)
cue: 'left.D.x' is not INSTANCE.PORT
0}

# MATCHED PAIRS

test matched-inside {lengths 4.9 % apart pass a 5 % limit with the longer route first or second} -setup fresh -body {
    straight LONG metal3 10490
    straight SHORT metal3 10000
    set result {}
    foreach pair {{LONG SHORT} {SHORT LONG}} {
        lassign [cue::matched {*}$pair 0.05] first second mismatch
        lappend result [list $first $second [format %.4f $mismatch]]
    }
    set result
} -result {{10490 10000 0.0490} {10000 10490 0.0490}}

test matched-at-limit {lengths exactly 5 % apart are within a 5 % limit} -setup fresh -body {
    straight LONG metal3 10500
    straight SHORT metal3 10000
    lrange [cue::matched LONG SHORT 0.05] 0 1
} -result {10500 10000}

test matched-past {lengths 5.1 % apart fail a 5 % limit with the longer route first or second} -setup fresh -body {
    straight LONG metal3 10510
    straight SHORT metal3 10000
    set result {}
    foreach pair {{LONG SHORT} {SHORT LONG}} {
        lappend result [catch {cue::matched {*}$pair 0.05} message] $message
    }
    set result
} -result {1 {cue::matched: LONG is 10.510 um and SHORT 10.000 um, 5.1 % apart, limit 5.0 %} 1 {cue::matched: SHORT is 10.000 um and LONG 10.510 um, 5.1 % apart, limit 5.0 %}}

test matched-layers {routes of equal length on metal3 and metal4 are not a matched pair} -setup fresh -body {
    straight LOW metal3 10000
    straight HIGH metal4 10000
    cue::matched LOW HIGH 0.05
} -returnCodes error -result {cue::matched: LOW runs on {metal3} and HIGH on {metal4}}

# LENGTHS

test length-unknown {the length and layers of a route never drawn are refused} -setup fresh -body {
    straight KNOWN metal3 1000
    list [catch {cue::route_length NOWHERE} length] $length [catch {cue::route_layers NOWHERE} layers] $layers
} -result {1 {cue: no route NOWHERE} 1 {cue: no route NOWHERE}}

file delete -force $scratch
cleanupTests
