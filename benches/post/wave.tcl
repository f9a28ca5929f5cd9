# Waveform helpers for the post scripts, read from ngspice wrdata files

namespace eval wave {}

# Errors
proc wave::fail {message} {
    return -code error -errorcode {WAVE FAIL} $message
}

proc wave::finite {value} {
    expr {[string is double -strict $value] && $value == $value
          && abs($value) < Inf}
}

# Decimal numbers only, because Tcl would read 010 as octal and 0x10 as hex.
# Returns the value as a double, or an empty string.
proc wave::parse {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        return ""
    }
    scan $text %g value
    if {![finite $value]} {
        return ""
    }
    return $value
}

# Run the body of a post script and turn any error into a message on stderr
# and a non-zero exit, so a check that cannot run never prints a figure.
proc wave::main {name body} {
    if {[catch {uplevel 1 $body} message]} {
        puts stderr "$name: $message"
        exit 1
    }
    exit 0
}

# Printing figures
#
# Takes name and value pairs and checks them all before printing any.
proc wave::report {figures} {
    foreach {name value} $figures {
        if {![finite $value]} {
            fail "$name is not finite ($value)"
        }
    }
    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

# Arguments
proc wave::number {name text} {
    set value [parse $text]
    if {$value eq ""} {
        fail "$name must be a number, got \"$text\""
    }
    return $value
}

proc wave::positive {name text} {
    set value [number $name $text]
    if {$value <= 0} {
        fail "$name must be positive, got $text"
    }
    return $value
}

# Data file from the command line or the default name. A relative name is
# taken in the run folder, where the deck wrote it.
proc wave::datafile {path default} {
    if {$path ne "" && [file pathtype $path] ne "relative"} {
        return $path
    }
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        if {$path ne ""} {
            return $path
        }
        fail "SIGNOFF_DIR is not set and no data file was given"
    }
    if {$path eq ""} {
        set path $default
    }
    file join $::env(SIGNOFF_DIR) $path
}

# Reading wrdata files
#
# Every vector comes as a time and value pair on each row. Returns a list of
# the time list followed by one value list per vector.
proc wave::read {path vectors} {
    if {![file isfile $path]} {
        fail "data file $path does not exist"
    }
    if {[catch {open $path r} channel]} {
        fail "cannot open $path: $channel"
    }
    set text [::read $channel]
    close $channel

    set columns [expr {2 * $vectors}]
    set times {}
    for {set vector 0} {$vector < $vectors} {incr vector} {
        set values($vector) {}
    }
    set number 0
    set previous ""
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != $columns} {
            fail "$path line $number has [llength $fields] columns, expected $columns"
        }
        set row {}
        foreach field $fields {
            set value [parse $field]
            if {$value eq ""} {
                fail "$path line $number: \"$field\" is not a finite number"
            }
            lappend row $value
        }
        set time [lindex $row 0]
        for {set vector 0} {$vector < $vectors} {incr vector} {
            set column [expr {2 * $vector}]
            if {[lindex $row $column] != $time} {
                fail "$path line $number: time columns disagree"
            }
            lappend values($vector) [lindex $row $column+1]
        }
        if {$previous ne "" && $time <= $previous} {
            fail "$path line $number: time $time does not increase"
        }
        lappend times $time
        set previous $time
    }
    if {[llength $times] < 2} {
        fail "$path holds no waveform ([llength $times] rows)"
    }

    set result [list $times]
    for {set vector 0} {$vector < $vectors} {incr vector} {
        lappend result $values($vector)
    }
    return $result
}

# Index search
#
# Returns the last index i with times(i) <= time, clamped to the list.
proc wave::locate {times time} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$time >= [lindex $times $high]} {
        return $high
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# Linear interpolation
proc wave::interp {times values time} {
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$time < $first || $time > $last} {
        fail "time $time is outside the data ($first to $last)"
    }
    set index [locate $times $time]
    if {$index == [llength $times] - 1} {
        return [lindex $values end]
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set x0 [lindex $values $index]
    set x1 [lindex $values $index+1]
    expr {$x0 + ($x1 - $x0) * ($time - $t0) / ($t1 - $t0)}
}

# Window slicing
#
# Returns {times values} for [start, stop], with interpolated end points.
proc wave::slice {times values start stop} {
    if {!($stop > $start)} {
        fail "empty window $start to $stop"
    }
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$start < $first || $stop > $last} {
        fail "window $start to $stop is not covered by the data ($first to $last)"
    }
    set head [expr {[locate $times $start] + 1}]
    set tail [locate $times $stop]
    if {[lindex $times $tail] == $stop} {
        incr tail -1
    }
    set sliceTimes [list $start {*}[lrange $times $head $tail] $stop]
    set sliceValues [list [interp $times $values $start] \
        {*}[lrange $values $head $tail] [interp $times $values $stop]]
    list $sliceTimes $sliceValues
}

