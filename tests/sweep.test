# Sweep post script and linearity records against polynomials with known answers

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set post [file join $root benches post]
set cases [file join $root tests cases]
source [file join $post wave.tcl]
source [file join $post sweep.tcl]
source [file join $cases signals.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    watcg-sweep-[pid]]
file mkdir $scratch

set f0 600e6
set f1 500e6
set f2 510e6
set rs 50.0

# A cubic with 18 dB of gain and an intercept at -7 dBm
set a1 8.0
set a3 [expr {4.0 * $a1 / (3.0 * 2.0 * $rs * 1e-3 * 10.0 ** (-0.7))}]

# Helpers

# Runs a Tcl script in a child tclsh and returns {exit stdout stderr}.
proc run {script args} {
    set errorPath [file join $::scratch stderr.txt]
    set status 0
    if {[catch {
        exec [info nameofexecutable] $script {*}$args 2> $errorPath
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

proc figures {args} {
    lassign [run [file join $::post sweep.tcl] {*}$args] status output errors
    if {$status != 0} {
        error "sweep.tcl failed ($status): $errors"
    }
    set result {}
    foreach line [split $output \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            error "sweep.tcl printed \"$line\""
        }
        dict set result $name $value
    }
    return $result
}

# A failure must print no figure and must give a message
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

proc sweepScript {} {
    file join $::post sweep.tcl
}

proc recordsScript {} {
    file join $::root model records.tcl
}

# Output power into the mixer input of an amplitude
proc outputDbm {amplitude} {
    expr {10.0 * log10($amplitude ** 2 / 4000.0 / 1e-3)}
}

# Run folders as signoff names them, with the files that the records read.
# Each level is a list of {level a1 a3 a5 extra} for both tone counts, or a
# bare number for the cubic above.
proc sweepFolder {name levels {tones {1 2}} {corner tt}} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    sweepRuns $folder $levels $tones $corner
}

# Adds runs to a folder. With a range, 0 or 1, the names carry low_range
# as they do under --at low_range=...
proc sweepRuns {folder levels {tones {1 2}} {corner tt} {range ""}} {
    foreach entry $levels {
        lassign $entry level a1 a3 a5 extra
        if {$a1 eq ""} {
            set a1 $::a1
            set a3 $::a3
            set a5 0.0
        }
        foreach count $tones {
            if {$range eq ""} {
                set run [file join $folder [format "%s_level_dbm_%.1f_tones_%d.0" $corner $level $count]]
            } else {
                set run [file join $folder [format "%s_level_dbm_%.1f_low_range_%d.0_tones_%d.0" \
                    $corner $level $range $count]]
            }
            file mkdir $run
            signals::sweepRun [file join $run sweep.dat] $count $level \
                $::f0 $::f1 $::f2 $::rs $a1 $a3 $a5 $extra
            set channel [open [file join $run cells.spice] w]
            puts $channel "* The cells of bench sweep\n* lna_core, extracted by Magic\n.subckt lna_core vdd vss\n.ends lna_core\n\n* lna_bias, extracted by Magic\n.subckt lna_bias vdd vss"
            close $channel
            set channel [open [file join $run run.sp] w]
            puts $channel "* run at $corner, 1.8 V, 27 C"
            close $channel
        }
    }
    return $folder
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Rows of a CSV file below its comment and header, as lists
proc csvRows {path} {
    set lines [split [string trim [slurp $path]] \n]
    lmap line [lrange $lines 2 end] {split $line ,}
}

# One run

set weakLevel -40.0
set strongLevel -20.0

test sweep-1.1 {one tone on the cubic gives its compressed fundamental and gain} -body {
    set path [signals::sweepRun [file join $scratch one.dat] 1 $strongLevel $f0 $f1 $f2 $rs $a1 $a3]
    set result [figures $path $f0 $f1 $f2 $rs]
    set amplitude [signals::padAmplitude $strongLevel $rs]
    set fundamental [expr {$a1 * $amplitude - 0.75 * $a3 * $amplitude ** 3}]
    list [dict get $result tones] \
        [near [dict get $result pin_dbm] $strongLevel 0.001] \
        [near [dict get $result fund_dbm] [outputDbm $fundamental] 0.002] \
        [near [dict get $result gain_db] [expr {20.0 * log10($fundamental / $amplitude)}] 0.002] \
        [expr {[dict get $result gain_db] < 20.0 * log10($a1) - 0.4}] \
        [dict exists $result im3_dbm]
} -result {1 1 1 1 1 0}

test sweep-1.2 {two tones on the cubic give the closed-form products and intercept} -body {
    set path [signals::sweepRun [file join $scratch two.dat] 2 $weakLevel $f0 $f1 $f2 $rs $a1 $a3]
    set result [figures $path $f0 $f1 $f2 $rs]
    set amplitude [signals::padAmplitude $weakLevel $rs]
    set fundamental [expr {$a1 * $amplitude - 2.25 * $a3 * $amplitude ** 3}]
    set product [expr {0.75 * $a3 * $amplitude ** 3}]
    list [dict get $result tones] \
        [near [dict get $result pin_dbm] $weakLevel 0.001] \
        [near [dict get $result fund_dbm] [outputDbm $fundamental] 0.002] \
        [near [dict get $result im3_low_dbm] [outputDbm $product] 0.01] \
        [near [dict get $result im3_high_dbm] [outputDbm $product] 0.01] \
        [near [dict get $result iip3_dbm] [signals::reading $a1 $a3 $rs $amplitude] 0.01] \
        [near [dict get $result iip3_dbm] -7.0 0.05]
} -result {2 1 1 1 1 1 1}

test sweep-1.3 {two tones near compression read a lower intercept} -body {
    set path [signals::sweepRun [file join $scratch two.dat] 2 $strongLevel $f0 $f1 $f2 $rs $a1 $a3]
    set result [figures $path $f0 $f1 $f2 $rs]
    set amplitude [signals::padAmplitude $strongLevel $rs]
    list [near [dict get $result iip3_dbm] [signals::reading $a1 $a3 $rs $amplitude] 0.01] \
        [expr {[dict get $result iip3_dbm] < -7.5}]
} -result {1 1}

# Products of unequal size on each side, written over a linear output
set number 0
foreach {low high larger} {3e-5 3e-6 low 3e-6 3e-5 high} {
    incr number
    test sweep-2.$number "larger $larger product sets IM3 and the intercept" -body {
        set amplitude [signals::padAmplitude $weakLevel $rs]
        set extra [list [list [expr {2 * $f1 - $f2}] $low 0.4] [list [expr {2 * $f2 - $f1}] $high 1.9]]
        set path [signals::sweepRun [file join $scratch products.dat] 2 $weakLevel \
            $f0 $f1 $f2 $rs $a1 0.0 0.0 $extra]
        set result [figures $path $f0 $f1 $f2 $rs]
        set largest [expr {max($low, $high)}]
        set reading [expr {$weakLevel + 10.0 * log10($a1 * $amplitude / $largest)}]
        list [near [dict get $result im3_dbm] [outputDbm $largest] 0.01] \
            [near [dict get $result im3_low_dbm] [outputDbm $low] 0.01] \
            [near [dict get $result im3_high_dbm] [outputDbm $high] 0.01] \
            [near [dict get $result iip3_dbm] $reading 0.01]
    } -result {1 1 1 1}
}

test sweep-3.1 {linear output has no products to read and fails} -body {
    set path [signals::sweepRun [file join $scratch linear.dat] 2 $weakLevel $f0 $f1 $f2 $rs $a1 0.0]
    refused [sweepScript] $path $f0 $f1 $f2 $rs
} -match glob -result {failed: sweep: linear.dat output at 2 F1 - F2 amplitude * below the resolution*}

test sweep-3.2 {one tone at the linear output still gives its figures} -body {
    set path [signals::sweepRun [file join $scratch linear.dat] 1 $weakLevel $f0 $f1 $f2 $rs $a1 0.0]
    dict get [figures $path $f0 $f1 $f2 $rs] gain_db
} -match glob -result {18.06*}

# Drives that are neither one tone nor an equal pair
set number 0
foreach {name drive} {
    three   {{600e6 0.02 0.0} {500e6 0.02 0.3} {510e6 0.02 0.9}}
    unequal {{500e6 0.02 0.0} {510e6 0.01 0.3}}
    other   {{700e6 0.02 0.0}}
    lone    {{500e6 0.02 0.0}}
} {
    incr number
    test sweep-3.[expr {$number + 2}] "a drive of $name tones fails" -body {
        set times [signals::grid 105e-9 [expr {1.0 / ($f2 * 192)}]]
        set emf [signals::tones $times $drive]
        set path [signals::write [file join $scratch drive.dat] $times $emf \
            [lmap value $emf {expr {0.5 * $value}}] [lmap value $emf {expr {4.0 * $value}}]]
        refused [sweepScript] $path $f0 $f1 $f2 $rs
    } -match glob -result "failed: sweep: drive.dat is driven at *neither one tone nor two equal ones"
}

test sweep-3.7 {silent pad fails} -body {
    set times [signals::grid 105e-9 [expr {1.0 / ($f2 * 192)}]]
    set emf [signals::tones $times {{600e6 0.02 0.0}}]
    set path [signals::write [file join $scratch silent.dat] $times $emf \
        [lmap value $emf {expr {0.35}}] [lmap value $emf {expr {4.0 * $value}}]]
    refused [sweepScript] $path $f0 $f1 $f2 $rs
} -match glob -result {failed: sweep: silent.dat pad at 600 MHz amplitude * below the resolution*}

# Malformed inputs
set number 0
foreach {name message} {
    missing         {does not exist}
    empty           {no waveform}
    sweep_garbled   {line 3: "1.0000O0e-03" is not a finite number}
    sweep_nan       {line 2: "nan" is not a finite number}
    sweep_columns   {line 3 has 5 columns, expected 6}
    sweep_backwards {line 3: time 1e-11 does not increase}
    garbled         {line 1 has 4 columns, expected 6}
} {
    incr number
    test sweep-4.$number "sweep rejects $name data" -body {
        refused [sweepScript] [file join $cases $name.dat] $f0 $f1 $f2 $rs
    } -match glob -result "failed: sweep: *$message*"
}

test sweep-4.7 {sweep rejects a file shorter than the beat period} -body {
    set times [signals::grid 60e-9 [expr {1.0 / ($f2 * 192)}]]
    set emf [signals::tones $times {{600e6 0.02 0.0}}]
    set path [signals::write [file join $scratch short.dat] $times $emf $emf $emf]
    refused [sweepScript] $path $f0 $f1 $f2 $rs
} -match glob -result {failed: sweep: *not covered*}

test sweep-4.8 {sweep rejects bad arguments} -body {
    set path [file join $scratch one.dat]
    list [refused [sweepScript] $path $f0 $f1 $f2] \
        [refused [sweepScript] $path $f0 $f1 fast $rs] \
        [refused [sweepScript] $path $f0 $f2 $f1 $rs] \
        [refused [sweepScript] "" $f0 $f1 $f2 $rs] \
        [refused [sweepScript] $path $f0 $f1 $f2 -50]
} -match glob -result {{failed: sweep: usage*} {failed: sweep: F2 must be a number*} {failed: sweep: tones must*} {failed: sweep: empty data file name*} {failed: sweep: RS must be positive*}}

test sweep-4.9 {relative names are read in the run folder} -setup {
    set saved [array get env SIGNOFF_DIR]
    set env(SIGNOFF_DIR) $scratch
} -body {
    dict get [figures one.dat $f0 $f1 $f2 $rs] tones
} -cleanup {
    unset env(SIGNOFF_DIR)
    array set env $saved
} -result 1

# Records of a whole sweep on the cubic, 1 dB steps around compression

set cubicLevels {-60 -50 -40 -30 -25 -20 -19 -18 -17 -16 -15}
set cubic [sweepFolder cubic $cubicLevels]
set records [file join $scratch records]
lassign [run [recordsScript] $cubic $records -40 -20] cubicStatus cubicOutput cubicErrors

test records-1.1 {records of the cubic are written} -body {
    list $cubicStatus $cubicErrors [lsort [glob -tails -directory $records *]]
} -result {0 {} {linearity.csv linearity.md linearity_results.csv spectrum.csv}}

test records-1.2 {compression point and intercept of the cubic} -body {
    set text [slurp [file join $records linearity.md]]
    regexp {\| Input 1 dB compression point \| (\S+) dBm} $text -> p1db
    regexp {\| IIP3 read in the 3:1 region \| (\S+) dBm \| worst reading over (\S+) dBm to (\S+) dBm, best (\S+) dBm} \
        $text -> worst from to best
    list [near $p1db [signals::compressionPoint $a1 $a3 $rs] 0.05] \
        [near $p1db -16.64 0.05] [near $worst -7.0 0.01] [near $best -7.0 0.01] $from $to
} -result {1 1 1 1 -60.00 -15.00}

test records-1.3 {linearity rows follow the cubic} -body {
    set rows [csvRows [file join $records linearity.csv]]
    set checks [list [llength $rows]]
    foreach row $rows level $cubicLevels {
        lassign $row pin fund im3 gain source
        set amplitude [signals::padAmplitude $level $rs]
        set fundamental [expr {$a1 * $amplitude - 0.75 * $a3 * $amplitude ** 3}]
        set product [expr {0.75 * $a3 * $amplitude ** 3}]
        lappend checks [expr {[near $pin $level 0.002]
            && [near $fund [outputDbm $fundamental] 0.002]
            && [near $im3 [outputDbm $product] 0.01]
            && [near $gain [expr {20.0 * log10($fundamental / $amplitude)}] 0.002]
            && $source eq "transistors"}]
    }
    return $checks
} -result [list [llength $cubicLevels] {*}[lrepeat [llength $cubicLevels] 1]]

test records-1.4 {every stretch of the cubic rises 3:1} -body {
    set text [slurp [file join $records linearity.md]]
    set slopes [regexp -all -inline {\| \S+ dBm \| \S+ dBm \| (\S+) \| (yes|no) \|} $text]
    set result [list [expr {[llength $slopes] / 3}]]
    foreach {whole slope within} $slopes {
        lappend result [expr {[near $slope 3.0 0.01] && $within eq "yes"}]
    }
    return $result
} -result [list 10 {*}[lrepeat 10 1]]

test records-1.5 {generated files name both commands} -body {
    set header [lindex [split [slurp [file join $records linearity.csv]] \n] 0]
    list [string match "# Generated by tclsh model/records.tcl $cubic $records -40 -20 from the runs of\
        signoff sim signoff/lna.toml sweep --corner tt --samples 0 -j 6\
        --at level_dbm=[join $cubicLevels ,] --at tones=1,2. Do not edit." $header] \
        [string match "# Generated by *" [lindex [split [slurp [file join $records spectrum.csv]] \n] 0]] \
        [string match "*extracted from its layout*" [slurp [file join $records linearity.md]]]
} -result {1 1 1}

test records-1.6 {spectrum of the cubic holds its tones and products at both levels} -body {
    set rows [csvRows [file join $records spectrum.csv]]
    set checks [list [llength $rows]]
    foreach level {-40 -20} {
        set amplitude [signals::padAmplitude $level $rs]
        set tone [expr {$a1 * $amplitude - 2.25 * $a3 * $amplitude ** 3}]
        set product [expr {0.75 * $a3 * $amplitude ** 3}]
        # Third harmonics of the cubic are a3 A^3 / 4 and the mixed ones 3/4 a3 A^3
        foreach {frequency expected} [list 500e6 $tone 510e6 $tone 490e6 $product \
                520e6 $product 1500e6 [expr {0.25 * $a3 * $amplitude ** 3}] \
                1510e6 $product] {
            foreach row $rows {
                lassign $row at dbv perTone
                if {$at == $frequency && $perTone == $level} {
                    lappend checks [near $dbv [expr {20.0 * log10($expected)}] 0.02]
                }
            }
        }
        foreach row $rows {
            lassign $row at dbv perTone
            if {$perTone == $level && $at == 1000e6} {
                lappend checks [expr {$dbv eq ""}]
            }
        }
    }
    return $checks
} -result [list 500 {*}[lrepeat 14 1]]

# The weakest levels of a fifth-order polynomial rise 3:1 and the strongest
# do not, so the intercept is read below them. A fifth-order term against the
# cubic makes IM3 rise slower and the strongest reading the best, one with
# the cubic makes it rise faster and the strongest reading the worst.
proc fifthReadings {a5 levels} {
    lmap level $levels {
        set amplitude [signals::padAmplitude $level $::rs]
        set product [expr {abs(-0.75 * $::a3 * $amplitude ** 3 + 3.125 * $a5 * $amplitude ** 5)}]
        expr {$level + 10.0 * log10($::a1 * $amplitude / $product)}
    }
}

set number 0
foreach {a5 expectedWorst} {-4e4 -30 4e4 -50} {
    incr number
    test records-2.$number "fifth-order term $a5, worst reading at $expectedWorst dBm" -body {
        set levels {-50 -40 -30 -20 -18 -17 -16 -15 -14}
        set folder [sweepFolder fifth [lmap level $levels {list $level $a1 $a3 $a5}]]
        set out [file join $scratch fifth_records]
        lassign [run [recordsScript] $folder $out -40] status output errors
        set text [slurp [file join $out linearity.md]]
        regexp {\| IIP3 read in the 3:1 region \| (\S+) dBm \| worst reading over (\S+) dBm to (\S+) dBm, best (\S+) dBm} \
            $text -> worst from to best
        set readings [fifthReadings $a5 {-50 -40 -30}]
        set slopes [regexp -all -inline {\| (\S+) dBm \| (\S+) dBm \| (\S+) \| (yes|no) \|} $text]
        list $status $from $to \
            [near $worst [tcl::mathfunc::min {*}$readings] 0.01] \
            [near $best [tcl::mathfunc::max {*}$readings] 0.01] \
            [near $worst [lindex [fifthReadings $a5 $expectedWorst] 0] 0.01] \
            [expr {$best - $worst > 0.05}] [lindex $slopes 9] [lindex $slopes 14]
    } -result {0 -50.00 -30.00 1 1 1 1 yes no}
}

# IM3 of the weakest level lost in the data
# IM3 of the cubic falls below a millionth of the swing near -64 dBm
test records-3.1 {unresolved IM3 leaves its cell empty and is named} -body {
    set folder [sweepFolder faint {-80 -70 -60 -40 -20 -18 -17 -16 -15}]
    set out [file join $scratch faint_records]
    lassign [run [recordsScript] $folder $out -40] status output errors
    set rows [csvRows [file join $out linearity.csv]]
    set text [slurp [file join $out linearity.md]]
    list $status [lindex $rows 0 2] [lindex $rows 1 2] [expr {[lindex $rows 2 2] ne ""}] \
        [string match "*IM3 was below the resolution of the data at -80.00 dBm, -70.00 dBm, so*" $text] \
        [regexp {\| -70.00 dBm \| -60.00 dBm \|} $text] [regexp {\| -60.00 dBm \| -40.00 dBm \|} $text]
} -result {0 {} {} 1 1 0 1}

# Sweeps that cannot give a record
set short [sweepFolder short {-50 -40 -30}]
test records-4.1 {a sweep that never compresses fails} -body {
    refused [recordsScript] $short [file join $scratch none] -40
} -match glob -result {failed: records: gain never falls 1 dB below its value at -50.00 dBm, up to -30.00 dBm}

test records-4.2 {a sweep with no 3:1 stretch fails} -body {
    set folder [sweepFolder steep [lmap level {-40 -30 -20 -15} {list $level $a1 0.0 -3e5}]]
    refused [recordsScript] $folder [file join $scratch none] -40
} -match glob -result {failed: records: IM3 rises 3 +/- 0.2 dB per dB over no stretch*}

test records-4.3 {a level with one tone count only fails} -body {
    set folder [sweepFolder lone {-40 -30} 1]
    refused [recordsScript] $folder [file join $scratch none] -40
} -match glob -result {failed: records: the sweep has no run with 2 tones at -40 dBm}

test records-4.4 {a folder named for one tone but driven with two fails} -body {
    set folder [sweepFolder swapped {-40 -30}]
    set one [file join $folder tt_level_dbm_-30.0_tones_1.0 sweep.dat]
    set two [file join $folder tt_level_dbm_-30.0_tones_2.0 sweep.dat]
    file rename $one $one.keep
    file rename $two $one
    file rename $one.keep $two
    refused [recordsScript] $folder [file join $scratch none] -40
} -match glob -result {failed: records: tt_level_dbm_-30.0_tones_1.0 is named for 1 tones but is driven with 2}

test records-4.5 {a folder named for another level fails} -body {
    set folder [sweepFolder misnamed {-40 -30}]
    file rename [file join $folder tt_level_dbm_-30.0_tones_2.0] [file join $folder tt_level_dbm_-35.0_tones_2.0]
    file rename [file join $folder tt_level_dbm_-30.0_tones_1.0] [file join $folder tt_level_dbm_-35.0_tones_1.0]
    refused [recordsScript] $folder [file join $scratch none] -40
} -match glob -result {failed: records: tt_level_dbm_-35.0_tones_1.0 is driven at -30.000 dBm, not at the -35 dBm of its name}

test records-4.6 {missing and garbled run files fail} -body {
    set folder [sweepFolder broken {-40 -30}]
    set data [file join $folder tt_level_dbm_-30.0_tones_2.0 sweep.dat]
    file delete $data
    set missing [refused [recordsScript] $folder [file join $scratch none] -40]
    set channel [open $data w]
    puts $channel " 0.0 0.1 0.0 0.05 0.0 0.4\n 1e-11 0.2 1e-11 0.1 1e-11 0.8\n 2e-11 0.3 2e-11 0.15 2e-11 1.2O"
    close $channel
    set garbled [refused [recordsScript] $folder [file join $scratch none] -40]
    list $missing $garbled
} -match glob -result {{failed: records: data file *tones_2.0/sweep.dat does not exist} {failed: records: *sweep.dat line 3: "1.2O" is not a finite number}}

test records-4.7 {two corners, a stray folder and an empty sweep fail} -body {
    set folder [sweepFolder corners {-40 -30}]
    file copy [file join $folder tt_level_dbm_-30.0_tones_1.0] [file join $folder ss_cold_level_dbm_-30.0_tones_1.0]
    set corners [refused [recordsScript] $folder [file join $scratch none] -40]
    file delete -force [file join $folder ss_cold_level_dbm_-30.0_tones_1.0]
    file mkdir [file join $folder notes]
    set stray [refused [recordsScript] $folder [file join $scratch none] -40]
    file delete -force $folder
    file mkdir $folder
    set empty [refused [recordsScript] $folder [file join $scratch none] -40]
    list $corners $stray $empty [refused [recordsScript] [file join $scratch absent] $records -40]
} -match glob -result {{failed: records: sweep folder * holds the corners ss_cold tt, expected one} {failed: records: run folder notes is not named*} {failed: records: sweep folder * holds no runs} {failed: records: sweep folder * does not exist}}

test records-4.8 {a spectrum level outside the sweep and a run without its netlist fail} -body {
    set folder [sweepFolder origin {-60 -30 -20 -15 -10}]
    set level [refused [recordsScript] $folder [file join $scratch none] -45]
    file delete [file join $folder tt_level_dbm_-20.0_tones_2.0 cells.spice]
    list $level [refused [recordsScript] $folder [file join $scratch none] -30] \
        [refused [recordsScript] $folder [file join $scratch none]]
} -match glob -result {{failed: records: the sweep has no run at -45 dBm for the spectrum} {failed: records: run folder tt_level_dbm_-20.0_tones_2.0 has no cells.spice} {failed: records: usage*}}

test records-4.8.1 {a run that extracts lna_core alone fails} -body {
    set folder [sweepFolder half {-60 -30 -20 -15 -10}]
    set channel [open [file join $folder tt_level_dbm_-20.0_tones_1.0 cells.spice] w]
    puts $channel "* The cells of bench sweep\n* lna_core, extracted by Magic\n.subckt lna_core vdd vss\n.ends lna_core\n\n.subckt lna_bias vdd vss"
    close $channel
    refused [recordsScript] $folder [file join $scratch none] -30
} -result {failed: records: tt_level_dbm_-20.0_tones_1.0/cells.spice extracts one of lna_core and lna_bias, not both}

test records-4.9 {a failed record writes no file} -body {
    glob -nocomplain -directory [file join $scratch none] *
} -result {}

# Both gain ranges in one sweep folder, named as under --at low_range=0,1.
# The low range is a cubic with 1/4.5 of the gain and its intercept at
# -1 dBm, so its IM3 at -60 dBm is below the resolution of the data.

set a1Low [expr {$a1 / 4.5}]
set a3Low [expr {4.0 * $a1Low / (3.0 * 2.0 * $rs * 1e-3 * 10.0 ** (-0.1))}]
set lowLevels {-60 -50 -40 -30 -20 -15 -13 -12 -11 -10 -9}
set both [file join $scratch both]
file delete -force $both
file mkdir $both
sweepRuns $both $cubicLevels {1 2} tt 0
sweepRuns $both [lmap level $lowLevels {list $level $a1Low $a3Low 0.0}] {1 2} tt 1
set bothHigh [file join $scratch both_high]
set bothLow [file join $scratch both_low]
lassign [run [recordsScript] $both $bothHigh -40 -20] highStatus highOutput highErrors
lassign [run [recordsScript] --range low $both $bothLow -40 -12] lowStatus lowOutput lowErrors

# The one data line of a results record, as a dict
proc results {path} {
    set lines [split [string trim [slurp $path]] \n]
    set result {}
    foreach name [split [lindex $lines 1] ,] value [split [lindex $lines 2] ,] {
        dict set result $name $value
    }
    list [llength $lines] $result
}

test records-5.1 {each range of a shared folder writes its own records} -body {
    list $highStatus $highErrors [lsort [glob -tails -directory $bothHigh *]] \
        $lowStatus $lowErrors [lsort [glob -tails -directory $bothLow *]]
} -result {0 {} {linearity.csv linearity.md linearity_results.csv spectrum.csv} 0 {} {linearity_low.csv linearity_low.md linearity_low_results.csv spectrum_low.csv}}

test records-5.2 {the low range reads its own cubic, the high range the other} -body {
    lassign [results [file join $bothLow linearity_low_results.csv]] lineCount low
    lassign [results [file join $bothHigh linearity_results.csv]] - high
    list $lineCount [dict get $low corner] [dict get $low netlist] [dict get $low range] \
        [near [dict get $low p1db_dbm] [signals::compressionPoint $a1Low $a3Low $rs] 0.05] \
        [near [dict get $low iip3_dbm] -1.0 0.01] [near [dict get $low iip3_best_dbm] -1.0 0.01] \
        [near [dict get $low gain_db] [expr {20.0 * log10($a1Low)}] 0.01] \
        [dict get $low iip3_from_dbm] [dict get $high range] \
        [near [dict get $high p1db_dbm] -16.64 0.05] [near [dict get $high iip3_dbm] -7.0 0.01] \
        [llength [csvRows [file join $bothLow linearity_low.csv]]] \
        [llength [csvRows [file join $bothHigh linearity.csv]]]
} -result [list 3 tt extracted low 1 1 1 1 -50.00 high 1 1 [llength $lowLevels] [llength $cubicLevels]]

test records-5.3 {the records name the range, the command and their own files} -body {
    set text [slurp [file join $bothLow linearity_low.md]]
    set header [lindex [split [slurp [file join $bothLow linearity_low.csv]] \n] 0]
    set highText [slurp [file join $bothHigh linearity.md]]
    list [string match "# Linearity on transistors, low gain range*" $text] \
        [string match "*at tt (1.8 V, 27 C) in the low gain range (low_gain high)*" $text] \
        [string match "*`linearity_low.csv` holds transistor rows alone*" $text] \
        [string match "*`spectrum_low.csv` gives the output amplitude*" $text] \
        [string match "*--at level_dbm=[join $lowLevels ,] --at tones=1,2 --at low_range=0,1. Do not edit." $header] \
        [string match "# Generated by tclsh model/records.tcl --range low $both $bothLow -40 -12 *" $header] \
        [string match "*in the high gain range (low_gain low)*" $highText] \
        [string match "*record of its own, `linearity_low.md`*" $highText]
} -result {1 1 1 1 1 1 1 1}

test records-5.4 {a sweep folder of another run names its --out} -body {
    set folder [file join $scratch lowrun spec sweep]
    file mkdir [file dirname $folder]
    file delete -force $folder
    file mkdir $folder
    sweepRuns $folder [lmap level $lowLevels {list $level $a1Low $a3Low 0.0}] {1 2} tt 1
    set out [file join $scratch lowrun_records]
    lassign [run [recordsScript] --range low $folder $out -40] status output errors
    set header [lindex [split [slurp [file join $out linearity_low.csv]] \n] 0]
    list $status [string match "*-j 6 --out [file join $scratch lowrun] --at level_dbm=*--at low_range=1. Do not edit." $header]
} -result {0 1}

test records-5.5 {the folder reader keeps the plain form as the high range, and no negative zero} -body {
    set interp [interp create]
    $interp eval [list source [recordsScript]]
    lassign [$interp eval [list records::folders $both]] corner high ranges
    lassign [$interp eval [list records::folders $both low]] - low lowRanges
    lassign [$interp eval [list records::folders $cubic]] plainCorner plain plainRanges
    set zero [$interp eval {list [records::dbm -0.0009] [records::number -0.0004] [records::db -0.5]}]
    interp delete $interp
    list $corner [lsort -real [dict keys $high]] $ranges [lsort -real [dict keys $low]] \
        $plainCorner [llength [dict keys $plain]] $plainRanges \
        [file tail [dict get $low -40 2]] $zero
} -result [list tt [lsort -real $cubicLevels] {0 1} [lsort -real $lowLevels] tt [llength $cubicLevels] {} \
    tt_level_dbm_-40.0_low_range_1.0_tones_2.0 {{0.00 dBm} 0.000 {-0.50 dB}}]

test records-5.6 {a range that the folder lacks, or an unknown range, fails} -body {
    list [refused [recordsScript] --range low $cubic [file join $scratch none] -40] \
        [refused [recordsScript] --range middle $both [file join $scratch none] -40] \
        [refused [recordsScript] --range low $both]
} -match glob -result {{failed: records: sweep folder * holds no runs of the low range} {failed: records: range must be high or low, got "middle"} {failed: records: usage*}}

test records-5.7 {folders that cannot be parsed fail} -body {
    set folder [sweepFolder ranges {-40 -30}]
    file rename [file join $folder tt_level_dbm_-30.0_tones_1.0] \
        [file join $folder tt_level_dbm_-30.0_low_range_2.0_tones_1.0]
    set badRange [refused [recordsScript] $folder [file join $scratch none] -40]
    file rename [file join $folder tt_level_dbm_-30.0_low_range_2.0_tones_1.0] \
        [file join $folder tt_level_dbm_-30.0_lrail_1n_tones_1.0]
    set other [refused [recordsScript] $folder [file join $scratch none] -40]
    file rename [file join $folder tt_level_dbm_-30.0_lrail_1n_tones_1.0] \
        [file join $folder tt_level_dbm_-30.0_low_range_x_tones_1.0]
    set garbled [refused [recordsScript] $folder [file join $scratch none] -40]
    list $badRange $other $garbled
} -match glob -result {{failed: records: run folder tt_level_dbm_-30.0_low_range_2.0_tones_1.0 has low_range 2.0, not 0 or 1} {failed: records: run folder tt_level_dbm_-30.0_lrail_1n_tones_1.0 is not named*} {failed: records: low_range of tt_level_dbm_-30.0_low_range_x_tones_1.0 must be a number, got "x"}}

test records-5.8 {the plain form and low_range 0 at one level are two high-range runs and fail} -body {
    set folder [sweepFolder twice {-40 -30}]
    sweepRuns $folder {-30} {1 2} tt 0
    refused [recordsScript] $folder [file join $scratch none] -40
} -result {failed: records: two run folders hold -30 dBm with 1 tones in the high range}

test records-5.9 {a low-range folder that compresses nowhere fails and writes nothing} -body {
    set folder [file join $scratch faintlow]
    file delete -force $folder
    file mkdir $folder
    sweepRuns $folder [lmap level {-60 -50 -40 -30} {list $level $a1Low $a3Low 0.0}] {1 2} tt 1
    set out [file join $scratch faintlow_records]
    list [refused [recordsScript] --range low $folder $out -40] [file exists $out]
} -result {{failed: records: gain never falls 1 dB below its value at -60.00 dBm, up to -30.00 dBm} 0}

file delete -force $scratch
cleanupTests
