#!/usr/bin/env tclsh
# Two-tone input intercept from the iip3 testbench waveforms at two levels

source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval iip3 {
    variable slopeTolerance 0.2
    variable leastStep 2.0
}

# Tones, products and intercepts of one data file, over its last beat period
proc iip3::level {path waves f1 f2 rs} {
    lassign $waves times emf output
    set lowProduct [expr {2.0 * $f1 - $f2}]
    set highProduct [expr {2.0 * $f2 - $f1}]

    set stop [lindex $times end]
    set start [expr {$stop - 1.0 / ($f2 - $f1)}]

    # Tone amplitudes
    set emf1 [wave::tone $times $emf $f1 $start $stop]
    set emf2 [wave::tone $times $emf $f2 $start $stop]
    set out1 [wave::tone $times $output $f1 $start $stop]
    set out2 [wave::tone $times $output $f2 $start $stop]
    set outLow [wave::tone $times $output $lowProduct $start $stop]
    set outHigh [wave::tone $times $output $highProduct $start $stop]
    set name [file tail $path]
    wave::resolved "$name EMF at F1" $emf1 $emf
    wave::resolved "$name EMF at F2" $emf2 $emf
    wave::resolved "$name output at F1" $out1 $output
    wave::resolved "$name output at F2" $out2 $output
    wave::resolved "$name output at 2 F1 - F2" $outLow $output
    wave::resolved "$name output at 2 F2 - F1" $outHigh $output

    # Available power per tone
    set pin1 [wave::dbm [expr {$emf1 ** 2 / (8.0 * $rs)}]]
    set pin2 [wave::dbm [expr {$emf2 ** 2 / (8.0 * $rs)}]]

    # Gain from the matched input, where the pad sees half the EMF
    set gain1 [wave::db20 $out1 [expr {0.5 * $emf1}]]
    set gain2 [wave::db20 $out2 [expr {0.5 * $emf2}]]

    dict create \
        pin [expr {0.5 * ($pin1 + $pin2)}] \
        iip3Low [expr {$pin1 + [wave::db20 $out1 $outLow] / 2.0}] \
        iip3High [expr {$pin2 + [wave::db20 $out2 $outHigh] / 2.0}] \
        im3Low [wave::db20 $outLow 1.0] \
        im3High [wave::db20 $outHigh 1.0] \
        gain [expr {0.5 * ($gain1 + $gain2)}]
}

# IM3 slope in dB per dB between the weak and the strong level
proc iip3::slope {weak strong product label} {
    variable slopeTolerance
    set rise [expr {[dict get $strong $product] - [dict get $weak $product]}]
    set slope [expr {$rise / ([dict get $strong pin] - [dict get $weak pin])}]
    if {!(abs($slope - 3.0) <= $slopeTolerance)} {
        wave::fail [format "IM3 at %s rises %.3g dB per dB from %.2f to %.2f dBm,\
            outside 3 +/- %g, so neither level reads an intercept" $label $slope \
            [dict get $weak pin] [dict get $strong pin] $slopeTolerance]
    }
    return $slope
}

