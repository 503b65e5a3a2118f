# Electrical characteristics table tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {start pass error}

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts characteristics.tcl]
set cases [file join $here cases]

# Rows of the case file
set characteristics::rows {
    {{latency_30pct latency_30pct_mismatch} "Latency" {} "channel"}
    {{core_offset} "Offset sigma" {} "core"}
    {{pr_stability} "Phase margin" iph=1n "schematic"}
    {{pr_bandwidth} "Bandwidth" iph=100p "schematic"}
}

proc line_of {table label} {
    foreach line [split $table \n] {
        if {[string match "| $label |*" $line]} {
            return $line
        }
    }
    return ""
}

set values [characteristics::read_values [file join $cases characteristics_values.csv]]
set limits [characteristics::read_limits [list [file join $cases characteristics_limits.toml]]]
set table [characteristics::table $values $limits]

test min-typ-max {min and max take in the mismatch samples, typ is tt without mismatch} -body {
    line_of $table Latency
} -result {| Latency | at most 5 | 0.37 | 0.47 | 0.51 | ms | channel (`latency_30pct`, `latency_30pct_mismatch`) |}

test sigma-row {a row with one value shows it as typical only} -body {
    line_of $table "Offset sigma"
} -result {| Offset sigma | at most 3 |  | 1.27 |  | % | core (`core_offset`) |}

test condition {typical is taken at the named condition} -body {
    line_of $table "Phase margin"
} -result {| Phase margin | at least 45 | 57.9 | 65.2 | 78.3 | deg | schematic (`pr_stability`) |}

test whole-numbers {values from 100 up print as whole numbers} -body {
    line_of $table Bandwidth
} -result {| Bandwidth | 2000 to 1e6 |  | 2445 |  | Hz | schematic (`pr_bandwidth`) |}

test missing-row {a listed row that the run lacks fails} -body {
    set characteristics::rows {{{power} "Power" {} "channel"}}
    characteristics::table $values $limits
} -returnCodes error -result {row power is not in the run's values}

test missing-typical {a row with no value at the typical condition fails} -body {
    set characteristics::rows {{{pr_stability} "Phase margin" iph=3n "schematic"}}
    characteristics::table $values $limits
} -returnCodes error -result {row pr_stability has no value at tt iph=3n}

test equal-limits {equal min and max read as one value} -body {
    dict get $limits requests
} -result {exactly 1}

test row-without-limit {a listed row with no limit in the files fails} -body {
    set characteristics::rows {{{core_offset} "Offset sigma" {} "core"}}
    characteristics::table $values [dict create]
} -returnCodes error -result {row core_offset has no limit}

test limit-missing {a spec row with neither min nor max fails} -body {
    characteristics::read_limits [list [file join $cases characteristics_no_limit.toml]]
} -returnCodes error -match glob -result {*row open_row has no limit}

test limits-file-missing {a missing configuration fails} -body {
    characteristics::read_limits [list [file join $cases no_such_limits.toml]]
} -returnCodes error -match glob -result {cannot read *no_such_limits.toml}

test garbled-file {a value that is not a number fails} -body {
    characteristics::read_values [file join $cases characteristics_garbled.csv]
} -returnCodes error -match glob -result {*characteristics_garbled.csv:3: 'fast' is not a number}

test missing-file {a missing file fails} -body {
    characteristics::read_values [file join $cases no_such_values.csv]
} -returnCodes error -match glob -result {cannot read *no_such_values.csv}

test splice {the table replaces what stands between the markers} -body {
    set text "intro\n<!-- begin characteristics -->\nold 1\nold 2\n<!-- end characteristics -->\nafter"
    characteristics::splice $text characteristics "| a |\n| b |"
} -result "intro\n<!-- begin characteristics -->\n| a |\n| b |\n<!-- end characteristics -->\nafter"

test splice-empty {an empty block between the markers is filled} -body {
    set text "<!-- begin characteristics -->\n<!-- end characteristics -->"
    characteristics::splice $text characteristics "| a |"
} -result "<!-- begin characteristics -->\n| a |\n<!-- end characteristics -->"

test splice-no-marker {a document without the markers fails} -body {
    characteristics::splice "no table here" characteristics "| a |"
} -returnCodes error -match glob -result {expected one *, found 0 and 0}

test splice-twice {a document with two blocks fails} -body {
    set block "<!-- begin characteristics -->\n<!-- end characteristics -->"
    characteristics::splice "$block\n$block" characteristics "| a |"
} -returnCodes error -match glob -result {expected one *, found 2 and 2}

test splice-order {an end marker before the begin marker fails} -body {
    characteristics::splice "<!-- end characteristics -->\n<!-- begin characteristics -->" characteristics "| a |"
} -returnCodes error -result {'<!-- end characteristics -->' comes before '<!-- begin characteristics -->'}

# Report
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
