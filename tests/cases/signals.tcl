# Test waveforms with known answers, written in wrdata format

namespace eval signals {
    variable seed 1
    variable pi [expr {acos(-1)}]
    # Two-tone grids are fine enough that the jittered trapezoid sums leak
    # the tones into the product bins at about -115 dB only
    variable twoTonePoints 192
}

# Step jitter
#
# A fixed-seed LCG keeps every grid the same from run to run.
proc signals::random {} {
    variable seed
    set seed [expr {(1103515245 * $seed + 12345) % 2147483648}]
    expr {double($seed) / 2147483648.0}
}

# Non-uniform time grid from 0 to stop, steps between half and one and a
# half times the nominal step
proc signals::grid {stop step} {
    variable seed 1
    set times {0.0}
    set time 0.0
    while {1} {
        set time [expr {$time + $step * (0.5 + [random])}]
        if {$time >= $stop} {
            break
        }
        lappend times $time
    }
    lappend times $stop
    return $times
}

# Sum of tones, each as {frequency amplitude phase}
proc signals::tones {times tones {offset 0.0}} {
    variable pi
    set values {}
    foreach time $times {
        set value $offset
        foreach tone $tones {
            lassign $tone frequency amplitude phase
            set value [expr {$value + $amplitude * cos(2.0 * $pi * $frequency * $time + $phase)}]
        }
        lappend values $value
    }
    return $values
}

# Writing wrdata files
proc signals::write {path times args} {
    set channel [open $path w]
    set count [llength $times]
    for {set index 0} {$index < $count} {incr index} {
        set time [lindex $times $index]
        set row {}
        foreach values $args {
            lappend row [format %.6e $time] [format %.6e [lindex $values $index]]
        }
        puts $channel " [join $row { }]"
    }
    close $channel
    return $path
}

# Two-tone test of a memoryless odd polynomial
#
# The polynomial acts on the pad voltage, half the EMF of the matched source,
# as a1 x - a3 x^3 + a5 x^5. Returns the closed-form intercept of its cubic.
proc signals::polynomial {path f1 f2 rs amplitude a1 a3 {a5 0.0}} {
    variable twoTonePoints
    set times [grid 105e-9 [expr {1.0 / ($f2 * $twoTonePoints)}]]
    set emf [tones $times [list [list $f1 [expr {2.0 * $amplitude}] 0.0] \
        [list $f2 [expr {2.0 * $amplitude}] 0.7]]]
    set output {}
    foreach value $emf {
        set pad [expr {0.5 * $value}]
        lappend output [expr {0.6 + $a1 * $pad - $a3 * $pad ** 3 + $a5 * $pad ** 5}]
    }
    write $path $times $emf $output
    intercept $a1 $a3 $rs
}

# Closed-form intercept of the cubic in dBm of available power
proc signals::intercept {a1 a3 rs} {
    set amplitude [expr {sqrt(4.0 * $a1 / (3.0 * abs($a3)))}]
    expr {10.0 * log10($amplitude ** 2 / (2.0 * $rs) / 1e-3)}
}

# Intercept that one level of the cubic reads, with the fundamental
# compressed by 9/4 a3 A^3 at pad amplitude A
proc signals::reading {a1 a3 rs amplitude} {
    set pin [expr {10.0 * log10((2.0 * $amplitude) ** 2 / (8.0 * $rs) / 1e-3)}]
    set fundamental [expr {abs($a1 * $amplitude - 2.25 * $a3 * $amplitude ** 3)}]
    set product [expr {abs(0.75 * $a3 * $amplitude ** 3)}]
    expr {$pin + 10.0 * log10($fundamental / $product)}
}

# IM3 slope of the polynomial between two pad amplitudes, in dB per dB. Each
# product is 3/4 a3 A^3 from the cube and 25/8 a5 A^5 from the fifth power.
proc signals::slope {a3 a5 weak strong} {
    set products [lmap amplitude [list $weak $strong] {
        expr {abs(-0.75 * $a3 * $amplitude ** 3 + 3.125 * $a5 * $amplitude ** 5)}
    }]
    expr {log10([lindex $products 1] / [lindex $products 0]) / log10($strong / $weak)}
}

