# ==============================================================================
#  all.tcl    Runs every tcltest suite inside Magic
# ==============================================================================

package require tcltest

set tests_dir [file dirname [file normalize [info script]]]
set od_root [file dirname $tests_dir]
lappend auto_path [file join $od_root tcl]
package require od

# ------------------------------------------------------------------------------
#  Listed misses
# ------------------------------------------------------------------------------

# Cases that fail and stay in; each line of tests/misses names one test
# The suites run in this interpreter and may set any global, so the list
# of misses and the file of the results are kept where no test writes
namespace eval od_all {}
set od_all::misses {}
set handle [open [file join $tests_dir misses]]
foreach line [split [read $handle] \n] {
    set line [string trim $line]
    if {$line eq {} || [string index $line 0] eq "#"} continue
    lappend od_all::misses [lindex $line 0]
}
close $handle

# ------------------------------------------------------------------------------
#  Suites
# ------------------------------------------------------------------------------

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] od_tests_[pid]]
file delete -force $scratch
file mkdir $scratch
set od_all::report [file join $scratch od_tests.out]
tcltest::configure -singleproc 1 -testdir $tests_dir -tmpdir $scratch \
    -outfile $od_all::report -verbose {body error}

# OD_SUITES names some suites only, as the mutant runner does for the
# suites that must catch each mutant; a name with no suite is an error
set suites [lsort [glob -directory $tests_dir *.test]]
if {[info exists env(OD_SUITES)] && [string trim $env(OD_SUITES)] ne {}} {
    set chosen {}
    foreach name $env(OD_SUITES) {
        set file [file join $tests_dir $name.test]
        if {$file ni $suites} {
            puts stderr "all.tcl: OD_SUITES names $name, but there is no tests/$name.test"
            exit 1
        }
        lappend chosen $file
    }
    set suites $chosen
}

set broken {}
foreach suite $suites {
    if {[catch {source $suite} message]} {
        lappend broken "[file tail $suite]: $message"
    }
}

if {[catch {
    set handle [open $od_all::report]
    set text [read $handle]
    close $handle
} message]} {
    puts stderr "all.tcl: the results of the suites can't be read: $message"
    exit 1
}
puts $text

set failed [regexp -all -inline -line {^==== (\S+) FAILED} $text]
set failed_names {}
foreach {line name} $failed {
    lappend failed_names $name
}
set failed_names [lsort -unique $failed_names]

# ------------------------------------------------------------------------------
#  Verdict
# ------------------------------------------------------------------------------

# Each suite's cleanupTests prints its counts and clears them
set total 0
set passed 0
set count_failed [llength $broken]
foreach {line suite all pass skip fail} [regexp -all -inline -line \
        {^(\S+):\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text] {
    incr total $all
    incr passed $pass
    incr count_failed $fail
}
set unexpected {}
foreach name $failed_names {
    if {$name ni $od_all::misses} {
        lappend unexpected $name
    }
}
# A listed miss counts only where its suite ran; a test name starts with
# the name of its suite
set ran {}
foreach suite $suites {
    lappend ran [file rootname [file tail $suite]]
}
foreach name $od_all::misses {
    if {[string match mutant:* $name] || [lindex [split $name -] 0] ni $ran} continue
    if {$name ni $failed_names} {
        puts "listed miss $name now passes: remove it from tests/misses"
        lappend unexpected $name
    }
}
foreach name $failed_names {
    if {$name in $od_all::misses} {
        puts "miss (listed, does not fail CI): $name"
    }
}
foreach line $broken {
    puts "suite could not run: $line"
}
if {$total == 0} {
    lappend unexpected "no test ran"
}

puts "$passed passed, $count_failed failed"
if {[llength $unexpected] > 0 || [llength $broken] > 0} {
    puts "unexpected: $unexpected"
    exit 1
}
file delete -force $scratch
quit -noprompt
