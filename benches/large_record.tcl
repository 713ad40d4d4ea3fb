# Record of the large-signal runs for make large:
# tclsh benches/large_record.tcl OUT RECORD LIMIT JUNCTION_LIMIT

set number {-?[0-9.]+(?:[eE][+-]?[0-9]+)?}
set supplies [dict create]

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# exit status that the make target wrote beside a run's log, or "" when there is none
proc status {out name} {
    set path [file join $out $name.status]
    if {![file readable $path]} {
        return ""
    }
    string trim [slurp $path]
}

proc cell {table args} {
    if {[dict exists $table {*}$args]} {
        return [dict get $table {*}$args]
    }
    return -
}

proc compression_section {out} {
    global number
    set lines [list "compression at tt" "-----------------" ""]
    set log [file join $out compression spec compression tt run.log]
    set headline {}
    set table [dict create]
    if {[file readable $log]} {
        foreach line [split [slurp $log] \n] {
            if {[regexp "^(ip1db_\[a-z0-9_\]+)\\s*=\\s*($number)\\s*$" $line -> name value]} {
                lappend headline [format "    %-32s %s" $name $value]
            } elseif {[regexp "^gain_(gnss|ble)_m(\[0-9\]+)\\s*=\\s*($number)\\s*$" $line -> band magnitude value]} {
                dict set table -$magnitude $band $value
            }
        }
    }
    set failed 0
    if {[status $out compression] ne "0" || [llength $headline] == 0} {
        lappend lines "Failed: the run exited non-zero or printed no figure (see $out/compression.log)." ""
        set failed 1
    }
    if {[llength $headline] > 0} {
        lappend lines "Printed by the bench::" "" {*}$headline ""
    }
    if {[dict size $table] > 0} {
        lappend lines "Gain in dB by available input power in dBm::" ""
        lappend lines [format "    %-8s%-14s%-14s" power gnss ble]
        foreach power [lsort -real [dict keys $table]] {
            lappend lines [format "    %-8s%-14s%-14s" $power [cell $table $power gnss] [cell $table $power ble]]
        }
        lappend lines ""
    }
    return [list $failed $lines]
}

# Every run of the stress sweep lies in a folder CORNER_cross_1.0_power_P of its own.
proc stress_runs {out} {
    global number
    set runs [dict create]
    foreach folder [glob -nocomplain -directory [file join $out stress spec stress] -type d *] {
        # The stress row sets the supply, so its value may stand in the folder name too.
        set name [file tail $folder]
        set supply ""
        if {[regexp "_vdd_($number)" $name -> supply]} {
            regsub "_vdd_$supply" $name "" name
        }
        if {![regexp "^(\[a-z_\]+)_cross_1\\.0_power_($number)$" $name -> corner power]} {
            error "unexpected run folder $folder"
        }
        if {$supply ne ""} {
            dict set ::supplies $corner $supply
        }
        set power [expr {double($power)}]
        set log [file join $folder run.log]
        dict set runs $corner $power {}
        if {![file readable $log]} {
            continue
        }
        foreach line [split [slurp $log] \n] {
            if {[regexp "^(worst|gain|junction)_(\[a-z_\]+?)_(\[mp\])\[0-9\]+_(v|db)\\s*=\\s*($number)\\s*$" $line -> quantity run sign unit value]} {
                dict set runs $corner $power $quantity $run $value
            } elseif {[regexp {^highest pair in the ([a-z_]+) run at .* dBm: ([a-z0-9_]+)$} $line -> run device]} {
                dict set runs $corner $power leader $run $device
            }
        }
    }
    return $runs
}

# greatest junction forward bias of the run kinds at one corner and power, or - if any is missing
proc junction_cell {runs corner power kinds} {
    set highest -
    foreach kind $kinds {
        set value [cell $runs $corner $power junction $kind]
        if {$value eq "-"} {
            return -
        }
        if {$highest eq "-" || $value > $highest} {
            set highest $value
        }
    }
    return $highest
}

