#!/usr/bin/env tclsh
# Linearity and spectrum records from the sweep runs on transistors

source [file join [file dirname [file dirname [file normalize [info script]]]] \
    benches post sweep.tcl]

namespace eval records {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable rs 50.0
    variable single 600e6
    variable first 500e6
    variable second 510e6

    # Same tolerance as the iip3 row, which reads where IM3 rises 3:1
    variable slopeTolerance 0.2

    # Compression that defines the compression point, in dB
    variable compression 1.0

    # Highest frequency of the spectrum
    variable spectrumStop 2.5e9

    # A run folder must report the level in its name to this accuracy
    variable levelTolerance 0.01
}

# Run folders
#
# signoff names each folder after the corner and the --at values in the
# order of their names, CORNER_level_dbm_LEVEL_tones_TONES, or with
# _low_range_RANGE before _tones when the sweep sets low_range. A folder
# without low_range, or with low_range 0, is the high range. Returns
# {corner runs ranges}, runs a dict from level to a dict of tone count and
# folder for the given range, and ranges the low_range values that the
# folder names carry, empty for the plain form.
proc records::folders {sweep {range high}} {
    if {$range ni {high low}} {
        wave::fail "range must be high or low, got \"$range\""
    }
    if {![file isdirectory $sweep]} {
        wave::fail "sweep folder $sweep does not exist"
    }
    set found {}
    set named {}
    foreach folder [lsort [glob -nocomplain -type d -directory $sweep *]] {
        set name [file tail $folder]
        if {![regexp {^(.+)_level_dbm_([^_]+)(?:_low_range_([^_]+))?_tones_([^_]+)$} $name -> \
                corner levelText rangeText tonesText]} {
            wave::fail "run folder $name is not named CORNER_level_dbm_LEVEL_tones_TONES\
                or CORNER_level_dbm_LEVEL_low_range_RANGE_tones_TONES"
        }
        set level [format %g [wave::number "level of $name" $levelText]]
        set tones [wave::number "tone count of $name" $tonesText]
        if {$tones != 1 && $tones != 2} {
            wave::fail "run folder $name has $tonesText tones, not 1 or 2"
        }
        set folderRange high
        if {$rangeText ne ""} {
            set value [wave::number "low_range of $name" $rangeText]
            if {$value != 0 && $value != 1} {
                wave::fail "run folder $name has low_range $rangeText, not 0 or 1"
            }
            set folderRange [expr {$value == 1 ? "low" : "high"}]
            lappend named [expr {int($value)}]
        }
        lappend found [list $corner $level [expr {int($tones)}] $folderRange $folder]
    }
    if {[llength $found] == 0} {
        wave::fail "sweep folder $sweep holds no runs"
    }
    set corners [lsort -unique [lmap entry $found {lindex $entry 0}]]
    if {[llength $corners] != 1} {
        wave::fail "sweep folder $sweep holds the corners $corners, expected one"
    }

    set runs {}
    foreach entry $found {
        lassign $entry corner level tones folderRange folder
        if {$folderRange ne $range} {
            continue
        }
        if {[dict exists $runs $level $tones]} {
            wave::fail "two run folders hold $level dBm with $tones tones in the $range range"
        }
        dict set runs $level $tones $folder
    }
    if {[dict size $runs] == 0} {
        wave::fail "sweep folder $sweep holds no runs of the $range range"
    }
    foreach level [lsort -real [dict keys $runs]] {
        foreach count {1 2} {
            if {![dict exists $runs $level $count]} {
                wave::fail "the sweep has no run with $count tones at $level dBm"
            }
        }
    }
    list [lindex $corners 0] $runs [lsort -integer -unique $named]
}

