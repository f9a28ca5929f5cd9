#!/usr/bin/env tclsh
# Datasheet and plots of the watcg LNA from the last signoff run of signoff/lna.toml

package require json

namespace eval datasheet {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corners {tt ss_cold ss_hot ff_hot_low ff_hot}

    # Benches of the run, the corners each runs at, and its files
    variable benches {
        ac       all     {run.log}
        noise    all     {run.log}
        iip3     all     {post.log}
        function all     {run.log}
        wake     all     {run.log post.log}
        off      ff_hot  {run.log}
        startup  all     {run.log}
        stab     all     {run.log}
        range    all     {post.log}
    }

    variable modelFigures {
        gain_error_db gain_error_high_db gain_error_low_db model_gain_db tran_gain_db
        model_gain_low_db tran_gain_low_db gain_db gain_low_db f_low_hz f_high_hz
        f_high_low_hz iip3_v iip3_dbm iip3_low_v iip3_low_dbm noise_nv_rthz
        noise_low_nv_rthz delay_ns tau_ns range_delay_ns range_jump range_tau_ns
        idd_on_ma idd_off_ua
    }

    variable ratioFigures {
        ratio_design gm_ratio ratio_effective ratio_null null_phase_deg
        m1_share_pct m3_share_pct m4_share_pct rb_share_pct r1_share_pct
        rl_share_pct
    }
    variable linearityColumns {pin_dbm fund_dbm im3_dbm gain_db source}

    # Linearity results of make model, one record a range
    variable resultColumns {
        corner netlist range gain_db p1db_dbm p1db_out_dbm iip3_dbm iip3_best_dbm
        iip3_from_dbm iip3_to_dbm
    }
    variable resultFiles {high linearity_results.csv low linearity_low_results.csv}

    # Plot name, bench, data files and corners
    variable plots {
        gain_s11         ac      {ac_wide.dat}                     all
        gain_s11_low     ac      {ac_wide_low.dat}                 all
        noise_figure     noise   {noise_nf.dat}                    all
        noise_figure_low noise   {noise_nf_low.dat}                all
        linearity        iip3    {post.log}                        tt
        wake             wake    {wake47.dat post.log}             {tt ss_cold}
        range            range   {range.dat}                       tt
        startup          startup {startup_slow.dat startup_fast.dat run.log} all
    }

    # Characteristics: key, label, range, bench, source, unit, digits. A
    # source is a row of values.csv or its samples, a figure of the bench's
    # run.log or post.log or of the model's command.log, the current from a
    # power, or a figure of a range's linearity results. A figure may name
    # the row whose limit it carries.
    variable characteristics {
        gain       "Gain, pad node to mixer load, least over 0.3 to 1.0 GHz" high ac {row gain} dB 2
        gainLow    "Gain, pad node to mixer load, least over 0.3 to 1.0 GHz" low ac {figure gain_low_min_db} dB 2
        gain600    "Gain at 600 MHz" high ac {figure gain_600m_db} dB 2
        gain600Low "Gain at 600 MHz" low ac {figure gain_low_600m_db} dB 2
        step       "Gain step at 600 MHz, high range less low range" both ac {row gain_step} dB 2
        flat       "Gain flatness, greatest less least over 0.3 to 1.0 GHz" low ac {row gain_low_flat} dB 2
        s11        "S11 at the source, greatest over 0.3 to 1.0 GHz" high ac {figure s11_high_max_db s11} dB 2
        s11Low     "S11 at the source, greatest over 0.3 to 1.0 GHz" low ac {figure s11_low_max_db s11} dB 2
        nf         "Spot noise figure at 600 MHz" high noise {row nf} dB 2
        nfLow      "Spot noise figure at 600 MHz" low noise {row nf_low} dB 2
        nf300      "Noise figure at 0.3 GHz" high noise {figure nf_300m_db} dB 2
        nf300Low   "Noise figure at 0.3 GHz" low noise {figure nf_low_300m_db} dB 2
        nf1000     "Noise figure at 1.0 GHz" high noise {figure nf_1g_db} dB 2
        nf1000Low  "Noise figure at 1.0 GHz" low noise {figure nf_low_1g_db} dB 2
        mismatch   "Spot noise figure, 30 mismatch samples at tt" high noise {samples nf_mismatch} dB 2
        mismatchHot "Spot noise figure, 30 mismatch samples at ss_hot and ff_hot_low" high noise {samples nf_mismatch_hot} dB 2
        iip3       "IIP3, tones at 500 and 510 MHz" high iip3 {post iip3_high_dbm iip3} dBm 2
        iip3Low    "IIP3, tones at 500 and 510 MHz" low iip3 {post iip3_low_dbm iip3} dBm 2
        p1db       "Input 1 dB compression point, 600 MHz tone" high sweep {record high p1db_dbm} dBm 2
        p1dbLow    "Input 1 dB compression point, 600 MHz tone" low sweep {record low p1db_dbm} dBm 2
        function   "Gain in transient, enable rising, 600 MHz tone" high function {row function} dB 2
        functionLow "Gain in transient, enable rising, 600 MHz tone" low function {figure gain_low_db} dB 2
        vds        "M1 drain-source voltage" high function {figure m1_vds} V 2
        rfin       "DC level of rfin" high function {figure rfin_dc} V 2
        rfout      "DC level of rfout" high function {figure rfout_dc} V 2
        rfoutLow   "DC level of rfout" low function {figure rfout_low_dc} V 2
        wake       "Wake-up to within 1 dB of final gain, 47 and 100 pF" high wake {post settle_high_ns wake} ns 1
        wakeLow    "Wake-up to within 1 dB of final gain, 47 and 100 pF" low wake {post settle_low_ns wake} ns 1
        power      "Active power, settled, input tone applied" high wake {figure p_mw power} mW 2
        powerLow   "Active power, settled, input tone applied" low wake {figure p_low_mw} mW 2
        current    "Active supply current" high wake {current p_mw} mA 2
        currentLow "Active supply current" low wake {current p_low_mw} mA 2
        off        "Disabled supply current, en low" high off {figure idd_high_ua idd_off} uA 2
        offLow     "Disabled supply current, en low" low off {figure idd_low_ua idd_off} uA 2
        settle     "Range change, tone within 1 dB of final gain, slower edge" both range {post range_settle_ns range_settle} ns 1
        dcStep     "Range change, DC step at the mixer node, larger edge" both range {post dc_step_mv} mV 0
        mu         "Least mu, 10 MHz to 10 GHz, 1 nH a rail" both stab {figure mu_inband_min stability} "" 4
        muSweep    "Least mu, 10 MHz to 100 GHz, 1 nH a rail" both stab {row stability} "" 4
        slow       "Bias reference after a 100 us supply ramp" high startup {row startup_slow} % 1
        fast       "Bias reference after a 1 ns supply ramp" high startup {row startup_fast} % 1
        model      "Model gain less transistor gain at 600 MHz" high model {model gain_error_high_db model_gain} dB 2
        modelLow   "Model gain less transistor gain at 600 MHz" low model {model gain_error_low_db model_gain} dB 2
    }

    # Rows that judge the worse of the two ranges, with the figures of each
    # range and the direction in which a figure is worse
    variable rangeRows {
        s11         ac    {row s11}           {figure s11_high_max_db}   {figure s11_low_max_db}   max
        iip3        iip3  {row iip3}          {post iip3_high_dbm}       {post iip3_low_dbm}       min
        wake        wake  {row wake}          {post settle_high_ns}      {post settle_low_ns}      max
        idd_off     off   {row idd_off}       {figure idd_high_ua}       {figure idd_low_ua}       max
        stability   stab  {row stability}     {figure mu_high_min}       {figure mu_low_min}       min
        mu_inband   stab  {figure mu_inband_min} {figure mu_high_inband_min} {figure mu_low_inband_min} min
        model_gain  model {model gain_error_db} {model gain_error_high_db} {model gain_error_low_db} max
    }

    variable absent {}
    variable lines {}
}

source [file join $datasheet::root benches post wave.tcl]

# Errors and absent inputs
proc datasheet::fail {message} {
    return -code error -errorcode {DATASHEET FAIL} $message
}

proc datasheet::missing {what} {
    variable absent
    if {$what ni $absent} {
        lappend absent $what
    }
}

# Path relative to a base, for messages and the markdown
proc datasheet::relative {path base} {
    set path [file normalize $path]
    set base [file normalize $base]
    if {[string first $base/ $path] == 0} {
        return [string range $path [string length $base/] end]
    }
    return $path
}

proc datasheet::slurp {path} {
    if {![file isfile $path]} {
        fail "$path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        fail "$path is empty"
    }
    return $text
}

proc datasheet::number {text where} {
    set value [wave::parse $text]
    if {$value eq ""} {
        fail "$where: \"$text\" is not a finite number"
    }
    return $value
}

# Parsing

# spec/table.md as a list of dicts with the keys row, limit, worst, unit,
# where, least, greatest and status
proc datasheet::readTable {path} {
    set columns {Row Limit Worst Unit Where Least Greatest Status}
    set rows {}
    set count 0
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        incr count
        if {![regexp {^\|(.*)\|$} $line -> inner]} {
            fail "$path line $number is not a table row"
        }
        set cells [lmap cell [split $inner |] {string trim $cell}]
        if {[llength $cells] != [llength $columns]} {
            fail "$path line $number has [llength $cells] cells, expected [llength $columns]"
        }
        if {$count == 1} {
            if {$cells ne $columns} {
                fail "$path does not begin with the header row $columns"
            }
            continue
        }
        if {$count == 2} {
            if {[lsearch -not -regexp $cells {^-+$}] >= 0} {
                fail "$path line $number is not the rule under the header"
            }
            continue
        }
        set row {}
        foreach column $columns cell $cells {
            if {$column in {Worst Least Greatest} && $cell ne ""} {
                number $cell "$path line $number, $column"
            }
            dict set row [string tolower $column] $cell
        }
        if {[dict get $row row] eq "" || [dict get $row status] eq ""} {
            fail "$path line $number has no row name or no status"
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        fail "$path holds no rows"
    }
    return $rows
}

