# Model parameter derivation against signals with known answers

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model derive.tcl]
source [file join $root tests cases signals.tcl]

set pi [expr {acos(-1)}]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc relative {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc refusal {body} {
    if {[catch {uplevel 1 $body} message options]} {
        return [lindex [dict get $options -errorcode] 0]
    }
    return "accepted"
}

# First-order band on a log grid, 40 points a decade
proc bandSweep {a1 fLow fHigh} {
    set frequencies {}
    set gains {}
    for {set index 0} {$index <= 200} {incr index} {
        set frequency [expr {1e5 * pow(10.0, $index / 40.0)}]
        lappend frequencies $frequency
        lappend gains [expr {$a1 * [derive::shape $frequency $fLow $fHigh]}]
    }
    list $frequencies $gains
}

# Two tones of equal amplitude through a1 x + a3 x^3
proc twoTone {amplitude a1 a3} {
    set stop 320e-9
    set times {}
    for {set index 0} {$index <= 10000} {incr index} {
        lappend times [expr {220e-9 + $index * 10e-12}]
    }
    set pad [signals::tones $times [list [list 500e6 $amplitude 0] [list 510e6 $amplitude 0.3]]]
    set emf [lmap value $pad {expr {2.0 * $value}}]
    set output [lmap value $pad {expr {$a1 * $value + $a3 * $value ** 3}}]
    list $times $emf $pad $output
}

# Tone that rises as 1 - exp(-(t - delay) / tau) after an edge
proc enableRun {edge delay tau amplitude} {
    set times {}
    set output {}
    for {set index 0} {$index <= 21010} {incr index} {
        set time [expr {$index * 20e-12}]
        lappend times $time
        set age [expr {$time - $edge - $delay}]
        set envelope [expr {$age > 0 ? 1.0 - exp(-$age / $tau) : 0.0}]
        lappend output [expr {$amplitude * $envelope * sin(2.0 * $::pi * 600e6 * $time)}]
    }
    list $times $output
}

# Range run at the pad node and the mixer node. The gain in dB steps from
# one range to the other a delay after the toggle, by jump of the step at
# once and the rest with tau, and the mixer node takes a DC step of 0.4 V
# that decays with the mixer coupling (105 ns) at the same time.
proc rangeRun {toggle delay jump tau from to stop} {
    set times {}
    set pad {}
    set output {}
    set omega [expr {2.0 * $::pi * 600e6}]
    set count [expr {round($stop / 20e-12)}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * 20e-12}]
        set age [expr {$time - $toggle - $delay}]
        if {$age < 0} {
            set gain $from
            set drift 0.0
        } else {
            set gain [expr {$to + ($from - $to) * (1.0 - $jump) * exp(-$age / $tau)}]
            set drift [expr {0.4 * exp(-$age / 105e-9)}]
        }
        set x [expr {0.01 * sin($omega * $time + 0.4)}]
        lappend times $time
        lappend pad $x
        lappend output [expr {0.7 + $drift + 10.0 ** ($gain / 20.0) * $x}]
    }
    list $times $pad $output
}

# Band corners

test band-1 {corners and peak of a first-order band} -body {
    lassign [bandSweep 8.0 4e6 1.5e9] frequencies gains
    lassign [derive::band $frequencies $gains] peak fLow fHigh
    list [relative $peak 8.0 0.01] [relative $fLow 4e6 0.01] [relative $fHigh 1.5e9 0.01]
} -result {1 1 1}

test band-2 {corners a factor 2 apart are told apart} -body {
    lassign [bandSweep 8.0 2e6 3e9] frequencies gains
    lassign [derive::band $frequencies $gains] peak fLow fHigh
    list [relative $fLow 4e6 0.2] [relative $fHigh 1.5e9 0.2]
} -result {0 0}

test band-3 {no high corner inside the sweep fails} -body {
    lassign [bandSweep 8.0 4e6 1e12] frequencies gains
    refusal {derive::band $frequencies $gains}
} -result WAVE

test band-4 {no low corner inside the sweep fails} -body {
    lassign [bandSweep 8.0 1e3 1.5e9] frequencies gains
    refusal {derive::band $frequencies $gains}
} -result WAVE

