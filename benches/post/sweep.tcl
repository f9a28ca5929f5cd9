#!/usr/bin/env tclsh
# Tone and product levels of one sweep run, one tone or two

source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval sweep {
    # Mixer input resistance that the output power is taken into
    variable loadOhms 2000.0

    # A drive tone counts as absent below this share of the strongest one
    variable absent 1e-3

    # Two tones must be this close in level to count as one pair
    variable pairTolerance 0.1
}

# Output power in dBm of an amplitude across the mixer input resistance
proc sweep::outputDbm {amplitude} {
    variable loadOhms
    wave::dbm [expr {$amplitude ** 2 / (2.0 * $loadOhms)}]
}

# Available power in dBm of an EMF amplitude behind the source resistance
proc sweep::availableDbm {emf rs} {
    wave::dbm [expr {$emf ** 2 / (8.0 * $rs)}]
}

# The resolution that wave::resolved holds an amplitude to
proc sweep::floor {values} {
    set largest 0.0
    foreach value $values {
        set largest [expr {max($largest, abs($value))}]
    }
    expr {1e-6 * $largest}
}

# Window of the last beat period of the two-tone frequencies, which holds
# whole periods of every multiple of the beat, the single tone included
proc sweep::window {times f1 f2} {
    set stop [lindex $times end]
    list [expr {$stop - 1.0 / ($f2 - $f1)}] $stop
}

# Levels of one run
#
# waves is {times emf pad output}. The drive is recognised from the EMF, so a
# run whose sources do not match either drive fails. Returns a dict with
# tones (1 or 2), pin_dbm, fund_dbm, gain_db and, for two tones, the product
# amplitudes and whether each is resolved.
proc sweep::measure {name waves rs f0 f1 f2} {
    variable absent
    variable pairTolerance
    lassign $waves times emf pad output
    lassign [window $times $f1 $f2] start stop

    # Drive
    set single [wave::tone $times $emf $f0 $start $stop]
    set first [wave::tone $times $emf $f1 $start $stop]
    set second [wave::tone $times $emf $f2 $start $stop]
    set strongest [expr {max($single, $first, $second)}]
    wave::resolved "$name EMF" $strongest $emf
    if {$first < $absent * $strongest && $second < $absent * $strongest} {
        set frequencies [list $f0]
        set drives [list $single]
    } elseif {$single < $absent * $strongest
            && abs([wave::db20 $first $second]) <= $pairTolerance} {
        set frequencies [list $f1 $f2]
        set drives [list $first $second]
    } else {
        wave::fail [format "%s is driven at %.4g, %.4g and %.4g V at %g, %g and %g MHz,\
            neither one tone nor two equal ones" $name $single $first $second \
            [expr {$f0 / 1e6}] [expr {$f1 / 1e6}] [expr {$f2 / 1e6}]]
    }

    # Tones at the pad and the output
    set pins {}
    set funds {}
    set gains {}
    set outputs {}
    foreach frequency $frequencies drive $drives {
        set label [format "%g MHz" [expr {$frequency / 1e6}]]
        set padTone [wave::resolved "$name pad at $label" \
            [wave::tone $times $pad $frequency $start $stop] $pad]
        set outTone [wave::resolved "$name output at $label" \
            [wave::tone $times $output $frequency $start $stop] $output]
        lappend pins [availableDbm $drive $rs]
        lappend funds [outputDbm $outTone]
        lappend gains [wave::db20 $outTone $padTone]
        lappend outputs $outTone
    }
    set count [llength $frequencies]
    set result [dict create \
        tones $count \
        pin_dbm [expr {[tcl::mathop::+ {*}$pins] / $count}] \
        fund_dbm [expr {[tcl::mathop::+ {*}$funds] / $count}] \
        gain_db [expr {[tcl::mathop::+ {*}$gains] / $count}]]
    if {$count == 1} {
        return $result
    }

    # Third-order products, each read against the tone beside it
    set floor [floor $output]
    foreach side {low high} product [list [expr {2.0 * $f1 - $f2}] [expr {2.0 * $f2 - $f1}]] \
            tone $outputs pin $pins {
        set amplitude [wave::tone $times $output $product $start $stop]
        dict set result ${side}_amplitude $amplitude
        dict set result ${side}_frequency $product
        dict set result ${side}_resolved [expr {$amplitude > $floor}]
        if {$amplitude > 0} {
            dict set result im3_${side}_dbm [outputDbm $amplitude]
            dict set result iip3_${side}_dbm [expr {$pin + [wave::db20 $tone $amplitude] / 2.0}]
        }
    }
    return $result
}

# Figures of a two-tone run, failing on a product lost in the data
proc sweep::products {name result} {
    foreach side {low high} label {{2 F1 - F2} {2 F2 - F1}} {
        if {![dict get $result ${side}_resolved]} {
            wave::fail [format "%s output at %s amplitude %.4g is below the resolution of the data" \
                $name $label [dict get $result ${side}_amplitude]]
        }
    }
    list \
        im3_dbm [expr {max([dict get $result im3_low_dbm], [dict get $result im3_high_dbm])}] \
        im3_low_dbm [dict get $result im3_low_dbm] \
        im3_high_dbm [dict get $result im3_high_dbm] \
        iip3_dbm [expr {min([dict get $result iip3_low_dbm], [dict get $result iip3_high_dbm])}]
}

# Reads one run file and checks the tone frequencies
proc sweep::run {path rs f0 f1 f2} {
    if {!($f2 > $f1 && 2.0 * $f1 > $f2)} {
        wave::fail "tones must satisfy F1 < F2 < 2 F1, got $f1 and $f2"
    }
    measure [file tail $path] [wave::read $path 3] $rs $f0 $f1 $f2
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    wave::main sweep {
        if {[llength $argv] != 5} {
            wave::fail "usage: sweep.tcl FILE F0 F1 F2 RS"
        }
        lassign $argv path f0Text f1Text f2Text rsText
        if {$path eq ""} {
            wave::fail "empty data file name"
        }
        set f0 [wave::positive F0 $f0Text]
        set f1 [wave::positive F1 $f1Text]
        set f2 [wave::positive F2 $f2Text]
        set rs [wave::positive RS $rsText]
        set path [wave::datafile $path ""]
        set result [sweep::run $path $rs $f0 $f1 $f2]

        set figures [list \
            tones [dict get $result tones] \
            pin_dbm [dict get $result pin_dbm] \
            fund_dbm [dict get $result fund_dbm] \
            gain_db [dict get $result gain_db]]
        if {[dict get $result tones] == 2} {
            lappend figures {*}[sweep::products [file tail $path] $result]
        }
        wave::report $figures
    }
}
