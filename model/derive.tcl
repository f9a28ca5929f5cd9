# Model parameters from the block runs of model/blocks.sp

source [file join [file dirname [file normalize [info script]]] .. benches post wave.tcl]

namespace eval derive {
    variable boltzmann 1.380649e-23
    variable slopeTolerance 0.2

    # Envelope points, as shares of the final amplitude
    variable envelopeLow 0.1
    variable envelopeHigh 0.9

    # Range step: readings over four periods, a period apart, the residual
    # of a clean reading, and the least rest of the step that the tail fit
    # takes, as a share of the step in dB. The tone's harmonics leave a
    # residual near 0.04 at the mixer node.
    variable readingPeriods 4
    variable residualLimit 0.2
    variable tailFloor 0.01
    variable tailPoints 3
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
# One level's amplitudes at the pad node and the output, over the last beat
# period. Returns a dict with the available power per tone, the pad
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

# Tone amplitude on a drifting node
#
# After an enable edge or a range toggle the mixer node carries a DC step
# that decays with the mixer coupling (50 pF into 2 kohm). A window mean
# leaves the slope of that drift in the tone, so the tone is fitted together
# with an offset and a slope (wave::fit). Returns the amplitude.
proc derive::tone {times values frequency start stop} {
    lindex [fit $times $values $frequency $start $stop] 0
}

# The same fit over whole periods, returning {amplitude residual}
proc derive::fit {times values frequency start stop} {
    set periods [expr {($stop - $start) * $frequency}]
    if {$periods < 0.5 || abs($periods - round($periods)) > 1e-6 * max(1.0, $periods)} {
        wave::fail "window $start to $stop does not hold whole periods of $frequency Hz"
    }
    wave::fit $times $values $frequency $start $stop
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
    set final [tone $times $output $frequency $finalStart $finalStop]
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
        set share [expr {[tone $times $output $frequency $start $stop] / $final}]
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

# Range step
#
# Gain readings over readingPeriods periods, a period apart, from the one
# that ends at the toggle until stop, against the settled gains in dB of
# the range left and the range entered. A reading that straddles the step,
# or the DC step that comes with it, leaves more than residualLimit of the
# tone unfitted and is not clean. The delay is the middle of the gap between
# the last clean reading short of half way (in amplitude) and the first
# clean one past it. The tail is the rest of the step in dB, as {time rest}
# pairs from the clean readings that start a period or more after that
# first one, while the rest stays over tailFloor. Settling is the end of the
# last reading more than 1 dB from the range entered. Returns a dict of
# delay, settle and tail, times from the toggle.
proc derive::rangeReadings {times input output frequency toggle stop from to} {
    variable readingPeriods
    variable residualLimit
    variable tailFloor
    foreach {name value} [list toggle $toggle stop $stop from $from to $to] {
        if {![wave::finite $value]} {
            wave::fail "range step: $name must be a number, got \"$value\""
        }
    }
    set step [expr {$to - $from}]
    if {abs($step) < 1.0} {
        wave::fail [format "the ranges are %.3g dB apart, under 1 dB" $step]
    }
    set period [expr {1.0 / $frequency}]
    set width [expr {$readingPeriods * $period}]
    set amplitudeFrom [expr {10.0 ** ($from / 20.0)}]
    set amplitudeTo [expr {10.0 ** ($to / 20.0)}]
    set inputFloor [expr {1e-6 * [largest $input]}]
    set outputFloor [expr {1e-6 * [largest $output]}]

    set short ""
    set past ""
    set settle 0.0
    set tail {}
    set tailOpen 1
    set count 0
    for {set index 0} {1} {incr index} {
        set start [expr {$toggle - $width + $index * $period}]
        set end [expr {$start + $width}]
        if {$end > $stop} {
            break
        }
        lassign [fit $times $input $frequency $start $end] in inputLeft
        lassign [fit $times $output $frequency $start $end] out outputLeft
        if {!($in > $inputFloor && $out > $outputFloor)} {
            wave::fail "the tone from $start s to $end s is below the resolution of the data"
        }
        set reading [wave::db20 $out $in]
        set clean [expr {$inputLeft <= $residualLimit && $outputLeft <= $residualLimit}]
        set share [expr {($out / $in - $amplitudeFrom) / ($amplitudeTo - $amplitudeFrom)}]
        if {$index == 0 && !($clean && $share < 0.5)} {
            wave::fail "the reading that ends at the toggle at $toggle s is not clean at $from dB"
        }
        if {abs($reading - $to) > 1.0} {
            set settle [expr {$end - $toggle}]
        }
        if {$clean && $past eq ""} {
            if {$share < 0.5} {
                set short $end
            } else {
                set past $start
            }
        } elseif {$clean && $tailOpen && $start >= $past + $period} {
            set rest [expr {($to - $reading) / $step}]
            if {$rest >= $tailFloor} {
                lappend tail [list [expr {$start + 0.5 * $width - $toggle}] $rest]
            } else {
                set tailOpen 0
            }
        }
        set last $reading
        incr count
    }
    if {$count < 2} {
        wave::fail "the range step from $toggle s to $stop s holds $count readings"
    }
    if {$past eq ""} {
        wave::fail "no clean reading is half way from $from dB to $to dB before $stop s"
    }
    if {abs($last - $to) > 1.0} {
        wave::fail [format "the gain ends %.3g dB from %.3g dB at %g s" \
            [expr {$last - $to}] $to $stop]
    }
    dict create delay [expr {max(0.0, 0.5 * ($short + $past) - $toggle)}] settle $settle tail $tail
}

# Range run
#
# low_gain falls at the first toggle, to the high range, and rises at the
# second, both after the end of the low-range window. Returns their times
# at half the swing.
proc derive::toggles {times range windowStop} {
    set level [expr {0.5 * [tcl::mathfunc::max {*}$range]}]
    if {!($level > 0)} {
        wave::fail "low_gain never rises"
    }
    set toHigh [wave::cross $times $range $level falling]
    set toLow [wave::cross $times $range $level rising $toHigh]
    if {$toHigh < $windowStop} {
        wave::fail "low_gain falls at $toHigh s, inside the low-range window ending at $windowStop s"
    }
    list $toHigh $toLow
}

# Tail of the range steps
#
# Fits the rest of the step with (1 - jump) exp(-(t - delay) / tau) through
# the tail points of one or more steps, each {time rest} with the time from
# the toggle, by least squares on the logarithm. With fewer than tailPoints
# points the step is taken as done at once (jump 1, tau one period of the
# given frequency). Returns {jump tau}.
proc derive::rangeTail {tails delay frequency} {
    variable tailPoints
    set points [concat {*}$tails]
    if {[llength $points] < $tailPoints} {
        return [list 1.0 [expr {1.0 / $frequency}]]
    }
    set sumTime 0.0
    set sumLog 0.0
    foreach point $points {
        lassign $point time rest
        if {![wave::finite $time] || ![wave::finite $rest] || !($rest > 0)} {
            wave::fail "tail point \"$point\" is not a time and a positive rest"
        }
        set sumTime [expr {$sumTime + $time - $delay}]
        set sumLog [expr {$sumLog + log($rest)}]
    }
    set count [llength $points]
    set meanTime [expr {$sumTime / $count}]
    set meanLog [expr {$sumLog / $count}]
    set spread 0.0
    set covariance 0.0
    foreach point $points {
        lassign $point time rest
        set spread [expr {$spread + ($time - $delay - $meanTime) ** 2}]
        set covariance [expr {$covariance + ($time - $delay - $meanTime) * (log($rest) - $meanLog)}]
    }
    if {!($spread > 0)} {
        wave::fail "the tail points all fall at one time"
    }
    set slope [expr {$covariance / $spread}]
    if {!($slope < 0)} {
        wave::fail "the rest of the range step does not decay"
    }
    set start [expr {exp($meanLog - $slope * $meanTime)}]
    list [expr {max(0.0, 1.0 - $start)}] [expr {-1.0 / $slope}]
}

proc derive::largest {values} {
    set result 0.0
    foreach value $values {
        set result [expr {max($result, abs($value))}]
    }
    return $result
}

# Larger of two or more figures, each of which must be finite
proc derive::worst {args} {
    if {[llength $args] == 0} {
        wave::fail "no figure to take the worst of"
    }
    foreach value $args {
        if {![wave::finite $value]} {
            wave::fail "figure \"$value\" is not a finite number"
        }
    }
    tcl::mathfunc::max {*}$args
}

# Tone gain from one node to another over whole periods
proc derive::gain {times input output frequency start stop} {
    set in [tone $times $input $frequency $start $stop]
    set out [tone $times $output $frequency $start $stop]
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