test band-5 {a garbled gain fails} -body {
    lassign [bandSweep 8.0 4e6 1.5e9] frequencies gains
    lset gains 50 nan
    refusal {derive::band $frequencies $gains}
} -result WAVE

test band-6 {lists of unequal length fail} -body {
    lassign [bandSweep 8.0 4e6 1.5e9] frequencies gains
    refusal {derive::band [lrange $frequencies 1 end] $gains}
} -result WAVE

test passband-1 {a1 through both corners gives back the gain at the tone} -body {
    set a1 [derive::passband [expr {8.0 * [derive::shape 600e6 4e6 1.5e9]}] 600e6 4e6 1.5e9]
    relative $a1 8.0 1e-9
} -result 1

# Cubic term

test intercept-1 {a known cubic gives its intercept, a3 = -4 a1 / (3 A^2)} -body {
    set a1 8.0
    set iip3 0.15
    set a3 [expr {-4.0 * $a1 / (3.0 * $iip3 ** 2)}]
    set weak [derive::twotone [twoTone 0.0019 $a1 $a3] 500e6 510e6 50]
    set strong [derive::twotone [twoTone 0.0034 $a1 $a3] 500e6 510e6 50]
    lassign [derive::intercept $weak $strong] pad dbm slopeLow slopeHigh
    list [relative $pad $iip3 0.01] [near $slopeLow 3.0 0.02] [near $slopeHigh 3.0 0.02]
} -result {1 1 1}

test intercept-2 {levels in either order give the same intercept} -body {
    set a3 [expr {-4.0 * 8.0 / (3.0 * 0.15 ** 2)}]
    set weak [derive::twotone [twoTone 0.0019 8.0 $a3] 500e6 510e6 50]
    set strong [derive::twotone [twoTone 0.0034 8.0 $a3] 500e6 510e6 50]
    expr {[lindex [derive::intercept $weak $strong] 0] == [lindex [derive::intercept $strong $weak] 0]}
} -result 1

test intercept-3 {a quarter of a3 doubles the intercept} -body {
    set a3 [expr {-4.0 * 8.0 / (3.0 * 0.15 ** 2) / 4.0}]
    set weak [derive::twotone [twoTone 0.0019 8.0 $a3] 500e6 510e6 50]
    set strong [derive::twotone [twoTone 0.0034 8.0 $a3] 500e6 510e6 50]
    relative [lindex [derive::intercept $weak $strong] 0] 0.30 0.01
} -result 1

test intercept-4 {intercept in available power, EMF twice the pad amplitude} -body {
    set a3 [expr {-4.0 * 8.0 / (3.0 * 0.15 ** 2)}]
    set weak [derive::twotone [twoTone 0.0019 8.0 $a3] 500e6 510e6 50]
    set strong [derive::twotone [twoTone 0.0034 8.0 $a3] 500e6 510e6 50]
    set expected [expr {10.0 * log10((2.0 * 0.15) ** 2 / (8.0 * 50) / 1e-3)}]
    near [lindex [derive::intercept $weak $strong] 1] $expected 0.05
} -result 1

test intercept-5 {products that rise 1:1 are not an intercept} -body {
    set a3 [expr {-4.0 * 8.0 / (3.0 * 0.15 ** 2)}]
    set weak [derive::twotone [twoTone 0.0019 8.0 $a3] 500e6 510e6 50]
    set strong [derive::twotone [twoTone 0.0034 8.0 $a3] 500e6 510e6 50]
    # scale the strong products down to a 1:1 rise
    set ratio [expr {[dict get $strong pad] / [dict get $weak pad]}]
    dict set strong outLow [expr {[dict get $weak outLow] * $ratio}]
    dict set strong outHigh [expr {[dict get $weak outHigh] * $ratio}]
    refusal {derive::intercept $weak $strong}
} -result WAVE

test intercept-6 {levels under 2 dB apart fail} -body {
    set a3 [expr {-4.0 * 8.0 / (3.0 * 0.15 ** 2)}]
    set weak [derive::twotone [twoTone 0.0019 8.0 $a3] 500e6 510e6 50]
    set strong [derive::twotone [twoTone 0.0021 8.0 $a3] 500e6 510e6 50]
    refusal {derive::intercept $weak $strong}
} -result WAVE