# spec/values.csv as a dict of row name to a dict of place (corner or
# sample) to a dict of value, unit and netlist, in file order
proc datasheet::readValues {path} {
    set lines [split [string trim [slurp $path]] \n]
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        fail "$path does not begin with row,where,value,unit,netlist"
    }
    set result {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split [string trim $line] ,]
        if {[llength $fields] != 5} {
            fail "$path line $number has [llength $fields] fields, expected 5"
        }
        lassign $fields row where value unit netlist
        if {![regexp {^[a-z][a-z0-9_]*$} $row] || $where eq ""} {
            fail "$path line $number has no row name or place"
        }
        set value [number $value "$path line $number"]
        if {[dict exists $result $row $where]} {
            fail "$path line $number repeats $row at $where"
        }
        dict set result $row $where [dict create value $value unit $unit netlist $netlist]
    }
    if {[dict size $result] == 0} {
        fail "$path holds no values"
    }
    return $result
}

# The "name = value" lines of a run.log, post.log or command.log as a dict.
# A measure line carries "at=" or "from= to=" after its value, which is dropped.
proc datasheet::readFigures {path} {
    set result {}
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        if {![regexp {^([a-z][a-z0-9_]*)\s+=\s*(\S*)} $line -> name text]} {
            continue
        }
        set value [number $text "$path line $number, $name"]
        if {[dict exists $result $name]} {
            fail "$path line $number prints $name a second time"
        }
        dict set result $name $value
    }
    if {[dict size $result] == 0} {
        fail "$path holds no name = value lines"
    }
    return $result
}

proc datasheet::figure {figures name where} {
    if {![dict exists $figures $name]} {
        fail "$where has no $name"
    }
    dict get $figures $name
}

# Corner conditions from the first line of a run's deck, for example
# "* run at ss, 1.62 V, -40 C, res high, cap high"
proc datasheet::readCorner {path} {
    set first [string trim [lindex [split [slurp $path] \n] 0]]
    if {![regexp {^\* run at (tt|ss|ff|sf|fs), (\S+) V, (\S+) C(?:, res (low|high), cap (low|high))?$} \
            $first -> process vdd temp res cap]} {
        fail "$path does not begin with the corner line, got \"$first\""
    }
    if {$res eq ""} {
        set res typical
        set cap typical
    }
    dict create process $process vdd [number $vdd "$path, supply"] \
        temp [number $temp "$path, temperature"] res $res cap $cap
}

# Netlist of a run from the comment line that heads each cell in its
# cells.spice, "* lna_core, extracted by Magic" or "* lna_core". The core is
# drawn before the bias block, so an extracted bias with the core schematic
# is no netlist of this project.
proc datasheet::readNetlist {path} {
    set seen {}
    foreach line [split [slurp $path] \n] {
        if {[regexp {^\* (lna_core|lna_bias)(, extracted by Magic)?\s*$} $line -> cell extracted]} {
            if {[dict exists $seen $cell]} {
                fail "$path heads $cell twice"
            }
            dict set seen $cell [expr {$extracted ne ""}]
        }
    }
    if {![dict exists $seen lna_core] || ![dict exists $seen lna_bias]} {
        fail "$path does not head both lna_core and lna_bias"
    }
    set core [dict get $seen lna_core]
    set bias [dict get $seen lna_bias]
    if {$bias && !$core} {
        fail "$path has an extracted lna_bias with the lna_core schematic"
    }
    if {$bias} {
        return [netlistWords extracted]
    }
    expr {$core ? "extracted core with the bias schematic" : [netlistWords schematic]}
}

# A committed record: "#" comment lines, a header of the given columns, then
# one line a point. Columns named in words hold text, the rest numbers.
proc datasheet::readRecord {path columns {words {}}} {
    set result {}
    set header 0
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [split $line ,]
        if {!$header} {
            if {$fields ne $columns} {
                fail "$path line $number is not the header [join $columns ,]"
            }
            set header 1
            continue
        }
        if {[llength $fields] != [llength $columns]} {
            fail "$path line $number has [llength $fields] fields, expected [llength $columns]"
        }
        set point {}
        foreach column $columns field $fields {
            if {$column in $words} {
                if {$field eq ""} {
                    fail "$path line $number has no $column"
                }
                dict set point $column $field
            } else {
                dict set point $column [number $field "$path line $number, $column"]
            }
        }
        lappend result $point
    }
    if {[llength $result] == 0} {
        fail "$path holds no points"
    }
    return $result
}

proc datasheet::readLinearity {path} {
    variable linearityColumns
    set points [readRecord $path $linearityColumns source]
    foreach point $points {
        if {[dict get $point source] ni {transistors model}} {
            fail "$path: source must be transistors or model, got \"[dict get $point source]\""
        }
    }
    return $points
}

# One range's linearity results of make model, a single point
proc datasheet::readResults {path range} {
    variable resultColumns
    set points [readRecord $path [list {*}$resultColumns] {corner netlist range}]
    if {[llength $points] != 1} {
        fail "$path holds [llength $points] points, expected one"
    }
    set point [lindex $points 0]
    if {[dict get $point range] ne $range} {
        fail "$path is the record of the [dict get $point range] range, not of the $range range"
    }
    if {[dict get $point netlist] ni {extracted schematic}} {
        fail "$path: netlist must be extracted or schematic, got \"[dict get $point netlist]\""
    }
    return $point
}

# signoff/pending as a list of {key reason}
proc datasheet::readPending {path} {
    set result {}
    set number 0
    # An empty list is the normal state once every row is met
    if {![file isfile $path]} {
        fail "$path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            fail "$path line $number has a key and no reason"
        }
        lappend result [list $key $reason]
    }
    return $result
}

# Verdict and figures of a signoff run's report.json
proc datasheet::readReport {path} {
    set text [slurp $path]
    if {[catch {json::json2dict $text} report]} {
        fail "$path is not JSON: $report"
    }
    foreach key {name verdict figures} {
        if {![dict exists $report $key]} {
            fail "$path has no $key"
        }
    }
    return $report
}

# Matching table.md to values.csv
#
# Both list the rows in the order of the configuration, and a row that was
# not measured has no values. Each measured table row takes the next row
# name of values.csv, and its worst, least and greatest must agree.
proc datasheet::joinRows {table values} {
    set names [dict keys $values]
    set result {}
    foreach row $table {
        if {[dict get $row worst] eq ""} {
            continue
        }
        if {[llength $names] == 0} {
            fail "table.md row \"[dict get $row row]\" has no values in values.csv"
        }
        set names [lassign $names name]
        set places [dict get $values $name]
        set where [dict get $row where]
        set numbers [dict values [dict map {place entry} $places {dict get $entry value}]]
        if {![dict exists $places $where]
                || ![agree [dict get $places $where value] [dict get $row worst]]
                || ![agree [tcl::mathfunc::min {*}$numbers] [dict get $row least]]
                || ![agree [tcl::mathfunc::max {*}$numbers] [dict get $row greatest]]} {
            fail "table.md row \"[dict get $row row]\" does not agree with $name in values.csv"
        }
        dict set result $name $row
    }
    if {[llength $names] > 0} {
        fail "values.csv rows [join $names {, }] have no row in table.md"
    }
    return $result
}

# The table prints five significant digits
proc datasheet::agree {value text} {
    if {$text eq ""} {
        return 0
    }
    expr {abs($value - $text) <= 1e-4 * max(abs($value), 1e-12)}
}

# Figures

# Least and greatest of a dict of place to value, as {place value place
# value}. The first place of the dict wins a tie.
proc datasheet::spread {values} {
    set first 1
    dict for {place value} $values {
        if {$first || $value < $least} {
            set least $value
            set leastPlace $place
        }
        if {$first || $value > $greatest} {
            set greatest $value
            set greatestPlace $place
        }
        set first 0
    }
    if {$first} {
        fail "no values to spread"
    }
    list $leastPlace $least $greatestPlace $greatest
}

# Fixed digits, without a negative zero
proc datasheet::fixed {value digits} {
    set text [format "%.${digits}f" $value]
    if {[regexp {^-[0.]+$} $text]} {
        set text [string range $text 1 end]
    }
    return $text
}

# Whole number with thousands separated by commas
proc datasheet::grouped {value} {
    set text [format %.0f $value]
    while {[regsub {^(-?\d+)(\d{3})} $text {\1,\2} text]} {}
    return $text
}

# Loading the run

proc datasheet::cornersOf {which} {
    variable corners
    expr {$which eq "all" ? $corners : $which}
}

