# Kit cell models for logic simulation

namespace eval ::cellmodels {}

# Give Icarus the kit's functional models as libraries
# Only the cells that the design instantiates are elaborated, so the whole
# kit file can be named in place.
proc ::cellmodels::icarus_arguments {} {
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory $::env(PDK_ROOT)]} {
        error "PDK_ROOT does not name a folder"
    }
    set folder [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
    set arguments {-DFUNCTIONAL -DUNIT_DELAY=}
    foreach name {primitives.v sky130_fd_sc_hd.v} {
        set path [file join $folder $name]
        if {![file isfile $path]} {
            error "$path: no such file"
        }
        lappend arguments -l $path
    }
    return $arguments
}