# Levels of every run, sorted by input level
#
# Each row holds the one-tone figures (pin, fund, gain) and the two-tone
# figures with a 2 suffix and the larger IM3 product.
proc records::levels {runs} {
    variable rs
    variable single
    variable first
    variable second
    variable levelTolerance
    set rows {}
    foreach level [lsort -real [dict keys $runs]] {
        set row [dict create level $level]
        foreach count {1 2} suffix {"" 2} {
            set path [file join [dict get $runs $level $count] sweep.dat]
            set name [file tail [file dirname $path]]
            set result [sweep::run $path $rs $single $first $second]
            if {[dict get $result tones] != $count} {
                wave::fail "$name is named for $count tones but is driven with [dict get $result tones]"
            }
            if {abs([dict get $result pin_dbm] - $level) > $levelTolerance} {
                wave::fail [format "%s is driven at %.3f dBm, not at the %g dBm of its name" \
                    $name [dict get $result pin_dbm] $level]
            }
            foreach key {pin_dbm fund_dbm gain_db} {
                dict set row $key$suffix [dict get $result $key]
            }
            set twoTone $result
        }

        # The larger product sets IM3, and it counts only when resolved
        set side [expr {[dict get $twoTone low_amplitude] >= [dict get $twoTone high_amplitude]
            ? "low" : "high"}]
        dict set row im3_resolved [dict get $twoTone ${side}_resolved]
        if {[dict get $row im3_resolved]} {
            dict set row im3_dbm [dict get $twoTone im3_${side}_dbm]
        }
        lappend rows $row
    }
    return $rows
}

# Input compression point
#
# Gain here is the output power over the available power, referred to the
# weakest level. Returns {input output} in dBm, interpolated linearly in
# the input level between the two levels around the point.
proc records::compression {rows} {
    variable compression
    if {[llength $rows] < 2} {
        wave::fail "a compression point needs two levels or more"
    }
    set reference ""
    set previous ""
    foreach row $rows {
        set pin [dict get $row pin_dbm]
        set gain [expr {[dict get $row fund_dbm] - $pin}]
        if {$reference eq ""} {
            set reference $gain
            set previous [list $pin $gain]
            continue
        }
        set drop [expr {$reference - $gain}]
        if {$drop >= $compression} {
            lassign $previous lowPin lowGain
            set lowDrop [expr {$reference - $lowGain}]
            set share [expr {($compression - $lowDrop) / ($drop - $lowDrop)}]
            set input [expr {$lowPin + $share * ($pin - $lowPin)}]
            return [list $input [expr {$input + $reference - $compression}]]
        }
        set previous [list $pin $gain]
    }
    wave::fail [format "gain never falls %g dB below its value at %.2f dBm, up to %.2f dBm" \
        $compression [dict get [lindex $rows 0] pin_dbm] [dict get [lindex $rows end] pin_dbm]]
}

# IM3 slope of every stretch between neighbouring levels whose IM3 is
# resolved, as a list of {from to slope}
proc records::slopes {rows} {
    set result {}
    foreach weak [lrange $rows 0 end-1] strong [lrange $rows 1 end] {
        if {![dict get $weak im3_resolved] || ![dict get $strong im3_resolved]} {
            continue
        }
        set from [dict get $weak pin_dbm2]
        set to [dict get $strong pin_dbm2]
        set slope [expr {([dict get $strong im3_dbm] - [dict get $weak im3_dbm]) / ($to - $from)}]
        lappend result [list $from $to $slope]
    }
    return $result
}

# Input intercept read in the 3:1 region
#
# Every level at an end of a stretch whose slope is within the tolerance of
# 3 reads pin + (fund - im3) / 2, with the fundamental extrapolated 1:1 from
# the weakest two-tone level. Returns {worst best levels readings}, the
# readings in the order of the levels.
proc records::intercept {rows slopes} {
    variable slopeTolerance
    set weakest [lindex $rows 0]
    set levels {}
    foreach stretch $slopes {
        lassign $stretch from to slope
        if {abs($slope - 3.0) <= $slopeTolerance} {
            lappend levels $from $to
        }
    }
    set levels [lsort -real -unique $levels]
    if {[llength $levels] == 0} {
        wave::fail [format "IM3 rises 3 +/- %g dB per dB over no stretch of the sweep,\
            so no level reads an intercept" $slopeTolerance]
    }
    set readings {}
    foreach row $rows {
        set pin [dict get $row pin_dbm2]
        if {$pin ni $levels} {
            continue
        }
        set fund [expr {[dict get $weakest fund_dbm2] + $pin - [dict get $weakest pin_dbm2]}]
        lappend readings [expr {$pin + ($fund - [dict get $row im3_dbm]) / 2.0}]
    }
    list [tcl::mathfunc::min {*}$readings] [tcl::mathfunc::max {*}$readings] $levels $readings
}