# Trapezoid average
proc wave::mean {times values} {
    set sum 0.0
    foreach time0 [lrange $times 0 end-1] time1 [lrange $times 1 end] \
            value0 [lrange $values 0 end-1] value1 [lrange $values 1 end] {
        set sum [expr {$sum + 0.5 * ($time1 - $time0) * ($value0 + $value1)}]
    }
    expr {$sum / ([lindex $times end] - [lindex $times 0])}
}

# Tone amplitude
#
# Correlates with cos and sin by the trapezoid rule on the actual time points.
# The window must hold whole periods, otherwise the other tones leak in. The
# window mean is taken out first because on a jittered grid the trapezoid sum
# of a cosine is not exactly zero, and the output bias would leak into weak
# tones such as the third-order products.
proc wave::tone {times values frequency start stop} {
    set periods [expr {($stop - $start) * $frequency}]
    if {$periods < 0.5 || abs($periods - round($periods)) > 1e-6 * max(1.0, $periods)} {
        fail "window $start to $stop does not hold whole periods of $frequency Hz"
    }
    lassign [slice $times $values $start $stop] sliceTimes sliceValues
    set offset [mean $sliceTimes $sliceValues]

    set omega [expr {2.0 * acos(-1) * $frequency}]
    set real 0.0
    set imag 0.0
    set previousTime ""
    foreach time $sliceTimes value $sliceValues {
        set phase [expr {$omega * ($time - $start)}]
        set c [expr {($value - $offset) * cos($phase)}]
        set s [expr {($value - $offset) * sin($phase)}]
        if {$previousTime ne ""} {
            set half [expr {0.5 * ($time - $previousTime)}]
            set real [expr {$real + $half * ($c + $previousC)}]
            set imag [expr {$imag + $half * ($s + $previousS)}]
        }
        set previousTime $time
        set previousC $c
        set previousS $s
    }
    expr {2.0 / ($stop - $start) * hypot($real, $imag)}
}

# Amplitude check
#
# Fails when an amplitude is lost in the six digits that wrdata writes,
# because a figure computed from it would be noise.
proc wave::resolved {name amplitude values} {
    set largest 0.0
    foreach value $values {
        set largest [expr {max($largest, abs($value))}]
    }
    if {!($amplitude > 1e-6 * $largest)} {
        fail "$name amplitude $amplitude is below the resolution of the data"
    }
    return $amplitude
}

# Level crossing
#
# Returns the first time at or after start where the signal crosses level on
# the given edge (rising or falling), interpolated between points.
proc wave::cross {times values level edge {start ""}} {
    if {$edge ni {rising falling}} {
        fail "edge must be rising or falling, got \"$edge\""
    }
    if {$start eq ""} {
        set start [lindex $times 0]
    }
    set index [locate $times $start]
    set count [llength $times]
    for {} {$index < $count - 1} {incr index} {
        set x0 [lindex $values $index]
        set x1 [lindex $values $index+1]
        if {$edge eq "rising"} {
            set found [expr {$x0 < $level && $x1 >= $level}]
        } else {
            set found [expr {$x0 > $level && $x1 <= $level}]
        }
        if {!$found} {
            continue
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times $index+1]
        set time [expr {$t0 + ($level - $x0) * ($t1 - $t0) / ($x1 - $x0)}]
        if {$time >= $start} {
            return $time
        }
    }
    fail "no $edge crossing of $level after $start"
}

# Unit conversions
proc wave::db20 {numerator denominator} {
    if {!($numerator > 0 && $denominator > 0)} {
        fail "cannot take dB of $numerator over $denominator"
    }
    expr {20.0 * log10(double($numerator) / $denominator)}
}

proc wave::dbm {watts} {
    if {!($watts > 0)} {
        fail "cannot take dBm of $watts W"
    }
    expr {10.0 * log10($watts / 1e-3)}
}

# Tone on a drifting baseline
#
# Use it where the baseline moves within the window, as behind a coupling
# capacitor that recovers from a step, because wave::tone takes out only the
# mean and a slope of b leaks into its sine term as about 2 b / omega.
# Returns the amplitude.
proc wave::drifting {times values frequency start stop} {
    if {($stop - $start) * $frequency < 1.0 - 1e-6} {
        fail "window $start to $stop holds less than one period of $frequency Hz"
    }
    lindex [fit $times $values $frequency $start $stop] 0
}

