#!/usr/bin/env tclsh
# Runs every *.test here in its own tclsh and exits non-zero on any failure

set here [file dirname [file normalize [info script]]]
set files [lsort [glob -nocomplain -directory $here *.test]]
if {![llength $files]} {
    puts "no test files in $here"
    exit 1
}

# a file that crashes, skips or reports no tests fails too
set failed {}
foreach file $files {
    set status [catch {exec [info nameofexecutable] $file {*}$argv 2>@1} output]
    puts $output
    if {$status
            || ![regexp -line {^\S+:\tTotal\t([0-9]+)\tPassed\t[0-9]+\tSkipped\t([0-9]+)\tFailed\t([0-9]+)$} \
                $output -> total skipped failures]
            || $total == 0 || $skipped > 0 || $failures > 0} {
        lappend failed [file tail $file]
    }
}

if {[llength $failed]} {
    puts "FAILED: [join $failed]"
    exit 1
}
puts "all [llength $files] test files passed"
