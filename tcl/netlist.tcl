namespace eval ::netlist {}

proc ::netlist::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# pin order of each cell, from the kit's spice netlist
proc ::netlist::spice_pins {path} {
    set pins [dict create]
    foreach line [split [read_text $path] \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> cell rest]} {
            dict set pins $cell [regexp -all -inline {\S+} $rest]
        }
    }
    if {[dict size $pins] == 0} {
        error "no .subckt lines in $path"
    }
    return $pins
}

# output pins of each cell, from the kit's liberty
proc ::netlist::liberty_outputs {path} {
    set outputs [dict create]
    set cell {}
    set pin {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)} $line -> cell]} {
            dict set outputs $cell {}
            set pin {}
        } elseif {[regexp {^\s*pin\s*\(\s*"?([^")\s]+)"?\s*\)} $line -> pin]} {
        } elseif {$pin ne {} && [regexp {^\s*direction\s*:\s*"?(\w+)"?} $line -> direction]} {
            if {$direction eq "output"} {
                dict lappend outputs $cell $pin
            }
            set pin {}
        }
    }
    if {[dict size $outputs] == 0} {
        error "no cells in $path"
    }
    return $outputs
}

# tokens of a structural netlist, each {kind text line}
proc ::netlist::tokens {text} {
    set text [regsub -all {/\*.*?\*/} $text { }]
    set result {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [regsub {//.*$} $line {}]
        set position 0
        set length [string length $line]
        while {$position < $length} {
            set rest [string range $line $position end]
            if {[regexp {^\s+} $rest space]} {
                incr position [string length $space]
                continue
            }
            if {[regexp {^\\(\S+)} $rest all name]} {
                lappend result [list name $name $number]
            } elseif {[regexp {^[A-Za-z_][A-Za-z0-9_$]*} $rest all]} {
                lappend result [list name $all $number]
            } elseif {[regexp {^[0-9]+'[bBhHdD][0-9a-fA-FxXzZ_]+} $rest all]} {
                lappend result [list constant $all $number]
            } elseif {[regexp {^[0-9]+} $rest all]} {
                lappend result [list number $all $number]
            } elseif {[regexp {^[().,;:=\[\]]} $rest all]} {
                lappend result [list $all $all $number]
            } else {
                error "line $number: cannot read \"[string trim $rest]\""
            }
            incr position [string length $all]
        }
    }
    return $result
}

proc ::netlist::peek {tokens index} {
    if {$index >= [llength $tokens]} {
        return {end {} end}
    }
    return [lindex $tokens $index]
}

proc ::netlist::expect {tokens index_name kind} {
    upvar 1 $index_name index
    lassign [peek $tokens $index] found text line
    if {$found ne $kind} {
        error "line $line: expected \"$kind\" but found \"$text\""
    }
    incr index
    return $text
}

# a net reference: name, name[bit] or a one-bit constant
proc ::netlist::reference {tokens index_name} {
    upvar 1 $index_name index
    lassign [peek $tokens $index] kind text line
    if {$kind eq "constant"} {
        incr index
        if {![regexp {^1'[bBhHdD]([01])$} $text -> bit]} {
            error "line $line: constant $text is not a single 0 or 1"
        }
        return [list constant $bit]
    }
    set name [expect $tokens index name]
    if {[lindex [peek $tokens $index] 0] eq "\["} {
        incr index
        set bit [expect $tokens index number]
        expect $tokens index "\]"
        return [list net "$name\[$bit\]"]
    }
    return [list net $name]
}

# module name, ports as {direction name msb lsb}, instances as
# {cell name connections} and assigns as {left right}
proc ::netlist::parse {text} {
    set tokens [tokens $text]
    set index 0
    expect $tokens index name
    set module [expect $tokens index name]
    expect $tokens index (
    set header {}
    while {[lindex [peek $tokens $index] 0] ne ")"} {
        lappend header [expect $tokens index name]
        if {[lindex [peek $tokens $index] 0] eq ","} {
            incr index
        }
    }
    expect $tokens index )
    expect $tokens index ";"

    set declared [dict create]
    set instances {}
    set assigns {}
    while 1 {
        lassign [peek $tokens $index] kind word line
        if {$kind ne "name"} {
            error "line $line: expected a declaration or an instance but found \"$word\""
        }
        incr index
        if {$word eq "endmodule"} {
            break
        }

        if {$word in {input output inout wire}} {
            set msb {}
            set lsb {}
            if {[lindex [peek $tokens $index] 0] eq "\["} {
                incr index
                set msb [expect $tokens index number]
                expect $tokens index :
                set lsb [expect $tokens index number]
                expect $tokens index "\]"
            }
            while 1 {
                set name [expect $tokens index name]
                if {$word ne "wire"} {
                    dict set declared $name [list $word $msb $lsb]
                }
                if {[lindex [peek $tokens $index] 0] ne ","} {
                    break
                }
                incr index
            }
            expect $tokens index ";"
            continue
        }

        if {$word eq "assign"} {
            set left [reference $tokens index]
            expect $tokens index =
            set right [reference $tokens index]
            expect $tokens index ";"
            lappend assigns [list $left $right]
            continue
        }

        # cell instance with named pins
        set cell $word
        set name [expect $tokens index name]
        expect $tokens index (
        set connections [dict create]
        while {[lindex [peek $tokens $index] 0] eq "."} {
            incr index
            lassign [peek $tokens $index] - pin pin_line
            expect $tokens index name
            expect $tokens index (
            if {[lindex [peek $tokens $index] 0] ne ")"} {
                if {[dict exists $connections $pin]} {
                    error "line $pin_line: pin $pin of $name connected twice"
                }
                dict set connections $pin [reference $tokens index]
            }
            expect $tokens index )
            if {[lindex [peek $tokens $index] 0] eq ","} {
                incr index
            }
        }
        expect $tokens index )
        expect $tokens index ";"
        lappend instances [list $cell $name $connections]
    }
    if {$index < [llength $tokens]} {
        lassign [peek $tokens $index] - text line
        error "line $line: \"$text\" after endmodule"
    }

    set ports {}
    foreach name $header {
        if {![dict exists $declared $name]} {
            error "port $name of $module has no direction"
        }
        lassign [dict get $declared $name] direction msb lsb
        lappend ports [list $direction $name $msb $lsb]
    }
    return [dict create module $module ports $ports instances $instances assigns $assigns]
}

# a bus bit is NAMEi, or NAME_i where the name ends in a digit (D1_0, CAL0)
proc ::netlist::port_bits {ports} {
    set bits {}
    foreach port $ports {
        lassign $port direction name msb lsb
        if {$msb eq {}} {
            lappend bits $name $name
            continue
        }
        set join [expr {[string is digit [string index $name end]] ? "_" : ""}]
        set step [expr {$msb >= $lsb ? 1 : -1}]
        for {set bit $lsb} {$bit != $msb + $step} {incr bit $step} {
            lappend bits "$name\[$bit\]" "$name$join$bit"
        }
    }
    return $bits
}

proc ::netlist::find {parents net} {
    while {[dict exists $parents $net]} {
        set net [dict get $parents $net]
    }
    return $net
}

# the spice subcircuit, with the supply ports first and then the module's
# ports in header order, each bus from its lowest bit
proc ::netlist::convert {parsed pins outputs comment {power {VDD VDDD}} {ground {VSS VSSD}}} {
    set module [dict get $parsed module]
    set ports [port_bits [dict get $parsed ports]]
    set supplies [dict create {*}$power {*}$ground]
    set constants [dict create 1 [lindex $power 1] 0 [lindex $ground 1]]

    # nets joined by assigns keep their port or supply name
    set parents [dict create]
    foreach pair [dict get $parsed assigns] {
        set ends {}
        foreach side $pair {
            lassign $side kind value
            if {$kind eq "constant"} {
                lappend ends "=[dict get $constants $value]"
            } else {
                lappend ends [find $parents $value]
            }
        }
        lassign $ends left right
        if {$left eq $right} {
            continue
        }
        set fixed {}
        foreach end $ends {
            if {[string index $end 0] eq "=" || [dict exists $ports $end]} {
                lappend fixed $end
            }
        }
        if {[llength $fixed] == 2} {
            error "assign joins [string trimleft $left =] and [string trimleft $right =], which must stay apart in the subcircuit"
        }
        if {$fixed eq $left} {
            dict set parents $right $left
        } else {
            dict set parents $left $right
        }
    }

    # ngspice folds case, so names are compared in lower case
    set names [dict create]
    foreach net [dict values $supplies] {
        dict set names [string tolower $net] "=$net"
    }
    foreach {bit spice} $ports {
        dict set names [string tolower $spice] $bit
    }
    set instance_names [dict create]
    set lines {}
    foreach instance [dict get $parsed instances] {
        lassign $instance cell name connections
        if {![dict exists $pins $cell]} {
            error "unknown cell $cell (instance $name)"
        }
        set cell_outputs [expr {[dict exists $outputs $cell] ? [dict get $outputs $cell] : {}}]
        foreach pin [dict keys $connections] {
            if {$pin ni [dict get $pins $cell] || [dict exists $supplies $pin]} {
                error "cell $cell has no signal pin $pin (instance $name)"
            }
        }
        set nodes {}
        foreach pin [dict get $pins $cell] {
            if {[dict exists $supplies $pin]} {
                lappend nodes [dict get $supplies $pin]
                continue
            }
            if {![dict exists $connections $pin]} {
                if {$pin ni $cell_outputs} {
                    error "input $pin of $name ($cell) is not connected"
                }
                set net "$name.$pin"
            } else {
                lassign [dict get $connections $pin] kind value
                set net [expr {$kind eq "constant" ? "=[dict get $constants $value]" : [find $parents $value]}]
            }
            if {[string index $net 0] eq "="} {
                lappend nodes [string range $net 1 end]
                continue
            }
            if {[dict exists $ports $net]} {
                lappend nodes [dict get $ports $net]
                continue
            }
            set node [spice_name $net]
            set key [string tolower $node]
            if {[dict exists $names $key] && [dict get $names $key] ne $net} {
                error "nets $net and [string trimleft [dict get $names $key] =] would both be $node in spice"
            }
            dict set names $key $net
            lappend nodes $node
        }
        set instance_name x[spice_name $name]
        set key [string tolower $instance_name]
        if {[dict exists $instance_names $key]} {
            error "instances $name and [dict get $instance_names $key] would both be $instance_name in spice"
        }
        dict set instance_names $key $name
        lappend lines "$instance_name [join $nodes] $cell"
    }

    set words [list .subckt $module [lindex $power 1] [lindex $ground 1]]
    foreach {bit spice} $ports {
        lappend words $spice
    }
    set wrapped {}
    set current {}
    foreach word $words {
        if {$current eq {}} {
            set current $word
        } elseif {[string length "$current $word"] > 90} {
            lappend wrapped $current
            set current "+ $word"
        } else {
            append current " $word"
        }
    }
    lappend wrapped $current

    set text "* $comment\n"
    append text [join $wrapped \n] \n\n
    append text [join $lines \n] \n
    append text ".ends $module\n"
    return $text
}

proc ::netlist::spice_name {net} {
    regsub -all {[^A-Za-z0-9_]} [string map {\[ _ \] {}} $net] _
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: netlist.tcl VERILOG SPICE COMMENT"
        exit 2
    }
    lassign $argv verilog output comment
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell]
    if {[catch {
        set pins [::netlist::spice_pins [file join $kit spice sg13g2_stdcell.spice]]
        set outputs [::netlist::liberty_outputs [file join $kit lib sg13g2_stdcell_typ_1p20V_25C.lib]]
        set text [::netlist::convert [::netlist::parse [::netlist::read_text $verilog]] $pins $outputs $comment]
    } message]} {
        puts stderr "$verilog: $message"
        exit 1
    }
    set channel [open $output w]
    puts -nonewline $channel $text
    close $channel
}
