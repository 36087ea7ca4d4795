# rhimir_core layout

# Finger width and length in um, and fingers of each device (rhimir_core schematic)
set triode_w 1.4           ;# M1a, M1b, M2a, M2b
set triode_l 1.0
set common_gate_w 12.0     ;# M3 and M4 finger
set common_gate_l 2.5
set m3_fingers 6
set m4_fingers 6
set cascode_w 7.0          ;# M3c and M4k finger
set cascode_l 1.0
set m3c_fingers 2
set m4k_fingers 2
set conveyor_w 16.0        ;# M27 and M28 finger
set conveyor_l 8.0
set m27_fingers 4
set m28_fingers 4
set conveyor_cascode_w 10.0  ;# M27c and M28k finger
set conveyor_cascode_l 2.0
set m27c_fingers 4
set m28k_fingers 4

# Finger order of each row, left to right
# Letters in one word share diffusion, words are separate islands. D is a dummy
# with drain, gate and source on VSS. Every order is symmetric about its
# centre, so each device's centroid is its row's centre, and the two devices
# of a row have islands of one kind, so that no finger of one sits at a
# diffusion edge where the other's sit inside. M1 and M2 fingers stand alone,
# so that no source contact carries current of both.
# M3 and M4 share no net, so no finger of one can share diffusion with the
# other, and three pairs of each cannot be placed about one centre. So each
# finger is an island of its own, in the order BAAB BAAB BAAB: both centroids
# at the row's centre, and M3 and M4 alternate in twos along it. M3 takes the
# inner places of the pattern rather than the ends (ABBA ABBA ABBA), which
# keeps the S1 and d3i buses, on the core loop, shorter (S1 by two fingers,
# d3i, which also reaches the cascode row, by one); M4's D4 and VC1 buses
# take the longer span.
# M3c and M4k are alike, each finger an island: one pair each could not share
# a centre. M3c sits inside, so that D3 runs the short way to its port beside G.
# M27 and M28, and M27c and M28k, are pairs of like islands about the centre.
set triode_order "D A B B A D"
set common_gate_order "D B A A B B A A B B A A B D"
set cascode_order "D K C C K D"
set conveyor_order "D AA BB BB AA D"
set conveyor_cascode_order "D AA BB BB AA D"

# Spacings in um
set island_gap 0.4         ;# active to active between islands
set ring_width 0.6         ;# substrate tie ring, pSD active
set ring_margin 1.0        ;# ring to the nearest device or wire
set bus_width 0.3          ;# Metal3 bus of a bias or internal net
set wide_bus_width 1.0     ;# Metal3 bus that carries M1 or M2 current
set bus_pitch 1.0
set strap_width 1.0        ;# Metal2 drain strap of M1 and M2
set via_reach 1.0          ;# Via1 length on a contact column that carries little current

# Kit generator geometry, from the sg13g2 ruleset of its Magic scripts
set contact_offset 0.15    ;# active edge to contact column centre
set gate_offset 0.34       ;# active edge to gate edge
set share_overlap 0.30     ;# contact column shared by two fingers
set pad_offset 0.22        ;# gate edge of active to poly contact centre
set contact_end 0.37       ;# active to cell edge on a side with poly contacts
set plain_end 0.18         ;# active to cell edge on a side without

# Output folder, build/layout unless LAYOUT_DIR names another
set port_places [dict create]
puts "layout: rhimir_core"
if {![info exists ::env(LAYOUT_DIR)]} { set ::env(LAYOUT_DIR) build/layout }
file mkdir $::env(LAYOUT_DIR)
cd $::env(LAYOUT_DIR)
cellname rename (UNNAMED) rhimir_core
# Box coordinates stay on the 5 nm grid instead of snapping to lambda
snap internal
units microns

