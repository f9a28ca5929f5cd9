# Model parameters from the block runs of model/blocks.sp

source [file join [file dirname [file normalize [info script]]] .. benches post wave.tcl]

namespace eval derive {
    variable boltzmann 1.380649e-23
    variable slopeTolerance 0.2

    # Envelope points, as shares of the final amplitude
    variable envelopeLow 0.1
    variable envelopeHigh 0.9
}

# Band
#
# Corners where the gain falls 3 dB below its peak, below and above the
# peak, interpolated in log frequency. Returns {peak fLow fHigh}.
proc derive::band {frequencies gains} {
    if {[llength $frequencies] != [llength $gains] || [llength $gains] < 3} {
        wave::fail "band needs matching frequency and gain lists of three or more points"
    }
    set peak 0.0
    set peakIndex -1
    set index 0
    foreach gain $gains {
        if {![wave::finite $gain] || $gain < 0} {
            wave::fail "gain $gain at point $index is not a finite magnitude"
        }
        if {$gain > $peak} {
            set peak $gain
            set peakIndex $index
        }
        incr index
    }
    if {!($peak > 0)} {
        wave::fail "the gain is zero over the whole sweep"
    }
    set level [expr {$peak / sqrt(2.0)}]

    set fLow ""
    for {set index $peakIndex} {$index > 0} {incr index -1} {
        if {[lindex $gains $index-1] < $level} {
            set fLow [crossing $frequencies $gains $index-1 $index $level]
            break
        }
    }
    set fHigh ""
    for {set index $peakIndex} {$index < [llength $gains] - 1} {incr index} {
        if {[lindex $gains $index+1] < $level} {
            set fHigh [crossing $frequencies $gains $index $index+1 $level]
            break
        }
    }
    if {$fLow eq ""} {
        wave::fail "the gain does not fall 3 dB below its peak under [lindex $frequencies $peakIndex] Hz"
    }
    if {$fHigh eq ""} {
        wave::fail "the gain does not fall 3 dB below its peak over [lindex $frequencies $peakIndex] Hz"
    }
    list $peak $fLow $fHigh
}

proc derive::crossing {frequencies gains first second level} {
    set f0 [lindex $frequencies $first]
    set f1 [lindex $frequencies $second]
    if {!($f0 > 0 && $f1 > $f0)} {
        wave::fail "frequencies must be positive and rising, got $f0 and $f1"
    }
    set g0 [lindex $gains $first]
    set g1 [lindex $gains $second]
    set share [expr {($level - $g0) / ($g1 - $g0)}]
    expr {exp(log($f0) + $share * (log($f1) - log($f0)))}
}

# First-order high-pass and low-pass magnitudes at one frequency
proc derive::shape {frequency fLow fHigh} {
    set low [expr {$frequency / $fLow}]
    expr {$low / sqrt(1.0 + $low ** 2) / sqrt(1.0 + ($frequency / $fHigh) ** 2)}
}

# Pass-band gain a1 that gives the measured gain at one frequency through
# the model's two corners
proc derive::passband {gain frequency fLow fHigh} {
    if {!($gain > 0)} {
        wave::fail "gain $gain at $frequency Hz is not positive"
    }
    expr {$gain / [shape $frequency $fLow $fHigh]}
}

# Two-tone intercept
#
# One level's amplitudes at the pad node and the mixer node, over the last
# beat period. Returns a dict with the available power per tone, the pad
# amplitude per tone and the output fundamentals and products.
proc derive::twotone {waves f1 f2 rs} {
    lassign $waves times emf pad output
    set stop [lindex $times end]
    set start [expr {$stop - 1.0 / ($f2 - $f1)}]
    set result [dict create]
    foreach {key vector frequency} [list \
            emf1 $emf $f1 emf2 $emf $f2 pad1 $pad $f1 pad2 $pad $f2 \
            out1 $output $f1 out2 $output $f2 \
            outLow $output [expr {2.0 * $f1 - $f2}] \
            outHigh $output [expr {2.0 * $f2 - $f1}]] {
        set amplitude [wave::tone $times $vector $frequency $start $stop]
        wave::resolved "$key at $frequency Hz" $amplitude $vector
        dict set result $key $amplitude
    }
    foreach key [dict keys $result] {
        set $key [dict get $result $key]
    }
    set pad [expr {sqrt($pad1 * $pad2)}]
    dict set result pin [expr {10.0 * log10(($emf1 ** 2 + $emf2 ** 2) / 2.0 / (8.0 * $rs) / 1e-3)}]
    dict set result pad $pad

    # Per side, the pad amplitude where the product would meet its tone
    dict set result padLow [expr {$pad * sqrt($out1 / $outLow)}]
    dict set result padHigh [expr {$pad * sqrt($out2 / $outHigh)}]
    dict set result dbmLow [expr {[wave::dbm [expr {$emf1 ** 2 / (8.0 * $rs)}]] + [wave::db20 $out1 $outLow] / 2.0}]
    dict set result dbmHigh [expr {[wave::dbm [expr {$emf2 ** 2 / (8.0 * $rs)}]] + [wave::db20 $out2 $outHigh] / 2.0}]
    return $result
}

