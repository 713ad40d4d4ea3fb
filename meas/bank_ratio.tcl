# Capacitance, Q and on-to-off ratio of each switched bank from its one-port S11

source [file join [file dirname [info script]] sparam.tcl]

proc bank_s11 {folder name frequency} {
    set table [sparam::read_table [file join $folder $name]]
    sparam::at $table s_1_1 $frequency
}

# S11 to C or Q, with the file named when the reading is not a lossy capacitor
proc bank_capacitance {folder name frequency} {
    set s11 [bank_s11 $folder $name $frequency]
    if {[catch {sparam::capacitance $s11 $frequency} c]} {
        error "[file join $folder $name]: $c"
    }
    return $c
}

proc bank_quality {folder name frequency} {
    set s11 [bank_s11 $folder $name $frequency]
    if {[catch {sparam::quality $s11} q]} {
        error "[file join $folder $name]: at $frequency Hz: $q"
    }
    return $q
}

proc bank_figures {folder} {
    set ble 2.45e9
    set gnss 1.575e9
    set figures {}
    foreach bank {in load} {
        set on [bank_capacitance $folder bank_${bank}_on.dat $ble]
        set off [bank_capacitance $folder bank_${bank}_off.dat $ble]
        lappend figures c${bank}_on_pf [expr {$on * 1e12}]
        lappend figures c${bank}_off_pf [expr {$off * 1e12}]
        lappend figures q_${bank}_on [bank_quality $folder bank_${bank}_on.dat $ble]
        lappend figures ratio_${bank} [expr {$on / $off}]
    }
    foreach bank {in load} {
        lappend figures q_${bank}_on_gnss [bank_quality $folder bank_${bank}_on.dat $gnss]
    }
    return $figures
}

sparam::post bank_ratio bank_figures