# Drawing helpers
proc grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc paint_box {layer x1 y1 x2 y2} {
    set xa [grid [expr {min($x1, $x2)}]]
    set xb [grid [expr {max($x1, $x2)}]]
    set ya [grid [expr {min($y1, $y2)}]]
    set yb [grid [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# A via region with both metals 0.05 um beyond it on every side
proc via_box {via x1 y1 x2 y2} {
    set metals [dict get {via1 {metal1 metal2} via2 {metal2 metal3}} $via]
    foreach metal $metals {
        paint_box $metal [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    }
    paint_box $via $x1 $y1 $x2 $y2
}

# A via region alone, where the metals around it are drawn already
proc via_only {via x y} {
    paint_box $via [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via_at {via x y {size 0.2}} {
    set half [expr {$size / 2.0}]
    via_box $via [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Port places are kept and labelled at the end, in the schematic's port order
proc port_label {name layer x y} {
    global port_places
    dict set port_places $name [list $layer [grid $x] [grid $y]]
}

proc make_ports {order} {
    global port_places
    set index 0
    foreach name $order {
        lassign [dict get $port_places $name] layer x y
        box values ${x}um ${y}um ${x}um ${y}um
        label $name c $layer
        select area label
        port make [incr index]
        select clear
    }
}

proc net_label {name layer x y} {
    set xg [grid $x]
    set yg [grid $y]
    box values ${xg}um ${yg}um ${xg}um ${yg}um
    label $name c $layer
}

# Row planning
# Each device is {drain gate source w l}, with "source" after them for a device
# whose source, not its drain, goes inside its islands. plan_row returns the
# fingers of each island with their x, and the width of the row.
proc plan_row {order devices} {
    global island_gap share_overlap gate_offset
    set x 0.0
    set islands {}
    foreach word $order {
        set fingers {}
        set first 1
        foreach letter [split $word ""] {
            lassign [dict get $devices $letter] drain gate source w l
            if {!$first} {
                set x [expr {$x - $share_overlap}]
                if {$w != $last_w} { error "fingers of unequal width share diffusion in $word" }
            }
            lappend fingers [list $letter $x]
            set x [expr {$x + $l + 2 * $gate_offset}]
            set last_w $w
            set first 0
        }
        lappend islands $fingers
        set x [expr {$x + $island_gap}]
    }
    return [list $islands [expr {$x - $island_gap}]]
}

# Source and drain nets of each finger. An island of an even number of fingers
# of one device starts on a source, so that its drains lie inside, or on a
# drain where the device table asks for the source inside. Any other
# island left of the row centre has its outer column on the first finger's
# drain, one right of it is mirrored, and one across the centre starts on a
# source. Fingers that share a column must agree on its net.
proc orient_island {fingers devices side} {
    set nets {}
    if {$side eq "right"} {
        set fingers [lreverse $fingers]
    }
    set first 1
    foreach finger $fingers {
        lassign [dict get $devices [lindex $finger 0]] drain gate source
        if {$first} {
            if {$side eq "centre"} {
                lappend nets $source $drain
            } else {
                lappend nets $drain $source
            }
            set first 0
        } else {
            set shared [lindex $nets end]
            if {$drain eq $shared} {
                lappend nets $source
            } elseif {$source eq $shared} {
                lappend nets $drain
            } else {
                error "finger [lindex $finger 0] cannot share column $shared"
            }
        }
    }
    if {$side eq "right"} {
        set nets [lreverse $nets]
    }
    return $nets
}

# Place one row with its centre line at yc and its left edge at x0. Records the
# columns {x net low high}, the gate pads {left right y net} on the strap side,
# and the dummy outlines, in the arrays columns, pads and dummies. With place
# set to 0 it only records them, to try a position.
proc place_row {row order devices x0 yc top bottom {place 1}} {
    global columns pads dummies contact_offset gate_offset pad_offset contact_end plain_end
    lassign [plan_row $order $devices] islands width
    set centre [expr {$x0 + $width / 2.0}]
    set columns($row) {}
    set pads($row) {}
    set dummies($row) {}
    set count 0
    foreach fingers $islands {
        set last [lindex $fingers end]
        lassign [dict get $devices [lindex $last 0]] - - - last_w last_l
        set left [expr {$x0 + [lindex $fingers 0 1]}]
        set right [expr {$x0 + [lindex $last 1] + $last_l + 2 * $gate_offset}]
        set middle [expr {($left + $right) / 2.0}]
        if {$middle < $centre - 0.01} {
            set side left
        } elseif {$middle > $centre + 0.01} {
            set side right
        } else {
            set side centre
        }
        set letters [lsort -unique [lmap finger $fingers {lindex $finger 0}]]
        if {[llength $letters] == 1 && [llength $fingers] % 2 == 0} {
            if {[lindex [dict get $devices $letters] 5] eq "source"} {
                set side left
            } else {
                set side centre
            }
        }
        set nets [orient_island $fingers $devices $side]
        set index 0
        foreach finger $fingers {
            lassign $finger letter x
            set x [expr {$x0 + $x}]
            lassign [dict get $devices $letter] drain gate source w l
            set low [expr {$yc - $w / 2.0 - ($bottom ? $contact_end : $plain_end)}]
            set high [expr {$yc + $w / 2.0 + ($top ? $contact_end : $plain_end)}]
            incr count
            if {$place} {
                box values [grid $x]um [grid $low]um [grid $x]um [grid $low]um
                magic::gencell sg13g2::sg13_lv_nmos ${row}_$count w $w l $l nf 1 m 1 \
                    topc $top botc $bottom guard 0 doports 0 viasrc 0 viadrn 0 viagate 0
            }
            set half [expr {$w / 2.0 - 0.07}]
            if {$index == 0} {
                lappend columns($row) [list [expr {$x + $contact_offset}] [lindex $nets 0] \
                    [expr {$yc - $half}] [expr {$yc + $half}]]
            }
            lappend columns($row) [list [expr {$x + $l + 2 * $gate_offset - $contact_offset}] \
                [lindex $nets [expr {$index + 1}]] [expr {$yc - $half}] [expr {$yc + $half}]]
            set pad_y [expr {$top ? $yc + $w / 2.0 + $pad_offset : $yc - $w / 2.0 - $pad_offset}]
            lappend pads($row) [list [expr {$x + $gate_offset + 0.02}] \
                [expr {$x + $gate_offset + $l - 0.02}] $pad_y $gate $letter]
            if {$letter eq "D"} {
                lappend dummies($row) [list $x $low [expr {$x + $l + 2 * $gate_offset}] $high]
            }
            incr index
        }
    }
    if {$place} {
        puts "layout: row $row, $count fingers, [format %.2f $width] um wide"
    }
}

# Wiring helpers
# Metal2 stripe from a column to the level y. Via1 covers the whole contact
# column where full is set (the M1 and M2 straps), and otherwise only its end
# nearest y, so that little Metal2 lies over the devices.
proc column_stripe {column y {full 0}} {
    global via_reach
    lassign $column x net low high
    set via_low [expr {$low + 0.06}]
    set via_high [expr {$high - 0.06}]
    if {!$full} {
        if {$y > $high} {
            set via_low [expr {max($via_low, $via_high - $via_reach)}]
        } else {
            set via_high [expr {min($via_high, $via_low + $via_reach)}]
        }
    }
    paint_box via1 [expr {$x - 0.1}] $via_low [expr {$x + 0.1}] $via_high
    paint_box metal2 [expr {$x - 0.15}] [expr {min($via_low - 0.06, $y)}] [expr {$x + 0.15}] [expr {max($via_high + 0.06, $y)}]
}

# Columns of one net in a row
proc columns_of {row net} {
    global columns
    set found {}
    foreach column $columns($row) {
        if {[lindex $column 1] eq $net} { lappend found $column }
    }
    return $found
}

# Metal3 bus through the given x positions, labelled at its left end clear of
# the vias unless a place is given. kind is port, or net for an inner net.
proc bus {net y xs width kind {place ""}} {
    set half [expr {$width / 2.0}]
    set left [expr {[tcl::mathfunc::min {*}$xs] - 0.5}]
    paint_box metal3 $left [expr {$y - $half}] [expr {[tcl::mathfunc::max {*}$xs] + 0.5}] [expr {$y + $half}]
    if {$place eq ""} {
        set place [expr {$left + 0.05}]
    } else {
        set place [clear_of_landings $place $y]
    }
    if {$kind eq "port"} {
        port_label $net metal3 $place $y
    } else {
        net_label $net metal3 $place $y
    }
}

# Via2 onto a bus at x. Landings on one level must keep their Metal2 apart.
proc land {x y {size 0.2}} {
    global landings
    set key [grid $y]
    if {![info exists landings($key)]} { set landings($key) {} }
    foreach earlier $landings($key) {
        lassign $earlier other other_size
        if {abs($other - $x) < ($size + $other_size) / 2.0 + 0.34} {
            error "landings at x = $other and $x on the bus at y = $y are too close"
        }
    }
    via_at via2 $x $y $size
    lappend landings($key) [list $x $size]
}

# A label place on a bus moved off any landing there, to the nearer side
proc clear_of_landings {x y} {
    global landings
    set key [grid $y]
    if {[info exists landings($key)]} {
        foreach landing $landings($key) {
            lassign $landing other size
            if {abs($other - $x) < $size / 2.0 + 0.15} {
                set side [expr {$x < $other ? -1 : 1}]
                set x [expr {$other + $side * ($size / 2.0 + 0.25)}]
            }
        }
    }
    return $x
}

# Columns of a net to its bus
proc columns_to_bus {row net y} {
    set xs {}
    foreach column [columns_of $row $net] {
        column_stripe $column $y
        land [lindex $column 0] $y
        lappend xs [lindex $column 0]
    }
    return $xs
}

# Columns of a net to one Metal2 line across them
proc columns_to_line {row net y} {
    set xs {}
    foreach column [columns_of $row $net] {
        column_stripe $column $y
        lappend xs [lindex $column 0]
    }
    paint_box metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$y - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$y + 0.15}]
    return $xs
}

# Metal1 strap over the gate pads of the given letters, reaching from the pad
# row away from the devices
proc gate_strap {row letters side} {
    global pads
    set xs {}
    foreach pad $pads($row) {
        lassign $pad left right y net letter
        if {[lsearch -exact $letters $letter] < 0} { continue }
        lappend xs $left $right
        set pad_y $y
    }
    set left [tcl::mathfunc::min {*}$xs]
    set right [tcl::mathfunc::max {*}$xs]
    if {$side eq "top"} {
        paint_box metal1 $left [expr {$pad_y - 0.08}] $right [expr {$pad_y + 0.20}]
    } else {
        paint_box metal1 $left [expr {$pad_y - 0.20}] $right [expr {$pad_y + 0.08}]
    }
    return [list $left $right $pad_y]
}

# Metal1 over each dummy and down to the level given, or a bar across its top
# end, where a sideways-tied row has its pads, out to the nearer of the two
# edges given. A plate over a finger taller than 10 um would be wide Metal1
# with a long parallel run to the next finger's contact column, which needs
# 0.6 um of space (M1.f).
proc dummy_ties {row direction level} {
    global dummies
    foreach outline $dummies($row) {
        lassign $outline x1 y1 x2 y2
        if {$direction eq "down"} {
            paint_box metal1 $x1 $y1 $x2 $y2
            paint_box metal1 $x1 $level $x2 $y1
        } else {
            set y1 [expr {$y2 - 0.9}]
            paint_box metal1 $x1 $y1 $x2 $y2
            lassign $level left right
            if {$x1 - $left < $right - $x2} {
                paint_box metal1 $left $y1 $x1 $y2
            } else {
                paint_box metal1 $x2 $y1 $right $y2
            }
        }
    }
}

# Floorplan, bottom to top:
#   common-gate row  M3 and M4 interleaved between dummies, VB1 strap below
#   channel B        Metal3 buses VC1, D4, d3i, S1
#   substrate strip  VSS, the return of M1 and M2
#   middle band      conveyor cascodes (M27c, M28k) with the DY strap and DX line
#                    below, triode row (M1, M2) with the G strap above, and the
#                    cascode pair (M3c, M4k) with the K strap and N4 line above
#   channel A        Metal3 buses d28, d27i, X, VC2, and the VB2 port at the left
#   conveyor row     M27 and M28 interleaved between dummies, VB2 strap above,
#                    which drops to its port over the left dummy
# A substrate tie ring runs around the cell. The cascode pair sits beside the
# triode row, so that D3 ends next to G and d3i drops straight onto its bus.
#
# Columns are the source and drain contacts. Each leaves its row on a Metal2
# stripe and lands with a Via2 on its net's bus. Gates are strapped in Metal1
# over the poly contacts on one side of each row.

# Device tables {drain gate source w l}
# M27's source X and M28's source VC2 go inside their pairs, so that X has
# the fewest columns and the two devices are drawn alike; the drains DX and
# DY of M27c and M28k go inside theirs, so that the conveyor's output nodes
# have the fewest columns.
set triode_devices [dict create \
    A [list S1 G VSS $triode_w $triode_l] \
    B [list X G VSS $triode_w $triode_l] \
    D [list VSS VSS VSS $triode_w $triode_l]]
set common_gate_devices [dict create \
    A [list d3i VB1 S1 $common_gate_w $common_gate_l] \
    B [list D4 VB1 VC1 $common_gate_w $common_gate_l] \
    D [list VSS VSS VSS $common_gate_w $common_gate_l]]
set cascode_devices [dict create \
    C [list D3 K d3i $cascode_w $cascode_l] \
    K [list N4 K D4 $cascode_w $cascode_l] \
    D [list VSS VSS VSS $cascode_w $cascode_l]]
set conveyor_devices [dict create \
    A [list d27i VB2 X $conveyor_w $conveyor_l source] \
    B [list d28 VB2 VC2 $conveyor_w $conveyor_l source] \
    D [list VSS VSS VSS $conveyor_w $conveyor_l]]
set conveyor_cascode_devices [dict create \
    A [list DX DY d27i $conveyor_cascode_w $conveyor_cascode_l] \
    B [list DY DY d28 $conveyor_cascode_w $conveyor_cascode_l] \
    D [list VSS VSS VSS $conveyor_cascode_w $conveyor_cascode_l]]

# Finger counts against the orders
proc count_letter {order letter} {
    return [regexp -all $letter [join $order ""]]
}
foreach {order letter wanted name} [list \
        $triode_order A 2 M1 $triode_order B 2 M2 \
        $common_gate_order A $m3_fingers M3 $common_gate_order B $m4_fingers M4 \
        $cascode_order C $m3c_fingers M3c $cascode_order K $m4k_fingers M4k \
        $conveyor_order A $m27_fingers M27 $conveyor_order B $m28_fingers M28 \
        $conveyor_cascode_order A $m27c_fingers M27c $conveyor_cascode_order B $m28k_fingers M28k] {
    if {[count_letter $order $letter] != $wanted} {
        error "$name has [count_letter $order $letter] fingers in its row order, not $wanted"
    }
}

# Row widths and the cell's inner width
set widths {}
foreach row {triode cascode common_gate conveyor conveyor_cascode} {
    set width($row) [lindex [plan_row [set ${row}_order] [set ${row}_devices]] 1]
    lappend widths $width($row)
}
set band_width [expr {$width(conveyor_cascode) + $width(triode) + $width(cascode) + 2 * $island_gap}]
set inner_left [expr {$ring_width + $ring_margin}]
set inner_right [expr {$inner_left + [tcl::mathfunc::max {*}$widths $band_width]}]
set cell_right [expr {$inner_right + $ring_margin + $ring_width}]
set inner_middle [expr {($inner_left + $inner_right) / 2.0}]
proc centred {row} {
    global width inner_middle
    return [grid [expr {$inner_middle - $width($row) / 2.0}]]
}

# Common-gate row, gate pads below
puts "layout: common-gate row"
set common_gate_pad [expr {$inner_left + 0.20}]
set common_gate_y [expr {$common_gate_pad + $pad_offset + $common_gate_w / 2.0}]
place_row common_gate $common_gate_order $common_gate_devices [centred common_gate] $common_gate_y 0 1
set common_gate_top [expr {$common_gate_y + $common_gate_w / 2.0 + $plain_end}]

# VB1 strap over the M3 and M4 pads
lassign [gate_strap common_gate {A B} bottom] vb1_left vb1_right -
port_label VB1 metal1 [expr {($vb1_left + $vb1_right) / 2.0}] [expr {$common_gate_pad - 0.06}]
dummy_ties common_gate down $ring_width

# Channel B levels. VC1 is fed from below only, D4 and d3i also from the
# cascode pair above, S1 also from the triode row above.
set vc1_bus [expr {$common_gate_top + 0.6}]
set d4_bus [expr {$vc1_bus + $bus_pitch}]
set d3i_bus [expr {$d4_bus + $bus_pitch}]
set s1_bus [expr {$d3i_bus + $bus_pitch + ($wide_bus_width - $bus_width) / 2.0}]
set strip_low [expr {$s1_bus + $wide_bus_width / 2.0 + 0.6}]
set strip_high [expr {$strip_low + $ring_width}]

# Middle band levels
set band_base [expr {$strip_high + 0.6}]
set triode_y [expr {$band_base + $triode_w / 2.0}]
set cascode_y [expr {$band_base + $cascode_w / 2.0}]
set dx_line [expr {$band_base + 0.15}]
set cascode_row_pad [expr {$dx_line + 0.15 + 0.3 + 0.20}]
set cascode_row_y [expr {$cascode_row_pad + $pad_offset + $conveyor_cascode_w / 2.0}]
set band_top [expr {max($triode_y + $triode_w / 2.0 + $pad_offset, $cascode_y + $cascode_w / 2.0 + $pad_offset) + 0.20}]
set band_top [expr {max($band_top, $cascode_row_y + $conveyor_cascode_w / 2.0 + $plain_end)}]

# Middle band position. A line that crosses a bus level where a column of
# another net passes would touch it, and two landings on one bus must keep
# apart, so each row of the band is placed where these pairs clear by the given
# distance: the M1 straps and the pair's d3i and D4 against common-gate columns
# below, the M2 straps and the M27c and M28k sources against conveyor columns
# above. The triode row goes nearest the centre, the cascode pair nearest to
# its right, the conveyor cascodes nearest to its left.
puts "layout: middle band"
place_row conveyor $conveyor_order $conveyor_devices [centred conveyor] 0 1 0 0
proc nets_at {row nets} {
    global columns
    set xs {}
    foreach column $columns($row) {
        if {[lsearch -exact $nets [lindex $column 1]] >= 0} { lappend xs [lindex $column 0] }
    }
    return $xs
}
set rules(triode) {S1 common_gate {S1} 0.9 X conveyor {d27i d28 X} 0.9}
set rules(cascode) {d3i common_gate {S1 d3i} 0.6 D4 common_gate {S1 d3i D4} 0.6}
set rules(conveyor_cascode) {d27i conveyor {d28 d27i} 0.6 d28 conveyor {d28} 0.6}
set band_y(triode) [list $triode_y 1 0]
set band_y(cascode) [list $cascode_y 1 0]
set band_y(conveyor_cascode) [list $cascode_row_y 0 1]

# Nearest clear x to start for a band row, searching in the given directions
proc band_place {row start directions} {
    global rules band_y width inner_left inner_right
    lassign $band_y($row) y top bottom
    for {set step 0} {$step < 1200} {incr step} {
        foreach sign $directions {
            set x [grid [expr {$start + $sign * $step * 0.05}]]
            if {$x < $inner_left || $x + $width($row) > $inner_right} { continue }
            place_row $row [set ::${row}_order] [set ::${row}_devices] $x $y $top $bottom 0
            set clear 1
            foreach {net other_row other_nets distance} $rules($row) {
                foreach one [nets_at $row $net] {
                    foreach other [nets_at $other_row $other_nets] {
                        if {abs($other - $one) < $distance} { set clear 0 }
                    }
                }
            }
            if {$clear} { return $x }
        }
    }
    error "no place for the $row row clear of the other rows' columns"
}
set triode_start [grid [expr {$inner_middle - $band_width / 2.0 + $width(conveyor_cascode) + $island_gap}]]
set triode_x [band_place triode $triode_start {1 -1}]
set cascode_x [band_place cascode [expr {$triode_x + $width(triode) + $island_gap}] {1}]
set cascode_row_x [band_place conveyor_cascode [expr {$triode_x - $island_gap - $width(conveyor_cascode)}] {-1}]
puts "layout: triode row [format %.2f [expr {$triode_x - $triode_start}]] um off its place at the centre"
foreach {row x} [list conveyor_cascode $cascode_row_x triode $triode_x cascode $cascode_x] {
    lassign $band_y($row) y top bottom
    place_row $row [set ${row}_order] [set ${row}_devices] $x $y $top $bottom
}
set triode_pad [expr {$triode_y + $triode_w / 2.0 + $pad_offset}]
set cascode_pad [expr {$cascode_y + $cascode_w / 2.0 + $pad_offset}]
set band_right [expr {$cascode_x + $width(cascode)}]

# Substrate strip under the middle band
paint_box psd $ring_width $strip_low [expr {$band_right + 0.5}] $strip_high
paint_box psc [expr {$ring_width + 0.2}] [expr {$strip_low + 0.22}] [expr {$band_right + 0.3}] [expr {$strip_high - 0.22}]
paint_box metal1 $ring_width [expr {$strip_low - 0.3}] [expr {$band_right + 0.5}] [expr {$strip_high + 0.3}]
port_label VSS metal1 [expr {$triode_x + $width(triode) / 2.0}] [expr {$strip_low - 0.15}]
foreach row {conveyor_cascode triode cascode} {
    dummy_ties $row down $strip_low
}

# M1 and M2 sources straight down to the strip in Metal1, widened below the
# row. The two M2 sources stand side by side and share one widened drop.
set vss_xs {}
foreach column [columns_of triode VSS] {
    lassign $column x net low high
    paint_box metal1 [expr {$x - 0.13}] $strip_low [expr {$x + 0.13}] $high
    lappend vss_xs $x
}
set vss_xs [lsort -real $vss_xs]
set group_left [lindex $vss_xs 0]
foreach x $vss_xs next [concat [lrange $vss_xs 1 end] 1e9] {
    if {$next - $x > 1.0} {
        paint_box metal1 [expr {$group_left - 0.3}] $strip_low [expr {$x + 0.3}] [expr {$band_base - 0.2}]
        set group_left $next
    }
}

# Channel A levels. VC2 stands 1.5 um clear of the wide X bus, which takes
# about 1 fF off their coupling.
set d28_bus [expr {$band_top + 0.6 + $bus_width / 2.0}]
set d27i_bus [expr {$d28_bus + $bus_pitch}]
set x_bus [expr {$d27i_bus + $bus_pitch + ($wide_bus_width - $bus_width) / 2.0}]
set vc2_bus [expr {$x_bus + $wide_bus_width / 2.0 + 1.5 + $bus_width / 2.0}]

# M1 drains down to the S1 bus and M2 drains up to the X bus, each on its own
# wide Metal2 strap with Via1 along the whole contact column
puts "layout: triode straps"
set s1_xs {}
set triode_x_xs {}
foreach {net bus_y} [list S1 $s1_bus X $x_bus] {
    foreach column [columns_of triode $net] {
        lassign $column x - low high
        column_stripe $column $bus_y 1
        set half [expr {$strap_width / 2.0}]
        if {$net eq "S1"} {
            paint_box metal2 [expr {$x - $half}] $bus_y [expr {$x + $half}] [expr {$strip_high + 0.3}]
            lappend s1_xs $x
        } else {
            paint_box metal2 [expr {$x - $half}] [expr {$triode_pad + 0.5}] [expr {$x + $half}] $bus_y
            lappend triode_x_xs $x
        }
        land $x $bus_y 0.62
    }
}

# G strap over the M1 and M2 pads
lassign [gate_strap triode {A B} top] g_left g_right -
port_label G metal1 [expr {($g_left + $g_right) / 2.0}] [expr {$triode_pad + 0.06}]

# K strap over the M3c and M4k pads
lassign [gate_strap cascode {C K} top] k_left k_right -
port_label K metal1 [expr {($k_left + $k_right) / 2.0}] [expr {$cascode_pad + 0.06}]

# N4 line in Metal2 over the K strap, joining the M4k drains
set n4_line [expr {$cascode_pad + 0.6}]
columns_to_line cascode N4 $n4_line
port_label N4 metal2 [expr {($k_left + $k_right) / 2.0}] $n4_line

# D3 leaves the M3c drains level with the G strap, or as near as the columns
# reach, and ends short of the strap
set d3_xs {}
foreach column [columns_of cascode D3] {
    lassign $column x - low high
    set d3_level [expr {min(max($triode_pad + 0.06, $low + 0.16), $high - 0.16)}]
    via_at via1 $x $d3_level
    lappend d3_xs $x
}
paint_box metal2 [expr {$g_right + 0.6}] [expr {$d3_level - 0.15}] \
    [expr {[tcl::mathfunc::max {*}$d3_xs] + 0.15}] [expr {$d3_level + 0.15}]
port_label D3 metal2 [expr {$g_right + 0.8}] $d3_level

# DY strap under the M27c and M28k pads, joined by the M28k drains
lassign [gate_strap conveyor_cascode {A B} bottom] dy_left dy_right -
port_label DY metal1 [expr {($dy_left + $dy_right) / 2.0}] [expr {$cascode_row_pad - 0.06}]
foreach column [columns_of conveyor_cascode DY] {
    column_stripe $column [expr {$cascode_row_pad - 0.21}]
    via_only via1 [lindex $column 0] [expr {$cascode_row_pad - 0.06}]
}

# DX line under the strap
columns_to_line conveyor_cascode DX $dx_line
port_label DX metal2 [expr {($dy_left + $dy_right) / 2.0}] $dx_line

# Channel B buses
puts "layout: channel B"
bus VC1 $vc1_bus [columns_to_bus common_gate VC1 $vc1_bus] $bus_width port
bus D4 $d4_bus [concat [columns_to_bus common_gate D4 $d4_bus] [columns_to_bus cascode D4 $d4_bus]] $bus_width port
bus d3i $d3i_bus [concat [columns_to_bus common_gate d3i $d3i_bus] [columns_to_bus cascode d3i $d3i_bus]] $bus_width net
# S1 and X are labelled midway between the two drain straps of M1 and of M2,
# or beside a Via2 that lands there, so that both fingers of each see nearly
# the same path to where the level above joins them.
bus S1 $s1_bus [concat [columns_to_bus common_gate S1 $s1_bus] $s1_xs] $wide_bus_width port \
    [expr {([tcl::mathfunc::min {*}$s1_xs] + [tcl::mathfunc::max {*}$s1_xs]) / 2.0}]

# Conveyor row, gate pads above
puts "layout: conveyor row"
set conveyor_bottom [expr {$vc2_bus + $bus_width / 2.0 + 0.6}]
set conveyor_y [expr {$conveyor_bottom + $plain_end + $conveyor_w / 2.0}]
place_row conveyor $conveyor_order $conveyor_devices [centred conveyor] $conveyor_y 1 0
set conveyor_pad [expr {$conveyor_y + $conveyor_w / 2.0 + $pad_offset}]
dummy_ties conveyor side [list $ring_width [expr {$cell_right - $ring_width}]]

# VB2 strap over the M27 and M28 pads, driven from outside. One Via1 at its
# left end takes it onto Metal2, which runs left over the pad end of the left
# dummy and drops over that dummy's middle, where no column of the row has a
# stripe, to the VB2 port: a Metal3 stub level with the VC2 bus, left of every
# bus of channel A.
lassign [gate_strap conveyor {A B} top] vb2_left vb2_right -
lassign [lindex $dummies(conveyor) 0] dummy_left - dummy_right -
set vb2_drop [expr {($dummy_left + $dummy_right) / 2.0}]
set vb2_via [expr {$vb2_left + 0.25}]
set vb2_level [expr {$conveyor_pad + 0.06}]
via_only via1 $vb2_via $vb2_level
paint_box metal2 [expr {$vb2_drop - 0.15}] [expr {$vb2_level - 0.15}] [expr {$vb2_via + 0.15}] [expr {$vb2_level + 0.15}]
paint_box metal2 [expr {$vb2_drop - 0.15}] [expr {$vc2_bus - 0.15}] [expr {$vb2_drop + 0.15}] [expr {$vb2_level + 0.15}]
land $vb2_drop $vc2_bus

# Channel A buses. The M28 drains and the M28k sources meet on the d28 bus.
puts "layout: channel A"
bus VB2 $vc2_bus [list $vb2_drop] $bus_width port
set vc2_xs [lmap column [columns_of conveyor VC2] {lindex $column 0}]
if {[tcl::mathfunc::min {*}$vc2_xs] - 0.5 < $vb2_drop + 0.5 + 0.6} {
    error "the VB2 port stub would touch the VC2 bus"
}
bus d28 $d28_bus [concat [columns_to_bus conveyor d28 $d28_bus] [columns_to_bus conveyor_cascode d28 $d28_bus]] $bus_width net
bus d27i $d27i_bus [concat [columns_to_bus conveyor d27i $d27i_bus] [columns_to_bus conveyor_cascode d27i $d27i_bus]] $bus_width net
bus X $x_bus [concat $triode_x_xs [columns_to_bus conveyor X $x_bus]] $wide_bus_width port \
    [expr {([tcl::mathfunc::min {*}$triode_x_xs] + [tcl::mathfunc::max {*}$triode_x_xs]) / 2.0}]
bus VC2 $vc2_bus [columns_to_bus conveyor VC2 $vc2_bus] $bus_width port

# Substrate tie ring
puts "layout: tie ring"
set cell_top [expr {$conveyor_pad + 0.20 + $ring_margin + $ring_width}]
foreach {x1 y1 x2 y2} [list \
        0 0 $cell_right $ring_width \
        0 [expr {$cell_top - $ring_width}] $cell_right $cell_top \
        0 0 $ring_width $cell_top \
        [expr {$cell_right - $ring_width}] 0 $cell_right $cell_top] {
    paint_box psd $x1 $y1 $x2 $y2
    paint_box metal1 $x1 $y1 $x2 $y2
}
foreach {x1 y1 x2 y2} [list \
        0.22 0.22 [expr {$cell_right - 0.22}] 0.38 \
        0.22 [expr {$cell_top - 0.38}] [expr {$cell_right - 0.22}] [expr {$cell_top - 0.22}] \
        0.22 0.22 0.38 [expr {$cell_top - 0.22}] \
        [expr {$cell_right - 0.38}] 0.22 [expr {$cell_right - 0.22}] [expr {$cell_top - 0.22}]] {
    paint_box psc $x1 $y1 $x2 $y2
}

# Ports in the schematic's order
make_ports {S1 G D3 VB1 K D4 VC1 X VC2 DX DY VSS N4 VB2}

# Write
puts "layout: cell [format %.2f $cell_right] um by [format %.2f $cell_top] um"
select top cell
writeall force
gds write rhimir_core
puts "layout: wrote [pwd]/rhimir_core.gds"
quit -noprompt