# Output spectrum of one run at every multiple of the beat frequency up to
# the stop frequency, as {frequency amplitude resolved} triples
proc records::spectrum {path} {
    variable first
    variable second
    variable spectrumStop
    lassign [wave::read $path 3] times emf pad output
    lassign [sweep::window $times $first $second] start stop
    set step [expr {$second - $first}]
    set floor [sweep::floor $output]
    set result {}
    set count [expr {int(floor($spectrumStop / $step + 1e-9))}]
    for {set index 1} {$index <= $count} {incr index} {
        set frequency [expr {$index * $step}]
        set amplitude [wave::tone $times $output $frequency $start $stop]
        lappend result [list $frequency $amplitude [expr {$amplitude > $floor}]]
    }
    list $result $floor
}

# Netlist and corner of a run, from the files that signoff leaves in it
proc records::origin {folder} {
    set cells [file join $folder cells.spice]
    set deck [file join $folder run.sp]
    foreach path [list $cells $deck] {
        if {![file isfile $path]} {
            wave::fail "run folder [file tail $folder] has no [file tail $path]"
        }
    }
    set channel [open $cells]
    set text [read $channel]
    close $channel
    # signoff sim extracts every drawn block, or none with --schematic
    set core [regexp -line {^\* lna_core, extracted\M} $text]
    set bias [regexp -line {^\* lna_bias, extracted\M} $text]
    if {$core && $bias} {
        set netlist extracted
    } elseif {$core || $bias} {
        wave::fail "[file tail $folder]/cells.spice extracts one of lna_core and lna_bias, not both"
    } elseif {[regexp -line {^\.subckt lna_core\M} $text]} {
        set netlist schematic
    } else {
        wave::fail "[file tail $folder]/cells.spice holds no lna_core"
    }
    set channel [open $deck]
    set title [gets $channel]
    close $channel
    if {![regexp {^\* run at (.+)$} $title -> corner]} {
        wave::fail "[file tail $folder]/run.sp does not say its corner"
    }
    list $netlist $corner
}

# Writing

# Fixed digits, without a negative zero
proc records::number {value {digits 3}} {
    set text [format %.${digits}f $value]
    if {[regexp {^-[0.]+$} $text]} {
        set text [string range $text 1 end]
    }
    return $text
}

