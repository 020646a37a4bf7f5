# Sense column layout

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out
units internal
snap internal
drc off

# Geometry helpers, in um on the 5 nm grid

proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Vias centred on a point; width and height give arrays of cuts. The via2 here keeps its m3
# pad to 0.33 um, narrower than the kit's, so that drops 0.67 um apart stay 0.3 um clear.
proc via {level x y {width 0} {height 0}} {
    set minimum [dict get {mcon 0.17 1 0.26 2 0.28 3 0.32} $level]
    set w [expr {max($width, $minimum) / 2.0}]
    set h [expr {max($height, $minimum) / 2.0}]
    box values [um [expr {$x - $w}]] [um [expr {$y - $h}]] [um [expr {$x + $w}]] [um [expr {$y + $h}]]
    switch $level {
        mcon { sky130::mcon_draw vert }
        1 { sky130::via1_draw }
        2 {
            paint via2
            rect m2 [expr {$x - $w}] [expr {$y - $h - 0.05}] [expr {$x + $w}] [expr {$y + $h + 0.05}]
            rect m3 [expr {$x - $w - 0.025}] [expr {$y - $h - 0.025}] [expr {$x + $w + 0.025}] [expr {$y + $h + 0.025}]
        }
        3 { sky130::via3_draw }
    }
}

# Stack vias from one metal up to another
proc stack {x y from to {width 0} {height 0}} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y $width $height
    }
}

proc label_at {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

# Device cells, one for each kind and size, drawn by the kit's procedures
proc device {kind params} {
    set name [string map {sky130_fd_pr__ "" . p " " _} "$kind $params"]
    if {[cellname list exists $name] eq 0} {
        cellname create $name
        pushstack $name
        sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] $params]
        popstack
    }
    return $name
}

# Start a new cell and edit it
proc edit {name} {
    global editing
    cellname create $name
    load $name
    box values 0 0 0 0
    set editing $name
}

proc place {cell x y} {
    getcell $cell child 0 0 parent [um $x] [um $y]
}

# Fuse array: seventeen cells in one deep n-well on VPP, their channels in one p-well (SL)
#
# A cell runs left to right: the link between its two heads, then MN1 as two gates on one
# shared drain (BL), each with its source (N1) and a p+ tap butted against the source on the
# outside (SL). The link and the transistor are drawn by hand. The kit's link generator puts one
# contact 1.9 um from each end of the body, about 760 Ohm in series with the link, and its
# transistor cannot butt a tap. The heads' first contacts sit 0.05 um from the body, the least
# poly overlap of a contact.
set array_pitch 8.03
set array_rows 17
set array_height [expr {$array_rows * $array_pitch}]
set well_right 8.25
set link_x 1.605
set head_gap 0.05
set head_rows 6
set gate_x 5.16
set drain_x [expr {$gate_x - 0.145}]
set bitline_x [expr {$gate_x - 0.14}]
set sl_left [expr {$gate_x + 1.24}]
set sl_right [expr {$well_right + 0.15}]
set sl_inner_left 2.75
set sl_inner_right [expr {$drain_x - 1.385}]

# Square 0.17 um cuts of one layer in a grid, from the lower left cut's corner
proc cuts {layer x y columns rows pitch_x pitch_y} {
    for {set column 0} {$column < $columns} {incr column} {
        for {set row 0} {$row < $rows} {incr row} {
            set left [expr {$x + $column * $pitch_x}]
            set bottom [expr {$y + $row * $pitch_y}]
            rect $layer $left $bottom [expr {$left + 0.17}] [expr {$bottom + 0.17}]
        }
    }
}

# A via array filling a box, with the metal below and above it. Magic cuts the box into as
# many cuts as fit; the caller gives each metal its overhang in one direction.
proc via_box {level x1 y1 x2 y2} {
    lassign [dict get {1 {m1 via1 m2} 2 {m2 via2 m3}} $level] below cut above
    rect $below $x1 $y1 $x2 $y2
    rect $above $x1 $y1 $x2 $y2
    rect $cut $x1 $y1 $x2 $y2
}

# One link head: a 1.69 um wide poly pad with rows of 5 contacts, the nearest row head_gap
# from the body, and a via stack from li to m3 over the contacts. Centre x, y of the contacts;
# side 1 for a head above the body, -1 below.
proc link_head {x y side rows} {
    global head_gap
    set half [expr {(0.17 + 0.34 * ($rows - 1)) / 2.0}]
    set body_edge [expr {$y - $side * ($half + $head_gap)}]
    set far_edge [expr {$y + $side * ($half + 0.08)}]
    rect poly [expr {$x - 0.845}] $body_edge [expr {$x + 0.845}] $far_edge
    rect li [expr {$x - 0.845}] [expr {$y - $half - 0.02}] [expr {$x + 0.845}] [expr {$y + $half + 0.02}]
    rect m1 [expr {$x - 0.845}] [expr {$y - $half - 0.08}] [expr {$x + 0.845}] [expr {$y + $half + 0.08}]
    cuts pc [expr {$x - 0.765}] [expr {$y - $half}] 5 $rows 0.34 0.34
    set mcon_rows [expr {int((2 * $half + 0.04 - 0.17) / 0.36) + 1}]
    cuts mcon [expr {$x - 0.805}] [expr {$y - $half - 0.02}] 5 $mcon_rows 0.36 0.36
    via_box 1 [expr {$x - 0.815}] [expr {$y - $half - 0.05}] [expr {$x + 0.815}] [expr {$y + $half + 0.05}]
    rect m2 [expr {$x - 0.845}] [expr {$y - $half - 0.08}] [expr {$x + 0.845}] [expr {$y + $half + 0.08}]
    via_box 2 [expr {$x - 0.73}] [expr {$y - $half + 0.065}] [expr {$x + 0.73}] [expr {$y + $half - 0.065}]
    rect m3 [expr {$x - 0.755}] [expr {$y - $half + 0.04}] [expr {$x + 0.755}] [expr {$y + $half - 0.04}]
}

# Offsets from the drain's centre, mirrored to the left half of the cell for side -1
proc half_x {side offset} {
    global drain_x
    return [expr {$drain_x + $side * $offset}]
}

