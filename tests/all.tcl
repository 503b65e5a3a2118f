# Project tests

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set broken {}

# Run each test file in its own interpreter
foreach file [lsort [glob -directory $here *.test]] {
    puts "running [file tail $file]"
    set status [catch {exec tclsh $file 2>@1} output]
    puts $output
    if {[regexp -line {^(\d+) passed, (\d+) failed$} $output -> p f]} {
        incr passed $p
        incr failed $f
    } else {
        lappend broken [file tail $file]
    }
    if {$status != 0 && ![regexp -line {^\d+ passed, [1-9]\d* failed$} $output]} {
        lappend broken [file tail $file]
    }
}

# A file that crashed or printed no count fails the run
set broken [lsort -unique $broken]
if {[llength $broken] > 0} {
    puts "did not finish: $broken"
    incr failed [llength $broken]
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