proc datasheet::load {run core records pending} {
    variable benches
    variable corners
    variable plots
    variable modelFigures
    variable ratioFigures
    variable resultFiles
    variable absent {}

    set spec [file join $run spec]
    set data [dict create]
    dict set data table [readTable [file join $spec table.md]]
    dict set data values [readValues [file join $spec values.csv]]
    dict set data rows [joinRows [dict get $data table] [dict get $data values]]
    set report [readReport [file join $run report.json]]
    if {[dict get $report name] ne "lna"} {
        fail "$run/report.json is the run of [dict get $report name], not of lna"
    }
    dict set data verdict [dict get $report verdict]

    # Benches of the run at their corners
    dict set data conditions {}
    foreach {bench which files} $benches {
        set folder [file join $spec $bench]
        if {![file isdirectory $folder]} {
            missing "the $bench bench"
            continue
        }
        foreach corner [cornersOf $which] {
            set here [file join $folder $corner]
            set entry [dict create]
            foreach file $files {
                dict set entry [file rootname $file] [readFigures [file join $here $file]]
            }
            dict set entry netlist [readNetlist [file join $here cells.spice]]
            set condition [readCorner [file join $here run.sp]]
            if {[dict exists $data conditions $corner]
                    && [dict get $data conditions $corner] ne $condition} {
                fail "$here/run.sp disagrees with other benches on the conditions of $corner"
            }
            dict set data conditions $corner $condition
            dict set data benches $bench $corner $entry
        }
        set netlists [lsort -unique [lmap {corner entry} [dict get $data benches $bench] {
            dict get $entry netlist}]]
        if {[llength $netlists] != 1} {
            fail "the $bench runs are on different netlists: [join $netlists {, }]"
        }
    }
    foreach corner $corners {
        if {![dict exists $data conditions $corner]} {
            fail "no bench of the run holds the corner $corner"
        }
    }

    # Model bench, a command bench without cells.spice
    set folder [file join $spec model]
    if {[file isdirectory $folder]} {
        foreach corner $corners {
            set path [file join $folder $corner command.log]
            set figures [readFigures $path]
            foreach name $modelFigures {
                figure $figures $name $path
            }
            dict set data model $corner $figures
        }
    } else {
        missing "the model bench"
    }

    # Plot data, read only when plotting
    foreach {plot bench files which} $plots {
        foreach corner [cornersOf $which] {
            foreach file $files {
                set path [file join $spec $bench $corner $file]
                if {![file isfile $path]} {
                    missing "[relative $path $run] for the $plot plot"
                    set known {}
                    if {[dict exists $data plotAbsent $plot files]} {
                        set known [dict get $data plotAbsent $plot files]
                    }
                    if {$file ni $known} {
                        dict set data plotAbsent $plot [dict create bench $bench files [list {*}$known $file]]
                    }
                }
            }
        }
    }

    # Drawn core, from its own run beside this one
    set path [file join $core report.json]
    if {[file isfile $path]} {
        set coreReport [readReport $path]
        if {![dict exists $coreReport figures lna_core.area_um2]} {
            fail "$path has no lna_core.area_um2"
        }
        dict set data area [number [dict get $coreReport figures lna_core.area_um2] $path]
        dict set data coreVerdict [dict get $coreReport verdict]
    } else {
        missing "the run of signoff/lna_core.toml"
    }

    # Committed records
    set path [file join $records ratios.csv]
    if {[file isfile $path]} {
        set points [readRecord $path [list corner netlist {*}$ratioFigures] {corner netlist}]
        if {[lmap point $points {dict get $point corner}] ne $corners} {
            fail "$path does not hold the corners $corners in order"
        }
        dict set data ratios $points
    } else {
        missing "the ratios record"
    }
    set path [file join $records linearity.csv]
    if {[file isfile $path]} {
        dict set data linearity [readLinearity $path]
    } else {
        missing "the linearity record (doc/records/linearity.csv)"
    }
    foreach {range name} $resultFiles {
        set path [file join $records $name]
        if {[file isfile $path]} {
            dict set data results $range [readResults $path $range]
        } else {
            missing "the linearity results of the $range range (doc/records/$name)"
        }
    }

    checkRanges $data
    dict set data pending [readPending $pending]
    dict set data absent $absent
    return $data
}

# Ratios record from the run folder of signoff sim ... ratios --schematic
proc datasheet::recordRatios {sim path} {
    variable corners
    variable ratioFigures
    set lines [list "# Generated by make datasheet from signoff sim signoff/lna.toml ratios --schematic --samples 0 -j 2" \
        [join [list corner netlist {*}$ratioFigures] ,]]
    foreach corner $corners {
        set here [file join $sim spec ratios $corner]
        set netlist [readNetlist [file join $here cells.spice]]
        if {$netlist ne "schematic"} {
            fail "$here is not a schematic run, and the ratios read device probes"
        }
        set figures [readFigures [file join $here run.log]]
        set fields [list $corner $netlist]
        foreach name $ratioFigures {
            lappend fields [figure $figures $name $here/run.log]
        }
        lappend lines [join $fields ,]
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Markdown

proc datasheet::emit {{text ""}} {
    variable lines
    lappend lines $text
}

# A paragraph wrapped at 76 columns
proc datasheet::paragraph {text} {
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > 76} {
            emit $line
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " " $word
        }
    }
    if {$line ne ""} {
        emit $line
    }
    emit
}

proc datasheet::table {header rows} {
    emit "| [join $header { | }] |"
    emit "|[string repeat ---| [llength $header]]"
    foreach row $rows {
        emit "| [join [lmap cell $row {string map {| \\|} $cell}] { | }] |"
    }
    emit
}

proc datasheet::absentText {what} {
    return "$what is not in this run."
}

# Values of one characteristic as a dict of place to value, or "" when its
# inputs are absent
proc datasheet::valuesOf {data bench source} {
    lassign $source kind name
    switch $kind {
        row - samples {
            if {![dict exists $data values $name]} {
                return ""
            }
            return [dict map {place entry} [dict get $data values $name] {dict get $entry value}]
        }
        figure - post {
            if {![dict exists $data benches $bench]} {
                return ""
            }
            set log [expr {$kind eq "figure" ? "run" : "post"}]
            set result {}
            dict for {corner entry} [dict get $data benches $bench] {
                dict set result $corner [figure [dict get $entry $log] $name "$bench $log.log at $corner"]
            }
            return $result
        }
        model {
            if {![dict exists $data model]} {
                return ""
            }
            return [dict map {corner figures} [dict get $data model] {dict get $figures $name}]
        }
        current {
            set powers [valuesOf $data $bench [list figure $name]]
            if {$powers eq ""} {
                return ""
            }
            return [dict map {corner power} $powers {
                expr {$power / [dict get $data conditions $corner vdd]}
            }]
        }
        record {
            set figure [lindex $source 2]
            if {![dict exists $data results $name]} {
                return ""
            }
            set point [dict get $data results $name]
            return [dict create [dict get $point corner] [dict get $point $figure]]
        }
    }
    fail "unknown source $source"
}

# Rows that judge the worse range must be what the two ranges give, at
# every place of the row
proc datasheet::checkRanges {data} {
    variable rangeRows
    foreach {row bench whole high low direction} $rangeRows {
        set wholeValues [valuesOf $data $bench $whole]
        set highValues [valuesOf $data $bench $high]
        set lowValues [valuesOf $data $bench $low]
        if {$wholeValues eq "" || $highValues eq "" || $lowValues eq ""} {
            continue
        }
        dict for {place value} $wholeValues {
            if {![dict exists $highValues $place] || ![dict exists $lowValues $place]} {
                fail "$row at $place has no figure of each range"
            }
            set worse [worse $direction [dict get $highValues $place] [dict get $lowValues $place]]
            if {![agree $worse $value]} {
                fail "$row at $place is $value, but the worse of [lindex $high 1] and\
                    [lindex $low 1] there is $worse"
            }
        }
    }
}

# The worse of two figures, the least for min and the greatest for max
proc datasheet::worse {direction first second} {
    switch $direction {
        min {return [expr {min($first, $second)}]}
        max {return [expr {max($first, $second)}]}
    }
    fail "direction must be min or max, got \"$direction\""
}

# Words for a netlist as a linearity record names it, extracted or schematic;
# readNetlist gives a run's netlist in the same words
proc datasheet::netlistWords {netlist} {
    expr {$netlist eq "extracted" ? "extracted core and bias block" : "schematic"}
}

proc datasheet::netlistOf {data bench {source {}}} {
    if {$bench eq "model"} {
        return model
    }
    if {[lindex $source 0] eq "record"} {
        if {![dict exists $data results [lindex $source 1]]} {
            return ""
        }
        return [netlistWords [dict get $data results [lindex $source 1] netlist]]
    }
    if {![dict exists $data benches $bench]} {
        return ""
    }
    dict get [lindex [dict values [dict get $data benches $bench]] 0] netlist
}

# Limit of a row as the table gives it, with its corners when it has fewer
# than all
proc datasheet::limitOf {data row} {
    variable corners
    if {![dict exists $data rows $row]} {
        return ""
    }
    set limit [dict get $data rows $row limit]
    set places [dict keys [dict get $data values $row]]
    if {[llength $places] < [llength $corners] && [lindex $places 0] in $corners} {
        append limit " at [join $places {, }]"
    }
    return $limit
}

# The row whose limit a characteristic carries
proc datasheet::limitRow {source} {
    switch [lindex $source 0] {
        row - samples {return [lindex $source 1]}
        figure - post - model {return [lindex $source 2]}
    }
    return ""
}

proc datasheet::characteristicRows {data} {
    variable characteristics
    set rows {}
    foreach {key label range bench source unit digits} $characteristics {
        set values [valuesOf $data $bench $source]
        set netlist [netlistOf $data $bench $source]
        set limit [limitOf $data [limitRow $source]]
        set where "`$bench`"
        set missingText "not in this run"
        if {[lindex $source 0] eq "record"} {
            set where "`$bench`, `make model`"
            set missingText "not in the records"
        }
        if {$values eq ""} {
            lappend rows [list $label $range $limit $missingText "" "" $unit $netlist $where]
            continue
        }
        lassign [spread $values] leastPlace least greatestPlace greatest
        if {[lindex $source 0] eq "samples"} {
            set sum 0.0
            dict for {place value} $values {
                set sum [expr {$sum + $value}]
            }
            set typical [fixed [expr {$sum / [dict size $values]}] $digits]
        } elseif {[dict exists $values tt]} {
            set typical [fixed [dict get $values tt] $digits]
        } else {
            set typical ""
        }
        set low [fixed $least $digits]
        set high [fixed $greatest $digits]
        if {[dict size $values] > 1 && $low ne $high} {
            set low "$low ($leastPlace)"
            set high "$high ($greatestPlace)"
        } elseif {[dict size $values] == 1 && [dict exists $values tt]} {
            set low ""
            set high ""
        } elseif {[dict size $values] == 1} {
            set low ""
            set high "$high ($greatestPlace)"
        }
        lappend rows [list $label $range $limit $low $typical $high $unit $netlist $where]
    }
    return $rows
}

