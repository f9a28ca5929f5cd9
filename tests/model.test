# Real-number model against its self-checking testbench in Icarus

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set model [file join $root model]
source [file join $root benches post wave.tcl]

# Images, broken copies and waveforms go to a private scratch folder
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    watcg-model-[pid]]
file mkdir $scratch

# Parameter sets near tt, low gain and slow, high gain and fast. The range
# step of the typical set lands within 1 dB at once, and those of the other
# two settle into the band along their tails.
set parameterSets {
    typical {}
    slow {
        GAIN_DB 12.5 F_LOW_HZ 8e6 F_HIGH_HZ 1.8e9 IIP3_V 0.12 NOISE_V_RTHZ 20e-9
        GAIN_LOW_DB 1.5 F_HIGH_LOW_HZ 2.4e9 IIP3_LOW_V 0.13 NOISE_LOW_V_RTHZ 11e-9
        DELAY_S 50e-9 TAU_S 20e-9 RANGE_DELAY_S 4e-9 RANGE_JUMP 0.8 RANGE_TAU_S 60e-9
        IDD_ON_A 3.6e-3 IDD_OFF_A 0.3e-6 SEED 7
    }
    fast {
        GAIN_DB 21 F_LOW_HZ 2e6 F_HIGH_HZ 4.5e9 IIP3_V 0.35 NOISE_V_RTHZ 7e-9
        GAIN_LOW_DB 9.5 F_HIGH_LOW_HZ 6e9 IIP3_LOW_V 0.4 NOISE_LOW_V_RTHZ 3e-9
        DELAY_S 8e-9 TAU_S 4e-9 RANGE_DELAY_S 0.5e-9 RANGE_JUMP 0.85 RANGE_TAU_S 10e-9
        IDD_ON_A 10.9e-3 IDD_OFF_A 1.6e-6 TIME_STEP_S 4e-12 SEED 12345
    }
}

# Every check that the testbench prints at non-zero noise densities
set rangeChecks {
    gain_600m iip3_low iip3_high compression clamp_highest clamp_crest clamp_lowest
    clamp_trough settle_first settle_restart noise_density noise_lag_one
}
set checks [lsort [concat {finite disabled_zero supply} $rangeChecks \
    [lmap check $rangeChecks {string cat low_ $check}] \
    {range_down_settle range_down_gain range_up_settle range_up_gain range_off_settle
        range_off_gain}]]

# Helpers

# A missing tool is an error, so every test that needs it fails.
proc tool {name} {
    set path [auto_execok $name]
    if {$path eq ""} {
        error "$name is not on PATH"
    }
    return $path
}

