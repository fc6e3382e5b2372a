# ------------------------------------------------------------------------------
# decks.tcl    Deck writing and ngspice runs for command benches
# ------------------------------------------------------------------------------

package require Tcl 8.6
package provide chertrim::decks 1.0

namespace eval chertrim::decks {
    namespace export expand run_deck spice_init link_logic
}

# Run folder's .spiceinit: one thread, and the kit's model checks off.
proc chertrim::decks::spice_init {dir} {
    set init [open [file join $dir .spiceinit] w]
    puts $init "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10"
    close $init
}

# Links the controller's Icarus image into a run folder under a lower-case
# name, because ngspice lowers the case of d_cosim paths. run_deck points
# decks at the link.
proc chertrim::decks::link_logic {root dir} {
    set image [file join $root build logic chertrim_cal.vvp]
    if {![file readable $image]} {
        error "no logic image $image (make logic)"
    }
    set link [file join $dir chertrim_cal.vvp]
    file delete -force $link
    file link -symbolic $link $image
}

# Inlines every ".include $ROOT/..." line, as signoff does for its own decks.
proc chertrim::decks::expand {root path} {
    if {![file readable $path]} {
        error "no deck $path"
    }
    set handle [open $path r]
    set lines [split [read $handle] "\n"]
    close $handle
    set out {}
    foreach line $lines {
        if {[regexp {^\s*\.include\s+\$ROOT/(\S+)\s*$} $line -> relative]} {
            lappend out [expand $root [file join $root $relative]]
        } else {
            lappend out $line
        }
    }
    return [join $out "\n"]
}

# Writes dir/name.sp from a title, the lines in head (corner header and
# cells), then the source deck less its title line with each pair of replace
# applied, runs it, and returns the figures named in required. A replace text
# that is not in the deck, an ngspice error or a failed meas is an error.
proc chertrim::decks::run_deck {root dir name title head source required {replace {}}} {
    set body [expand $root $source]
    set body [join [lrange [split $body "\n"] 1 end] "\n"]
    foreach {from to} $replace {
        if {[string first $from $body] < 0} {
            error "run_deck: '$from' is not in [file tail $source]"
        }
    }
    set body [string map $replace $body]
    # a deck with the logic image reads the link that link_logic makes
    set body [string map [list {$ROOT/build/logic/chertrim_cal.vvp} ./chertrim_cal.vvp \
        {$ROOT} $root] $body]
    set deck [file join $dir $name.sp]
    set handle [open $deck w]
    puts $handle $title
    foreach line $head {
        puts $handle $line
    }
    puts $handle $body
    close $handle

    set log [file join $dir $name.log]
    set status [catch {exec ngspice -b $deck > $log 2>@1} message]
    set handle [open $log r]
    set text [read $handle]
    close $handle
    if {$status} {
        error "ngspice failed on $name: $message"
    }
    foreach pattern {{(?i)\merror\M} {aborted} {(?i)no convergence} {(?i)timestep too small}
            {(?i)meas[^\n]*failed}} {
        if {[regexp $pattern $text match]} {
            error "ngspice reported '$match' on $name (see $log)"
        }
    }
    return [::chertrim::measure::read_figures $log $required]
}