proc datasheet::ghz {hertz} {
    format "%g GHz" [expr {$hertz / 1e9}]
}

# Where the stability margin is read and where the row's figure sits
proc datasheet::stabilityText {data} {
    set band [valuesOf $data stab {figure mu_inband_min}]
    set whole [valuesOf $data stab {row stability}]
    if {$band eq "" || $whole eq ""} {
        return
    }
    set bandFrequencies [valuesOf $data stab {figure mu_inband_min_freq_hz}]
    set wholeFrequencies [valuesOf $data stab {figure mu_min_freq_hz}]
    lassign [spread $band] bandPlace bandLeast
    lassign [spread $whole] wholePlace wholeLeast
    paragraph "The stability margin is read from 10 MHz to 10 GHz, where the least\
        mu of either range is [fixed $bandLeast 4] ($bandPlace, at\
        [ghz [dict get $bandFrequencies $bandPlace]]), [fixed [expr {$bandLeast - 1.0}] 4]\
        above the limit. The stability row judges the whole sweep to 100 GHz,\
        whose least mu is [fixed $wholeLeast 4] ($wholePlace, at\
        [ghz [dict get $wholeFrequencies $wholePlace]]). Near the end of the sweep\
        mu tends to 1 because the devices have no power gain left, so that figure\
        says little about the margin."
}

proc datasheet::figureText {data plot alt caption} {
    if {[dict exists $data plotAbsent $plot]} {
        set files [lmap file [dict get $data plotAbsent $plot files] {string cat ` $file `}]
        paragraph "This plot is not in this run, because the\
            `[dict get $data plotAbsent $plot bench]` runs do not hold\
            [join $files { and }]."
        return
    }
    emit "!\[$alt\]($plot.png)"
    emit
    paragraph $caption
}

