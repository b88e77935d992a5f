# ============================================================================
# deck.tcl  Decks of the command benches, assembled from project files
# ============================================================================
#
# A command bench gets the kit's models and its cells as two files, and no
# run folder of signoff's making, so it writes its own decks. Project files
# that a deck includes are copied in, the $ROOT of the co-simulation path is
# resolved, and the includes of cells that the netlist already holds are left
# out, as signoff does for a plain deck.

namespace eval deck {}

proc deck::read_text {path} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Text of a project file with its project includes copied in. drop lists
# the include paths to leave out.
proc deck::inline {path root drop {depth 0}} {
    if {$depth > 8} {
        error "includes nest too deep at $path"
    }
    set lines {}
    foreach line [split [read_text [file join $root $path]] \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> target]
            && [file pathtype $target] eq "relative"} {
            if {$target in $drop} {
                lappend lines "* $target comes from the netlist"
            } else {
                lappend lines "* from $target" [inline $target $root $drop [expr {$depth + 1}]]
            }
            continue
        }
        lappend lines $line
    }
    return [string map [list {$ROOT} $root] [join $lines \n]]
}

# A deck from a project deck: its title line, the kit's models and the cells,
# then its body with the project includes copied in
proc deck::assemble {path root header netlist drop} {
    set text [inline $path $root $drop]
    set title_end [string first \n $text]
    if {$title_end < 0} {
        error "$path has no body"
    }
    return "[string range $text 0 [expr {$title_end - 1}]]\n.include $header\n.include $netlist\n[string range $text [expr {$title_end + 1}] end]\n"
}

proc deck::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The figure lines "name = number" of a tool's output, as a dictionary. A
# name that is missing or not a number fails.
proc deck::figures {text names} {
    set figures [dict create]
    foreach line [split $text \n] {
        foreach name $names {
            if {[regexp "^$name = (\\S+)\$" [string trim $line] -> value]} {
                if {![string is double -strict $value]} {
                    error "$name is not a number: $value"
                }
                dict set figures $name $value
            }
        }
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "no $name in the output"
        }
    }
    return $figures
}

# Runs ngspice on a deck in the project root and returns its output. A
# failed run, or one that reports an error, fails.
proc deck::simulate {path log} {
    set failed [catch {exec ngspice -b $path 2>@1} output]
    write $log $output
    if {$failed} {
        error "ngspice failed on [file tail $path], see $log"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error} $line]} {
            error "ngspice reports '[string trim $line]' on [file tail $path], see $log"
        }
    }
    return $output
}
