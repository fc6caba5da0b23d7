# Runs every test file and closes with one count line. A test named in known_misses may fail
# without failing the run, and is printed as a listed miss.

package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set knownMisses {}
set missFile [file join $here known_misses]
if {[file exists $missFile]} {
    set channel [open $missFile r]
    foreach line [split [read $channel] "\n"] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend knownMisses [lindex $line 0]
        }
    }
    close $channel
}

set failures {}
proc tcltest::cleanupTestsHook {} {}
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] cuari_tests_[pid]]
file mkdir $scratch
tcltest::configure -verbose {} -testdir $here -tmpdir $scratch
rename tcltest::test tcltest::original_test
proc tcltest::test {name args} {
    set before $::tcltest::numTests(Failed)
    uplevel 1 [list tcltest::original_test $name {*}$args]
    if {$::tcltest::numTests(Failed) > $before} {
        lappend ::failures $name
    }
}

foreach file [lsort [glob -directory $here *.test]] {
    source $file
}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
set unexpected {}
foreach name $failures {
    if {$name in $knownMisses} {
        puts "listed miss: $name"
    } else {
        lappend unexpected $name
    }
}
foreach name $unexpected {
    puts "FAILED: $name"
}
file delete -force $scratch
puts "tests: $passed passed, $failed failed"
exit [expr {[llength $unexpected] > 0}]
