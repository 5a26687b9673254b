# DEVICE SIZES
set integrator_unit {w 20 l 2 fingers 8}       ;# sg13_lv_pmos 160u/2u ng=8
set pmos_cascode {w 8 l 2 fingers 1}           ;# sg13_lv_pmos 8u/2u on pcasc
set output_trim {w 20 l 20 fingers 1}          ;# sg13_lv_pmos beside the output copy
set prebias_switch {w 0.5 l 0.13 fingers 1}    ;# sg13_lv_pmos from pstart
set inverter_unit {w 1.24 l 8 fingers 1}       ;# sg13_lv_nmos, source on rhigh
set inverter_cascode {w 2.5 l 2 fingers 1}     ;# sg13_lv_nmos on icasc
set inverter_resistor {w 1 l 147}              ;# rhigh, drawn as two series halves
set sink_unit {w 12 l 12 fingers 1}            ;# sg13_hv_nmos on nbias
set sink_cascode {w 4 l 1 fingers 1}           ;# sg13_lv_nmos on ncasc

# CAPACITORS
# Whole unit plates and the trim plate side (0 for none) of C1 to C5.
set plate_side 67.3
set plates {
    iin   2 63.67
    int2  3 47.90
    int3  8 61.56
    int4  3 40.56
    int5 10 67.05
}
set array_columns 5
set array_rows 7
# The top plates of side-by-side cells couple by about 3 fF, which from INT1
# to INT5 bypasses the whole ladder, so these never share a cell edge.
set plates_apart {{iin int5}}
# The ring's MIM is as narrow as a plate can be while its edge is drawn like
# a unit plate's: TopMetal1 at its least width (1.64 um, TM1.a) set 0.18 um
# inside the MIM on both sides, as the generator draws it.
set edge_dummy 2.0

# TOPOLOGY
# pMOS mirrors: gate node and the drain of every unit, diode first.
set pmos_mirrors {
    iin    {iin int2}
    int2   {int2 int2_copy}
    int3   {int3 int2 int4 int3_copy}
    int4   {int4 int4_copy}
    int5   {int5 int4 iout_copy}
    source {source int3 int3}
}
# Cascodes between a copy and the diode it feeds.
set pmos_cascodes {
    int2_copy inv2
    int3_copy inv3
    int4_copy inv4
    iout_copy iout
}
set output_trim_drain iout_copy
set output_mirror int5
set prebias_nodes {iin int2 int3 int4 int5}
# NMOS inverters: diode node and the output of every unit, diode first.
set inverters {
    inv2 {inv2 iin int2 int3}
    inv3 {inv3 int3}
    inv4 {inv4 int3 int4 int5}
}
# Sink units: the node each one pulls from.  The last feeds the diode of
# the pMOS source into INT3.
set sinks {int2 int2 int4 int4 source}
# The output trunk runs between two vss trunks, furthest from the rows.
set shield_net vss
set shielded_nets {iout}
# The output path takes the first tracks of its rows, the copy's drain
# outermost, so that it lies beside iout only.  Any supply capacitance on
# that drain turns the signal of the shared pcasc line into output current.
set output_nets {iout_copy iout}
# The copies into the inverters cross between the stacks, so their trunks
# get a shield trunk on either side.
set guarded_nets {int2_copy int3_copy int4_copy}

set nodes {iin int2 int3 int4 int5}
set ports {iin iout nbias ncasc icasc pcasc pstart start_b vdd vss}

# PITCHES
set track_pitch 0.9
set guard_y 1.0
set trunk_pitch 1.0
set row_gap 3.0
set plate_gap_x 1.5
set island_channel 5.4
set line_offset 3.0
set line_pitch 4.0
set trunk_width 0.44
set link_pitch 3.0
set right_stack_width 65.0                     ;# the output mirror row, the widest there
set node_clearance 2.5                         ;# least gap from a trunk to a node line
set top_plate_inset 0.8                        ;# TopMetal1 inside a unit plate's Metal5
set dummy_frame 20.0                           ;# band of a dummy cell's metal frame

# HELPERS
# Distances are in um.

