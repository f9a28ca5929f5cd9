# Measurement scripts against waveforms with known answers

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set post [file join $root benches post]
set cases [file join $root tests cases]
source [file join $post wave.tcl]
source [file join $cases signals.tcl]

# Generated waveforms go to a private scratch folder
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    watcg-measure-[pid]]
file mkdir $scratch

set f1 500e6
set f2 510e6
set rs 50.0

# Helpers

# Runs a post script in a child tclsh and returns {exit stdout stderr}.
proc run {script args} {
    set errorPath [file join $::scratch stderr.txt]
    set status 0
    if {[catch {
        exec [info nameofexecutable] [file join $::post $script] {*}$args 2> $errorPath
    } output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
        set output [string map [list "child process exited abnormally" ""] $output]
    }
    set channel [open $errorPath]
    set errors [read -nonewline $channel]
    close $channel
    list $status [string trim $output] $errors
}

# Runs a post script that must succeed and returns its figures as a dict.
proc figures {script args} {
    lassign [run $script {*}$args] status output errors
    if {$status != 0} {
        error "$script failed ($status): $errors"
    }
    set result {}
    foreach line [split $output \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            error "$script printed \"$line\""
        }
        dict set result $name $value
    }
    return $result
}

# Runs a post script that must fail and returns its message. A failure must
# not print any figure.
proc refused {script args} {
    lassign [run $script {*}$args] status output errors
    if {$status == 0} {
        return "no failure, printed: $output"
    }
    if {$output ne ""} {
        return "failed with $status but printed: $output"
    }
    if {$errors eq ""} {
        return "failed with $status and no message"
    }
    return "failed: $errors"
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc relative {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

customMatch near {apply {{expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance}
}}}

# Envelopes for the wake cases, amplitude in volts against time since the edge
set envelopes {
    rise     {t {expr {0.1 * (1.0 - exp(-$t / 20e-9))}}}
    step     {t {expr {$t > 30.5e-9 ? 0.1 : 0.0}}}
    over     {t {expr {0.1 * (1.0 + exp(-$t / 20e-9))}}}
    ringHigh {t {expr {0.1 * (1.0 + exp(-$t / 25e-9) * cos(2.0 * acos(-1) * $t / 40e-9))}}}
    ringLow  {t {expr {0.1 * (1.0 - exp(-$t / 25e-9) * cos(2.0 * acos(-1) * $t / 40e-9))}}}
    slow     {t {expr {0.1 * (1.0 - exp(-$t / 30e-9))}}}
    silent   {t {expr {0.0}}}
}

# Library

test wave-1.1 {tone amplitude of a sine on a non-uniform grid} -body {
    set times [signals::grid 50e-9 [expr {1.0 / (600e6 * 40)}]]
    set values [signals::tones $times {{600e6 0.37 0.4}} 0.5]
    relative [wave::tone $times $values 600e6 10e-9 [expr {10e-9 + 24 / 600e6}]] 0.37 0.005
} -result 1

test wave-1.2 {two tones are separated} -body {
    set times [signals::grid 120e-9 [expr {1.0 / ($f2 * 64)}]]
    set values [signals::tones $times [list {500e6 1.0 0.0} {510e6 0.1 1.3}]]
    list [relative [wave::tone $times $values $f1 20e-9 120e-9] 1.0 0.005] \
        [relative [wave::tone $times $values $f2 20e-9 120e-9] 0.1 0.005] \
        [expr {[wave::tone $times $values 490e6 20e-9 120e-9] < 1e-3}]
} -result {1 1 1}

test wave-1.3 {tone window must hold whole periods} -body {
    set times [signals::grid 50e-9 [expr {1.0 / (600e6 * 40)}]]
    set values [signals::tones $times {{600e6 0.37 0.4}}]
    wave::tone $times $values 600e6 10e-9 31e-9
} -returnCodes error -match glob -result {*whole periods*}

test wave-2.1 {slice interpolates at both ends} -body {
    lassign [wave::slice {0.0 1.0 3.0 4.0} {0.0 2.0 6.0 8.0} 0.5 3.5] times values
    list $times $values
} -result {{0.5 1.0 3.0 3.5} {1.0 2.0 6.0 7.0}}

test wave-2.2 {slice outside the data fails} -body {
    wave::slice {0.0 1.0 2.0} {0.0 1.0 2.0} 0.5 2.5
} -returnCodes error -match glob -result {*not covered*}

test wave-2.3 {interpolation} -body {
    wave::interp {0.0 1.0 3.0} {1.0 3.0 -1.0} 2.5
} -result 0.0

test wave-3.1 {rising and falling crossings differ} -body {
    set times {0.0 1.0 2.0 3.0 4.0}
    set values {0.0 1.0 0.0 1.0 0.0}
    list [wave::cross $times $values 0.25 rising] \
        [wave::cross $times $values 0.25 falling] \
        [wave::cross $times $values 0.25 rising 1.0]
} -result {0.25 1.75 2.25}

test wave-3.2 {missing crossing fails} -body {
    wave::cross {0.0 1.0} {0.0 0.2} 0.5 rising
} -returnCodes error -match glob -result {no rising crossing*}

test wave-4.1 {read returns time and vectors} -body {
    set times [signals::grid 1e-9 1e-11]
    set path [signals::write [file join $scratch read.dat] $times \
        [lmap time $times {expr {2.0 * $time}}] [lmap time $times {expr {-$time}}]]
    lassign [wave::read $path 2] readTimes first second
    list [expr {[llength $readTimes] == [llength $times]}] \
        [relative [lindex $first end] 2e-9 1e-6] [relative [lindex $second end] -1e-9 1e-6]
} -result {1 1 1}

# Two levels 5 dB apart on a cubic with a1 = 4 and a3 = 1
set weakAmplitude 0.1
set strongAmplitude [expr {$weakAmplitude * 10.0 ** 0.25}]
set weakGood [file join $scratch good_weak.dat]
set strongGood [file join $scratch good_strong.dat]
signals::polynomial $weakGood $f1 $f2 $rs $weakAmplitude 4.0 1.0
signals::polynomial $strongGood $f1 $f2 $rs $strongAmplitude 4.0 1.0

# Malformed inputs

set malformed {
    missing   {does not exist}
    empty     {no waveform}
    garbled   {not a finite number}
    nan       {not a finite number}
    columns   {columns, expected 4}
    backwards {does not increase}
}
set number 0
foreach {name message} $malformed {
    incr number
    set path [file join $cases $name.dat]
    test wave-5.$number "read rejects $name data" -body {
        wave::read $path 2
    } -returnCodes error -match glob -result "*$message*"
    test iip3-5.$number "iip3 rejects $name data in either file" -body {
        list [refused iip3.tcl $path $strongGood $f1 $f2 $rs] \
            [refused iip3.tcl $weakGood $path $f1 $f2 $rs]
    } -match glob -result [list "failed: iip3: *$message*" "failed: iip3: *$message*"]
    test settle-5.$number "settle rejects $name data" -body {
        refused settle.tcl $path 1e9
    } -match glob -result "failed: settle: *$message*"
}

test iip3-5.10 {iip3 rejects a file shorter than the beat period} -body {
    refused iip3.tcl $weakGood [file join $cases short.dat] $f1 $f2 $rs
} -match glob -result {failed: iip3: *not covered*}

test settle-5.10 {settle rejects a file that ends too soon after the edge} -body {
    refused settle.tcl [file join $cases short.dat] 1e9
} -match glob -result {failed: settle: *too soon*}

test iip3-5.11 {iip3 rejects bad arguments} -body {
    list [refused iip3.tcl $weakGood $f1 $f2 $rs] \
        [refused iip3.tcl x.dat y.dat $f1 fast $rs] \
        [refused iip3.tcl x.dat y.dat $f2 $f1 $rs] \
        [refused iip3.tcl "" $strongGood $f1 $f2 $rs]
} -match glob -result {{failed: iip3: usage*} {failed: iip3: F2 must be a number*} {failed: iip3: tones must*} {failed: iip3: empty data file name*}}

test iip3-5.12 {iip3 rejects tones whose beat period holds no whole periods} -body {
    refused iip3.tcl $weakGood $strongGood $f1 507e6 $rs
} -match glob -result {failed: iip3: *whole periods*}

test iip3-5.13 {iip3 rejects the same level twice} -body {
    refused iip3.tcl $weakGood $weakGood $f1 $f2 $rs
} -match glob -result {failed: iip3: input levels * less than 2 dB apart*}

# Intercept

test iip3-1.1 {cubic with compressive sign matches the closed form} -body {
    set result [figures iip3.tcl $weakGood $strongGood $f1 $f2 $rs]
    set checks {}
    set readings {}
    foreach level {weak strong} amplitude [list $weakAmplitude $strongAmplitude] {
        set reading [signals::reading 4.0 1.0 $rs $amplitude]
        lappend readings $reading
        set pin [expr {10.0 * log10((2.0 * $amplitude) ** 2 / (8.0 * $rs) / 1e-3)}]
        set gain [expr {20.0 * log10(4.0 - 2.25 * $amplitude ** 2)}]
        lappend checks [near [dict get $result ${level}_iip3_low_dbm] $reading 0.015] \
            [near [dict get $result ${level}_iip3_high_dbm] $reading 0.015] \
            [near [dict get $result ${level}_pin_dbm] $pin 0.001] \
            [near [dict get $result ${level}_gain_tone_db] $gain 0.001]
    }
    list [near [dict get $result iip3_dbm] [tcl::mathfunc::min {*}$readings] 0.015] \
        [near [dict get $result iip3_dbm] [signals::intercept 4.0 1.0 $rs] 0.1] \
        [near [dict get $result im3_low_slope] 3.0 0.005] \
        [near [dict get $result im3_high_slope] 3.0 0.005] {*}$checks
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test iip3-1.2 {cubic with expansive sign gives the same intercept} -body {
    set weak [file join $scratch expansive_weak.dat]
    set strong [file join $scratch expansive_strong.dat]
    signals::polynomial $weak $f1 $f2 $rs $weakAmplitude 4.0 -1.0
    signals::polynomial $strong $f1 $f2 $rs $strongAmplitude 4.0 -1.0
    set result [figures iip3.tcl $weak $strong $f1 $f2 $rs]
    list [near [dict get $result iip3_dbm] [signals::reading 4.0 -1.0 $rs $weakAmplitude] 0.015] \
        [near [dict get $result strong_iip3_low_dbm] \
            [signals::reading 4.0 -1.0 $rs $strongAmplitude] 0.015] \
        [near [dict get $result iip3_dbm] [signals::intercept 4.0 1.0 $rs] 0.1]
} -result {1 1 1}

test iip3-1.3 {strong fifth-order term steepens IM3 past 3.2 and fails} -body {
    set weak [file join $scratch fifth_weak.dat]
    set strong [file join $scratch fifth_strong.dat]
    signals::polynomial $weak $f1 $f2 $rs $weakAmplitude 4.0 1.0 -2.8
    signals::polynomial $strong $f1 $f2 $rs $strongAmplitude 4.0 1.0 -2.8
    set message [refused iip3.tcl $weak $strong $f1 $f2 $rs]
    set expected [signals::slope 1.0 -2.8 $weakAmplitude $strongAmplitude]
    list [expr {$expected > 3.2}] \
        [regexp {^failed: iip3: IM3 at 2 F1 - F2 rises (\S+) dB per dB} $message -> slope] \
        [near $slope $expected 0.01]
} -result {1 1 1}

test iip3-1.4 {linear output has no products to read and fails} -body {
    set weak [file join $scratch linear_weak.dat]
    set strong [file join $scratch linear_strong.dat]
    signals::polynomial $weak $f1 $f2 $rs $weakAmplitude 4.0 0.0
    signals::polynomial $strong $f1 $f2 $rs $strongAmplitude 4.0 0.0
    refused iip3.tcl $weak $strong $f1 $f2 $rs
} -match glob -result {failed: iip3: * output at 2 F1 - F2 amplitude * below the resolution*}

test iip3-2.1 {larger low product sets the intercept} -body {
    set weak [file join $scratch products_weak.dat]
    set strong [file join $scratch products_strong.dat]
    set expected [signals::levels $weak $strong $f1 $f2 $rs 0.01 5.0 5.0 2e-3 2e-4 3.0 3.0]
    set result [figures iip3.tcl $weak $strong $f1 $f2 $rs]
    list [near [dict get $result weak_iip3_low_dbm] [lindex $expected 0] 0.01] \
        [near [dict get $result weak_iip3_high_dbm] [lindex $expected 1] 0.01] \
        [near [dict get $result strong_iip3_low_dbm] [lindex $expected 2] 0.01] \
        [near [dict get $result strong_iip3_high_dbm] [lindex $expected 3] 0.01] \
        [near [dict get $result iip3_dbm] [lindex $expected 0] 0.01]
} -result {1 1 1 1 1}

test iip3-2.2 {larger high product sets the intercept} -body {
    set weak [file join $scratch products_weak.dat]
    set strong [file join $scratch products_strong.dat]
    set expected [signals::levels $weak $strong $f1 $f2 $rs 0.01 5.0 5.0 2e-4 2e-3 3.0 3.0]
    set result [figures iip3.tcl $weak $strong $f1 $f2 $rs]
    list [near [dict get $result weak_iip3_high_dbm] [lindex $expected 1] 0.01] \
        [near [dict get $result strong_iip3_high_dbm] [lindex $expected 3] 0.01] \
        [near [dict get $result iip3_dbm] [lindex $expected 1] 0.01]
} -result {1 1 1}

# Slopes of 2.9 make the strong level read 0.25 dB high and slopes of 3.1 the
# weak level, so the worst intercept moves between the files.
set number 0
foreach {slope worst} {2.9 0 3.1 2} {
    foreach order {weak strong} {
        incr number
        test iip3-2.[expr {$number + 2}] "slope $slope, $order level first, worst intercept is taken" -body {
            set weak [file join $scratch order_weak.dat]
            set strong [file join $scratch order_strong.dat]
            set expected [signals::levels $weak $strong $f1 $f2 $rs 0.01 5.0 5.0 \
                2e-3 2e-4 $slope $slope]
            set files [expr {$order eq "weak" ? [list $weak $strong] : [list $strong $weak]}]
            set result [figures iip3.tcl {*}$files $f1 $f2 $rs]
            list [near [dict get $result iip3_dbm] [lindex $expected $worst] 0.01] \
                [near [dict get $result weak_iip3_low_dbm] [lindex $expected 0] 0.01] \
                [near [dict get $result strong_iip3_low_dbm] [lindex $expected 2] 0.01] \
                [near [expr {[lindex $expected 2] - [lindex $expected 0]}] \
                    [expr {2.5 * (3.0 - $slope)}] 0.01] \
                [near [dict get $result im3_low_slope] $slope 0.01] \
                [near [dict get $result im3_high_slope] $slope 0.01] \
                [near [expr {[dict get $result strong_pin_dbm] - [dict get $result weak_pin_dbm]}] \
                    5.0 0.01]
        } -result {1 1 1 1 1 1 1}
    }
}

# Slopes outside 3 +/- 0.2, on either product
set number 0
foreach {slopeLow slopeHigh product} {
    2.7 3.0 {2 F1 - F2}
    3.0 3.3 {2 F2 - F1}
    1.0 1.0 {2 F1 - F2}
    0.0 3.0 {2 F1 - F2}
    3.0 0.0 {2 F2 - F1}
} {
    incr number
    test iip3-4.$number "IM3 slopes $slopeLow and $slopeHigh fail" -body {
        set weak [file join $scratch slope_weak.dat]
        set strong [file join $scratch slope_strong.dat]
        signals::levels $weak $strong $f1 $f2 $rs 0.01 5.0 5.0 2e-3 2e-4 $slopeLow $slopeHigh
        list [refused iip3.tcl $weak $strong $f1 $f2 $rs] \
            [refused iip3.tcl $strong $weak $f1 $f2 $rs]
    } -match glob -result [lrepeat 2 "failed: iip3: IM3 at $product rises *outside 3 +/- 0.2*"]
}

test iip3-3.1 {relative names are read in the run folder} -setup {
    set saved [array get env SIGNOFF_DIR]
    set env(SIGNOFF_DIR) $scratch
} -body {
    dict get [figures iip3.tcl [file tail $weakGood] [file tail $strongGood] $f1 $f2 $rs] iip3_dbm
} -cleanup {
    unset env(SIGNOFF_DIR)
    array set env $saved
} -match near -result [list [signals::reading 4.0 1.0 $rs $strongAmplitude] 0.015]

test iip3-3.2 {silent output fails} -body {
    set times [signals::grid 120e-9 [expr {1.0 / ($f2 * 64)}]]
    set emf [signals::tones $times {{500e6 0.2 0.0} {510e6 0.2 0.0}}]
    set path [signals::write [file join $scratch silent.dat] $times $emf \
        [lmap time $times {expr {0.6}}]]
    refused iip3.tcl $path $strongGood $f1 $f2 $rs
} -match glob -result {failed: iip3: silent.dat output at F1 amplitude * below the resolution*}

# Settling

set number 0
foreach {name envelope} $envelopes {
    if {$name eq "silent"} {
        continue
    }
    incr number
    test settle-1.$number "settling of the $name envelope" -body {
        set path [signals::wake [file join $scratch wake.dat] 20e-9 1e9 $envelope]
        set result [figures settle.tcl $path 1e9]
        list [near [dict get $result settle_ns] \
                [expr {1e9 * [signals::settled $envelope 0.1 1.0]}] 2.0] \
            [relative [dict get $result final_amp_mv] 100.0 0.005] \
            [expr {[dict get $result settle_wake_edge1_ns] == [dict get $result settle_ns]}]
    } -result {1 1 1}
}

test settle-2.1 {wider tolerance settles sooner} -body {
    set envelope [dict get $envelopes rise]
    set path [signals::wake [file join $scratch wake.dat] 20e-9 1e9 $envelope]
    dict get [figures settle.tcl $path 1e9 3.0] settle_ns
} -match near -result [list [expr {1e9 * [signals::settled \
    [dict get $envelopes rise] 0.1 3.0]}] 2.0]

test settle-2.2 {settled from the start reports one window} -body {
    set path [signals::wake [file join $scratch wake.dat] 20e-9 1e9 {t {expr {0.1}}}]
    dict get [figures settle.tcl $path 1e9] settle_ns
} -match near -result {2.0 0.01}

test settle-2.3 {enable that only falls has no rising edge} -body {
    set path [signals::wake [file join $scratch falling.dat] 20e-9 1e9 \
        [dict get $envelopes rise] 200e-9 1]
    refused settle.tcl $path 1e9
} -match glob -result {failed: settle: en has no rising edge*}

test settle-2.4 {silent output fails} -body {
    set path [signals::wake [file join $scratch wake.dat] 20e-9 1e9 \
        [dict get $envelopes silent]]
    refused settle.tcl $path 1e9
} -match glob -result {failed: settle: final amplitude * below the resolution*}

test settle-2.5 {enable that never rises fails} -body {
    set times [signals::grid 100e-9 1e-10]
    set path [signals::write [file join $scratch low.dat] $times \
        [lmap time $times {expr {0.0}}] [signals::tones $times {{1e9 0.1 0.0}}]]
    refused settle.tcl $path 1e9
} -match glob -result {failed: settle: en never rises*}

test settle-2.6 {file that ends soon after the edge fails} -body {
    set path [signals::wake [file join $scratch wake.dat] 20e-9 1e9 \
        [dict get $envelopes rise] 32e-9]
    refused settle.tcl $path 1e9
} -match glob -result {failed: settle: *too soon*}

test settle-3.1 {default file in the run folder} -setup {
    set saved [array get env SIGNOFF_DIR]
    set env(SIGNOFF_DIR) $scratch
} -body {
    signals::wake [file join $scratch wake.dat] 20e-9 1e9 [dict get $envelopes over]
    dict get [figures settle.tcl 1e9] settle_ns
} -cleanup {
    unset env(SIGNOFF_DIR)
    array set env $saved
} -match near -result [list [expr {1e9 * [signals::settled \
    [dict get $envelopes over] 0.1 1.0]}] 2.0]

test settle-4.1 {slower second file sets the figure} -body {
    set fast [signals::wake [file join $scratch fast.dat] 20e-9 1e9 [dict get $envelopes step]]
    set slow [signals::wake [file join $scratch slow.dat] 20e-9 1e9 [dict get $envelopes rise]]
    set result [figures settle.tcl $fast $slow 1e9]
    list [expr {[dict get $result settle_ns] == [dict get $result settle_slow_edge1_ns]}] \
        [expr {[dict get $result settle_fast_edge1_ns] < [dict get $result settle_slow_edge1_ns]}] \
        [near [dict get $result settle_slow_edge1_ns] \
            [expr {1e9 * [signals::settled [dict get $envelopes rise] 0.1 1.0]}] 2.0]
} -result {1 1 1}

test settle-4.2 {slower first file sets the figure} -body {
    set fast [signals::wake [file join $scratch fast.dat] 20e-9 1e9 [dict get $envelopes step]]
    set slow [signals::wake [file join $scratch slow.dat] 20e-9 1e9 [dict get $envelopes rise]]
    set result [figures settle.tcl $slow $fast 1e9]
    list [expr {[dict get $result settle_ns] == [dict get $result settle_slow_edge1_ns]}] \
        [expr {[dict get $result settle_fast_edge1_ns] < [dict get $result settle_slow_edge1_ns]}]
} -result {1 1}

test settle-4.3 {one bad file among several fails} -body {
    set good [signals::wake [file join $scratch fast.dat] 20e-9 1e9 [dict get $envelopes step]]
    refused settle.tcl $good [file join $cases garbled.dat] 1e9
} -match glob -result {failed: settle: *not a finite number*}

test settle-4.4 {two files of the same name fail} -setup {
    file mkdir [file join $scratch other]
} -body {
    set first [signals::wake [file join $scratch fast.dat] 20e-9 1e9 [dict get $envelopes step]]
    set second [signals::wake [file join $scratch other fast.dat] 20e-9 1e9 [dict get $envelopes step]]
    refused settle.tcl $first $second 1e9
} -match glob -result {failed: settle: two data files are both named fast*}

# Several enable edges in one file. On times are 200 ns with 30 ns off
# between them, and every edge is judged against the amplitude at the end.

proc ontimes {args} {
    set result {}
    set rise 20e-9
    foreach envelope [lrange $args 0 end-1] {
        lappend result [list $rise [expr {$rise + 200e-9}] $envelope]
        set rise [expr {$rise + 230e-9}]
    }
    lappend result [list $rise "" [lindex $args end]]
    list [expr {$rise + 200e-9}] $result
}

proc expected {name {final 0.1}} {
    expr {1e9 * [signals::settled [dict get $::envelopes $name] $final 1.0]}
}

# Runs settle.tcl on toggles.dat and returns {settle_ns edge1 edge2 ...}
proc toggled {names} {
    lassign [ontimes {*}[lmap name $names {dict get $::envelopes $name}]] stop ontimes
    set path [signals::toggles [file join $::scratch toggles.dat] 1e9 $stop $ontimes]
    set result [figures settle.tcl $path 1e9]
    set values [list [dict get $result settle_ns]]
    for {set edge 1} {$edge <= [llength $names]} {incr edge} {
        lappend values [dict get $result settle_toggles_edge${edge}_ns]
    }
    if {[dict size $result] != [llength $names] + 3} {
        error "unexpected figures: $result"
    }
    return $values
}

proc within {values expected} {
    lmap value $values target $expected {near $value $target 2.0}
}

test settle-6.1 {two edges, slower first} -body {
    within [toggled {slow step}] [list [expected slow] [expected slow] [expected step]]
} -result {1 1 1}

test settle-6.2 {two edges, slower last} -body {
    within [toggled {step slow}] [list [expected slow] [expected step] [expected slow]]
} -result {1 1 1}

test settle-6.3 {three edges, slowest first} -body {
    within [toggled {slow step rise}] \
        [list [expected slow] [expected slow] [expected step] [expected rise]]
} -result {1 1 1 1}

test settle-6.4 {three edges, slowest last} -body {
    within [toggled {rise step slow}] \
        [list [expected slow] [expected rise] [expected step] [expected slow]]
} -result {1 1 1 1}

test settle-6.5 {en high at the start, falls and rises again} -body {
    set path [signals::toggles [file join $scratch toggles.dat] 1e9 400e-9 [list \
        [list "" 100e-9 {t {expr {0.1}}}] \
        [list 150e-9 "" [dict get $envelopes rise]]]]
    set result [figures settle.tcl $path 1e9]
    list [dict size $result] [near [dict get $result settle_toggles_edge1_ns] [expected rise] 2.0] \
        [expr {[dict get $result settle_ns] == [dict get $result settle_toggles_edge1_ns]}]
} -result {4 1 1}

test settle-6.6 {the final amplitude comes from the end of the last on time} -body {
    set path [signals::toggles [file join $scratch toggles.dat] 1e9 430e-9 [list \
        [list 20e-9 220e-9 [dict get $envelopes rise]] \
        [list 250e-9 "" {t {expr {0.105}}}]]]
    set result [figures settle.tcl $path 1e9]
    list [near [dict get $result settle_toggles_edge1_ns] [expected rise 0.105] 2.0] \
        [expr {[expected rise 0.105] > [expected rise] + 5.0}] \
        [relative [dict get $result final_toggles_mv] 105.0 0.005]
} -result {1 1 1}

test settle-6.7 {edge figures carry the file name} -body {
    lassign [ontimes [dict get $envelopes step] [dict get $envelopes rise]] stop ontimes
    set path [signals::toggles [file join $scratch wake47.dat] 1e9 $stop $ontimes]
    lsort [dict keys [figures settle.tcl $path 1e9]]
} -result {final_amp_mv final_wake47_mv settle_ns settle_wake47_edge1_ns settle_wake47_edge2_ns}

test settle-7.1 {en low at the end of the data fails} -body {
    set path [signals::toggles [file join $scratch toggles.dat] 1e9 400e-9 [list \
        [list 20e-9 220e-9 [dict get $envelopes rise]] \
        [list 250e-9 350e-9 [dict get $envelopes rise]]]]
    refused settle.tcl $path 1e9
} -match glob -result {failed: settle: en falls at * after its last rising edge*}

test settle-7.2 {an on time too short to judge fails} -body {
    set path [signals::toggles [file join $scratch toggles.dat] 1e9 400e-9 [list \
        [list 20e-9 110e-9 [dict get $envelopes slow]] \
        [list 140e-9 "" [dict get $envelopes step]]]]
    refused settle.tcl $path 1e9
} -match glob -result {failed: settle: edge 1 at 20 ns: on time of 90 ns is too short to judge*}

test settle-7.3 {an edge that never settles fails} -body {
    set path [signals::toggles [file join $scratch toggles.dat] 1e9 480e-9 [list \
        [list 20e-9 250e-9 {t {expr {0.05}}}] \
        [list 280e-9 "" [dict get $envelopes step]]]]
    refused settle.tcl $path 1e9
} -match glob -result {failed: settle: edge 1 at 20 ns: *too short to judge*}

test settle-7.4 {a last on time that ends too soon fails} -body {
    set path [signals::toggles [file join $scratch toggles.dat] 1e9 280e-9 [list \
        [list 20e-9 220e-9 [dict get $envelopes step]] \
        [list 250e-9 "" [dict get $envelopes step]]]]
    refused settle.tcl $path 1e9
} -match glob -result {failed: settle: data ends at 280 ns, too soon after the enable edge at 250 ns}

# Gain range

set tone 600e6
set period [expr {1.0 / $tone}]
set gainHigh [expr {10.0 ** (18.8 / 20.0)}]
set gainLow [expr {10.0 ** (7.8 / 20.0)}]
set rangeEdges {400.5e-9 700.5e-9}

# Gain lambdas of the time since the segment began
proc steady {gain} {
    list t [list expr $gain]
}

proc approach {from to tau} {
    list t "expr {$to + ($from - $to) * exp(-\$t / $tau)}"
}

# Writes a range file with the bench's edges unless told otherwise
proc ranged {name gains steps {tau 105e-9} {start 0} {edges bench} {stop 1000e-9}} {
    if {$edges eq "bench"} {
        set edges $::rangeEdges
    }
    signals::range [file join $::scratch $name.dat] $::tone $stop $edges $gains $steps $tau $start
}

proc settling {gain final {tolerance 1.0}} {
    expr {1e9 * [signals::settled $gain $final $tolerance 290e-9]}
}

# The DC step of one edge as range.tcl defines it: the mean over the third
# period after the edge less the mean over the 10 ns that end 2 ns before it
proc stepAt {steps tau index {edges ""}} {
    if {$edges eq ""} {
        set edges $::rangeEdges
    }
    set edge [lindex $edges $index]
    set after [signals::stepMean $edges $steps $tau \
        [expr {$edge + 2.0 * $::period}] [expr {$edge + 3.0 * $::period}]]
    set before [signals::stepMean $edges $steps $tau [expr {$edge - 12e-9}] [expr {$edge - 2e-9}]]
    expr {1e3 * ($after - $before)}
}

test wave-6.1 {drifting fit reads a tone under an offset and a decaying step} -body {
    set times [signals::grid 50e-9 [expr {1.0 / ($tone * 40)}]]
    set values [lmap time $times {
        expr {0.025 * cos(2.0 * acos(-1) * $tone * $time + 1.1) + 0.4 * exp(-$time / 105e-9) - 0.2}
    }]
    set start 10e-9
    set stop [expr {$start + 2.0 * $period}]
    list [relative [wave::drifting $times $values $tone $start $stop] 0.025 1e-4] \
        [expr {![relative [wave::tone $times $values $tone $start $stop] 0.025 0.01]}]
} -result {1 1}

test wave-6.2 {drifting fit needs a whole period} -body {
    set times [signals::grid 50e-9 [expr {1.0 / ($tone * 40)}]]
    set values [signals::tones $times [list [list $tone 0.1 0.0]]]
    wave::drifting $times $values $tone 10e-9 11e-9
} -returnCodes error -match glob -result {*less than one period*}

test wave-6.3 {edges in time order with their directions} -body {
    wave::edges {0.0 1.0 2.0 3.0 4.0} {0.0 1.0 1.0 0.0 1.0} 0.25
} -result {{0.25 rise} {2.75 fall} {3.25 rise}}

test range-1.1 {rising edge slower than the falling edge} -body {
    set rise [approach $gainHigh $gainLow 15e-9]
    set fall [approach $gainLow $gainHigh 8e-9]
    set path [ranged range [list [steady $gainHigh] $rise $fall] {0.4 -0.4}]
    set result [figures range.tcl $path $tone]
    list [near [dict get $result range_settle_rise_ns] [settling $rise $gainLow] 3.4] \
        [near [dict get $result range_settle_fall_ns] [settling $fall $gainHigh] 3.4] \
        [expr {[dict get $result range_settle_ns] == [dict get $result range_settle_rise_ns]}] \
        [expr {[settling $rise $gainLow] > 2.0 * [settling $fall $gainHigh]}] \
        [near [dict get $result gain_high_db] 18.8 0.01] \
        [near [dict get $result gain_low_db] 7.8 0.01]
} -result {1 1 1 1 1 1}

test range-1.2 {falling edge slower than the rising edge} -body {
    set rise [approach $gainHigh $gainLow 5e-9]
    set fall [approach $gainLow $gainHigh 25e-9]
    set path [ranged range [list [steady $gainHigh] $rise $fall] {0.4 -0.4}]
    set result [figures range.tcl $path $tone]
    list [near [dict get $result range_settle_rise_ns] [settling $rise $gainLow] 3.4] \
        [near [dict get $result range_settle_fall_ns] [settling $fall $gainHigh] 3.4] \
        [expr {[dict get $result range_settle_ns] == [dict get $result range_settle_fall_ns]}] \
        [expr {[settling $fall $gainHigh] > 2.0 * [settling $rise $gainLow]}] \
        [near [dict get $result gain_high_db] 18.8 0.01] \
        [near [dict get $result gain_low_db] 7.8 0.01]
} -result {1 1 1 1 1 1}

# While the gain still moves, the tone no longer averages out over one period,
# which puts about 1 mV on the DC step of range-1.3.
test range-1.3 {starting in the low range, the ranges follow low_gain} -body {
    set fall [approach $gainLow $gainHigh 20e-9]
    set rise [approach $gainHigh $gainLow 6e-9]
    set path [ranged range [list [steady $gainLow] $fall $rise] {-0.4 0.4} 105e-9 1]
    set result [figures range.tcl $path $tone]
    list [near [dict get $result range_settle_fall_ns] [settling $fall $gainHigh] 3.4] \
        [near [dict get $result range_settle_rise_ns] [settling $rise $gainLow] 3.4] \
        [near [dict get $result gain_high_db] 18.8 0.01] \
        [near [dict get $result gain_low_db] 7.8 0.01] \
        [near [dict get $result dc_step_fall_mv] [stepAt {-0.4 0.4} 105e-9 0] 2.0] \
        [near [dict get $result dc_step_rise_mv] [stepAt {-0.4 0.4} 105e-9 1] 2.0]
} -result {1 1 1 1 1 1}

test range-1.4 {a wider tolerance settles sooner} -body {
    set rise [approach $gainHigh $gainLow 15e-9]
    set path [ranged range [list [steady $gainHigh] $rise [steady $gainHigh]] {0.4 -0.4}]
    dict get [figures range.tcl $path $tone 3.0] range_settle_rise_ns
} -match near -result [list [settling [approach $gainHigh $gainLow 15e-9] $gainLow 3.0] 3.4]

test range-1.5 {figures of the bench} -body {
    set path [ranged range [list [steady $gainHigh] [steady $gainLow] [steady $gainHigh]] {0.4 -0.4}]
    lsort [dict keys [figures range.tcl $path $tone]]
} -result {dc_step_fall_mv dc_step_mv dc_step_rise_mv gain_high_db gain_low_db range_settle_fall_ns range_settle_ns range_settle_rise_ns}

# Two toggles, 200 ns apart. The slowest edge and the largest step of each
# direction and the last segment of each range are reported. The steps get
# the same 2 mV as in range-1.3, because the gain still moves.
set number 5
foreach {slowFirst} {1 0} {
    incr number
    test range-1.$number "two toggles, slower rising edge [expr {$slowFirst ? "first" : "last"}]" -body {
        set slow [approach $gainHigh $gainLow 15e-9]
        set fast [approach $gainHigh [expr {1.1 * $gainLow}] 5e-9]
        set rises [expr {$slowFirst ? [list $slow $fast] : [list $fast $slow]}]
        set steps [expr {$slowFirst ? {0.4 -0.4 0.3 -0.3} : {0.3 -0.3 0.4 -0.4}}]
        set lasting [expr {$slowFirst ? [expr {1.1 * $gainLow}] : $gainLow}]
        set gains [list [steady $gainHigh] [lindex $rises 0] [steady $gainHigh] \
            [lindex $rises 1] [steady $gainHigh]]
        set path [ranged toggles $gains $steps 1.0 0 {400.5e-9 600.5e-9 800.5e-9 1000.5e-9} 1300e-9]
        set result [figures range.tcl $path $tone]
        list [near [dict get $result range_settle_rise_ns] [settling $slow $gainLow] 3.4] \
            [expr {[settling $slow $gainLow] > 2.0 * [settling $fast [expr {1.1 * $gainLow}]]}] \
            [near [dict get $result gain_low_db] [expr {20.0 * log10($lasting)}] 0.01] \
            [near [dict get $result dc_step_rise_mv] 400.0 2.0] \
            [near [dict get $result dc_step_fall_mv] -400.0 2.0]
    } -result {1 1 1 1 1}
}

# DC step at the mixer node. A lasting step (tau of 1 s) reads its own size.
set number 0
foreach {steps largest} {{0.4 -0.3} 400.0 {0.3 -0.4} 400.0 {-0.2 0.1} 200.0} {
    incr number
    test range-2.$number "lasting steps of $steps V" -body {
        set gains [list [steady $gainHigh] [steady $gainLow] [steady $gainHigh]]
        set result [figures range.tcl [ranged range $gains $steps 1.0] $tone]
        list [near [dict get $result dc_step_rise_mv] [expr {1e3 * [lindex $steps 0]}] 0.5] \
            [near [dict get $result dc_step_fall_mv] [expr {1e3 * [lindex $steps 1]}] 0.5] \
            [near [dict get $result dc_step_mv] $largest 0.5]
    } -result {1 1 1}
}

test range-2.4 {a 0.4 V step decaying with 105 ns under a steady tone is settled from the first window} -body {
    set gains [list [steady $gainLow] [steady $gainLow] [steady $gainLow]]
    set path [ranged decay $gains {0.4 -0.4}]
    set result [figures range.tcl $path $tone]
    set tight [figures range.tcl $path $tone 0.3]
    set window [expr {2e9 * $period}]
    list [near [dict get $result range_settle_rise_ns] $window 0.01] \
        [near [dict get $result range_settle_fall_ns] $window 0.01] \
        [near [dict get $tight range_settle_ns] $window 0.01] \
        [near [dict get $result dc_step_rise_mv] [stepAt {0.4 -0.4} 105e-9 0] 0.5] \
        [near [dict get $result dc_step_fall_mv] [stepAt {0.4 -0.4} 105e-9 1] 0.5] \
        [near [dict get $result dc_step_mv] [expr {max(abs([stepAt {0.4 -0.4} 105e-9 0]),
            abs([stepAt {0.4 -0.4} 105e-9 1]))}] 0.5] \
        [near [dict get $result gain_low_db] 7.8 0.01]
} -result {1 1 1 1 1 1 1}

test range-2.5 {the same steps read with the mean taken out alone are gain errors} -body {
    lassign [wave::read [file join $scratch decay.dat] 3] times control input output
    set result {}
    foreach edge $rangeEdges {
        set start [expr {$edge + $period}]
        set stop [expr {$start + 2.0 * $period}]
        set plain [wave::db20 [wave::tone $times $output $tone $start $stop] \
            [wave::tone $times $input $tone $start $stop]]
        set fitted [wave::db20 [wave::drifting $times $output $tone $start $stop] \
            [wave::drifting $times $input $tone $start $stop]]
        lappend result [expr {abs($plain - 7.8) > 0.5}] [near $fitted 7.8 0.01]
    }
    return $result
} -result {1 1 1 1}

# Inputs that cannot be judged

set number 0
foreach {name message} {
    missing        {does not exist}
    empty          {no waveform}
    sweep_garbled  {not a finite number}
    sweep_nan      {not a finite number}
    sweep_columns  {columns, expected 6}
    sweep_backwards {does not increase}
    garbled        {columns, expected 6}
} {
    incr number
    test range-3.$number "range rejects $name data" -body {
        refused range.tcl [file join $cases $name.dat] $tone
    } -match glob -result "failed: range: *$message*"
}

test range-4.1 {low_gain that never moves fails} -body {
    refused range.tcl [ranged still [list [steady $gainHigh]] {} 105e-9 0 {}] $tone
} -match glob -result {failed: range: low_gain has no edge*}

test range-4.2 {an edge too close to the end of the data fails} -body {
    set gains [list [steady $gainHigh] [steady $gainLow] [steady $gainHigh]]
    refused range.tcl [ranged short $gains {0.4 -0.4} 105e-9 0 bench 740e-9] $tone
} -match glob -result {failed: range: falling edge of low_gain at 700.5 ns is too close to the end of the data to judge*}

test range-4.3 {an edge too close to the next edge fails} -body {
    set gains [list [steady $gainHigh] [steady $gainLow] [steady $gainHigh]]
    refused range.tcl [ranged close $gains {0.4 -0.4} 105e-9 0 {400.5e-9 440.5e-9}] $tone
} -match glob -result {failed: range: rising edge of low_gain at 400.5 ns is too close to the next edge to judge*}

test range-4.4 {an edge too close to the start of the data fails} -body {
    set gains [list [steady $gainHigh] [steady $gainLow] [steady $gainHigh]]
    refused range.tcl [ranged early $gains {0.4 -0.4} 105e-9 0 {8.5e-9 700.5e-9}] $tone
} -match glob -result {failed: range: rising edge of low_gain at 8.5 ns is too close to the start*}

test range-4.5 {a gain that keeps rising never settles} -body {
    set creep [list t "expr {$gainLow * pow(10.0, \$t / 25e-9 / 20.0)}"]
    set gains [list [steady $gainHigh] $creep [steady $gainHigh]]
    refused range.tcl [ranged creep $gains {0.4 -0.4}] $tone
} -match glob -result {failed: range: rising edge of low_gain at 400.5 ns: the gain never settles*}

test range-4.6 {a silent mixer node fails} -body {
    set gains [list [steady 0.0] [steady 0.0] [steady 0.0]]
    refused range.tcl [ranged silent $gains {0.4 -0.4}] $tone
} -match glob -result {failed: range: mixer tone * below the resolution*}

test range-4.7 {bad arguments fail} -body {
    list [refused range.tcl] [refused range.tcl x.dat fast] \
        [refused range.tcl x.dat $tone -1] [refused range.tcl x.dat $tone 1 2]
} -match glob -result {{failed: range: usage*} {failed: range: FTONE must be a number*} {failed: range: TOL_DB must be positive*} {failed: range: usage*}}

test range-5.1 {default file in the run folder} -setup {
    set saved [array get env SIGNOFF_DIR]
    set env(SIGNOFF_DIR) $scratch
} -body {
    set rise [approach $gainHigh $gainLow 15e-9]
    ranged range [list [steady $gainHigh] $rise [steady $gainHigh]] {0.4 -0.4}
    dict get [figures range.tcl $tone] range_settle_rise_ns
} -cleanup {
    unset env(SIGNOFF_DIR)
    array set env $saved
} -match near -result [list [settling [approach $gainHigh $gainLow 15e-9] $gainLow] 3.4]

# Intercept of both ranges. The low range has the tones 12 dB lower and its
# products 12 dB lower plus offset dB, so its intercept sits offset / 2 dB above.

proc rangeLevels {offset} {
    set paths [lmap name {high_weak high_strong low_weak low_strong} {
        file join $::scratch range_$name.dat
    }]
    set scale [expr {10.0 ** (-12.0 / 20.0)}]
    set products [expr {$scale * 10.0 ** (-$offset / 20.0)}]
    set high [signals::levels {*}[lrange $paths 0 1] $::f1 $::f2 $::rs 0.01 5.0 5.0 \
        2e-3 2e-4 3.0 3.0]
    set low [signals::levels {*}[lrange $paths 2 3] $::f1 $::f2 $::rs 0.01 5.0 \
        [expr {5.0 * $scale}] [expr {2e-3 * $products}] [expr {2e-4 * $products}] 3.0 3.0]
    list $paths [tcl::mathfunc::min {*}$high] [tcl::mathfunc::min {*}$low] $high $low
}

set number 0
foreach {offset worse} {2.0 high -2.0 low} {
    foreach order {{high low} {low high}} {
        incr number
        test iip3-6.$number "ranges given as $order, $worse range worse" -body {
            lassign [rangeLevels $offset] paths high low highLevels lowLevels
            set groups [dict create high [lrange $paths 0 1] low [lrange $paths 2 3]]
            set arguments {}
            foreach name $order {
                lappend arguments --range $name {*}[dict get $groups $name]
            }
            set result [figures iip3.tcl {*}$arguments $f1 $f2 $rs]
            list [near [dict get $result iip3_dbm] [expr {$worse eq "high" ? $high : $low}] 0.01] \
                [near [dict get $result iip3_high_dbm] $high 0.01] \
                [near [dict get $result iip3_low_dbm] $low 0.01] \
                [near [expr {$low - $high}] [expr {$offset / 2.0}] 0.01] \
                [near [dict get $result high_weak_iip3_low_dbm] [lindex $highLevels 0] 0.01] \
                [near [dict get $result low_strong_iip3_high_dbm] [lindex $lowLevels 3] 0.01] \
                [near [dict get $result low_weak_gain_tone_db] \
                    [expr {20.0 * log10(5.0) - 12.0}] 0.01] \
                [near [dict get $result high_strong_gain_tone_db] [expr {20.0 * log10(5.0)}] 0.01] \
                [near [dict get $result low_im3_high_slope] 3.0 0.01]
        } -result {1 1 1 1 1 1 1 1 1}
    }
}

test iip3-6.5 {figures of two ranges} -body {
    set paths [lindex [rangeLevels 2.0] 0]
    set result [figures iip3.tcl --range high {*}[lrange $paths 0 1] \
        --range low {*}[lrange $paths 2 3] $f1 $f2 $rs]
    set single [figures iip3.tcl {*}[lrange $paths 0 1] $f1 $f2 $rs]
    set expected [list iip3_dbm iip3_high_dbm iip3_low_dbm]
    foreach name {high low} {
        foreach key [lrange [dict keys $single] 1 end] {
            lappend expected ${name}_$key
        }
    }
    list [llength [dict keys $single]] [expr {[dict keys $result] eq $expected}] \
        [expr {[dict get $result high_weak_iip3_low_dbm] == [dict get $single weak_iip3_low_dbm]}]
} -result {11 1 1}

set number 0
foreach failing {high low} {
    incr number
    test iip3-7.$number "a slope outside 3 +/- 0.2 in the $failing range fails the run" -body {
        set paths [lindex [rangeLevels 2.0] 0]
        set bad [lmap name {weak strong} {file join $scratch range_bad_$name.dat}]
        signals::levels {*}$bad $f1 $f2 $rs 0.01 5.0 5.0 2e-3 2e-4 2.7 3.0
        set groups [dict create high [lrange $paths 0 1] low [lrange $paths 2 3]]
        dict set groups $failing $bad
        refused iip3.tcl --range high {*}[dict get $groups high] \
            --range low {*}[dict get $groups low] $f1 $f2 $rs
    } -match glob -result "failed: iip3: range $failing: IM3 at 2 F1 - F2 rises *outside 3 +/- 0.2*"
}

test iip3-7.3 {bad data in one range fails} -body {
    set paths [lindex [rangeLevels 2.0] 0]
    list [refused iip3.tcl --range high {*}[lrange $paths 0 1] \
            --range low [lindex $paths 2] [file join $cases garbled.dat] $f1 $f2 $rs] \
        [refused iip3.tcl --range high [file join $cases missing.dat] [lindex $paths 1] \
            --range low {*}[lrange $paths 2 3] $f1 $f2 $rs]
} -match glob -result {{failed: iip3: range low: *not a finite number*} {failed: iip3: range high: *does not exist*}}

test iip3-7.4 {bad range arguments fail} -body {
    list [refused iip3.tcl --range high a.dat --range low c.dat d.dat $f1 $f2 $rs] \
        [refused iip3.tcl --range high a.dat b.dat --range high c.dat d.dat $f1 $f2 $rs] \
        [refused iip3.tcl --range 2x a.dat b.dat $f1 $f2 $rs] \
        [refused iip3.tcl --range high a.dat b.dat $f1 $f2] \
        [refused iip3.tcl a.dat b.dat c.dat $f1 $f2 $rs]
} -match glob -result {{failed: iip3: usage*} {failed: iip3: range high is given twice} {failed: iip3: range name must be*} {failed: iip3: usage*} {failed: iip3: usage*}}

# Wake settling of both ranges. The slow file of the slow range is the second
# of its group when high comes first and the first one otherwise.

set number 0
foreach {slowGroup} {high low} {
    foreach order {{high low} {low high}} {
        incr number
        test settle-8.$number "ranges given as $order, slower edge in the $slowGroup range" -body {
            set slow [dict get $envelopes rise]
            set fast [dict get $envelopes step]
            set envelope [dict create high {} low {}]
            foreach name {high low} {
                set slot [expr {$name ne $slowGroup ? {fast fast}
                    : [lindex $order 0] eq "high" ? {fast slow} : {slow fast}}]
                dict set envelope $name [lmap speed $slot {set $speed}]
            }
            set files [dict create \
                high [list \
                    [signals::wake [file join $scratch wake47.dat] 20e-9 1e9 [lindex [dict get $envelope high] 0]] \
                    [signals::wake [file join $scratch wake100.dat] 20e-9 1e9 [lindex [dict get $envelope high] 1]]] \
                low [list \
                    [signals::wake [file join $scratch wake47_low.dat] 20e-9 1e9 [lindex [dict get $envelope low] 0]] \
                    [signals::wake [file join $scratch wake100_low.dat] 20e-9 1e9 [lindex [dict get $envelope low] 1]]]]
            set arguments {}
            foreach name $order {
                lappend arguments --range $name {*}[dict get $files $name]
            }
            set result [figures settle.tcl {*}$arguments 1e9]
            set other [expr {$slowGroup eq "high" ? "low" : "high"}]
            list [near [dict get $result settle_ns] [expected rise] 2.0] \
                [near [dict get $result settle_${slowGroup}_ns] [expected rise] 2.0] \
                [near [dict get $result settle_${other}_ns] [expected step] 2.0] \
                [expr {[expected rise] > [expected step] + 10.0}] \
                [expr {[dict get $result settle_ns] == [dict get $result settle_${slowGroup}_ns]}]
        } -result {1 1 1 1 1}
    }
}

test settle-8.5 {figures of two ranges} -body {
    set step [dict get $envelopes step]
    set arguments [list --range high \
        [signals::wake [file join $scratch wake47.dat] 20e-9 1e9 $step] \
        [signals::wake [file join $scratch wake100.dat] 20e-9 1e9 $step] \
        --range low [signals::wake [file join $scratch wake47_low.dat] 20e-9 1e9 $step]]
    dict keys [figures settle.tcl {*}$arguments 1e9]
} -result {settle_ns final_amp_mv settle_high_ns settle_low_ns final_wake47_mv settle_wake47_edge1_ns final_wake100_mv settle_wake100_edge1_ns final_wake47_low_mv settle_wake47_low_edge1_ns}

test settle-9.1 {bad data in one range fails} -body {
    set good [signals::wake [file join $scratch wake47.dat] 20e-9 1e9 [dict get $envelopes step]]
    refused settle.tcl --range high $good --range low [file join $cases garbled.dat] 1e9
} -match glob -result {failed: settle: range low, garbled.dat: *not a finite number*}

test settle-9.2 {an edge too short to judge in one range fails} -body {
    set good [signals::wake [file join $scratch wake47.dat] 20e-9 1e9 [dict get $envelopes step]]
    refused settle.tcl --range high [file join $cases short.dat] --range low $good 1e9
} -match glob -result {failed: settle: range high, short.dat: *too soon*}

test settle-9.3 {bad range arguments fail} -body {
    set good [signals::wake [file join $scratch wake47.dat] 20e-9 1e9 [dict get $envelopes step]]
    file mkdir [file join $scratch other]
    set twin [signals::wake [file join $scratch other wake47.dat] 20e-9 1e9 [dict get $envelopes step]]
    list [refused settle.tcl --range high --range low $good 1e9] \
        [refused settle.tcl --range high $good --range high $good 1e9] \
        [refused settle.tcl --range high $good --range low $twin 1e9] \
        [refused settle.tcl --range high $good] \
        [refused settle.tcl --range x-y $good 1e9]
} -match glob -result {{failed: settle: range high has no data file} {failed: settle: range high is given twice} {failed: settle: two data files are both named wake47} {failed: settle: usage*} {failed: settle: range name must be*}}

file delete -force $scratch
cleanupTests
