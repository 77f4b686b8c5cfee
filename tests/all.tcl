package require tcltest

set here [file dirname [file normalize [info script]]]
file mkdir [file join $here .. build test]
set log [file join $here .. build test tcltest.out]
file delete $log

tcltest::configure -testdir $here -singleproc 1 -outfile $log
tcltest::configure {*}$argv
tcltest::runAllTests

# tcltest resets its counts after the summary, so read them back from its log
set channel [open $log]
set text [read $channel]
close $channel
puts -nonewline $text

if {![regexp {all.tcl:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text -> total passed skipped failed]} {
    puts "tests: no summary in $log"
    exit 1
}
if {$total == 0} {
    puts "tests: no test ran"
    exit 1
}
if {[regexp {Test files exiting with errors:|Test file error:} $text]} {
    set failed [expr {$failed + 1}]
}
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0}]
