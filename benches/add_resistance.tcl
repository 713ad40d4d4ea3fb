# Copies the cells and signoff/lna.toml into FOLDER with the hand-estimated resistances that
# no simulation holds: tclsh add_resistance.tcl FOLDER GATE_OHM STRAP_IN_OHM STRAP_LOAD_OHM

if {[llength $argv] != 4} {
    puts stderr "usage: tclsh add_resistance.tcl FOLDER GATE_OHM STRAP_IN_OHM STRAP_LOAD_OHM"
    exit 1
}
lassign $argv folder gate strap_in strap_load
foreach value [list $gate $strap_in $strap_load] {
    if {![string is double -strict $value] || $value < 0} {
        puts stderr "add_resistance: '$value' is not a resistance in ohm"
        exit 1
    }
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spill {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Each edit must match exactly once, so that a renamed device stops the run.
proc edit {text pattern replacement where} {
    set count [regsub -all -line -- $pattern $text $replacement text]
    if {$count != 1} {
        puts stderr "add_resistance: $where: '$pattern' matched $count times, not once"
        exit 1
    }
    return $text
}

file delete -force $folder
file mkdir [file join $folder cells]
foreach path [glob cells/*.spice] {
    file copy $path [file join $folder cells]
}

# M1's gate poly and contacts, in series with the gate
set path [file join $folder cells lna_core.spice]
set text [slurp $path]
set text [edit $text {^(xm1 dm) g (s s )} {\1 g_poly \2} lna_core]
set text [edit $text {^\.ends lna_core} "rgate g g_poly $gate\n.ends lna_core" lna_core]
spill $path $text

# each bank's straps, in series with its path from top
foreach {bank value} [list bank_in $strap_in bank_load $strap_load] {
    set path [file join $folder cells $bank.spice]
    set text [slurp $path]
    set text [edit $text {^(xctop drain) top } {\1 top_strap } $bank]
    set text [edit $text "^\\.ends $bank" "rstrap top_strap top $value\n.ends $bank" $bank]
    spill $path $text
}

set text [slurp signoff/lna.toml]
set text [edit $text {^schematic = "cells/\{cell\}\.spice"$} "schematic = \"$folder/cells/{cell}.spice\"" lna.toml]
spill [file join $folder lna.toml] $text