proc half_rect {layer side a y1 b y2} {
    rect $layer [half_x $side $a] $y1 [half_x $side $b] $y2
}

# Cuts of one half, given by their lower left corners on the right-hand side
proc half_cuts {layer side a y columns rows pitch_x pitch_y} {
    if {$side > 0} {
        cuts $layer [half_x 1 $a] $y $columns $rows $pitch_x $pitch_y
    } else {
        set far [expr {$a + ($columns - 1) * $pitch_x + 0.17}]
        cuts $layer [half_x -1 $far] $y $columns $rows $pitch_x $pitch_y
    }
}

# One gate of MN1 with its source and butted tap. The source is 0.3 um long, the least spacing
# of a butted MV tap from the gate, so that the program current crosses little p-well, and each
# 6 um edge that a tap butts carries half of it.
proc cell_half {y side} {
    set bottom [expr {$y - 3.0}]
    set top [expr {$y + 3.0}]
    set first [expr {$bottom + 0.195}]

    # Draw the gate and the tap
    half_rect poly $side 0.145 [expr {$bottom - 0.13}] 0.645 [expr {$top + 0.44}]
    half_rect mvpsd $side 0.945 $bottom 2.045 $top

    # Contact the gate under RWL
    half_rect li $side 0.31 [expr {$top + 0.11}] 0.48 [expr {$top + 0.44}]
    half_cuts pc $side 0.31 [expr {$top + 0.19}] 1 1 0 0
    half_cuts mcon $side 0.31 [expr {$top + 0.19}] 1 1 0 0

    # Contact the source in one column, 0.07 um from the butted edge, and stack it to N1 on m3
    half_rect li $side 0.705 [expr {$first - 0.08}] 0.875 [expr {$first + 5.69}]
    half_rect m1 $side 0.655 $bottom 1.245 $top
    half_cuts mvndc $side 0.705 $first 1 17 0.34 0.34
    half_cuts mcon $side 0.705 [expr {$y - 2.875}] 1 16 0.36 0.36
    set left [half_x $side 0.66]
    set right [half_x $side 1.24]
    via_box 1 [expr {min($left, $right)}] [expr {$bottom + 0.03}] [expr {max($left, $right)}] [expr {$top - 0.03}]
    half_rect m2 $side 0.66 $bottom 1.24 $top
    via_box 2 [expr {min($left, $right)}] [expr {$bottom + 0.045}] [expr {max($left, $right)}] [expr {$top - 0.045}]
    half_rect m3 $side 0.635 [expr {$bottom + 0.02}] 1.265 [expr {$top - 0.02}]

    # Contact the tap in three columns, the first 0.13 um from the butted edge, and take it to
    # its SL line
    half_rect li $side 1.055 [expr {$first - 0.08}] 1.945 [expr {$first + 5.69}]
    half_cuts mvpsc $side 1.075 $first 3 17 0.34 0.34
    half_cuts mcon $side 1.415 [expr {$y - 2.875}] 2 16 0.36 0.36
    half_rect m1 $side 1.385 [expr {$bottom + 0.03}] 1.975 [expr {$top - 0.03}]
    set left [half_x $side 1.385]
    set right [half_x $side 1.965]
    via_box 1 [expr {min($left, $right)}] [expr {$bottom + 0.03}] [expr {max($left, $right)}] [expr {$top - 0.03}]
}

# One cell about its row centre y
proc fuse_cell {y} {
    global link_x gate_x drain_x head_gap head_rows
    set bottom [expr {$y - 3.0}]
    set top [expr {$y + 3.0}]

    # Draw the link: body, heads, and LINK to the left edge
    set body_y [expr {$y - 1.865}]
    set half [expr {(0.17 + 0.34 * ($head_rows - 1)) / 2.0}]
    set link_head_y [expr {$body_y - 0.18 - $head_gap - $half}]
    set n1_head_y [expr {$body_y + 0.18 + $head_gap + $half}]
    link_head $link_x $link_head_y -1 $head_rows
    link_head $link_x $n1_head_y 1 $head_rows
    rect mrp1 [expr {$link_x - 0.2}] [expr {$body_y - 0.18}] [expr {$link_x + 0.2}] [expr {$body_y + 0.18}]
    hwire m3 [expr {$y - 2.52}] -0.55 [expr {$link_x + 0.755}] 1.0

    # Draw the diffusion of both sources and the drain, then each gate's half
    rect mvndiff [half_x -1 0.945] $bottom [half_x 1 0.945] $top
    cell_half $y 1
    cell_half $y -1

    # Contact the drain and take it to BL
    set first [expr {$bottom + 0.195}]
    rect li [expr {$gate_x - 0.23}] [expr {$first - 0.08}] [expr {$gate_x - 0.06}] [expr {$first + 5.69}]
    rect m1 [expr {$gate_x - 0.26}] $bottom $gate_x $top
    cuts mvndc [expr {$gate_x - 0.23}] $first 1 17 0.34 0.34
    cuts mcon [expr {$gate_x - 0.23}] [expr {$y - 2.875}] 1 16 0.36 0.36
    via_box 1 [expr {$gate_x - 0.26}] [expr {$bottom + 0.03}] $gate_x [expr {$top - 0.03}]

    # Bring RWL over both gate contacts to the left edge
    hwire m1 [expr {$top + 0.275}] -0.55 [expr {$gate_x + 0.395}] 0.23

    # Join both sources to the link's head on m3
    rect m3 [expr {$link_x - 0.755}] [expr {$n1_head_y - 0.385}] [half_x 1 1.265] [expr {$y + 0.6}]
}