proc records::writeFile {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc records::linearityCsv {rows generated} {
    set lines [list "# $generated" "pin_dbm,fund_dbm,im3_dbm,gain_db,source"]
    foreach row $rows {
        set im3 [expr {[dict get $row im3_resolved] ? [number [dict get $row im3_dbm]] : ""}]
        lappend lines [join [list [number [dict get $row pin_dbm]] [number [dict get $row fund_dbm]] \
            $im3 [number [dict get $row gain_db]] transistors] ,]
    }
    return "[join $lines \n]\n"
}

proc records::spectrumCsv {spectra generated} {
    set lines [list "# $generated" "frequency_hz,level_dbv,level_dbm_per_tone"]
    foreach {level spectrum} $spectra {
        foreach line $spectrum {
            lassign $line frequency amplitude resolved
            set dbv [expr {$resolved ? [number [wave::db20 $amplitude 1.0] 2] : ""}]
            lappend lines [join [list [format %.0f $frequency] $dbv [format %g $level]] ,]
        }
    }
    return "[join $lines \n]\n"
}

# Named lines of the two-tone spectrum, as {name m n} for m f1 + n f2
proc records::named {} {
    list \
        {{Tone F1} 1 0} {{Tone F2} 0 1} \
        {{IM3, 2 F1 - F2} 2 -1} {{IM3, 2 F2 - F1} -1 2} \
        {{IM5, 3 F1 - 2 F2} 3 -2} {{IM5, 3 F2 - 2 F1} -2 3} \
        {{Second order, F2 - F1} -1 1} {{Second order, 2 F1} 2 0} \
        {{Second order, F1 + F2} 1 1} {{Second order, 2 F2} 0 2} \
        {{Third harmonic, 3 F1} 3 0} {{Third order, 2 F1 + F2} 2 1} \
        {{Third order, F1 + 2 F2} 1 2} {{Third harmonic, 3 F2} 0 3}
}

proc records::lineAt {lines frequency} {
    foreach line $lines {
        if {abs([lindex $line 0] - $frequency) < 1.0} {
            return $line
        }
    }
    wave::fail "the spectrum has no line at $frequency Hz"
}

proc records::report {facts} {
    variable first
    variable second
    variable single
    variable slopeTolerance
    variable compression
    dict with facts {}
    set lowest [lindex $rows 0]
    set highest [lindex $rows end]
    set small [expr {[dict get $lowest fund_dbm] - [dict get $lowest pin_dbm]}]
    lassign $p1db inputP1db outputP1db
    lassign $iip3 worst best region readings

    set points [dict get $files points]
    set text "# Linearity on transistors, [dict get $files title]\n\n"
    append text "This file and the CSV files beside it\
        (`$points`, `[dict get $files spectrum]` and `[dict get $files results]`)\
        are generated by `$aggregate` from the runs of\
        `$simulate`, which must be run first. Do not edit them by hand.\n\n"
    lassign $window start stop step
    append text "The whole LNA was simulated as transistors at $corner in the\
        [dict get $files words]. The netlist\
        is $netlistWords, fed and loaded by the bench fixture of the other benches\
        (50 ohm source, DC block, bond wire, pad, mixer load). One tone at\
        [mhz $single] or two at [mhz $first] and [mhz $second] were swept in\
        available power per tone from [dbm [dict get $lowest level]] to\
        [dbm [dict get $highest level]]. Every level is read by the post script\
        of the `sweep` bench over the last beat period of its transient\
        ([ns $start] to [ns $stop], on a [format %g [expr {$step * 1e12}]] ps grid).\n\n"
    append text "In `$points` the input `pin_dbm` is the available power\
        of one tone. The output `fund_dbm` is the power of the single tone into\
        the 2 kohm of the mixer input (amplitude squared over 4 kohm, so the\
        mixer-node amplitude in dBV less 6.02 dB), and `gain_db` is the voltage\
        gain of that tone from the pad node into the mixer node, as in the gain\
        row. The column `im3_dbm` is the larger of the two third-order products\
        of the two-tone run at the same level, in the same unit as `fund_dbm`.\
        An empty `im3_dbm` means that the product was below the resolution of\
        the data. [dict get $files model]\n\n"

    append text "## Results\n\n"
    append text "| Figure | Value | How it is read |\n|---|---|---|\n"
    append text "| Small-signal gain, pad node to mixer node | [db [dict get $lowest gain_db]] |\
        single tone at [dbm [dict get $lowest level]] |\n"
    append text "| Input 1 dB compression point | [dbm $inputP1db] |\
        output power over available power falls [format %g $compression] dB below\
        its value at [dbm [dict get $lowest level]], interpolated linearly between\
        sweep levels |\n"
    append text "| Output power at that point | [dbm $outputP1db] | into 2 kohm |\n"
    append text "| IIP3 read in the 3:1 region | [dbm $worst] | worst reading over\
        [dbm [lindex $region 0]] to [dbm [lindex $region end]], best [dbm $best] |\n\n"
    append text "Each IIP3 reading is pin + (fund - im3) / 2 from the two-tone run\
        itself, with its fundamental extrapolated 1:1 from the weakest level, and\
        it is taken only at levels that end a stretch where IM3 rises\
        3 +/- [format %g $slopeTolerance] dB per dB. The single tone at\
        [mhz $single] in `$points` is not used for it.\n\n"

    append text "## IM3 slope\n\n"
    append text "| From | To | Slope, dB per dB | 3:1 |\n|---|---|---|---|\n"
    foreach stretch $slopes {
        lassign $stretch from to slope
        set within [expr {abs($slope - 3.0) <= $slopeTolerance ? "yes" : "no"}]
        append text "| [dbm $from] | [dbm $to] | [format %.2f $slope] | $within |\n"
    }
    set unresolved [lmap row $rows {
        expr {[dict get $row im3_resolved] ? [continue] : [dbm [dict get $row level]]}
    }]
    if {[llength $unresolved] > 0} {
        append text "\nIM3 was below the resolution of the data at [join $unresolved {, }],\
            so no slope is given there.\n"
    } else {
        append text "\nIM3 was resolved at every level of the sweep.\n"
    }

    append text "\n## Two-tone spectrum\n\n"
    append text "`[dict get $files spectrum]` gives the output amplitude at the mixer node in dBV\
        (of the peak amplitude) at every multiple of [mhz [expr {$second - $first}]]\
        up to [ghz $records::spectrumStop], for the two-tone runs at\
        [join [lmap {level lines} $spectra {dbm $level}] { and }] per tone. The\
        beat period sets that spacing, and the mixer coupling capacitor blocks\
        DC, so 0 Hz is not listed. A line below a millionth of the largest\
        sample ([join [lmap {level floor} $floors {format "%.1f dBV at %s" [wave::db20 $floor 1.0] [dbm $level]}] {, }])\
        is left empty. Note that the lines of the lowest few multiples also hold\
        the settling of the mixer coupling capacitor (50 pF into 2 kohm, 100 ns),\
        which is not a product of the tones.\n\n"
    set header "| Line | Frequency |"
    set rule "|---|---|"
    foreach {level lines} $spectra {
        append header " At [dbm $level] |"
        append rule "---|"
    }
    append text "$header\n$rule\n"
    foreach entry [named] {
        lassign $entry name m n
        set frequency [expr {$m * $first + $n * $second}]
        append text "| $name | [mhz $frequency] |"
        foreach {level lines} $spectra {
            lassign [lineAt $lines $frequency] at amplitude resolved
            append text [expr {$resolved ? " [format %.1f [wave::db20 $amplitude 1.0]] dBV |"
                : " below resolution |"}]
        }
        append text "\n"
    }
    return $text
}

proc records::dbm {value} {
    return "[number $value 2] dBm"
}

proc records::db {value} {
    return "[number $value 2] dB"
}

proc records::mhz {value} {
    format "%g MHz" [expr {$value / 1e6}]
}

proc records::ns {value} {
    format "%g ns" [expr {round($value * 1e12) / 1e3}]
}

proc records::ghz {value} {
    format "%g GHz" [expr {$value / 1e9}]
}

# File names and words of each range's records
proc records::files {range} {
    if {$range eq "high"} {
        return [dict create \
            points linearity.csv spectrum spectrum.csv results linearity_results.csv \
            report linearity.md title "high gain range" \
            words "high gain range (low_gain low)" \
            model "The real-number model is compared with this sweep in\
                `model_linearity.md`, and `model/sweep_model.tcl` adds its rows to\
                `linearity.csv` with the source `model`. The low gain range has a\
                record of its own, `linearity_low.md`."]
    }
    dict create \
        points linearity_low.csv spectrum spectrum_low.csv results linearity_low_results.csv \
        report linearity_low.md title "low gain range" \
        words "low gain range (low_gain high)" \
        model "The real-number model is compared over the sweep in the high range\
            only (`model_linearity.md`), so `linearity_low.csv` holds transistor\
            rows alone."
}

# The figures of the report in one line, for the datasheet
proc records::resultsCsv {corner netlist range rows p1db iip3 generated} {
    lassign $p1db inputP1db outputP1db
    lassign $iip3 worst best region
    set fields [list $corner $netlist $range [number [dict get [lindex $rows 0] gain_db]] \
        [number $inputP1db] [number $outputP1db] [number $worst] [number $best] \
        [number [lindex $region 0] 2] [number [lindex $region end] 2]]
    return "# $generated\ncorner,netlist,range,gain_db,p1db_dbm,p1db_out_dbm,iip3_dbm,iip3_best_dbm,iip3_from_dbm,iip3_to_dbm\n[join $fields ,]\n"
}

# The signoff command that fills a sweep folder. A folder of another run
# than the default one names its --out.
proc records::command {sweep corner netlist levels ranges} {
    variable root
    set text "signoff sim signoff/lna.toml sweep --corner $corner --samples 0 -j 6"
    if {$netlist eq "schematic"} {
        append text " --schematic"
    }
    set normal [file normalize $sweep]
    if {[file tail $normal] eq "sweep" && [file tail [file dirname $normal]] eq "spec"} {
        set out [file dirname [file dirname $sweep]]
        if {[file normalize $out] ne [file join $root build signoff lna.sim.sweep]} {
            append text " --out $out"
        }
    }
    append text " --at level_dbm=[join $levels ,] --at tones=1,2"
    if {[llength $ranges] > 0} {
        append text " --at low_range=[join $ranges ,]"
    }
    return $text
}

# Whole records of one range from one sweep folder. Returns a dict from
# file name to text.
proc records::make {sweep spectrumLevels aggregate {range high}} {
    variable first
    variable second
    lassign [folders $sweep $range] corner runs ranges
    set rows [levels $runs]
    set p1db [compression $rows]
    set slopes [slopes $rows]
    set iip3 [intercept $rows $slopes]

    # Netlist and corner, the same in every run
    set origins {}
    dict for {level tones} $runs {
        dict for {count folder} $tones {
            lappend origins [origin $folder]
        }
    }
    set origins [lsort -unique $origins]
    if {[llength $origins] != 1} {
        wave::fail "the runs differ in netlist or corner: $origins"
    }
    lassign [lindex $origins 0] netlist cornerWords
    set conditions $cornerWords
    if {[string first "$corner, " $cornerWords] == 0} {
        set conditions [string range $cornerWords [string length "$corner, "] end]
    }
    set netlistWords [expr {$netlist eq "extracted"
        ? "lna_core and lna_bias, each extracted from its layout"
        : "the schematics of lna_core and lna_bias"}]

    set simulate [command $sweep $corner $netlist \
        [lmap row $rows {format %g [dict get $row level]}] $ranges]

    # Window and grid, from the first run
    set times [lindex [wave::read [file join [dict get $runs [dict get [lindex $rows 0] level] 1] \
        sweep.dat] 3] 0]
    lassign [sweep::window $times $first $second] start stop
    set window [list $start $stop [expr {([lindex $times end] - [lindex $times 0]) / ([llength $times] - 1)}]]

    set spectra {}
    set floors {}
    foreach level $spectrumLevels {
        if {![dict exists $runs $level]} {
            wave::fail "the sweep has no run at $level dBm for the spectrum"
        }
        lassign [spectrum [file join [dict get $runs $level 2] sweep.dat]] lines floor
        lappend spectra $level $lines
        lappend floors $level $floor
    }

    set files [files $range]
    set generated "Generated by $aggregate from the runs of $simulate. Do not edit."
    dict create \
        [dict get $files points] [linearityCsv $rows $generated] \
        [dict get $files spectrum] [spectrumCsv $spectra $generated] \
        [dict get $files results] [resultsCsv $corner $netlist $range $rows $p1db $iip3 $generated] \
        [dict get $files report] [report [dict create rows $rows p1db $p1db slopes $slopes \
            iip3 $iip3 spectra $spectra floors $floors window $window \
            corner "$corner ($conditions)" files $files \
            netlistWords $netlistWords aggregate $aggregate simulate $simulate]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    wave::main records {
        set usage "usage: records.tcl ?--range high|low? SWEEP_FOLDER OUT_FOLDER SPECTRUM_LEVEL ..."
        set arguments $argv
        set range high
        if {[lindex $arguments 0] eq "--range"} {
            set arguments [lassign $arguments - range]
            if {$range ni {high low}} {
                wave::fail "range must be high or low, got \"$range\""
            }
        }
        if {[llength $arguments] < 3} {
            wave::fail $usage
        }
        set levels [lassign $arguments sweep out]
        set spectrumLevels [lmap text $levels {format %g [wave::number "spectrum level" $text]}]
        set aggregate "tclsh model/records.tcl [join $argv { }]"
        set files [records::make $sweep $spectrumLevels $aggregate $range]
        dict for {name text} $files {
            records::writeFile [file join $out $name] $text
        }
        puts "wrote [join [lmap name [dict keys $files] {file join $out $name}] {, }]"
    }
}
