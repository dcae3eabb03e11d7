# knobs of the schematic: ladder taps vr1 to vr3, MSZ units, MPT units and {MSA MSB} units of each pair
set ladder_units 96
set tap_units {26 28 30}
set zero_units 15
set tail_units {2 2 2}
set output_units {{0 21} {0 0} {0 0}}

set output build/layout/caltide_tcgen_magic.gds
set ports {VDD12 VSS ICOMP VBP REFOUT REFGATE}

# segment lengths of the long resistors, each cut into equal series units
set r0_units 2
set r0_length 22.32
# the offset divider, equal units from VDD12 to VSS with r0top after offset_top of them
set offset_units 40
set offset_top 7
set offset_length 10.7
set divider_units 10
set divider_length 190.0
# rb is b=5 in the schematic, so its straight units add up to the model's leff
set rb_units 36
set rb_length [expr {6 * 113.0 + 5 * (2 / 1.85 * 0.506 + 0.18)}]

set track_pitch 0.52
set trunk_pitch 0.7
set group_gap 1.2

random seed 1
drc off
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

# drawing primitives
proc grid {value} {format %.3f [expr {round($value * 200) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    if {!$::drawing} return
    box [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc via {type x y {half 0.15}} {
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc pin {net x y dir} {
    lappend ::pins [list $net $x $y $dir]
}

proc part {model args} {
    global parts
    set key [list $model {*}$args]
    if {![info exists parts($key)]} {
        load tcgen_parts
        box 0 0 0 0
        set before [cellname list children tcgen_parts]
        magic::gencell sg13g2::$model [string map {. p} [join $key _]] {*}$args
        foreach child [cellname list children tcgen_parts] {
            if {[lsearch $before $child] < 0} {set parts($key) $child}
        }
        load caltide_tcgen
    }
    return $parts($key)
}

proc place {cell x y {flip 0}} {
    if {!$::drawing} return
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    if {$flip} {getcell $cell v child 0 0} else {getcell $cell child 0 0}
}

proc ring {kind xa ya xb yb} {
    if {!$::drawing} return
    set x [expr {($xa + $xb) / 2.0}]
    set y [expr {($ya + $yb) / 2.0}]
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    if {$kind eq "p"} {
        set types {plus_diff_type psd plus_contact_type psc sub_type psub}
    } else {
        set types {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    }
    sg13g2::guard_ring [expr {$xb - $xa + 0.3}] [expr {$yb - $ya + 0.3}] [dict merge $sg13g2::ruleset $types]
}

# mos row in its own ring: items are {drain gate source w l}, a dummy is all bulk
proc mos_group {x0 y0 type bulk flip items {outer 0}} {
    set model [expr {$type eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    set edge [expr {$type eq "n" ? 0.3 : ($outer ? 2.0 : 0.8)}]
    set margin 0.6
    set half 0
    foreach item $items {set half [expr {max($half, [lindex $item 3] / 2.0 + 0.45)}]}
    set xa [expr {$x0 + $edge}]
    set ya [expr {$y0 + $edge}]
    set yd [expr {$ya + $margin + $half}]
    set yb [expr {$yd + $half + $margin}]
    set side [expr {$flip ? -1 : 1}]
    set dir [expr {$flip ? "down" : "up"}]
    set x [expr {$xa + $margin}]
    foreach item $items {
        lassign $item drain gate source w l
        set xc [expr {$x + $l / 2.0 + 0.34}]
        place [part $model w $w l $l nf 1 topc 1 botc 0 viagate 0 viasrc 100 viadrn 100 doports 0 guard 0] $xc $yd $flip
        set ys [expr {$yd + $side * ($w / 2.0 - 0.225)}]
        set yg [expr {$yd + $side * ($w / 2.0 + 0.125)}]
        pin $drain [expr {$xc - $l / 2.0 - 0.19}] $ys $dir
        pin $source [expr {$xc + $l / 2.0 + 0.19}] $ys $dir
        via via1 $xc $yg
        pin $gate $xc $yg $dir
        set x [expr {$x + $l + 1.28}]
    }
    set xb [expr {$x - 0.6 + $margin}]

    # rings from the outside in: each ring repaints the well inside it
    if {$outer} {
        ring p [expr {$xa - 1.7}] [expr {$ya - 1.7}] [expr {$xb + 1.7}] [expr {$yb + 1.7}]
        set yr [expr {$flip ? $ya - 1.85 : $yb + 1.85}]
        via via1 [expr {$xa - 1.35}] $yr
        pin VSS [expr {$xa - 1.35}] $yr $dir
    }
    if {$type eq "p"} {
        rect nwell [expr {$xa - 0.8}] [expr {$ya - 0.8}] [expr {$xb + 0.8}] [expr {$yb + 0.8}]
    }
    ring [expr {$type eq "n" ? "p" : "n"}] $xa $ya $xb $yb
    set yr [expr {$flip ? $ya - 0.15 : $yb + 0.15}]
    via via1 [expr {$xa - 0.05}] $yr
    pin $bulk [expr {$xa - 0.05}] $yr $dir
    return [list [expr {$xb + $edge - $x0}] [expr {$yb + $edge - $y0}]]
}

# rppd units in columns: a column is "dummy" or {string index}; strings maps
# a string to {level nodes}, where node j lies between units j-1 and j
proc res_group {x0 y0 w l pitch ends columns strings} {
    set hl [expr {$l / 2.0}]
    set margin [expr {$hl + 0.425 + ([dict size $strings] > 1 ? 2.8 : 0.8)}]
    set xa [expr {$x0 + 0.3}]
    set ya [expr {$y0 + 0.3}]
    set yc [expr {$ya + $margin}]
    set yb [expr {$yc + $margin}]
    set x1 [expr {$xa + 0.8 + $w / 2.0 + 0.2}]
    set cell [part rppd w $w l $l nx 1 guard 0 bar 0 doports 0]
    set other [expr {$ends eq "top" ? "bottom" : "top"}]
    set c 0
    foreach column $columns {
        set xc [expr {$x1 + $c * $pitch}]
        place $cell $xc $yc
        if {$column eq "dummy"} {
            rect m1 [expr {$xc - 0.15}] [expr {$yc + $hl + 0.1}] [expr {$xc + 0.15}] [expr {$yb + 0.2}]
            rect m1 [expr {$xc - 0.15}] [expr {$yc - $hl - 0.1}] [expr {$xc + 0.15}] [expr {$ya - 0.2}]
            foreach s {1 -1} {
                set head [expr {$yc + $s * ($hl + 0.24)}]
                rect m2 [expr {$xc - 0.2}] [expr {$head - 0.2}] [expr {$xc + 0.2}] [expr {$head + 0.2}]
            }
        } else {
            dict set where {*}$column $xc
        }
        incr c
    }
    set xb [expr {$x1 + ($c - 1) * $pitch + $w / 2.0 + 0.2 + 0.8}]

    dict for {name string} $strings {
        lassign $string level nodes
        set last [expr {[llength $nodes] - 1}]
        for {set j 0} {$j <= $last} {incr j} {
            set face [expr {$j % 2 == 0 ? $ends : $other}]
            set s [expr {$face eq "top" ? 1 : -1}]
            set head [expr {$yc + $s * ($hl + 0.24)}]
            set outer [expr {$yc + $s * ($hl + 0.385)}]
            set net [lindex $nodes $j]
            set xj [dict get $where $name [expr {min($j, $last - 1)}]]
            if {$j > 0} {
                set xi [dict get $where $name [expr {$j - 1}]]
                rect m2 [expr {$xi - 0.2}] [expr {$head - 0.2}] [expr {$xi + 0.2}] [expr {$head + 0.2}]
            }
            if {$j < $last} {
                rect m2 [expr {$xj - 0.2}] [expr {$head - 0.2}] [expr {$xj + 0.2}] [expr {$head + 0.2}]
            }
            if {$net ne ""} {
                pin $net $xj $head [expr {$s > 0 ? "up" : "down"}]
            }
            if {$j == 0 || $j == $last} continue
            set xi [dict get $where $name [expr {$j - 1}]]
            if {abs($xj - $xi) < 1.5 * $pitch} {
                rect m1 $xi [expr {$head - $s * 0.145}] $xj [expr {$head + $s * 0.145}]
            } elseif {$level == 1} {
                set yj [expr {$outer + $s * 0.6}]
                foreach xx [list $xi $xj] {
                    rect m1 [expr {$xx - 0.15}] $head [expr {$xx + 0.15}] [expr {$yj + $s * 0.15}]
                }
                rect m1 [expr {min($xi, $xj) - 0.15}] [expr {$yj - 0.15}] [expr {max($xi, $xj) + 0.15}] [expr {$yj + 0.15}]
            } else {
                set yj [expr {$outer + $s * 1.45}]
                foreach xx [list $xi $xj] {
                    rect m2 [expr {$xx - 0.1}] $head [expr {$xx + 0.1}] $yj
                    via via2 $xx $yj
                }
                rect m3 [expr {min($xi, $xj) - 0.15}] [expr {$yj - 0.15}] [expr {max($xi, $xj) + 0.15}] [expr {$yj + 0.15}]
            }
        }
    }

    ring p $xa $ya $xb $yb
    set yr [expr {$ends eq "top" ? $yb + 0.15 : $ya - 0.15}]
    via via1 [expr {$xa + 0.35}] $yr
    pin VSS [expr {$xa + 0.35}] $yr [expr {$ends eq "top" ? "up" : "down"}]
    return [list [expr {$xb + 0.3 - $x0}] [expr {$yb + 0.3 - $y0}]]
}

# npn13G2 from the kit's library, base tied to collector
proc npn_group {x0 y0} {
    set xa [expr {$x0 + 0.3}]
    set ya [expr {$y0 + 0.3}]
    set xc [expr {$xa + 0.8 + 3.35}]
    set yc [expr {$ya + 0.8 + 3.33}]
    set xb [expr {$xc + 3.35 + 0.8}]
    set yb [expr {$yc + 3.78 + 0.8}]
    place npn13G2 $xc $yc
    rect m1 [expr {$xc - 1.6}] [expr {$yc - 1.26}] [expr {$xc - 1.3}] [expr {$yc + 1.25}]
    rect m1 [expr {$xc - 1.6}] [expr {$yc + 1.01}] [expr {$xc - 0.9}] [expr {$yc + 1.25}]
    rect m1 [expr {$xc - 1.6}] [expr {$yc - 1.26}] [expr {$xc - 0.95}] [expr {$yc - 1.02}]
    via via1 [expr {$xc - 0.6}] [expr {$yc + 1.15}]
    pin vbe [expr {$xc - 0.6}] [expr {$yc + 1.15}] up
    pin VSS [expr {$xc + 0.6}] [expr {$yc + 0.5}] up
    ring p $xa $ya $xb $yb
    via via1 [expr {$xa + 0.35}] [expr {$yb + 0.15}]
    pin VSS [expr {$xa + 0.35}] [expr {$yb + 0.15}] up
    return [list [expr {$xb + 0.3 - $x0}] [expr {$yb + 0.3 - $y0}]]
}

# cap_cmim of four 16 um squares (the generator stops at 30 um), drawn over the
# mirror rows and fed in Metal4 straight down onto the tracks of one channel
proc cap_over {x0 y0 top bottom channel} {
    set xc [expr {$x0 + 35.3}]
    set yc [expr {$y0 + 8.6}]
    place [part cap_cmim w 16 l 16 nx 4 ny 1 doports 0] $xc $yc
    rect m5 [expr {$xc - 35.3}] [expr {$yc - 8.6}] [expr {$xc + 35.3}] [expr {$yc + 8.6}]
    rect m6 [expr {$xc - 34.5}] [expr {$yc - 1.0}] [expr {$xc + 38.6}] [expr {$yc + 1.0}]
    set xt [expr {$xc + 37.6}]
    rect m5 [expr {$xt - 0.8}] [expr {$yc - 0.8}] [expr {$xt + 0.8}] [expr {$yc + 0.8}]
    via via5 $xt $yc 0.5
    rect m5 [expr {$xc - 37.3}] [expr {$yc - 0.3}] [expr {$xc - 35.0}] [expr {$yc + 0.3}]
    set xs [expr {$xc - 36.8}]
    foreach {x net} [list $xt $top $xs $bottom] {
        via via4 $x $yc 0.2
        lappend ::routed [list $net $x $yc $channel drop]
    }
}

# groups
set ladder_columns [list dummy]
set ladder_nodes [list VSS]
for {set k 0} {$k < $ladder_units} {incr k} {
    lappend ladder_columns [list ladder $k]
    lappend ladder_nodes ""
}
lappend ladder_columns dummy
lset ladder_nodes end VDD12
foreach tap $tap_units net {vr1 vr2 vr3} {lset ladder_nodes $tap $net}

proc string_columns {name units} {
    set columns [list dummy]
    for {set k 0} {$k < $units} {incr k} {lappend columns [list $name $k]}
    lappend columns dummy
}

proc string_nodes {first last units} {
    set nodes [list $first]
    for {set k 1} {$k < $units} {incr k} {lappend nodes ""}
    lappend nodes $last
}

set divider_columns [list dummy]
for {set k 0} {$k < $divider_units} {incr k} {
    lappend divider_columns [list upper $k] [list lower $k]
}
lappend divider_columns dummy

proc repeat {count item} {lrepeat $count $item}

set offset_nodes [string_nodes VDD12 VSS $offset_units]
lset offset_nodes $offset_top r0top

set refgate_items [concat [list {VSS VSS VSS 2 4}] \
    [repeat [expr {$zero_units / 2}] {share_c REFGATE VSS 2 4}] \
    [repeat 3 {r0_c REFGATE VSS 2 4}] [repeat 2 {pbias_c REFGATE VSS 2 4}] \
    [repeat 3 {r0_c REFGATE VSS 2 4}] \
    [repeat [expr {$zero_units - $zero_units / 2}] {share_c REFGATE VSS 2 4}] \
    [list {VSS VSS VSS 2 4}]]
set misc_nmos_items [list {ncas ncas VSS 0.5 12} {pbias ncas pbias_c 5 1} \
    {ICOMP ncas share_c 6.25 1} {ICOMP ncas share_c 6.25 1} {ICOMP ncas share_c 6.25 1} \
    {ICOMP ncas share_c 6.25 1} {ICOMP ncas share_c 6.25 1} {ICOMP ncas share_c 6.25 1} \
    {vr0 ncas r0_c 5 1} {vr0 ncas r0_c 5 1} {vr0 ncas r0_c 5 1} {ICOMP ncas sb1_c 5.25 1} {ICOMP ncas sb1_c 5.25 1} \
    {ota_d ota_d VSS 2 4} {REFOUT ota_d VSS 2 4} {kick REFGATE VSS 0.5 4} {ICOMP kick VSS 0.5 10}]

# each pair's loads in common centroid; the output units of all pairs share one pool
proc load_items {k} {
    set items [list {VSS VSS VSS 2 10}]
    foreach unit {a b b a a b b a} {lappend items [list d$unit$k d$unit$k VSS 2 10]}
    lappend items {VSS VSS VSS 2 10}
}

set outputs {}
foreach k {1 2 3} units $output_units {
    lassign $units out_a out_b
    for {set u 0} {$u < $out_a} {incr u} {lappend outputs [list ICOMP da$k VSS 2 10]}
    for {set u 0} {$u < $out_b} {incr u} {lappend outputs [list sb${k}_c db$k VSS 2 10]}
}
set split [expr {[llength $outputs] / 3}]
set output_items [list [concat [list {VSS VSS VSS 2 10}] [lrange $outputs 0 [expr {$split - 1}]] [list {VSS VSS VSS 2 10}]] \
    [concat [list {VSS VSS VSS 2 10}] [lrange $outputs $split end] [list {VSS VSS VSS 2 10}]]]

proc pair_items {k} {
    set dummy [list ts$k ts$k ts$k 5 1]
    set a [list da$k vt ts$k 5 1]
    set b [list db$k vr$k ts$k 5 1]
    list $dummy $a $b $b $a $dummy
}

set mirror_items [list {VDD12 VDD12 VDD12 2 2}]
foreach item [repeat 5 {pbias pbias VDD12 2 2}] {
    lappend mirror_items $item
}
foreach k {1 2 3} units $tail_units {
    for {set u 0} {$u < $units} {incr u} {lappend mirror_items [list ts$k pbias VDD12 2 2]}
}
lappend mirror_items {VDD12 VDD12 VDD12 2 2}
set bias_items [concat [list {VDD12 VDD12 VDD12 2 2} {nbr nbr VDD12 8 1} {ota_s nbr VDD12 2 1} \
    {kick nbr VDD12 0.5 10} {vbe nbr VDD12 0.5 10} {ncas nbr VDD12 2 1}] [repeat 10 {vbe nbr VDD12 2 1}] [list {VDD12 VDD12 VDD12 2 2}]]
set ota_items {{ota_s ota_s ota_s 5 1} {ota_d vr0 ota_s 5 1} {REFOUT VBP ota_s 5 1} {ota_s ota_s ota_s 5 1}}

# bands from the bottom; flipped rows send their pins down
set bands [list \
    [list [list res_group 0.5 10 0.9 top $ladder_columns [dict create ladder [list 1 $ladder_nodes]]] \
          [list res_group 1 [expr {$r0_length / $r0_units}] 1.4 top [string_columns r0 $r0_units] \
              [dict create r0 [list 1 [string_nodes r0top vr0 $r0_units]]]] \
          [list res_group 0.5 $offset_length 0.9 top [string_columns offset $offset_units] \
              [dict create offset [list 1 $offset_nodes]]] \
          [list res_group 0.5 [expr {$divider_length / $divider_units}] 0.9 top $divider_columns \
              [dict create upper [list 1 [string_nodes vbe vt $divider_units]] \
                           lower [list 2 [string_nodes vt VSS $divider_units]]]] \
          [list res_group 0.5 [expr {$rb_length / $rb_units}] 0.9 top [string_columns rb $rb_units] \
              [dict create rb [list 1 [string_nodes nbr VSS $rb_units]]]]] \
    [list [list mos_group n VSS 1 $refgate_items] [list npn_group] [list mos_group n VSS 0 $misc_nmos_items]] \
    [list [list mos_group n VSS 1 [load_items 1]] [list mos_group n VSS 1 [load_items 2]]] \
    [list [list mos_group n VSS 0 [load_items 3]] [list mos_group n VSS 0 [lindex $output_items 0]]] \
    [list [list mos_group n VSS 1 [lindex $output_items 1]]] \
    [list [list mos_group p ts1 0 [pair_items 1] 1] [list mos_group p ts2 0 [pair_items 2] 1] \
          [list mos_group p ts3 0 [pair_items 3] 1] [list mos_group p ota_s 0 $ota_items] \
          [list mos_group p VDD12 0 $mirror_items] [list mos_group p VDD12 0 $bias_items]]]
set cap_channel 4

# measure each group; a channel holds the tracks of the risers from below under
# those of the risers from above, so that no two risers can cross
load caltide_tcgen
set drawing 0
set band_heights {}
set b 0
foreach band $bands {
    set height 0
    set pins {}
    foreach group $band {
        set size [{*}[linsert $group 1 0 0]]
        set height [expr {max($height, [lindex $size 1])}]
    }
    lappend band_heights $height
    foreach one $pins {
        lassign $one net x y dir
        dict set tracks [expr {$dir eq "up" ? $b + 1 : $b}] $dir $net 1
    }
    incr b
}

dict set tracks $cap_channel up REFOUT 1
dict set tracks $cap_channel up VSS 1

set channel_nets {}
for {set c 0} {$c <= [llength $bands]} {incr c} {
    set order {}
    foreach dir {up down} {
        if {[dict exists $tracks $c $dir]} {
            foreach net [lsort [dict keys [dict get $tracks $c $dir]]] {
                lappend order [list $net $dir]
                dict incr uses $net
            }
        }
    }
    lappend channel_nets $order
}
set trunks {}
dict for {net count} $uses {
    if {$count > 1 || [lsearch $ports $net] >= 0} {lappend trunks $net}
}
set trunks [lsort $trunks]

# channel and band heights
set y 0
set channel_y {}
set band_y {}
foreach nets $channel_nets height [concat $band_heights 0] {
    lappend channel_y $y
    set y [expr {$y + max(1.5, [llength $nets] * $track_pitch + 0.8)}]
    lappend band_y $y
    set y [expr {$y + $height}]
}
set top $y
set x_groups [expr {1.0 + [llength $trunks] * $trunk_pitch + 1.0}]

# draw the groups
set drawing 1
set pins {}
set band_widths {}
set width 0
set b 0
foreach band $bands {
    set x $x_groups
    set y0 [lindex $band_y $b]
    set first [llength $pins]
    foreach group $band {
        set size [{*}[linsert $group 1 $x $y0]]
        set x [expr {$x + [lindex $size 0] + $group_gap}]
    }
    set width [expr {max($width, $x)}]
    lappend band_widths [grid $x]
    foreach one [lrange $pins $first end] {
        lassign $one net px py dir
        lappend routed [list $net $px $py [expr {$dir eq "up" ? $b + 1 : $b}] $dir]
    }
    incr b
}

cap_over [expr {$x_groups + 40.0}] [expr {[lindex $band_y 2] + 1.0}] REFOUT VSS $cap_channel

# tracks, risers and trunks
proc track_y {channel net dir} {
    set k [lsearch [lindex $::channel_nets $channel] [list $net $dir]]
    expr {[lindex $::channel_y $channel] + 0.4 + ($k + 0.5) * $::track_pitch}
}

foreach one $routed {
    lassign $one net x y channel dir
    if {$dir eq "drop"} {
        set yt [track_y $channel $net up]
        rect m4 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $yt
        via via3 $x $yt
        dict lappend spans [list $channel up] $net $x
        continue
    }
    set yt [track_y $channel $net $dir]
    rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $yt
    via via2 $x $yt
    dict lappend spans [list $channel $dir] $net $x
}

dict for {key list} $spans {
    lassign $key channel dir
    set extent [dict create]
    foreach {net x} $list {dict lappend extent $net $x}
    dict for {net xs} $extent {
        set t [lsearch $trunks $net]
        set left [expr {$t >= 0 ? 1.0 + $t * $trunk_pitch : [tcl::mathfunc::min {*}$xs]}]
        set right [tcl::mathfunc::max {*}$xs]
        set yt [track_y $channel $net $dir]
        rect m3 [expr {$left - 0.15}] [expr {$yt - 0.15}] [expr {$right + 0.15}] [expr {$yt + 0.15}]
        if {$t >= 0} {
            via via3 $left $yt
            dict lappend trunk_ys $net $yt
        }
    }
}

foreach net $trunks {
    set x [expr {1.0 + [lsearch $trunks $net] * $trunk_pitch}]
    set ys [dict get $trunk_ys $net]
    set low [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
    if {[lsearch $ports $net] >= 0} {
        set low [expr {min($low, 0.3)}]
        rect m4 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high
        box [grid [expr {$x - 0.15}]]um [grid $low]um [grid [expr {$x + 0.15}]]um [grid [expr {$low + 0.3}]]um
        label $net center m4
    } else {
        rect m4 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high
    }
}

puts "caltide_tcgen: [grid $width] x [grid $top] um, bands $band_widths"
file mkdir [file dirname $output]
gds write $output
quit -noprompt
