#!/usr/bin/env tclsh
# Output settling after every enable edge, from the wake testbench waveforms

source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval settle {
    # The output must be seen within the tolerance for this long before en
    # falls again, or before the data end, for an edge to count as settled.
    variable hold 50e-9

    # The final amplitude comes from whole periods in this span at the end
    variable finalSpan 10e-9
}

# Level crossings of en, as {rising falling} lists of times
proc settle::crossings {times values level} {
    set rising {}
    set falling {}
    foreach edge [wave::edges $times $values $level] {
        lassign $edge time direction
        if {$direction eq "rise"} {
            lappend rising $time
        } else {
            lappend falling $time
        }
    }
    list $rising $falling
}

# Time from an edge until the output stays within the tolerance of final,
# judged on windows that end by stop. Windows are two periods long and one
# period apart. When no window is outside the tolerance we report one window
# length, the resolution of this measure, rather than zero.
proc settle::edge {times output frequency tolerance final edge stop number} {
    variable hold
    set period [expr {1.0 / $frequency}]
    set window [expr {2.0 * $period}]
    set settled [expr {$edge + $window}]
    for {set index 0} {1} {incr index} {
        set windowStart [expr {$edge + $index * $period}]
        set windowStop [expr {$windowStart + $window}]
        if {$windowStop > $stop} {
            break
        }
        set amplitude [wave::tone $times $output $frequency $windowStart $windowStop]
        if {!($amplitude > 0)
                || abs([wave::db20 $amplitude $final]) > $tolerance} {
            set settled $windowStop
        }
    }
    if {$stop - $settled < $hold} {
        wave::fail [format "edge %d at %.4g ns: on time of %.4g ns is too short\
            to judge, the output is within %g dB of the final %.4g mV only from\
            %.4g ns after the edge" $number [expr {$edge * 1e9}] \
            [expr {($stop - $edge) * 1e9}] $tolerance [expr {$final * 1e3}] \
            [expr {($settled - $edge) * 1e9}]]
    }
    expr {$settled - $edge}
}

# Settling of one wrdata file, as {final_amplitude seconds_edge1 ...}
proc settle::measure {path frequency tolerance} {
    variable hold
    variable finalSpan
    lassign [wave::read $path 2] times enable output

    # Enable edges
    set level [expr {0.5 * [tcl::mathfunc::max {*}$enable]}]
    if {!($level > 0)} {
        wave::fail "en never rises above zero"
    }
    lassign [crossings $times $enable $level] rising falling
    if {[llength $rising] == 0} {
        wave::fail "en has no rising edge"
    }
    set last [lindex $rising end]
    set stop [lindex $times end]
    if {$stop < $last + $hold + $finalSpan} {
        wave::fail [format "data ends at %.4g ns, too soon after the enable edge at %.4g ns" \
            [expr {$stop * 1e9}] [expr {$last * 1e9}]]
    }
    if {[llength $falling] > 0 && [lindex $falling end] > $last} {
        wave::fail [format "en falls at %.4g ns after its last rising edge,\
            so the data do not end in an on time" [expr {[lindex $falling end] * 1e9}]]
    }

    # Final amplitude, once, over whole periods at the end of the last on time.
    # Every edge is judged against it, so that a slow drift from one on time
    # to the next is not hidden.
    set period [expr {1.0 / $frequency}]
    set finalPeriods [expr {int(floor($finalSpan * $frequency + 1e-9))}]
    if {$finalPeriods < 1} {
        wave::fail "FTONE $frequency Hz has no whole period in [expr {$finalSpan * 1e9}] ns"
    }
    set final [wave::tone $times $output $frequency \
        [expr {$stop - $finalPeriods * $period}] $stop]
    wave::resolved final $final $output

    # Each on time ends where en next falls, or at the end of the data
    set result [list $final]
    set number 0
    foreach edge $rising {
        incr number
        set end $stop
        foreach fall $falling {
            if {$fall > $edge} {
                set end $fall
                break
            }
        }
        lappend result [edge $times $output $frequency $tolerance $final $edge $end $number]
    }
    return $result
}

# Files in named groups, each --range NAME FILE ?FILE ...?, from the front of
# the arguments. Returns {{name paths ...} rest}.
proc settle::groups {arguments} {
    set result {}
    set names {}
    while {[lindex $arguments 0] eq "--range"} {
        set arguments [lassign $arguments flag name]
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
            wave::fail "range name must be letters, digits and _, got \"$name\""
        }
        if {$name in $names} {
            wave::fail "range $name is given twice"
        }
        lappend names $name
        set paths {}
        while {[llength $arguments] > 0 && [lindex $arguments 0] ne "--range"
                && [wave::parse [lindex $arguments 0]] eq ""} {
            set arguments [lassign $arguments path]
            lappend paths $path
        }
        if {[llength $paths] == 0} {
            wave::fail "range $name has no data file"
        }
        lappend result $name $paths
    }
    list $result $arguments
}

wave::main settle {
    set arguments $argv
    set grouped [expr {[lindex $arguments 0] eq "--range"}]
    if {$grouped} {
        lassign [settle::groups $arguments] groups arguments
    } else {
        set paths {}
        while {[llength $arguments] > 0 && [wave::parse [lindex $arguments 0]] eq ""} {
            set arguments [lassign $arguments path]
            lappend paths $path
        }
        if {[llength $paths] == 0} {
            lappend paths ""
        }
        set groups [list "" $paths]
    }
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        if {$grouped} {
            wave::fail "usage: settle.tcl --range NAME FILE ?FILE ...? ?--range ...? FTONE ?TOL_DB?"
        }
        wave::fail "usage: settle.tcl ?FILE ...? FTONE ?TOL_DB?"
    }
    set frequency [wave::positive FTONE [lindex $arguments 0]]
    set tolerance 1.0
    if {[llength $arguments] == 2} {
        set tolerance [wave::positive TOL_DB [lindex $arguments 1]]
    }

    # The slowest edge of any file (one per DC block, say) is the figure, and
    # with groups each group's slowest is printed as well
    set figures {}
    set groupFigures {}
    set roots {}
    set slowest -1.0
    foreach {name paths} $groups {
        set groupSlowest -1.0
        foreach path $paths {
            set data [wave::datafile $path wake.dat]
            set root [file rootname [file tail $data]]
            if {$root in $roots} {
                wave::fail "two data files are both named $root"
            }
            lappend roots $root
            if {$grouped} {
                if {[catch {settle::measure $data $frequency $tolerance} result]} {
                    wave::fail "range $name, [file tail $data]: $result"
                }
            } else {
                set result [settle::measure $data $frequency $tolerance]
            }
            set times [lassign $result final]
            lappend figures final_${root}_mv [expr {$final * 1e3}]
            set number 0
            foreach seconds $times {
                incr number
                lappend figures settle_${root}_edge${number}_ns [expr {$seconds * 1e9}]
                if {$seconds > $slowest} {
                    set slowest $seconds
                    set slowestFinal $final
                }
                set groupSlowest [expr {max($groupSlowest, $seconds)}]
            }
        }
        if {$grouped} {
            lappend groupFigures settle_${name}_ns [expr {$groupSlowest * 1e9}]
        }
    }
    wave::report [list settle_ns [expr {$slowest * 1e9}] \
        final_amp_mv [expr {$slowestFinal * 1e3}] {*}$groupFigures {*}$figures]
}