proc efuse_array {name} {
    global array_pitch array_rows array_height well_right bitline_x sl_left sl_right
    global sl_inner_left sl_inner_right
    edit $name
    set last [expr {($array_rows - 1) * $array_pitch + 4.81}]

    # Draw the deep n-well with its ring and p-well
    set well_top [expr {$array_height + 1.32}]
    box values 0um [um 0.2] [um $well_right] [um $well_top]
    sky130::mvdeep_nwell_draw
    rect pwell 1.03 1.23 [expr {$well_right - 1.03}] [expr {$array_height + 0.29}]
    set ring [expr {$well_right + 0.03}]
    via mcon $ring [expr {($well_top + 0.2) / 2.0}] 0.17 [expr {$well_top - 1.8}]
    vwire m1 $ring 0.2 [expr {$array_height + 1.35}] 0.23

    # Draw the cells and label their row ports
    for {set row 0} {$row < $array_rows} {incr row} {
        set y [expr {$row * $array_pitch + 4.81}]
        fuse_cell $y
        label_at LINK$row m3 -0.35 [expr {$y - 2.52}]
        label_at RWL$row m1 -0.35 [expr {$y + 3.275}]
    }

    # Run BL down the column, and SL on m1 and m2 over the outer taps and on m2 over the inner
    # taps, where RWL crosses on m1
    vwire m2 $bitline_x -1.4 [expr {$last + 2.0}] 0.3
    rect m1 $sl_left 1.4 [expr {$sl_left + 0.59}] [expr {$array_height - 0.18}]
    rect m2 $sl_left -1.4 $sl_right [expr {$array_height - 0.18}]
    rect m2 $sl_inner_left -1.4 $sl_inner_right [expr {$array_height - 0.18}]
    label_at BL m2 $bitline_x -1.2
    label_at SL m2 [expr {($sl_left + $sl_right) / 2.0}] -1.2

    # Strap the ring (VPP) at its top right corner
    set strap_y [expr {$array_height + 1.35}]
    stack $ring $strap_y 1 3
    vwire m3 $ring [expr {$strap_y - 0.33}] [expr {$strap_y + 0.47}] 1.2
    label_at VPP m3 $ring $strap_y
}

# Bounding box of a cell in um, found from a trial instance
proc extent {cell} {
    global extents editing
    if {![info exists extents($cell)]} {
        if {[cellname list exists extent_probe] eq 0} { cellname create extent_probe }
        load extent_probe
        set instance [getcell $cell child 0 0 parent 0um 0um]
        set extents($cell) [lmap value [box values] { expr {$value / 200.0} }]
        select cell $instance
        delete
        load $editing
    }
    return $extents($cell)
}

# Rows of devices with a routing channel above and below each
#
# A row lists devices left to right:
#   mos NAME nfet|pfet PARAMS {diffusion nets} {gate nets} BODY
#   res NAME 0p69|5p73 PARAMS {top nets} {bottom nets}
#   cap NAME PARAMS TOP BOTTOM
#   std NAME CELL {{net above|below x y} ...} {{layer x1 y1 x2 y2} or {mcon x y} ...}
# A std item is a kit cell with its pins' via points and the jogs that lead to them.
# Diffusions and bodies drop on m3 to the channel below, gates and resistor tops rise to the
# channel above. Each net takes one m2 track in each channel it reaches. A net in more than
# one channel, or a port, gets an m4 riser in the spine at the right of the rows, and a port's
# riser runs to the block's top edge (or bottom edge), where it is labelled. A block's guards
# name nets that run, in every channel and in the spine, between tracks of a shield net.
set track_space 0.3
set wide_nets {VDDR 0.6 VSS 0.6 VDDC 0.6}
proc net_width {net} {
    global wide_nets
    if {[dict exists $wide_nets $net]} { return [dict get $wide_nets $net] }
    return 0.3
}

proc mos_terminals {kind params x y strips gates body} {
    set w [dict get $params w]
    set l [dict get $params l]
    set nf [expr {[dict exists $params nf] ? [dict get $params nf] : 1}]
    set pitch [expr {$l + 0.29}]
    if {[llength $gates] == 1} { set gates [lrepeat $nf $gates] }
    set height [expr {max(0.26, min($w - 0.8, 2.0))}]
    set found {}

    # On a narrow device the m3 pad moves down, clear of the gate's
    set low [expr {$w < 1.0 ? $y - 0.4 : $y}]
    for {set k 0} {$k <= $nf} {incr k} {
        lappend found [list [lindex $strips $k] below [expr {$x + ($k - $nf / 2.0) * $pitch}] $y 0.26 $height $low]
    }
    for {set k 0} {$k < $nf} {incr k} {
        lappend found [list [lindex $gates $k] above [expr {$x + ($k + 0.5 - $nf / 2.0) * $pitch}] \
            [expr {$y + $w / 2.0 + 0.275}] 0.26 0.26]
    }
    set ring_x [expr {$x + ($nf * $pitch + 1.34) / 2.0}]
    set ring_y [expr {$y - ($w + 1.93) / 2.0}]
    lappend found [list $body below $ring_x $ring_y mcon 0.26]
    return $found
}

proc res_terminals {width params x y tops bottoms} {
    set l [dict get $params l]
    set nx [dict get $params nx]
    set pitch [expr {$width + 0.48}]
    set found {}
    for {set k 0} {$k < $nx} {incr k} {
        set ux [expr {$x + ($k - ($nx - 1) / 2.0) * $pitch}]
        set via_width [expr {max(0.26, $width - 0.6)}]
        lappend found [list [lindex $tops $k] above $ux [expr {$y + $l / 2.0 + 1.0}] $via_width 1.6]
        lappend found [list [lindex $bottoms $k] below $ux [expr {$y - $l / 2.0 - 1.0}] $via_width 1.6]
    }
    return $found
}

# Space between neighbours: p-FETs share their n-well, others keep their wells apart
proc spacing {left right} {
    if {$left eq ""} { return 0.0 }
    if {$left eq "pfet" && $right eq "pfet"} { return -0.36 }
    if {$left eq "std" || $right eq "std"} { return 2.5 }
    if {$left eq "cap" || $right eq "cap"} { return 1.5 }
    if {$left eq $right} { return 0.5 }
    return 1.0
}

proc item_cell {item} {
    lassign $item what name kind params
    switch $what {
        mos { return [device sky130_fd_pr__${kind}_g5v0d10v5 $params] }
        res { return [device sky130_fd_pr__res_high_po_$kind $params] }
        cap { return [device sky130_fd_pr__cap_mim_m3_1 $kind] }
        std { return $kind }
    }
}

