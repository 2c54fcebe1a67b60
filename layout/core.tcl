# SIZES
# Device sizes come from the leaf schematics, so a resized cell is drawn as netlisted.
proc device_sizes {path} {
    set sizes {}
    set handle [open $path]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {name=(\S+)} $line -> name] && [regexp {\ml=([0-9.]+)u} $line -> length]
                && [regexp {\mw=([0-9.]+)u} $line -> width]} {
            dict set sizes $name [list $width $length]
        }
    }
    close $handle
    return $sizes
}

set root [file dirname [file dirname [file normalize [info script]]]]
set bitcell_sizes [device_sizes $root/xschem/bitcell.sch]
set replica_sizes [device_sizes $root/xschem/replica_cell.sch]

# Replica cells on the dummy wordline, as in spice/core.sp.
set replica_count 4
set rows 16
set columns 16

proc width_of {sizes name} { return [lindex [dict get $sizes $name] 0] }
proc length_of {sizes name} { return [lindex [dict get $sizes $name] 1] }

set access_width 0
set pullup_width 0
set pulldown_width 0
set access_length 0
set pullup_length 0
set pulldown_length 0
foreach sizes [list $bitcell_sizes $replica_sizes] {
    foreach name {MPA1 MPA2} {
        set access_width [expr {max($access_width, [width_of $sizes $name])}]
        set access_length [expr {max($access_length, [length_of $sizes $name])}]
    }
    foreach name {MPU1 MPU2} {
        set pullup_width [expr {max($pullup_width, [width_of $sizes $name])}]
        set pullup_length [expr {max($pullup_length, [length_of $sizes $name])}]
    }
    foreach name {MPD1 MPD2} {
        set pulldown_width [expr {max($pulldown_width, [width_of $sizes $name])}]
        set pulldown_length [expr {max($pulldown_length, [length_of $sizes $name])}]
    }
}
if {$pulldown_width < 0.3} {
    error "pull-down narrower than a contact landing (0.3 um): the NMOS strip needs dogbones first"
}

# RULES
set contact 0.16
set contact_enclosure 0.07
set contact_to_gate 0.11
set poly_endcap 0.18
set poly_space 0.18
set poly_to_diffusion 0.07
set poly_contact_to_diffusion 0.14
set metal1_space 0.18
set metal1_endcap 0.05
set via1 0.20
set tap_to_gate 0.33
set wordline_width 0.16
set well_to_diffusion 0.31
set landing [expr {$contact + 2 * $contact_enclosure}]

# CELL FRAME
# Columns along x, left to right: BL contact, WL gate, Q contact, QB gate, rail contact,
# Q gate, QB contact, WL gate, BLB contact.
proc grid {value} { return [expr {round($value / 0.005) * 0.005}] }

# A widened contact landing keeps 0.07 um from the field poly beside the strip, which costs
# 0.03 um of pitch over the plain contact-to-gate rule on the narrow PMOS strip.
proc pmos_pitch {length} { return [grid [expr {0.08 + 0.14 + $length / 2}]] }
proc nmos_pitch {length} { return [grid [expr {0.08 + 0.11 + $length / 2}]] }
set access_pitch [pmos_pitch $access_length]
set inverter_pitch [expr {max([pmos_pitch $pullup_length], [nmos_pitch $pulldown_length])}]
# A poly contact whose metal ends 0.05 um past it still clears the node metal beside it.
set cross_pitch [grid [expr {max($inverter_pitch, 0.08 + $metal1_space + 0.13)}]]
# Neighbouring columns face each other's bitlines across the cell edge. Keeping 0.57 um between
# them rather than the 0.27 um that the rules allow takes a drawn bitline from 12 fF to 7.5 fF
# for 0.3 um of cell width.
set edge [grid [expr {$landing / 2 + 0.255}]]

set x_bl $edge
set x_wl1 [grid [expr {$x_bl + $access_pitch}]]
set x_q_contact [grid [expr {$x_wl1 + $access_pitch}]]
set x_qb_gate [grid [expr {$x_q_contact + $cross_pitch}]]
set x_rail [grid [expr {$x_qb_gate + $inverter_pitch}]]
set x_q_gate [grid [expr {$x_rail + $inverter_pitch}]]
set x_qb_contact [grid [expr {$x_q_gate + $cross_pitch}]]
set x_wl2 [grid [expr {$x_qb_contact + $access_pitch}]]
set x_blb [grid [expr {$x_wl2 + $access_pitch}]]
set cell_width [grid [expr {$x_blb + $edge}]]

