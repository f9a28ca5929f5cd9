#!/usr/bin/env tclsh
# The model over the transistors' linearity sweep, at the pad amplitudes of each run

set here [file dirname [file normalize [info script]]]
source [file join $here records.tcl]
source [file join $here model.tcl]

namespace eval sweepModel {
    # The window starts 17 high-pass time constants after enable, because the
    # high-pass start-up transient still moves the third-order products at 320 ns
    variable stop 821e-9
    variable windowStart 720e-9
    variable windowStop 820e-9
}

# Model parameters from the figures that the model bench printed
proc sweepModel::parameters {log} {
    set figures [derive::echoes $log {gain_db f_low_hz f_high_hz iip3_v delay_ns tau_ns idd_on_ma idd_off_ua}]
    dict create \
        GAIN_DB [dict get $figures gain_db] \
        F_LOW_HZ [dict get $figures f_low_hz] \
        F_HIGH_HZ [dict get $figures f_high_hz] \
        IIP3_V [dict get $figures iip3_v] \
        NOISE_V_RTHZ 0.0 \
        DELAY_S [expr {[dict get $figures delay_ns] * 1e-9}] \
        TAU_S [expr {[dict get $figures tau_ns] * 1e-9}] \
        IDD_ON_A [expr {[dict get $figures idd_on_ma] * 1e-3}] \
        IDD_OFF_A [expr {[dict get $figures idd_off_ua] * 1e-6}]
}

# Pad amplitudes of one transistor run at its drive frequencies
proc sweepModel::pad {path frequencies} {
    lassign [wave::read $path 3] times emf pad output
    lassign [sweep::window $times $records::first $records::second] start stop
    lmap frequency $frequencies {wave::tone $times $pad $frequency $start $stop}
}

# One model run, returning the output tone amplitudes at the given frequencies
proc sweepModel::run {folder parameters tones frequencies} {
    variable stop
    variable windowStart
    variable windowStop
    lassign [lindex $tones 0] freq1 amp1
    set freq2 $freq1
    set amp2 0.0
    if {[llength $tones] == 2} {
        lassign [lindex $tones 1] freq2 amp2
    }
    set out [file join $folder model_sweep.dat]
    model::simulate $folder $parameters [dict create freq1 $freq1 amp1 $amp1 \
        freq2 $freq2 amp2 $amp2 en_rise 0 stop $stop] $out
    lassign [wave::read $out 3] times input output
    set result {}
    foreach frequency $frequencies {
        set amplitude [wave::tone $times $output $frequency $windowStart $windowStop]
        wave::resolved "model output at $frequency Hz" $amplitude $output
        lappend result $amplitude
    }
    file delete $out
    return $result
}

# Rows in the form that records::compression, slopes and intercept read
proc sweepModel::rows {transistorRows runs parameters folder} {
    set f0 $records::single
    set f1 $records::first
    set f2 $records::second
    set rows {}
    foreach transistor $transistorRows {
        set level [dict get $transistor level]
        set row [dict create level $level \
            pin_dbm [dict get $transistor pin_dbm] pin_dbm2 [dict get $transistor pin_dbm2]]

        # One tone
        lassign [pad [file join [dict get $runs $level 1] sweep.dat] [list $f0]] padTone
        lassign [run $folder $parameters [list [list $f0 $padTone]] [list $f0]] outTone
        dict set row fund_dbm [sweep::outputDbm $outTone]
        dict set row gain_db [wave::db20 $outTone $padTone]

        # Two tones, the larger product
        lassign [pad [file join [dict get $runs $level 2] sweep.dat] [list $f1 $f2]] pad1 pad2
        lassign [run $folder $parameters [list [list $f1 $pad1] [list $f2 $pad2]] \
            [list $f1 $f2 [expr {2.0 * $f1 - $f2}] [expr {2.0 * $f2 - $f1}]]] \
            out1 out2 low high
        dict set row fund_dbm2 [sweep::outputDbm [expr {sqrt($out1 * $out2)}]]
        dict set row im3_dbm [sweep::outputDbm [expr {max($low, $high)}]]
        dict set row im3_resolved 1
        lappend rows $row
    }
    return $rows
}

proc sweepModel::csvRows {rows} {
    lmap row $rows {
        join [list [records::number [dict get $row pin_dbm]] [records::number [dict get $row fund_dbm]] \
            [records::number [dict get $row im3_dbm]] [records::number [dict get $row gain_db]] model] ,
    }
}