# Intercept of one pair of levels, as {worst figures} where figures are the
# name and value pairs of the two-file form after iip3_dbm
proc iip3::intercept {firstPath secondPath f1 f2 rs} {
    variable leastStep
    set paths {}
    set waves {}
    foreach path [list $firstPath $secondPath] {
        if {$path eq ""} {
            wave::fail "empty data file name"
        }
        lappend paths [wave::datafile $path ""]
        lappend waves [wave::read [lindex $paths end] 2]
    }
    set levels [lmap path $paths wave $waves {level $path $wave $f1 $f2 $rs}]

    # Either file may hold the weaker level
    lassign [lsort -command {apply {{a b} {
        expr {[dict get $a pin] < [dict get $b pin] ? -1 : 1}
    }}} $levels] weak strong
    set step [expr {[dict get $strong pin] - [dict get $weak pin]}]
    if {$step < $leastStep} {
        wave::fail [format "input levels %.2f and %.2f dBm are less than %g dB apart" \
            [dict get $weak pin] [dict get $strong pin] $leastStep]
    }

    set slopeLow [slope $weak $strong im3Low "2 F1 - F2"]
    set slopeHigh [slope $weak $strong im3High "2 F2 - F1"]

    # The figure is the worst of the four intercepts. A slope a little under 3
    # makes the strong level read high, one a little over 3 the weak level.
    set worst [expr {min([dict get $weak iip3Low], [dict get $weak iip3High],
        [dict get $strong iip3Low], [dict get $strong iip3High])}]

    list $worst [list \
        im3_low_slope $slopeLow \
        im3_high_slope $slopeHigh \
        weak_pin_dbm [dict get $weak pin] \
        weak_iip3_low_dbm [dict get $weak iip3Low] \
        weak_iip3_high_dbm [dict get $weak iip3High] \
        weak_gain_tone_db [dict get $weak gain] \
        strong_pin_dbm [dict get $strong pin] \
        strong_iip3_low_dbm [dict get $strong iip3Low] \
        strong_iip3_high_dbm [dict get $strong iip3High] \
        strong_gain_tone_db [dict get $strong gain]]
}

# Named groups, each --range NAME FILE1 FILE2, as {name first second ...}
proc iip3::groups {arguments} {
    set result {}
    set names {}
    while {[llength $arguments] > 0} {
        if {[llength $arguments] < 4 || [lindex $arguments 0] ne "--range"} {
            wave::fail "usage: iip3.tcl --range NAME FILE1 FILE2 ?--range NAME FILE1 FILE2 ...? F1 F2 RS"
        }
        set arguments [lassign $arguments flag name first second]
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
            wave::fail "range name must be letters, digits and _, got \"$name\""
        }
        if {$name in $names} {
            wave::fail "range $name is given twice"
        }
        lappend names $name
        lappend result $name $first $second
    }
    return $result
}

wave::main iip3 {
    set grouped [expr {[lindex $argv 0] eq "--range"}]
    if {!$grouped && [llength $argv] != 5} {
        wave::fail "usage: iip3.tcl FILE1 FILE2 F1 F2 RS"
    }
    if {$grouped && [llength $argv] < 7} {
        wave::fail "usage: iip3.tcl --range NAME FILE1 FILE2 ?--range NAME FILE1 FILE2 ...? F1 F2 RS"
    }
    lassign [lrange $argv end-2 end] f1Text f2Text rsText
    set f1 [wave::positive F1 $f1Text]
    set f2 [wave::positive F2 $f2Text]
    set rs [wave::positive RS $rsText]
    if {!($f2 > $f1 && 2.0 * $f1 > $f2)} {
        wave::fail "tones must satisfy F1 < F2 < 2 F1, got $f1 and $f2"
    }

    if {!$grouped} {
        lassign $argv firstPath secondPath
        lassign [iip3::intercept $firstPath $secondPath $f1 $f2 $rs] worst figures
        wave::report [list iip3_dbm $worst {*}$figures]
    } else {
        # Every group must pass its own slope check, and the figure is the
        # worst intercept of them all
        set worsts {}
        set figures {}
        foreach {name firstPath secondPath} [iip3::groups [lrange $argv 0 end-3]] {
            if {[catch {iip3::intercept $firstPath $secondPath $f1 $f2 $rs} result]} {
                wave::fail "range $name: $result"
            }
            lassign $result worst groupFigures
            lappend worsts iip3_${name}_dbm $worst
            foreach {figure value} $groupFigures {
                lappend figures ${name}_$figure $value
            }
        }
        set overall [tcl::mathfunc::min {*}[dict values $worsts]]
        wave::report [list iip3_dbm $overall {*}$worsts {*}$figures]
    }
}
