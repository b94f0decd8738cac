# The logic bench as signoff runs it: the reference model's known cases, then the Verilator bench
# of the RTL against the reference model's vectors.
# Usage: tclsh tests/logic/bench.tcl PYTHON CASES BENCH VECTORS
# A figure above 0 is the row's to judge, so this exits 0 when both programs ran and printed
# their figure, and non-zero when either could not run or printed none.

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

# the program's output, which must end in "key = N" with exit status 0 for N = 0, 1 otherwise
proc run {key args} {
    set code 0
    if {[catch {exec {*}$args 2>@1} output options]} {
        set error [dict get $options -errorcode]
        if {[lindex $error 0] ne "CHILDSTATUS"} {
            fail "[lindex $args 0] did not run: $output"
        }
        set code [lindex $error 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    puts $output
    if {![regexp -line "^$key = (\\d+)\$" $output -> count]} {
        fail "[lindex $args end-1] printed no $key (exit status $code)"
    }
    if {$code != ($count > 0 ? 1 : 0)} {
        fail "[lindex $args end-1] exited with $code after $key = $count"
    }
}

if {[llength $argv] != 4} {
    fail "usage: tclsh tests/logic/bench.tcl PYTHON CASES BENCH VECTORS"
}
lassign $argv python cases bench vectors
run ref_failures $python -B tests/logic/test_ref.py $cases
run failures $bench $vectors
