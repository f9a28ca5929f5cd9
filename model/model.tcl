#!/usr/bin/env tclsh
# Model bench: block runs on the configured netlist, the model's parameters, then the model in Icarus

source [file join [file dirname [file normalize [info script]]] derive.tcl]

namespace eval model {
    variable here [file dirname [file normalize [info script]]]
    variable rs 50.0
    variable tone 600e6
    variable f1 500e6
    variable f2 510e6

    # Settled window of the enable run, 60 periods of the tone
    variable finalStart 320e-9
    variable finalStop 420e-9

    # Range run, low range from the operating point, 54 periods before the
    # first toggle
    variable lowStart 10e-9
    variable lowStop 100e-9
}

proc model::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        wave::fail "$name is not set, so this must run as a signoff command bench"
    }
    return $::env($name)
}

# Block runs
#
# The template is a plain deck whose title line is replaced, and the corner's
# models and the configured cells go in ahead of its body.
proc model::deck {template path corner header netlist} {
    set channel [open $template r]
    set lines [split [read $channel] \n]
    close $channel
    set body [join [lrange $lines 1 end] \n]
    set channel [open $path w]
    puts $channel "* watcg model block runs at $corner"
    puts $channel ".include \"$header\""
    puts $channel ".include \"$netlist\""
    puts -nonewline $channel $body
    close $channel
}

# Any error line or a non-zero exit voids the runs
proc model::ngspice {deck log} {
    set here [pwd]
    cd [file dirname $deck]
    set status [catch {exec ngspice -b $deck >& $log} message]
    cd $here
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|no such command|unable to open|undefined parameter|measure.*failed} $line]} {
            wave::fail "ngspice: [string trim $line] (see $log)"
        }
    }
    if {$status} {
        wave::fail "ngspice failed: $message (see $log)"
    }
}

# Model runs
#
# Parameters go in as overrides of the drive top's parameters, so every
# corner compiles its own copy.
proc model::compile {top parameters binary} {
    variable here
    set overrides {}
    dict for {name value} $parameters {
        lappend overrides -P$top.$name=$value
    }
    if {[catch {exec iverilog -g2012 -I $here -o $binary {*}$overrides \
            [file join $here lna.sv] [file join $here $top.sv] 2>@1} message]} {
        wave::fail "iverilog failed: $message"
    }
}

proc model::simulate {folder parameters stimulus out} {
    set binary [file join $folder drive.vvp]
    compile lna_drive $parameters $binary
    set plusargs {}
    dict for {name value} $stimulus {
        lappend plusargs +$name=$value
    }
    if {[catch {exec vvp -n $binary {*}$plusargs +out=$out 2>@1} message]} {
        wave::fail "vvp failed: $message"
    }
    if {[regexp -nocase {error|fatal|warning} $message]} {
        wave::fail "the model run reported: [string trim $message]"
    }
}