proc datasheet::markdown {data} {
    variable lines {}
    variable corners

    emit "# watcg wideband noise-cancelling LNA"
    emit
    paragraph "Generated by `make datasheet` (`tclsh doc/datasheet.tcl`) from the\
        last `signoff run signoff/lna.toml`, which ended SIGNOFF\
        [dict get $data verdict]. Change the generator or the run, not this file."

    paragraph "watcg is a wideband inductorless low-noise amplifier on SKY130 for the\
        receive path of a duty-cycled radio, and it drives a mixer input on the\
        same die. A common-gate stage (M1) is matched to the 50 ohm source, and\
        its channel noise is cancelled by two common-source transconductors\
        (M3 from the CG drain, M4 from the input node) whose currents meet in one\
        load. The noise of M1 has opposite signs at the input node and at the CG\
        drain while the signal has the same sign at both, so the noise cancels in\
        the load and the signal adds. The cancelling ratio is gm4/gm3 =\
        R1/(Rs || R_B)."

    set steps [valuesOf $data ac {row gain_step}]
    if {$steps ne ""} {
        lassign [spread $steps] - low - high
        set stepText "[fixed $low 2] to [fixed $high 2] dB"
        set fallText "falls by $stepText over the corners"
        set pinText "high selects the low gain range ($stepText less gain at 600 MHz)"
    } else {
        set fallText "falls (the step is not in this run)"
        set pinText "high selects the low gain range"
    }
    paragraph "A second, lower gain range is selected with `low_gain`. In the low\
        range a second cascode (M5b) beside M5 and a PMOS switch to vdd steer about\
        78% of the summed signal current away from the load, so the gain at 600\
        MHz $fallText while the input stages run as before."

    emit "```"
    foreach line [split [string trim {
 50 ohm source, DC block, 1 nH bond wire, 150 fF pad      (bench fixture)
        |
      rfin ----+--------------------------------------+
        |      |                                      |
      R_B   M1 (CG), gate at vcg                   C_c4, R_g4 from vbn4
        |      |                                      |
       vss    n1 -- R1 -- vdd                        M4 (CS, cancelling)
               |                                      |
          C_c3, R_g3 from vbn3 -- M3 (CS) ------------+-- nc -- M5 -- rfout -- RL -- vdd
                                                          |             |
                                                          |   mixer input, 400 fF || 2 kohm (bench)
                                                          |
                                                          +-- M5b -- dump -- PMOS switch to vdd, on when low_gain is high

 lna_bias    beta multiplier and start-up -> vbn3, vbn4, vcg, vcasc,
             replica fingers switched into the vcasc diode by low_gain
 lna_enable  en -> buffers, precharge pulse with its reset, gate copies,
             power-down pulls and holds
 lna_decap   300 pF supply decap with a 1 ohm damping resistor
} \n] \n] {
        emit $line
    }
    emit "```"
    emit
    paragraph "The IP is `lna`, which holds `lna_core` (the RF stages, the enable\
        block and the decap) and `lna_bias`, both drawn in Magic. Each row names\
        the netlist that its figures come from."

    set supplies [dict map {corner condition} [dict get $data conditions] {dict get $condition vdd}]
    set temperatures [dict map {corner condition} [dict get $data conditions] {dict get $condition temp}]
    lassign [spread $supplies] - vddLow - vddHigh
    lassign [spread $temperatures] - tempLow - tempHigh

    # Pins
    emit "## Pins"
    emit
    set rfin [valuesOf $data function {figure rfin_dc}]
    set rfout [valuesOf $data function {figure rfout_dc}]
    if {$rfin ne ""} {
        lassign [spread $rfin] - low - high
        set rfinText "RF input at the pad node, at [fixed $low 2] to [fixed $high 2] V DC over the corners, AC coupled off chip"
        lassign [spread $rfout] - low - high
        set rfoutText "RF output to the mixer input on the same die, at [fixed $low 2] to [fixed $high 2] V DC"
    } else {
        set rfinText "RF input at the pad node, AC coupled off chip (DC level not in this run)"
        set rfoutText "RF output to the mixer input on the same die (DC level not in this run)"
    }
    table {Pin Direction Description} [list \
        [list `vdd` supply "supply, [fixed $vddLow 2] to [fixed $vddHigh 2] V"] \
        [list `vss` ground "ground and substrate"] \
        [list `en` input "CMOS level, high enables the LNA, low powers every block down"] \
        [list `low_gain` input "CMOS level, $pinText, low the high range. Tied low, the IP\
            is the high-range amplifier"] \
        [list `rfin` input $rfinText] \
        [list `rfout` output $rfoutText]]
    paragraph "`lna_core` also has the bias ports `vbn3`, `vbn4`, `vcg` and `vcasc`,\
        which `lna` joins to `lna_bias`."

    # Operating conditions
    emit "## Operating conditions"
    emit
    table {Parameter Min Typ Max Unit} [list \
        [list "Supply" [fixed $vddLow 2] [fixed [dict get $supplies tt] 2] [fixed $vddHigh 2] V] \
        [list "Temperature" [fixed $tempLow 0] [fixed [dict get $temperatures tt] 0] [fixed $tempHigh 0] C] \
        [list "Band" 0.3 "" 1.0 GHz] \
        [list "Source impedance" "" 50 "" ohm] \
        [list "DC block at rfin" "" 47 100 pF] \
        [list "Mixer load" "" "400 fF in parallel with 2 kohm" "" ""]]
    paragraph "Every figure is taken at the five corners below, through the bench\
        fixture: a 50 ohm source, a 47 pF DC block, a 1 nH bond wire and 150 fF\
        of pad capacitance to `rfin`, and the mixer load behind 50 pF on\
        `rfout`. The source resistor sits at the circuit temperature, and the\
        noise figure is referred to a source at 290 K."
    set rows {}
    foreach corner $corners {
        set condition [dict get $data conditions $corner]
        set passives [dict get $condition res]
        if {$passives ne [dict get $condition cap]} {
            set passives "resistors [dict get $condition res], capacitors [dict get $condition cap]"
        }
        lappend rows [list $corner [dict get $condition process] \
            "[fixed [dict get $condition vdd] 2] V" "[fixed [dict get $condition temp] 0] C" $passives]
    }
    table {Corner Process Supply Temperature "Resistors and capacitors"} $rows

    # Characteristics
    emit "## Characteristics"
    emit
    paragraph "Min and max are taken over the five corners and typ is tt, unless a\
        row names fewer places. For the mismatch rows, min and max are over their\
        samples and typ is the mean of them all. Every figure comes from the bench named in\
        its row in the run above, except the compression points, which come from\
        the linearity records of `make model` on ca351bb at tt (`doc/records/linearity.md`\
        and `doc/records/linearity_low.md`). A limit is the specification's or\
        the project's own."
    paragraph "The range column names the gain range of a row. A row of both ranges\
        gives the worse of the two, or the difference for the step. Where one\
        row of the specification judges the worse range (S11, IIP3, wake-up,\
        disabled current and the model), the rows of each range carry its limit.\
        The limits on gain, noise figure, power and the transient function are\
        stated for the high range."
    table {Characteristic Range Limit Min Typ Max Unit Netlist Bench} [characteristicRows $data]
    stabilityText $data

    set rows {}
    dict for {name row} [dict get $data rows] {
        if {![string match *stretch* [dict get $row status]]} {
            continue
        }
        set result [expr {[string match missed* [dict get $row status]] ? "missed" : "met"}]
        set value [dict get $data values $name]
        set place [lindex [dict keys $value] 0]
        lappend rows [list $name [dict get $row limit] \
            [fixed [dict get $value $place value] 2] [dict get $row unit] $place $result]
    }
    if {[llength $rows] > 0} {
        paragraph "The stretch goals gate nothing and are given for reference."
        table {Goal Limit Value Unit Corner Result} $rows
    }

    emit "### Gain and match"
    emit
    figureText $data gain_s11 "Gain and S11 against frequency" \
        "Gain into the mixer node and S11 at the source from 0.1 to 3 GHz in the\
        high range at every corner, with tt and the worst corner of each marked\
        and the band shaded. Plotted by `make datasheet` with gnuplot from\
        `ac_wide.dat` of each `ac` run."
    figureText $data gain_s11_low "Gain and S11 against frequency, low range" \
        "The same in the low range, with the corners of the least gain and of\
        the greatest S11 in the band marked. Plotted by `make datasheet` with\
        gnuplot from `ac_wide_low.dat` of each `ac` run."

    emit "### Noise figure"
    emit
    figureText $data noise_figure "Noise figure against frequency" \
        "Noise figure over the band in the high range at every corner, with tt\
        and the worst corner at 600 MHz marked. Plotted by `make datasheet` with\
        gnuplot from `noise_nf.dat` of each `noise` run."
    figureText $data noise_figure_low "Noise figure against frequency, low range" \
        "The same in the low range, against the project's limit of 10 dB. The\
        load's noise counts for more behind the lower gain, and the channel noise\
        of each cascode reaches the load through the 1/gm of the other, about 2.4\
        times the noise of RL itself (`doc/design_review.rst`). Plotted by `make\
        datasheet` with gnuplot from `noise_nf_low.dat` of each `noise` run."

    emit "### Linearity"
    emit
    if {[dict exists $data linearity]} {
        set points [dict get $data linearity]
        set sources [lsort -unique [lmap point $points {dict get $point source}]]
        set pins [dict create]
        foreach point $points {
            dict set pins [llength [dict get $pins]] [dict get $point pin_dbm]
        }
        lassign [spread $pins] - low - high
        set linearityText "The plot adds the [llength $points] points of the linearity record\
            ([join $sources { and }], [fixed $low 1] to [fixed $high 1] dBm)."
    } else {
        set linearityText "The linearity record is not in the project yet, so the plot shows\
            the two levels of the `iip3` bench alone."
    }
    figureText $data linearity "Fundamental and IM3 against input power" \
        "Fundamental and third-order products in the high range at tt against\
        the available power of one tone, from the two levels of the `iip3` bench\
        (-45 and -40 dBm),\
        with the 1:1 and 3:1 lines through them. Output levels are the input\
        level plus the gain from the matched input, so the lines meet at the\
        input intercept. $linearityText Plotted by `make datasheet` with gnuplot\
        from `post.log` of the `iip3` run at tt."
    if {[dict exists $data results high] && [dict exists $data results low]} {
        set high [dict get $data results high]
        set low [dict get $data results low]
        paragraph "The low range keeps the input stages of the high range, and its own\
            record (`doc/records/linearity_low.md`, transistors alone) gives its\
            compression point at [fixed [dict get $low p1db_dbm] 2] dBm against\
            [fixed [dict get $high p1db_dbm] 2] dBm in the high range, and its IIP3\
            in the 3:1 region at [fixed [dict get $low iip3_dbm] 2] to\
            [fixed [dict get $low iip3_best_dbm] 2] dBm against\
            [fixed [dict get $high iip3_dbm] 2] to [fixed [dict get $high iip3_best_dbm] 2]\
            dBm, both at tt. The model is compared over the sweep in the high range\
            only."
    } else {
        paragraph "The linearity results of `make model` are not in the records, so the\
            compression points are not given."
    }

    emit "### Wake-up"
    emit
    figureText $data wake "Wake-up waveform" \
        "`rfout` after its slowest enable edge with the 47 pF DC block in the high\
        range, at tt and ss_cold. The grey bands are the 1 dB window around the final\
        amplitude, and the red line is where the settling time is read. Plotted\
        by `make datasheet` with gnuplot from `wake47.dat` and `post.log` of the\
        `wake` runs."

    emit "### Bias start-up"
    emit
    figureText $data startup "Bias start-up under both supply ramps" \
        "Reference of the beta multiplier as a share of its operating-point\
        value, after a 100 us and a 1 ns supply ramp at every corner, with the\
        tt supply for scale. Plotted by `make datasheet` with gnuplot from\
        `startup_slow.dat`, `startup_fast.dat` and `run.log` of each `startup`\
        run."

    # Supply current and power
    emit "## Supply current and power"
    emit
    if {[dict exists $data benches wake]} {
        paragraph "Taken by `wake` in each range once the last enable has settled,\
            with the input tone applied, on the [netlistOf $data wake]. The\
            current is the power over the corner supply, and the power row of the\
            specification is the high range's."
        set rows {}
        foreach corner $corners {
            set vdd [dict get $data conditions $corner vdd]
            set row [list $corner "[fixed $vdd 2] V"]
            foreach name {p_mw p_low_mw} {
                set power [figure [dict get $data benches wake $corner run] $name "wake run.log at $corner"]
                lappend row "[fixed [expr {$power / $vdd}] 2] mA" "[fixed $power 2] mW"
            }
            lappend rows $row
        }
        table {Corner Supply "Current, high range" "Power, high range" \
            "Current, low range" "Power, low range"} $rows
    } else {
        paragraph [absentText "The `wake` bench"]
    }
    paragraph "The constant-gm bias holds gm R constant, so the current follows the\
        resistor corners and the temperature more than the process."

    # Changing range
    emit "## Changing range"
    emit
    if {[dict exists $data benches range]} {
        lassign [spread [valuesOf $data range {post range_settle_ns}]] - - slowPlace slowest
        lassign [spread [valuesOf $data range {post dc_step_mv}]] - smallest largePlace largest
        set limit [limitOf $data range_settle]
        set limitText [expr {$limit eq "" ? "" : " The project's limit is $limit ns."}]
        set rises [dict values [valuesOf $data range {post dc_step_rise_mv}]]
        set falls [dict values [valuesOf $data range {post dc_step_fall_mv}]]
        set signText ""
        if {[tcl::mathfunc::min {*}$rises] > 0 && [tcl::mathfunc::max {*}$falls] < 0} {
            set signText ", upward into the low range and downward out of it"
        }
        paragraph "`low_gain` may change while `en` is high. The `range` bench toggles it\
            to the low range and back at every corner with a -30 dBm tone at 600 MHz\
            applied, and reads the gain of the tone into the mixer node over\
            windows of two periods. The tone is within 1 dB of its final gain\
            [fixed $slowest 1] ns after either edge at the slowest corner\
            ($slowPlace).$limitText"
        paragraph "The DC level of `rfout` moves with the range, because the current in\
            RL changes, and the step passes the mixer's 50 pF coupling capacitor.\
            At the mixer node it is [fixed [expr {$smallest / 1000.0}] 2] to\
            [fixed [expr {$largest / 1000.0}] 2] V over the corners (largest at\
            $largePlace)$signText. It\
            decays with a time constant of about 105 ns (50 pF into the 2 kohm of\
            the mixer input and RL), so it is down to 1% after about 0.5 us.\
            Change range in a receive gap, or give the mixer a coupling time\
            constant that suits this step, to avoid a mixer input that is pushed\
            off its bias while it receives."
        set rows {}
        foreach corner $corners {
            set post [dict get $data benches range $corner post]
            set where "range post.log at $corner"
            set row [list $corner]
            foreach name {gain_high_db gain_low_db} {
                lappend row "[fixed [figure $post $name $where] 2] dB"
            }
            foreach name {range_settle_rise_ns range_settle_fall_ns} {
                lappend row "[fixed [figure $post $name $where] 1] ns"
            }
            foreach name {dc_step_rise_mv dc_step_fall_mv} {
                lappend row "[fixed [figure $post $name $where] 0] mV"
            }
            lappend rows $row
        }
        table {Corner "Gain, high range" "Gain, low range" "Settling into low" \
            "Settling into high" "DC step into low" "DC step into high"} $rows
    } else {
        paragraph [absentText "The `range` bench"]
    }
    figureText $data range "Mixer node as the range changes" \
        "The mixer node at tt as `low_gain` rises to select the low range and\
        falls again, with `low_gain` above it. Plotted by `make datasheet` with\
        gnuplot from `range.dat` of the `range` run at tt."

    # Cancelling ratio
    emit "## Cancelling ratio"
    emit
    if {[dict exists $data ratios]} {
        set points [dict get $data ratios]
        set typical [lindex $points 0]
        set shares [dict create]
        foreach point $points {
            dict set shares [dict get $point corner] [dict get $point m1_share_pct]
        }
        lassign [spread $shares] - - highPlace high
        paragraph "The design ratio R1/(Rs || R_B) comes from the DC drops across R1\
            and R_B. The set ratio is what the circuit makes of gm4/gm3, gm4\
            |v(g4)/v(rfin)| over gm3 |v(g3)/v(n1)|, and the null is v(n1)/v(rfin)\
            for a test current across M1, the ratio at which the noise of M1\
            cancels. At tt the design ratio is [fixed [dict get $typical ratio_design] 2],\
            the set ratio [fixed [dict get $typical ratio_effective] 2] and the null\
            [fixed [dict get $typical ratio_null] 2], and M1 makes\
            [fixed [dict get $typical m1_share_pct] 2]% of the output noise at\
            600 MHz. Over the corners its share stays at or under [fixed $high 2]%\
            ($highPlace)."
        paragraph "These figures come from `signoff sim signoff/lna.toml ratios\
            --schematic --samples 0 -j 2`, which `make datasheet` runs and keeps in\
            `doc/records/ratios.csv`. The bench reads device probes, which the\
            extracted core renumbers, so it runs on the schematic."
        set rows {}
        foreach point $points {
            lappend rows [list [dict get $point corner] [fixed [dict get $point ratio_design] 2] \
                [fixed [dict get $point ratio_effective] 2] [fixed [dict get $point ratio_null] 2] \
                "[fixed [dict get $point null_phase_deg] 2] deg" \
                "[fixed [dict get $point m1_share_pct] 2]%" "[fixed [dict get $point m4_share_pct] 1]%" \
                [dict get $point netlist]]
        }
        table {Corner "Design ratio" "Set ratio" Null "Null phase" "M1 share" "M4 share" Netlist} $rows
    } else {
        paragraph [absentText "The ratios record"]
    }

    # Model
    emit "## Behavioural model"
    emit
    if {[dict exists $data model]} {
        paragraph "The real-number model takes its parameters from block simulations\
            at each corner, in the `model` bench of the run. Its gain at 600 MHz is\
            compared with the transistors' at the same corner, in each range. Its\
            cubic compresses earlier than the transistors\
            (`doc/records/model_linearity.md`), so the model is not meant for\
            levels above about -25 dBm per tone. The parameters below are the high\
            range's and those that both ranges share."
        set rows {}
        foreach corner $corners {
            set figures [dict get $data model $corner]
            lappend rows [list $corner \
                [fixed [dict get $figures gain_db] 2] \
                [fixed [expr {[dict get $figures f_low_hz] / 1e6}] 1] \
                [fixed [expr {[dict get $figures f_high_hz] / 1e9}] 2] \
                [fixed [dict get $figures iip3_dbm] 2] \
                [fixed [dict get $figures iip3_v] 3] \
                [fixed [dict get $figures noise_nv_rthz] 2] \
                [fixed [dict get $figures delay_ns] 1] \
                [fixed [dict get $figures tau_ns] 1] \
                [fixed [dict get $figures idd_on_ma] 2] \
                [fixed [dict get $figures idd_off_ua] 2]]
        }
        table {Corner "Gain (dB)" "Low corner (MHz)" "High corner (GHz)" "IIP3 (dBm)" \
            "IIP3 (V)" "Noise (nV/rtHz)" "Delay (ns)" "Tau (ns)" "On (mA)" "Off (uA)"} $rows
        paragraph "In the low range the model has a gain, an upper corner, a cubic term\
            and a noise of its own, and keeps the lower corner of the high range. A\
            range change moves its gain after a delay, a share of the way (the jump)\
            at once and the rest with a time constant."
        set rows {}
        foreach corner $corners {
            set figures [dict get $data model $corner]
            lappend rows [list $corner \
                [fixed [dict get $figures gain_low_db] 2] \
                [fixed [expr {[dict get $figures f_high_low_hz] / 1e9}] 2] \
                [fixed [dict get $figures iip3_low_dbm] 2] \
                [fixed [dict get $figures iip3_low_v] 3] \
                [fixed [dict get $figures noise_low_nv_rthz] 2] \
                [fixed [dict get $figures range_delay_ns] 1] \
                [fixed [dict get $figures range_jump] 3] \
                [fixed [dict get $figures range_tau_ns] 1]]
        }
        table {Corner "Gain (dB)" "High corner (GHz)" "IIP3 (dBm)" "IIP3 (V)" \
            "Noise (nV/rtHz)" "Range delay (ns)" "Range jump" "Range tau (ns)"} $rows
        set rows {}
        foreach corner $corners {
            set figures [dict get $data model $corner]
            set row [list $corner]
            foreach suffix {"" _low} range {high low} {
                lappend row "[fixed [dict get $figures model_gain${suffix}_db] 2] dB" \
                    "[fixed [dict get $figures tran_gain${suffix}_db] 2] dB" \
                    "[fixed [dict get $figures gain_error_${range}_db] 2] dB"
            }
            lappend rows $row
        }
        set limit [limitOf $data model_gain]
        if {$limit ne ""} {
            paragraph "The error must be $limit dB at every corner, in each range."
        }
        table {Corner "Model gain, high" "Transistor gain, high" "Error, high" \
            "Model gain, low" "Transistor gain, low" "Error, low"} $rows
    } else {
        paragraph [absentText "The `model` bench"]
    }

    # Integration
    emit "## Integration"
    emit
    if {$rfin ne ""} {
        lassign [spread $rfin] - low - high
        set dc "sits at [fixed $low 2] to [fixed $high 2] V over the corners and"
    } else {
        set dc ""
    }
    paragraph "`rfin` $dc must be AC coupled off chip with at most 100 pF. Wake-up\
        is specified and measured with 47 and 100 pF, and a larger capacitor\
        charges too slowly for the precharge pulse."
    paragraph "`lna_core` holds its own 300 pF supply decap, damped by 1 ohm, and\
        every figure here was taken with it alone between the rails. A copy of\
        the core without the decap fell to mu 0.97 at 1 nH a rail on the\
        schematic. Keep the bond wire of each rail at or under 2 nH. With 0.5 to\
        2 nH a rail, the extracted core kept\
        gain at 15.74 dB or more, S11 at -8.71 dB or less and NF at 4.12 dB or\
        less over the corners, and mu stayed at least 1.0022 up to 3 nH a rail.\
        These figures come from hand runs of `signoff sim signoff/lna.toml rails\
        --at lrail=0.5n,1n,2n` and `stab --at lrail=0.5n,2n,3n`, not from the run\
        above."
    paragraph "`rfout` must drive a load on the same die and ground, as the mixer\
        is. With the output return through the vss bond wire instead, mu fell to\
        0.999 at 0.3 nH a rail on the schematic."
    paragraph "`en` is a CMOS input. The core and the bias block follow it through a\
        latch that keeps them off for at least 8.5 ns (ff_hot) to 17.3 ns (ss_cold)\
        once `en` has fallen, so a short low pulse restarts the LNA from a whole\
        off time, and a pulse of about 1 ns or less may leave it on. These times\
        come from hand runs of `signoff sim signoff/lna.toml reenable` with both\
        blocks extracted, not from the run above. The wake-up row covers\
        re-enables after 1.0, 1.5, 2.0, 2.5, 3.0, 20 and 100 ns off, with `en`\
        from a 1 ns ramp through 100 ohm and from a kit buffer\
        (sky130_fd_sc_hd__buf_2 on the chip's rails)."
    paragraph "`low_gain` is a CMOS input as well. Tied low, the IP is the\
        high-range amplifier. Changing it while the LNA receives is covered under\
        Changing range above."

    # Layout
    emit "## Layout"
    emit
    if {[dict exists $data area]} {
        set area [expr {round([dict get $data area] / 100.0) * 100}]
        paragraph "`lna_core` is [grouped $area] um2 (`lna_core.area_um2` of `signoff\
            run signoff/lna_core.toml`, which ended SIGNOFF [dict get $data coreVerdict]).\
            The picture is drawn by `make layout` from the GDS of the core. The\
            bias block is drawn too and signed off alone by `signoff run\
            signoff/lna_bias.toml`, and `doc/layout.rst` describes both."
    } else {
        paragraph [absentText "The run of `signoff/lna_core.toml`, and so the area,"]
    }
    emit {![Layout of lna_core](lna_core.png)}
    emit

    # Open items
    emit "## Open items"
    emit
    set rows {}
    foreach item [dict get $data pending] {
        lassign $item key reason
        set value "no figure"
        if {[regexp {^[^:]+:spec:(\w+)$} $key -> row]} {
            set value "not measured"
            if {[dict exists $data rows $row]} {
                set entry [dict get $data rows $row]
                set value [string trim "[dict get $entry worst] [dict get $entry unit] at [dict get $entry where]"]
            }
        }
        lappend rows [list "`$key`" $reason $value]
    }
    if {[llength $rows] > 0} {
        paragraph "Every row of `signoff/pending`, with its figure in this run."
        table {Item "What is open" Figure} $rows
    } else {
        paragraph "Nothing is pending."
    }

    set text [join $lines \n]
    return "[string trimright $text]\n"
}