test intercept-7 {a linear output has no resolved product and fails} -body {
    refusal {derive::twotone [twoTone 0.0019 8.0 0.0] 500e6 510e6 50}
} -result WAVE

# Noise

test noise-1 {own noise with the source share taken out} -body {
    set k 1.380649e-23
    set source [expr {4.0 * $k * 300.0 * 50.0}]
    set own [expr {4.0 * $k * 290.0 * 50.0}]
    set inoise [expr {sqrt($source + $own)}]
    lassign [derive::noise [expr {$inoise * 10.0}] $inoise 300.0 50.0] density figure
    list [relative $density [expr {10.0 * sqrt($own)}] 1e-9] [near $figure 3.0103 1e-3]
} -result {1 1}

test noise-2 {input noise under the source's own fails} -body {
    set inoise [expr {sqrt(4.0 * 1.380649e-23 * 300.0 * 50.0) * 0.9}]
    refusal {derive::noise 1e-8 $inoise 300.0 50.0}
} -result WAVE

test noise-3 {a garbled density fails} -body {
    refusal {derive::noise nan 1e-9 300.0 50.0}
} -result WAVE

# Enable envelope

test envelope-1 {delay and time constant of a known rise} -body {
    lassign [enableRun 20e-9 10e-9 40e-9 0.1] times output
    lassign [derive::envelope $times $output 600e6 20e-9 320e-9 420e-9] delay tau final settled
    # 1 dB is 89.1 %, reached 2.216 tau after the delay
    list [near $delay 10e-9 2e-9] [relative $tau 40e-9 0.05] [relative $final 0.1 0.01] \
        [near $settled [expr {10e-9 + 2.216 * 40e-9}] 3.5e-9]
} -result {1 1 1 1}

test envelope-2 {a time constant twice as long is seen} -body {
    lassign [enableRun 20e-9 10e-9 80e-9 0.1] times output
    lassign [derive::envelope $times $output 600e6 20e-9 320e-9 420e-9] delay tau
    relative $tau 80e-9 0.1
} -result 1

test envelope-3 {an output that never rises fails} -body {
    lassign [enableRun 20e-9 500e-9 40e-9 0.1] times output
    refusal {derive::envelope $times $output 600e6 20e-9 320e-9 420e-9}
} -result WAVE

test edge-1 {first rising edge of en} -body {
    set times {0 10e-9 20e-9 21e-9 30e-9}
    set enable {0 0 0 1.8 1.8}
    near [derive::edge $times $enable] 20.5e-9 1e-12
} -result 1

test edge-2 {en that never rises fails} -body {
    refusal {derive::edge {0 1e-9 2e-9} {0 0 0}}
} -result WAVE

# Gain of a tone

test gain-1 {gain and input amplitude of a tone} -body {
    set times {}
    for {set index 0} {$index <= 10000} {incr index} {
        lappend times [expr {$index * 20e-12}]
    }
    set input [signals::tones $times {{600e6 0.01 0}}]
    set output [signals::tones $times {{600e6 0.08 1.0}} 0.9]
    lassign [derive::gain $times $input $output 600e6 100e-9 200e-9] gain amplitude
    list [near $gain [expr {20.0 * log10(8.0)}] 1e-3] [relative $amplitude 0.01 1e-3]
} -result {1 1}

# Tone on a drifting node

# Four periods right after a 0.4 V step that decays in 105 ns
proc drifting {amplitude} {
    set times {}
    set values {}
    for {set index 0} {$index <= 400} {incr index} {
        set time [expr {$index * 20e-12}]
        lappend times $time
        lappend values [expr {0.4 * exp(-$time / 105e-9)
            + $amplitude * sin(2.0 * $::pi * 600e6 * $time + 1.1)}]
    }
    list $times $values
}

test tone-1 {a tone on a decaying DC step, where a window mean is off} -body {
    lassign [drifting 0.02] times values
    set stop [expr {4.0 / 600e6}]
    list [relative [derive::tone $times $values 600e6 0.0 $stop] 0.02 2e-3] \
        [relative [wave::tone $times $values 600e6 0.0 $stop] 0.02 0.02]
} -result {1 0}

test tone-2 {twice the tone reads twice} -body {
    lassign [drifting 0.04] times values
    relative [derive::tone $times $values 600e6 0.0 [expr {4.0 / 600e6}]] 0.04 2e-3
} -result 1