# Rows along y, bottom to top: VSS tap, NMOS strip, QB track, Q track, PMOS strip, wordline, VDD tap.
set nmos_bottom [grid [expr {$landing / 2 + $tap_to_gate}]]
set nmos_top [grid [expr {$nmos_bottom + $pulldown_width}]]
set qb_track [grid [expr {$nmos_top + $poly_contact_to_diffusion}]]
# The Q track leaves room below it for the replica cell's via landing on the QB track.
set q_track [grid [expr {$qb_track + 0.21 + $metal1_space}]]
set pmos_landing [expr {max($landing, $access_width, $pullup_width)}]
set pmos_bottom [grid [expr {$q_track + $contact + $poly_contact_to_diffusion}]]
set pmos_center [grid [expr {$pmos_bottom + $pmos_landing / 2}]]
set well_bottom [grid [expr {($nmos_top + $pmos_bottom) / 2}]]
if {$pmos_bottom - $well_bottom < $well_to_diffusion || $well_bottom - $nmos_top < $well_to_diffusion} {
    error "no room for the well edge between the NMOS and PMOS strips"
}
set gate_top [grid [expr {$pmos_center + $pullup_width / 2 + $poly_endcap}]]
set wordline_bottom [grid [expr {max($gate_top + $poly_space, $pmos_center + $pmos_landing / 2 + $poly_to_diffusion)}]]
set wordline_top [grid [expr {$wordline_bottom + $wordline_width}]]
set ntap_bottom [grid [expr {max($wordline_top + $poly_to_diffusion,
                                 $pmos_center + max($access_width, $pullup_width) / 2 + $tap_to_gate)}]]
set cell_height [grid [expr {$ntap_bottom + $landing / 2}]]

# PAINT
proc paint_box {layer x1 y1 x2 y2} {
    box [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}

proc centred {layer x y width height} {
    paint_box $layer [expr {$x - $width / 2}] [expr {$y - $height / 2}] [expr {$x + $width / 2}] [expr {$y + $height / 2}]
}

proc contact_at {type x y} {
    global contact
    centred $type $x $y $contact $contact
}

proc label_at {name x y layer} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
}