# Intercept from two levels, after checking that both sides rise 3:1.
# Returns {padAmplitude dBm slopeLow slopeHigh}, each the mean of the four
# readings (the pad amplitude as a geometric mean).
proc derive::intercept {first second} {
    variable slopeTolerance
    if {[dict get $first pin] < [dict get $second pin]} {
        set weak $first
        set strong $second
    } else {
        set weak $second
        set strong $first
    }
    set step [expr {[dict get $strong pin] - [dict get $weak pin]}]
    if {$step < 2.0} {
        wave::fail [format "levels %.2f and %.2f dBm are less than 2 dB apart" \
            [dict get $weak pin] [dict get $strong pin]]
    }
    set slopes {}
    foreach product {outLow outHigh} {
        set rise [wave::db20 [dict get $strong $product] [dict get $weak $product]]
        set slope [expr {$rise / $step}]
        if {!(abs($slope - 3.0) <= $slopeTolerance)} {
            wave::fail [format "%s rises %.3g dB per dB from %.2f to %.2f dBm, outside\
                3 +/- %g, so the levels are not in the 3:1 region" $product $slope \
                [dict get $weak pin] [dict get $strong pin] $slopeTolerance]
        }
        lappend slopes $slope
    }
    set logSum 0.0
    set dbmSum 0.0
    foreach level [list $weak $strong] {
        foreach side {Low High} {
            set logSum [expr {$logSum + log([dict get $level pad$side])}]
            set dbmSum [expr {$dbmSum + [dict get $level dbm$side]}]
        }
    }
    list [expr {exp($logSum / 4.0)}] [expr {$dbmSum / 4.0}] {*}$slopes
}

# Own noise at the output
#
# ngspice's source resistor is at the circuit temperature and makes part of
# both densities. The model's density is what the LNA adds with a noiseless
# source, so the source's share 4 k T Rs is taken out of the input-referred
# density. Returns {density noiseFigureDb}.
proc derive::noise {onoise inoise tcircuit rs} {
    variable boltzmann
    foreach {name value} [list onoise $onoise inoise $inoise tcircuit $tcircuit rs $rs] {
        if {![wave::finite $value] || !($value > 0)} {
            wave::fail "$name must be positive, got $value"
        }
    }
    set source [expr {4.0 * $boltzmann * $tcircuit * $rs}]
    set own [expr {$inoise ** 2 - $source}]
    if {!($own > 0)} {
        wave::fail "input noise $inoise V/rtHz is under the source's own noise"
    }
    set density [expr {$onoise * sqrt($own) / $inoise}]
    set figure [expr {10.0 * log10(1.0 + $own / (4.0 * $boltzmann * 290.0 * $rs))}]
    list $density $figure
}

# Enable envelope
#
# Tone amplitude over windows of two periods, one period apart, from the
# enable edge on, against the final amplitude. The delay and time constant
# fit 1 - exp(-(t - delay) / tau) through the first time the envelope
# reaches envelopeLow and the last time it rises through envelopeHigh.
# Returns {delay tau final settle1db}, times from the edge.
proc derive::envelope {times output frequency edge finalStart finalStop} {
    variable envelopeLow
    variable envelopeHigh
    set final [wave::tone $times $output $frequency $finalStart $finalStop]
    wave::resolved "final amplitude" $final $output
    set period [expr {1.0 / $frequency}]
    set low ""
    set high ""
    set settled ""
    set previous 0.0
    for {set index 0} {1} {incr index} {
        set start [expr {$edge + $index * $period}]
        set stop [expr {$start + 2.0 * $period}]
        if {$stop > $finalStart} {
            break
        }
        set share [expr {[wave::tone $times $output $frequency $start $stop] / $final}]
        set middle [expr {$start + $period - $edge}]
        if {$low eq "" && $share >= $envelopeLow} {
            set low $middle
        }
        if {$previous < $envelopeHigh && $share >= $envelopeHigh} {
            set high $middle
        }
        if {$share <= 0 || abs(20.0 * log10($share)) > 1.0} {
            set settled [expr {$stop - $edge}]
        }
        set previous $share
    }
    if {$low eq "" || $high eq "" || $previous < $envelopeHigh} {
        wave::fail "the output does not rise to [expr {100 * $envelopeHigh}]% of its final amplitude before [expr {$finalStart * 1e9}] ns"
    }
    if {$settled eq ""} {
        set settled [expr {2.0 * $period}]
    }
    set tau [expr {($high - $low) / log((1.0 - $envelopeLow) / (1.0 - $envelopeHigh))}]
    if {!($tau > 0)} {
        set tau $period
    }
    set delay [expr {$low + $tau * log(1.0 - $envelopeLow)}]
    if {$delay < 0} {
        set delay 0.0
    }
    list $delay $tau $final $settled
}

# Tone gain from one node to another over whole periods
proc derive::gain {times input output frequency start stop} {
    set in [wave::tone $times $input $frequency $start $stop]
    set out [wave::tone $times $output $frequency $start $stop]
    wave::resolved "input at $frequency Hz" $in $input
    wave::resolved "output at $frequency Hz" $out $output
    list [wave::db20 $out $in] $in
}

# First rising crossing of half the enable swing
proc derive::edge {times enable} {
    set level [expr {0.5 * [tcl::mathfunc::max {*}$enable]}]
    if {!($level > 0)} {
        wave::fail "en never rises"
    }
    wave::cross $times $enable $level rising
}

# Echoed figures of an ngspice log, as a dict. Each name must appear once.
proc derive::echoes {path names} {
    if {[catch {open $path r} channel]} {
        wave::fail "cannot open $path: $channel"
    }
    set text [read $channel]
    close $channel
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$} $line -> name value] && $name in $names} {
            if {[dict exists $result $name]} {
                wave::fail "$path prints $name twice"
            }
            dict set result $name [wave::number $name $value]
        }
    }
    foreach name $names {
        if {![dict exists $result $name]} {
            wave::fail "$path does not print $name"
        }
    }
    return $result
}