# Least-squares fit of an offset, a slope, a cosine and a sine over the
# window, each point weighted by the trapezoid rule. Returns {amplitude
# residual}, the residual RMS as a share of the tone's RMS.
proc wave::fit {times values frequency start stop} {
    lassign [slice $times $values $start $stop] sliceTimes sliceValues
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set middle [expr {0.5 * ($start + $stop)}]
    set span [expr {$stop - $start}]

    # Normal equations of the basis 1, u, cos and sin, with u the time from
    # the middle in window lengths
    foreach name {w wu wc ws wuu wuc wus wcc wcs wss wy wuy wcy wsy wyy} {
        set $name 0.0
    }
    set count [llength $sliceTimes]
    if {[catch {
        for {set index 0} {$index < $count} {incr index} {
            set time [lindex $sliceTimes $index]
            set y [lindex $sliceValues $index]
            set before [lindex $sliceTimes [expr {max(0, $index - 1)}]]
            set after [lindex $sliceTimes [expr {min($count - 1, $index + 1)}]]
            set weight [expr {0.5 * ($after - $before)}]
            set u [expr {($time - $middle) / $span}]
            set phase [expr {$omega * ($time - $start)}]
            set c [expr {cos($phase)}]
            set s [expr {sin($phase)}]
            set w [expr {$w + $weight}]
            set wu [expr {$wu + $weight * $u}]
            set wc [expr {$wc + $weight * $c}]
            set ws [expr {$ws + $weight * $s}]
            set wuu [expr {$wuu + $weight * $u * $u}]
            set wuc [expr {$wuc + $weight * $u * $c}]
            set wus [expr {$wus + $weight * $u * $s}]
            set wcc [expr {$wcc + $weight * $c * $c}]
            set wcs [expr {$wcs + $weight * $c * $s}]
            set wss [expr {$wss + $weight * $s * $s}]
            set wy [expr {$wy + $weight * $y}]
            set wuy [expr {$wuy + $weight * $u * $y}]
            set wcy [expr {$wcy + $weight * $c * $y}]
            set wsy [expr {$wsy + $weight * $s * $y}]
            set wyy [expr {$wyy + $weight * $y * $y}]
        }
    }]} {
        fail "the window from $start s to $stop s holds a value that is not a number"
    }
    set rows [list \
        [list $w $wu $wc $ws $wy] \
        [list $wu $wuu $wuc $wus $wuy] \
        [list $wc $wuc $wcc $wcs $wcy] \
        [list $ws $wus $wcs $wss $wsy]]
    for {set row 0} {$row < 4} {incr row} {
        for {set column 0} {$column <= 4} {incr column} {
            set matrix($row,$column) [lindex $rows $row $column]
        }
    }
    lassign [solve matrix 4] offset slope cosine sine

    # What the fit leaves, as a share of the tone's own RMS
    set left [expr {max(0.0, ($wyy - $offset * $wy - $slope * $wuy - $cosine * $wcy
        - $sine * $wsy) / $w)}]
    set amplitude [expr {hypot($cosine, $sine)}]
    list $amplitude [expr {$amplitude > 0 ? sqrt(2.0 * $left) / $amplitude : Inf}]
}

# Gaussian elimination with partial pivoting on an n by n+1 array, by name
proc wave::solve {name size} {
    upvar 1 $name matrix
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs($matrix($row,$column)) > abs($matrix($pivot,$column))} {
                set pivot $row
            }
        }
        if {!(abs($matrix($pivot,$column)) > 0)} {
            fail "the fit has no unique solution"
        }
        for {set index 0} {$index <= $size} {incr index} {
            set swap $matrix($column,$index)
            set matrix($column,$index) $matrix($pivot,$index)
            set matrix($pivot,$index) $swap
        }
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $column} {
                continue
            }
            set factor [expr {$matrix($row,$column) / $matrix($column,$column)}]
            for {set index $column} {$index <= $size} {incr index} {
                set matrix($row,$index) [expr {$matrix($row,$index) - $factor * $matrix($column,$index)}]
            }
        }
    }
    set result {}
    for {set row 0} {$row < $size} {incr row} {
        set value [expr {$matrix($row,$size) / $matrix($row,$row)}]
        if {![finite $value]} {
            fail "the fit gives $value"
        }
        lappend result $value
    }
    return $result
}

# Edges of a logic waveform
#
# Returns {time direction} pairs in time order, direction rise or fall, with
# each time interpolated where the waveform crosses level.
proc wave::edges {times values level} {
    set result {}
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            x0 [lrange $values 0 end-1] x1 [lrange $values 1 end] {
        if {$x0 < $level && $x1 >= $level} {
            set direction rise
        } elseif {$x0 >= $level && $x1 < $level} {
            set direction fall
        } else {
            continue
        }
        lappend result [list [expr {$t0 + ($level - $x0) * ($t1 - $t0) / ($x1 - $x0)}] $direction]
    }
    return $result
}