# BITCELL
# Variants: bitcell, dummy (access devices ending on their own diffusion under the passing bitlines) and replica
# (Q held low, wordline cut from the row).
proc draw_cell {name sizes variant} {
    global x_bl x_wl1 x_q_contact x_qb_gate x_rail x_q_gate x_qb_contact x_wl2 x_blb cell_width
    global nmos_top qb_track q_track pmos_center well_bottom gate_top
    global wordline_bottom wordline_top cell_height contact landing poly_endcap poly_space
    global metal1_endcap via1

    load $name

    # wells
    paint_box nwell 0 $well_bottom $cell_width $cell_height

    # PMOS strip
    set access1 [width_of $sizes MPA1]
    set access2 [width_of $sizes MPA2]
    set pullup1 [width_of $sizes MPU1]
    set pullup2 [width_of $sizes MPU2]
    set y $pmos_center
    paint_box pdiff $x_bl [expr {$y - $access1 / 2}] $x_q_contact [expr {$y + $access1 / 2}]
    paint_box pdiff $x_q_contact [expr {$y - $pullup1 / 2}] $x_rail [expr {$y + $pullup1 / 2}]
    paint_box pdiff $x_rail [expr {$y - $pullup2 / 2}] $x_qb_contact [expr {$y + $pullup2 / 2}]
    paint_box pdiff $x_qb_contact [expr {$y - $access2 / 2}] $x_blb [expr {$y + $access2 / 2}]
    foreach x [list $x_bl $x_q_contact $x_rail $x_qb_contact $x_blb] {
        centred pdiff $x $y $landing $landing
        contact_at pdc $x $y
    }

    # NMOS strip
    set pulldown1 [width_of $sizes MPD1]
    set pulldown2 [width_of $sizes MPD2]
    set strip_left [expr {$x_q_contact - $landing / 2}]
    set strip_right [expr {$x_qb_contact + $landing / 2}]
    paint_box ndiff $strip_left [expr {$nmos_top - $pulldown1}] $x_rail $nmos_top
    paint_box ndiff $x_rail [expr {$nmos_top - $pulldown2}] $strip_right $nmos_top
    set node_y [expr {$nmos_top - $landing / 2}]
    set rail_y [expr {$nmos_top - max($pulldown1, $pulldown2) + $landing / 2}]
    contact_at ndc $x_q_contact $node_y
    contact_at ndc $x_qb_contact $node_y
    contact_at ndc $x_rail $rail_y

    # gates
    set q_y [expr {$q_track + $contact / 2}]
    set qb_y [expr {$qb_track + $contact / 2}]
    set nmos_low [expr {$nmos_top - max($pulldown1, $pulldown2) - $poly_endcap}]
    foreach {x pullup pulldown pad_y} [list $x_qb_gate MPU1 MPD1 $qb_y $x_q_gate MPU2 MPD2 $q_y] {
        set up [expr {[length_of $sizes $pullup] / 2}]
        set down [expr {[length_of $sizes $pulldown] / 2}]
        paint_box poly [expr {$x - $down}] $nmos_low [expr {$x + $down}] $pad_y
        paint_box poly [expr {$x - $up}] $pad_y [expr {$x + $up}] $gate_top
    }
    set access_low [expr {$pmos_center - max($access1, $access2) / 2 - $poly_endcap}]
    foreach {x access} [list $x_wl1 MPA1 $x_wl2 MPA2] {
        set half [expr {[length_of $sizes $access] / 2}]
        paint_box poly [expr {$x - $half}] $access_low [expr {$x + $half}] $wordline_top
    }
    set wordline_left [expr {$variant eq "replica" ? $poly_space : 0}]
    paint_box poly $wordline_left $wordline_bottom $cell_width $wordline_top

    # cross-couple
    centred poly $x_q_gate $q_y $landing $landing
    contact_at pc $x_q_gate $q_y
    centred poly $x_qb_gate $qb_y $landing $landing
    contact_at pc $x_qb_gate $qb_y
    set reach [expr {$contact / 2 + $metal1_endcap}]
    paint_box m1 [expr {$x_q_contact - $contact / 2}] [expr {$node_y - $reach}] \
        [expr {$x_q_contact + $contact / 2}] [expr {$pmos_center + $reach}]
    paint_box m1 [expr {$x_qb_contact - $contact / 2}] [expr {$node_y - $reach}] \
        [expr {$x_qb_contact + $contact / 2}] [expr {$pmos_center + $reach}]
    paint_box m1 [expr {$x_q_contact - $contact / 2}] $q_track [expr {$x_q_gate + $reach}] [expr {$q_track + $contact}]
    if {$variant eq "replica"} {
        # MPU1 and MPD1 take VDD on their gates. A metal2 jumper climbs over the Q track to the
        # VDD contact of the PMOS strip.
        set low_via [expr {$qb_track + 0.105}]
        set high_via [expr {$pmos_center + $contact / 2 + 0.105}]
        paint_box m1 [expr {$x_qb_gate - $reach}] $qb_track [expr {$x_rail + 0.145}] [expr {$qb_track + 0.21}]
        paint_box m1 [expr {$x_rail - 0.145}] [expr {$high_via - 0.105}] [expr {$x_rail + 0.145}] [expr {$high_via + 0.105}]
        centred v1 $x_rail $low_via $via1 $via1
        centred v1 $x_rail $high_via $via1 $via1
        paint_box m2 [expr {$x_rail - 0.1}] [expr {$low_via - 0.15}] [expr {$x_rail + 0.1}] [expr {$high_via + 0.15}]
    } else {
        paint_box m1 [expr {$x_qb_gate - $reach}] $qb_track [expr {$x_qb_contact + $contact / 2}] [expr {$qb_track + $contact}]
    }
    label_at Q $x_q_contact [expr {($q_track + $pmos_center) / 2}] m1
    label_at QB $x_qb_contact [expr {($qb_track + $node_y) / 2}] m1

    # rails
    paint_box m1 [expr {$x_rail - $contact / 2}] 0 [expr {$x_rail + $contact / 2}] $rail_y
    centred m1 $x_rail $rail_y [expr {$contact + 2 * $metal1_endcap}] $contact
    paint_box m1 [expr {$x_rail - $landing / 2 + 0.02}] [expr {$pmos_center - $contact / 2}] \
        [expr {$x_rail + $landing / 2 - 0.02}] [expr {$pmos_center + $contact / 2}]
    paint_box m1 [expr {$x_rail - $contact / 2}] $pmos_center [expr {$x_rail + $contact / 2}] $cell_height

    # bitlines
    foreach x [list $x_bl $x_blb] {
        paint_box m2 [expr {$x - 0.12}] 0 [expr {$x + 0.12}] $cell_height
        if {$variant eq "dummy"} {
            # The dummy row's access devices end on their own diffusion, so DWL falling never pulls on a
            # bitline or on VDD.
            centred m1 $x $pmos_center 0.26 0.36
        } else {
            centred m1 $x $pmos_center 0.26 0.36
            centred v1 $x $pmos_center $via1 $via1
        }
    }
    save $name
}