proc item_kind {item} {
    switch [lindex $item 0] {
        mos { return [lindex $item 2] }
        default { return [lindex $item 0] }
    }
}

# A MIM cap's top plate leaves on m4 above the cap, its bottom plate on m3 below. Other m3
# keeps 1.34 um from the cap (Magic's capm.11), the top plate's own m3 too.
proc cap_terminals {params x y top bottom} {
    set l [dict get $params l]
    return [list [list $top above [expr {$x - 0.73}] [expr {$y + $l / 2.0 + 1.9}] plate [expr {$y + $l / 2.0 - 0.5}]] \
        [list $bottom below $x [expr {$y - $l / 2.0 - 0.7}] m3 [expr {$y - $l / 2.0 - 0.1}]]]
}

# Order the nets of a channel or of the spine so that each guarded net lies between tracks
# of its shield net; the fence takes the edge away from the row (the spine's left edge).
proc fence {nets guards side} {
    set fenced {}
    foreach net $nets {
        if {[dict exists $guards $net]} {
            set shield [dict get $guards $net]
            if {[lindex $fenced end] ne $shield} { lappend fenced $shield }
            lappend fenced $net $shield
        }
    }
    if {$fenced eq ""} { return $nets }
    set plain {}
    foreach net $nets {
        if {$net ni $fenced} { lappend plain $net }
    }
    if {$side eq "below"} { return [concat $plain $fenced] }
    return [concat $fenced $plain]
}

# Key of a net's next track in a channel; a shield net may have several
proc track_key {channels row side net} {
    set key "$row $side $net"
    set copy 1
    while {[dict exists $channels $key]} { set key "$row $side $net [incr copy]" }
    return $key
}

