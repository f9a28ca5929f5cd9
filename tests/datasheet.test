# Datasheet generator: reading the run and the records, and the markdown

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases datasheet]
source [file join $root doc datasheet.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    watcg-datasheet-[pid]]
file mkdir $scratch

# Helpers

proc case {name} {
    file join $::cases $name
}

proc place {name path} {
    file mkdir [file dirname $path]
    file copy -force [case $name] $path
    return $path
}

proc writeFile {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc readFile {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Message of a call that must fail through datasheet::fail
proc refused {body} {
    if {![catch {uplevel 1 $body} message options]} {
        return "no failure"
    }
    if {[dict get $options -errorcode] ne {DATASHEET FAIL}} {
        return "broken: $message"
    }
    return "failed: $message"
}

# Whether a text holds a phrase, whatever the line breaks
proc says {text phrase} {
    expr {[string first $phrase [regsub -all {\s+} $text " "]] >= 0}
}

# Lines of a text that begin with a string
proc linesWith {text string} {
    set length [string length $string]
    lmap line [split $text \n] {
        expr {[string equal -length $length $string $line] ? $line : [continue]}
    }
}

set conditions {
    tt         {* run at tt, 1.8 V, 27 C}
    ss_cold    {* run at ss, 1.62 V, -40 C, res high, cap high}
    ss_hot     {* run at ss, 1.62 V, 85 C, res high, cap high}
    ff_hot_low {* run at ff, 1.62 V, 85 C, res low, cap low}
    ff_hot     {* run at ff, 1.98 V, 85 C, res low, cap low}
}

# Least mu of each range at each corner, as {high low} over the whole sweep
# and then in band. The worse of the whole-sweep pair is the stability row of
# values.csv, from the high range at tt and ff_hot_low and from the low range
# elsewhere.
set stability {
    tt         {1.00276 1.00301 1.1650 1.1837}
    ss_cold    {1.00250 1.00219 1.1430 1.1500}
    ss_hot     {1.00240 1.0022  1.2010 1.1820}
    ff_hot_low {1.00417 1.00500 1.2500 1.2400}
    ff_hot     {1.00600 1.0042  1.3000 1.3100}
}

proc stabilityLog {corner} {
    lassign [dict get $::stability $corner] high low bandHigh bandLow
    set frequency [expr {$corner eq "ss_cold" ? 9.12e9 : 1e10}]
    set text ""
    foreach {name value} [list \
            mu_high_min $high mu_high_min_freq_hz 1E+11 \
            mu_high_inband_min $bandHigh mu_high_inband_min_freq_hz $frequency \
            mu_low_min $low mu_low_min_freq_hz 1E+11 \
            mu_low_inband_min $bandLow mu_low_inband_min_freq_hz $frequency \
            mu_min [expr {min($high, $low)}] mu_min_freq_hz 1E+11 \
            mu_inband_min [expr {min($bandHigh, $bandLow)}] mu_inband_min_freq_hz $frequency] {
        append text "$name = $value\n"
    }
    return $text
}

# Range changes at each corner, as {settle rise fall} in ns and
# {step rise fall} in mV
set changes {
    tt         {8.33333 3.33333 8.33333 360.563 360.563 -304.541}
    ss_cold    {6.66667 3.33333 6.66667 220.982 220.982 -194.057}
    ss_hot     {5 3.33333 5 393.794 393.794 -351.796}
    ff_hot_low {5 3.33333 5 457.067 457.067 -381.439}
    ff_hot     {5 5 3.33333 548.695 548.695 -447.198}
}

proc rangeLog {corner} {
    set text ""
    foreach name {range_settle_ns range_settle_rise_ns range_settle_fall_ns dc_step_mv \
            dc_step_rise_mv dc_step_fall_mv} value [dict get $::changes $corner] {
        append text "$name = $value\n"
    }
    append text "gain_high_db = 18.2228\ngain_low_db = 5.61828\n"
}

# A run of every bench at its corners from the case files, with the run of
# the drawn core beside it. Every run.log and post.log is the same, so that
# the figures differ between corners only where the supply enters, except
# for the stab and range runs.
proc buildRun {name {model 0}} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    set run [file join $folder lna]
    place table.md [file join $run spec table.md]
    place values.csv [file join $run spec values.csv]
    place report.json [file join $run report.json]
    place report_core.json [file join $folder lna_core report.json]
    foreach {bench which files} $datasheet::benches {
        foreach corner [datasheet::cornersOf $which] {
            set here [file join $run spec $bench $corner]
            foreach file $files {
                place $file $here/$file
            }
            place cells_extracted.spice $here/cells.spice
            writeFile $here/run.sp "[dict get $::conditions $corner]\n.end\n"
            switch $bench {
                stab {writeFile $here/run.log [stabilityLog $corner]}
                range {writeFile $here/post.log [rangeLog $corner]}
            }
        }
    }
    if {$model} {
        foreach corner $datasheet::corners {
            place command.log [file join $run spec model $corner command.log]
        }
    }
    return $run
}

set records [file join $scratch records]
place ratios.csv [file join $records ratios.csv]
place results_high.csv [file join $records linearity_results.csv]
place results_low.csv [file join $records linearity_low_results.csv]

proc loadRun {run} {
    datasheet::load $run [file join [file dirname $run] lna_core] $::records [case pending]
}

# table.md

test datasheet-1.1 {table.md rows in file order} -body {
    set rows [datasheet::readTable [case table.md]]
    list [llength $rows] [dict get [lindex $rows 0] worst] [dict get [lindex $rows 0] where] \
        [dict get [lindex $rows 0] limit] [dict get [lindex $rows 3] unit] \
        [dict get [lindex $rows 4] worst] [dict get [lindex $rows 4] status] \
        [dict get [lindex $rows 5] row]
} -result {6 15.699 ss_cold {at least 12} {} {} {not measured} nf_stretch}

set number 1
foreach {name message} {
    table_cells.md  {has 7 cells, expected 8}
    table_header.md {does not begin with the header row}
    table_worst.md  {"15,699" is not a finite number}
    table_rows.md   {holds no rows}
    absent.md       {does not exist}
} {
    incr number
    test datasheet-1.$number "table.md: $name fails" -body {
        refused {datasheet::readTable [case $name]}
    } -match glob -result "failed: *$message*"
}

test datasheet-1.8 {table.md: an empty file fails} -body {
    refused {datasheet::readTable [writeFile [file join $scratch empty.md] "\n\n"]}
} -match glob -result {failed: *is empty}

# values.csv

test datasheet-2.1 {values.csv by row and place} -body {
    set values [datasheet::readValues [case values.csv]]
    list [dict keys $values] [dict get $values gain ss_cold value] \
        [dict get $values nf_mismatch {tt sample 3} value] \
        [dict get $values stability tt unit] [dict get $values idd_off ff_hot netlist]
} -result {{gain nf_mismatch idd_off stability nf_stretch} 15.69892 3.384 {} schematic}

set number 1
foreach {name message} {
    values_fields.csv {has 4 fields, expected 5}
    values_number.csv {"nan" is not a finite number}
    values_repeat.csv {repeats gain at ss_cold}
    values_header.csv {does not begin with row,where,value,unit,netlist}
    absent.csv        {does not exist}
} {
    incr number
    test datasheet-2.$number "values.csv: $name fails" -body {
        refused {datasheet::readValues [case $name]}
    } -match glob -result "failed: *$message*"
}

# name = value logs

test datasheet-3.1 {run.log figures, measure lines without their at= and from=} -body {
    set figures [datasheet::readFigures [case run.log]]
    list [dict size $figures] [dict get $figures gain_min_db] [dict get $figures rfin_dc] \
        [dict get $figures m1_vds] [dict get $figures mu_min_freq_hz]
} -result {24 17.51992 0.4536994 0.779627 100000000000.0}

set number 1
foreach {name message} {
    run_nan.log    {m1_vds: "nan" is not a finite number}
    run_repeat.log {prints p_mw a second time}
    run_blank.log  {p_mw: "" is not a finite number}
    run_none.log   {holds no name = value lines}
    absent.log     {does not exist}
} {
    incr number
    test datasheet-3.$number "figures: $name fails" -body {
        refused {datasheet::readFigures [case $name]}
    } -match glob -result "failed: *$message*"
}

test datasheet-3.7 {a figure that the log does not print fails} -body {
    refused {datasheet::figure [datasheet::readFigures [case run.log]] nf_db "noise run.log"}
} -result {failed: noise run.log has no nf_db}

test datasheet-3.8 {post.log and command.log read the same way} -body {
    list [dict get [datasheet::readFigures [case post.log]] high_weak_gain_tone_db] \
        [dict get [datasheet::readFigures [case command.log]] f_high_hz]
} -result {19.1493 2140000000.0}

# Corners and netlists

test datasheet-4.1 {corner line of a run deck} -body {
    list [datasheet::readCorner [case corner_ss_cold.sp]] [datasheet::readCorner [case corner_tt.sp]]
} -result {{process ss vdd 1.62 temp -40.0 res high cap high} {process tt vdd 1.8 temp 27.0 res typical cap typical}}

test datasheet-4.2 {a garbled corner line fails} -body {
    refused {datasheet::readCorner [case corner_garbled.sp]}
} -match glob -result {failed: *does not begin with the corner line*}

test datasheet-4.3 {netlist from the cell headers} -body {
    set both [writeFile [file join $scratch both.spice] \
        "* lna_core, extracted by Magic\n* lna_bias, extracted by Magic\n"]
    list [datasheet::readNetlist $both] \
        [datasheet::readNetlist [case cells_extracted.spice]] \
        [datasheet::readNetlist [case cells_schematic.spice]]
} -result {{extracted core and bias block} {extracted core with the bias schematic} schematic}

test datasheet-4.4 {a missing cell header or an extracted bias with the core schematic fails} -body {
    set bias [writeFile [file join $scratch bias.spice] \
        "* lna_core\n* lna_bias, extracted by Magic\n"]
    list [refused {datasheet::readNetlist [case cells_nobias.spice]}] \
        [refused {datasheet::readNetlist $bias}]
} -match glob -result {{failed: *does not head both*} {failed: *extracted lna_bias with the lna_core schematic*}}

# Records, pending and reports

test datasheet-5.1 {ratios record} -body {
    set points [datasheet::readRecord [case ratios.csv] \
        [list corner netlist {*}$datasheet::ratioFigures] {corner netlist}]
    list [llength $points] [dict get [lindex $points 0] corner] \
        [dict get [lindex $points 0] ratio_design] [dict get [lindex $points 4] m1_share_pct] \
        [dict get [lindex $points 1] netlist]
} -result {5 tt 11.8542 0.845331 schematic}

test datasheet-5.2 {ratios record with another header or a blank figure fails} -body {
    set columns [list corner netlist {*}$datasheet::ratioFigures]
    list [refused {datasheet::readRecord [case ratios_header.csv] $columns {corner netlist}}] \
        [refused {datasheet::readRecord [case ratios_blank.csv] $columns {corner netlist}}]
} -match glob -result {{failed: *is not the header*} {failed: *ratio_design: "" is not a finite number}}

test datasheet-5.3 {linearity record} -body {
    set points [datasheet::readLinearity [case linearity.csv]]
    list [llength $points] [lindex $points 2] [dict get [lindex $points 4] source]
} -result {5 {pin_dbm -25.0 fund_dbm -6.2 im3_dbm -43.5 gain_db 18.47 source transistors} model}

test datasheet-5.4 {linearity record with another source fails} -body {
    refused {datasheet::readLinearity [case linearity_source.csv]}
} -match glob -result {failed: *source must be transistors or model, got "behavioural"}

test datasheet-5.5 {pending rows} -body {
    datasheet::readPending [case pending]
} -result {{lna:spec:model_gain {the real-number model and its model bench are not built yet}} {model {make model: SystemVerilog real-number model not built}} {lna:spec:gain {a row with a | in its reason}}}

test datasheet-5.6 {a pending key without a reason fails} -body {
    refused {datasheet::readPending [case pending_bare]}
} -result "failed: [case pending_bare] line 2 has a key and no reason"

test datasheet-5.7 {report verdict, and garbled or incomplete reports fail} -body {
    list [dict get [datasheet::readReport [case report.json]] verdict] \
        [string match "failed: *is not JSON*" [refused {datasheet::readReport [case report_garbled.json]}]] \
        [string match "failed: *has no verdict" [refused {datasheet::readReport [case report_verdict.json]}]]
} -result {OPEN 1 1}

test datasheet-5.8 {ratios record from the ratios runs, which must be schematic} -body {
    set sim [file join $scratch sim]
    foreach corner $datasheet::corners {
        place ratios.log [file join $sim spec ratios $corner run.log]
        place cells_schematic.spice [file join $sim spec ratios $corner cells.spice]
    }
    set path [file join $scratch ratios.csv]
    datasheet::recordRatios $sim $path
    set lines [split [string trim [readFile $path]] \n]
    place cells_extracted.spice [file join $sim spec ratios ff_hot cells.spice]
    list [llength $lines] [string match "# Generated by make datasheet*" [lindex $lines 0]] \
        [lindex $lines 2] [refused {datasheet::recordRatios $sim $path}]
} -match glob -result {7 1 tt,schematic,11.8542,12.7226,12.4988,11.7762,-0.0698097,0.118766,3.33866,35.379,5.39624,4.01053,3.46656 {failed: *is not a schematic run*}}

# Joining table.md to values.csv

test datasheet-6.1 {measured table rows take the value rows in order} -body {
    set rows [datasheet::joinRows [datasheet::readTable [case table.md]] \
        [datasheet::readValues [case values.csv]]]
    list [dict keys $rows] [dict get $rows gain limit] [dict get $rows stability where] \
        [dict get $rows nf_stretch status]
} -result {{gain nf_mismatch idd_off stability nf_stretch} {at least 12} ss_cold {missed on the schematic (stretch)}}

test datasheet-6.2 {a table row that disagrees with its values fails} -body {
    refused {datasheet::joinRows [datasheet::readTable [case table_disagree.md]] \
        [datasheet::readValues [case values.csv]]}
} -match glob -result {failed: *does not agree with gain in values.csv}

test datasheet-6.3 {values without a table row fail} -body {
    set path [writeFile [file join $scratch extra.csv] \
        "[readFile [case values.csv]]extra,tt,1.0,dB,schematic\n"]
    refused {datasheet::joinRows [datasheet::readTable [case table.md]] [datasheet::readValues $path]}
} -result {failed: values.csv rows extra have no row in table.md}

# Spread and formats

test datasheet-7.1 {least and greatest with their places, in both orders} -body {
    list [datasheet::spread {a 1.0 b 2.0}] [datasheet::spread {a 2.0 b 1.0}] \
        [datasheet::spread {a 1.0 b 3.0 c 2.0}] [datasheet::spread {a -2.0 b -3.0}]
} -result {{a 1.0 b 2.0} {b 1.0 a 2.0} {a 1.0 b 3.0} {b -3.0 a -2.0}}

test datasheet-7.2 {the first place wins a tie, and nothing to spread fails} -body {
    list [datasheet::spread {a 1.0 b 1.0}] [refused {datasheet::spread {}}]
} -result {{a 1.0 a 1.0} {failed: no values to spread}}

test datasheet-7.3 {fixed digits without a negative zero} -body {
    list [datasheet::fixed 17.51992 2] [datasheet::fixed -8.729606 2] [datasheet::fixed -0.004 2] \
        [datasheet::fixed 99.9997 1] [datasheet::fixed 1.00219 4] [datasheet::fixed -40.0 0]
} -result {17.52 -8.73 0.00 100.0 1.0022 -40}

test datasheet-7.4 {thousands separators} -body {
    list [datasheet::grouped 275100] [datasheet::grouped 999] [datasheet::grouped 1234567] \
        [datasheet::grouped -4500]
} -result {275,100 999 1,234,567 -4,500}

test datasheet-7.5 {slowest wake edge, in both orders, the first edge wins a tie} -body {
    list [datasheet::slowestEdge {settle_wake47_edge1_ns 125 settle_wake47_edge2_ns 150} post] \
        [datasheet::slowestEdge {settle_wake47_edge1_ns 150 settle_wake47_edge2_ns 125} post] \
        [datasheet::slowestEdge {settle_wake47_edge1_ns 150 settle_wake47_edge2_ns 150} post] \
        [refused {datasheet::slowestEdge {settle_ns 150} post}]
} -result {{2 150} {1 150} {1 150} {failed: post has no settle_wake47_edge1_ns}}

# PNG stamp

test datasheet-8.1 {the tEXt chunk follows the header and carries its CRC} -body {
    set path [file join $scratch stamped.png]
    file copy -force [file join $root doc lna_core.png] $path
    set size [file size $path]
    datasheet::stamp $path "Generated by a test"
    set channel [open $path rb]
    set image [read $channel]
    close $channel
    binary scan [string range $image 33 36] I length
    set body [string range $image 41 [expr {40 + $length}]]
    binary scan [string range $image [expr {41 + $length}] [expr {44 + $length}]] Iu crc
    list [string range $image 37 40] $body [expr {$crc == [zlib crc32 tEXt$body]}] \
        [expr {[file size $path] - $size}] [string range $image 12 15]
} -result [list tEXt "Comment\0Generated by a test" 1 [expr {12 + 27}] IHDR]

test datasheet-8.2 {a file that is no PNG fails} -body {
    refused {datasheet::stamp [case table.md] text}
} -match glob -result {failed: *is not a PNG}

# The run and the markdown

test datasheet-9.1 {supply current is the power over the corner supply} -body {
    set text [datasheet::markdown [loadRun [buildRun plain]]]
    list [linesWith $text "| tt | 1.80 V |"] [linesWith $text "| ss_cold | 1.62 V |"] \
        [linesWith $text "| ff_hot | 1.98 V |"]
} -result {{{| tt | 1.80 V | 5.56 mA | 10.00 mW | 5.83 mA | 10.50 mW |}} {{| ss_cold | 1.62 V | 6.17 mA | 10.00 mW | 6.48 mA | 10.50 mW |}} {{| ff_hot | 1.98 V | 5.05 mA | 10.00 mW | 5.30 mA | 10.50 mW |}}}

test datasheet-9.3 {the hot mismatch row spans both corners' samples, absent or present} -body {
    set absent [linesWith [datasheet::markdown [loadRun [buildRun plain]]] \
        "| Spot noise figure, 30 mismatch samples at ss_hot"]
    set run [buildRun hot]
    set table [open [file join $run spec table.md] a]
    puts $table "| spot noise figure at 600 MHz over 30 fixed-seed mismatch samples at each hot corner | at most 4.42 | 4.31 | dB | ss_hot sample 2 | 3.9 | 4.31 | met on the schematic |"
    close $table
    set values [open [file join $run spec values.csv] a]
    puts $values "nf_mismatch_hot,ss_hot sample 1,4.1,dB,schematic"
    puts $values "nf_mismatch_hot,ss_hot sample 2,4.31,dB,schematic"
    puts $values "nf_mismatch_hot,ff_hot_low sample 1,3.9,dB,schematic"
    close $values
    list $absent [linesWith [datasheet::markdown [loadRun $run]] \
        "| Spot noise figure, 30 mismatch samples at ss_hot"]
} -result [list \
    {{| Spot noise figure, 30 mismatch samples at ss_hot and ff_hot_low | high |  | not in this run |  |  | dB | extracted core with the bias schematic | `noise` |}} \
    {{| Spot noise figure, 30 mismatch samples at ss_hot and ff_hot_low | high | at most 4.42 | 3.90 (ff_hot_low sample 1) | 4.10 | 4.31 (ss_hot sample 2) | dB | extracted core with the bias schematic | `noise` |}}]

test datasheet-9.2 {characteristics take least, tt and greatest with their places} -body {
    set text [datasheet::markdown [loadRun [buildRun plain]]]
    list [linesWith $text "| Gain, pad node"] [linesWith $text "| Spot noise figure, 30 mismatch samples at tt"] \
        [linesWith $text "| Disabled supply"] [linesWith $text "| Active supply current"]
} -result [list \
    [list {| Gain, pad node to mixer load, least over 0.3 to 1.0 GHz | high | at least 12 | 15.70 (ss_cold) | 17.52 | 17.75 (ff_hot) | dB | extracted core with the bias schematic | `ac` |} \
        {| Gain, pad node to mixer load, least over 0.3 to 1.0 GHz | low |  | 4.77 | 4.77 | 4.77 | dB | extracted core with the bias schematic | `ac` |}] \
    {{| Spot noise figure, 30 mismatch samples at tt | high | at most 4.5 | 3.38 (tt sample 3) | 3.55 | 3.78 (tt sample 2) | dB | extracted core with the bias schematic | `noise` |}} \
    [list {| Disabled supply current, en low | high | at most 2 at ff_hot |  |  | 0.68 (ff_hot) | uA | extracted core with the bias schematic | `off` |} \
        {| Disabled supply current, en low | low | at most 2 at ff_hot |  |  | 0.52 (ff_hot) | uA | extracted core with the bias schematic | `off` |}] \
    [list {| Active supply current | high |  | 5.05 (ff_hot) | 5.56 | 6.17 (ss_cold) | mA | extracted core with the bias schematic | `wake` |} \
        {| Active supply current | low |  | 5.30 (ff_hot) | 5.83 | 6.48 (ss_cold) | mA | extracted core with the bias schematic | `wake` |}]]

test datasheet-9.3 {absent model and plot data are named, and the text says so} -body {
    set data [loadRun [buildRun plain]]
    set text [datasheet::markdown $data]
    list [lrange [dict get $data absent] 0 1] [llength [dict get $data absent]] \
        [linesWith $text "The `model` bench"] [linesWith $text "| Model gain less"] \
        [linesWith $text "This plot is not in this run"]
} -result [list {{the model bench} {spec/ac/tt/ac_wide.dat for the gain_s11 plot}} 35 \
    {{The `model` bench is not in this run.}} \
    [list {| Model gain less transistor gain at 600 MHz | high |  | not in this run |  |  | dB | model | `model` |} \
        {| Model gain less transistor gain at 600 MHz | low |  | not in this run |  |  | dB | model | `model` |}] \
    [list "This plot is not in this run, because the `ac` runs do not hold" \
        "This plot is not in this run, because the `ac` runs do not hold" \
        "This plot is not in this run, because the `noise` runs do not hold" \
        "This plot is not in this run, because the `noise` runs do not hold" \
        "This plot is not in this run, because the `wake` runs do not hold" \
        "This plot is not in this run, because the `startup` runs do not hold" \
        "This plot is not in this run, because the `range` runs do not hold"]]

test datasheet-9.4 {model parameters by corner} -body {
    set data [loadRun [buildRun model 1]]
    set text [datasheet::markdown $data]
    list [expr {"the model bench" in [dict get $data absent]}] \
        [linesWith $text "| ss_hot | 18.52 |"] [linesWith $text "| ff_hot | 18.31 dB |"] \
        [linesWith $text "| ss_hot | 6.42 |"]
} -result {0 {{| ss_hot | 18.52 | 121.0 | 2.14 | -6.91 | 0.141 | 3.21 | 41.0 | 11.5 | 6.31 | 0.61 |}} {{| ff_hot | 18.31 dB | 18.43 dB | 0.12 dB | 5.90 dB | 5.85 dB | 0.05 dB |}} {{| ss_hot | 6.42 | 1.86 | -6.90 | 0.152 | 2.28 | 0.8 | 0.934 | 45.6 |}}}

test datasheet-9.5 {pending rows with their figures, a pipe escaped} -body {
    set text [datasheet::markdown [loadRun [buildRun plain]]]
    list [linesWith $text "| `lna:spec:"] [linesWith $text "| `model` |"]
} -result {{{| `lna:spec:model_gain` | the real-number model and its model bench are not built yet | not measured |} {| `lna:spec:gain` | a row with a \| in its reason | 15.699 dB at ss_cold |}} {{| `model` | make model: SystemVerilog real-number model not built | no figure |}}}

test datasheet-9.6 {the markdown is the same for the same run, and names no folder of it} -body {
    set run [buildRun plain]
    set first [datasheet::markdown [loadRun $run]]
    set second [datasheet::markdown [loadRun $run]]
    list [expr {$first eq $second}] [string first $scratch $first] [string first /tmp $first] \
        [string match "# watcg*Generated by `make datasheet`*SIGNOFF OPEN*" $first]
} -result {1 -1 -1 1}

test datasheet-9.7 {a bench without one of its corners fails} -body {
    set run [buildRun corner]
    file delete -force [file join $run spec noise ss_hot]
    refused {loadRun $run}
} -match glob -result {failed: */spec/noise/ss_hot/run.log does not exist}

test datasheet-9.8 {a garbled log at one corner fails} -body {
    set run [buildRun garbled]
    place run_nan.log [file join $run spec function ff_hot_low run.log]
    refused {loadRun $run}
} -match glob -result {failed: */function/ff_hot_low/run.log line *m1_vds: "nan" is not a finite number}

test datasheet-9.9 {a model corner without a figure, or without its log, fails} -body {
    set run [buildRun missing 1]
    place command_missing.log [file join $run spec model ss_cold command.log]
    set first [refused {loadRun $run}]
    set run [buildRun lost 1]
    file delete -force [file join $run spec model ff_hot]
    list $first [refused {loadRun $run}]
} -match glob -result {{failed: */model/ss_cold/command.log has no tau_ns} {failed: */model/ff_hot/command.log does not exist}}

test datasheet-9.10 {benches that disagree on a corner or mix netlists fail} -body {
    set run [buildRun conditions]
    writeFile [file join $run spec stab ss_hot run.sp] "[dict get $conditions ss_cold]\n"
    set first [refused {loadRun $run}]
    set run [buildRun netlists]
    place cells_schematic.spice [file join $run spec ac ff_hot cells.spice]
    list $first [refused {loadRun $run}]
} -match glob -result {{failed: *disagrees with other benches on the conditions of ss_hot} {failed: the ac runs are on different netlists*}}

test datasheet-9.11 {a report of another configuration fails} -body {
    set run [buildRun other]
    place report_core.json [file join $run report.json]
    refused {loadRun $run}
} -match glob -result {failed: *is the run of lna_core, not of lna}

test datasheet-9.12 {the linearity record is used when it is there} -body {
    set folder [file join $scratch withLinearity]
    place ratios.csv [file join $folder ratios.csv]
    place linearity.csv [file join $folder linearity.csv]
    set run [buildRun linear]
    set text [datasheet::markdown [datasheet::load $run [file join [file dirname $run] lna_core] \
        $folder [case pending]]]
    list [says $text "The plot adds the 5 points of the linearity record"] \
        [says $text "The linearity record is not in the project yet"] \
        [says [datasheet::markdown [loadRun $run]] "The linearity record is not in the project yet"]
} -result {1 0 1}

# Both gain ranges

# Appends a measured row to the run's table.md and values.csv, in the order
# that joinRows pairs them
proc addRow {run name about limit unit values} {
    set spec [file join $run spec]
    lassign [datasheet::spread $values] leastPlace least greatestPlace greatest
    set channel [open [file join $spec table.md] a]
    puts $channel "| $about | $limit | $least | $unit | $leastPlace | $least | $greatest | met on the schematic |"
    close $channel
    set channel [open [file join $spec values.csv] a]
    dict for {place value} $values {
        puts $channel "$name,$place,$value,$unit,schematic"
    }
    close $channel
}

test datasheet-11.1 {the worse of two figures, in both orders} -body {
    list [datasheet::worse min 1.0 2.0] [datasheet::worse min 2.0 1.0] \
        [datasheet::worse max 1.0 2.0] [datasheet::worse max 2.0 1.0] \
        [datasheet::worse max -3.0 -2.0] [refused {datasheet::worse most 1.0 2.0}]
} -result {1.0 1.0 2.0 2.0 -2.0 {failed: direction must be min or max, got "most"}}

# Data with the stability and disabled-current rows and the figures of each
# range, as {high low} at each corner
proc rangeData {stability stab offRow off} {
    set data [dict create]
    dict for {place value} $stability {
        dict set data values stability $place [dict create value $value unit "" netlist schematic]
    }
    dict for {corner pair} $stab {
        lassign $pair high low
        dict set data benches stab $corner run [dict create mu_high_min $high mu_low_min $low \
            mu_high_inband_min [expr {$high + 0.1}] mu_low_inband_min [expr {$low + 0.1}] \
            mu_inband_min [expr {min($high, $low) + 0.1}]]
    }
    dict set data values idd_off ff_hot [dict create value $offRow unit uA netlist schematic]
    lassign $off high low
    dict set data benches off ff_hot run [dict create idd_high_ua $high idd_low_ua $low]
    return $data
}

test datasheet-11.2 {rows of the worse range agree with either range being the worse} -body {
    list [datasheet::checkRanges [rangeData {tt 1.0 ss_cold 0.9} {tt {1.0 1.1} ss_cold {0.95 0.9}} \
            0.9 {0.7 0.9}]] \
        [datasheet::checkRanges [rangeData {tt 1.0 ss_cold 0.9} {tt {1.1 1.0} ss_cold {0.9 0.95}} \
            0.9 {0.9 0.7}]]
} -result {{} {}}

test datasheet-11.3 {a row that is not the worse of its ranges fails, in both orders} -body {
    list [refused {datasheet::checkRanges [rangeData {tt 1.0 ss_cold 0.95} \
            {tt {1.0 1.1} ss_cold {0.95 0.9}} 0.9 {0.7 0.9}]}] \
        [refused {datasheet::checkRanges [rangeData {tt 1.1 ss_cold 0.9} \
            {tt {1.1 1.0} ss_cold {0.9 0.95}} 0.9 {0.9 0.7}]}] \
        [refused {datasheet::checkRanges [rangeData {tt 1.0} {tt {1.0 1.1}} 0.7 {0.7 0.9}]}] \
        [refused {datasheet::checkRanges [rangeData {tt 1.0} {tt {1.0 1.1}} 0.7 {0.9 0.7}]}]
} -result [list \
    {failed: stability at ss_cold is 0.95, but the worse of mu_high_min and mu_low_min there is 0.9} \
    {failed: stability at tt is 1.1, but the worse of mu_high_min and mu_low_min there is 1.0} \
    {failed: idd_off at ff_hot is 0.7, but the worse of idd_high_ua and idd_low_ua there is 0.9} \
    {failed: idd_off at ff_hot is 0.7, but the worse of idd_high_ua and idd_low_ua there is 0.9}]

test datasheet-11.4 {a run whose ranges disagree with its row, or lack a range, fails} -body {
    set run [buildRun ranges]
    set saved $stability
    dict set stability ss_hot {1.00240 1.0030 1.2010 1.1820}
    writeFile [file join $run spec stab ss_hot run.log] [stabilityLog ss_hot]
    set stability $saved
    set disagree [refused {loadRun $run}]
    set run [buildRun lacking]
    set text [regsub -line {^mu_low_min = .*\n} [stabilityLog ff_hot] ""]
    writeFile [file join $run spec stab ff_hot run.log] $text
    list $disagree [refused {loadRun $run}]
} -result [list \
    {failed: stability at ss_hot is 1.0022, but the worse of mu_high_min and mu_low_min there is 1.0024} \
    {failed: stab run.log at ff_hot has no mu_low_min}]

test datasheet-11.5 {stability gives the margin in band and the row over the sweep} -body {
    set text [datasheet::markdown [loadRun [buildRun stability]]]
    list [linesWith $text "| Least mu"] \
        [says $text "the least mu of either range is 1.1430 (ss_cold, at 9.12 GHz), 0.1430 above the limit"] \
        [says $text "whose least mu is 1.0022 (ss_cold, at 100 GHz)"]
} -result [list [list \
    {| Least mu, 10 MHz to 10 GHz, 1 nH a rail | both | at least 1 | 1.1430 (ss_cold) | 1.1650 | 1.3000 (ff_hot) |  | extracted core with the bias schematic | `stab` |} \
    {| Least mu, 10 MHz to 100 GHz, 1 nH a rail | both | at least 1 | 1.0022 (ss_cold) | 1.0028 | 1.0042 (ff_hot) |  | extracted core with the bias schematic | `stab` |}] 1 1]

test datasheet-11.6 {changing range: slowest edge, the spread of the step and each corner} -body {
    set text [datasheet::markdown [loadRun [buildRun changes]]]
    list [says $text "within 1 dB of its final gain 8.3 ns after either edge at the slowest corner (tt)."] \
        [says $text "The project's limit"] \
        [says $text "At the mixer node it is 0.22 to 0.55 V over the corners (largest at ff_hot)"] \
        [says $text "(largest at ff_hot), upward into the low range and downward out of it."] \
        [linesWith $text "| ff_hot | 18.22 dB |"] [linesWith $text "| Range change"]
} -result [list 1 0 1 1 {{| ff_hot | 18.22 dB | 5.62 dB | 5.0 ns | 3.3 ns | 549 mV | -447 mV |}} [list \
    {| Range change, tone within 1 dB of final gain, slower edge | both |  | 5.0 (ss_hot) | 8.3 | 8.3 (tt) | ns | extracted core with the bias schematic | `range` |} \
    {| Range change, DC step at the mixer node, larger edge | both |  | 221 (ss_cold) | 361 | 549 (ff_hot) | mV | extracted core with the bias schematic | `range` |}]]

test datasheet-11.7 {the step and the range limit come from the run when it holds them} -body {
    set run [buildRun step]
    addRow $run gain_step "high-range gain less low-range gain at 600 MHz" "at least 11, at most 13" dB \
        {tt 12.5971 ss_cold 12.5042 ss_hot 12.644 ff_hot_low 11.302 ff_hot 11.5511}
    addRow $run range_settle "after low_gain toggles, slower edge" "at most 100" ns \
        {tt 8.33333 ss_cold 6.66667 ss_hot 5 ff_hot_low 5 ff_hot 5}
    set text [datasheet::markdown [loadRun $run]]
    list [linesWith $text "| `low_gain`"] [linesWith $text "| Gain step"] \
        [says $text "so the gain at 600 MHz falls by 11.30 to 12.64 dB over the corners"] \
        [says $text "(tt). The project's limit is at most 100 ns."]
} -result [list \
    {{| `low_gain` | input | CMOS level, high selects the low gain range (11.30 to 12.64 dB less gain at 600 MHz), low the high range. Tied low, the IP is the high-range amplifier |}} \
    {{| Gain step at 600 MHz, high range less low range | both | at least 11, at most 13 | 11.30 (ff_hot_low) | 12.60 | 12.64 (ss_hot) | dB | extracted core with the bias schematic | `ac` |}} 1 1]

test datasheet-11.8 {without the step the pin and the text say so} -body {
    set text [datasheet::markdown [loadRun [buildRun nostep]]]
    list [linesWith $text "| `low_gain`"] [says $text "MHz falls (the step is not in this run)"] \
        [linesWith $text "| Gain step"]
} -result [list \
    {{| `low_gain` | input | CMOS level, high selects the low gain range, low the high range. Tied low, the IP is the high-range amplifier |}} 1 \
    {{| Gain step at 600 MHz, high range less low range | both |  | not in this run |  |  | dB | extracted core with the bias schematic | `ac` |}}]

test datasheet-11.9 {a range run without one of its figures fails} -body {
    set run [buildRun rangefigure]
    writeFile [file join $run spec range ss_hot post.log] \
        [regsub -line {^dc_step_fall_mv = .*\n} [rangeLog ss_hot] ""]
    refused {datasheet::markdown [loadRun $run]}
} -result {failed: range post.log at ss_hot has no dc_step_fall_mv}

test datasheet-11.10 {a step that does not rise into the low range everywhere is not called upward} -body {
    set run [buildRun mixedsteps]
    writeFile [file join $run spec range ss_hot post.log] \
        [string map {"dc_step_rise_mv = 393.794" "dc_step_rise_mv = -393.794"} [rangeLog ss_hot]]
    set text [datasheet::markdown [loadRun $run]]
    list [says $text "(largest at ff_hot). It decays"] [says $text "upward"] \
        [linesWith $text "| ss_hot | 18.22 dB |"]
} -result {1 0 {{| ss_hot | 18.22 dB | 5.62 dB | 3.3 ns | 5.0 ns | -394 mV | -352 mV |}}}

# Linearity results of make model

test datasheet-12.1 {linearity results of each range} -body {
    set high [datasheet::readResults [case results_high.csv] high]
    set low [datasheet::readResults [case results_low.csv] low]
    list [dict get $high p1db_dbm] [dict get $high netlist] [dict get $low p1db_dbm] \
        [dict get $low iip3_best_dbm] [dict get $low corner]
} -result {-11.241 extracted 0.694 -0.288 tt}

set number 1
foreach {name range message} {
    results_two.csv     low  {holds 2 points, expected one}
    results_low.csv     high {is the record of the low range, not of the high range}
    results_netlist.csv low  {netlist must be extracted or schematic, got "magic"}
    results_garbled.csv low  {p1db_dbm: "0.69O" is not a finite number}
    results_header.csv  low  {is not the header corner,netlist,range,gain_db,p1db_dbm,*}
    absent.csv          low  {does not exist}
} {
    incr number
    test datasheet-12.$number "linearity results: $name as the $range range fails" -body {
        refused {datasheet::readResults [case $name] $range}
    } -match glob -result "failed: *$message"
}

test datasheet-12.8 {compression points of both ranges, typ at tt alone, from make model} -body {
    set text [datasheet::markdown [loadRun [buildRun results]]]
    list [linesWith $text "| Input 1 dB"] \
        [says $text "compression point at 0.69 dBm against -11.24 dBm in the high range, and its IIP3 in the 3:1 region at -7.68 to -0.29 dBm against -7.75 to -6.48 dBm, both at tt."]
} -result [list [list \
    {| Input 1 dB compression point, 600 MHz tone | high |  |  | -11.24 |  | dBm | extracted core and bias block | `sweep`, `make model` |} \
    {| Input 1 dB compression point, 600 MHz tone | low |  |  | 0.69 |  | dBm | extracted core and bias block | `sweep`, `make model` |}] 1]

test datasheet-12.9 {absent results are named and the rows say so} -body {
    set folder [file join $scratch noResults]
    place ratios.csv [file join $folder ratios.csv]
    place linearity.csv [file join $folder linearity.csv]
    set run [buildRun noresults]
    set data [datasheet::load $run [file join [file dirname $run] lna_core] $folder [case pending]]
    set text [datasheet::markdown $data]
    list [lrange [dict get $data absent] end-1 end] [linesWith $text "| Input 1 dB"] \
        [says $text "The linearity results of `make model` are not in the records"]
} -result [list \
    {{the linearity results of the high range (doc/records/linearity_results.csv)} {the linearity results of the low range (doc/records/linearity_low_results.csv)}} \
    [list \
        {| Input 1 dB compression point, 600 MHz tone | high |  | not in the records |  |  | dBm |  | `sweep`, `make model` |} \
        {| Input 1 dB compression point, 600 MHz tone | low |  | not in the records |  |  | dBm |  | `sweep`, `make model` |}] 1]

test datasheet-12.10 {a garbled results record fails the load} -body {
    set folder [file join $scratch garbledResults]
    place ratios.csv [file join $folder ratios.csv]
    place results_high.csv [file join $folder linearity_results.csv]
    place results_garbled.csv [file join $folder linearity_low_results.csv]
    set run [buildRun garbledresults]
    refused {datasheet::load $run [file join [file dirname $run] lna_core] $folder [case pending]}
} -match glob -result {failed: *linearity_low_results.csv line 3, p1db_dbm: "0.69O" is not a finite number}

# Comparison and command line

test datasheet-10.1 {the committed and the fresh markdown are compared} -body {
    set old [writeFile [file join $scratch old.md] "a\nb\n"]
    set new [writeFile [file join $scratch new.md] "a\nc\n"]
    set same [writeFile [file join $scratch same.md] "a\nb\n"]
    set difference [datasheet::compare $old $new]
    list [datasheet::compare $old $same] [llength [linesWith $difference "-b"]] \
        [llength [linesWith $difference "+c"]] [string match *abnormally* $difference] \
        [refused {datasheet::compare [file join $scratch none.md] $new}]
} -match glob -result {{} 1 1 0 {failed: *none.md does not exist}}

proc generator {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root doc datasheet.tcl] {*}$args 2>@1} \
            output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    list $status [string map {"child process exited abnormally" ""} $output]
}

test datasheet-10.2 {the generator fails without a run or with bad arguments} -body {
    list [generator --check [file join $scratch nothing]] [generator] \
        [generator --check --ratios here there]
} -match glob -result {{1 {datasheet: no run folder *nothing*}} {1 {datasheet: usage:*}} {1 {datasheet: --check reads the committed records*}}}

file delete -force $scratch
cleanupTests