# Two tones with products of chosen size on each side
#
# Returns {low high}, the intercept in dBm on each side.
proc signals::products {path f1 f2 rs amplitude gain low high} {
    variable twoTonePoints
    set times [grid 105e-9 [expr {1.0 / ($f2 * $twoTonePoints)}]]
    set emf [tones $times [list [list $f1 [expr {2.0 * $amplitude}] 0.0] \
        [list $f2 [expr {2.0 * $amplitude}] 0.3]]]
    set output [tones $times [list \
        [list $f1 [expr {$gain * $amplitude}] 0.1] \
        [list $f2 [expr {$gain * $amplitude}] 0.4] \
        [list [expr {2 * $f1 - $f2}] $low 1.1] \
        [list [expr {2 * $f2 - $f1}] $high 2.3]]]
    write $path $times $emf $output
    set pin [expr {10.0 * log10((2.0 * $amplitude) ** 2 / (8.0 * $rs) / 1e-3)}]
    set fundamental [expr {$gain * $amplitude}]
    list [expr {$pin + 10.0 * log10($fundamental / $low)}] \
        [expr {$pin + 10.0 * log10($fundamental / $high)}]
}

# Two levels of the same tones whose products rise with chosen slopes
#
# The strong level is step dB above the weak one, the fundamentals rise 1:1
# and each product by its slope in dB per dB. Returns the four intercepts
# {weakLow weakHigh strongLow strongHigh} in dBm.
proc signals::levels {weakPath strongPath f1 f2 rs amplitude step gain low high slopeLow slopeHigh} {
    set scale [expr {10.0 ** ($step / 20.0)}]
    set strongLow [expr {$low * $scale ** $slopeLow}]
    set strongHigh [expr {$high * $scale ** $slopeHigh}]
    concat [products $weakPath $f1 $f2 $rs $amplitude $gain $low $high] \
        [products $strongPath $f1 $f2 $rs [expr {$amplitude * $scale}] $gain $strongLow $strongHigh]
}

# Enable edge and enveloped tone
#
# The envelope is a lambda of the time since the edge, zero before it. The
# enable ramps over 1 ns with its midpoint at the edge.
proc signals::wake {path edge frequency envelope {stop 200e-9} {falling 0}} {
    variable pi
    set times [grid $stop [expr {1.0 / ($frequency * 40)}]]
    set enable {}
    set output {}
    foreach time $times {
        set ramp [expr {min(1.0, max(0.0, ($time - $edge) / 1e-9 + 0.5))}]
        if {$falling} {
            set ramp [expr {1.0 - $ramp}]
        }
        lappend enable [expr {1.8 * $ramp}]
        set since [expr {$time - $edge}]
        set amplitude [expr {$since > 0 ? [apply $envelope $since] : 0.0}]
        lappend output [expr {0.9 + $amplitude * sin(2.0 * $pi * $frequency * $time)}]
    }
    write $path $times $enable $output
}

# Settling time of an envelope, from a fine scan
#
# Returns the last time since the edge where the envelope is outside the
# tolerance of its final value.
proc signals::settled {envelope final tolerance {stop 200e-9}} {
    set last 0.0
    for {set time 1e-11} {$time < $stop} {set time [expr {$time + 1e-11}]} {
        set amplitude [apply $envelope $time]
        if {$amplitude <= 0 || abs(20.0 * log10($amplitude / $final)) > $tolerance} {
            set last $time
        }
    }
    return $last
}

# Enable toggled several times
#
# Each on time is {rise fall envelope}. An empty rise means en is high from
# the start, and an empty fall that it stays high to the end. The envelope is
# a lambda of the time since the rise, and the output is silent while en is
# low. Every edge ramps over 1 ns with its midpoint at the given time.
proc signals::toggles {path frequency stop ontimes} {
    variable pi
    set times [grid $stop [expr {1.0 / ($frequency * 40)}]]
    set enable {}
    set output {}
    foreach time $times {
        set level 0.0
        set amplitude 0.0
        foreach ontime $ontimes {
            lassign $ontime rise fall envelope
            set up [expr {$rise eq "" ? 1.0
                : min(1.0, max(0.0, ($time - $rise) / 1e-9 + 0.5))}]
            set down [expr {$fall eq "" ? 1.0
                : min(1.0, max(0.0, ($fall - $time) / 1e-9 + 0.5))}]
            set level [expr {max($level, $up * $down)}]
            set since [expr {$rise eq "" ? $time : $time - $rise}]
            if {$since > 0 && ($fall eq "" || $time < $fall)} {
                set amplitude [apply $envelope $since]
            }
        }
        lappend enable [expr {1.8 * $level}]
        lappend output [expr {0.9 + $amplitude * sin(2.0 * $pi * $frequency * $time)}]
    }
    write $path $times $enable $output
}

