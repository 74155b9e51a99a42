source [file join [file dirname [file normalize [info script]]] ring.tcl]
source [file join [file dirname [file normalize [info script]]] orientation.tcl]

# BLOCK NETS
# A net of the flat block is named by the block's own labels on it and by the
# pins of its tiles, each read through its instance's connections in the block
# netlist. Labels deeper down name nothing here. Instance names are compared
# without case, as SPICE reads them.

proc check::instance_nets {netlist} {
    set result [dict create]
    foreach instance [dict get $netlist instances] {
        set model [dict get $instance model]
        if {![dict exists $netlist subckts $model]} {
            error "netlist: [dict get $instance name] is an instance of $model, which is no tile subckt"
        }
        set ports [dict get $netlist subckts $model ports]
        set map [dict create]
        foreach port $ports net [dict get $instance nets] {
            dict set map $port $net
        }
        dict set result [string tolower [dict get $instance name]] [dict create model $model nets $map]
    }
    return $result
}

# Names of every net root of the flat layout that carries one, as a dict root
# -> sorted names
proc check::block_names {layout netlist} {
    set instances [instance_nets $netlist]
    set names [dict create]
    foreach label [dict get $layout labels] {
        set name [dict get $label name]
        if {[regexp {^[^.]+$} $name]} {
            set net $name
        } elseif {[regexp {^([^.]+)\.([^.]+)$} $name -> instance port]} {
            set key [string tolower $instance]
            if {![dict exists $instances $key]} {
                error "layout: pin $name belongs to $instance, which the netlist does not hold"
            }
            if {![dict exists $instances $key nets $port]} {
                error "layout: pin $name is no port of [dict get $instances $key model]"
            }
            set net [dict get $instances $key nets $port]
        } else {
            continue
        }
        foreach root [dict get $label nets] {
            if {![dict exists $names $root] || $net ni [dict get $names $root]} {
                dict lappend names $root $net
            }
        }
    }
    dict for {root list} $names {
        dict set names $root [lsort $list]
    }
    return $names
}

proc check::names_of {names root} {
    return [expr {[dict exists $names $root] ? [dict get $names $root] : {}}]
}

# The placed tile that holds a point, from the block's uses; one exactly
proc check::holder {uses point} {
    lassign $point x y
    set found {}
    foreach use $uses {
        lassign [lindex $use 3] x0 y0 x1 y1
        if {$x > $x0 && $x < $x1 && $y > $y0 && $y < $y1} {
            lappend found [lindex $use 0]
        }
    }
    if {[llength $found] != 1} {
        error "layout: the point ([um $x], [um $y]) um lies in [llength $found] placed tiles, expected one"
    }
    return [lindex $found 0]
}

# RAILS
# Every device of the flat block lies in a closed tap ring on the rail of its
# body, with names read as above: the body of its tile's MOS devices, or the
# rail of a tile of MiM capacitors or resistors (its VSS port). A pfet also
# sits in n-well on that rail. The tiles' own ring checks hold the contacts
# along each ring; this one holds what the block joins the rings to.

proc check::rails {layout netlist uses} {
    variable conductors
    confirm $layout $netlist
    set names [block_names $layout $netlist]
    set instances [instance_nets $netlist]

    # expected rail of each tile instance
    set rails [dict create]
    foreach device [dict get $netlist devices] {
        set path [dict get $device path]
        set instance [string tolower [lindex [split $path /] 0]]
        if {[device_kind [dict get $device model]] in {nfet pfet}} {
            set rail [lindex [dict get $device nodes] 3]
        } elseif {[dict exists $instances $instance nets VSS]} {
            set rail [dict get $instances $instance nets VSS]
        } else {
            error "netlist: no rail for $path, whose tile has no VSS port"
        }
        if {![dict exists $rails $instance]} {
            dict set rails $instance $rail
        } elseif {[dict get $rails $instance] ne $rail} {
            error "netlist: bodies of $instance lie on [dict get $rails $instance] and $rail"
        }
    }

    # tap pieces and what they enclose
    set rects [dict get $layout rects]
    set pieces [dict create]
    foreach tap {ptap ntap} {
        dict for {index root} [regions $rects [dict get $conductors $tap]] {
            dict lappend pieces $root [lrange [lindex $rects $index] 1 4]
        }
    }
    set points [lmap device [dict get $layout devices] {centre [dict get $device box]}]
    set rings [lrepeat [llength $points] {}]
    dict for {root boxes} $pieces {
        set ring_names [names_of $names [dict get $layout nets $root]]
        set index 0
        foreach inside [encloses $boxes $points] {
            if {$inside} {
                lset rings $index [linsert [lindex $rings $index] end $ring_names]
            }
            incr index
        }
    }

    set failures {}
    foreach point $points found $rings device [dict get $layout devices] {
        set instance [holder $uses $point]
        if {![dict exists $rails $instance]} {
            error "layout: $instance holds a device, and its netlist holds none"
        }
        set rail [dict get $rails $instance]
        set where "[dict get $device kind] at ([um [lindex $point 0]], [um [lindex $point 1]]) um in $instance"
        if {[llength $found] == 0} {
            lappend failures "$where lies in no closed tap ring"
        } elseif {[lsearch -exact $found [list $rail]] < 0} {
            lappend failures "$where: its rings are on {[join $found {, }]}, not on $rail"
        }
        if {[dict get $device kind] eq "pfet"} {
            set wells [well_names $layout [dict get $device box] [list names_of $names]]
            if {$wells eq "none"} {
                lappend failures "$where is not covered by n-well"
            } elseif {$wells ne [list $rail]} {
                lappend failures "$where: its n-well is on {$wells}, not on $rail"
            }
        }
    }
    return $failures
}