test tone-3 {a clean tone leaves little, a DC step inside the window a lot} -body {
    lassign [drifting 0.02] times values
    set stop [expr {4.0 / 600e6}]
    lassign [derive::fit $times $values 600e6 0.0 $stop] - clean
    set stepped [lmap time $times value $values {
        expr {$time > 3e-9 ? $value + 0.3 : $value}
    }]
    lassign [derive::fit $times $stepped 600e6 0.0 $stop] - straddled
    list [expr {$clean < 0.01}] [expr {$straddled > $derive::residualLimit}]
} -result {1 1}

test tone-4 {a window of part of a period, and a garbled value, fail} -body {
    lassign [drifting 0.02] times values
    lset values 100 nan
    list [refusal {derive::tone $times $values 600e6 0.0 [expr {3.5 / 600e6}]}] \
        [refusal {derive::tone $times $values 600e6 0.0 [expr {4.0 / 600e6}]}]
} -result {WAVE WAVE}

# Range steps

set rangeStop 420e-9

# Readings of a range run with the toggle at 100 ns, up to the end of the data
proc readings {run from to} {
    lassign $run times pad output
    derive::rangeReadings $times $pad $output 600e6 100e-9 [lindex $times end] $from $to
}

proc tail {readings} {
    derive::rangeTail [list [dict get $readings tail]] [dict get $readings delay] 600e6
}

# Known tail points, 0.08 of the step 2 ns after the toggle and 45 ns on
proc tailPoints {times} {
    lmap time $times {list $time [expr {0.08 * exp(-($time - 2e-9) / 45e-9)}]}
}

test range-1 {delay, tail and settling of a step to the high range} -body {
    set readings [readings [rangeRun 100e-9 10e-9 0.9 40e-9 6.0 18.5 $rangeStop] 6.0 18.5]
    lassign [tail $readings] jump tau
    # The delay is read to half a period. 1.25 dB of tail reach 1 dB 40 ns
    # ln(1.25) after the delay, and the last reading outside ends within a
    # reading and a period of that
    set settled [expr {10e-9 + 40e-9 * log(1.25)}]
    set settle [dict get $readings settle]
    list [near [dict get $readings delay] 10e-9 0.9e-9] [near $jump 0.9 0.01] \
        [relative $tau 40e-9 0.05] \
        [expr {$settle >= $settled && $settle <= $settled + 5.0 / 600e6}]
} -result {1 1 1 1}

test range-2 {a step to the low range, read the same way} -body {
    set readings [readings [rangeRun 100e-9 3e-9 0.95 60e-9 18.5 6.0 $rangeStop] 18.5 6.0]
    lassign [tail $readings] jump tau
    list [near [dict get $readings delay] 3e-9 0.9e-9] [near $jump 0.95 0.01] \
        [relative $tau 60e-9 0.05] [expr {[dict get $readings settle] <= 3e-9 + 5.0 / 600e6}]
} -result {1 1 1 1}

test range-3 {twice the delay and twice the time constant are seen} -body {
    set readings [readings [rangeRun 100e-9 20e-9 0.9 80e-9 6.0 18.5 $rangeStop] 6.0 18.5]
    lassign [tail $readings] jump tau
    list [near [dict get $readings delay] 20e-9 0.9e-9] [relative $tau 80e-9 0.05]
} -result {1 1}

test range-4 {a step done at once has no tail} -body {
    set readings [readings [rangeRun 100e-9 5e-9 1.0 40e-9 6.0 18.5 $rangeStop] 6.0 18.5]
    list [llength [dict get $readings tail]] [tail $readings]
} -result [list 0 [list 1.0 [expr {1.0 / 600e6}]]]

test range-5 {the ranges given the wrong way round fail} -body {
    set run [rangeRun 100e-9 10e-9 0.9 40e-9 6.0 18.5 $rangeStop]
    refusal {readings $run 18.5 6.0}
} -result WAVE

