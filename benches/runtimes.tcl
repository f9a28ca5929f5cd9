#!/usr/bin/env tclsh
# Wall time of every simulation in a signoff run folder, summed by bench

namespace eval runtimes {}

proc runtimes::fail {message} {
    return -code error -errorcode {RUNTIMES FAIL} "runtimes: $message"
}

# Modification times of the files in one folder, to the millisecond
proc runtimes::stamps {folder} {
    set files [glob -nocomplain -types f -directory $folder *]
    if {[llength $files] == 0} {
        return {}
    }
    set stamps {}
    foreach line [split [exec stat -c {%.3Y} {*}$files] \n] {
        if {![string is double -strict $line]} {
            fail "unreadable time stamp \"$line\" in $folder"
        }
        lappend stamps $line
    }
    return $stamps
}

# A run folder holds the deck (run.sp) or a command bench's log. Its bench is
# the folder above the corner folder, and a fault's runs count under the fault.
proc runtimes::folders {top} {
    set found {}
    set pending [list $top]
    while {[llength $pending] > 0} {
        set pending [lassign $pending folder]
        if {[file exists [file join $folder run.sp]]
                || [file exists [file join $folder command.log]]} {
            lappend found $folder
        }
        lappend pending {*}[lsort [glob -nocomplain -types d -directory $folder *]]
    }
    return $found
}

proc runtimes::bench {top folder} {
    set parts [file split [string range $folder [string length $top] end]]
    set parts [lrange $parts 1 end]
    set bench [lindex $parts end-1]
    set fault [lsearch -exact $parts faults]
    if {$fault >= 0 && $fault + 1 < [llength $parts]} {
        return "$bench (fault [lindex $parts [expr {$fault + 1}]])"
    }
    return $bench
}

# Seconds a bench, as a dict of {runs seconds}
proc runtimes::measure {top} {
    if {![file isdirectory $top]} {
        fail "no run folder $top"
    }
    set top [file normalize $top]
    set folders [folders $top]
    if {[llength $folders] == 0} {
        fail "no simulation run under $top"
    }
    set totals [dict create]
    foreach folder $folders {
        set stamps [lsort -real [stamps $folder]]
        set seconds [expr {[lindex $stamps end] - [lindex $stamps 0]}]
        set bench [bench $top $folder]
        if {![dict exists $totals $bench]} {
            dict set totals $bench {0 0.0}
        }
        lassign [dict get $totals $bench] runs sum
        dict set totals $bench [list [incr runs] [expr {$sum + $seconds}]]
    }
    return $totals
}

proc runtimes::report {top} {
    set totals [measure $top]
    set lines [list [format "%-36s %5s %9s" bench runs seconds]]
    set allRuns 0
    set allSeconds 0.0
    foreach bench [lsort [dict keys $totals]] {
        lassign [dict get $totals $bench] runs seconds
        lappend lines [format "%-36s %5d %9.1f" $bench $runs $seconds]
        incr allRuns $runs
        set allSeconds [expr {$allSeconds + $seconds}]
    }
    lappend lines [format "%-36s %5d %9.1f (%.1f min)" total $allRuns $allSeconds \
        [expr {$allSeconds / 60.0}]]
    join $lines \n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: runtimes.tcl SIGNOFF_RUN_FOLDER"
        exit 2
    }
    if {[catch {runtimes::report [lindex $argv 0]} result]} {
        puts stderr $result
        exit 1
    }
    puts "Wall time of each simulation run in [lindex $argv 0], from its folder's file times:"
    puts $result
}
