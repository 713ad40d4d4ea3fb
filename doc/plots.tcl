# Generates the datasheet's PNGs in doc/plots: make plots (tclsh doc/plots.tcl ?options? RUN ...)

set root [file dirname [file dirname [file normalize [info script]]]]
set usage "usage: tclsh doc/plots.tcl ?-plots sparam,noise,two_tone,layout? ?-out FOLDER?\
    ?-gnss TABLE? ?-ble TABLE? ?-layout FOLDER? ?-scratch FOLDER? RUN_FOLDER ..."

set settings [dict create \
    -plots {sparam noise two_tone layout} \
    -out [file join $root doc plots] \
    -gnss [file join $root build iip3 tt_gnss.dat] \
    -ble [file join $root build iip3 tt_ble.dat] \
    -layout [file join $root build layout] \
    -scratch [file join $root build plots]]
set corner_colours {tt #000000 ss_hot #d62728 ss_cold #1f77b4 ff_cold #2ca02c}
set other_colours {#9467bd #8c564b #e377c2 #7f7f7f}

# bands, centres and the specification's limits
set gnss_band {1.565 1.585}
set ble_band {2.400 2.480}
set centres {1.575 2.45}
set s21_least 11
set s11_most -7
set nf_most 5.0

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

# A path under the project's root is shown from the root.
proc shown {path} {
    set path [file normalize $path]
    if {[string first "$::root/" $path] == 0} {
        return [string range $path [string length "$::root/"] end]
    }
    return $path
}

# arguments
set runs {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set word [lindex $argv $index]
    if {[dict exists $settings $word]} {
        incr index
        if {$index >= [llength $argv]} {
            fail "$word needs a value\n$usage"
        }
        set value [lindex $argv $index]
        if {$word eq "-plots"} {
            set value [split $value ,]
        }
        dict set settings $word $value
    } elseif {[string match -* $word]} {
        fail "unknown option $word\n$usage"
    } else {
        lappend runs $word
    }
}
set plots [dict get $settings -plots]
foreach plot $plots {
    if {$plot ni {sparam noise two_tone layout}} {
        fail "unknown plot '$plot'\n$usage"
    }
}
if {[llength $plots] == 0} {
    fail "no plot asked for\n$usage"
}
if {("sparam" in $plots || "noise" in $plots) && [llength $runs] == 0} {
    fail "the sparam and noise plots need at least one run folder of the curves bench\n$usage"
}

# A finite number, NaN and Inf excluded
proc number {value} {
    if {![string is double -strict $value] || [catch {expr {abs($value) < 1e300}} finite]} {
        return 0
    }
    return $finite
}

# Reads a wrdata table whose first line names its columns, and returns a dict of columns.
proc read_wrdata {path wanted} {
    if {![file isfile $path]} {
        fail "$path is missing (run the curves bench)"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach name $wanted {
        if {$name ni $names} {
            fail "$path has no column $name (header: $names)"
        }
    }
    set columns [dict create]
    set line_number 1
    foreach text [lrange $lines 1 end] {
        incr line_number
        set line [regexp -all -inline {\S+} $text]
        if {[llength $line] != [llength $names]} {
            fail "$path:$line_number has [llength $line] fields, not [llength $names]"
        }
        foreach name $names value $line {
            if {![number $value]} {
                fail "$path:$line_number: '$value' is not a number"
            }
            dict lappend columns $name $value
        }
    }
    if {![dict exists $columns [lindex $wanted 0]] || [llength [dict get $columns [lindex $wanted 0]]] < 2} {
        fail "$path holds fewer than two rows"
    }
    return $columns
}

# Corner, conditions and the blocks' provenance of one run folder
proc read_run {folder} {
    foreach name {run.sp cells.spice} {
        if {![file isfile [file join $folder $name]]} {
            fail "$folder has no $name, so it is not a run folder of signoff"
        }
    }
    set channel [open [file join $folder run.sp]]
    set title [gets $channel]
    close $channel
    if {![regexp {^\* run at ([^,]+, [^,]+ V, [^,]+ C)} $title -> conditions]} {
        fail "[file join $folder run.sp] does not begin with '* run at PROCESS, VDD V, TEMP C'"
    }
    set corner [file tail [file normalize $folder]]
    if {[string first "$corner, " $conditions] == 0} {
        set conditions [string range $conditions [string length "$corner, "] end]
    }

    set extracted {}
    set schematic {}
    set channel [open [file join $folder cells.spice]]
    set previous ""
    while {[gets $channel line] >= 0} {
        if {[regexp {^\.subckt\s+(\S+)} $line -> cell]} {
            if {[regexp "^\\* $cell, extracted by Magic" $previous]} {
                lappend extracted $cell
            } else {
                lappend schematic $cell
            }
        }
        set previous $line
    }
    close $channel
    if {[llength $extracted] + [llength $schematic] == 0} {
        fail "[file join $folder cells.spice] holds no cells"
    }
    dict create folder $folder corner $corner conditions $conditions \
        extracted $extracted schematic $schematic
}

proc corner_colour {corner index} {
    if {[dict exists $::corner_colours $corner]} {
        return [dict get $::corner_colours $corner]
    }
    lindex $::other_colours [expr {$index % [llength $::other_colours]}]
}

# Every run in one plot must come from the same netlists.
proc provenance {runs} {
    set first [lindex $runs 0]
    foreach run $runs {
        foreach key {extracted schematic} {
            if {[lsort [dict get $run $key]] ne [lsort [dict get $first $key]]} {
                fail "[dict get $run folder] and [dict get $first folder] differ in their $key cells"
            }
        }
    }
    set text ""
    if {[llength [dict get $first extracted]] > 0} {
        append text "extracted layout of [join [dict get $first extracted] {, }]"
    }
    if {[llength [dict get $first schematic]] > 0} {
        if {$text ne ""} {
            append text ", "
        }
        append text "schematic of [join [dict get $first schematic] {, }]"
    }
    set folders {}
    foreach run $runs {
        lappend folders [file tail [dict get $run folder]]
    }
    set parent [shown [file dirname [dict get $first folder]]]
    return "signoff sim, bench curves, $text\\nruns $parent/\{[join $folders ,]\}"
}

# Runs gnuplot on a script, and fails on any message, because gnuplot only warns when it
# skips a data set.
proc gnuplot {script path} {
    if {[auto_execok gnuplot] eq ""} {
        fail "gnuplot is not installed (Debian package gnuplot-nox)"
    }
    if {[catch {exec gnuplot << $script 2>@1} output] || [string trim $output] ne ""} {
        file delete $path
        fail "gnuplot on [shown $path]: $output"
    }
}

proc datablock {name xs ys} {
    set text "\$$name << EOD\n"
    foreach x $xs y $ys {
        append text "$x $y\n"
    }
    append text "EOD\n"
}

proc terminal {path height} {
    return "set terminal pngcairo size 640,$height font 'sans,9' noenhanced\nset output '$path'\n"
}

# shaded bands with their names
proc bands {} {
    set text ""
    foreach {band name} [list $::gnss_band "GNSS L1" $::ble_band "BLE"] {
        lassign $band low high
        append text "set object rectangle from $low, graph 0 to $high, graph 1\
            behind fillcolor rgb '#e8e8e8' fillstyle solid noborder\n"
        append text "set label '$name' at [expr {($low + $high) / 2}], graph 0.96 center\n"
    }
    return $text
}

# A limit across each band is a line over it, and one at the centres a triangle pointing to
# the side that meets it.
proc limit_lines {limit kind title} {
    set text "\$limit << EOD\n"
    if {$kind eq "band"} {
        foreach band [list $::gnss_band $::ble_band] {
            append text "[lindex $band 0] $limit\n[lindex $band 1] $limit\n\n"
        }
        set style "with lines linecolor rgb '#ff7f0e' linewidth 4"
    } else {
        foreach centre $::centres {
            append text "$centre $limit\n"
        }
        set shape [expr {$kind eq "least" ? 9 : 11}]
        set style "with points linecolor rgb '#ff7f0e' pointtype $shape pointsize 1.6"
    }
    append text "EOD\n"
    list $text "\$limit $style title '$title'"
}

# provenance of a plot, in small print above its title
proc source_note {text} {
    return "set tmargin 5\nset label \"$text\" at screen 0.01, screen 0.975 left font 'sans,7'\n"
}

# One PNG of the columns gnss_column and ble_column of every run, against frequency in GHz.
proc frequency_plot {runs file gnss_column ble_column settings} {
    dict with settings {}
    set script [terminal $path 480]
    append script "set title '$title'\nset xlabel 'Frequency (GHz)'\nset ylabel '$ylabel'\n"
    append script "set xrange \[$xlow:$xhigh\]\nset yrange \[$yrange\]\nset grid\n"
    append script "set key outside below center vertical Left reverse maxrows 4 samplen 3 width 0 font ',8'\n"
    append script [bands]
    lassign [limit_lines $limit $limit_kind $limit_title] block limit_plot
    append script $block
    append script [source_note [provenance $runs]]

    set lines {}
    set index 0
    foreach run $runs {
        set data [read_wrdata [file join [dict get $run folder] $file] [list frequency $gnss_column $ble_column]]
        set gigahertz {}
        foreach hertz [dict get $data frequency] {
            lappend gigahertz [expr {$hertz / 1e9}]
        }
        append script [datablock gnss$index $gigahertz [dict get $data $gnss_column]]
        append script [datablock ble$index $gigahertz [dict get $data $ble_column]]
        set colour [corner_colour [dict get $run corner] $index]
        lappend lines "\$gnss$index with lines linecolor rgb '$colour' linewidth 1.5 dashtype 1\
            title '[dict get $run corner] ([dict get $run conditions])'"
        lappend lines "\$ble$index with lines linecolor rgb '$colour' linewidth 1.5 dashtype 2 notitle"
        incr index
    }
    lappend lines "NaN with lines linecolor rgb '#555555' dashtype 1 title 'GNSS mode (band low)'"
    lappend lines "NaN with lines linecolor rgb '#555555' dashtype 2 title 'BLE mode (band high)'"
    lappend lines $limit_plot
    append script "plot [join $lines ", \\\n    "]\n"
    gnuplot $script $path
    puts "plots: wrote [shown $path]"
}

file mkdir [dict get $settings -out]
set out [dict get $settings -out]

# runs of the curves bench
set run_list {}
if {"sparam" in $plots || "noise" in $plots} {
    foreach folder $runs {
        lappend run_list [read_run $folder]
    }
}

# S21 and S11
if {"sparam" in $plots} {
    frequency_plot $run_list curves_sp.dat s21_gnss_db s21_ble_db [dict create \
        path [file join $out s21.png] title "S21 of the LNA with its package" \
        ylabel "S21 (dB)" xlow 1.0 xhigh 3.2 yrange "-20:35" \
        limit $s21_least limit_kind least limit_title "limit at the centre, at least $s21_least dB"]
    frequency_plot $run_list curves_sp.dat s11_gnss_db s11_ble_db [dict create \
        path [file join $out s11.png] title "S11 of the LNA with its package" \
        ylabel "S11 (dB)" xlow 1.0 xhigh 3.2 yrange "-30:0" \
        limit $s11_most limit_kind band limit_title "limit across the band, at most $s11_most dB"]
}

# noise figure
if {"noise" in $plots} {
    frequency_plot $run_list curves_noise.dat nf_gnss_db nf_ble_db [dict create \
        path [file join $out nf.png] title "Noise figure of the LNA with its package, from .noise" \
        ylabel "NF (dB), 50 ohm source at 290 K" xlow 1.2 xhigh 3.0 yrange "0:12" \
        limit $nf_most limit_kind most limit_title "limit at the centre, at most $nf_most dB"]
}

# two-tone tables of the model
# Reads pin_dbm pfund_dbm pim3_dbm rows under '#' lines, sorted by input power.
proc read_two_tone {path} {
    if {![file isfile $path]} {
        fail "[shown $path] is missing: the two-tone tables of the Verilog-A model come from make iip3"
    }
    set channel [open $path]
    set rows {}
    set line_number 0
    set header 0
    while {[gets $channel text] >= 0} {
        incr line_number
        if {[string match #* [string trim $text]]} {
            incr header
            continue
        }
        set line [regexp -all -inline {\S+} $text]
        if {[llength $line] == 0} {
            continue
        }
        if {[llength $line] != 3} {
            close $channel
            fail "$path:$line_number has [llength $line] fields, not pin_dbm pfund_dbm pim3_dbm"
        }
        foreach value $line {
            if {![number $value]} {
                close $channel
                fail "$path:$line_number: '$value' is not a number"
            }
        }
        lappend rows $line
    }
    close $channel
    if {$header == 0} {
        fail "$path has no '#' header line"
    }
    if {[llength $rows] < 3} {
        fail "$path holds fewer than three rows"
    }
    lsort -real -index 0 $rows
}

# Slope and intercept of a least-squares line
proc fit {xs ys} {
    set count [llength $xs]
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set slope [expr {($count * $sxy - $sx * $sy) / ($count * $sxx - $sx * $sx)}]
    list $slope [expr {($sy - $slope * $sx) / $count}]
}

# The lines of slope 1 and 3 go through the mean of the points in the lowest 10 dB of input
# power, which must follow those slopes within 0.2 and 0.3 dB/dB.
proc intercept {path rows} {
    set lowest [lindex $rows 0 0]
    set pins {}; set funds {}; set products {}
    foreach row $rows {
        lassign $row pin fund product
        if {$pin <= $lowest + 10} {
            lappend pins $pin
            lappend funds $fund
            lappend products $product
        }
    }
    if {[llength $pins] < 2} {
        fail "$path has fewer than two rows in its lowest 10 dB of input power"
    }
    set fund_slope [lindex [fit $pins $funds] 0]
    set product_slope [lindex [fit $pins $products] 0]
    if {abs($fund_slope - 1) > 0.2 || abs($product_slope - 3) > 0.3} {
        fail [format "%s: the lowest 10 dB of input power rise at %.2f and %.2f dB/dB, not 1 and 3,\
            so no intercept can be drawn" $path $fund_slope $product_slope]
    }
    set gain 0.0
    set offset 0.0
    foreach pin $pins fund $funds product $products {
        set gain [expr {$gain + double($fund - $pin) / [llength $pins]}]
        set offset [expr {$offset + double($product - 3 * $pin) / [llength $pins]}]
    }
    set iip3 [expr {($gain - $offset) / 2}]
    dict create gain $gain offset $offset iip3 $iip3 oip3 [expr {$iip3 + $gain}]
}

if {"two_tone" in $plots} {
    foreach band {gnss ble} name {GNSS BLE} centre {{1.575 GHz} {2.45 GHz}} {
        set path [dict get $settings -$band]
        set rows [read_two_tone $path]
        set line [intercept $path $rows]
        dict with line {}
        puts [format "plots: %s two-tone iip3_dbm = %.2f oip3_dbm = %.2f (%s)" $band $iip3 $oip3 [shown $path]]

        set pins {}; set funds {}; set products {}
        foreach row $rows {
            lassign $row pin fund product
            lappend pins $pin
            lappend funds $fund
            lappend products $product
        }
        set low [lindex $pins 0]
        set high [expr {max([lindex $pins end], $iip3) + 5}]

        set output [file join $out two_tone_$band.png]
        set script [terminal $output 440]
        append script "set title 'Two-tone test of the Verilog-A model, $name mode, tones near $centre'\n"
        append script "set xlabel 'Available input power of each tone (dBm)'\nset ylabel 'Output power (dBm)'\n"
        append script "set xrange \[$low:$high\]\nset grid\nset key left top\n"
        append script [format "set label 'IIP3 = %.1f dBm' at %g, %g right offset -1, 1\n" $iip3 $iip3 $oip3]
        append script "set object circle at $iip3, $oip3 size char 0.4 fillstyle solid fillcolor rgb '#000000'\n"
        append script [source_note "Verilog-A model, table [shown $path]\\nextrapolated from the lowest 10 dB of input power"]
        append script [datablock fund $pins $funds]
        append script [datablock product $pins $products]
        append script "plot \$fund with linespoints linecolor rgb '#1f77b4' pointtype 7 pointsize 0.6\
            title 'fundamental', \\\n"
        append script "    \$product with linespoints linecolor rgb '#d62728' pointtype 5 pointsize 0.6\
            title 'third-order product', \\\n"
        append script "    x + $gain with lines linecolor rgb '#1f77b4' dashtype 2 notitle, \\\n"
        append script "    3 * x + $offset with lines linecolor rgb '#d62728' dashtype 2 notitle\n"
        gnuplot $script $output
        puts "plots: wrote [shown $output]"
    }
}

# drawn layouts
# KLayout has no Tcl, so a short Python macro renders each GDS with the PDK's layer colours,
# and gnuplot puts axes in microns around it.
set macro {
import pya
layout = pya.Layout()
layout.read(gds)
box = layout.top_cell().dbbox()
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
scale = float(pixels) / max(box.width(), box.height())
width = int(round(box.width() * scale))
height = int(round(box.height() * scale))
view.save_image_with_options(png, width, height, 0, 1, 0, box, False)
print("box %.3f %.3f %.3f %.3f %d %d" % (box.left, box.bottom, box.right, box.top, width, height))
}
if {"layout" in $plots} {
    if {[auto_execok klayout] eq ""} {
        fail "klayout is not installed"
    }
    if {![info exists env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set, so the layer colours of sky130A cannot be found"
    }
    set properties [file join $env(PDK_ROOT) sky130A libs.tech klayout tech sky130A.lyp]
    if {![file isfile $properties]} {
        fail "$properties is missing"
    }
    set scratch [dict get $settings -scratch]
    file mkdir $scratch
    set channel [open [file join $scratch layout_view.py] w]
    puts $channel $macro
    close $channel

    foreach cell {lna_core bank_in bank_load} {
        set gds [file join [dict get $settings -layout] $cell.gds]
        if {![file isfile $gds]} {
            fail "$gds is missing (make layout)"
        }
        set raw [file join $scratch $cell.png]
        file delete $raw
        if {[catch {exec klayout -zz -rd gds=$gds -rd lyp=$properties -rd png=$raw -rd pixels=520 \
                -r [file join $scratch layout_view.py] 2>@1} output]} {
            fail "klayout on $gds: $output"
        }
        if {![regexp {box (\S+) (\S+) (\S+) (\S+) (\d+) (\d+)} $output -> left bottom right top width height]
                || ![file isfile $raw]} {
            fail "klayout on $gds wrote no image: $output"
        }
        set xstep [expr {($right - $left) / $width}]
        set ystep [expr {($top - $bottom) / $height}]

        set output [file join $out layout_$cell.png]
        set script [terminal $output 560]
        append script [format "set title '%s, drawn layout, %.1f x %.1f um'\n" $cell \
            [expr {$right - $left}] [expr {$top - $bottom}]]
        append script "set xlabel 'x (um)'\nset ylabel 'y (um)'\nset size ratio -1\nunset key\n"
        append script "set xrange \[$left:$right\]\nset yrange \[$bottom:$top\]\nset tics out\n"
        append script [source_note "KLayout view of [shown $gds] (make layout), layer colours of the PDK's sky130A.lyp"]
        append script "plot '$raw' binary filetype=png dx=$xstep dy=$ystep\
            origin=([expr {$left + $xstep / 2}],[expr {$bottom + $ystep / 2}]) with rgbimage\n"
        gnuplot $script $output
        puts "plots: wrote [shown $output]"
    }
}
