# Cells are kit devices only and benches reach the supply through {vdd}

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set config [file join $root signoff lna.toml]

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Values of one key in the configuration, in file order
proc entries {key} {
    set values [regexp -all -inline -line "^$key\\s*=\\s*\"(\[^\"\]+)\"" [slurp $::config]]
    set result {}
    foreach {whole value} $values {
        lappend result $value
    }
    return $result
}

# SPICE lines with continuations joined and comments kept apart
proc cards {path} {
    set result {}
    foreach line [split [slurp $path] \n] {
        set line [string trim $line]
        if {[string index $line 0] eq "+" && [llength $result] > 0} {
            lset result end "[lindex $result end] [string range $line 1 end]"
        } elseif {$line ne ""} {
            lappend result $line
        }
    }
    return $result
}

set kitDevices {
    sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8 sky130_fd_pr__cap_mim_m3_1
    sky130_fd_pr__cap_mim_m3_2
    sky130_fd_pr__res_high_po_0p35 sky130_fd_pr__res_high_po_0p69
    sky130_fd_pr__res_high_po_1p41 sky130_fd_pr__res_high_po_2p85
    sky130_fd_pr__res_high_po_5p73
    sky130_fd_pr__res_generic_po
}

# Subcircuits defined in one file
proc defined {path} {
    set result {}
    foreach card [cards $path] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $card -> name]} {
            lappend result [string tolower $name]
        }
    }
    return $result
}

# Faults of one cell file, as a list of messages. A level file may also
# instantiate the blocks in "blocks".
proc faults {path {blocks {}}} {
    set found {}
    set label ""
    foreach card [cards $path] {
        if {[string index $card 0] eq "*"} {
            set label [string tolower $card]
            continue
        }
        set note ""
        if {[regexp {^(.*?)\s\$\s*(.*)$} $card -> card note]} {
            set note [string tolower $note]
        }
        set name [string tolower [lindex $card 0]]
        if {[string index $name 0] eq "."} {
            continue
        }
        switch -- [string index $name 0] {
            x {
                set model ""
                foreach word [lrange $card 1 end] {
                    if {[string first = $word] < 0} {
                        set model $word
                    }
                }
                if {$model ni $::kitDevices && [string tolower $model] ni $blocks} {
                    lappend found "$name uses $model"
                }
                if {[regexp -nocase {(^|\s)m\s*=} $card]} {
                    lappend found "$name has m="
                }
                if {[string match *fet* $model]} {
                    foreach geometry {ad as pd ps} {
                        if {![regexp -nocase "(^|\\s)$geometry\\s*=" $card]} {
                            lappend found "$name has no $geometry"
                        }
                    }
                }
            }
            c {
                if {![string match cw* $name]
                        || ([string first "wire load estimate" $label] < 0
                            && [string first "wire load estimate" $note] < 0)} {
                    lappend found "$name is an ideal capacitor that is not a marked wire load"
                }
            }
            default {
                lappend found "$name is an ideal element"
            }
        }
    }
    return $found
}

# Schematic files of every cell, a lone string or an array of strings
proc schematics {} {
    set result {}
    set pattern {^schematic\s*=\s*(\[[^\]]*\]|"[^"]*")}
    foreach {whole value} [regexp -all -inline -lineanchor $pattern [slurp $::config]] {
        foreach {quoted path} [regexp -all -inline {"([^"]+)"} $value] {
            lappend result $path
        }
    }
    return $result
}

test structure-1.1 {every block file is listed exactly once as a schematic} -body {
    set blocks [lmap path [glob -directory [file join $root circuits] lna_*.spice] {
        string cat circuits/ [file tail $path]
    }]
    set listed [schematics]
    list [llength $listed] [expr {[lsort $listed] eq [lsort $blocks]}]
} -result {7 1}

# The core's level file wires the blocks listed beside it
set levels {circuits/lna_core.spice}
set blocks {}
foreach schematic [schematics] {
    if {$schematic ni $levels} {
        lappend blocks {*}[defined [file join $root $schematic]]
    }
}

set number 0
foreach schematic [schematics] {
    incr number
    set allowed [expr {$schematic in $levels ? $blocks : {}}]
    test structure-2.$number "$schematic holds kit devices and marked wire loads only" -body {
        faults [file join $root $schematic] $allowed
    } -result {}
}

set number 0
foreach deck [entries deck] {
    incr number
    test structure-3.$number "$deck feeds vdd from the corner supply" -body {
        set sources {}
        foreach card [cards [file join $root $deck]] {
            if {[regexp -nocase {^v\S*\s+vdd\s+(0|vss|gnd)\s} $card]} {
                lappend sources $card
            }
        }
        list [llength $sources] [string match "*\{vdd\}*" [lindex $sources 0]]
    } -result {1 1}
}

# The checks themselves, on cards written here
test structure-4.1 {an ideal source, a bare capacitor, a missing area and m= are found} -setup {
    set path [file join [temporaryDirectory] bad.spice]
    set channel [open $path w]
    puts $channel ".subckt bad a b vss"
    puts $channel "XM1 a b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 pd=2.58 ps=2.58"
    puts $channel "XM2 a b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58"
    puts $channel "C1 a vss 1p"
    puts $channel "E1 a vss b vss 10"
    puts $channel "XR1 a b vss ideal_resistor"
    puts $channel ".ends"
    close $channel
} -body {
    faults $path
} -cleanup {
    file delete $path
} -result {{xm1 has no as} {xm2 has m=} {c1 is an ideal capacitor that is not a marked wire load} {e1 is an ideal element} {xr1 uses ideal_resistor}}

test structure-4.3 {a level file may use listed blocks and nothing else} -setup {
    set path [file join [temporaryDirectory] level.spice]
    set channel [open $path w]
    puts $channel ".subckt level a b vss"
    puts $channel "x1 a b vss block_one"
    puts $channel "x2 a b vss block_two"
    puts $channel "x3 a b vss block_one m=2"
    puts $channel ".ends"
    close $channel
} -body {
    list [faults $path {block_one}] [faults $path]
} -cleanup {
    file delete $path
} -result {{{x2 uses block_two} {x3 has m=}} {{x1 uses block_one} {x2 uses block_two} {x3 uses block_one} {x3 has m=}}}

test structure-4.2 {a marked wire load passes} -setup {
    set path [file join [temporaryDirectory] good.spice]
    set channel [open $path w]
    puts $channel ".subckt good a vss"
    puts $channel "* wire load estimate"
    puts $channel "Cwa a vss 10f"
    puts $channel "* bias row"
    puts $channel "Cwb a vss 10f \$ wire load estimate, bias line"
    puts $channel "XM1 a a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 \$ two words"
    puts $channel ".ends"
    close $channel
} -body {
    faults $path
} -cleanup {
    file delete $path
} -result {}

cleanupTests