# QUAD ORIENTATION
# Each quad tile of the block, however it is placed: every split-drain finger
# drains its favoured half, the one toward which a field out of the die
# deflects the carriers, into the block net on the quad's X port and the other
# half into the net on its Y port. A mirrored quad turns every finger and
# passes drc and lvs.

proc check::quad_fingers {layout netlist uses} {
    variable conductors
    confirm $layout $netlist
    set names [block_names $layout $netlist]
    set instances [instance_nets $netlist]
    set leaves [split_leaves $netlist]

    # quads: tiles whose subckt holds split-drain leaves
    set quads [dict create]
    dict for {instance info} $instances {
        set model [dict get $info model]
        set count 0
        foreach child [dict get $netlist subckts $model instances] {
            if {[dict get $child model] in $leaves} {
                incr count
            }
        }
        if {$count > 0} {
            foreach port {X Y} {
                if {![dict exists $info nets $port]} {
                    error "netlist: quad $instance ($model) has no $port port"
                }
            }
            dict set quads $instance [list $count [dict get $info nets X] [dict get $info nets Y]]
        }
    }
    if {[dict size $quads] == 0} {
        error "netlist of [dict get $netlist top] holds no quad"
    }

    set rects [dict get $layout rects]
    set failures {}
    dict for {instance quad} $quads {
        lassign $quad count x_net y_net
        set box ""
        set transform ""
        foreach use $uses {
            if {[string tolower [lindex $use 0]] eq $instance} {
                set box [lindex $use 3]
                set transform [lindex $use 2]
            }
        }
        if {$box eq ""} {
            error "layout places no tile $instance"
        }
        lassign $box bx0 by0 bx1 by1

        # the quad's channels and their carrier
        set channels {}
        foreach channel [dict get $layout channels] {
            lassign [centre [dict get $channel box]] x y
            if {$x > $bx0 && $x < $bx1 && $y > $by0 && $y < $by1} {
                lappend channels $channel
            }
        }
        set kinds [lsort -unique [lmap channel $channels {dict get $channel kind}]]
        if {[llength $kinds] != 1} {
            error "layout: $instance holds channels of {$kinds}, expected one kind"
        }
        set kind [lindex $kinds 0]
        set diffusion [regions $rects [dict get $conductors [dict get {nfet ndiff pfet pdiff} $kind]]]

        # fingers: the channels that share their source piece with one other
        set fingers [lindex [split_fingers $rects $diffusion $channels] 0]
        if {[dict size $fingers] != $count} {
            error "layout: $instance has [dict size $fingers] split-drain fingers, netlist $count"
        }

        dict for {piece pair} $fingers {
            lassign [favoured $pair $kind] pair where problem
            set where "$instance ([orientation_name $transform]): $where"
            if {$problem ne ""} {
                lappend failures "$where: $problem"
                continue
            }
            set drains [lmap half $pair {names_of $names [dict get $layout nets [dict get $half drain]]}]
            if {$drains ne [list [list $x_net] [list $y_net]]} {
                lappend failures "$where: the favoured half drains into {[lindex $drains 0]} and the other into {[lindex $drains 1]}, expected $x_net and $y_net"
            }
        }
    }
    return $failures
}

# METAL3 OVER THE MIM ARRAYS
# No metal3 that the block draws itself may lie over a MiM array, the span of
# a MiM tile's capacitor layers, except inside that tile's own pin squares,
# where a wire lands on the bottom plate. own is the block's own paint, as
# read by own_rects.

namespace eval check {
    variable metal3_types {metal3 via2 via3}
}

