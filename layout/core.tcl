# ---------------------------------------------------------------------------
# core.tcl -- multiplier core layout, placed and routed from the netlist
# ---------------------------------------------------------------------------

if {![info exists netlist]} {set netlist build/lvs/core.spice}
if {![info exists output]} {set output build/layout/core.gds}
set top core

# ===========================================================================
# Settings (um)
# ===========================================================================
set row_width      150.0
set unit_gap       0.5
set group_gap      1.5
set row_start      1.0
set tap_y          -0.65
set dnw_margin     1.6
set stub_width     0.28
set track_width    0.34
set track_pitch    0.7
set trunk_pitch    0.8
set trunk_width    0.34
set power_width    1.6
set channel_margin 0.6
set segment_length 25.0
set max_finger     10.0
set mim_gap        3.0
set mim_exit       1.8
set mim_cover      10
set mim_clearance  1.6
set res_tap_y      -0.85

# ===========================================================================
# Drawing helpers
# ===========================================================================
proc um {value} {
    return [format %.3fum [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1   [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2   [expr {$x - 0.14}] [expr {$y - 0.18}] [expr {$x + 0.14}] [expr {$y + 0.18}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2   [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3   [expr {$x - 0.19}] [expr {$y - 0.17}] [expr {$x + 0.19}] [expr {$y + 0.17}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}]  [expr {$y - 0.16}]  [expr {$x + 0.16}]  [expr {$y + 0.16}]
    rect m3   [expr {$x - 0.19}]  [expr {$y - 0.16}]  [expr {$x + 0.19}]  [expr {$y + 0.16}]
    rect m4   [expr {$x - 0.17}]  [expr {$y - 0.17}]  [expr {$x + 0.17}]  [expr {$y + 0.17}]
}

# A gate contact's metal1 is only 0.23 high, so the via sits 0.05 above its
# centre and its metal grows upwards, away from the diffusion contacts.
proc gate_via {x y} {
    set y [expr {$y + 0.05}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2   [expr {$x - 0.14}] [expr {$y - 0.18}] [expr {$x + 0.14}] [expr {$y + 0.18}]
}

# li to metal2 on a tap or ring
proc tie {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1   [expr {$x - 0.145}] [expr {$y - 0.18}]  [expr {$x + 0.145}] [expr {$y + 0.18}]
    via1 $x $y
}

# Tap strip along a row: contact, li and tap diffusion
proc tap {type x0 x1 y} {
    set contact [dict get {p psc n nsc} $type]
    set diffusion [dict get {p psd n nsd} $type]
    rect $contact $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
    rect li [expr {$x0 - 0.08}] [expr {$y - 0.085}] [expr {$x1 + 0.08}] [expr {$y + 0.085}]
    rect $diffusion [expr {$x0 - 0.12}] [expr {$y - 0.145}] [expr {$x1 + 0.12}] [expr {$y + 0.145}]
}

# Bounding box of one layer inside the current cell, in um
proc extent {layer {area {-500 -500 500 500}}} {
    lassign $area x0 y0 x1 y1
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    select clear
    select area $layer
    set found [select bbox]
    select clear
    if {[lindex $found 2] - [lindex $found 0] <= 1} {return {}}
    return [lmap value $found {expr {$value * 0.005}}]
}

# ===========================================================================
# Netlist: subcircuits, flattened to kit devices
# ===========================================================================
proc read_netlist {path} {
    set file [open $path]
    set text [read $file]
    close $file
    set lines {}
    foreach raw [split $text \n] {
        set raw [string trim $raw]
        if {$raw eq "" || [string index $raw 0] eq "*"} continue
        if {[string index $raw 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $raw 1 end]"
        } else {
            lappend lines $raw
        }
    }
    set subckts [dict create]
    set current ""
    foreach line $lines {
        regsub -all {'[^']*'} $line 0 line
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set current [string tolower [lindex $words 1]]
            set ports [lsearch -all -inline -not [lrange $words 2 end] *=*]
            dict set subckts $current [dict create ports $ports elements {}]
        } elseif {$first eq ".ends"} {
            set current ""
        } elseif {$current ne "" && [string index $first 0] ne "."} {
            dict with subckts $current {lappend elements $words}
        }
    }
    return $subckts
}

proc flatten {subckts name prefix map} {
    set found {}
    foreach words [dict get $subckts $name elements] {
        set element [lindex $words 0]
        set nodes {}
        set values [dict create]
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                dict set values [string tolower $key] $value
            } else {
                lappend nodes $word
            }
        }
        set model [lindex $nodes end]
        set nets {}
        foreach node [lrange $nodes 0 end-1] {
            if {[dict exists $map $node]} {
                lappend nets [dict get $map $node]
            } else {
                lappend nets $prefix$node
            }
        }
        set child [string tolower $model]
        if {[dict exists $subckts $child]} {
            set inner [dict create]
            foreach port [dict get $subckts $child ports] net $nets {
                dict set inner $port $net
            }
            lappend found {*}[flatten $subckts $child $prefix$element/ $inner]
            continue
        }
        regsub {^sky130_fd_pr__} [string tolower $model] {} kit
        regsub {_[0-9]p[0-9]+$} $kit {} kit
        set block [lindex [split $prefix$element /] 0]
        if {![string match */* $prefix$element]} {set block top}
        lappend found [dict create name $prefix$element block $block model $kit nets $nets values $values]
    }
    return $found
}

set subckts [read_netlist $netlist]
set ports [dict get $subckts $top ports]
set port_map [dict create]
foreach port $ports {dict set port_map $port $port}
set devices [flatten $subckts $top "" $port_map]
set supply [lindex $ports 0]
set ground [lindex $ports 1]
puts "[llength $devices] devices, ports $ports"

# ===========================================================================
# Matched groups
# ===========================================================================
# Devices of one block with the same model, body, finger and length form a
# group.  Each device is cut into units of two fingers (one where the
# fingers are odd or short), and the group is laid as a mirrored sequence:
# half of each device's units on the left in proportion, the odd ones in the
# middle, the left half reversed on the right, and, where the group holds
# more than one device, a dummy unit tied to the body at each end of every
# row it takes.  Mirrors, the CCII's output device with its Z copies, the X
# source with the 2 IS source and the squarer pairs come out common-centroid
# this way, and the CCII's lvt pair, two devices of equal units, comes out
# interdigitated (ABAB...BABA).
proc value {values key} {
    set text [string tolower [dict get $values $key]]
    regsub {u$} $text {} text
    return [expr {double($text)}]
}

proc centroid {labels} {
    set counts [dict create]
    foreach label $labels {dict incr counts $label}
    set left {}
    set middle {}
    set placed [dict create]
    set half [dict create]
    dict for {label count} $counts {
        dict set half $label [expr {$count / 2}]
        dict set placed $label 0
        if {$count % 2} {lappend middle $label}
    }
    set total 0
    dict for {label count} $half {incr total $count}
    for {set n 0} {$n < $total} {incr n} {
        set best ""
        dict for {label count} $half {
            if {[dict get $placed $label] >= $count} continue
            set next [expr {([dict get $placed $label] + 0.5) / $count}]
            if {$best eq "" || $next < $best_next} {
                set best $label
                set best_next $next
            }
        }
        lappend left $best
        dict incr placed $best
    }
    return [concat $left $middle [lreverse $left]]
}

# A sequence wider than a row is folded into rows of mirrored lengths.  Row k
# then holds the reverse of row n - 1 - k, so the array stays point
# symmetric and every device keeps its centroid in the middle.
proc split_sequence {sequence unit} {
    global row_width
    set total [llength $sequence]
    set count [expr {max(1, int(ceil(($total + 2) * $unit / $row_width)))}]
    if {$total < 2} {set count 1}
    if {($total % $count) % 2 && $count % 2 == 0} {incr count}
    set sizes [lrepeat $count [expr {$total / $count}]]
    set extra [expr {$total % $count}]
    if {$extra % 2} {
        set middle [expr {$count / 2}]
        lset sizes $middle [expr {[lindex $sizes $middle] + 1}]
        incr extra -1
    }
    for {set n 0} {$extra > 0} {incr n; incr extra -2} {
        lset sizes $n [expr {[lindex $sizes $n] + 1}]
        lset sizes end-$n [expr {[lindex $sizes end-$n] + 1}]
    }
    set pieces {}
    set start 0
    foreach size $sizes {
        lappend pieces [lrange $sequence $start [expr {$start + $size - 1}]]
        incr start $size
    }
    return $pieces
}

set groups [dict create]
set resistors {}
set capacitors {}
foreach device $devices {
    set model [dict get $device model]
    set block [dict get $device block]
    switch -glob $model {
        nfet_01v8* - pfet_01v8* {
            lassign [dict get $device nets] drain gate source body
            set width [value [dict get $device values] w]
            set length [value [dict get $device values] l]
            set fingers 1
            if {[dict exists [dict get $device values] nf]} {
                set fingers [expr {int([value [dict get $device values] nf])}]
            }
            set finger [expr {$width / $fingers}]
            # A finger longer than max_finger is cut, to keep every diffusion
            # within the latch-up distance of the row's tap.
            set split [expr {int(ceil($finger / $max_finger - 1e-9))}]
            set finger [expr {$finger / $split}]
            set fingers [expr {$fingers * $split}]
            set per 1
            if {$fingers % 2 == 0 && $length >= 0.26} {set per 2}
            set key [list $block $model $body $finger $length $per]
            for {set n 0} {$n < $fingers / $per} {incr n} {
                dict lappend groups $key [list $drain $gate $source]
            }
        }
        res_high_po {
            lappend resistors $device
        }
        cap_mim_m3_1 {
            lappend capacitors $device
        }
        default {
            error "no generator for [dict get $device name] ($model)"
        }
    }
}

# ===========================================================================
# Kit cells, made once for each size
# ===========================================================================
set made [dict create]

# The kit names a generated cell by a hash of its parameters, and two sizes
# can share a hash, in which case the second is drawn into the first.  Each
# cell is therefore renamed after its own sizes as soon as it is made.
proc make {generator sizes args} {
    load ${::top}_scratch
    set made [magic::gencell_makecell sky130::$generator {*}$args]
    set name ${::top}_[string map {. p - m} [join $sizes _]]
    cellname rename $made $name
    return $name
}

proc mos_cell {model finger length per} {
    global made
    set key [list $model $finger $length $per]
    if {[dict exists $made $key]} {return [dict get $made $key]}
    set name [make sky130_fd_pr__$model [list $model $finger $length $per] \
        w $finger l $length nf $per m 1 guard 0 topc 1 botc 0 \
        viasrc 100 viadrn 100 viagate 100]
    load $name
    select top cell
    set bbox [lmap value [box values] {expr {$value * 0.005}}]
    set diffusion [extent [expr {[string match p* $model] ? "pdiff" : "ndiff"}]]
    set gate [extent pc]
    lassign $diffusion dx0 dy0 dx1 dy1
    set pitch [expr {($dx1 - $dx0 - 0.29) / $per}]
    set contacts {}
    for {set n 0} {$n <= $per} {incr n} {
        lappend contacts [expr {$dx0 + 0.145 + $n * $pitch}]
    }
    set cell [dict create name $name bbox $bbox diffusion $diffusion contacts $contacts \
        gate_y [expr {([lindex $gate 1] + [lindex $gate 3]) / 2}] per $per]
    dict set made $key $cell
    load $::editing
    return $cell
}

proc res_cell {width length segments} {
    global made
    set key [list res $width $length $segments]
    if {[dict exists $made $key]} {return [dict get $made $key]}
    set generator sky130_fd_pr__res_high_po_0p69
    foreach fixed {0.35 0.69 1.41 2.85 5.73} {
        if {abs($width - $fixed) < 0.001} {
            set generator sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $fixed]]
        }
    }
    set name [make $generator [list res $width $length $segments] \
        w $width l $length nx $segments m 1 guard 0]
    load $name
    select top cell
    set bbox [lmap value [box values] {expr {$value * 0.005}}]
    lassign [extent xhrpoly] bx0 by0 bx1 by1
    set pitch 0
    if {$segments > 1} {set pitch [expr {($bx1 - $bx0 - $width) / ($segments - 1)}]}
    set bottom [extent m1 [list -500 -500 500 $by0]]
    set top [extent m1 [list -500 $by1 500 500]]
    set cell [dict create name $name bbox $bbox x0 [expr {$bx0 + $width / 2}] pitch $pitch \
        bottom [list [lindex $bottom 1] [lindex $bottom 3]] top [list [lindex $top 1] [lindex $top 3]]]
    dict set made $key $cell
    load $::editing
    return $cell
}

# Metal4 over the whole top plate would add its overlap with the bottom
# plate to the extracted netlist on top of the MIM model, about 0.09 fF/um2
# (0.16 pF on C_X), so the top plate is contacted on a central strip only.
proc mim_cell {width length} {
    global made mim_cover
    set key [list mim $width $length]
    if {[dict exists $made $key]} {return [dict get $made $key]}
    set name [make sky130_fd_pr__cap_mim_m3_1 [list mim $width $length] \
        w $width l $length nx 1 ny 1 ccov $mim_cover]
    load $name
    select top cell
    set bbox [lmap value [box values] {expr {$value * 0.005}}]
    set plate [extent mimcc]
    set cell [dict create name $name bbox $bbox plate $plate bottom [extent m3] contact [extent via3]]
    dict set made $key $cell
    load $::editing
    return $cell
}

# ===========================================================================
# Rows
# ===========================================================================
# Kit cells are made and measured from a scratch cell that is never written.
cellname create ${top}_scratch
cellname create $top
set editing ${top}_scratch
load $editing
box values 0 0 0 0

proc place {cell x y} {
    set bbox [dict get $cell bbox]
    box values [um [expr {$x + [lindex $bbox 0]}]] [um [expr {$y + [lindex $bbox 1]}]] \
        [um [expr {$x + [lindex $bbox 0]}]] [um [expr {$y + [lindex $bbox 1]}]]
    getcell [dict get $cell name]
}

set block_order {}
foreach device $devices {
    set block [dict get $device block]
    if {$block ni $block_order} {lappend block_order $block}
}

proc group_width {cell count} {
    global unit_gap
    set bbox [dict get $cell bbox]
    return [expr {$count * ([lindex $bbox 2] - [lindex $bbox 0] + $unit_gap)}]
}

# A resistor is cut into series segments.  Each segment brings the model's
# head resistance (about 0.9 kOhm at w = 0.35), so segments are kept long.
proc res_segments {device} {
    global segment_length
    set length [value [dict get $device values] l]
    return [expr {max(1, int(ceil($length / $segment_length)))}]
}

proc res_width {device} {
    set segments [res_segments $device]
    set cell [res_cell [value [dict get $device values] w] \
        [expr {[value [dict get $device values] l] / $segments}] $segments]
    set bbox [dict get $cell bbox]
    return [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
}

# ---- Sections and rows ---------------------------------------------------------
# A row holds sections side by side, each of one kind and body with its own
# tap strip, well or deep n-well.  Units sit with their diffusion bottoms on
# the row's baseline (y = 0) and the tap strip below them.  Space between
# sections and between rows follows the well rules of the two kinds that
# meet.  Terminals are {net x y side}: sources, drains and taps leave
# downwards, gates upwards, to the channels between rows.
proc lead {kind} {
    return [dict get {pfet 0.3 iso 2.0 nfet 0 lvt 0 res 0} $kind]
}

proc separation {a b} {
    if {$a eq "iso" && $b eq "iso"} {return 6.0}
    if {"iso" in [list $a $b]} {return 4.6}
    if {$a eq "pfet" && $b eq "pfet"} {return 1.5}
    return 1.0
}

proc new_row {} {
    return [dict create sections {} width 0 kinds {}]
}

# Adds an item of the given width to the row, in a new section when the kind
# or body changes.  Returns the row, or "" when the item does not fit.
proc add_item {row kind body item width {force 0}} {
    global row_width group_gap row_start
    set sections [dict get $row sections]
    set used [dict get $row width]
    set last [lindex $sections end]
    if {[llength $sections] && [dict get $last kind] eq $kind && [dict get $last body] eq $body} {
        set more [expr {$width + $group_gap}]
        if {!$force && $used + $more > $row_width} {return ""}
        dict lappend last items $item
        lset sections end $last
    } else {
        set more [expr {2 * [lead $kind] + $row_start + $width + $group_gap}]
        if {[llength $sections]} {
            set more [expr {$more + [separation [dict get $last kind] $kind]}]
        }
        if {!$force && [llength $sections] && $used + $more > $row_width} {return ""}
        lappend sections [dict create kind $kind body $body items [list $item]]
        dict lappend row kinds $kind
    }
    dict set row sections $sections
    dict set row width [expr {$used + $more}]
    return $row
}

set rows {}
foreach block $block_order {
    set classes [dict create]
    dict for {key units} $groups {
        lassign $key group_block model body finger length per
        if {$group_block ne $block} continue
        if {[string match pfet* $model]} {
            set kind pfet
        } elseif {$body ne $ground} {
            set kind iso
        } elseif {[string match *lvt $model]} {
            set kind lvt
        } else {
            set kind nfet
        }
        dict lappend classes [list $kind $body] $key
    }
    set row [new_row]
    foreach class [lsort -index 0 -decreasing [dict keys $classes]] {
        lassign $class kind body
        foreach key [dict get $classes $class] {
            lassign $key group_block model group_body finger length per
            set labels {}
            foreach unit [dict get $groups $key] {lappend labels [join $unit |]}
            set sequence [centroid $labels]
            set cell [mos_cell $model $finger $length $per]
            set pieces [split_sequence $sequence [group_width $cell 1]]
            foreach piece $pieces {
                if {[llength [lsort -unique $sequence]] > 1} {
                    set piece [concat [list dummy] $piece [list dummy]]
                }
                set width [group_width $cell [llength $piece]]
                set item [list $key $piece]
                if {[llength $pieces] > 1 && [dict get $row width] > 0} {
                    lappend rows $row
                    set row [new_row]
                }
                set added [add_item $row $kind $body $item $width]
                if {$added eq ""} {
                    lappend rows $row
                    set added [add_item [new_row] $kind $body $item $width 1]
                }
                set row $added
            }
        }
    }
    foreach device $resistors {
        if {[dict get $device block] ne $block} continue
        set width [res_width $device]
        set added [add_item $row res $ground $device $width]
        if {$added eq ""} {
            lappend rows $row
            set added [add_item [new_row] res $ground $device $width 1]
        }
        set row $added
    }
    if {[dict get $row width] > 0} {lappend rows $row}
}

set mim_rows {}
set row [new_row]
foreach device $capacitors {
    set cell [mim_cell [value [dict get $device values] w] [value [dict get $device values] l]]
    set width [expr {[lindex [dict get $cell bbox] 2] - [lindex [dict get $cell bbox] 0] + $mim_gap}]
    if {[dict get $row width] > 0 && [dict get $row width] + $width > $row_width} {
        lappend mim_rows $row
        set row [new_row]
    }
    if {![llength [dict get $row sections]]} {
        dict set row sections [list [dict create kind mim body $ground items {}]]
        dict set row kinds mim
    }
    set section [lindex [dict get $row sections] 0]
    dict lappend section items $device
    dict set row sections [list $section]
    dict set row width [expr {[dict get $row width] + $width}]
}
if {[dict get $row width] > 0} {lappend mim_rows $row}
set rows [concat $mim_rows $rows]

# ---- Sections are drawn from their left edge x0, in row coordinates ----------
proc draw_mos_section {section x0} {
    global groups unit_gap group_gap row_start tap_y dnw_margin supply
    set kind [dict get $section kind]
    set body [dict get $section body]
    set origin [expr {$x0 + [lead $kind]}]
    set terminals {}
    set x [expr {$origin + $row_start}]
    set top 0
    foreach piece [dict get $section items] {
        lassign $piece key sequence
        lassign $key block model group_body finger length per
        set cell [mos_cell $model $finger $length $per]
        lassign [dict get $cell bbox] bx0 by0 bx1 by1
        set dy0 [lindex [dict get $cell diffusion] 1]
        foreach label $sequence {
            if {$label eq "dummy"} {
                set nets [list $body $body $body]
            } else {
                set nets [split $label |]
            }
            lassign $nets drain gate source
            set ox [expr {$x - $bx0}]
            set oy [expr {-$dy0}]
            place $cell $ox $oy
            set n 0
            foreach contact [dict get $cell contacts] {
                set cx [expr {$contact + $ox}]
                set net [expr {$n % 2 ? $source : $drain}]
                if {$per == 2} {set net [expr {$n % 2 ? $drain : $source}]}
                via1 $cx 0.18
                lappend terminals [list $net $cx 0.18 down]
                incr n
            }
            # Two fingers share one gate through poly between their contacts,
            # since metal1 there would crowd the middle diffusion contact.
            set contacts [dict get $cell contacts]
            set gy [expr {[dict get $cell gate_y] + $oy}]
            set gx [expr {([lindex $contacts 0] + [lindex $contacts 1]) / 2 + $ox}]
            if {$per == 2} {
                rect poly $gx [expr {$gy - 0.165}] \
                    [expr {([lindex $contacts 1] + [lindex $contacts 2]) / 2 + $ox}] [expr {$gy + 0.165}]
            }
            gate_via $gx $gy
            lappend terminals [list $gate $gx [expr {$gy + 0.05}] up]
            set top [expr {max($top, $by1 + $oy, $gy + 0.25)}]
            set x [expr {$x + $bx1 - $bx0 + $unit_gap}]
        }
        set x [expr {$x - $unit_gap + $group_gap}]
    }
    set right [expr {$x - $group_gap + 0.5}]
    set type [expr {$kind eq "pfet" ? "n" : "p"}]
    tap $type [expr {$origin + 0.2}] $right $tap_y
    tie [expr {$origin + 0.4}] $tap_y
    lappend terminals [list $body [expr {$origin + 0.4}] $tap_y down]
    set bottom [expr {$tap_y - 0.145}]
    if {$kind eq "pfet"} {
        rect nwell [expr {$origin - 0.3}] [expr {$tap_y - 0.5}] [expr {$right + 0.3}] $top
        set bottom [expr {$tap_y - 0.5}]
        set right [expr {$right + 0.3}]
    }
    if {$kind eq "iso"} {
        set bx0 [expr {$origin - $dnw_margin}]
        set by0 [expr {$tap_y - 0.145 - $dnw_margin}]
        set bx1 [expr {$right + $dnw_margin}]
        set by1 [expr {$top + $dnw_margin}]
        box values [um $bx0] [um $by0] [um $bx1] [um $by1]
        sky130::deep_nwell_draw
        tie [expr {$origin - 0.8}] [expr {$by0 - 0.03}]
        lappend terminals [list $supply [expr {$origin - 0.8}] [expr {$by0 - 0.03}] down]
        set bottom [expr {$by0 - 0.4}]
        set top [expr {$by1 + 0.4}]
        set right [expr {$bx1 + 0.4}]
    }
    return [dict create terminals $terminals bottom $bottom top $top right $right]
}

proc draw_res_section {section x0} {
    global row_start res_tap_y ground group_gap
    set terminals {}
    set x [expr {$x0 + $row_start}]
    set top 0
    foreach device [dict get $section items] {
        lassign [dict get $device nets] end_a end_b
        set segments [res_segments $device]
        set cell [res_cell [value [dict get $device values] w] \
            [expr {[value [dict get $device values] l] / $segments}] $segments]
        lassign [dict get $cell bbox] bx0 by0 bx1 by1
        set ox [expr {$x - $bx0}]
        set oy [expr {-[lindex [dict get $cell bottom] 0]}]
        place $cell $ox $oy
        set low [expr {[lindex [dict get $cell bottom] 0] + $oy}]
        set high [expr {[lindex [dict get $cell top] 1] + $oy}]
        set pitch [dict get $cell pitch]
        # Segments in series, joined at alternate ends
        for {set n 0} {$n < $segments - 1} {incr n} {
            set xa [expr {[dict get $cell x0] + $n * $pitch + $ox}]
            set xb [expr {$xa + $pitch}]
            if {$n % 2 == 0} {
                rect m1 $xa [expr {$high - 0.4}] $xb $high
            } else {
                rect m1 $xa $low $xb [expr {$low + 0.4}]
            }
        }
        set xa [expr {[dict get $cell x0] + $ox}]
        via1 $xa [expr {$low + 0.18}]
        lappend terminals [list $end_a $xa [expr {$low + 0.18}] down]
        set xb [expr {$xa + ($segments - 1) * $pitch}]
        if {$segments % 2} {
            via1 $xb [expr {$high - 0.18}]
            lappend terminals [list $end_b $xb [expr {$high - 0.18}] up]
        } else {
            via1 $xb [expr {$low + 0.18}]
            lappend terminals [list $end_b $xb [expr {$low + 0.18}] down]
        }
        set top [expr {max($top, $by1 + $oy)}]
        set x [expr {$x + $bx1 - $bx0 + $group_gap}]
    }
    set right [expr {$x - $group_gap + 0.5}]
    tap p [expr {$x0 + 0.2}] $right $res_tap_y
    tie [expr {$x0 + 0.4}] $res_tap_y
    lappend terminals [list $ground [expr {$x0 + 0.4}] $res_tap_y down]
    return [dict create terminals $terminals bottom [expr {$res_tap_y - 0.145}] top $top right $right]
}

# The top plate leaves on metal4 and drops to metal2 beside the bottom
# plate; the bottom plate leaves on a metal3 tab.
proc draw_mim_section {section x0} {
    global mim_gap mim_exit
    set terminals {}
    set x $x0
    set top 0
    foreach device [dict get $section items] {
        lassign [dict get $device nets] plate_net bottom_net
        set cell [mim_cell [value [dict get $device values] w] [value [dict get $device values] l]]
        lassign [dict get $cell bbox] bx0 by0 bx1 by1
        set ox [expr {$x - $bx0}]
        set oy [expr {-$by0}]
        place $cell $ox $oy
        lassign [dict get $cell plate] px0 py0 px1 py1
        lassign [dict get $cell bottom] mx0 my0 mx1 my1
        set edge [expr {$my1 + $oy}]
        set xt [expr {$px0 + $ox + 0.5}]
        rect m4 [expr {$xt - 0.3}] [expr {$py1 + $oy - 0.3}] [expr {$xt + 0.3}] [expr {$edge + $mim_exit + 0.3}]
        via3 $xt [expr {$edge + $mim_exit}]
        via2 $xt [expr {$edge + $mim_exit}]
        rect m3 [expr {$xt - 0.3}] [expr {$edge + $mim_exit - 0.3}] [expr {$xt + 0.3}] [expr {$edge + $mim_exit + 0.3}]
        lappend terminals [list $plate_net $xt [expr {$edge + $mim_exit}] up]
        set xb [expr {$mx1 + $ox - 0.4}]
        rect m3 [expr {$xb - 0.3}] [expr {$edge - 0.3}] [expr {$xb + 0.3}] [expr {$edge + $mim_exit + 0.3}]
        via2 $xb [expr {$edge + $mim_exit}]
        lappend terminals [list $bottom_net $xb [expr {$edge + $mim_exit}] up]
        set top [expr {max($top, $edge + $mim_exit + 0.3)}]
        set x [expr {$x + $bx1 - $bx0 + $mim_gap}]
    }
    return [dict create terminals $terminals bottom 0 top $top right $x]
}

# ===========================================================================
# Placement: each row drawn in its own cell, then stacked over channels
# ===========================================================================
set drawn {}
set index 0
foreach row $rows {
    set name ${top}_row$index
    cellname create $name
    load $name
    set editing $name
    box values 0 0 0 0
    set result [dict create name $name kinds [dict get $row kinds] terminals {} bottom 0 top 0 right 0]
    set x 0
    set previous ""
    foreach section [dict get $row sections] {
        set kind [dict get $section kind]
        if {$previous ne ""} {set x [expr {$x + [separation $previous $kind]}]}
        switch $kind {
            res {set part [draw_res_section $section $x]}
            mim {set part [draw_mim_section $section $x]}
            default {set part [draw_mos_section $section $x]}
        }
        dict set result terminals [concat [dict get $result terminals] [dict get $part terminals]]
        dict set result bottom [expr {min([dict get $result bottom], [dict get $part bottom])}]
        dict set result top [expr {max([dict get $result top], [dict get $part top])}]
        dict set result right [dict get $part right]
        set x [dict get $part right]
        set previous $kind
    }
    lappend drawn $result
    incr index
}
load $top

# ===========================================================================
# Routing
# ===========================================================================
# Channel c lies above row c.  Its lower part takes the upward terminals of
# row c, its upper part the downward ones of row c + 1, so a stub never
# crosses another.  Each part has one metal3 track per net (shared where
# spans do not overlap).  A net with tracks in more than one part, and every
# port, also gets a vertical metal4 trunk near the middle of its stubs; metal4
# crosses the rows freely except the capacitors, which a trunk passes on
# their right.
set parts [dict create]
set count [llength $drawn]
for {set c -1} {$c < $count} {incr c} {
    dict set parts [list $c lower] {}
    dict set parts [list $c upper] {}
}
set row_index 0
foreach result $drawn {
    foreach terminal [dict get $result terminals] {
        lassign $terminal net x y side
        if {$side eq "up"} {
            set part [list $row_index lower]
        } else {
            set part [list [expr {$row_index - 1}] upper]
        }
        dict lappend parts $part [list $net $x $y $row_index]
    }
    incr row_index
}

# ---- Trunks: channel range, then a free column near the stubs ----------------
set reach [dict create]
set stub_x [dict create]
dict for {part stubs} $parts {
    set c [lindex $part 0]
    foreach stub $stubs {
        lassign $stub net x
        dict lappend stub_x $net $x
        if {![dict exists $reach $net]} {dict set reach $net [list $c $c {}]}
        lassign [dict get $reach $net] lo hi seen
        if {$part ni $seen} {lappend seen $part}
        dict set reach $net [list [expr {min($lo, $c)}] [expr {max($hi, $c)}] $seen]
    }
}

set trunks [dict create]
set taken {}
foreach net [concat $ports [lsort [dict keys $reach]]] {
    if {[dict exists $trunks $net]} continue
    if {![dict exists $reach $net]} {error "port $net connects to no device"}
    lassign [dict get $reach $net] lo hi seen
    if {$net ni $ports && [llength $seen] < 2} continue
    set width [expr {$net in [list $supply $ground] ? $power_width : $trunk_width}]
    set xs [lsort -real [dict get $stub_x $net]]
    set want [lindex $xs [expr {[llength $xs] / 2}]]
    # Capacitor rows in the way push the trunk to their right
    set floor -1e9
    for {set r [expr {$lo + 1}]} {$r <= $hi} {incr r} {
        set result [lindex $drawn $r]
        if {"mim" in [dict get $result kinds]} {
            set floor [expr {max($floor, [dict get $result right] + 1.0)}]
        }
    }
    set want [expr {max($want, $floor)}]
    for {set step 0} {1} {incr step} {
        set x [expr {$want + (($step % 2) ? -1 : 1) * (($step + 1) / 2) * $trunk_pitch}]
        if {$x < max($floor, 0.0)} continue
        set free 1
        foreach other $taken {
            lassign $other ox olo ohi owidth
            if {$hi < $olo || $lo > $ohi} continue
            if {abs($ox - $x) < ($owidth + $width) / 2 + 0.4} {set free 0; break}
        }
        if {$free} break
    }
    lappend taken [list $x $lo $hi $width]
    dict set trunks $net [list $x $width]
}

# ---- Tracks: left-edge packing of each part's spans -----------------------------
set tracks [dict create]
dict for {part stubs} $parts {
    set spans [dict create]
    foreach stub $stubs {
        lassign $stub net x
        if {![dict exists $spans $net]} {dict set spans $net [list $x $x]}
        lassign [dict get $spans $net] lo hi
        dict set spans $net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    }
    set list {}
    dict for {net span} $spans {
        lassign $span lo hi
        if {[dict exists $trunks $net]} {
            set tx [lindex [dict get $trunks $net] 0]
            set lo [expr {min($lo, $tx)}]
            set hi [expr {max($hi, $tx)}]
        }
        set grow [expr {max(0.19, (0.8 - ($hi - $lo)) / 2)}]
        lappend list [list $net [expr {$lo - $grow}] [expr {$hi + $grow}]]
    }
    set ends {}
    set assigned {}
    foreach span [lsort -real -index 1 $list] {
        lassign $span net lo hi
        set slot -1
        for {set n 0} {$n < [llength $ends]} {incr n} {
            if {[lindex $ends $n] + 0.3 < $lo} {set slot $n; break}
        }
        if {$slot < 0} {
            lappend ends $hi
            set slot [expr {[llength $ends] - 1}]
        } else {
            lset ends $slot $hi
        }
        lappend assigned [list $net $lo $hi $slot]
    }
    dict set tracks $part [dict create spans $assigned count [llength $ends]]
}

# ---- Heights: rows and channels ---------------------------------------------
proc clearance {below above} {
    set need 1.0
    foreach a $below {
        foreach b $above {set need [expr {max($need, [separation $a $b])}]}
    }
    return $need
}

set offsets {}
set y 0
set channel_y [dict create]
for {set c -1} {$c < $count} {incr c} {
    if {$c >= 0} {
        set result [lindex $drawn $c]
        set y [expr {$y - [dict get $result bottom]}]
        lappend offsets $y
        set y [expr {$y + [dict get $result top]}]
    }
    set lower [dict get $tracks [list $c lower] count]
    set upper [dict get $tracks [list $c upper] count]
    set above_margin $channel_margin
    if {$c + 1 < $count && "mim" in [dict get [lindex $drawn [expr {$c + 1}]] kinds]} {
        set above_margin $mim_clearance
    }
    set need [expr {$channel_margin + $above_margin + ($lower + $upper) * $track_pitch + 0.4}]
    if {$c >= 0 && $c + 1 < $count} {
        set need [expr {max($need, [clearance [dict get [lindex $drawn $c] kinds] [dict get [lindex $drawn [expr {$c + 1}]] kinds]])}]
    }
    dict set channel_y $c [list $y [expr {$y + $need}]]
    set y [expr {$y + $need}]
}

# ---- Drawing ------------------------------------------------------------------
foreach result $drawn offset $offsets {
    box values 0 [um $offset] 0 [um $offset]
    getcell [dict get $result name] child 0 0
}

set trunk_span [dict create]
dict for {part data} $tracks {
    lassign $part c side
    lassign [dict get $channel_y $c] y0 y1
    if {$side eq "lower"} {
        set base [expr {$y0 + $channel_margin + $track_pitch / 2}]
    } else {
        set lower [dict get $tracks [list $c lower] count]
        set base [expr {$y0 + $channel_margin + $lower * $track_pitch + 0.4 + $track_pitch / 2}]
    }
    set track_y [dict create]
    foreach span [dict get $data spans] {
        lassign $span net lo hi slot
        set ty [expr {$base + $slot * $track_pitch}]
        rect m3 $lo [expr {$ty - $track_width / 2}] $hi [expr {$ty + $track_width / 2}]
        dict lappend track_y $net $ty
        if {[dict exists $trunks $net]} {
            via3 [lindex [dict get $trunks $net] 0] $ty
            dict lappend trunk_span $net $ty
        }
    }
    foreach stub [dict get $parts $part] {
        lassign $stub net x y row
        set ty [lindex [dict get $track_y $net] 0]
        set sy [expr {$y + [lindex $offsets $row]}]
        rect m2 [expr {$x - $stub_width / 2}] [expr {min($sy, $ty)}] [expr {$x + $stub_width / 2}] [expr {max($sy, $ty)}]
        via2 $x $ty
    }
}
dict for {net ys} $trunk_span {
    lassign [dict get $trunks $net] tx width
    set lo [tcl::mathfunc::min {*}$ys]
    set hi [tcl::mathfunc::max {*}$ys]
    rect m4 [expr {$tx - $width / 2}] [expr {$lo - 0.165}] [expr {$tx + $width / 2}] [expr {$hi + 0.165}]
}

# ---- Port labels on the trunks -------------------------------------------------
foreach port $ports {
    lassign [dict get $trunks $port] tx width
    set ty [tcl::mathfunc::max {*}[dict get $trunk_span $port]]
    rect m4 [expr {$tx - $width / 2}] $ty [expr {$tx + $width / 2}] [expr {$ty + 1.5}]
    box values [um [expr {$tx - 0.1}]] [um [expr {$ty + 1.0}]] [um [expr {$tx + 0.1}]] [um [expr {$ty + 1.2}]]
    label $port c m4
}

select top cell
puts "core size [lmap value [box values] {expr {$value * 0.005}}]"
file mkdir [file dirname $output]
gds write $output
puts "core written to $output"
quit -noprompt
