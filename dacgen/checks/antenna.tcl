# ------------------------------------------------------------------------------
# antenna.tcl  Magic antenna check of one top cell
# ------------------------------------------------------------------------------
# Run in an empty folder with DACGEN_GDS, DACGEN_TOP and DACGEN_REPORT set:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc antenna.tcl
# Extraction files are written to the current folder.

crashbackups stop
drc off

# Magic prints through the Tcl command puts, so antennacheck's messages are
# caught by a wrapper while the check runs, and passed on to the log as well.
rename puts tcl_puts
set listening 0
set heard ""

proc puts {args} {
    if {$::listening && [llength $args] == 3 && [lindex $args 0] eq "-nonewline"
            && [lindex $args 1] in {stdout stderr}} {
        append ::heard [lindex $args 2]
    }
    tcl_puts {*}$args
}

set report [open $env(DACGEN_REPORT) w]

proc record {line} {
    tcl_puts $::report $line
    flush $::report
}

# ------------------------------------------------------------------------------
# Net under an antenna rectangle
# ------------------------------------------------------------------------------

set plane_layers {locali locali metal1 metal1 metal2 metal2 metal3 metal3 metal4 metal4 metal5 metal5}

proc net_at {plane x1 y1 x2 y2} {
    select clear
    box values $x1 $y1 $x2 $y2
    if {[dict exists $::plane_layers $plane]} {
        select area [dict get $::plane_layers $plane]
    } else {
        select area
    }
    if {[catch {getnode} names] || [string trim $names] eq ""} {
        return "?"
    }
    return [string trim $names]
}

# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

set gds $env(DACGEN_GDS)
set top $env(DACGEN_TOP)
record "antenna check $top"
record "gds $gds"

if {[catch {
    if {![file readable $gds]} {
        error "cannot read $gds"
    }
    gds read $gds
    # Magic would load a cell of a name that it lacks as a new, empty cell.
    if {[cellname list exists $top] eq "0"} {
        error "no cell $top in $gds"
    }
    load $top
    select top cell
    expand
    units internal
    record "scale [cif scale out]"

    # extraction, connectivity only
    extract no all
    extract do local
    extract all
    feedback clear

    set listening 1
    antennacheck debug
    antennacheck
    set listening 0
    set violations {}
    set plane ""
    foreach line [split $heard "\n"] {
        if {[string trim $line] eq ""} {
            continue
        }
        record "output $line"
        regexp {^Antenna violation detected at plane (\S+)} $line -> plane
        if {[regexp {^Antenna rect \((-?\d+) (-?\d+)\) to \((-?\d+) (-?\d+)\)} $line -> x1 y1 x2 y2]} {
            lappend violations [list $plane $x1 $y1 $x2 $y2]
        }
    }
    record "feedback [feedback count]"
    set index 0
    foreach violation $violations {
        record "net [incr index] [net_at {*}$violation]"
    }

    # gate nets, from a flat netlist of the same extraction
    ext2spice hierarchy off
    ext2spice format ngspice
    ext2spice cthresh infinite
    ext2spice rthresh infinite
    ext2spice -o gates.spice
    set handle [open gates.spice]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text " " text
    set devices 0
    set gates [dict create]
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match {[XxMm]*} [lindex $words 0]] && [string match *fet* [lindex $words 5]]} {
            incr devices
            dict set gates [lindex $words 2] 1
        }
    }
    record "devices $devices"
    record "gate nets [dict size $gates]"
} problem]} {
    record "error [string map {"\n" " "} $problem]"
} else {
    record "end of antenna check"
}

close $report
quit -noprompt
