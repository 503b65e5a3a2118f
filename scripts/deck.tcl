# Deck helpers

namespace eval deck {}

# Read a whole file or fail
proc deck::slurp {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Check a number read from a file and return it as a double
# A field that is not a number, or is infinite or NaN, fails with where it was read.
proc deck::number {text where} {
    if {![string is double -strict $text]
            || [catch {expr {abs(double($text)) < 1e300}} finite] || !$finite} {
        error "$where: '$text' is not a finite number"
    }
    return [expr {double($text)}]
}

# Read a deck, inlining its includes and filling in $ROOT
# Relative include paths are taken from the project root, as the sign-off tool does.
proc deck::inline {path root} {
    set out {}
    foreach line [split [string map [list {$ROOT} $root] [slurp $path]] \n] {
        if {[regexp -nocase {^\.include\s+(\S+)} $line -> name]} {
            if {[file pathtype $name] ne "absolute"} {
                set name [file join $root $name]
            }
            lappend out [inline $name $root]
        } else {
            lappend out $line
        }
    }
    return [join $out \n]
}