# The transistor rows of the committed record, and the model's after them
proc sweepModel::csv {path rows generated} {
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    if {[llength $lines] < 3 || [lindex $lines 1] ne "pin_dbm,fund_dbm,im3_dbm,gain_db,source"} {
        wave::fail "$path is not a linearity record"
    }
    set first [lindex $lines 0]
    set cut [string first " Model rows" $first]
    if {$cut >= 0} {
        set first [string range $first 0 $cut-1]
    }
    set kept [list "$first $generated" [lindex $lines 1]]
    foreach line [lrange $lines 2 end] {
        if {[string match "#*" $line]} {
            continue
        }
        if {[lindex [split $line ,] end] eq "transistors"} {
            lappend kept $line
        }
    }
    return "[join [concat $kept [csvRows $rows]] \n]\n"
}

proc sweepModel::report {transistorRows modelRows parameters command aggregate} {
    set lines {}
    lappend lines "# Linearity of the model against transistors" ""
    lappend lines "This file and the model rows of \`linearity.csv\` are generated by\
        \`$aggregate\`, after \`$command\`. Do not edit them by hand." ""
    lappend lines "The model ran with the tt parameters of the model bench and its noise\
        off, so that the products are read below its noise floor. Each level drives the\
        model with the pad amplitudes of the transistor run at that level, and the tones\
        and products are read over 720 ns to 820 ns, where the start-up transient of\
        the high-pass no longer moves the products." ""
    lappend lines "| Parameter | Value |" "|---|---|"
    dict for {name value} $parameters {
        lappend lines "| `$name` | [format %.6g $value] |"
    }
    lappend lines "" "| Figure | Transistors | Model |" "|---|---|---|"
    set gainT [dict get [lindex $transistorRows 0] gain_db]
    set gainM [dict get [lindex $modelRows 0] gain_db]
    lappend lines [format "| Small-signal gain at 600 MHz, pad node to mixer node | %.2f dB | %.2f dB |" $gainT $gainM]
    lassign [records::compression $transistorRows] p1dbT
    lassign [records::compression $modelRows] p1dbM
    lappend lines [format "| Input 1 dB compression point | %.2f dBm | %.2f dBm |" $p1dbT $p1dbM]
    foreach source {T M} rows [list $transistorRows $modelRows] {
        lassign [records::intercept $rows [records::slopes $rows]] worst best
        set iip3$source [list $worst $best]
    }
    lappend lines [format "| IIP3 in the 3:1 region, worst to best | %.2f to %.2f dBm | %.2f to %.2f dBm |" \
        {*}$iip3T {*}$iip3M]
    lappend lines "" "| Input per tone | Gain, transistors | Gain, model | IM3, transistors | IM3, model |" \
        "|---|---|---|---|---|"
    foreach t $transistorRows m $modelRows {
        set im3 [expr {[dict get $t im3_resolved] ? [format "%.2f dBm" [dict get $t im3_dbm]] : "not resolved"}]
        lappend lines [format "| %.2f dBm | %.2f dB | %.2f dB | %s | %.2f dBm |" \
            [dict get $t pin_dbm] [dict get $t gain_db] [dict get $m gain_db] $im3 [dict get $m im3_dbm]]
    }
    lappend lines "" "A cubic compresses 1 dB about 9.6 dB under its intercept. The transistors\
        hold their gain to a higher level, because their IM3 grows by less than 3 dB per dB\
        from -35 to -20 dBm before it steepens again, so the model is pessimistic above\
        about -25 dBm per tone." ""
    return "[join $lines \n]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    wave::main sweep_model {
        if {[llength $argv] != 4} {
            wave::fail "usage: sweep_model.tcl SWEEP_FOLDER MODEL_LOG RECORD_FOLDER WORK_FOLDER"
        }
        lassign $argv sweep log out work
        file mkdir $work
        lassign [records::folders $sweep] corner runs
        if {$corner ne "tt"} {
            wave::fail "the sweep ran at $corner, and the model's record is at tt"
        }
        set transistorRows [records::levels $runs]
        set parameters [sweepModel::parameters $log]
        set modelRows [sweepModel::rows $transistorRows $runs $parameters $work]
        set aggregate "tclsh model/sweep_model.tcl $sweep $log $out $work"
        set command "signoff sim signoff/lna.toml model --corner tt --samples 0 -j 1"
        set csvPath [file join $out linearity.csv]
        records::writeFile $csvPath [sweepModel::csv $csvPath $modelRows \
            "Model rows generated by $aggregate. Do not edit."]
        records::writeFile [file join $out model_linearity.md] \
            [sweepModel::report $transistorRows $modelRows $parameters $command $aggregate]
        puts "wrote $csvPath, [file join $out model_linearity.md]"
    }
}
