# Run-time summary of a signoff run folder, on folders with set file times

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches runtimes.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    watcg-runtimes-[pid]]

# One run folder whose first file is written at start and whose log ends at stop
proc makeRun {folder start stop {first run.sp}} {
    file mkdir $folder
    foreach {name time} [list $first $start run.log $stop] {
        set path [file join $folder $name]
        close [open $path w]
        file mtime $path $time
    }
}

proc makeTree {} {
    file delete -force $::scratch
    set spec [file join $::scratch spec]
    makeRun [file join $spec wake tt] 1000000 1000400
    makeRun [file join $spec wake ss_cold] 1000000 1000500
    makeRun [file join $spec ac tt] 1000000 1000012
    makeRun [file join $spec model tt] 1000000 1000300 command.log
    makeRun [file join $::scratch faults vbn4_switch_phase run spec ac ss_cold] 1000000 1000009
}

test runtimes-1 {seconds are summed by bench, each run from its first to its last file} -setup makeTree -body {
    set totals [runtimes::measure $scratch]
    list [dict get $totals wake] [dict get $totals ac] [dict get $totals model]
} -result {{2 900.0} {1 12.0} {1 300.0}}

test runtimes-2 {a fault's runs count apart from the bench's own} -setup makeTree -body {
    dict get [runtimes::measure $scratch] "ac (fault vbn4_switch_phase)"
} -result {1 9.0}

test runtimes-3 {the report ends with the total of every run} -setup makeTree -body {
    lindex [split [runtimes::report $scratch] \n] end
} -result [format "%-36s %5d %9.1f (%.1f min)" total 5 1221.0 [expr {1221.0 / 60}]]

test runtimes-4 {a missing folder fails} -body {
    runtimes::measure [file join $scratch none]
} -returnCodes error -match glob -result {runtimes: no run folder *}

test runtimes-5 {a folder with no simulation run fails} -setup {
    file delete -force $scratch
    file mkdir [file join $scratch spec empty]
} -body {
    runtimes::measure $scratch
} -returnCodes error -match glob -result {runtimes: no simulation run under *}

test runtimes-6 {the script exits non-zero on a missing folder} -body {
    catch {exec [info nameofexecutable] [file join $root benches runtimes.tcl] \
        [file join $scratch none] 2>@1} output
} -result 1

file delete -force $scratch
cleanupTests