proc check::mim_clear {layout netlist uses own} {
    variable metal3_types
    confirm $layout $netlist
    set arrays {}
    foreach use $uses {
        lassign $use instance cell transform box
        lassign $box bx0 by0 bx1 by1
        set boxes {}
        foreach rect [dict get $layout rects] {
            lassign $rect type x0 y0 x1 y1
            if {$type in {mimcap mimcapcontact} && $x0 >= $bx0 && $x1 <= $bx1 && $y0 >= $by0 && $y1 <= $by1} {
                lappend boxes [list $x0 $y0 $x1 $y1]
            }
        }
        if {[llength $boxes] > 0} {
            set pins {}
            foreach label [dict get $layout labels] {
                set parts [split [dict get $label name] .]
                if {[llength $parts] == 2 && [string equal -nocase [lindex $parts 0] $instance]} {
                    lappend pins [dict get $label rect]
                }
            }
            lappend arrays [list $instance [bounds $boxes] $pins]
        }
    }
    if {[llength $arrays] == 0} {
        error "layout of [dict get $netlist top] holds no MiM array"
    }

    set failures {}
    foreach rect $own {
        lassign $rect type x0 y0 x1 y1
        if {$type ni $metal3_types} {
            continue
        }
        foreach array $arrays {
            lassign $array instance region pins
            lassign $region ax0 ay0 ax1 ay1
            set overlap [list [expr {max($x0, $ax0)}] [expr {max($y0, $ay0)}] [expr {min($x1, $ax1)}] [expr {min($y1, $ay1)}]]
            lassign $overlap ox0 oy0 ox1 oy1
            if {$ox0 >= $ox1 || $oy0 >= $oy1} {
                continue
            }
            set inside 0
            foreach pin $pins {
                lassign $pin px0 py0 px1 py1
                if {$ox0 >= $px0 && $oy0 >= $py0 && $ox1 <= $px1 && $oy1 <= $py1} {
                    set inside 1
                }
            }
            if {!$inside} {
                lappend failures "$type at ([um $x0], [um $y0]) to ([um $x1], [um $y1]) um lies over the MiM array of $instance"
            }
        }
    }
    return $failures
}

# The top cell's own paint, in nm: every rect outside its uses, its labels and
# its checkpaint
proc check::own_rects {path} {
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set scale 10
    set section ""
    set rects {}
    foreach line $lines {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> num den]} {
            set scale [expr {10.0 * $num / $den}]
        } elseif {[regexp {^<< (\S+) >>$} $line -> section]} {
        } elseif {[regexp {^use } $line]} {
            set section ""
        } elseif {$section ni {"" checkpaint labels properties} && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
            lappend rects [list $section {*}[to_nm $scale $x0 $y0 $x1 $y1]]
        }
    }
    if {[llength $rects] == 0} {
        error "layout $path: the top cell draws nothing of its own"
    }
    return $rects
}

# MATCHED PAIR
# The block's own wiring on the nets of a matched pair (X and Y of the input
# stage) crosses no device, so that neither couples into the devices of the
# other. Each own rect takes the net of the flat rect of its type that it
# overlaps. The layout script holds the pair's layers and lengths.

namespace eval check {
    variable pair_nets {X Y}
}

proc check::pair_clear {layout netlist own} {
    variable pair_nets
    variable conductors
    confirm $layout $netlist
    set names [block_names $layout $netlist]
    set rects [dict get $layout rects]
    set spatial [spatial_index [lmap rect $rects {lrange $rect 1 4}]]
    set nets [dict get $layout nets]
    set conducting {}
    dict for {group types} $conductors {
        lappend conducting {*}$types
    }

    set wiring [dict create]
    foreach rect $own {
        set type [lindex $rect 0]
        if {$type ni $conducting} {
            continue
        }
        set box [lrange $rect 1 4]
        set found {}
        foreach index [near $spatial $box] {
            if {[lindex $rects $index 0] eq $type && [shares_area $box [lrange [lindex $rects $index] 1 4]]} {
                lappend found {*}[names_of $names [dict get $nets $index]]
            }
        }
        foreach net [lsort -unique $found] {
            if {$net in $pair_nets} {
                dict lappend wiring $net $rect
            }
        }
    }
    foreach net $pair_nets {
        if {![dict exists $wiring $net]} {
            error "layout: the block draws no wiring of its own on $net"
        }
    }

    set failures {}
    dict for {net list} $wiring {
        foreach rect $list {
            lassign $rect type x0 y0 x1 y1
            foreach device [dict get $layout devices] {
                if {[shares_area [list $x0 $y0 $x1 $y1] [dict get $device box]]} {
                    lassign [centre [dict get $device box]] dx dy
                    lappend failures "$type of $net at ([um $x0], [um $y0]) to ([um $x1], [um $y1]) um crosses the [dict get $device kind] at ([um $dx], [um $dy]) um"
                }
            }
        }
    }
    return $failures
}
