# ---------------------------------------------------------------------------
# pump.tcl   Drawn charge pump from the kit's device generators
# ---------------------------------------------------------------------------
drc off
snap internal
units microns
load pump

proc grid {value} { return [expr {round($value / 0.005) * 0.005}] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

# The metal beyond each cut goes on before the cut, which Magic would otherwise
# overwrite. Extra enclosure is added along y only, so pads on neighbouring
# fingers keep their spacing.
proc via {kind x1 y1 x2 y2} {
    lassign [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] x1 y1 x2 y2
    switch $kind {
        via1 { rect m1 $x1 [expr {$y1 - 0.03}] $x2 [expr {$y2 + 0.03}]
               rect m2 $x1 [expr {$y1 - 0.03}] $x2 [expr {$y2 + 0.03}] }
        via2 { rect m2 $x1 [expr {$y1 - 0.045}] $x2 [expr {$y2 + 0.045}]
               rect m3 [expr {$x1 - 0.025}] [expr {$y1 - 0.025}] [expr {$x2 + 0.025}] [expr {$y2 + 0.025}] }
        via3 { rect m3 $x1 [expr {$y1 - 0.03}] $x2 [expr {$y2 + 0.03}]
               rect m4 [expr {$x1 - 0.005}] [expr {$y1 - 0.005}] [expr {$x2 + 0.005}] [expr {$y2 + 0.005}] }
        via4 { rect m5 [expr {$x1 - 0.12}] [expr {$y1 - 0.12}] [expr {$x2 + 0.12}] [expr {$y2 + 0.12}] }
    }
    rect $kind $x1 $y1 $x2 $y2
}

# vias from metal 'from' up to metal 'to', centred on one point; metal 3 and 4
# in between get a pad of the minimum area
proc stack {x y from to {size 0.3}} {
    set minimum {1 0.26 2 0.28 3 0.32 4 1.18}
    for {set level $from} {$level < $to} {incr level} {
        set half [expr {max($size, [dict get $minimum $level]) / 2.0}]
        if {$level > $from && $level >= 3} {
            rect m$level [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        }
        via via$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# ---------------------------------------------------------------------------
# Transistors
# ---------------------------------------------------------------------------
# Finger pitch, gate pad band and guard metal band (both from the edge of the
# diffusion) and half the gate pad width, in um, as the kit's generators draw
# them.

array set style {
    nfet_01v8_lvt   {0.48 0.16  0.39  0.67  0.90  0.145}
    nfet_01v8       {0.48 0.16  0.39  0.67  0.90  0.145}
    pfet_01v8       {0.48 0.205 0.435 0.715 0.945 0.145}
    pfet_01v8_lvt   {0.64 0.205 0.435 0.715 0.945 0.155}
    nfet_g5v0d10v5  {0.79 0.16  0.39  0.85  1.08  0.23}
    pfet_g5v0d10v5  {0.79 0.205 0.435 0.895 1.125 0.23}
}

# Every device is drawn symmetric (gate pads and guard metal on both sides),
# so the centre of its bounding box is the centre of its diffusion.
proc mos {name type w l nf x y} {
    global device style
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf \
        guard 1 topc 1 botc 1 viagt 100 viagb 100
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [grid [expr {$x - ($x1 + $x2) / 2.0}]]
    set dy [grid [expr {$y - ($y1 + $y2) / 2.0}]]
    if {$dx >= 0} { move e ${dx}um } else { move w [expr {-$dx}]um }
    if {$dy >= 0} { move n ${dy}um } else { move s [expr {-$dy}]um }
    select clear
    lassign $style($type) pitch padlo padhi guardlo guardhi padhalf
    set device($name) [dict create w $w nf $nf x [expr {($x1 + $x2) / 2.0 + $dx}] \
        y [expr {($y1 + $y2) / 2.0 + $dy}] half [expr {($x2 - $x1) / 2.0}] pitch $pitch \
        padlo $padlo padhi $padhi guardlo $guardlo guardhi $guardhi padhalf $padhalf]
}

proc get {name key} { global device; return [dict get $device($name) $key] }
proc stripe {name k} { expr {[get $name x] + ($k - [get $name nf] / 2.0) * [get $name pitch]} }

# centre line of the gate pads (side 1 above the diffusion, -1 below)
proc padline {name side} {
    expr {[get $name y] + $side * ([get $name w] / 2.0 + ([get $name padlo] + [get $name padhi]) / 2.0)}
}
proc guardline {name side} {
    expr {[get $name y] + $side * ([get $name w] / 2.0 + ([get $name guardlo] + [get $name guardhi]) / 2.0)}
}

# gate strap on one side, from the outermost gate pads out to x, with a via there
proc strap {name side x} {
    set y [padline $name $side]
    set first [expr {[stripe $name 0.5] - [get $name padhalf]}]
    set last [expr {[stripe $name [expr {[get $name nf] - 0.5}]] + [get $name padhalf]}]
    rect m1 [expr {min($x - 0.13, $first)}] [expr {$y - 0.115}] [expr {max($x + 0.13, $last)}] [expr {$y + 0.115}]
    via via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# metal 2 bar across the fingers of one parity (0 even, 1 odd), y in um from
# the centre of the diffusion, reaching out to x when given
proc bar {name parity y1 y2 {x ""}} {
    set y1 [expr {[get $name y] + $y1}]
    set y2 [expr {[get $name y] + $y2}]
    set from [expr {[stripe $name $parity] - 0.13}]
    set to [expr {[stripe $name [expr {[get $name nf] - ([get $name nf] - $parity) % 2}]] + 0.13}]
    if {$x ne ""} { set from [expr {min($from, $x)}]; set to [expr {max($to, $x)}] }
    rect m2 $from [expr {min($y1, $y2)}] $to [expr {max($y1, $y2)}]
    for {set k $parity} {$k <= [get $name nf]} {incr k 2} {
        set xs [stripe $name $k]
        via via1 [expr {$xs - 0.13}] [expr {min($y1, $y2) + 0.03}] [expr {$xs + 0.13}] [expr {max($y1, $y2) - 0.03}]
    }
}

# ---------------------------------------------------------------------------
# Flying capacitor array
# ---------------------------------------------------------------------------
# 20 x 20 units of 30 x 30 um. Columns carry the phase (a b b a ...) and rows
# the stage (1 2 2 1 ...), so xc1a, xc1b, xc2a and xc2b each hold 100 units
# around the same centre. Bottom plates join down each column on metal 3,
# top plates down each column on metal 5.

set columns 20
set rows 20
set pitch_x 33.0
set pitch_y 32.0
set top [expr {($rows - 1) * $pitch_y}]
set right [expr {($columns - 1) * $pitch_x}]

proc phase {column} { expr {($column % 4 == 0 || $column % 4 == 3) ? "a" : "b"} }
proc stage {row} { expr {($row % 4 == 0 || $row % 4 == 3) ? 1 : 2} }

box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cap_0_0 w 30 l 30
set unit [instance list celldef cap_0_0]
select cell cap_0_0
lassign [box values] x1 y1 x2 y2
set unit_w [expr {$x2 - $x1}]
set unit_h [expr {$y2 - $y1}]
move w [grid [expr {($x1 + $x2) / 2.0}]]um
move s [grid [expr {($y1 + $y2) / 2.0}]]um
select clear
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        if {$row == 0 && $column == 0} continue
        set cx [expr {$column * $pitch_x}]
        set cy [expr {$row * $pitch_y}]
        set x [grid [expr {$cx - $unit_w / 2.0}]]
        set y [grid [expr {$cy - $unit_h / 2.0}]]
        box values ${x}um ${y}um ${x}um ${y}um
        select cell [getcell $unit]
        identify cap_${row}_${column}
        select clear
    }
}

# bottom plates, merged across neighbouring columns of the same phase
set plate_top [expr {$top + $unit_h / 2.0}]
set plate_bottom [expr {-$unit_h / 2.0}]
set cka_bus [list [expr {$plate_top + 4}] [expr {$plate_top + 14}]]
set ckb_bus [list [expr {$plate_bottom - 14}] [expr {$plate_bottom - 4}]]
for {set column 0} {$column < $columns} {incr column} {
    set last $column
    while {$last + 1 < $columns && [phase [expr {$last + 1}]] eq [phase $column]} { incr last }
    set x1 [expr {$column * $pitch_x - $unit_w / 2.0}]
    set x2 [expr {$last * $pitch_x + $unit_w / 2.0}]
    if {[phase $column] eq "a"} {
        rect m3 $x1 $plate_bottom $x2 [lindex $cka_bus 1]
    } else {
        rect m3 $x1 [lindex $ckb_bus 0] $x2 $plate_top
    }
    set column $last
}

# Top plates: two metal 5 straps a column, stage 1 left and stage 2 right.
# A column holds one phase, so no strap crosses a top plate of the other
# phase, which would couple the two antiphase nodes of a stage. Each phase
# leaves the array over its own bottom-plate bus onto a metal 4 bus for
# stage 2 and a metal 5 bus beyond it for stage 1, and these reach the
# switches down the left side.
set bus_x {n1a -50 n1b -42 n2a -34 n2b -26}
set bus_width 5.0
set switch_low 176.0
set switch_high 330.0
set strap {1 {-9 -5} 2 {5 9}}
set band {1 {10 15} 2 {3 8}}
set end [expr {$right + 14}]
foreach {p dir edge} [list a 1 [lindex $cka_bus 1] b -1 [lindex $ckb_bus 0]] {
    foreach s {1 2} {
        set x [dict get $bus_x n$s$p]
        lassign [dict get $band $s] d1 d2
        set y1 [expr {min($edge + $dir * $d1, $edge + $dir * $d2)}]
        set y2 [expr {max($edge + $dir * $d1, $edge + $dir * $d2)}]
        set layer [expr {$s == 1 ? "m5" : "m4"}]

        # bus
        if {$dir > 0} {
            rect m4 $x $switch_low [expr {$x + $bus_width}] $y2
        } else {
            rect m4 $x $y1 [expr {$x + $bus_width}] $switch_high
        }
        rect $layer $x $y1 $end $y2
        if {$s == 1} {
            via via4 [expr {$x + 0.5}] [expr {$y1 + 0.5}] [expr {$x + $bus_width - 0.5}] [expr {$y2 - 0.5}]
        }

        # straps
        lassign [dict get $strap $s] t1 t2
        for {set column 0} {$column < $columns} {incr column} {
            if {[phase $column] ne $p} continue
            set cx [expr {$column * $pitch_x}]
            if {$dir > 0} {
                rect m5 [expr {$cx + $t1}] $plate_bottom [expr {$cx + $t2}] $y2
            } else {
                rect m5 [expr {$cx + $t1}] $y1 [expr {$cx + $t2}] $plate_top
            }
            if {$s == 2} {
                via via4 [expr {$cx + $t1 + 0.2}] [expr {$y1 + 0.5}] [expr {$cx + $t2 - 0.2}] [expr {$y2 - 0.5}]
            }
            for {set row 0} {$row < $rows} {incr row} {
                if {[stage $row] != $s} continue
                set cy [expr {$row * $pitch_y}]
                via via4 [expr {$cx + $t1 + 0.2}] [expr {$cy - 13}] [expr {$cx + $t2 - 0.2}] [expr {$cy + 13}]
            }
        }
    }
}

# ---------------------------------------------------------------------------
# Output switches
# ---------------------------------------------------------------------------
# One device a row, gates and drains out to the right onto the buses, sources
# and wells out to the left onto vertical metal 3 rails.

set switch_x -72.0
set join_x -91.0
set gate_x -54.4
set rail_x {VPUMP -100 vmid -108 VBOOST -116}
set switch_rows {
    xn1a nfet_g5v0d10v5 190 n1a n1b VBOOST
    xn1b nfet_g5v0d10v5 206 n1b n1a VBOOST
    xp1a pfet_g5v0d10v5 228 n1a n1b vmid
    xp1b pfet_g5v0d10v5 244 n1b n1a vmid
    xn2a nfet_g5v0d10v5 266 n2a n2b vmid
    xn2b nfet_g5v0d10v5 282 n2b n2a vmid
    xp2a pfet_g5v0d10v5 304 n2a n2b VPUMP
    xp2b pfet_g5v0d10v5 320 n2b n2a VPUMP
}

# on a bus: metal 2 up to metal 3, then metal 3 up to the bus
proc onto_bus {bus y1 y2} {
    global bus_width
    via via2 [expr {$bus + 0.4}] [expr {$y1 + 0.05}] [expr {$bus + 1.2}] [expr {$y2 - 0.05}]
    rect m3 [expr {$bus + 0.3}] [expr {$y1 - 0.1}] [expr {$bus + $bus_width - 0.3}] [expr {$y2 + 0.1}]
    via via3 [expr {$bus + 2.2}] [expr {$y1 + 0.05}] [expr {$bus + $bus_width - 0.6}] [expr {$y2 - 0.05}]
}

# 10 um fingers as in the schematic: 20 for w 200, 40 for w 400
foreach {name type y drain gate source} $switch_rows {
    set nf [expr {[string index $name 1] eq "n" ? 20 : 40}]
    mos $name $type 10 0.5 $nf $switch_x $y
    set drain_bus [dict get $bus_x $drain]
    set gate_bus [dict get $bus_x $gate]
    set rail [dict get $rail_x $source]

    bar $name 1 0.5 2.5 [expr {$drain_bus + 1.3}]
    onto_bus $drain_bus [expr {$y + 0.5}] [expr {$y + 2.5}]

    strap $name 1 $gate_x
    set gy [padline $name 1]
    rect m2 [expr {$gate_x - 0.13}] [expr {$gy - 0.25}] [expr {$gate_bus + 1.3}] [expr {$gy + 0.25}]
    onto_bus $gate_bus [expr {$gy - 0.25}] [expr {$gy + 0.25}]

    bar $name 0 -2.5 -0.5 [expr {$rail + 1.0}]
    via via2 [expr {$rail + 0.5}] [expr {$y - 2.4}] [expr {$rail + 3.5}] [expr {$y - 0.6}]
    set wy [guardline $name 1]
    rect m1 [expr {$join_x - 0.25}] [expr {$wy - 0.115}] [get $name x] [expr {$wy + 0.115}]
    via via1 [expr {$join_x - 0.2}] [expr {$wy - 0.13}] [expr {$join_x + 0.2}] [expr {$wy + 0.13}]
    rect m2 [expr {$join_x - 0.25}] [expr {$y - 2.5}] [expr {$join_x + 0.25}] [expr {$wy + 0.16}]
}

# Deep n-wells: the kit's ring around each NMOS pair, its p-well filled in,
# tied along the top to the pair's own source and p-well. A deep n-well on
# VPUMP would forward-bias against a p-well on VBOOST while the pump starts,
# and the PNP under it would send most of that current to the substrate.
foreach {y1 y2 net} {180 216 VBOOST 256 292 vmid} {
    set x1 -84.5
    set x2 -59.5
    # the kit's procedure reads the box in internal units
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    units internal
    sky130::mvdeep_nwell_draw
    units microns
    rect pwell [expr {$x1 + 1.05}] [expr {$y1 + 1.05}] [expr {$x2 - 1.05}] [expr {$y2 - 1.05}]
    set ty [expr {$y2 + 0.03}]
    rect m1 -93.8 [expr {$ty - 0.145}] [expr {$x2 - 1.0}] [expr {$ty + 0.145}]
    rect mcon [expr {$x1 + 1.0}] [expr {$ty - 0.085}] [expr {$x2 - 1.0}] [expr {$ty + 0.085}]
    via via1 -93.8 [expr {$ty - 0.13}] -93.3 [expr {$ty + 0.13}]
    rect m2 [dict get $rail_x $net] [expr {$ty - 0.2}] -93.3 [expr {$ty + 0.2}]
    via via2 [expr {[dict get $rail_x $net] + 0.5}] [expr {$ty - 0.15}] [expr {[dict get $rail_x $net] + 3.5}] [expr {$ty + 0.15}]
}

foreach {net x} $rail_x {
    rect m3 $x $switch_low [expr {$x + 4}] $switch_high
}

# Start-up clamps above the switches: one nfet diode from each flying node
# to its stage output, in a deep n-well of its own tied with its p-well,
# drain and gate to the anode. The b buses and the vmid and VPUMP rails are
# carried up to reach them.
set clamp_x -53.75
set clamp_rows {xd1a 350 n1a vmid xd1b 378 n1b vmid xd2a 406 n2a VPUMP xd2b 434 n2b VPUMP}
foreach {bus top} {n1b 392 n2b 448} {
    rect m4 [dict get $bus_x $bus] $switch_high [expr {[dict get $bus_x $bus] + $bus_width}] $top
}
foreach {net top} {vmid 392 VPUMP 448} {
    rect m3 [dict get $rail_x $net] $switch_high [expr {[dict get $rail_x $net] + 4}] $top
}
foreach {name y anode cathode} $clamp_rows {
    mos $name nfet_g5v0d10v5 10 0.5 20 $switch_x $y
    set bus [dict get $bus_x $anode]
    set rail [dict get $rail_x $cathode]

    bar $name 1 0.5 2.5 [expr {$bus + 1.3}]
    onto_bus $bus [expr {$y + 0.5}] [expr {$y + 2.5}]
    bar $name 0 -2.5 -0.5 [expr {$rail + 1.0}]
    via via2 [expr {$rail + 0.5}] [expr {$y - 2.4}] [expr {$rail + 3.5}] [expr {$y - 0.6}]

    # gate, guard ring and deep n-well ring joined on metal 1 at the right
    strap $name 1 $clamp_x
    set gy [padline $name 1]
    set wy [guardline $name 1]
    set y1 [expr {$y - 10}]
    set y2 [expr {$y + 10}]
    set ty [expr {$y2 + 0.03}]
    rect m1 [get $name x] [expr {$wy - 0.115}] [expr {$clamp_x + 0.13}] [expr {$wy + 0.115}]
    rect m1 [expr {$clamp_x - 0.13}] $gy [expr {$clamp_x + 0.13}] [expr {$ty + 0.145}]
    rect m2 [expr {$clamp_x - 0.13}] [expr {$gy - 0.25}] [expr {$bus + 1.3}] [expr {$gy + 0.25}]
    onto_bus $bus [expr {$gy - 0.25}] [expr {$gy + 0.25}]

    set x1 -84.5
    set x2 -59.5
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    units internal
    sky130::mvdeep_nwell_draw
    units microns
    rect pwell [expr {$x1 + 1.05}] [expr {$y1 + 1.05}] [expr {$x2 - 1.05}] [expr {$y2 - 1.05}]
    rect m1 [expr {$x1 + 1.0}] [expr {$ty - 0.145}] [expr {$clamp_x + 0.13}] [expr {$ty + 0.145}]
    rect mcon [expr {$x1 + 1.0}] [expr {$ty - 0.085}] [expr {$x2 - 1.0}] [expr {$ty + 0.085}]
}

# ---------------------------------------------------------------------------
# Rows of logic
# ---------------------------------------------------------------------------
# Each column holds an NMOS on a GND rail and a PMOS under a VBOOST rail, both
# rails on metal 3 over the guard rings, with the gate spine on metal 2 at the
# column's left. dir -1 mirrors a row downwards.

proc halfwidth {type nf} { global style; expr {$nf * [lindex $style($type) 0] / 2.0 + 0.835} }

# a column right of its spine; returns the right edge of its wells
proc column {spine pname ptype pw pl pnf nname ntype nw nl nnf ground supply dir} {
    set x [grid [expr {$spine + 0.7 + max([halfwidth $ntype $nnf], [halfwidth $ptype $pnf])}]]
    mos $nname $ntype $nw $nl $nnf $x [expr {$ground + $dir * (0.785 + $nw / 2.0)}]
    mos $pname $ptype $pw $pl $pnf $x [expr {$supply - $dir * (0.83 + $pw / 2.0)}]
    foreach name [list $nname $pname] {
        strap $name 1 $spine
        strap $name -1 $spine
    }
    set y1 [padline $nname [expr {-$dir}]]
    set y2 [padline $pname $dir]
    rect m2 [expr {$spine - 0.13}] [expr {min($y1, $y2) - 0.16}] [expr {$spine + 0.13}] [expr {max($y1, $y2) + 0.16}]
    return [expr {$x + max([get $nname half], [get $pname half])}]
}

# sources onto the rail on metal 3, with a via stack to the guard ring at each
# source finger; a single finger's source is its left stripe
proc to_rail {name rail toward} {
    set w [get $name w]
    set y [get $name y]
    set guard [guardline $name $toward]
    if {[get $name nf] == 1} {
        set xs [stripe $name 0]
        set sy [expr {$y + $toward * min(0.4, $w / 2.0 - 0.2)}]
        stack $xs $sy 1 3 0.28
        rect m3 [expr {$xs - 0.165}] $sy [expr {$xs + 0.165}] $rail
        stack $xs $guard 1 3 0.28
        return
    }
    set far [expr {min(1.4, $w / 2.0 - 0.1)}]
    bar $name 0 [expr {$toward * 0.2}] [expr {$toward * $far}]
    rect m3 [expr {[stripe $name 0] - 0.3}] [expr {$y + $toward * 0.2}] [expr {[stripe $name [get $name nf]] + 0.3}] $rail
    for {set k 0} {$k <= [get $name nf]} {incr k 2} {
        set xs [stripe $name $k]
        via via2 [expr {$xs - 0.14}] [expr {$y + $toward * 0.245}] [expr {$xs + 0.14}] [expr {$y + $toward * ($far - 0.045)}]
        stack $xs $guard 1 3 0.28
    }
}

# drains out on metal 2 to x; a single finger's drain is its right stripe.
# Returns the y range of the wire.
proc drain_out {name toward x} {
    set w [get $name w]
    set y [get $name y]
    if {[get $name nf] == 1} {
        set xs [stripe $name 1]
        set dy [expr {$y + $toward * min(0.4, $w / 2.0 - 0.2)}]
        via via1 [expr {$xs - 0.13}] [expr {$dy - 0.13}] [expr {$xs + 0.13}] [expr {$dy + 0.13}]
        rect m2 [expr {$xs - 0.13}] [expr {$dy - 0.16}] $x [expr {$dy + 0.16}]
        return [list [expr {$dy - 0.16}] [expr {$dy + 0.16}]]
    }
    set far [expr {min(1.4, $w / 2.0 - 0.1)}]
    bar $name 1 [expr {$toward * 0.2}] [expr {$toward * $far}] $x
    return [lsort -real [list [expr {$y + $toward * 0.2}] [expr {$y + $toward * $far}]]]
}

# ---------------------------------------------------------------------------
# Plate drivers
# ---------------------------------------------------------------------------
# Three inverters tapered by about 5, driver a above the cka bus and driver b
# mirrored below the ckb bus. Returns the y of the input between the rows.

set power_x {GND -157 VBOOST -147}

proc driver {prefix spine ground dir bus} {
    global right power_x
    set supply [expr {$ground + $dir * 15.5}]
    set previous {}
    # fingers of at most 5 um, so the rows stay low and the plates share the bars
    foreach {pn pt pw pl pnf nn nt nw nl nnf} {
        1p pfet_01v8_lvt 4 0.35 1   1n nfet_01v8_lvt 1 0.15 1
        2p pfet_01v8     5 0.15 4   2n nfet_01v8     4 0.15 2
        3p pfet_01v8     5 0.15 20  3n nfet_01v8     5 0.15 8
    } {
        set edge [column $spine x$prefix$pn $pt $pw $pl $pnf x$prefix$nn $nt $nw $nl $nnf $ground $supply $dir]
        if {$previous ne ""} {
            drain_out [lindex $previous 0] $dir $spine
            drain_out [lindex $previous 1] [expr {-$dir}] $spine
        }
        to_rail x$prefix$nn $ground [expr {-$dir}]
        to_rail x$prefix$pn $supply $dir
        set previous [list x$prefix$nn x$prefix$pn]
        set spine [expr {$edge + 1.0}]
    }

    set out [expr {$spine + 0.5}]
    set reach [lindex $bus [expr {$dir > 0 ? 0 : 1}]]
    set ends {}
    foreach name $previous toward [list $dir [expr {-$dir}]] {
        lassign [drain_out $name $toward [expr {$out + 3.5}]] y1 y2
        via via2 [expr {$out + 0.3}] [expr {$y1 + 0.05}] [expr {$out + 3.2}] [expr {$y2 - 0.05}]
        lappend ends $y1 $y2
    }
    set far [expr {$dir > 0 ? max([lindex $ends 2], [lindex $ends 3]) : min([lindex $ends 2], [lindex $ends 3])}]
    rect m3 $out $far [expr {$out + 4}] $reach
    rect m3 $out [lindex $bus 0] [expr {$right + 14}] [lindex $bus 1]

    rect m3 [dict get $power_x GND] [expr {$ground - 0.6}] [expr {$out - 1.0}] [expr {$ground + 0.6}]
    rect m3 [dict get $power_x VBOOST] [expr {$supply - 0.6}] [expr {$out - 1.0}] [expr {$supply + 0.6}]
    via via3 [expr {[dict get $power_x GND] + 0.5}] [expr {$ground - 0.5}] [expr {[dict get $power_x GND] + 5.5}] [expr {$ground + 0.5}]
    via via3 [expr {[dict get $power_x VBOOST] + 0.5}] [expr {$supply - 0.5}] [expr {[dict get $power_x VBOOST] + 5.5}] [expr {$supply + 0.5}]
    return [expr {$ground + $dir * 7.75}]
}

# ---------------------------------------------------------------------------
# Phase latch
# ---------------------------------------------------------------------------
# qb = NOR(PH1, q) and q = NOR(PH2, qb), one column per gate input: PH1, q,
# qb and PH2 from left to right. Series PMOS nodes s1 and r1 and the parallel
# NMOS drains cross the spines on metal 3; q crosses back on metal 4.

set latch_ground 60.0
set latch_supply 69.0
set latch_spine -110.0
set spine $latch_spine
set spines {}
foreach {pn nn} {xs1p xs1n xs2p xs2n xr2p xr2n xr1p xr1n} {
    lappend spines $spine
    set edge [column $spine $pn pfet_01v8_lvt 2 0.35 1 $nn nfet_01v8_lvt 0.5 0.15 1 \
        $latch_ground $latch_supply 1]
    set spine [expr {$edge + 1.0}]
}
lassign $spines ph1_spine q_spine qb_spine ph2_spine
set latch_end [expr {$spine - 0.5}]
set lo [expr {[get xs1p y] - 0.3}]
set hi [expr {[get xs1p y] + 0.5}]
set mid [get xs1n y]
set gap [expr {($latch_ground + $latch_supply) / 2.0}]

# supply and ground fingers
foreach {name k} {xs1p 0 xr1p 1} {
    set xs [stripe $name $k]
    stack $xs $hi 1 3 0.28
    rect m3 [expr {$xs - 0.165}] $hi [expr {$xs + 0.165}] $latch_supply
}
foreach name {xs1p xs2p xr2p xr1p} {
    stack [get $name x] [guardline $name 1] 1 3 0.28
}
foreach {name k} {xs1n 0 xs2n 1 xr2n 0 xr1n 1} {
    set xs [stripe $name $k]
    via via1 [expr {$xs - 0.13}] [expr {$mid - 0.13}] [expr {$xs + 0.13}] [expr {$mid + 0.13}]
    rect m2 [expr {$xs - 0.13}] $latch_ground [expr {$xs + 0.13}] $mid
    stack $xs $latch_ground 1 3 0.28
}

# series nodes and parallel drains across the spines on metal 3
foreach {from k1 to k2 y} {xs1p 1 xs2p 0 lo  xr2p 1 xr1p 0 lo  xs1n 1 xs2n 0 mid  xr2n 1 xr1n 0 mid} {
    set y [set $y]
    set x1 [stripe $from $k1]
    set x2 [stripe $to $k2]
    stack $x1 $y 1 3 0.28
    stack $x2 $y 1 3 0.28
    rect m3 $x1 [expr {$y - 0.165}] $x2 [expr {$y + 0.165}]
}

# qb and q from the PMOS drain down through the gap to the NMOS drain
foreach {pmos pk nmos nk target} [list xs2p 1 xs2n 0 $qb_spine xr2p 0 xr2n 1 {}] {
    set xp [stripe $pmos $pk]
    set xn [stripe $nmos $nk]
    via via1 [expr {$xp - 0.13}] [expr {$lo - 0.13}] [expr {$xp + 0.13}] [expr {$lo + 0.13}]
    rect m2 [expr {$xp - 0.13}] [expr {$gap - 0.13}] [expr {$xp + 0.13}] $lo
    set x2 [expr {$target eq "" ? max($xp, $xn) + 0.13 : $target}]
    rect m2 [expr {min($xp, $xn) - 0.13}] [expr {$gap - 0.13}] $x2 [expr {$gap + 0.13}]
    rect m2 [expr {$xn - 0.13}] $mid [expr {$xn + 0.13}] [expr {$gap + 0.13}]
}

# q back to its spine on metal 4, and out to driver b
set q_tap [expr {[get xr2p x] - 0.05}]
stack $q_tap $gap 2 4 0.32
stack $q_spine $gap 2 4 0.32
rect m4 $q_spine [expr {$gap - 0.25}] $q_tap [expr {$gap + 0.25}]

# gate inputs below the ground rail, qb above the supply rail
set pin_y [expr {$latch_ground - 1.5}]
foreach x [list $ph1_spine $ph2_spine] {
    rect m2 [expr {$x - 0.13}] [expr {$pin_y - 0.3}] [expr {$x + 0.13}] $mid
}
set qb_top [expr {$latch_supply + 1.5}]
rect m2 [expr {$qb_spine - 0.13}] $mid [expr {$qb_spine + 0.13}] $qb_top
stack $qb_spine $qb_top 2 4 0.32

# The latch rails are narrower than the drivers' to clear the metal 3 links.
foreach {net y} [list GND $latch_ground VBOOST $latch_supply] {
    set x [dict get $power_x $net]
    rect m3 $x [expr {$y - 0.4}] $latch_end [expr {$y + 0.4}]
    via via3 [expr {$x + 0.5}] [expr {$y - 0.3}] [expr {$x + 5.5}] [expr {$y + 0.3}]
}

# ---------------------------------------------------------------------------
# Drivers and supplies
# ---------------------------------------------------------------------------

set a_input [driver a $qb_spine 645.0 1 $cka_bus]
set b_input [driver b $qb_spine -37.0 -1 $ckb_bus]
stack $qb_spine $a_input 2 4 0.32
stack $qb_spine $b_input 2 4 0.32
rect m4 [expr {$qb_spine - 0.25}] $qb_top [expr {$qb_spine + 0.25}] $a_input
rect m4 [expr {$qb_spine - 0.25}] $b_input [expr {$qb_spine + 0.25}] $gap

foreach {net x} $power_x {
    rect m4 $x -55 [expr {$x + 6}] 663
}
set x [dict get $power_x VBOOST]
rect m3 $x 177 [expr {[dict get $rail_x VBOOST] + 4}] 179
via via3 [expr {$x + 0.5}] 177.2 [expr {$x + 5.5}] 178.8

# ---------------------------------------------------------------------------
# Substrate tap ring
# ---------------------------------------------------------------------------
# A tap ring round the whole pump collects what its well junctions inject,
# 3 um clear of everything else. Its left side runs under the GND rail, with
# a via stack up to that rail every 40 um.

select top cell
lassign [box values] x1 y1 x2 y2
select clear
set ring_left [expr {[dict get $power_x GND] + 0.5}]
set ring_right [expr {$x2 + 3.0}]
set ring_bottom [expr {$y1 - 3.0}]
set ring_top [expr {$y2 + 3.0}]
foreach {layer half} {psd 0.42 psc 0.17 locali 0.3 mcon 0.17 m1 1.0} {
    foreach {xa ya xb yb} [list \
        $ring_left $ring_bottom $ring_right $ring_bottom \
        $ring_left $ring_top $ring_right $ring_top \
        $ring_left $ring_bottom $ring_left $ring_top \
        $ring_right $ring_bottom $ring_right $ring_top] {
        rect $layer [expr {$xa + 1.0 - $half}] [expr {$ya - $half}] [expr {$xb + 1.0 + $half}] [expr {$yb + $half}]
    }
}
for {set y -40} {$y < 660} {incr y 40} {
    stack [expr {$ring_left + 1.0}] $y 1 4 0.3
}
rect m4 [dict get $power_x GND] $ring_bottom [expr {[dict get $power_x GND] + 6}] $ring_top

# ---------------------------------------------------------------------------
# Ports and output
# ---------------------------------------------------------------------------

foreach {port layer x1 y1 x2 y2} [list \
    VBOOST metal4 [dict get $power_x VBOOST] 300 [expr {[dict get $power_x VBOOST] + 6}] 301 \
    GND    metal4 [dict get $power_x GND] 300 [expr {[dict get $power_x GND] + 6}] 301 \
    VPUMP  metal3 [dict get $rail_x VPUMP] 320 [expr {[dict get $rail_x VPUMP] + 4}] 321 \
    PH1    metal2 [expr {$ph1_spine - 0.13}] [expr {$pin_y - 0.3}] [expr {$ph1_spine + 0.13}] $pin_y \
    PH2    metal2 [expr {$ph2_spine - 0.13}] [expr {$pin_y - 0.3}] [expr {$ph2_spine + 0.13}] $pin_y] {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $port c $layer
}

select top cell
file mkdir build/layout
gds write build/layout/pump.gds
quit -noprompt
