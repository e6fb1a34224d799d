# gyro_osc tests

# Read the listed misses: file, test and reason on each line
set root [file dirname [file normalize [info script]]]
set misses [dict create]
set listFile [file join $root misses]
if {[file exists $listFile]} {
    set channel [open $listFile]
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S+)\s+(.+)$} $line -> file name reason]} {
            puts "tests: cannot read the listed miss '$line'"
            exit 1
        }
        dict set misses $file $name $reason
    }
    close $channel
}

# Run every test file in its own process
set passed 0
set failed 0
set listed 0
set broken {}
set pattern [expr {[llength $argv] ? "[lindex $argv 0]/*.test" : "*/*.test"}]
set files [lsort [glob -nocomplain -directory $root $pattern]]
if {![llength $files]} {
    puts "tests: no test files match $pattern"
    exit 1
}
foreach file $files {
    set name [file join [file tail [file dirname $file]] [file tail $file]]
    puts "tests: $name"
    set status [catch {exec tclsh $file 2>@1} output]
    puts $output

    # Count the file's closing line, or tcltest's own summary
    if {![regexp -line {^(\d+) passed, (\d+) failed$} $output -> filePassed fileFailed]
            && ![regexp -line {Total\s+\d+\s+Passed\s+(\d+)\s+Skipped\s+\d+\s+Failed\s+(\d+)} $output -> filePassed fileFailed]} {
        puts "tests: $name printed no closing count"
        incr failed
        lappend broken $name
        continue
    }

    # Take the listed misses out of the failures
    set failures [regexp -all -line -inline {^==== (\S+) FAILED$} $output]
    set failedNames {}
    foreach {line test} $failures {
        lappend failedNames $test
    }
    set fileMisses [expr {[dict exists $misses $name] ? [dict get $misses $name] : {}}]
    dict for {test reason} $fileMisses {
        if {$test in $failedNames} {
            puts "tests: listed miss $name $test: $reason"
            incr fileFailed -1
            incr listed
        } else {
            puts "tests: listed miss $name $test did not fail; drop it from tests/misses"
            incr fileFailed
        }
    }
    incr passed $filePassed
    incr failed $fileFailed
    if {$status && [llength $failedNames] == 0} {
        puts "tests: $name exited with an error"
        incr failed
        lappend broken $name
    }
}

if {[llength $broken]} {
    puts "tests: broken files: $broken"
}
puts "tests: $listed listed misses"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
