namespace eval check {}

# TILE NETLIST
# Reads the netlist that a tile writes: one top .subckt of X instances and the
# leaf twins below it. Any line it cannot place is an error.

proc check::parse_netlist {text} {
    set subckts [dict create]
    set current ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string match {\**} [lindex $words 0]]} {
            continue
        }
        switch -glob -- [string tolower [lindex $words 0]] {
            .subckt {
                if {$current ne ""} {
                    error "netlist line $number: .subckt inside $current"
                }
                set current [lindex $words 1]
                if {$current eq ""} {
                    error "netlist line $number: .subckt without a name"
                }
                if {[dict exists $subckts $current]} {
                    error "netlist line $number: $current is defined twice"
                }
                dict set subckts $current [dict create ports [lrange $words 2 end] instances {}]
            }
            .ends {
                if {$current eq ""} {
                    error "netlist line $number: .ends outside a .subckt"
                }
                set current ""
            }
            x* {
                if {$current eq ""} {
                    error "netlist line $number: instance outside a .subckt"
                }
                set params {}
                while {[string match *=* [lindex $words end]]} {
                    set params [linsert $params 0 [lindex $words end]]
                    set words [lrange $words 0 end-1]
                }
                if {[llength $words] < 3} {
                    error "netlist line $number: instance without nets or model"
                }
                set instance [dict create name [lindex $words 0] model [lindex $words end] \
                    nets [lrange $words 1 end-1] params $params]
                dict with subckts $current {
                    lappend instances $instance
                }
            }
            default {
                error "netlist line $number: cannot read '[string trim $line]'"
            }
        }
    }
    if {$current ne ""} {
        error "netlist: .subckt $current has no .ends"
    }
    if {[dict size $subckts] == 0} {
        error "netlist: no .subckt"
    }

    # the top is the one subckt that nothing instantiates
    set used {}
    dict for {name subckt} $subckts {
        foreach instance [dict get $subckt instances] {
            lappend used [dict get $instance model]
        }
    }
    set tops {}
    foreach name [dict keys $subckts] {
        if {$name ni $used} {
            lappend tops $name
        }
    }
    if {[llength $tops] != 1} {
        error "netlist: [llength $tops] top subckts ([join $tops {, }]), expected one"
    }
    set top [lindex $tops 0]
    set ports [dict get $subckts $top ports]
    return [dict create top $top ports $ports subckts $subckts \
        instances [dict get $subckts $top instances] \
        devices [expand $subckts $top $ports ""]]
}

# Kit devices below a subckt, each {path model nodes params} with nodes in the
# top's net names
proc check::expand {subckts cell nets path} {
    set map [dict create]
    foreach port [dict get $subckts $cell ports] net $nets {
        dict set map $port $net
    }
    set devices {}
    foreach instance [dict get $subckts $cell instances] {
        set model [dict get $instance model]
        set nodes {}
        foreach node [dict get $instance nets] {
            lappend nodes [expr {[dict exists $map $node] ? [dict get $map $node] : "$path$node"}]
        }
        set name $path[dict get $instance name]
        if {[dict exists $subckts $model]} {
            set ports [dict get $subckts $model ports]
            if {[llength $ports] != [llength $nodes]} {
                error "netlist: $name has [llength $nodes] nets for the [llength $ports] ports of $model"
            }
            lappend devices {*}[expand $subckts $model $nodes $name/]
        } elseif {[string match sky130_fd_pr__* $model]} {
            lappend devices [dict create path $name model $model nodes $nodes \
                params [dict get $instance params]]
        } else {
            error "netlist: $name is an instance of $model, which is neither a subckt here nor a kit device"
        }
    }
    return $devices
}

proc check::load_netlist {path} {
    if {![file readable $path]} {
        error "netlist: no readable file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [parse_netlist $text]
}