# Sweep run of a memoryless odd polynomial
#
# Writes the EMF, the pad voltage (half the EMF, as from a matched source)
# and an output of a1 x - a3 x^3 + a5 x^5 of the pad voltage x. The drive is
# one tone at f0 or two at f1 and f2 (tones 1 or 2), of level dBm available
# power per tone. Extra output tones come as {frequency amplitude phase}.
# The grid is uniform, as the linearized deck output is, so that the tones
# leak nothing into the product bins, and both voltages are centred on zero
# as the deck writes them.
proc signals::sweepRun {path tones level f0 f1 f2 rs a1 a3 {a5 0.0} {extra {}}} {
    set emfAmplitude [expr {sqrt(8.0 * $rs * 1e-3 * 10.0 ** ($level / 10.0))}]
    set drive [expr {$tones == 1 ? [list [list $f0 $emfAmplitude 0.2]]
        : [list [list $f1 $emfAmplitude 0.0] [list $f2 $emfAmplitude 0.7]]}]
    set times {}
    for {set index 0} {$index <= 5250} {incr index} {
        lappend times [expr {$index * 2e-11}]
    }
    set emf [tones $times $drive]
    set added [tones $times $extra]
    set pad {}
    set output {}
    foreach value $emf more $added {
        set x [expr {0.5 * $value}]
        lappend pad $x
        lappend output [expr {$a1 * $x - $a3 * $x ** 3 + $a5 * $x ** 5 + $more}]
    }
    write $path $times $emf $pad $output
}

# Pad amplitude of level dBm available per tone
proc signals::padAmplitude {level rs} {
    expr {0.5 * sqrt(8.0 * $rs * 1e-3 * 10.0 ** ($level / 10.0))}
}

# Input compression point of the cubic, in dBm of available power
proc signals::compressionPoint {a1 a3 rs} {
    set amplitude [expr {sqrt(4.0 / 3.0 * $a1 / $a3 * (1.0 - 10.0 ** (-0.05)))}]
    expr {10.0 * log10($amplitude ** 2 / (2.0 * $rs) / 1e-3)}
}

# Gain range toggled under a steady input tone
#
# low_gain starts at level start (0 or 1, times 1.8 V) and goes to the other
# level at each edge, ramping over 1 ns with its midpoint at the edge time.
# rfin is a 10 mV tone on 0.45 V. The mixer node carries the tone times a
# gain and a DC step at each edge that follows the ramp and then decays with
# tau. gains holds one lambda a segment, of the time since the segment
# began (the edge, or zero for the first), and steps one signed step in
# volts an edge. The phase of the mixer tone is chosen so that the slope of
# a step leaks into it in phase at 600 MHz, about 0.65 dB for 0.4 V and
# 105 ns, where a fit that takes out the mean alone would go wrong.
proc signals::range {path frequency stop edges gains steps {tau 105e-9} {start 0}} {
    variable pi
    set times [grid $stop [expr {1.0 / ($frequency * 40)}]]
    set control {}
    set input {}
    set output {}
    foreach time $times {
        set level $start
        set value $start
        set gain [lindex $gains 0]
        set since $time
        set offset 0.0
        foreach edge $edges step $steps next [lrange $gains 1 end] {
            set ramp [expr {min(1.0, max(0.0, ($time - $edge) / 1e-9 + 0.5))}]
            set target [expr {1 - $level}]
            if {$ramp > 0} {
                set value [expr {$level + ($target - $level) * $ramp}]
            }
            set level $target
            if {$time >= $edge} {
                set gain $next
                set since [expr {$time - $edge}]
            }
            set offset [expr {$offset + $step * $ramp * exp(-max(0.0, $time - $edge) / $tau)}]
        }
        set phase [expr {2.0 * $pi * $frequency * $time}]
        lappend control [expr {1.8 * $value}]
        lappend input [expr {0.45 + 0.01 * cos($phase + 0.3)}]
        lappend output [expr {$offset + 0.01 * [apply $gain $since] * cos($phase + 2.6)}]
    }
    write $path $times $control $input $output
}

# Mean over from to of the DC steps that signals::range puts on the mixer
# node, for a window clear of every ramp
proc signals::stepMean {edges steps tau from to} {
    set sum 0.0
    foreach edge $edges step $steps {
        if {$edge < $from} {
            set sum [expr {$sum + $step * $tau / ($to - $from)
                * (exp(-($from - $edge) / $tau) - exp(-($to - $edge) / $tau))}]
        }
    }
    return $sum
}