# Plots

proc datasheet::writeText {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A tEXt chunk after the header of a PNG says where it comes from
proc datasheet::stamp {path text} {
    set channel [open $path rb]
    set image [read $channel]
    close $channel
    if {[string range $image 0 7] ne "\x89PNG\r\n\x1a\n" || [string range $image 12 15] ne "IHDR"} {
        fail "$path is not a PNG"
    }
    set body "Comment\0$text"
    set chunk [binary format I [string length $body]]tEXt$body[binary format I [zlib crc32 tEXt$body]]
    set channel [open $path wb]
    puts -nonewline $channel [string range $image 0 32]$chunk[string range $image 33 end]
    close $channel
}

proc datasheet::gnuplot {work name script out} {
    if {[auto_execok gnuplot] eq ""} {
        fail "gnuplot not found (apt-get install -y gnuplot-nox)"
    }
    set png [file join $out $name.png]
    set path [file join $work $name.gp]
    writeText $path [string map [list @PNG@ $png] $script]
    if {[catch {exec gnuplot $path 2>@1} message]} {
        fail "gnuplot $name: $message"
    }
    if {![file isfile $png] || [file size $png] == 0} {
        fail "gnuplot wrote no $png"
    }
    stamp $png "Generated by make datasheet (doc/datasheet.tcl, gnuplot) from the last signoff run of signoff/lna.toml"
}

variable datasheet::preamble {
set terminal png size 640,400 notruecolor noenhanced font "DejaVuSans,9"
set output "@PNG@"
set grid lc rgb "#d0d0d0"
set key top right box opaque
}

# Line style of a corner: tt black, the marked worst corner red, others grey
proc datasheet::cornerStyle {corner worst} {
    if {$corner eq "tt"} {
        return {lc rgb "#000000" lw 2}
    }
    if {$corner eq $worst} {
        return {lc rgb "#c00000" lw 2}
    }
    return {lc rgb "#a0a0a0" lw 1}
}

proc datasheet::cornerTitle {corner worst what} {
    variable corners
    if {$corner eq "tt" && $worst eq "tt"} {
        return "title \"tt, $what\""
    }
    if {$corner eq "tt"} {
        return "title \"tt\""
    }
    if {$corner eq $worst} {
        return "title \"$corner, $what\""
    }
    # The last of the others carries the title, so that the inverted key
    # lists tt, the worst corner and then the others
    foreach other [lreverse $corners] {
        if {$other ne "tt" && $other ne $worst} {
            break
        }
    }
    if {$corner eq $other} {
        return "title \"other corners\""
    }
    return notitle
}

proc datasheet::quoted {path} {
    return "\"[string map {\\ \\\\ \" \\\"} $path]\""
}

# Gain and S11 of one range. The gain limit line is drawn where a limit is
# given.
proc datasheet::plotGain {data run work out name file gainSource matchSource gainLimit} {
    variable corners
    variable preamble
    set spec [file join $run spec ac]
    set script $preamble
    append script {
set multiplot layout 2,1
set key invert
set logscale x
set xrange [0.1:3]
set xtics (0.1, 0.2, 0.3, 0.5, 1, 2, 3)
set object 1 rect from 0.3, graph 0 to 1.0, graph 1 fc rgb "#eeeeee" fs solid noborder behind
set lmargin 9
set ylabel "Gain (dB)"
}
    if {$gainLimit ne ""} {
        append script "set arrow 1 from graph 0, first $gainLimit to graph 1, first $gainLimit nohead dt 2 lc rgb \"#000000\"\n"
    }
    set worstGain [lindex [spread [valuesOf $data ac $gainSource]] 0]
    set worstMatch [lindex [spread [valuesOf $data ac $matchSource]] 2]
    set curves {}
    foreach corner [lreverse $corners] {
        lappend curves "[quoted [file join $spec $corner $file]] using (\$1/1e9):2 with lines\
            [cornerStyle $corner $worstGain] [cornerTitle $corner $worstGain {least gain}]"
    }
    append script "plot [join $curves {, }]\n"
    append script {
set ylabel "S11 (dB)"
set xlabel "Frequency (GHz)"
set arrow 1 from graph 0, first -8 to graph 1, first -8 nohead dt 2 lc rgb "#000000"
}
    set curves {}
    foreach corner [lreverse $corners] {
        lappend curves "[quoted [file join $spec $corner $file]] using (\$1/1e9):4 with lines\
            [cornerStyle $corner $worstMatch] [cornerTitle $corner $worstMatch {worst S11}]"
    }
    append script "plot [join $curves {, }]\nunset multiplot\n"
    gnuplot $work $name $script $out
}

# Noise figure of one range over the band, with its limit and, for the high
# range, the stretch goal
proc datasheet::plotNoise {data run work out name file worstSource limit stretch} {
    variable corners
    variable preamble
    set spec [file join $run spec noise]
    set worst [lindex [spread [valuesOf $data noise $worstSource]] 2]
    set script $preamble
    append script "
set xrange \[0.3:1.0\]
set xlabel \"Frequency (GHz)\"
set ylabel \"Noise figure (dB)\"
set key bottom right invert
set arrow 1 from graph 0, first $limit to graph 1, first $limit nohead dt 2 lc rgb \"#000000\"
set label 1 \"limit\" at graph 0.02, first $limit offset 0, 0.6
"
    if {$stretch ne ""} {
        append script "set arrow 2 from graph 0, first $stretch to graph 1, first $stretch nohead dt 3 lc rgb \"#000000\"
set label 2 \"stretch at tt\" at graph 0.02, first $stretch offset 0, 0.6
"
    }
    set curves {}
    foreach corner [lreverse $corners] {
        lappend curves "[quoted [file join $spec $corner $file]] using (\$1/1e9):2 with linespoints pt 7 ps 0.5\
            [cornerStyle $corner $worst] [cornerTitle $corner $worst {worst at 600 MHz}]"
    }
    append script "plot [join $curves {, }]\n"
    gnuplot $work $name $script $out
}

# low_gain and the mixer node at tt, from 100 ns before the first edge of
# low_gain
proc datasheet::plotRange {data run work out} {
    variable preamble
    set path [file join $run spec range tt range.dat]
    lassign [wave::read $path 3] times control input output
    set low [tcl::mathfunc::min {*}$control]
    set high [tcl::mathfunc::max {*}$control]
    set edges [wave::edges $times $control [expr {0.5 * ($low + $high)}]]
    if {[llength $edges] == 0} {
        fail "range.dat at tt has no edge of low_gain"
    }
    set start [expr {[lindex $edges 0 0] - 100e-9}]
    set rows {}
    foreach time $times level $control value $output {
        if {$time >= $start} {
            lappend rows [format "%.3f %.4g %.6g" [expr {$time * 1e9}] $level $value]
        }
    }
    writeText [file join $work range_tt.dat] "[join $rows \n]\n"
    set data [quoted [file join $work range_tt.dat]]
    set script $preamble
    append script [format {
set multiplot
set key off
set lmargin 9
set xrange [%.1f:%.1f]
set origin 0, 0.72
set size 1, 0.28
set ylabel "low_gain (V)"
set format x ""
set yrange [-0.3:2.3]
set ytics 1
plot %s using 1:2 with lines lc rgb "#000000" lw 2
set origin 0, 0
set size 1, 0.74
set format x "%%g"
set autoscale y
set ytics auto
set xlabel "Time (ns)"
set ylabel "Mixer node (V)"
plot %s using 1:3 with lines lc rgb "#000000"
unset multiplot
} [expr {$start * 1e9}] [expr {[lindex $times end] * 1e9}] $data $data]
    gnuplot $work range $script $out
}

proc datasheet::plotLinearity {data run work out} {
    variable preamble
    set post [dict get $data benches iip3 tt post]
    set where "iip3 post.log at tt"
    set rows {}
    set fundOffsets {}
    set im3Offsets {}
    foreach level {weak strong} {
        set pin [figure $post high_${level}_pin_dbm $where]
        set gain [figure $post high_${level}_gain_tone_db $where]
        set intercept [expr {min([figure $post high_${level}_iip3_low_dbm $where],
            [figure $post high_${level}_iip3_high_dbm $where])}]
        set fund [expr {$pin + $gain}]
        set im3 [expr {$fund - 2.0 * ($intercept - $pin)}]
        lappend rows [format "%.4f %.4f %.4f" $pin $fund $im3]
        lappend fundOffsets [expr {$fund - $pin}]
        lappend im3Offsets [expr {$im3 - 3.0 * $pin}]
    }
    writeText [file join $work linearity_iip3.dat] "[join $rows \n]\n"
    set fundOffset [expr {([lindex $fundOffsets 0] + [lindex $fundOffsets 1]) / 2.0}]
    set im3Offset [expr {([lindex $im3Offsets 0] + [lindex $im3Offsets 1]) / 2.0}]
    set intercept [figure $post iip3_high_dbm $where]

    set low -50.0
    set high [expr {max(0.0, $intercept + 5.0)}]
    set records {}
    if {[dict exists $data linearity]} {
        foreach source {transistors model} {
            set rows {}
            foreach point [dict get $data linearity] {
                if {[dict get $point source] eq $source} {
                    # The record gives power into the mixer input. The plot's
                    # scale is input power plus voltage gain, as for the bench
                    # points, so both levels move by the same offset.
                    set fund [expr {[dict get $point pin_dbm] + [dict get $point gain_db]}]
                    set im3 [expr {[dict get $point im3_dbm] + $fund - [dict get $point fund_dbm]}]
                    lappend rows [format "%.4f %.4f %.4f" [dict get $point pin_dbm] $fund $im3]
                    set low [expr {min($low, floor([dict get $point pin_dbm] / 5.0) * 5.0)}]
                    set high [expr {max($high, ceil([dict get $point pin_dbm] / 5.0) * 5.0)}]
                }
            }
            if {[llength $rows] > 0} {
                writeText [file join $work linearity_$source.dat] "[join $rows \n]\n"
                lappend records $source
            }
        }
    }

    set script $preamble
    append script "
set xrange \[$low:$high\]
set xlabel \"Input power of one tone (dBm)\"
set ylabel \"Output level (dBm)\"
set key top left
set samples 200
fund(x) = x + $fundOffset
im3(x) = 3.0 * x + $im3Offset
set arrow 1 from $intercept, graph 0 to $intercept, graph 1 nohead dt 3 lc rgb \"#000000\"
set label 1 sprintf(\"IIP3 %.2f dBm\", $intercept) at $intercept, graph 0.08 right offset -0.5, 0
"
    set curves [list \
        "fund(x) with lines lc rgb \"#000000\" dt 2 title \"1:1\"" \
        "im3(x) with lines lc rgb \"#c00000\" dt 2 title \"3:1\"" \
        "[quoted [file join $work linearity_iip3.dat]] using 1:2 with points pt 7 ps 1.2 lc rgb \"#000000\" title \"fundamental, iip3 bench\"" \
        "[quoted [file join $work linearity_iip3.dat]] using 1:3 with points pt 9 ps 1.2 lc rgb \"#c00000\" title \"IM3, iip3 bench\""]
    foreach source $records {
        set shape [expr {$source eq "model" ? 2 : 6}]
        set colour [expr {$source eq "model" ? "#0050a0" : "#404040"}]
        set path [quoted [file join $work linearity_$source.dat]]
        lappend curves "$path using 1:2 with points pt $shape lc rgb \"$colour\" title \"fundamental, $source\"" \
            "$path using 1:3 with points pt $shape lc rgb \"$colour\" title \"IM3, $source\""
    }
    append script "plot [join $curves {, }]\n"
    gnuplot $work linearity $script $out
}

# The slowest 47 pF edge of one corner, as {number nanoseconds}
proc datasheet::slowestEdge {post where} {
    set number 1
    set slowest -1.0
    for {set edge 1} {[dict exists $post settle_wake47_edge${edge}_ns]} {incr edge} {
        set seconds [dict get $post settle_wake47_edge${edge}_ns]
        if {$seconds > $slowest} {
            set slowest $seconds
            set number $edge
        }
    }
    if {$slowest < 0} {
        fail "$where has no settle_wake47_edge1_ns"
    }
    list $number $slowest
}

proc datasheet::plotWake {data run work out} {
    variable preamble
    set script $preamble
    append script {
set multiplot layout 2,1
set lmargin 9
set tmargin 1.5
set ylabel "rfout (V)"
set key off
}
    set panels {tt ss_cold}
    foreach corner $panels {
        set where "wake at $corner"
        set post [dict get $data benches wake $corner post]
        lassign [slowestEdge $post $where] number settle
        set settle [expr {$settle * 1e-9}]
        set final [expr {[figure $post final_wake47_mv $where] * 1e-3}]
        lassign [wave::read [file join $run spec wake $corner wake47.dat] 2] times enable output

        # Edges of en at half its high level
        set level [expr {0.5 * [tcl::mathfunc::max {*}$enable]}]
        set rising {}
        set falling {}
        foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
                x0 [lrange $enable 0 end-1] x1 [lrange $enable 1 end] {
            if {$x0 < $level && $x1 >= $level} {
                lappend rising [expr {$t0 + ($level - $x0) * ($t1 - $t0) / ($x1 - $x0)}]
            } elseif {$x0 >= $level && $x1 < $level} {
                lappend falling [expr {$t0 + ($level - $x0) * ($t1 - $t0) / ($x1 - $x0)}]
            }
        }
        if {[llength $rising] < $number} {
            fail "wake47.dat at $corner has [llength $rising] enable edges, post.log names edge $number"
        }
        set edge [lindex $rising $number-1]
        set stop [lindex $times end]
        foreach fall $falling {
            if {$fall > $edge} {
                set stop $fall
                break
            }
        }

        # Output level at the end of this on time
        lassign [wave::slice $times $output [expr {$stop - 10e-9}] $stop] endTimes endValues
        set centre [wave::mean $endTimes $endValues]

        set start [expr {$edge - 20e-9}]
        set rows {}
        foreach time $times value $output {
            if {$time >= $start && $time <= $stop} {
                lappend rows [format "%.4f %.6g" [expr {($time - $edge) * 1e9}] $value]
            }
        }
        writeText [file join $work wake_$corner.dat] "[join $rows \n]\n"

        set inner [expr {$final * pow(10.0, -1.0 / 20.0)}]
        set outer [expr {$final * pow(10.0, 1.0 / 20.0)}]
        set span [expr {($stop - $edge) * 1e9}]
        set low [expr {$centre - 1.6 * $final}]
        set high [expr {$centre + 1.6 * $final}]
        append script [format {
set xrange [-20:%.1f]
set yrange [%.4f:%.4f]
set object 1 rect from graph 0, first %.5f to graph 1, first %.5f fc rgb "#d8d8d8" fs solid noborder behind
set object 2 rect from graph 0, first %.5f to graph 1, first %.5f fc rgb "#d8d8d8" fs solid noborder behind
set arrow 1 from %.3f, graph 0 to %.3f, graph 1 nohead lc rgb "#c00000" lw 2
set title "%s, edge %d, within 1 dB from %.1f ns after en rises" offset 0, -0.6
} $span $low $high [expr {$centre + $inner}] [expr {$centre + $outer}] \
            [expr {$centre - $outer}] [expr {$centre - $inner}] \
            [expr {$settle * 1e9}] [expr {$settle * 1e9}] $corner $number [expr {$settle * 1e9}]]
        if {$corner eq [lindex $panels end]} {
            append script "set xlabel \"Time from en rising (ns)\"\n"
        }
        append script "plot [quoted [file join $work wake_$corner.dat]] using 1:2 with lines lc rgb \"#000000\"\n"
    }
    append script "unset multiplot\n"
    gnuplot $work wake $script $out
}

proc datasheet::plotStartup {data run work out} {
    variable corners
    variable preamble
    set colours {tt #000000 ss_cold #0050a0 ss_hot #c00000 ff_hot_low #208020 ff_hot #d08000}
    set script $preamble
    append script {
set multiplot layout 1,2
set yrange [0:*]
set ylabel "Share of the operating point (%)"
set key top left
}
    # The fast ramp is shown on a log axis, so that the ramp, the overshoot
    # and the settling all show
    foreach ramp {slow fast} scale {1e6 1e9} unit {us ns} range {{0:120} {0.1:2000}} {
        append script "set xrange \[$range\]\nset xlabel \"Time ($unit), $ramp ramp\"\n"
        if {$ramp eq "fast"} {
            append script "set logscale x\nset format x \"%g\"\n"
        }
        set curves {}
        foreach corner $corners {
            set figures [dict get $data benches startup $corner run]
            set where "startup run.log at $corner"
            set reference [expr {[figure $figures vref_slow $where] * 100.0 / [figure $figures slow_pct $where]}]
            if {!($reference > 0)} {
                fail "$where gives no operating-point reference"
            }
            set path [quoted [file join $run spec startup $corner startup_$ramp.dat]]
            lappend curves "$path using (\$1*$scale):(100*\$4/$reference) with lines lw 2\
                lc rgb \"[dict get $colours $corner]\" title \"$corner\""
        }
        set vdd [dict get $data conditions tt vdd]
        set path [quoted [file join $run spec startup tt startup_$ramp.dat]]
        lappend curves "$path using (\$1*$scale):(100*\$2/$vdd) with lines dt 2 lc rgb \"#808080\" title \"vdd at tt\""
        append script "plot [join $curves {, }]\n"
        if {$ramp eq "slow"} {
            append script "unset ylabel\nset key off\n"
        }
    }
    append script "unset multiplot\n"
    gnuplot $work startup $script $out
}

proc datasheet::plot {data run work out} {
    variable plots
    foreach {name bench files which} $plots {
        set png [file join $out $name.png]
        if {[dict exists $data plotAbsent $name]} {
            file delete $png
            continue
        }
        switch $name {
            gain_s11 {
                plotGain $data $run $work $out gain_s11 ac_wide.dat {row gain} \
                    {figure s11_high_max_db} 12
            }
            gain_s11_low {
                plotGain $data $run $work $out gain_s11_low ac_wide_low.dat \
                    {figure gain_low_min_db} {figure s11_low_max_db} ""
            }
            noise_figure {plotNoise $data $run $work $out noise_figure noise_nf.dat {row nf} 4.5 3.5}
            noise_figure_low {
                plotNoise $data $run $work $out noise_figure_low noise_nf_low.dat {row nf_low} 10 ""
            }
            linearity {plotLinearity $data $run $work $out}
            wake {plotWake $data $run $work $out}
            range {plotRange $data $run $work $out}
            startup {plotStartup $data $run $work $out}
        }
    }
}

# Unified diff of the committed datasheet against a fresh one, empty when
# they agree
proc datasheet::compare {committed fresh} {
    foreach path [list $committed $fresh] {
        if {![file isfile $path]} {
            fail "$path does not exist"
        }
    }
    if {[auto_execok diff] eq ""} {
        fail "diff not found"
    }
    if {[catch {exec diff -u $committed $fresh} difference options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS" && [lindex $code 2] == 1} {
            return [string trimright [string map {"child process exited abnormally" ""} $difference]]
        }
        fail "diff failed: $difference"
    }
    return ""
}

# Command line

proc datasheet::main {arguments} {
    variable root
    set usage "usage: datasheet.tcl ?--check? ?--ratios SIM_FOLDER? ?--out FOLDER? RUN_FOLDER"
    set check 0
    set ratios ""
    set out [file join $root doc]
    while {[llength $arguments] > 1} {
        set arguments [lassign $arguments option]
        switch -- $option {
            --check {set check 1}
            --ratios {set arguments [lassign $arguments ratios]}
            --out {set arguments [lassign $arguments out]}
            default {fail $usage}
        }
    }
    if {[llength $arguments] != 1 || [string match -* [lindex $arguments 0]]} {
        fail $usage
    }
    set run [lindex $arguments 0]
    if {$check && $ratios ne ""} {
        fail "--check reads the committed records and runs nothing, so --ratios does not apply"
    }
    if {![file isdirectory $run]} {
        fail "no run folder $run"
    }
    set records [file join $root doc records]
    set core [file join [file dirname [file normalize $run]] lna_core]
    set pending [file join $root signoff pending]
    set work [file join $root build datasheet]

    if {$ratios ne ""} {
        recordRatios $ratios [file join $records ratios.csv]
    }
    set data [load $run $core $records $pending]
    set text [markdown $data]

    if {$check} {
        set fresh [file join $work datasheet.md]
        writeText $fresh $text
        set difference [compare [file join $root doc datasheet.md] $fresh]
        set failed 0
        if {$difference ne ""} {
            puts stderr "datasheet: doc/datasheet.md differs from the run ([relative $fresh $root]):"
            puts stderr $difference
            set failed 1
        }
        foreach what [dict get $data absent] {
            puts stderr "datasheet: not in this run: $what"
            set failed 1
        }
        if {$failed} {
            exit 1
        }
        puts "datasheet: doc/datasheet.md matches the run"
        return
    }

    file mkdir $out
    writeText [file join $out datasheet.md] $text
    if {[file normalize $out] ne [file normalize [file join $root doc]]} {
        file copy -force [file join $root doc lna_core.png] $out
    }
    file mkdir [file join $work plot]
    plot $data $run [file join $work plot] $out
    foreach what [dict get $data absent] {
        puts stderr "datasheet: not in this run: $what"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $argv} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}
