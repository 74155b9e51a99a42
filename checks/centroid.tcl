source [file join [file dirname [file normalize [info script]]] catalogue.tcl]

namespace eval check {
    variable centroid_limit_nm 5     ;# one manufacturing step
}

# CENTROID CHECK
# The netlist's instance names give the groups: X<GROUP><n> belongs to the
# matched device GROUP (one uppercase letter) and XDUMMY<n> is a dummy. Each
# layout device is given the group of the netlist devices with the same kind and
# terminal nets, and every two groups' area-weighted centroids must coincide
# within the limit in x and in y. A tile with one group is held against its
# dummies. Returns the failures; an empty list is a pass.

proc check::centroid {layout netlist} {
    variable centroid_limit_nm
    confirm $layout $netlist
    lassign [match_groups $layout $netlist] failures sums
    if {[llength $failures] > 0} {
        return $failures
    }

    # pairs to compare
    set groups [lsort [lsearch -all -inline -not -exact [dict keys $sums] DUMMY]]
    if {[llength $groups] == 0} {
        error "netlist of [dict get $netlist top] has dummies only"
    }
    set pairs {}
    if {[llength $groups] == 1} {
        if {![dict exists $sums DUMMY]} {
            error "group [lindex $groups 0] is the only group and there are no dummies to hold its centroid against"
        }
        lappend pairs [list [lindex $groups 0] DUMMY]
    }
    foreach first $groups {
        foreach second $groups {
            if {[string compare $first $second] < 0} {
                lappend pairs [list $first $second]
            }
        }
    }

    # cross-multiplied moments keep the comparison exact and the same in either order
    foreach pair $pairs {
        lassign $pair first second
        lassign [dict get $sums $first] count_1 area_1 moment_x1 moment_y1
        lassign [dict get $sums $second] count_2 area_2 moment_x2 moment_y2
        set scale [expr {2 * $area_1 * $area_2}]
        set dx [expr {abs($moment_x1 * $area_2 - $moment_x2 * $area_1)}]
        set dy [expr {abs($moment_y1 * $area_2 - $moment_y2 * $area_1)}]
        set limit [expr {$centroid_limit_nm * $scale}]
        if {$dx > $limit || $dy > $limit} {
            lappend failures [format "centroids of %s and %s are %.3f um apart in x and %.3f um in y, limit %s um" \
                [group_name $first] [group_name $second] \
                [expr {double($dx) / $scale / 1000}] [expr {double($dy) / $scale / 1000}] [um $centroid_limit_nm]]
        }
    }
    return $failures
}

proc check::group_name {group} {
    return [expr {$group eq "DUMMY" ? "the dummies" : $group}]
}

# Centroid of each group in nm, as a dict GROUP -> {x y}
proc check::centroids {layout netlist} {
    lassign [match_groups $layout $netlist] failures sums
    if {[llength $failures] > 0} {
        error [join $failures \n]
    }
    set result [dict create]
    dict for {group sum} $sums {
        lassign $sum count area moment_x moment_y
        dict set result $group [list [expr {$moment_x / (2.0 * $area)}] [expr {$moment_y / (2.0 * $area)}]]
    }
    return $result
}

# GROUPS
# Returns {failures sums placed}: a failure for every layout device that
# matches no group or more than one, for each group {count area moment_x
# moment_y}, and each matched layout device with its group, as {device group}.
# The device counts of every group must agree with the netlist.

proc check::match_groups {layout netlist} {
    lassign [netlist_groups $netlist] signatures expected
    set context [terminal_context $layout]

    set failures {}
    set sums [dict create]
    set placed {}
    foreach {device where failed signature} [signed_devices $layout $context] {
        if {$failed} {
            lappend failures "$where: $signature"
            continue
        }
        if {![dict exists $signatures $signature]} {
            lappend failures "$where on [describe $signature] matches no netlist device"
            continue
        }
        set groups [dict get $signatures $signature]
        if {[llength $groups] > 1} {
            lappend failures "$where on [describe $signature] matches groups {$groups}"
            continue
        }
        set group [lindex $groups 0]
        lappend placed [list $device $group]
        if {![dict exists $sums $group]} {
            dict set sums $group {0 0 0 0}
        }
        lassign [dict get $sums $group] count area moment_x moment_y
        dict set sums $group [list [incr count] [expr {$area + [dict get $device area]}] \
            [expr {$moment_x + [dict get $device moment_x]}] [expr {$moment_y + [dict get $device moment_y]}]]
    }
    if {[llength $failures] > 0} {
        return [list $failures $sums $placed]
    }

    set differ {}
    foreach group [lsort [dict keys $expected]] {
        set found [expr {[dict exists $sums $group] ? [lindex [dict get $sums $group] 0] : 0}]
        if {$found != [dict get $expected $group]} {
            set verb [expr {$group eq "DUMMY" ? "have" : "has"}]
            lappend differ "[group_name $group] $verb $found in the layout and [dict get $expected $group] in the netlist"
        }
    }
    if {[llength $differ] > 0} {
        error "device counts differ: [join $differ {, }]"
    }
    return [list {} $sums $placed]
}