# DRAW CELLS
# Stale .mag files would be loaded and painted over, so the folder starts empty.
file delete -force $root/build/layout
file mkdir $root/build/layout
cd $root/build/layout
draw_cell bitcell $bitcell_sizes normal
draw_cell bitcell_dummy $bitcell_sizes dummy
draw_cell bitcell_replica $replica_sizes replica

# CORE
load core
set core_width [expr {($columns + 1) * $cell_width}]
set core_height [expr {($rows + 1) * $cell_height}]

proc place {cell column row} {
    global cell_width cell_height
    box [format %.3fum [expr {$column * $cell_width}]] [format %.3fum [expr {$row * $cell_height}]] \
        [format %.3fum [expr {$column * $cell_width}]] [format %.3fum [expr {$row * $cell_height}]]
    set flip_x [expr {$column % 2}]
    set flip_y [expr {$row % 2}]
    set orientation [expr {$flip_x ? ($flip_y ? "180" : "h") : ($flip_y ? "v" : "0")}]
    getcell $cell $orientation
}

# Mirrored about both axes, so neighbours share rails, taps and wells.
for {set row 0} {$row <= $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        place [expr {$row == $rows ? "bitcell_dummy" : "bitcell"}] $column $row
    }
    place bitcell_replica $columns $row
}

# Cell-local y of a feature in a row, mirrored on odd rows.
proc row_y {row y} {
    global cell_height
    return [expr {$row * $cell_height + ($row % 2 ? $cell_height - $y : $y)}]
}

# TAPS AND RAILS
set left_margin 2.4
set right_margin 1.6
set vdd_strap -0.6
set vss_strap -1.2
for {set boundary 0} {$boundary <= $rows + 1} {incr boundary} {
    set y [expr {$boundary * $cell_height}]
    if {$boundary % 2} {
        paint_box nsd 0 [expr {$y - $landing / 2}] $core_width [expr {$y + $landing / 2}]
        paint_box m1 [expr {$vdd_strap - 0.15}] [expr {$y - 0.13}] [expr {$core_width + 0.6}] [expr {$y + 0.13}]
        centred v1 $vdd_strap $y $via1 $via1
        set tap nsc
    } else {
        paint_box psd 0 [expr {$y - $landing / 2}] $core_width [expr {$y + $landing / 2}]
        paint_box m1 [expr {$vss_strap - 0.15}] [expr {$y - 0.13}] $core_width [expr {$y + 0.13}]
        centred v1 $vss_strap $y $via1 $via1
        set tap psc
    }
    for {set column 0} {$column <= $columns} {incr column} {
        contact_at $tap [expr {($column + 0.5) * $cell_width}] $y
    }
}
# The wells run on into the margins so that every edge of PMOS and tap is well enclosed.
for {set boundary 1} {$boundary <= $rows + 1} {incr boundary 2} {
    set y [expr {$boundary * $cell_height}]
    set reach [expr {$boundary == $rows + 1 ? 0.4 : $cell_height - $well_bottom}]
    paint_box nwell [expr {-$left_margin}] [expr {$y - ($cell_height - $well_bottom)}] \
        [expr {$core_width + $right_margin}] [expr {$y + $reach}]
}
set strap_top [expr {$core_height + 0.15}]
paint_box m2 [expr {$vdd_strap - 0.15}] -0.15 [expr {$vdd_strap + 0.15}] $strap_top
paint_box m2 [expr {$vss_strap - 0.15}] -0.15 [expr {$vss_strap + 0.15}] $strap_top
label_at VDD $vdd_strap [expr {$core_height / 2}] m2
label_at VSS $vss_strap [expr {$core_height / 2}] m2

# WORDLINE PORTS
set port_x -2.0
for {set row 0} {$row <= $rows} {incr row} {
    set y [row_y $row [expr {($wordline_bottom + $wordline_top) / 2}]]
    paint_box poly [expr {$port_x - $landing / 2}] [expr {$y - $wordline_width / 2}] 0 [expr {$y + $wordline_width / 2}]
    centred poly $port_x $y $landing $landing
    contact_at pc $port_x $y
    centred m1 $port_x $y 0.32 0.30
    label_at [expr {$row == $rows ? "DWL" : "WL$row"}] [expr {$port_x - 0.12}] $y m1
}