proc block {name rows ports {port_side top} {guards {}}} {
    global track_space routes
    edit $name
    puts "drawing $name"
    set terminals {}
    set channels {}
    set y 0.0
    set right 0.0
    set row_number 0
    foreach row $rows {
        # Lay the row out left to right
        set x 0.0
        set previous ""
        set placed {}
        set top 0.0
        set bottom 0.0
        foreach item $row {
            set cell [item_cell $item]
            set kind [item_kind $item]
            lassign [extent $cell] x1 y1 x2 y2
            set top [expr {max($top, $y2)}]
            set bottom [expr {min($bottom, $y1)}]
            set x [expr {$x + [spacing $previous $kind] - $x1}]
            lappend placed [list $item $cell $x]
            set x [expr {$x + $x2}]
            set previous $kind
        }
        set right [expr {max($right, $x)}]

        # Collect the terminals with the row centred at zero
        set found {}
        foreach entry $placed {
            lassign $entry item cell x
            switch [lindex $item 0] {
                mos {
                    lassign $item what id kind params strips gates body
                    set found [concat $found [mos_terminals $kind $params $x 0 $strips $gates $body]]
                }
                res {
                    lassign $item what id kind params tops bottoms
                    set width [expr {[string map {p .} $kind] + 0.0}]
                    set found [concat $found [res_terminals $width $params $x 0 $tops $bottoms]]
                }
                cap {
                    lassign $item what id params upper lower
                    set found [concat $found [cap_terminals $params $x 0 $upper $lower]]
                }
                std {
                    lassign $item what id kind pins shapes
                    foreach pin $pins {
                        lassign $pin net side dx dy
                        lappend found [list $net $side [expr {$x + $dx}] $dy 0.26 0.26]
                    }
                }
            }
        }

        # Keep the channels clear of terminals that stand out of their devices
        foreach terminal $found {
            lassign $terminal net side tx ty
            if {$side eq "above"} {
                set top [expr {max($top, $ty + 0.3)}]
            } else {
                set bottom [expr {min($bottom, $ty - 0.3)}]
            }
        }

        # Give each net a track in the channel that it reaches
        foreach side {above below} {
            set tracks($side) {}
            foreach terminal $found {
                lassign $terminal net where
                if {$where eq $side && [lsearch -exact $tracks($side) $net] < 0} {
                    lappend tracks($side) $net
                }
            }
            set tracks($side) [fence $tracks($side) $guards $side]
        }
        # Stack the channel above, the row, and the channel below
        set y [expr {$y - $track_space}]
        foreach net $tracks(above) {
            set width [net_width $net]
            set y [expr {$y - $width / 2.0}]
            dict set channels [track_key $channels $row_number above $net] $y
            set y [expr {$y - $width / 2.0 - $track_space}]
        }
        set centre [expr {$y - 0.5 - $top}]
        set y [expr {$centre + $bottom - 0.5 - $track_space}]
        foreach net $tracks(below) {
            set width [net_width $net]
            set y [expr {$y - $width / 2.0}]
            dict set channels [track_key $channels $row_number below $net] $y
            set y [expr {$y - $width / 2.0 - $track_space}]
        }

        # Place the row and a kit cell's jogs
        foreach entry $placed {
            lassign $entry item cell x
            place $cell $x $centre
            if {[lindex $item 0] eq "std"} {
                foreach shape [lindex $item 4] {
                    lassign $shape layer x1 y1 x2 y2
                    if {$layer eq "mcon"} {
                        via mcon [expr {$x + $x1}] [expr {$centre + $y1}] 0.17 0.17
                    } else {
                        rect $layer [expr {$x + $x1}] [expr {$centre + $y1}] [expr {$x + $x2}] [expr {$centre + $y2}]
                    }
                }
            }
        }
        # Keep the terminals in the block's frame
        foreach terminal $found {
            lassign $terminal net side tx ty width height low
            if {$width in {plate m3}} { set height [expr {$height + $centre}] }
            if {$low eq ""} { set low $ty }
            lappend terminals [list $net "$row_number $side $net" $tx [expr {$ty + $centre}] $width $height [expr {$low + $centre}]]
        }
        incr row_number
    }
    set floor $y

    # Choose the nets that need a riser
    set reach {}
    dict for {key track_y} $channels {
        dict lappend reach [lindex $key 2] $key
    }
    set spine [expr {$right + 1.0}]
    set rising {}
    dict for {net keys} $reach {
        if {[llength $keys] > 1 || [lsearch -exact $ports $net] >= 0} { lappend rising $net }
    }
    set risers {}
    foreach net [fence $rising $guards spine] {
        dict lappend risers $net $spine
        set spine [expr {$spine + 0.8}]
    }

    # Drop every terminal to its track
    set spans {}
    foreach terminal $terminals {
        lassign $terminal net key tx ty width height low
        set track_y [dict get $channels $key]
        if {$low != $ty} {
            via 1 $tx $ty $width $height
            vwire m2 $tx $ty $low 0.26
            via 2 $tx $low
            set ty $low
        } elseif {$width eq "mcon"} {
            via mcon $tx $ty 0.18 0.18
            stack $tx $ty 1 3
        } elseif {$width eq "plate"} {
            vwire m4 $tx $height $ty 0.6
            via 3 $tx $ty
            rect m3 [expr {$tx - 0.21}] [expr {$ty - 0.3}] [expr {$tx + 0.21}] [expr {$ty + 0.3}]
        } elseif {$width eq "m3"} {
            vwire m3 $tx $height $ty 0.6
        } else {
            stack $tx $ty 1 3 $width $height
        }
        vwire m3 $tx $ty $track_y 0.33
        via 2 $tx $track_y
        dict lappend spans $key $tx
    }

    # Find where each channel's guarded tracks run
    set guarded {}
    dict for {key xs} $spans {
        set net [lindex $key 2]
        if {[dict exists $guards $net]} {
            if {[dict exists $risers $net]} { lappend xs {*}[dict get $risers $net] }
            dict lappend guarded [lrange $key 0 1] {*}$xs
        }
    }

    # Draw the tracks, a shield's as long as the guarded tracks beside it
    set shields [dict values $guards]
    dict for {key track_y} $channels {
        set net [lindex $key 2]
        set xs [expr {[dict exists $spans $key] ? [dict get $spans $key] : {}}]
        if {[dict exists $risers $net]} { lappend xs {*}[dict get $risers $net] }
        set channel [lrange $key 0 1]
        if {$net in $shields && [dict exists $guarded $channel]} { lappend xs {*}[dict get $guarded $channel] }
        hwire m2 $track_y [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [net_width $net]
    }

    # Draw the risers
    dict for {net xs} $risers {
        set ys [lmap key [dict get $reach $net] { dict get $channels $key }]
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
        set port [expr {[lsearch -exact $ports $net] >= 0}]
        if {$port && $port_side eq "top"} { set high 0.0 }
        if {$port && $port_side eq "bottom"} { set low $floor }
        foreach riser_x $xs {
            foreach track_y $ys {
                stack $riser_x $track_y 2 4
                rect m3 [expr {$riser_x - 0.21}] [expr {$track_y - 0.3}] [expr {$riser_x + 0.21}] [expr {$track_y + 0.3}]
            }
            vwire m4 $riser_x [expr {$low - 0.165}] [expr {$high + 0.165}] 0.3
            if {$port} { label_at $net m4 $riser_x [expr {$port_side eq "top" ? -0.2 : $floor + 0.2}] }
        }
    }
    dict set routes $name [dict create risers $risers channels $channels floor $floor]
}

# Nets of a unit-resistor array: each string is {positions nodes}, unit i of a string joins
# node i and node i + 1 and sits at its position; units alternate their orientation so
# that every inner node lies in one channel. Unused positions are dummies on VSS.
proc unit_strings {count args} {
    set tops [lrepeat $count VSS]
    set bottoms [lrepeat $count VSS]
    foreach {positions nodes} $args {
        set unit 0
        foreach position $positions {
            set first [lindex $nodes $unit]
            set second [lindex $nodes [expr {$unit + 1}]]
            if {$unit % 2 == 0} {
                lset bottoms $position $first
                lset tops $position $second
            } else {
                lset tops $position $first
                lset bottoms $position $second
            }
            incr unit
        }
    }
    return [list $tops $bottoms]
}

proc sequence {prefix first last} {
    set names {}
    for {set n $first} {$n <= $last} {incr n} { lappend names $prefix$n }
    return $names
}

# Bitline front ends of the data column and the replica, with their loads interleaved. BL runs
# between VSS shields: TRIP, PRE and LOADB switch beside it while a read settles, and TRIP
# alone beside BL lifted the selected link's current by about 15 uA at ff and -40 C.
proc frontends {} {
    # Place the two 8-unit loads ABBA between dummies
    set data {1 4 5 8 9 12 13 16}
    set replica {2 3 6 7 10 11 14 15}
    lassign [unit_strings 18 $data [list TOP {*}[sequence RL 1 7] BL] \
        $replica [list RTOP {*}[sequence RRL 1 7] RBL]] tops bottoms
    block frontends [list {
        {mos MP1 pfet {w 2 l 0.5} {ENB VDDR} EN VDDR}
        {mos MP2 pfet {w 2 l 0.5} {NOR1A VDDR} PCG VDDR}
        {mos MP3 pfet {w 2 l 0.5} {PCX NOR1A} ENB VDDR}
        {mos MP4 pfet {w 2 l 0.5} {NOR2A VDDR} PCX VDDR}
        {mos MP5 pfet {w 2 l 0.5} {PRE NOR2A} PROG VDDR}
        {mos MP6 pfet {w 2 l 0.5} {LOADB VDDR} LOAD VDDR}
        {mos MP7 pfet {w 5 l 0.5 nf 4} {VDDR TOP VDDR TOP VDDR} LOADB VDDR}
        {mos RMP7 pfet {w 5 l 0.5 nf 4} {VDDR RTOP VDDR RTOP VDDR} RLOADB VDDR}
        {mos RMP6 pfet {w 2 l 0.5} {RLOADB VDDR} LOAD VDDR}
        {mos RMP5 pfet {w 2 l 0.5} {RPRE RNOR2A} VSS VDDR}
        {mos RMP4 pfet {w 2 l 0.5} {RNOR2A VDDR} RPCX VDDR}
        {mos RMP3 pfet {w 2 l 0.5} {RPCX RNOR1A} RENB VDDR}
        {mos RMP2 pfet {w 2 l 0.5} {RNOR1A VDDR} PCG VDDR}
        {mos RMP1 pfet {w 2 l 0.5} {RENB VDDR} EN VDDR}
        {mos TMP1 pfet {w 3 l 0.5} {TRIPB VDDR} RBL VDDR}
        {mos TMP2 pfet {w 2 l 0.5} {TRIP VDDR} TRIPB VDDR}
    } {
        {mos MN1 nfet {w 1 l 0.5} {ENB VSS} EN VSS}
        {mos MN2 nfet {w 1 l 0.5} {PCX VSS} PCG VSS}
        {mos MN3 nfet {w 1 l 0.5} {PCX VSS} ENB VSS}
        {mos MN4 nfet {w 1 l 0.5} {PRE VSS} PCX VSS}
        {mos MN5 nfet {w 1 l 0.5} {PRE VSS} PROG VSS}
        {mos MN6 nfet {w 1 l 0.5} {BL VSS} PRE VSS}
        {mos MN7 nfet {w 1 l 0.5} {LOADB VSS} LOAD VSS}
        {mos RMN7 nfet {w 1 l 0.5} {RLOADB VSS} LOAD VSS}
        {mos RMN6 nfet {w 1 l 0.5} {RBL VSS} RPRE VSS}
        {mos RMN5 nfet {w 1 l 0.5} {RPRE VSS} VSS VSS}
        {mos RMN4 nfet {w 1 l 0.5} {RPRE VSS} RPCX VSS}
        {mos RMN3 nfet {w 1 l 0.5} {RPCX VSS} RENB VSS}
        {mos RMN2 nfet {w 1 l 0.5} {RPCX VSS} PCG VSS}
        {mos RMN1 nfet {w 1 l 0.5} {RENB VSS} EN VSS}
        {mos TMN1 nfet {w 1 l 0.5} {TRIPB VSS} RBL VSS}
        {mos TMN2 nfet {w 1 l 0.5} {TRIP VSS} TRIPB VSS}
    } [list [list res RLOAD 0p69 {l 12.685 nx 18} $tops $bottoms]]] {BL RBL PCG LOAD EN PROG TRIP VDDR VSS} top \
        {BL VSS}
}

# StrongARM latch; the input pair shares one diffusion, AABBBBAA between dummies held off on
# VDDR. A dummy gate on TAIL lies beside INPF alone and couples the tail's step at SAEN into one
# input. The inputs, the filtered inputs and the two sides of the latch run between VSS shields:
# a switching net beside one side only would feed the decision back into one input, and INP
# beside INN coupled every bitline to the shared VREF.
#
# Each pair of the latch is drawn side by side and mirrored, so that the two sides reach the
# spine on tracks of nearly equal length and carry the same load. The nfet pairs on OUTA and
# OUTB face their drains inward, which puts MN9's source and not OUTA beside X2.
proc latch {} {
    lassign [unit_strings 4 {1} {INP INPF} {2} {INN INNF}] tops bottoms
    block sa_latch [list {
        {mos MP1 pfet {w 4 l 0.5} {CKB VDDR} SAEN VDDR}
        {mos MP2 pfet {w 4 l 0.5} {CKB VDDR} DONEB VDDR}
        {mos MP5 pfet {w 1 l 2} {TAIL VDDR} CKB VDDR}
        {mos MP67 pfet {w 1 l 1.5 nf 10} {TAIL TAIL X1 TAIL X2 TAIL X2 TAIL X1 TAIL TAIL}
            {VDDR INPF INPF INNF INNF INNF INNF INPF INPF VDDR} VDDR}
        {mos MP8 pfet {w 4 l 1} {OUTA X1} OUTB VDDR}
        {mos MP9 pfet {w 4 l 1} {X2 OUTB} OUTA VDDR}
        {mos MP3 pfet {w 2 l 0.5} {DONEA VDDR} Q VDDR}
        {mos MP4 pfet {w 2 l 0.5} {DONEB DONEA} QB VDDR}
        {mos MP12 pfet {w 2 l 0.5} {QA VDDR} OUTB VDDR}
        {mos MP13 pfet {w 2 l 0.5} {QN QA} Q VDDR}
        {mos MP14 pfet {w 1 l 0.5} {QN VDDR} SAEN VDDR}
        {mos MP15 pfet {w 4 l 0.5} {Q VDDR} QN VDDR}
        {mos MP17 pfet {w 2 l 0.5} {QBA VDDR} OUTA VDDR}
        {mos MP18 pfet {w 2 l 0.5} {QBN QBA} QB VDDR}
        {mos MP19 pfet {w 1 l 0.5} {QBN VDDR} SAEN VDDR}
        {mos MP20 pfet {w 4 l 0.5} {QB VDDR} QBN VDDR}
    } {
        {mos MN1 nfet {w 4 l 0.5} {CKB CKN} SAEN VSS}
        {mos MN2 nfet {w 4 l 0.5} {CKN VSS} DONEB VSS}
        {mos MN3 nfet {w 1 l 0.5} {DONEB VSS} Q VSS}
        {mos MN4 nfet {w 1 l 0.5} {DONEB VSS} QB VSS}
        {mos MN7 nfet {w 1 l 0.5} {X1 VSS} CKB VSS}
        {mos MN8 nfet {w 1 l 0.5} {VSS X2} CKB VSS}
        {mos MN9 nfet {w 1 l 0.5} {VSS OUTA} CKB VSS}
        {mos MN10 nfet {w 1 l 0.5} {OUTB VSS} CKB VSS}
        {mos MN5 nfet {w 2 l 1} {VSS OUTA} OUTB VSS}
        {mos MN6 nfet {w 2 l 1} {OUTB VSS} OUTA VSS}
        {mos MN11 nfet {w 1 l 0.5} {QN QS} OUTB VSS}
        {mos MN12 nfet {w 1 l 0.5} {QN QS} Q VSS}
        {mos MN13 nfet {w 2 l 0.5} {QS VSS} SAEN VSS}
        {mos MN15 nfet {w 2 l 0.5} {Q VSS} QN VSS}
        {mos MN16 nfet {w 1 l 0.5} {QBN QBS} OUTA VSS}
        {mos MN17 nfet {w 1 l 0.5} {QBN QBS} QB VSS}
        {mos MN18 nfet {w 2 l 0.5} {QBS VSS} SAEN VSS}
        {mos MN20 nfet {w 2 l 0.5} {QB VSS} QBN VSS}
    } [list [list res RIN 0p69 {l 12.685 nx 4} $tops $bottoms] \
        {cap C2 {w 7 l 7} INPF VSS} {cap C1 {w 7 l 7} INNF VSS}]] {INP INN SAEN Q QB VDDR VSS} top \
        {INP VSS INN VSS INPF VSS INNF VSS OUTA VSS OUTB VSS X1 VSS X2 VSS}
}

# Down-shifter: thick-oxide inverter into the kit's inverter on VDDC
proc shifter {} {
    edit shifter_inverter
    getcell sky130_fd_sc_hd__inv_1 child 0 0 parent 0um 0um
    getcell sky130_fd_sc_hd__tapvpwrvgnd_1 child 0 0 parent 1.38um 0um
    set pins {{MID below 0.485 0.65} {Y above 0.935 1.75} {VDDC above 0.2 2.72} {VSS below 1.2 0.0}}
    set jogs {{mcon 0.485 1.195} {m1 0.37 0.65 0.6 1.31} {mcon 0.935 1.19} {m1 0.82 1.05 1.05 1.75}}
    block ls_down [list [list \
        {mos MP1 pfet {w 4 l 0.5} {MID VDDC} A VDDC} \
        {mos MN1 nfet {w 1 l 0.5} {MID VSS} A VSS} \
        [list std X1 shifter_inverter $pins $jogs]]] {A Y VDDC VSS}
}

# Reference divider: a slow string of 31 units whose tap sections (4 units below the normal
# tap m4, 4 more below the verify tap m8) sit symmetric about the string's centre, a fast
# string of wide units, and VREF's filter caps
proc divider {} {
    set normal {4 12 20 28}
    set verify {8 14 18 24}
    set rest {}
    for {set position 1} {$position <= 31} {incr position} {
        if {$position ni $normal && $position ni $verify} { lappend rest $position }
    }
    lassign [unit_strings 33 [concat $normal $verify $rest] [list VSS {*}[sequence m 1 31]]] tops bottoms
    set rows [list {
        {mos MENP pfet {w 1 l 0.5} {ENB VDDR} EN VDDR}
        {mos MFSP pfet {w 1 l 0.5} {FASTB VDDR} FAST VDDR}
        {mos MVFP pfet {w 1 l 0.5} {VERIFYB VDDR} VERIFY VDDR}
        {mos MGATE pfet {w 4 l 0.5 nf 2} {m31 VDDR m31} ENB VDDR}
        {mos MFGATE pfet {w 5 l 0.5 nf 8} {f31 VDDR f31 VDDR f31 VDDR f31 VDDR f31} FASTB VDDR}
        {mos MENN nfet {w 0.5 l 0.5} {ENB VSS} EN VSS}
        {mos MFSN nfet {w 0.5 l 0.5} {FASTB VSS} FAST VSS}
        {mos MVFN nfet {w 0.5 l 0.5} {VERIFYB VSS} VERIFY VSS}
        {mos MFT4 nfet {w 4 l 0.5} {m4 f4} FAST VSS}
        {mos MFT8 nfet {w 4 l 0.5} {m8 f8} FAST VSS}
        {mos MSELN nfet {w 2 l 0.5} {VREF m4} VERIFYB VSS}
        {mos MSELV nfet {w 2 l 0.5} {VREF m8} VERIFY VSS}
    } [list [list res RM 0p69 {l 10.2 nx 33} $tops $bottoms]]]

    # Fold the fast string into three rows, dummies at each row's ends
    set nodes [list VSS {*}[sequence f 1 31]]
    set first 0
    foreach units {11 11 9} {
        lassign [unit_strings [expr {$units + 2}] [sequence "" 1 $units] [lrange $nodes $first [expr {$first + $units}]]] tops bottoms
        lappend rows [list [list res RF 5p73 [list l 8.0 nx [expr {$units + 2}]] $tops $bottoms]]
        incr first $units
    }
    lappend rows {{cap C1 {w 36 l 36} VREF VSS} {cap C2 {w 36 l 36} VREF VSS}}
    block vref_divider $rows {EN FAST VERIFY VREF VDDR VSS} bottom
}

# Top level: the blocks below a bus of m3 tracks, the fuse arrays and the divider above it.
# Blocks below reach their tracks on m4 risers, the arrays on their m2 lines, the divider on
# its risers from below its floor. BL and VREF each run between VSS tracks, RBL between the
# two supplies, and SAEN and TRIP two tracks or more from any of them. A net's first track
# takes its width from bus_wide; the further VSS tracks are 0.4 um.
set bus_nets {VSS BL VSS VREF VSS VDDR RBL VDDC SL PCG LOAD EN PROG FAST VSEL SAEN TRIP Q LATCHQ}
set bus_wide {VSS 0.8 VDDR 0.8 VDDC 0.8}

proc riser_x {block net} {
    global routes
    return [lindex [dict get $routes $block risers $net] 0]
}

proc sense_column {} {
    global bus_nets bus_wide routes array_pitch array_rows array_height well_right bitline_x sl_left sl_right out
    global sl_inner_left sl_inner_right
    frontends
    latch
    shifter
    divider
    efuse_array efuse_array

    edit sense_column
    puts "assembling sense_column"

    # Lay out the bus tracks upward from the lower blocks' top edge
    set y 0.6
    set track {}
    set tracks {}
    foreach net $bus_nets {
        set width 0.4
        if {![dict exists $track $net] && [dict exists $bus_wide $net]} { set width [dict get $bus_wide $net] }
        set y [expr {$y + $width / 2.0}]
        if {![dict exists $track $net]} { dict set track $net $y }
        lappend tracks $net $y $width
        set y [expr {$y + $width / 2.0 + 0.4}]
    }
    set bus_top [expr {$y + 0.6}]
    set reach {}
    set grounds [lmap {net track_y width} $tracks { if {$net ne "VSS"} continue; set track_y }]
    set lowest [tcl::mathfunc::min {*}$grounds]
    set highest [tcl::mathfunc::max {*}$grounds]

    # Place the lower blocks and bring their ports up
    set lower {
        frontends 0 {BL BL RBL RBL PCG PCG LOAD LOAD EN EN PROG PROG TRIP TRIP VDDR VDDR VSS VSS}
        sa_latch 72 {INP BL INN VREF SAEN SAEN Q LATCHQ VDDR VDDR VSS VSS}
        ls_down 159 {A LATCHQ Y Q VDDC VDDC VSS VSS}
    }
    foreach {block x ports} $lower {
        place $block $x 0
        dict for {port net} $ports {
            set rx [expr {$x + [riser_x $block $port]}]
            set ty [dict get $track $net]
            if {$net eq "VSS"} {
                vwire m4 $rx 0 [expr {$highest + 0.165}] 0.3
                foreach ty $grounds { stack $rx $ty 3 4 }
            } else {
                vwire m4 $rx 0 [expr {$ty + 0.165}] 0.3
                stack $rx $ty 3 4
            }
            dict lappend reach $net $rx
        }
    }

    # Place the fuse arrays above the bus; the replica's rows and p-well go to VSS. The two
    # deep n-wells stand 6.3 um apart, their least spacing.
    set array_y [expr {$bus_top + 2.5}]
    set data_x 2.0
    set replica_x [expr {$data_x + $well_right + 6.3}]
    set sl_x [expr {($sl_left + $sl_right) / 2.0}]
    set sl_width [expr {$sl_right - $sl_left}]
    set sl_inner_x [expr {($sl_inner_left + $sl_inner_right) / 2.0}]
    set sl_inner_width [expr {$sl_inner_right - $sl_inner_left}]
    foreach {x bl sl} [list $data_x BL SL $replica_x RBL VSS] {
        place efuse_array $x $array_y
        foreach {line width net} [list $bitline_x 0.3 $bl $sl_x $sl_width $sl $sl_inner_x $sl_inner_width $sl] {
            set lx [expr {$x + $line}]
            set ty [dict get $track $net]
            vwire m2 $lx $ty [expr {$array_y - 1.0}] $width
            if {$net eq "VSS"} {
                foreach ty $grounds { via 2 $lx $ty [expr {$width - 0.1}] }
            } else {
                via 2 $lx $ty [expr {$width - 0.1}]
            }
            dict lappend reach $net $lx
        }
        vwire m3 [expr {$x + $well_right + 0.03}] [expr {$array_y + $array_height + 1.02}] \
            [expr {$array_y + $array_height + 4.82}] 1.2
    }

    # Join the two arrays' VPP above them
    set vpp_y [expr {$array_y + $array_height + 4.52}]
    set ring [expr {$well_right + 0.03}]
    hwire m3 $vpp_y [expr {$data_x + $ring - 0.6}] [expr {$replica_x + $ring + 0.6}] 0.8
    label_at VPP m3 [expr {$data_x + $ring}] $vpp_y

    # Tie the replica's word lines and link ends to VSS
    set strap [expr {$replica_x - 1.5}]
    for {set row 0} {$row < $array_rows} {incr row} {
        set y [expr {$array_y + $row * $array_pitch + 4.81}]
        hwire m1 [expr {$y + 3.275}] $strap [expr {$replica_x - 0.4}] 0.23
        via 1 $strap [expr {$y + 3.275}]
        hwire m3 [expr {$y - 2.52}] $strap [expr {$replica_x - 0.4}] 1.0
        via 2 $strap [expr {$y - 2.52}]
    }
    vwire m2 $strap $lowest [expr {$array_y + ($array_rows - 1) * $array_pitch + 8.3}] 0.3
    foreach ty $grounds { via 2 $strap $ty }
    dict lappend reach VSS $strap

    # Label the data column's row ports on stubs where the array brings them out
    for {set row 0} {$row < $array_rows} {incr row} {
        set y [expr {$array_y + $row * $array_pitch + 4.81}]
        hwire m1 [expr {$y + 3.275}] [expr {$data_x - 1.0}] [expr {$data_x - 0.3}] 0.23
        hwire m3 [expr {$y - 2.52}] [expr {$data_x - 1.0}] [expr {$data_x - 0.3}] 1.0
        label_at RWL$row m1 [expr {$data_x - 0.8}] [expr {$y + 3.275}]
        label_at LINK$row m3 [expr {$data_x - 0.8}] [expr {$y - 2.52}]
    }

    # Place the divider on the bus, its ports reaching down
    set divider_x 71.6
    set floor [dict get $routes vref_divider floor]
    set divider_y [expr {$bus_top + 2.5 - $floor}]
    place vref_divider $divider_x $divider_y
    foreach {port net} {EN EN FAST FAST VERIFY VSEL VREF VREF VDDR VDDR VSS VSS} {
        set rx [expr {$divider_x + [riser_x vref_divider $port]}]
        set ty [dict get $track $net]
        if {$net eq "VSS"} {
            vwire m4 $rx [expr {$lowest - 0.165}] [expr {$divider_y + $floor}] 0.3
            foreach ty $grounds { stack $rx $ty 3 4 }
        } else {
            vwire m4 $rx [expr {$ty - 0.165}] [expr {$divider_y + $floor}] 0.3
            stack $rx $ty 3 4
        }
        dict lappend reach $net $rx
    }

    # Run the replica bitline's track as far as the bitline's, for the same wire load
    dict lappend reach RBL [tcl::mathfunc::max {*}[dict get $reach BL]]

    # Draw the tracks from the block's left edge, each net labelled there on its first track
    foreach {net ty width} $tracks {
        set xs [dict get $reach $net]
        hwire m3 $ty -1.0 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] $width
        if {$net ne "LATCHQ" && $ty == [dict get $track $net]} { label_at $net m3 -0.6 $ty }
    }
}

# Draw the column and write it
sense_column
set gds [file join $out sense_column.gds]
gds write $gds
puts "wrote $gds"
quit -noprompt