test range-6 {a still gain, a step under 1 dB, a garbled gain and a toggle past the data fail} -body {
    set run [rangeRun 100e-9 10e-9 0.9 40e-9 6.0 6.0 $rangeStop]
    lassign $run times pad output
    list [refusal {readings $run 6.0 18.5}] [refusal {readings $run 6.0 6.5}] \
        [refusal {readings $run 6.0 high}] \
        [refusal {derive::rangeReadings $times $pad $output 600e6 500e-9 600e-9 6.0 18.5}]
} -result {WAVE WAVE WAVE WAVE}

test range-7 {a step that has not settled within 1 dB by the stop fails} -body {
    set run [rangeRun 100e-9 10e-9 0.5 400e-9 6.0 18.5 $rangeStop]
    refusal {readings $run 6.0 18.5}
} -result WAVE

test tail-1 {jump and time constant of known points, pooled in either order} -body {
    set first [tailPoints {5e-9 10e-9 20e-9 40e-9}]
    set second [tailPoints {6e-9 30e-9 60e-9}]
    lassign [derive::rangeTail [list $first $second] 2e-9 600e6] jump tau
    lassign [derive::rangeTail [list $second $first] 2e-9 600e6] jumpSwapped tauSwapped
    list [near $jump 0.92 1e-9] [relative $tau 45e-9 1e-9] \
        [expr {$jump == $jumpSwapped && $tau == $tauSwapped}]
} -result {1 1 1}

test tail-2 {a rest that grows, and a garbled point, fail} -body {
    set growing [lmap time {5e-9 10e-9 20e-9} {list $time [expr {0.01 * exp($time / 45e-9)}]}]
    list [refusal {derive::rangeTail [list $growing] 0.0 600e6}] \
        [refusal {derive::rangeTail [list {{5e-9 0.05} {10e-9 0.04} {20e-9 -0.01}}] 0.0 600e6}]
} -result {WAVE WAVE}

test toggles-1 {toggle times at half the swing, falling then rising} -body {
    set times {0 100e-9 101e-9 260e-9 261e-9 420e-9}
    set range {1.8 1.8 0 0 1.8 1.8}
    lassign [derive::toggles $times $range 100e-9] toHigh toLow
    list [near $toHigh 100.5e-9 1e-12] [near $toLow 260.5e-9 1e-12]
} -result {1 1}

test toggles-2 {a toggle inside the low window, and a low_gain that never rises, fail} -body {
    set times {0 100e-9 101e-9 260e-9 261e-9 420e-9}
    list [refusal {derive::toggles $times {1.8 1.8 0 0 1.8 1.8} 150e-9}] \
        [refusal {derive::toggles $times {0 0 0 0 0 0} 100e-9}]
} -result {WAVE WAVE}

test worst-1 {the larger of unequal figures, in either order} -body {
    list [derive::worst 0.12 0.31] [derive::worst 0.31 0.12] [derive::worst 0.2]
} -result {0.31 0.31 0.2}

test worst-2 {a garbled or missing figure fails} -body {
    list [refusal {derive::worst 0.1 nan}] [refusal {derive::worst}] [refusal {derive::worst 0.1 {}}]
} -result {WAVE WAVE WAVE}

# Logs

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] watcg-derive-[pid]]
file mkdir $scratch
proc log {text} {
    set path [file join $::scratch blocks.log]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

test echoes-1 {echoed figures are read by name} -body {
    set path [log "Note: something\nac_gain = 8.389\nonoise = 1.2e-08\n"]
    derive::echoes $path {ac_gain onoise}
} -result {ac_gain 8.389 onoise 1.2e-8}

test echoes-2 {a missing figure fails} -body {
    set path [log "ac_gain = 8.389\n"]
    refusal {derive::echoes $path {ac_gain onoise}}
} -result WAVE

test echoes-3 {a figure printed twice fails} -body {
    set path [log "ac_gain = 8.389\nac_gain = 8.5\n"]
    refusal {derive::echoes $path {ac_gain}}
} -result WAVE

test echoes-4 {an empty or garbled value fails} -body {
    list [refusal {derive::echoes [log "onoise = \n"] {onoise}}] \
        [refusal {derive::echoes [log "onoise = 1.2e-0x8\n"] {onoise}}]
} -result {WAVE WAVE}

test echoes-5 {a missing log fails} -body {
    refusal {derive::echoes [file join $scratch none.log] {onoise}}
} -result WAVE

file delete -force $scratch
cleanupTests