# Every layout device as {device where failed signature}, where names it by
# kind and centre and a device whose terminals cannot be read fails with the
# reason in place of its signature
proc check::signed_devices {layout context} {
    set result {}
    foreach device [dict get $layout devices] {
        lassign [centre [dict get $device box]] x y
        set failed [catch {layout_signature $layout $context $device} signature]
        lappend result $device "[dict get $device kind] at ([um $x], [um $y]) um" $failed $signature
    }
    return $result
}

# Signatures of the netlist's devices, as a dict SIGNATURE -> groups, and the
# device count of each group
proc check::netlist_groups {netlist} {
    set signatures [dict create]
    set counts [dict create]
    foreach device [dict get $netlist devices] {
        set instance [lindex [split [dict get $device path] /] 0]
        set group [instance_group $instance]
        if {$group eq "*"} {
            error "netlist: instance $instance is named neither X<group><n> nor XDUMMY<n>"
        }
        set kind [device_kind [dict get $device model]]
        set nodes [dict get $device nodes]
        if {$kind in {nfet pfet}} {
            lassign $nodes drain gate source
            set signature [list $kind $gate [lsort [list $drain $source]]]
        } else {
            set signature [list $kind {} [lsort [lrange $nodes 0 1]]]
        }
        dict incr counts $group
        if {![dict exists $signatures $signature] || $group ni [dict get $signatures $signature]} {
            dict lappend signatures $signature $group
        }
    }
    return [list $signatures $counts]
}

proc check::describe {signature} {
    lassign $signature kind gate ends
    if {$gate ne ""} {
        return "gate $gate and diffusions {$ends}"
    }
    return "terminals {$ends}"
}

# LAYOUT TERMINALS
# A transistor's gate is the net of its channel and its diffusions are the two
# pieces that abut it. A MiM capacitor's top plate is its own net and
# its bottom plate the metal3 under it. A resistor body ends in two contact heads.

proc check::terminal_context {layout} {
    variable conductors
    set rects [dict get $layout rects]
    return [dict create \
        nfet [regions $rects [dict get $conductors ndiff]] \
        pfet [regions $rects [dict get $conductors pdiff]] \
        poly [regions $rects [dict get $conductors poly]] \
        metal3 [indices $rects [dict get $conductors metal3]]]
}

proc check::layout_signature {layout context device} {
    set rects [dict get $layout rects]
    set nets [dict get $layout nets]
    set kind [dict get $device kind]
    set box [dict get $device box]
    switch -- $kind {
        nfet - pfet {
            set ends {}
            dict for {side root} [terminals $rects [dict get $context $kind] $box] {
                lappend ends [net_name $layout [dict get $nets $root]]
            }
            return [list $kind [net_name $layout [dict get $nets [dict get $device root]]] [lsort $ends]]
        }
        mim {
            set top [net_name $layout [dict get $nets [dict get $device root]]]
            set bottoms {}
            foreach index [dict get $context metal3] {
                set rect [lrange [lindex $rects $index] 1 4]
                foreach piece [dict get $device boxes] {
                    if {[shares_area $rect $piece]} {
                        lappend bottoms [net_name $layout [dict get $nets $index]]
                        break
                    }
                }
            }
            set bottoms [lsort -unique $bottoms]
            if {[llength $bottoms] != 1} {
                error "its metal3 is on {$bottoms}, expected one bottom plate"
            }
            return [list $kind {} [lsort [list $top [lindex $bottoms 0]]]]
        }
        res {
            set heads [dict create]
            dict for {index root} [dict get $context poly] {
                set rect [lrange [lindex $rects $index] 1 4]
                foreach piece [dict get $device boxes] {
                    if {[touching $rect $piece]} {
                        dict set heads $root [net_name $layout [dict get $nets $index]]
                        break
                    }
                }
            }
            if {[dict size $heads] != 2} {
                error "it touches [dict size $heads] contact heads, expected 2"
            }
            return [list $kind {} [lsort [dict values $heads]]]
        }
    }
    error "no terminal rule for $kind"
}

# Name of a net from its own labels; the labels that flattening brings up from
# the leaves carry a dotted instance prefix and do not count.
proc check::net_name {layout net} {
    set names {}
    if {[dict exists $layout net_labels $net]} {
        foreach label [dict get $layout net_labels $net] {
            set name [dict get $label name]
            if {[string first . $name] < 0} {
                lappend names $name
            }
        }
    }
    set names [lsort -unique $names]
    if {[llength $names] == 0} {
        error "a terminal net carries no label"
    }
    if {[llength $names] > 1} {
        error "a terminal net carries the labels {$names}"
    }
    return [lindex $names 0]
}

proc check::shares_area {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    return [expr {min($ax1, $bx1) > max($ax0, $bx0) && min($ay1, $by1) > max($ay0, $by0)}]
}
