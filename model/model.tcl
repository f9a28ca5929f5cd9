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
    if {[catch {exec iverilog -g2012 -o $binary {*}$overrides \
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

        set parameters [dict create \
            GAIN_DB [expr {20.0 * log10($a1)}] \
            F_LOW_HZ $fLow \
            F_HIGH_HZ $fHigh \
            IIP3_V $iip3Pad \
            NOISE_V_RTHZ $density \
            DELAY_S $delay \
            TAU_S $tau \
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

        wave::report [list \
            gain_error_db [expr {abs($modelGain - $tranGain)}] \
            model_gain_db $modelGain \
            tran_gain_db $tranGain \
            ac_gain_db [wave::db20 [dict get $echoed ac_gain] 1.0] \
            gain_db [dict get $parameters GAIN_DB] \
            f_low_hz $fLow \
            f_high_hz $fHigh \
            iip3_v $iip3Pad \
            iip3_dbm $iip3Dbm \
            im3_low_slope $slopeLow \
            im3_high_slope $slopeHigh \
            noise_nv_rthz [expr {$density * 1e9}] \
            nf_db $noiseFigure \
            delay_ns [expr {$delay * 1e9}] \
            tau_ns [expr {$tau * 1e9}] \
            tran_settle_ns [expr {$tranSettle * 1e9}] \
            model_settle_ns [expr {$modelSettle * 1e9}] \
            idd_on_ma [expr {$iddOn * 1e3}] \
            idd_off_ua [expr {$iddOff * 1e6}]]
    }
}