# Compiles a top with a model source and parameters given by -P, runs it
# and returns {exit output}.
proc simulate {name top modelSource parameters args} {
    set image [file join $::scratch $name.vvp]
    set overrides {}
    foreach {key value} $parameters {
        lappend overrides -P$top.$key=$value
    }
    exec {*}[tool iverilog] -g2012 -I $::model -o $image {*}$overrides \
        $modelSource [file join $::model $top.sv] 2>@1
    set status 0
    if {[catch {exec {*}[tool vvp] -n $image {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code 2]
        set output [string map [list "child process exited abnormally" ""] $output]
    }
    list $status $output
}

# Check names and their verdicts from the testbench output
proc verdicts {output} {
    set result {}
    foreach {line name verdict} [regexp -all -inline -line {^(\w+)\s+(ok|FAIL)\s} $output] {
        dict set result $name $verdict
    }
    return $result
}

proc failed {output} {
    lsort [dict keys [dict filter [verdicts $output] value FAIL]]
}

proc passed {output} {
    regexp -line {^PASS lna_check$} $output
}

# Every parameter given on the command line comes back in the parameter lines
proc echoed {output parameters} {
    set printed {}
    foreach {line words} [regexp -all -inline -line {^parameters (.*)$} $output] {
        set printed [concat $printed $words]
    }
    foreach {key value} $parameters {
        if {![dict exists $printed $key]
                || abs([dict get $printed $key] - $value) > 1e-6 * abs($value)} {
            return "$key not taken"
        }
    }
    return 1
}

# Writes a copy of the model with one slip and returns its path
proc broken {name original replacement} {
    set channel [open [file join $::model lna.sv]]
    set text [read $channel]
    close $channel
    set first [string first $original $text]
    if {$first < 0 || [string first $original $text [expr {$first + 1}]] >= 0} {
        error "slip $name: \"$original\" is not found exactly once in the model"
    }
    set path [file join $::scratch $name.sv]
    set channel [open $path w]
    puts -nonewline $channel [string map [list $original $replacement] $text]
    close $channel
    return $path
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Testbench at three parameter sets

set number 0
foreach {label parameters} $parameterSets {
    incr number
    test model-1.$number "testbench passes the model at the $label parameters" -body {
        lassign [simulate check_$label lna_check [file join $model lna.sv] $parameters] \
            status output
        set found [verdicts $output]
        list $status [passed $output] [lsort [dict keys $found]] \
            [lsort -unique [dict values $found]] [echoed $output $parameters]
    } -result [list 0 1 $checks ok 1]
}

# Deliberate slips in scratch copies of the model, each must fail the testbench

set slips {
    a3_sign
        {a3 = -4.0 * a1}
        {a3 = 4.0 * a1}
        {clamp_crest clamp_highest clamp_lowest clamp_trough compression low_clamp_crest
            low_clamp_highest low_clamp_lowest low_clamp_trough low_compression}
    noise_tenfold
        {NOISE_SIGMA = NOISE_V_RTHZ *}
        {NOISE_SIGMA = 10.0 * NOISE_V_RTHZ *}
        {noise_density}
    enable_kept
        "        low_passed = 0.0;\n        enabled = 1'b0;\n"
        "        low_passed = 0.0;\n"
        {low_settle_first low_settle_restart range_off_settle settle_first settle_restart}
    x_enables
        {if (en !== 1'b1) begin}
        {if (en == 1'b0) begin}
        {disabled_zero supply}
    low_gain_ignored
        {gain_db = GAIN_DB + range_share * (GAIN_LOW_DB - GAIN_DB);}
        {gain_db = GAIN_DB;}
        {low_clamp_crest low_clamp_highest low_clamp_lowest low_clamp_trough low_gain_600m
            range_down_gain range_down_settle range_off_gain range_off_settle range_up_gain
            range_up_settle}
    range_stuck
        {if (elapsed < RANGE_DELAY_S)}
        {if (elapsed >= 0.0)}
        {range_down_gain range_down_settle range_up_gain range_up_settle}
    x_low_range
        {target = (low_gain === 1'b1) ? 1.0 : 0.0;}
        {target = (low_gain !== 1'b0) ? 1.0 : 0.0;}
        {clamp_crest clamp_highest clamp_lowest clamp_trough compression gain_600m iip3_high
            iip3_low noise_density}
    range_kept_disabled
        {            clear(target);}
        {            clear(range_target);}
        {range_off_settle}
}

set number 0
foreach {name original replacement expected} $slips {
    incr number
    test model-2.$number "testbench fails the slip $name" -body {
        set source [broken $name $original $replacement]
        lassign [simulate slip_$name lna_check $source [dict get $parameterSets fast]] \
            status output
        list [expr {$status != 0}] [passed $output] [failed $output] \
            [regexp -line {^FATAL: .*checks failed} $output]
    } -result [list 1 0 [lsort $expected] 1]
}

test model-2.[incr number] {a slip that is not found in the model is an error} -body {
    broken missing {a3 = -5.0 * a1} {a3 = 5.0 * a1}
} -returnCodes error -match glob -result {slip missing: * not found exactly once*}

# Drive top for the model bench

set driveParameters {GAIN_DB 17.2 NOISE_V_RTHZ 0 NOISE_LOW_V_RTHZ 0 DELAY_S 10e-9 TAU_S 5e-9}

test model-3.1 {one tone is written in wrdata layout with -P parameters} -body {
    set path [file join $scratch one.dat]
    lassign [simulate drive_one lna_drive [file join $model lna.sv] $driveParameters \
        +freq1=600e6 +amp1=1e-3 +en_rise=20.0025e-9 +stop=200e-9 +out=$path] status output
    lassign [wave::read $path 3] times rfin rfout idd
    set last [wave::locate $times 20.0025e-9]
    set input [wave::tone $times $rfin 600e6 100e-9 200e-9]
    set expected [expr {17.2 + 20.0 * log10((600e6 / 4e6) / hypot(1.0, 600e6 / 4e6)
                                            / hypot(1.0, 600e6 / 3e9))}]
    list $status [llength $times] [near [lindex $times 1] 5e-12 1e-18] \
        [near $input 1e-3 1e-8] \
        [near [wave::db20 [wave::tone $times $rfout 600e6 100e-9 200e-9] $input] $expected 0.02] \
        [lsort -unique -real [lrange $rfout 0 $last]] \
        [expr {[lsort -unique -real [lrange $idd 0 $last]] == 0.7e-6}] \
        [expr {[lsort -unique -real [lrange $idd $last+1 end]] == 6.4e-3}]
} -result {0 40001 1 1 1 0.0 1 1}

test model-3.2 {second tone is added} -body {
    set path [file join $scratch two.dat]
    lassign [simulate drive_two lna_drive [file join $model lna.sv] $driveParameters \
        +freq1=500e6 +amp1=2e-3 +freq2=510e6 +amp2=1e-3 +en_rise=5e-9 +stop=200e-9 \
        +out=$path] status output
    lassign [wave::read $path 3] times rfin rfout idd
    list $status [near [wave::tone $times $rfin 500e6 100e-9 200e-9] 2e-3 1e-8] \
        [near [wave::tone $times $rfin 510e6 100e-9 200e-9] 1e-3 1e-8] \
        [near [expr {[wave::tone $times $rfout 510e6 100e-9 200e-9]
                     / [wave::tone $times $rfout 500e6 100e-9 200e-9]}] 0.5 0.01]
} -result {0 1 1 1}

test model-3.3 {low_gain starts high and flips at both toggles} -body {
    set path [file join $scratch toggled.dat]
    lassign [simulate drive_toggled lna_drive [file join $model lna.sv] \
        [concat $driveParameters {GAIN_LOW_DB 6.2 F_HIGH_LOW_HZ 3e9 RANGE_JUMP 1}] \
        +freq1=600e6 +amp1=1e-3 +en_rise=5e-9 +low_gain=1 +toggle1=100e-9 +toggle2=200e-9 \
        +stop=300e-9 +out=$path] status output
    lassign [wave::read $path 3] times rfin rfout idd
    set gains [lmap {start stop} {50e-9 100e-9 150e-9 200e-9 250e-9 300e-9} {
        format %.2f [wave::db20 [wave::tone $times $rfout 600e6 $start $stop] \
            [wave::tone $times $rfin 600e6 $start $stop]]
    }]
    list $status $gains
} -result {0 {6.03 17.03 6.03}}

set number 3
foreach {arguments message} {
    {+amp1=1e-3 +en_rise=2e-9 +stop=3e-9}                         {+freq1= is missing}
    {+freq1=1e9 +amp1=1e-3 +amp2=1e-3 +en_rise=2e-9 +stop=3e-9}    {+freq2= is missing}
    {+freq1=1e9 +amp1=1e-3 +en_rise=2e-9}                          {+stop= is missing}
    {+freq1=fast +amp1=1e-3 +en_rise=2e-9 +stop=3e-9}              {+freq1=fast is not a number}
    {+freq1=1e9 +amp1=1e-3x +en_rise=2e-9 +stop=3e-9}              {+amp1=1e-3x ends in "x"}
    {+freq1=1e9 +amp1=1e-3 +en_rise=4e-9 +stop=3e-9}               {need 0 <= en_rise < stop}
    {+freq1=-1e9 +amp1=1e-3 +en_rise=2e-9 +stop=3e-9}              {tone frequencies must be positive}
    {+freq1=1e9 +amp1=1e-3 +en_rise=2e-9 +stop=3e-9 +low_gain=2}   {+low_gain= must be 0 or 1}
    {+freq1=1e9 +amp1=1e-3 +en_rise=2e-9 +stop=3e-9 +toggle2=2e-9} {+toggle1= is missing}
    {+freq1=1e9 +amp1=1e-3 +en_rise=1e-9 +stop=3e-9 +toggle1=2e-9 +toggle2=1e-9}
        {need 0 <= toggle1 < toggle2}
} {
    incr number
    test model-3.$number "drive refuses: $message" -body {
        set path [file join $scratch refused$number.dat]
        lassign [simulate drive_refused lna_drive [file join $model lna.sv] {} \
            {*}$arguments +out=$path] status output
        list [expr {$status != 0}] [string match "*lna_drive: $message*" $output] \
            [file exists $path]
    } -result {1 1 0}
}

incr number
test model-3.$number {drive refuses a missing output file name} -body {
    lassign [simulate drive_refused lna_drive [file join $model lna.sv] {} \
        +freq1=1e9 +amp1=1e-3 +en_rise=2e-9 +stop=3e-9] status output
    list [expr {$status != 0}] [string match {*lna_drive: +out= is missing*} $output]
} -result {1 1}

# Lint

# Verilator names the module after the file, which the project fixes as
# lna.sv for lna_model, so that one warning is turned off.
test model-4.1 {Verilator lint of the model, testbench and drive top} -body {
    set lint [list {*}[tool verilator] --lint-only -Wall -Wno-DECLFILENAME -I$model]
    exec {*}$lint [file join $model lna.sv] 2>@1
    foreach top {lna_check lna_drive} {
        exec {*}$lint --timing --top-module $top [file join $model lna.sv] \
            [file join $model $top.sv] 2>@1
    }
    return clean
} -result clean

file delete -force $scratch
cleanupTests
