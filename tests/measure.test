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

file delete -force $scratch
cleanupTests
