# gyro_osc tests

# Run every test file in its own process
set root [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set broken {}
foreach file [lsort [glob -directory $root */*.test]] {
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
    incr passed $filePassed
    incr failed $fileFailed
    if {$status && $fileFailed == 0} {
        puts "tests: $name exited with an error"
        incr failed
        lappend broken $name
    }
}

if {[llength $broken]} {
    puts "tests: broken files: $broken"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
