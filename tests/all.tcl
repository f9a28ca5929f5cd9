#!/usr/bin/env tclsh
# Runs every test file in its own tclsh and sums the results

package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
tcltest::configure -testdir $here -file *.test
tcltest::configure {*}$argv

set passed 0
set failed 0
set skipped 0
set broken {}

# Every file starts at once, and the outputs are read back in name order.
# Each file ends with cleanupTests, which prints one total line. A file
# that dies before it is counted as broken.
set channels {}
foreach file [lsort [tcltest::getMatchingFiles]] {
    lappend channels $file [open |[list [info nameofexecutable] $file {*}$argv 2>@1] r]
}

foreach {file channel} $channels {
    set name [file tail $file]
    set counted 0
    while {[gets $channel line] >= 0} {
        if {[regexp {^\S+:\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)} \
                $line -> total filePassed fileSkipped fileFailed]} {
            incr passed $filePassed
            incr skipped $fileSkipped
            incr failed $fileFailed
            set counted 1
        }
        puts $line
    }
    if {[catch {close $channel} message] || !$counted} {
        lappend broken $name
        puts "$name did not finish: $message"
    }
}

puts "$passed passed, $failed failed"
if {$skipped > 0} {
    puts "$skipped skipped, see the constraint counts above"
}
if {[llength $broken] > 0} {
    puts "broken files: [join $broken {, }]"
}
exit [expr {$failed > 0 || [llength $broken] > 0}]