# REPLICA WORDLINES
# With more than one replica cell on DWL, they hang on a metal2 strap of their own at the dummy row's far end.
# The others tie their wordline to the VDD rail beside them.
set replica_tie [expr {$core_width + 0.35}]
set replica_strap [expr {$core_width + 1.1}]
set first_strapped [expr {$rows + 1 - $replica_count}]
for {set row 0} {$row <= $rows} {incr row} {
    set y [row_y $row [expr {($wordline_bottom + $wordline_top) / 2}]]
    set rail [expr {($row % 2 ? $row : $row + 1) * $cell_height}]
    if {$row < $first_strapped} {
        paint_box poly $core_width [expr {$y - $wordline_width / 2}] $replica_tie [expr {$y + $wordline_width / 2}]
        centred poly $replica_tie $y $landing $landing
        contact_at pc $replica_tie $y
        paint_box m1 [expr {$replica_tie - $contact / 2}] $y [expr {$replica_tie + $contact / 2}] $rail
        centred m1 $replica_tie $y $contact [expr {$contact + 2 * $metal1_endcap}]
    } elseif {$replica_count > 1} {
        paint_box poly $core_width [expr {$y - $wordline_width / 2}] $replica_strap [expr {$y + $wordline_width / 2}]
        centred poly $replica_strap $y $landing $landing
        contact_at pc $replica_strap $y
        centred m1 $replica_strap $y 0.30 0.32
        centred v1 $replica_strap $y $via1 $via1
    }
}
set strap_low [row_y $first_strapped [expr {($wordline_bottom + $wordline_top) / 2}]]
set strap_high [row_y $rows [expr {($wordline_bottom + $wordline_top) / 2}]]
if {$replica_count > 1} {
    paint_box m2 [expr {$replica_strap - 0.12}] [expr {min($strap_low, $strap_high) - 0.16}] \
        [expr {$replica_strap + 0.12}] [expr {max($strap_low, $strap_high) + 0.16}]
}
# The dummy row's replica cell joins DWL across the cut that the other rows keep.
set y [row_y $rows [expr {($wordline_bottom + $wordline_top) / 2}]]
paint_box poly [expr {$columns * $cell_width - 0.01}] [expr {$y - $wordline_width / 2}] \
    [expr {$columns * $cell_width + $poly_space + 0.01}] [expr {$y + $wordline_width / 2}]

# BITLINE PORTS
for {set column 0} {$column <= $columns} {incr column} {
    set left [expr {$column * $cell_width}]
    if {$column % 2} {
        set x_true [expr {$left + $cell_width - $x_bl}]
        set x_complement [expr {$left + $cell_width - $x_blb}]
    } else {
        set x_true [expr {$left + $x_bl}]
        set x_complement [expr {$left + $x_blb}]
    }
    set names [expr {$column == $columns ? {RBL RBLB} : [list BL$column BLB$column]}]
    foreach name $names x [list $x_true $x_complement] {
        paint_box m2 [expr {$x - 0.12}] 0 [expr {$x + 0.12}] 0.6
        label_at $name $x 0.3 m2
    }
}

# DUMMY ROW NODES
# LVS can't tell Q from QB in a dummy cell, whose bitline ports both end on diffusion, so the
# extracted nodes carry these names only from labels drawn in the top cell.
for {set column 0} {$column < $columns} {incr column} {
    set left [expr {$column * $cell_width}]
    foreach node {q qb} x_local [list $x_q_contact $x_qb_contact] {
        set x [expr {$column % 2 ? $left + $cell_width - $x_local : $left + $x_local}]
        set y [row_y $rows [expr {$node eq "q" ? ($q_track + $pmos_center) / 2 : ($qb_track + $nmos_top) / 2}]]
        centred m1 $x $y $contact $contact
        label_at xdummy_column${column}_$node $x $y m1
    }
}

# CHECK AND WRITE
select top cell
drc check
drc catchup
puts "CORE cell [format %.3f $cell_width] x [format %.3f $cell_height] um, core [format %.3f $core_width] x [format %.3f $core_height] um"
foreach {reason boxes} [drc listall why] {
    puts "MAGIC DRC $reason ([llength $boxes]) first at [lindex $boxes 0]"
}
save core
gds write core.gds
quit -noprompt
