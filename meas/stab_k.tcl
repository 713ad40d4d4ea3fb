# Least Rollett K and mu of the core two-port in each mode

source [file join [file dirname [info script]] sparam.tcl]

proc stab_figures {folder} {
    set least {}
    foreach band {gnss ble} {
        set table [sparam::read_table [file join $folder stab_$band.dat]]
        sparam::covers $table 0.1e9 10e9
        dict set least $band [sparam::least_stability $table]
    }
    set figures {}
    foreach band {gnss ble} {
        lappend figures kmin_$band [dict get $least $band kmin]
    }
    foreach band {gnss ble} {
        lappend figures mumin_$band [dict get $least $band mumin]
    }
    foreach band {gnss ble} {
        lappend figures fkmin_${band}_ghz [expr {[dict get $least $band fkmin] / 1e9}]
    }
    return $figures
}

sparam::post stab_k stab_figures
