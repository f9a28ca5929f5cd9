#!/usr/bin/env tclsh
# Gain settling and DC step at the mixer node after every low_gain edge, from the range testbench waveforms

source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval range {
    # The gain must be seen within the tolerance for this long before its
    # segment ends for an edge to count as settled
    variable hold 50e-9

    # The final gain comes from whole periods in this span at the end of a segment
    variable finalSpan 10e-9

    # A segment ends this long before the next edge crosses mid-level,
    # because the 1 ns ramp of low_gain starts half a nanosecond earlier
    variable guard 2e-9

    # The mean after an edge is taken over the one period that starts this
    # many periods after it, once the ramp has passed
    variable stepDelay 2
}

proc range::nanoseconds {seconds} {
    format %.4g [expr {$seconds * 1e9}]
}

proc range::describe {edge} {
    lassign $edge time direction
    format "%s edge of low_gain at %s ns" \
        [expr {$direction eq "rise" ? "rising" : "falling"}] [nanoseconds $time]
}

# Tone gain from rfin to the mixer node over one window, in dB, or an empty
# string when either tone is missing. The mixer node drifts after every
# toggle as its 50 pF coupling recovers, so both tones come from a fit that
# takes the drift out.
proc range::gain {times input output frequency start stop} {
    set inputAmplitude [wave::drifting $times $input $frequency $start $stop]
    set outputAmplitude [wave::drifting $times $output $frequency $start $stop]
    if {!($inputAmplitude > 0 && $outputAmplitude > 0)} {
        return ""
    }
    wave::db20 $outputAmplitude $inputAmplitude
}

# Final gain of a segment, over whole periods that end at stop
proc range::final {times input output frequency stop} {
    variable finalSpan
    set period [expr {1.0 / $frequency}]
    set periods [expr {int(floor($finalSpan * $frequency + 1e-9))}]
    set start [expr {$stop - $periods * $period}]
    set inputAmplitude [wave::drifting $times $input $frequency $start $stop]
    set outputAmplitude [wave::drifting $times $output $frequency $start $stop]
    wave::resolved "rfin tone before [nanoseconds $stop] ns" $inputAmplitude $input
    wave::resolved "mixer tone before [nanoseconds $stop] ns" $outputAmplitude $output
    wave::db20 $outputAmplitude $inputAmplitude
}

# Time from an edge until the gain stays within the tolerance of final,
# judged on windows of two periods, one period apart, that end by stop. As
# in settle.tcl, an edge that is settled from the first window reports one
# window length.
proc range::settle {times input output frequency tolerance final edge stop} {
    variable hold
    set time [lindex $edge 0]
    set period [expr {1.0 / $frequency}]
    set window [expr {2.0 * $period}]
    set settled [expr {$time + $window}]
    for {set index 0} {1} {incr index} {
        set windowStart [expr {$time + $index * $period}]
        set windowStop [expr {$windowStart + $window}]
        if {$windowStop > $stop} {
            break
        }
        set gain [gain $times $input $output $frequency $windowStart $windowStop]
        if {$gain eq "" || abs($gain - $final) > $tolerance} {
            set settled $windowStop
        }
    }
    if {$stop - $settled < $hold} {
        wave::fail [format "%s: the gain never settles, it is within %g dB of\
            the final %.4g dB only from %s ns after the edge, and the segment ends\
            %s ns after it" [describe $edge] $tolerance $final \
            [nanoseconds [expr {$settled - $time}]] [nanoseconds [expr {$stop - $time}]]]
    }
    expr {$settled - $time}
}