proc stress_section {out limit junction_limit} {
    set kinds {gnss ble gnss_tone_ble_mode ble_tone_gnss_mode}
    set lines [list "stress at every corner" "----------------------" ""]
    set runs [stress_runs $out]
    set failed 0
    # The sweep exits non-zero whenever a run passes the limit, so only a run that printed no
    # figure counts as failed.
    if {[dict size $runs] == 0} {
        lappend lines "Failed: the sweep left no run (see $out/stress.log)." ""
        set failed 1
    }

    # A power is rated for a run kind while every corner holds both limits there and below.
    set rated [dict create]
    foreach kind $kinds {
        dict set rated $kind none
    }
    set powers [lsort -real -unique [concat {*}[lmap corner [dict keys $runs] {dict keys [dict get $runs $corner]}]]]
    foreach kind $kinds {
        foreach power $powers {
            set held 1
            foreach corner [dict keys $runs] {
                set value [cell $runs $corner $power worst $kind]
                set junction [cell $runs $corner $power junction $kind]
                if {$value eq "-" || $value > $limit || $junction eq "-" || $junction > $junction_limit} {
                    set held 0
                }
            }
            if {!$held} {
                break
            }
            dict set rated $kind $power
        }
    }
    lappend lines "Highest swept power in dBm at which every pair of every MOSFET holds $limit V, and" \
        "every junction is forward biased by at most $junction_limit V, at every corner, at that power" \
        "and every lower one::" ""
    foreach kind $kinds {
        set power [dict get $rated $kind]
        lappend lines [format "    %-24s %s" $kind [expr {$power eq "none" ? $power : [format %g $power]}]]
    }
    lappend lines ""

    foreach corner [lsort [dict keys $runs]] {
        set supply ""
        if {[dict exists $::supplies $corner]} {
            set supply " with vdd at [dict get $::supplies $corner] V"
        }
        lappend lines "At $corner$supply, the worst pair and the most forward junction over the run kinds in V," \
            "and the gain in dB, by available power in dBm::" ""
        set header [format "    %-8s" power]
        foreach kind $kinds {
            append header [format "%-22s" $kind]
        }
        lappend lines [string trimright "$header[format %-10s junction][format %-10s gain_gnss][format %-10s gain_ble]leading_device"]
        foreach power [lsort -real [dict keys [dict get $runs $corner]]] {
            set row [format "    %-8s" [format %g $power]]
            set missing 0
            foreach kind $kinds {
                set value [cell $runs $corner $power worst $kind]
                if {$value eq "-"} {
                    set missing 1
                }
                append row [format "%-22s" $value]
            }
            set junction [junction_cell $runs $corner $power $kinds]
            if {$junction eq "-"} {
                set missing 1
            }
            if {$junction ne "-"} {
                set junction [format %.3f $junction]
            }
            append row [format "%-10s" $junction]
            foreach band {gnss ble} {
                set gain [cell $runs $corner $power gain $band]
                append row [format "%-10s" [expr {$gain eq "-" ? "-" : [format %.2f $gain]}]]
            }
            set leaders [lsort -unique [list [cell $runs $corner $power leader gnss] [cell $runs $corner $power leader ble]]]
            lappend lines [string trimright "$row[join $leaders ,]"]
            if {$missing} {
                incr failed
            }
        }
        lappend lines ""
    }
    if {$failed > 0} {
        lappend lines "A dash marks a run that printed no figure." ""
    }
    return [list $failed $lines]
}

proc main {argv} {
    if {[llength $argv] != 4 || ![string is double -strict [lindex $argv 2]]
            || ![string is double -strict [lindex $argv 3]]} {
        error "usage: tclsh benches/large_record.tcl OUT RECORD LIMIT JUNCTION_LIMIT"
    }
    lassign $argv out record limit junction_limit
    set lines [list "Large-signal runs" "=================" "" \
        "Generated by \`make large\` from the runs named below, whole LNA with its package" \
        "(1 nH a pin for compression, 1.5 nH for stress). lna_core, bank_in and bank_load are" \
        "simulated from their extracted layouts, and the bias, the buffer and band_ctrl as" \
        "schematics. Run folders are under $out. Do not edit by hand." ""]
    set failed 0
    foreach section [list [compression_section $out] [stress_section $out $limit $junction_limit]] {
        lassign $section count text
        incr failed $count
        lappend lines {*}$text
    }
    set channel [open $record w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    if {$failed > 0} {
        error "$failed runs failed, recorded in $record"
    }
}

if {[catch {main $argv} message]} {
    puts stderr "large_record: $message"
    exit 1
}