# Whole periods of the tone that take the model's enable envelope to within
# 1e-5 of its final value
proc model::preroll {parameters} {
    variable tone
    set settle [expr {1e-9 + [dict get $parameters DELAY_S] + 12.0 * [dict get $parameters TAU_S]}]
    expr {ceil($settle * $tone) / $tone}
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    wave::main model {
        set folder [model::setting SIGNOFF_DIR]
        set corner [model::setting SIGNOFF_CORNER]
        set header [model::setting SIGNOFF_HEADER]
        set netlist [model::setting SIGNOFF_NETLIST]

        # Block runs
        set deck [file join $folder blocks.sp]
        model::deck [file join $model::here blocks.sp] $deck $corner $header $netlist
        model::ngspice $deck [file join $folder blocks.log]
        set echoed [derive::echoes [file join $folder blocks.log] \
            {tcircuit ac_gain onoise inoise}]

        # Band and pass-band gain
        lassign [wave::read [file join $folder model_ac.dat] 1] frequencies gains
        lassign [derive::band $frequencies $gains] peak fLow fHigh
        set a1 [derive::passband [dict get $echoed ac_gain] $model::tone $fLow $fHigh]

        # Cubic term
        set levels {}
        foreach name {model_m45.dat model_m40.dat} {
            lappend levels [derive::twotone [wave::read [file join $folder $name] 3] \
                $model::f1 $model::f2 $model::rs]
        }
        lassign [derive::intercept {*}$levels] iip3Pad iip3Dbm slopeLow slopeHigh

        # Own output noise
        lassign [derive::noise [dict get $echoed onoise] [dict get $echoed inoise] \
            [dict get $echoed tcircuit] $model::rs] density noiseFigure

        # Enable and currents
        lassign [wave::read [file join $folder model_enable.dat] 4] times enable pad output idd
        set edge [derive::edge $times $enable]
        lassign [derive::envelope $times $output $model::tone $edge \
            $model::finalStart $model::finalStop] delay tau final tranSettle
        lassign [derive::gain $times $pad $output $model::tone \
            $model::finalStart $model::finalStop] tranGain padAmplitude
        lassign [wave::slice $times $idd 5e-9 [expr {$edge - 1e-9}]] offTimes offValues
        set iddOff [wave::mean $offTimes $offValues]
        lassign [wave::slice $times $idd $model::finalStart $model::finalStop] onTimes onValues
        set iddOn [wave::mean $onTimes $onValues]
        if {!($iddOff > 0 && $iddOn > $iddOff)} {
            wave::fail "supply currents off $iddOff A and on $iddOn A are not plausible"
        }

        # Low range, band, pass-band gain through the high range's lower
        # corner, cubic term and own noise
        set echoedLow [derive::echoes [file join $folder blocks.log] \
            {ac_gain_low onoise_low inoise_low}]
        lassign [wave::read [file join $folder model_ac_low.dat] 1] frequencies gains
        lassign [derive::band $frequencies $gains] - - fHighLow
        set a1Low [derive::passband [dict get $echoedLow ac_gain_low] $model::tone $fLow $fHighLow]
        set levels {}
        foreach name {model_m45_low.dat model_m40_low.dat} {
            lappend levels [derive::twotone [wave::read [file join $folder $name] 3] \
                $model::f1 $model::f2 $model::rs]
        }
        lassign [derive::intercept {*}$levels] iip3PadLow iip3DbmLow slopeLowLow slopeHighLow
        lassign [derive::noise [dict get $echoedLow onoise_low] [dict get $echoedLow inoise_low] \
            [dict get $echoed tcircuit] $model::rs] densityLow noiseFigureLow

        # Range steps, to the high range and back, against the settled gains
        # of the low window and the enable run
        lassign [wave::read [file join $folder model_range.dat] 3] rangeTimes range rangePad rangeOutput
        lassign [derive::toggles $rangeTimes $range $model::lowStop] toHigh toLow
        lassign [derive::gain $rangeTimes $rangePad $rangeOutput $model::tone \
            $model::lowStart $model::lowStop] tranGainLow padAmplitudeLow
        set stop [lindex $rangeTimes end]
        set highReadings [derive::rangeReadings $rangeTimes $rangePad $rangeOutput $model::tone \
            $toHigh $toLow $tranGainLow $tranGain]
        set lowReadings [derive::rangeReadings $rangeTimes $rangePad $rangeOutput $model::tone \
            $toLow $stop $tranGain $tranGainLow]
        set rangeDelay [expr {0.5 * ([dict get $highReadings delay] + [dict get $lowReadings delay])}]
        lassign [derive::rangeTail [list [dict get $highReadings tail] [dict get $lowReadings tail]] \
            $rangeDelay $model::tone] rangeJump rangeTau
        set tranRangeSettle [derive::worst [dict get $highReadings settle] \
            [dict get $lowReadings settle]]

        set parameters [dict create \
            GAIN_DB [expr {20.0 * log10($a1)}] \
            F_LOW_HZ $fLow \
            F_HIGH_HZ $fHigh \
            IIP3_V $iip3Pad \
            NOISE_V_RTHZ $density \
            GAIN_LOW_DB [expr {20.0 * log10($a1Low)}] \
            F_HIGH_LOW_HZ $fHighLow \
            IIP3_LOW_V $iip3PadLow \
            NOISE_LOW_V_RTHZ $densityLow \
            DELAY_S $delay \
            TAU_S $tau \
            RANGE_DELAY_S $rangeDelay \
            RANGE_JUMP $rangeJump \
            RANGE_TAU_S $rangeTau \
            IDD_ON_A $iddOn \
            IDD_OFF_A $iddOff]

        # The model, driven as the transistors were in the enable run
        set stimulus [dict create freq1 $model::tone amp1 $padAmplitude freq2 $model::f2 amp2 0 \
            en_rise $edge stop [expr {$model::finalStop + 1e-9}]]
        set out [file join $folder model_tone.dat]
        model::simulate $folder $parameters $stimulus $out
        lassign [wave::read $out 3] modelTimes modelPad modelOutput modelIdd
        lassign [derive::gain $modelTimes $modelPad $modelOutput $model::tone \
            $model::finalStart $model::finalStop] modelGain
        lassign [derive::envelope $modelTimes $modelOutput $model::tone $edge \
            $model::finalStart $model::finalStop] - - - modelSettle

        # The model through the range run. It has no operating point, so it
        # is enabled a settling time early and its times are shifted by that.
        set shift [model::preroll $parameters]
        set stimulus [dict create freq1 $model::tone amp1 $padAmplitudeLow freq2 $model::f2 amp2 0 \
            en_rise 1e-9 low_gain 1 toggle1 [expr {$toHigh + $shift}] \
            toggle2 [expr {$toLow + $shift}] stop [expr {$stop + $shift}]]
        set out [file join $folder model_tone_range.dat]
        model::simulate $folder $parameters $stimulus $out
        lassign [wave::read $out 3] modelTimes modelPad modelOutput modelIdd
        lassign [derive::gain $modelTimes $modelPad $modelOutput $model::tone \
            [expr {$model::lowStart + $shift}] [expr {$model::lowStop + $shift}]] modelGainLow
        set modelHigh [derive::rangeReadings $modelTimes $modelPad $modelOutput $model::tone \
            [expr {$toHigh + $shift}] [expr {$toLow + $shift}] $modelGainLow $modelGain]
        set modelLow [derive::rangeReadings $modelTimes $modelPad $modelOutput $model::tone \
            [expr {$toLow + $shift}] [expr {$stop + $shift}] $modelGain $modelGainLow]
        set modelRangeSettle [derive::worst [dict get $modelHigh settle] [dict get $modelLow settle]]

        set errorHigh [expr {abs($modelGain - $tranGain)}]
        set errorLow [expr {abs($modelGainLow - $tranGainLow)}]
        wave::report [list \
            gain_error_db [derive::worst $errorHigh $errorLow] \
            gain_error_high_db $errorHigh \
            gain_error_low_db $errorLow \
            model_gain_db $modelGain \
            tran_gain_db $tranGain \
            model_gain_low_db $modelGainLow \
            tran_gain_low_db $tranGainLow \
            ac_gain_db [wave::db20 [dict get $echoed ac_gain] 1.0] \
            ac_gain_low_db [wave::db20 [dict get $echoedLow ac_gain_low] 1.0] \
            gain_db [dict get $parameters GAIN_DB] \
            gain_low_db [dict get $parameters GAIN_LOW_DB] \
            f_low_hz $fLow \
            f_high_hz $fHigh \
            f_high_low_hz $fHighLow \
            iip3_v $iip3Pad \
            iip3_dbm $iip3Dbm \
            im3_low_slope $slopeLow \
            im3_high_slope $slopeHigh \
            iip3_low_v $iip3PadLow \
            iip3_low_dbm $iip3DbmLow \
            im3_low_slope_low_range $slopeLowLow \
            im3_high_slope_low_range $slopeHighLow \
            noise_nv_rthz [expr {$density * 1e9}] \
            nf_db $noiseFigure \
            noise_low_nv_rthz [expr {$densityLow * 1e9}] \
            nf_low_db $noiseFigureLow \
            delay_ns [expr {$delay * 1e9}] \
            tau_ns [expr {$tau * 1e9}] \
            tran_settle_ns [expr {$tranSettle * 1e9}] \
            model_settle_ns [expr {$modelSettle * 1e9}] \
            range_delay_ns [expr {$rangeDelay * 1e9}] \
            range_jump $rangeJump \
            range_tau_ns [expr {$rangeTau * 1e9}] \
            tran_range_settle_ns [expr {$tranRangeSettle * 1e9}] \
            model_range_settle_ns [expr {$modelRangeSettle * 1e9}] \
            idd_on_ma [expr {$iddOn * 1e3}] \
            idd_off_ua [expr {$iddOff * 1e6}]]
    }
}