# Measures one wrdata file of low_gain, rfin and the mixer node. Returns a
# list with one dict a segment, the first one ahead of the first edge.
proc range::measure {path frequency tolerance} {
    variable hold
    variable finalSpan
    variable guard
    variable stepDelay
    lassign [wave::read $path 3] times control input output

    set period [expr {1.0 / $frequency}]
    if {$finalSpan * $frequency + 1e-9 < 1.0} {
        wave::fail "FTONE $frequency Hz has no whole period in [nanoseconds $finalSpan] ns"
    }

    # Edges of low_gain
    set low [tcl::mathfunc::min {*}$control]
    set high [tcl::mathfunc::max {*}$control]
    set edges [wave::edges $times $control [expr {0.5 * ($low + $high)}]]
    if {[llength $edges] == 0} {
        wave::fail [format "low_gain has no edge, it stays between %.4g and %.4g V" $low $high]
    }

    # Segment bounds
    set first [lindex $times 0]
    set last [lindex $times end]
    set starts [list $first]
    set stops {}
    foreach edge $edges {
        lappend stops [expr {[lindex $edge 0] - $guard}]
        lappend starts [lindex $edge 0]
    }
    lappend stops $last
    set ranges [list [expr {[lindex $edges 0 1] eq "rise" ? "high" : "low"}]]
    foreach edge $edges {
        lappend ranges [expr {[lindex $edge 1] eq "rise" ? "low" : "high"}]
    }

    # Every segment must hold its final span, and every one after an edge
    # must leave room for the hold after its first window
    set least [expr {$hold + 2.0 * $period}]
    for {set index 0} {$index < [llength $starts]} {incr index} {
        set start [lindex $starts $index]
        set stop [lindex $stops $index]
        if {$index == 0} {
            if {$stop - $start < $finalSpan} {
                wave::fail [format "%s is too close to the start of the data,\
                    %s ns in" [describe [lindex $edges 0]] [nanoseconds [expr {$stop + $guard - $start}]]]
            }
        } elseif {$stop - $start < $least} {
            set next [expr {$index < [llength $edges] ? "the next edge" : "the end of the data"}]
            wave::fail [format "%s is too close to %s to judge, %s ns before it\
                where %s ns are needed" [describe [lindex $edges $index-1]] $next \
                [nanoseconds [expr {$stop - $start}]] [nanoseconds $least]]
        }
    }

    # Final gains, then the settling and the DC step of each edge
    set segments {}
    foreach start $starts stop $stops range $ranges {
        set final [final $times $input $output $frequency $stop]
        lappend segments [dict create range $range final $final stop $stop]
    }
    set finalPeriods [expr {int(floor($finalSpan * $frequency + 1e-9))}]
    set index 0
    foreach edge $edges {
        incr index
        set previous [lindex $segments $index-1]
        set segment [lindex $segments $index]
        set seconds [settle $times $input $output $frequency $tolerance \
            [dict get $segment final] $edge [dict get $segment stop]]

        set beforeStop [dict get $previous stop]
        lassign [wave::slice $times $output \
            [expr {$beforeStop - $finalPeriods * $period}] $beforeStop] sliceTimes sliceValues
        set before [wave::mean $sliceTimes $sliceValues]
        set afterStart [expr {[lindex $edge 0] + $stepDelay * $period}]
        lassign [wave::slice $times $output $afterStart [expr {$afterStart + $period}]] \
            sliceTimes sliceValues
        set after [wave::mean $sliceTimes $sliceValues]

        lset segments $index [dict merge $segment [dict create \
            direction [lindex $edge 1] settle $seconds step [expr {$after - $before}]]]
    }
    return $segments
}

wave::main range {
    set arguments $argv
    set path ""
    if {[llength $arguments] > 0 && [wave::parse [lindex $arguments 0]] eq ""} {
        set arguments [lassign $arguments path]
    }
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        wave::fail "usage: range.tcl ?FILE? FTONE ?TOL_DB?"
    }
    set frequency [wave::positive FTONE [lindex $arguments 0]]
    set tolerance 1.0
    if {[llength $arguments] == 2} {
        set tolerance [wave::positive TOL_DB [lindex $arguments 1]]
    }
    set segments [range::measure [wave::datafile $path range.dat] $frequency $tolerance]

    # Where an edge direction or a range comes more than once, the slowest
    # edge, the largest step and the last segment of each stand for it
    set slowest 0.0
    set largest 0.0
    set gains {}
    set settles {}
    set steps {}
    foreach segment $segments {
        dict set gains [dict get $segment range] [dict get $segment final]
        if {![dict exists $segment direction]} {
            continue
        }
        set direction [dict get $segment direction]
        set seconds [dict get $segment settle]
        set step [dict get $segment step]
        set slowest [expr {max($slowest, $seconds)}]
        set largest [expr {max($largest, abs($step))}]
        if {![dict exists $settles $direction] || $seconds > [dict get $settles $direction]} {
            dict set settles $direction $seconds
        }
        if {![dict exists $steps $direction] || abs($step) > abs([dict get $steps $direction])} {
            dict set steps $direction $step
        }
    }

    set figures [list range_settle_ns [expr {$slowest * 1e9}]]
    foreach direction {rise fall} {
        if {[dict exists $settles $direction]} {
            lappend figures range_settle_${direction}_ns [expr {[dict get $settles $direction] * 1e9}]
        }
    }
    foreach range {high low} {
        if {[dict exists $gains $range]} {
            lappend figures gain_${range}_db [dict get $gains $range]
        }
    }
    lappend figures dc_step_mv [expr {$largest * 1e3}]
    foreach direction {rise fall} {
        if {[dict exists $steps $direction]} {
            lappend figures dc_step_${direction}_mv [expr {[dict get $steps $direction] * 1e3}]
        }
    }
    wave::report $figures
}