proc um {v} { return [format "%.3fum" $v] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via {layer x y {hw 0.2} {hh 0.2}} {
    rect $layer [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}

proc port_label {name layer x y} {
    box values [um [expr {$x - 0.2}]] [um [expr {$y - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {$y + 0.2}]]
    label $name c $layer
    port make
}

proc where {path} {
    goto $path
    return [lrange [box values] 0 1]
}

proc bbox_of {inst} {
    select cell $inst
    set b [box values]
    select clear
    return $b
}

proc uniq {items} {
    set out {}
    foreach item $items {
        if {[lsearch -exact $out $item] < 0} { lappend out $item }
    }
    return $out
}

# Common-centroid order of units that have `count` slots each: forward and
# backward passes alternate, so every unit's mean slot is the row centre
# when count is even.  An odd count starts with one pass from the centre
# out, which puts the first unit (the diode) in the middle.
proc centroid_order {units count} {
    set order {}
    if {$count % 2} {
        set order [lrange $units 0 0]
        foreach unit [lrange $units 1 end] {
            if {[llength $order] % 2} { set order [linsert $order 0 $unit] } else { lappend order $unit }
        }
        incr count -1
    }
    for {set pass 0} {$pass < $count} {incr pass} {
        if {$pass % 2} { set seq [lreverse $units] } else { set seq $units }
        lappend order {*}$seq
    }
    return $order
}

# Units of the same net at mirrored slots, a leftover unit in the middle.
proc symmetric_order {nets} {
    set left {}
    set middle {}
    set right {}
    foreach net [uniq $nets] {
        set members [lsearch -all -exact $nets $net]
        while {[llength $members] > 1} {
            lappend left [lindex $members 0]
            lappend right [lindex $members 1]
            set members [lrange $members 2 end]
        }
        lappend middle {*}$members
    }
    return [concat $left $middle [lreverse $right]]
}

# MOS ROW
# One generator call per row, with a guard ring and gate contacts on top
# only, so that strips run down to the tracks on metal2.  strips holds the
# net of every diffusion strip (shared) or the drain and source of every
# finger (separate).  A finger whose gate is the tie net is a dummy.
proc mos_row {row kind w l gates strips x y tie {shared 1}} {
    global rows guard_y align_right
    set nf [llength $gates]
    box values [um $x] [um $y] [um $x] [um $y]
    # Short gates get no via on their contact: its metal2 would sit too
    # close to the strips, so the contact is raised on metal1 first.
    set raised [expr {$l < 0.5}]
    magic::gencell sg13g2::$kind $row w $w l $l nf $nf guard 1 botc 0 \
        doverlap $shared set_y_to_guard $guard_y viagate [expr {$raised ? 0 : 100}]
    set bb [bbox_of $row]
    if {$align_right ne ""} {
        set shift [expr {round(($align_right - [lindex $bb 2]) * 100) / 100.0}]
        if {$shift > 0} {
            select cell $row
            move e [um $shift]
            select clear
            set bb [bbox_of $row]
        }
    }
    set pins {}
    if {$nf > 1} { set suffix 0 } else { set suffix "" }
    if {$shared} {
        set d0 [where $row/D$suffix]
        if {$nf > 1} { set s1 [where $row/S1] } else { set s1 [where $row/S] }
        set pitch [expr {[lindex $s1 0] - [lindex $d0 0]}]
        set ymid [lindex $d0 1]
        for {set k 0} {$k <= $nf} {incr k} {
            lappend pins [list [expr {[lindex $d0 0] + $k * $pitch}] [lindex $strips $k]]
        }
    } else {
        set k 0
        foreach {drain source} $strips {
            if {$nf > 1} { set suffix $k }
            set d [where $row/D$suffix]
            set s [where $row/S$suffix]
            lappend pins [list [lindex $d 0] $drain] [list [lindex $s 0] $source]
            set ymid [lindex $d 1]
            incr k
        }
    }
    set gate_x {}
    for {set k 0} {$k < $nf} {incr k} {
        if {$nf > 1} { set g [where $row/G$k] } else { set g [where $row/G] }
        lappend gate_x [lindex $g 0]
        set gate_y [lindex $g 1]
    }
    dict set rows $row [dict create bbox $bb ymid $ymid w $w pins $pins \
        gate_x $gate_x gate_y $gate_y gates $gates tie $tie raised $raised]
    row_wire $row
}

# A metal3 track over the pins at xs, returned as {net y x1 x2}.
proc track {net y xs} {
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    rect metal3 $x1 [expr {$y - 0.22}] $x2 [expr {$y + 0.22}]
    return [list $net $y $x1 $x2]
}

# One metal3 track per net below the ring, the gate bus on top.  The output
# nets take the first tracks, with the tie net's track next to them.
proc row_wire {row} {
    global rows track_pitch output_nets
    set r [dict get $rows $row]
    lassign [dict get $r bbox] left bottom
    set ymid [dict get $r ymid]
    set w [dict get $r w]
    set tie [dict get $r tie]
    set pins [dict get $r pins]
    set ringx [expr {$left + 0.46}]
    set ringy [expr {$bottom + 0.46}]
    set nets {}
    foreach net $output_nets {
        if {[lsearch -exact -index 1 $pins $net] >= 0} { lappend nets $net }
    }
    lappend nets $tie
    foreach pin $pins { lappend nets [lindex $pin 1] }
    set tracks {}
    set i 0
    foreach net [uniq $nets] {
        set ty [expr {$ringy - 1.4 - $i * $track_pitch}]
        set xs {}
        foreach pin $pins {
            lassign $pin x pnet
            if {$pnet ne $net} continue
            rect metal2 [expr {$x - 0.1}] [expr {$ty - 0.25}] [expr {$x + 0.1}] $ymid
            via via2 $x $ty 0.1 0.2
            lappend xs $x
        }
        if {$net eq $tie} {
            # guard ring, left of the ring so that strip 0 keeps its spacing
            set gx [expr {$ringx - 0.9}]
            rect metal1 [expr {$ringx - 0.55}] [expr {$ymid - 0.4}] [expr {$ringx + 0.1}] [expr {$ymid + 0.4}]
            via via1 [expr {$ringx - 0.3}] $ymid 0.1 0.3
            rect metal2 [expr {$gx - 0.1}] [expr {$ymid - 0.3}] [expr {$ringx - 0.2}] [expr {$ymid + 0.3}]
            rect metal2 [expr {$gx - 0.1}] [expr {$ty - 0.25}] [expr {$gx + 0.1}] $ymid
            via via2 $gx $ty 0.1 0.2
            lappend xs $gx
        }
        lappend tracks [track $net $ty $xs]
        incr i
    }

    # dummy gates to their outer strip on metal2
    set gy [dict get $r gate_y]
    set gx [dict get $r gate_x]
    set gates [dict get $r gates]
    set strip_top [expr {$ymid + $w / 2.0 - 0.1}]
    set centre [expr {([lindex $gx 0] + [lindex $gx end]) / 2.0}]
    if {[dict get $r raised]} {
        set by [expr {$gy + 0.55}]
        foreach x $gx {
            rect metal1 [expr {$x - 0.13}] $gy [expr {$x + 0.13}] [expr {$gy + 0.75}]
            via via1 $x $by 0.1 0.1
            rect metal2 [expr {$x - 0.15}] [expr {$by - 0.25}] [expr {$x + 0.15}] [expr {$by + 0.25}]
        }
    } else {
        set by $gy
    }
    set xs {}
    set gate_net ""
    foreach x $gx net $gates {
        if {$net eq $tie} {
            set outer ""
            foreach pin $pins {
                if {[lindex $pin 1] ne $tie || abs([lindex $pin 0] - $x) > 1.5 * abs([lindex $gx 1] - [lindex $gx 0])} continue
                set d [expr {abs([lindex $pin 0] - $centre)}]
                if {$outer eq "" || $d > $farthest} { set outer [lindex $pin 0]; set farthest $d }
            }
            set half [expr {[dict get $r raised] ? 0.25 : 0.145}]
            rect metal2 [expr {$outer - 0.1}] $strip_top [expr {$outer + 0.1}] [expr {$by + $half}]
            rect metal2 $outer [expr {$by - $half}] $x [expr {$by + $half}]
        } else {
            set gate_net $net
            via via2 $x $by 0.1 0.1
            lappend xs $x
        }
    }
    if {$gate_net ne ""} {
        lappend tracks [track $gate_net $by $xs]
    }
    dict set rows $row tracks $tracks
    dict set rows $row bottom [expr {$ringy - 1.4 - ($i - 1) * $track_pitch - 0.6}]
}

# RESISTOR ROW
# Segments side by side; ends holds the top and bottom net of each.  Top
# ends get tracks above the row, bottom ends below it.
proc resistor_row {row w l ends x y pitch} {
    global rows track_pitch
    set top_pins {}
    set bottom_pins {}
    set k 0
    foreach end $ends {
        set name ${row}_$k
        set sx [expr {$x + $k * $pitch}]
        box values [um $sx] [um $y] [um $sx] [um $y]
        magic::gencell sg13g2::rhigh $name w $w l $l bar 0 guard 0
        lappend top_pins [list {*}[where $name/R1] [lindex $end 0]]
        lappend bottom_pins [list {*}[where $name/R2] [lindex $end 1]]
        incr k
    }
    set tracks {}
    foreach {pins side} [list $top_pins 1 $bottom_pins -1] {
        set nets {}
        foreach pin $pins { lappend nets [lindex $pin 2] }
        set i 0
        foreach net [uniq $nets] {
            set xs {}
            foreach pin $pins {
                lassign $pin px py pnet
                if {$pnet ne $net} continue
                set ty [expr {$py + $side * (1.2 + $i * $track_pitch)}]
                rect metal2 [expr {$px - 0.2}] $py [expr {$px + 0.2}] [expr {$ty + $side * 0.25}]
                via via2 $px $ty 0.2 0.2
                lappend xs $px
            }
            lappend tracks [track $net $ty $xs]
            incr i
        }
        if {$side > 0} { set top [expr {$ty + 0.6}] } else { set bottom [expr {$ty - 0.6}] }
    }
    dict set rows $row [dict create tracks $tracks top $top bottom $bottom]
}

# TRUNKS
# A track reaches its metal4 trunk or node line through via3 at x.
proc tap_track {row net x} {
    global rows
    set found 0
    set tracks {}
    foreach track [dict get $rows $row tracks] {
        lassign $track tnet ty x1 x2
        if {$tnet eq $net} {
            set x1 [expr {min($x1, $x - 0.3)}]
            set x2 [expr {max($x2, $x + 0.3)}]
            rect metal3 $x1 [expr {$ty - 0.22}] $x2 [expr {$ty + 0.22}]
            via via3 $x $ty 0.2 0.2
            trunk_span $x $ty
            set found 1
        }
        lappend tracks [list $tnet $ty $x1 $x2]
    }
    if {!$found} { error "row $row has no track for $net" }
    dict set rows $row tracks $tracks
}

proc trunk_span {x y} {
    global trunks
    if {[dict exists $trunks $x]} {
        lassign [dict get $trunks $x] y1 y2
        dict set trunks $x [list [expr {min($y, $y1)}] [expr {max($y, $y2)}]]
    } else {
        dict set trunks $x [list $y $y]
    }
}

proc row_nets {row} {
    global rows
    set nets {}
    foreach track [dict get $rows $row tracks] { lappend nets [lindex $track 0] }
    return [uniq $nets]
}

# MIM UNIT
# The bottom plate (Metal5) is vdd.  The top plate (TopMetal1) leaves by a
# tab onto a Metal5 island in the channel under its cell, which drops to
# the metal4 line of its net.
proc mim_plate {name w l x y cell_bottom line_x vdd_x} {
    global mim_area
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::cap_cmim $name w $w l $l wmax 75 lmax 75
    regexp {^[a-z]+} $name kind
    dict incr mim_area $kind [expr {round($w * $l * 1e4)}]
    return [plate_wiring [bbox_of $name] $cell_bottom $line_x $vdd_x]
}

# A dummy cell holds no MIM.  It keeps the outline of a unit plate's Metal5
# and TopMetal1, its tab and its island, all on vdd, as a frame: a metal
# plane this wide would need slits (Slt.c) once no MIM lies under it.
proc dummy_cell {x y line_x} {
    global plate_m5 top_plate_inset dummy_frame
    set x2 [expr {$x + $plate_m5}]
    set y2 [expr {$y + $plate_m5}]
    frame metal5 $x $y $x2 $y2 $dummy_frame
    set inset $top_plate_inset
    frame metal6 [expr {$x + $inset}] [expr {$y + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}] \
        [expr {$dummy_frame - $inset}]
    return [plate_wiring [list $x $y $x2 $y2] $y $line_x $line_x [expr {$y + $dummy_frame / 2.0}]]
}

proc frame {layer x1 y1 x2 y2 band} {
    rect $layer $x1 $y1 $x2 [expr {$y1 + $band}]
    rect $layer $x1 [expr {$y2 - $band}] $x2 $y2
    rect $layer $x1 $y1 [expr {$x1 + $band}] $y2
    rect $layer [expr {$x2 - $band}] $y1 $x2 $y2
}

# The tab spans the whole TopMetal1 of a narrow ring plate.
proc plate_wiring {bbox cell_bottom line_x vdd_x {vdd_y ""}} {
    lassign $bbox x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set tab [expr {min(3.0, ($x2 - $x1) / 2.0 - 0.78)}]
    set island_top [expr {$cell_bottom - 1.2}]
    set island_bottom [expr {$island_top - 3.0}]
    set island_y [expr {($island_top + $island_bottom) / 2.0}]
    rect metal6 [expr {$cx - $tab}] [expr {$island_bottom + 0.4}] [expr {$cx + $tab}] [expr {$y1 + 2.0}]
    rect metal5 [expr {min($cx - $tab - 0.5, $line_x - 0.5)}] $island_bottom \
        [expr {max($cx + $tab + 0.5, $line_x + 0.5)}] $island_top
    rect via5 [expr {$cx - $tab + 0.5}] [expr {$island_bottom + 0.6}] [expr {$cx + $tab - 0.5}] [expr {$island_top - 0.4}]
    via via4 $line_x $island_y
    trunk_span $line_x $island_y
    set plate_y [expr {$vdd_y eq "" ? ($y1 + $y2) / 2.0 : $vdd_y}]
    if {$vdd_x < $x1 + 0.5} {
        # a trim plate set in from the line: strap its bottom plate out to it
        rect metal5 [expr {$vdd_x - 0.5}] [expr {$plate_y - 2.0}] [expr {$x1 + 0.5}] [expr {$plate_y + 2.0}]
    }
    via via4 $vdd_x $plate_y
    trunk_span $vdd_x $plate_y
    return [list $x1 $y1 $x2 $y2]
}

# PLATE MAP
# Cells have integer coordinates about the array centre.  Point-symmetric
# pairs of cells keep a capacitor's centroid at the centre, and an odd
# count takes a zero-sum triple.  The trim plate that is the largest share
# of its capacitor takes the centre cell, the others sit nearest to it,
# where their offset matters least.  No cell takes a net that is kept apart
# from a neighbour's.
proc plate_map {columns rows plates apart} {
    global plate_side
    set a [expr {($columns - 1) / 2}]
    set b [expr {($rows - 1) / 2}]
    set pairs {}
    for {set j 0} {$j <= $b} {incr j} {
        for {set i [expr {-$a}]} {$i <= $a} {incr i} {
            if {$j == 0 && $i <= 0} continue
            lappend pairs [list [expr {$i * $i + $j * $j}] $i $j]
        }
    }
    set pairs [lsort -integer -index 0 [lsort -integer -index 1 $pairs]]
    set free {}
    foreach pair $pairs { lappend free [lrange $pair 1 2] }

    set map [dict create]
    set spare {}
    set odd {}
    set need [dict create]
    set shares {}
    foreach {net whole trim} $plates {
        dict set need $net $whole
        if {$whole % 2} { lappend odd $net }
        if {$trim == 0} continue
        lappend shares [list $net [expr {$trim * $trim / ($whole * $plate_side * $plate_side + $trim * $trim)}]]
    }
    set trims {}
    set small {}
    foreach entry [lsort -real -decreasing -index 1 $shares] {
        lassign $entry net share
        if {$share < 0.01} { lappend small $net } else { lappend trims $net }
    }
    if {[llength $trims]} {
        dict set map {0 0} "[lindex $trims 0] trim"
        set trims [lrange $trims 1 end]
    } elseif {[llength $odd] % 2} {
        dict set map {0 0} [lindex $odd 0]
        dict incr need [lindex $odd 0] -1
        set odd [lrange $odd 1 end]
    } else {
        lappend spare {0 0}
    }

    # the other trim plates take the innermost pairs
    while {[llength $trims]} {
        lassign [lindex $free 0] i j
        set free [lrange $free 1 end]
        foreach cell [list [list $i $j] [list [expr {-$i}] [expr {-$j}]]] {
            set placed 0
            foreach net $trims {
                if {[clash $map $cell $net $apart]} continue
                dict set map $cell "$net trim"
                set trims [lsearch -all -inline -not -exact $trims $net]
                set placed 1
                break
            }
            if {!$placed} { lappend spare $cell }
        }
    }

    # odd counts in pairs, the second on the mirror image of the first's
    # triple, whose mirror stays empty when no second is left
    while {[llength $odd]} {
        lassign $odd first second
        set odd [lrange $odd 2 end]
        foreach cell [zero_triple $free] {
            lassign $cell i j
            set mirror [list [expr {-$i}] [expr {-$j}]]
            dict set map $cell $first
            if {$second ne ""} { dict set map $mirror $second } else { lappend spare $mirror }
            set free [drop_pair $free $cell]
        }
        dict incr need $first -3
        if {$second ne ""} { dict incr need $second -3 }
    }

    # deal the pairs, inner first, to whichever capacitor is furthest behind
    set total [dict create]
    dict for {net count} $need { dict set total $net [expr {max($count, 1)}] }
    foreach cell $free {
        set best ""
        lassign $cell i j
        set mirror [list [expr {-$i}] [expr {-$j}]]
        dict for {net count} $need {
            if {$count <= 0} continue
            if {[clash $map $cell $net $apart] || [clash $map $mirror $net $apart]} continue
            set behind [expr {double($count) / [dict get $total $net]}]
            if {$best eq "" || $behind > $most} { set best $net; set most $behind }
        }
        if {$best eq ""} {
            lappend spare $cell $mirror
            continue
        }
        dict set map $cell $best
        dict set map $mirror $best
        dict incr need $best -2
    }
    dict for {net count} $need {
        if {$count != 0} { error "plate map: $net is $count plates short" }
    }

    # A trim plate under 1 % of its capacitor takes any cell left over.
    foreach net $small {
        set placed 0
        foreach cell $spare {
            if {[clash $map $cell $net $apart]} continue
            dict set map $cell "$net trim"
            set spare [lsearch -all -inline -not -exact $spare $cell]
            set placed 1
            break
        }
        if {!$placed} { error "plate map: no cell left for the trim plate of $net" }
    }

    foreach cell $spare { dict set map $cell dummy }
    return $map
}

proc clash {map cell net apart} {
    lassign $cell i j
    foreach {di dj} {1 0 -1 0 0 1 0 -1} {
        set next [list [expr {$i + $di}] [expr {$j + $dj}]]
        if {![dict exists $map $next]} continue
        set other [lindex [dict get $map $next] 0]
        foreach pair $apart {
            if {[lsort [list $net $other]] eq [lsort $pair]} { return 1 }
        }
    }
    return 0
}

proc drop_pair {free cell} {
    lassign $cell i j
    set out {}
    foreach f $free {
        lassign $f fi fj
        if {($fi == $i && $fj == $j) || ($fi == -$i && $fj == -$j)} continue
        lappend out $f
    }
    return $out
}

proc zero_triple {free} {
    set cells {}
    foreach f $free {
        lassign $f i j
        lappend cells $f [list [expr {-$i}] [expr {-$j}]]
    }
    foreach p $cells {
        foreach q $cells {
            lassign $p pi pj
            lassign $q qi qj
            if {($pi == $qi && $pj == $qj) || ($pi == -$qi && $pj == -$qj)} continue
            set r [list [expr {-$pi - $qi}] [expr {-$pj - $qj}]]
            lassign $r ri rj
            if {$ri == 0 && $rj == 0} continue
            if {($ri == $pi && $rj == $pj) || ($ri == -$pi && $rj == -$pj)} continue
            if {($ri == $qi && $rj == $qj) || ($ri == -$qi && $rj == -$qj)} continue
            if {[lsearch -exact $cells $r] >= 0} { return [list $p $q $r] }
        }
    }
    error "plate map: no zero-sum triple left"
}

# START
snap internal
load ladder_core -force
set rows [dict create]
set trunks [dict create]

# ARRAY GEOMETRY
set plate_m5 [expr {$plate_side + 1.2}]
set pitch_x [expr {$plate_m5 + $plate_gap_x}]
set pitch_y [expr {$plate_m5 + $island_channel}]
set dummy_m5 [expr {$edge_dummy + 1.2}]
set array_x0 [expr {$dummy_m5 + $plate_gap_x}]
set array_y0 [expr {$dummy_m5 + $island_channel}]
set array_x1 [expr {$array_x0 + $array_columns * $pitch_x - $plate_gap_x}]
set array_y1 [expr {$array_y0 + $array_rows * $pitch_y - $island_channel}]
set core_x1 [expr {$array_x1 + $plate_gap_x + $dummy_m5}]
set core_y1 [expr {$array_y1 + $island_channel + $dummy_m5}]
set core_y0 [expr {-$island_channel}]

# Metal4 lines under every plate column: one per node and one for vdd.
set lines [dict create]
set line_x {}
set node_line_x {}
for {set c 0} {$c < $array_columns} {incr c} {
    set x [expr {$array_x0 + $c * $pitch_x + $line_offset}]
    foreach net [concat $nodes vdd] {
        dict lappend lines $net $x
        lappend line_x $x
        if {$net ne "vdd"} { lappend node_line_x $x }
        set x [expr {$x + $line_pitch}]
    }
}
set edge_line_left [expr {$dummy_m5 / 2.0}]
set edge_line_right [expr {$core_x1 - $dummy_m5 / 2.0}]
dict lappend lines vdd $edge_line_left $edge_line_right
lappend line_x $edge_line_left $edge_line_right

proc line_of {net column} {
    global lines
    return [lindex [dict get $lines $net] $column]
}

# TRANSISTOR BLOCK
# Rows are stacked under the plate array in two columns.  The left stack
# (pMOS mirrors, pre-bias switches and sinks) packs its trunks leftwards
# from its rows, the right stack (inverters, pMOS cascodes and the output
# mirror) rightwards from its own.  Trunks keep clear of the vdd lines and
# far from the node lines.
set top_y [expr {$array_y1 - 30.0}]
set stack_x0 [dict create left [expr {$array_x0 + $pitch_x + 40.0}]]
set stack_y [dict create]
set stack left
set rows_x0 [dict get $stack_x0 left]
set y $top_y
set row_stack [dict create]
set align_right ""

proc start_stack {name x0} {
    global stack stack_x0 stack_y rows_x0 y top_y
    dict set stack_y $stack $y
    set stack $name
    dict set stack_x0 $name $x0
    set rows_x0 $x0
    set y $top_y
}

proc next_trunk {side} {
    global trunk_next line_x node_line_x trunk_pitch trunk_width node_clearance core_x1
    set step [expr {$side eq "left" ? -$trunk_pitch : $trunk_pitch}]
    set far [expr {$node_clearance + $trunk_width - 1e-6}]
    while 1 {
        set x [dict get $trunk_next $side]
        dict set trunk_next $side [expr {$x + $step}]
        set clear 1
        foreach lx $line_x {
            if {abs($lx - $x) < $trunk_pitch - 1e-6} { set clear 0; break }
        }
        foreach lx $node_line_x {
            if {abs($lx - $x) < $far} { set clear 0; break }
        }
        if {$clear} {
            if {$x < 0 || $x > $core_x1} { error "trunks run out of room on the $side" }
            return $x
        }
    }
}

proc place_mos {row kind dev gates strips tie shared} {
    global y rows row_gap rows_x0 row_stack stack
    set w [dict get $dev w]
    mos_row $row $kind $w [dict get $dev l] $gates $strips $rows_x0 [expr {$y - $w - 3.0}] $tie $shared
    dict set row_stack $row $stack
    set y [expr {[dict get $rows $row bottom] - $row_gap}]
}

# left and right ends of a stack's rows and tracks
proc stack_span {name} {
    global rows row_stack
    set x1 ""
    dict for {row info} $rows {
        if {[dict get $row_stack $row] ne $name} continue
        set xs {}
        if {[dict exists $info bbox]} { lappend xs [lindex [dict get $info bbox] 0] [lindex [dict get $info bbox] 2] }
        foreach track [dict get $info tracks] { lappend xs {*}[lrange $track 2 3] }
        foreach x $xs {
            if {$x1 eq "" || $x < $x1} { set x1 $x }
            if {![info exists x2] || $x > $x2} { set x2 $x }
        }
    }
    return [list $x1 $x2]
}

# pMOS mirrors: pairs of fingers share a drain, dummies at both ends
proc place_mirror {gate drains} {
    global integrator_unit
    set units {}
    set index 0
    foreach drain $drains { lappend units $index; incr index }
    set order [centroid_order $units [expr {[dict get $integrator_unit fingers] / 2}]]
    set gates [list vdd]
    set strips [list vdd vdd]
    foreach unit $order {
        lappend gates $gate $gate
        lappend strips [lindex $drains $unit] vdd
    }
    lappend gates vdd
    lappend strips vdd
    place_mos mirror_$gate sg13_lv_pmos $integrator_unit $gates $strips vdd 1
    puts "row mirror_$gate: dummy $order dummy"
}

# The output copy's mirror goes with the cascodes into the other stack, so
# that its drain stays short and off the links between the stacks.
foreach {gate drains} $pmos_mirrors {
    if {$gate ne $output_mirror} { place_mirror $gate $drains }
}

# pre-bias switches
set gates [list vdd]
set strips [list vdd vdd]
foreach node $prebias_nodes {
    lappend gates start_b
    lappend strips $node pstart
}
lappend gates vdd
lappend strips vdd vdd
place_mos prebias sg13_lv_pmos $prebias_switch $gates $strips vdd 0

# sinks, the units of each node placed symmetrically about the row centre
set units [symmetric_order $sinks]
set gates [list vss]
set strips [list vss vss]
foreach unit $units {
    lappend gates ncasc
    lappend strips [lindex $sinks $unit] sink_y$unit
}
lappend gates vss
lappend strips vss vss
place_mos sink_cascodes sg13_lv_nmos $sink_cascode $gates $strips vss 0

set sink_finger [dict create w [expr {double([dict get $sink_unit w]) / [dict get $sink_unit fingers]}] l [dict get $sink_unit l]]
set gates [list vss]
set strips [list vss vss]
foreach unit $units {
    lappend gates nbias
    lappend strips sink_y$unit vss
}
lappend gates vss
lappend strips vss vss
place_mos sinks sg13_hv_nmos $sink_finger $gates $strips vss 0

# NMOS inverters: cascode row, unit row and resistor row for each
proc place_inverter {diode outputs order} {
    global inverter_cascode inverter_unit inverter_resistor rows rows_x0 y row_gap row_stack stack align_right
    set units {}
    set index 0
    foreach out $outputs { lappend units $index; incr index }
    foreach part $order {
        set gates [list vss]
        set strips [list vss vss]
        switch $part {
            cascodes {
                foreach unit [centroid_order $units [dict get $inverter_cascode fingers]] {
                    lappend gates icasc
                    lappend strips [lindex $outputs $unit] ${diode}_x$unit
                }
                lappend gates vss
                lappend strips vss vss
                place_mos ${diode}_cascodes sg13_lv_nmos $inverter_cascode $gates $strips vss 0
            }
            units {
                foreach unit [centroid_order $units [dict get $inverter_unit fingers]] {
                    lappend gates $diode
                    lappend strips ${diode}_x$unit ${diode}_r$unit
                }
                lappend gates vss
                lappend strips vss vss
                place_mos ${diode}_units sg13_lv_nmos $inverter_unit $gates $strips vss 0
            }
            resistors {
                # two series halves: the first from the unit's source, the second to vss
                set r_len [expr {[dict get $inverter_resistor l] / 2.0}]
                set ends [list {vss vss}]
                set seen [dict create]
                foreach unit [centroid_order $units 2] {
                    if {[dict exists $seen $unit]} {
                        lappend ends [list vss ${diode}_m$unit]
                    } else {
                        lappend ends [list ${diode}_r$unit ${diode}_m$unit]
                        dict set seen $unit 1
                    }
                }
                lappend ends {vss vss}
                set x $rows_x0
                if {$align_right ne ""} { set x [expr {max($x, $align_right - 2.5 * [llength $ends])}] }
                resistor_row ${diode}_resistors [dict get $inverter_resistor w] $r_len $ends $x \
                    [expr {$y - $r_len - 6.0}] 2.5
                dict set row_stack ${diode}_resistors $stack
                set y [expr {[dict get $rows ${diode}_resistors bottom] - $row_gap}]
            }
        }
    }
}

# The cascodes and inverters form their own stack, right of everything drawn
# so far, with their rows flush right, so that tracks to its trunks stay
# short.  The output mirror and the pMOS cascodes sit under the first
# inverter, whose rows are stacked upside down, so that every inverter
# diode's trunk stays short.
start_stack right [expr {[lindex [stack_span left] 1] + 4.0}]
set align_right [expr {$rows_x0 + $right_stack_width}]
set first 1
foreach {diode outputs} $inverters {
    if {!$first} {
        place_inverter $diode $outputs {cascodes units resistors}
        continue
    }
    place_inverter $diode $outputs {resistors units cascodes}
    set first 0

    place_mirror $output_mirror [dict get $pmos_mirrors $output_mirror]

    # output trim device, a single long finger beside the output copy
    place_mos output_trim sg13_lv_pmos $output_trim [list vdd $output_mirror vdd] \
        [list vdd vdd $output_trim_drain vdd vdd vdd] vdd 0

    # pMOS cascodes: separate diffusion, one finger each per pass.  Every
    # other finger is drawn mirrored, so drains face in pairs.  A shielded
    # drain comes first and faces a dummy's drain instead of another
    # cascode's.
    set gates [list vdd]
    set strips [list vdd vdd]
    set units {}
    dict for {unit drain} $pmos_cascodes {
        if {[lsearch -exact $shielded_nets $drain] < 0} {
            lappend units $unit
            continue
        }
        lappend gates pcasc vdd
        lappend strips $drain $unit vdd vdd
    }
    foreach unit [centroid_order $units [dict get $pmos_cascode fingers]] {
        lappend gates pcasc
        lappend strips [dict get $pmos_cascodes $unit] $unit
    }
    lappend gates vdd
    lappend strips vdd vdd
    place_mos pmos_cascodes sg13_lv_pmos $pmos_cascode $gates $strips vdd 0
}

dict set stack_y $stack $y
set block_y0 [tcl::mathfunc::min {*}[dict values $stack_y]]
dict for {name bottom} $stack_y {
    lassign [stack_span $name] x1 x2
    puts [format "stack %s: x %.1f to %.1f, %.1f um tall" $name $x1 $x2 [expr {$top_y - $bottom}]]
}

# CONNECTIONS
# Node and vdd tracks drop onto the nearest metal4 line of their net, every
# other net that spans rows or leaves the core gets a trunk of its own.
set net_rows [dict create]
dict for {row info} $rows {
    foreach net [row_nets $row] { dict lappend net_rows $net $row }
}
# A track never reaches across the other stack.
set right_x0 [dict get $stack_x0 right]
set left_x1 [lindex [stack_span left] 1]
set trunk_of [dict create]
set trunk_nets [dict create]
dict for {net members} $net_rows {
    if {[dict exists $lines $net]} {
        foreach row $members {
            set xs {}
            foreach track [dict get $rows $row tracks] {
                if {[lindex $track 0] eq $net} { set xs [lrange $track 2 3]; break }
            }
            set mid [expr {([lindex $xs 0] + [lindex $xs 1]) / 2.0}]
            set best ""
            foreach lx [dict get $lines $net] {
                if {[dict get $row_stack $row] eq "left" ? $lx > $right_x0 - 2.0 : $lx < $left_x1 + 2.0} continue
                if {$best eq "" || abs($lx - $mid) < abs($best - $mid)} { set best $lx }
            }
            tap_track $row $net $best
        }
        continue
    }
    set sides {}
    foreach row $members { lappend sides [dict get $row_stack $row] }
    set sides [uniq $sides]
    foreach side $sides {
        set own [llength [lsearch -all -exact [lmap row $members {dict get $row_stack $row}] $side]]
        if {$own < 2 && [llength $sides] < 2 && [lsearch -exact $ports $net] < 0} continue
        dict lappend trunk_nets $side $net
    }
}
set trunk_next [dict create left [expr {[dict get $stack_x0 left] - 2.0}] \
    right [expr {[lindex [stack_span right] 1] + 2.0}]]
set trunk_side [dict create]
set trunk_at [dict create]
dict for {side nets} $trunk_nets {
    set order {}
    set guarded {}
    foreach net [concat $guarded_nets $shielded_nets] {
        if {[lsearch -exact $nets $net] >= 0} { lappend guarded $net }
    }
    foreach net $nets {
        if {[lsearch -exact $guarded $net] < 0 && ($net ne $shield_net || [llength $guarded] == 0)} { lappend order $net }
    }
    foreach net $guarded { lappend order $shield_net $net }
    if {[llength $guarded]} { lappend order $shield_net }
    foreach net $order {
        set x [next_trunk $side]
        dict lappend trunk_of $net $x
        dict set trunk_at $x [list $net $side]
        if {![dict exists $trunk_side $net $side]} { dict set trunk_side $net $side $x }
        foreach row [dict get $net_rows $net] {
            if {[dict get $row_stack $row] eq $side} { tap_track $row $net $x }
        }
    }
}

# The tie track runs beside a shielded track as far as it goes.
dict for {row info} $rows {
    if {![dict exists $info tie]} continue
    set tie [dict get $info tie]
    set reach ""
    foreach track [dict get $info tracks] {
        lassign $track net y x1 x2
        if {[lsearch -exact $shielded_nets $net] >= 0} { set reach [list $x1 $x2] }
        if {$net eq $tie} { set tie_y $y; set tie_x1 $x1; set tie_x2 $x2 }
    }
    if {$reach eq ""} continue
    lassign $reach x1 x2
    if {$x1 < $tie_x1} { rect metal3 $x1 [expr {$tie_y - 0.22}] $tie_x1 [expr {$tie_y + 0.22}] }
    if {$x2 > $tie_x2} { rect metal3 $tie_x2 [expr {$tie_y - 0.22}] $x2 [expr {$tie_y + 0.22}] }
}

# PLATE ARRAY
set map [plate_map $array_columns $array_rows $plates $plates_apart]
set a [expr {($array_columns - 1) / 2}]
set b [expr {($array_rows - 1) / 2}]
set centroid [dict create]
set mim_area [dict create]
set full_cells [dict create]
set plate_count [dict create]
dict for {cell net} $map {
    lassign $cell i j
    set column [expr {$i + $a}]
    set x [expr {$array_x0 + $column * $pitch_x}]
    set cell_bottom [expr {$array_y0 + ($j + $b) * $pitch_y}]
    set side $plate_side
    set kind [lindex $net 1]
    set net [lindex $net 0]
    if {$kind eq "trim"} {
        foreach {pnet whole trim} $plates { if {$pnet eq $net} { set side $trim } }
    }
    set inset [expr {($plate_side - $side) / 2.0}]
    if {$inset == 0} { dict set full_cells [list $column [expr {$j + $b}]] 1 }
    if {$net eq "dummy"} {
        dummy_cell $x $cell_bottom [line_of vdd $column]
        continue
    }
    if {$kind eq "trim"} { set name trim_$net } else { set name c_${net}_[dict incr plate_count $net] }
    mim_plate $name $side $side [expr {$x + $inset}] [expr {$cell_bottom + $inset}] \
        $cell_bottom [line_of $net $column] [line_of vdd $column]
    set area [expr {$side * $side}]
    dict lappend centroid $net [list [expr {$area * $i}] [expr {$area * $j}] $area]
}

# dummy ring: narrow plates, both plates on vdd
set index 0
for {set j -1} {$j <= $array_rows} {incr j} {
    foreach {column x line} [list left 0 $edge_line_left right [expr {$array_x1 + $plate_gap_x}] $edge_line_right] {
        if {$j < 0} {
            set cy 0.0
            set h $edge_dummy
        } elseif {$j == $array_rows} {
            set cy [expr {$array_y1 + $island_channel}]
            set h $edge_dummy
        } else {
            set cy [expr {$array_y0 + $j * $pitch_y}]
            set h $plate_side
        }
        mim_plate ring_$index $edge_dummy $h $x $cy $cy $line $line
        incr index
    }
}
for {set c 0} {$c < $array_columns} {incr c} {
    set x [expr {$array_x0 + $c * $pitch_x}]
    foreach cy [list 0.0 [expr {$array_y1 + $island_channel}]] {
        mim_plate ring_$index $plate_side $edge_dummy $x $cy $cy [line_of vdd $c] [line_of vdd $c]
        incr index
    }
}

# plate map, top row first
set symbol [dict create dummy .]
set k 1
foreach {net whole trim} $plates { dict set symbol $net $k; incr k }
for {set j $b} {$j >= -$b} {incr j -1} {
    set line "plates"
    for {set i [expr {-$a}]} {$i <= $a} {incr i} {
        set entry [dict get $map [list $i $j]]
        set mark [dict get $symbol [lindex $entry 0]]
        if {[lindex $entry 1] eq "trim"} { set mark t$mark }
        append line [format " %3s" $mark]
    }
    puts $line
}

# centroid of every capacitor, in cells from the array centre
foreach {net whole trim} $plates {
    set sx 0.0
    set sy 0.0
    set sa 0.0
    foreach entry [dict get $centroid $net] {
        lassign $entry ax ay area
        set sx [expr {$sx + $ax}]
        set sy [expr {$sy + $ay}]
        set sa [expr {$sa + $area}]
    }
    puts [format "centroid %s: %.4f %.4f cells" $net [expr {$sx / $sa}] [expr {$sy / $sa}]]
}

# Bottom plates of a row are bridged across the column gaps on Metal5.
# Ring rows and ring columns count as full cells.  A gap between two trim
# plates, which sit inset, gets no bridge, since it would float.
set bridge_h 10.0
for {set j -1} {$j <= $array_rows} {incr j} {
    set h $bridge_h
    if {$j < 0} {
        set cy [expr {$dummy_m5 / 2.0}]
        set h [expr {min($bridge_h, $dummy_m5)}]
    } elseif {$j == $array_rows} {
        set cy [expr {$array_y1 + $island_channel + $dummy_m5 / 2.0}]
        set h [expr {min($bridge_h, $dummy_m5)}]
    } else {
        set cy [expr {$array_y0 + $j * $pitch_y + $plate_m5 / 2.0}]
    }
    for {set c 0} {$c <= $array_columns} {incr c} {
        set ring [expr {$j < 0 || $j == $array_rows}]
        set left [expr {$ring || $c == 0 || [dict exists $full_cells [list [expr {$c - 1}] $j]]}]
        set right [expr {$ring || $c == $array_columns || [dict exists $full_cells [list $c $j]]}]
        if {!$left && !$right} continue
        set x [expr {$array_x0 + $c * $pitch_x - $plate_gap_x}]
        rect metal5 [expr {$x - 0.5}] [expr {$cy - $h / 2}] [expr {$x + $plate_gap_x + 0.5}] [expr {$cy + $h / 2}]
    }
}

# MIM drawn, in um2
set mim_total 0
foreach kind {c trim ring} {
    set area [expr {[dict exists $mim_area $kind] ? [dict get $mim_area $kind] / 1e4 : 0.0}]
    set mim_total [expr {$mim_total + $area}]
    puts [format "mim %s: %.0f um2" [dict get {c "unit plates" trim "trim plates" ring "dummy ring"} $kind] $area]
}
puts [format "mim total: %.0f um2" $mim_total]

# LINES, TRUNKS AND PORTS
# Nets with rows in both stacks join their two trunks on metal3 links just
# below the stacks, spaced wider than tracks since they run side by side.
# The node lines of all columns meet the same way under the array.
proc link {xs y} {
    rect metal3 [expr {[lindex $xs 0] - 0.3}] [expr {$y - 0.22}] [expr {[lindex $xs end] + 0.3}] [expr {$y + 0.22}]
    foreach x $xs {
        via via3 $x $y
        trunk_span $x $y
    }
}
# A shielded net's link comes last, below the shield net's.
set crossing {}
dict for {net sides} $trunk_side {
    if {[dict size $sides] > 1} { lappend crossing $net }
}
set last {}
foreach net [concat $shield_net $shielded_nets] {
    if {[lsearch -exact $crossing $net] >= 0} { lappend last $net }
}
set order {}
foreach net $crossing {
    if {$net ni $last} { lappend order $net }
}
set link_y [expr {$block_y0 - 2.0}]
foreach net [concat $order $last] {
    link [lsort -real [dict values [dict get $trunk_side $net]]] $link_y
    set link_y [expr {$link_y - $link_pitch}]
}
set link_y [expr {min($core_y0, $link_y) - 1.0}]
foreach net $nodes {
    link [dict get $lines $net] $link_y
    set link_y [expr {$link_y - $track_pitch}]
}
set bottom_y [expr {$link_y - 1.0}]
# Lines end at their last via, except where a port label sits.
foreach net $ports {
    if {[dict exists $trunk_of $net]} {
        trunk_span [lindex [dict get $trunk_of $net] 0] $bottom_y
    } else {
        trunk_span [lindex [dict get $lines $net] 0] $bottom_y
    }
}
# shield trunks cover the whole length of the trunks they guard
foreach net [concat $shielded_nets $guarded_nets] {
    if {![dict exists $trunk_of $net]} continue
    foreach x [dict get $trunk_of $net] {
        lassign [dict get $trunks $x] y1 y2
        set side [lindex [dict get $trunk_at $x] 1]
        foreach shield [dict get $trunk_of $shield_net] {
            if {[lindex [dict get $trunk_at $shield] 1] ne $side} continue
            trunk_span $shield $y1
            trunk_span $shield $y2
        }
    }
}
dict for {x span} $trunks {
    lassign $span y1 y2
    rect metal4 [expr {$x - 0.22}] [expr {$y1 - 0.3}] [expr {$x + 0.22}] [expr {$y2 + 0.3}]
}
foreach net $ports {
    if {[dict exists $trunk_of $net]} {
        set x [lindex [dict get $trunk_of $net] 0]
    } else {
        set x [lindex [dict get $lines $net] 0]
    }
    port_label $net metal4 $x [expr {$bottom_y - 0.1}]
}

select top cell
puts [format "core: %.1f x %.1f um" $core_x1 [expr {$core_y1 - $bottom_y}]]
gds write ladder_core.gds
quit -noprompt
