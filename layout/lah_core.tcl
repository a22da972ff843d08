set root [file normalize [file join [file dirname [info script]] ..]]
set gds_out [file join $root build gds lah_core.gds]
file mkdir [file dirname $gds_out]

# DRAWING HELPERS
# Coordinates are in um. A frame (origin and x sign) lets one routine draw both sides of the
# differential axis.

set frame {0 0 1}

proc internal {value} {
    return [expr {round($value * 200)}]
}

proc fx {x} {
    lassign $::frame ox oy sx
    return [expr {$ox + $sx * $x}]
}

proc fy {y} {
    return [expr {[lindex $::frame 1] + $y}]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [fx $x1]
    set xb [fx $x2]
    set ya [fy $y1]
    set yb [fy $y2]
    box values [internal [expr {min($xa, $xb)}]]i [internal [expr {min($ya, $yb)}]]i \
        [internal [expr {max($xa, $xb)}]]i [internal [expr {max($ya, $yb)}]]i
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc netlabel {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

# via stack between two metal levels over one rectangle, each cut area inset from the metal
proc via_stack {from to x1 y1 x2 y2} {
    set metals {m1 m2 m3 m4 m5}
    set cuts {via1 via2 via3 via4}
    set insets {0.07 0.07 0.1 0.3}
    for {set level $from} {$level <= $to} {incr level} {
        rect [lindex $metals [expr {$level - 1}]] $x1 $y1 $x2 $y2
    }
    for {set level $from} {$level < $to} {incr level} {
        set inset [lindex $insets [expr {$level - 1}]]
        rect [lindex $cuts [expr {$level - 1}]] [expr {$x1 + $inset}] [expr {$y1 + $inset}] \
            [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
}

proc device {cell kind settings} {
    load $cell -silent
    box values 0 0 0 0
    sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] $settings]
}

proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [internal [fx $x]]i [internal [fy $y]]i
}

proc cellbox {cell} {
    load $cell -silent
    select top cell
    set corners [box values]
    return [lmap value $corners {expr {$value / 200.0}}]
}

# DEVICE CELLS
# The generators interleave the gate contacts of l 0.15 fingers, even fingers at the
# bottom and odd ones at the top, which the mixer uses to split its LO phases.

device lah_quad sky130_fd_pr__nfet_01v8 {w 6 l 0.15 nf 64 full_metal 0}
device lah_stackfet sky130_fd_pr__nfet_01v8 {w 10 l 0.15 nf 24 full_metal 0}
device lah_cap14 sky130_fd_pr__cap_mim_m3_1 {w 14 l 14}
device lah_cap7 sky130_fd_pr__cap_mim_m3_1 {w 7 l 7}
device lah_feed sky130_fd_pr__res_high_po_0p35 {l 3.5}
set cap14 [cellbox lah_cap14]
set cap7 [cellbox lah_cap7]

# DAC ARRAY CELL
# The four current DACs of the RF core (lah_dac4 x 4) as one cell, lah_dacs.

namespace eval lah_dacs {
    variable dacs {ip im qp qm}

    # UNIT ASSIGNMENT
    # Active units, top row first. Each entry is the DAC and the bit of its gate line. The four
    # LSB units sit on the four slots round the array centre, I+ and I- on one diagonal, Q+ and
    # Q- on the other. Every other slot is paired with its mirror through the centre and both
    # hold the same DAC and bit, so bits 1 to 3 of every DAC have their centroid exactly at the
    # centre and each DAC is off by a thirtieth of a unit pitch in x and y. The pairs were
    # handed out nearest the centre first, bit 1 of the four DACs, then bit 2, then bit 3.
    # A ring of dummy units surrounds these six rows of ten.
    variable map {
        {qm3 qp3 qm3 qp3 qm3 im3 ip3 im3 ip3 im3}
        {qp3 qm3 qp3 qm2 qp2 ip2 im2 ip3 im3 ip3}
        {qm2 qp2 qm1 qp1 qm0 im0 ip1 im1 ip2 im2}
        {im2 ip2 im1 ip1 ip0 qp0 qp1 qm1 qp2 qm2}
        {ip3 im3 ip3 im2 ip2 qp2 qm2 qp3 qm3 qp3}
        {im3 ip3 im3 ip3 im3 qm3 qp3 qm3 qp3 qm3}
    }

    # ARRAY (um)
    variable pitch 8.0          ;# unit column pitch
    variable row_h 23.07        ;# unit poly extent
    variable tap_h 2.4          ;# substrate tap band between row pairs
    variable chan_h 13.6        ;# gate line channel, 16 tracks
    variable base 12.0          ;# array and switch column bottom, above the supply bars

    # unit track bands in unit coordinates: vss, then the outputs of ip, im, qp, qm
    variable vss_band {-11.0 -4.6}
    variable out_band {{-4.0 -1.0} {-0.4 2.6} {3.2 6.2} {6.8 9.8}}

    # SWITCH AND DRIVER SIZES
    # per bit: driver n, driver p, pass n (lvt), pass p (lvt, l 0.35), pull-down. The pass
    # devices of bits 2 and 3 are two fingers each, of 9 and 18, because four fingers of 9 for
    # bit 3 would widen its slice and the cell by 4.3 um.
    variable driver_n {1 1 2 4}
    variable driver_p {2 2 4 8}
    variable pass_w {4.5 9 9 18}
    variable pass_nf {1 1 2 2}
    variable pull_w {1 2 4 8}

    # gate resistors (res_high_po), one width per bit and one length
    variable gate_res_w {0.69 1.41 2.85 5.73}
    variable gate_res_l 0.6
}

# PRIMITIVES

proc lah_dacs::um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc lah_dacs::rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

# a via1 array inside the crossing of a vertical met1 and a horizontal met2
proc lah_dacs::via {x0 x1 y0 y1 {inset 0.07}} {
    set xa [expr {min($x0, $x1) + $inset}]
    set xb [expr {max($x0, $x1) - $inset}]
    set ya [expr {min($y0, $y1) + $inset}]
    set yb [expr {max($y0, $y1) - $inset}]
    if {$xb - $xa < 0.26} {
        set xc [expr {($xa + $xb) / 2}]
        set xa [expr {$xc - 0.13}]
        set xb [expr {$xc + 0.13}]
    }
    if {$yb - $ya < 0.26} {
        set yc [expr {($ya + $yb) / 2}]
        set ya [expr {$yc - 0.13}]
        set yb [expr {$yc + 0.13}]
    }
    rect metal1 $xa [expr {$ya - 0.03}] $xb [expr {$yb + 0.03}]
    rect metal2 [expr {$xa - 0.03}] $ya [expr {$xb + 0.03}] $yb
    rect via1 $xa $ya $xb $yb
}

# via2, m3, via3 and via4 over an m2 band, up to the m4 and m5 sheets
proc lah_dacs::strap_stack {x0 y0 x1 y1} {
    rect metal3 $x0 $y0 $x1 $y1
    rect via2 [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
    rect via3 [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
    rect via4 [expr {$x0 + 0.35}] [expr {$y0 + 0.35}] [expr {$x1 - 0.35}] [expr {$y1 - 0.35}]
}

proc lah_dacs::pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

# a vertical substrate or well tap, met1 from its top
proc lah_dacs::tap {kind xc y0 y1} {
    if {$kind eq "p"} {
        set diff psubdiff
        set cont psubdiffcont
    } else {
        set diff nsubdiff
        set cont nsubdiffcont
    }
    rect $diff [expr {$xc - 0.205}] $y0 [expr {$xc + 0.205}] $y1
    rect $cont [expr {$xc - 0.085}] [expr {$y0 + 0.12}] [expr {$xc + 0.085}] [expr {$y1 - 0.12}]
    rect locali [expr {$xc - 0.085}] [expr {$y0 + 0.04}] [expr {$xc + 0.085}] [expr {$y1 - 0.04}]
    rect viali [expr {$xc - 0.085}] [expr {$y0 + 0.12}] [expr {$xc + 0.085}] [expr {$y1 - 0.12}]
    rect metal1 [expr {$xc - 0.115}] [expr {$y0 + 0.06}] [expr {$xc + 0.115}] [expr {$y1 - 0.06}]
}

# a horizontal substrate tap across the array, met1 from x0 to x1
proc lah_dacs::tap_row {xd0 xd1 x0 x1 yc} {
    rect psubdiff $xd0 [expr {$yc - 0.205}] $xd1 [expr {$yc + 0.205}]
    rect psubdiffcont [expr {$xd0 + 0.12}] [expr {$yc - 0.085}] [expr {$xd1 - 0.12}] [expr {$yc + 0.085}]
    rect locali [expr {$xd0 + 0.04}] [expr {$yc - 0.085}] [expr {$xd1 - 0.04}] [expr {$yc + 0.085}]
    rect viali [expr {$xd0 + 0.12}] [expr {$yc - 0.085}] [expr {$xd1 - 0.12}] [expr {$yc + 0.085}]
    rect metal1 $x0 [expr {$yc - 0.3}] $x1 [expr {$yc + 0.3}]
}

# a horizontal substrate tap on li alone, which the gate stubs cross, tied to the vss buses
# left and right
proc lah_dacs::tap_li {xd0 xd1 left right yc} {
    rect psubdiff $xd0 [expr {$yc - 0.205}] $xd1 [expr {$yc + 0.205}]
    rect psubdiffcont [expr {$xd0 + 0.12}] [expr {$yc - 0.085}] [expr {$xd1 - 0.12}] [expr {$yc + 0.085}]
    rect locali [lindex $left 0] [expr {$yc - 0.17}] [lindex $right 1] [expr {$yc + 0.17}]
    foreach pair [list $left $right] {
        lassign $pair a b
        rect viali [expr {$a + 0.2}] [expr {$yc - 0.085}] [expr {$b - 0.2}] [expr {$yc + 0.085}]
    }
}

# DEVICE CELLS

# Draws one device in a cell of its own and records its diffusion and poly contact.
# Periphery devices have one finger and a bottom gate contact; the unit keeps its six
# fingers with the contacts on top, joined by a met1 bar.
proc lah_dacs::device {type w l {nf 1}} {
    variable geometry
    set short [string map {sky130_fd_pr__ "" nfet_01v8 n pfet_01v8 p _lvt l} $type]
    set name [string map {. p} lah_dacs_${short}_w${w}_l${l}_f${nf}]
    if {[info exists geometry($name)]} {return $name}

    set parent [cellname list self]
    load $name
    set params [sky130::${type}_defaults]
    dict set params w $w
    dict set params l $l
    dict set params nf $nf
    dict set params guard 0
    if {$nf > 1} {
        dict set params topc 1
        dict set params botc 0
    } else {
        dict set params topc 0
        dict set params botc 1
    }
    sky130::${type}_draw $params

    select top cell
    set all [box values]
    set scale 200.0
    select clear
    select area [expr {[string index $short 0] eq "n" ? "ndiff" : "pdiff"}]
    lassign [select bbox] dx0 dy0 dx1 dy1
    select clear
    box values {*}$all
    select area polycont
    lassign [select bbox] px0 py0 px1 py1
    select clear
    set geometry($name) [list [expr {$dx1 / $scale}] [expr {$dy0 / $scale}] [expr {$dy1 / $scale}] \
        [expr {$px0 / $scale}] [expr {$py0 / $scale}] [expr {$px1 / $scale}] [expr {$py1 / $scale}]]

    if {$nf > 1} {
        set half [expr {$dx1 / $scale - 0.145}]
        rect metal1 [expr {-$half}] [expr {$py0 / $scale - 0.03}] $half [expr {$py1 / $scale + 0.03}]
    }
    load $parent
    return $name
}

# Draws a gate resistor in a cell of its own and records half its length and the centre of
# each head, both from the middle of the body.
proc lah_dacs::resistor {w l} {
    variable geometry
    set size [string map {. p} [format %.2f $w]]
    set name [string map {. p} lah_dacs_res_w${size}_l${l}]
    if {[info exists geometry($name)]} {return $name}

    set parent [cellname list self]
    load $name
    set type sky130_fd_pr__res_high_po_$size
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] [list l $l guard 0]]

    select top cell
    lassign [box values] x0 y0 x1 y1
    box values $x0 0 $x1 $y1
    select clear
    select area xpolycontact
    lassign [select bbox] hx0 hy0 hx1 hy1
    select clear
    set geometry($name) [list [expr {$y1 / 200.0}] [expr {($hy0 + $hy1) / 400.0}]]
    load $parent
    return $name
}

# ARRAY GEOMETRY

# row centres, orientations and the channel bands, bottom up
proc lah_dacs::plan_rows {} {
    variable row_h
    variable tap_h
    variable chan_h
    variable base
    variable rows {}
    variable channels {}
    variable taps {}
    set y $base
    for {set pair 0} {$pair < 4} {incr pair} {
        lappend taps [expr {$y + $tap_h / 2}]
        set y [expr {$y + $tap_h}]
        lappend rows [list [expr {$y + $row_h / 2}] 1]
        set y [expr {$y + $row_h}]
        lappend channels [list $y [expr {$y + $chan_h}]]
        set y [expr {$y + $chan_h}]
        lappend rows [list [expr {$y + $row_h / 2}] -1]
        set y [expr {$y + $row_h}]
    }
    lappend taps [expr {$y + $tap_h / 2}]
    return [expr {$y + $tap_h}]
}

# global y band of a unit-local band in a row
proc lah_dacs::band {row band} {
    lassign $row yc flip
    lassign $band lo hi
    if {$flip > 0} {
        return [list [expr {$yc + $lo}] [expr {$yc + $hi}]]
    }
    return [list [expr {$yc - $hi}] [expr {$yc - $lo}]]
}

# centre of gate track t in channel c
proc lah_dacs::gate_track {c t} {
    variable channels
    return [expr {[lindex $channels $c 0] + 0.6 + 0.8 * $t}]
}

# UNIT ARRAY

# Places every unit and dummy, wires its strips to the row tracks and its gate to the channel.
# Records the unit x positions of each row and DAC in reach, and the channel and stub x of
# each gate line's units in lines.
proc lah_dacs::draw_array {unit xa0} {
    variable geometry
    variable dacs
    variable map
    variable rows
    variable pitch
    variable vss_band
    variable out_band
    variable reach
    variable lines
    array unset reach
    array unset lines
    lassign $geometry($unit) half dy0 dy1 px0 py0
    set first [expr {0.145 - $half}]
    set bar_y [expr {$py0 - 0.03}]

    for {set r 0} {$r < 8} {incr r} {
        set row [lindex $rows $r]
        lassign $row yc flip
        for {set c 0} {$c < 12} {incr c} {
            set xc [expr {$xa0 + $pitch / 2 + $c * $pitch}]
            set slot dummy
            if {$r > 0 && $r < 7 && $c > 0 && $c < 11} {
                set slot [lindex $map [expr {6 - $r}] [expr {$c - 1}]]
            }
            box values 0 0 0 0
            if {$flip > 0} {
                getcell $unit child 0 0 parent [um $xc] [um $yc]
            } else {
                getcell $unit v child 0 0 parent [um $xc] [um $yc]
            }

            # source strips to vss, drain strips to the DAC's track
            lassign [band $row $vss_band] vs0 vs1
            if {$slot eq "dummy"} {
                lassign [list $vs0 $vs1] ds0 ds1
            } else {
                set dac [lsearch $dacs [string range $slot 0 1]]
                set bit [string index $slot 2]
                lassign [band $row [lindex $out_band $dac]] ds0 ds1
                lappend reach($r,$dac) $xc
            }
            for {set i 0} {$i < 7} {incr i} {
                set sx [expr {$xc + $first + 1.04 * $i}]
                if {$i % 2 == 0} {
                    via [expr {$sx - 0.13}] [expr {$sx + 0.13}] $vs0 $vs1 0.15

                    # An active unit's source strips are widened to 0.6 um over the whole
                    # finger, because the far end sits 16 um from the band and each strip
                    # carries up to a third of the unit.
                    if {$slot ne "dummy"} {
                        rect metal1 [expr {$sx - 0.3}] [expr {$yc + $flip * $dy0 + 0.1 * $flip}] \
                            [expr {$sx + 0.3}] [expr {$yc + $flip * $dy1 - 0.1 * $flip}]
                    }
                } else {
                    via [expr {$sx - 0.13}] [expr {$sx + 0.13}] $ds0 $ds1 0.15
                }
            }

            # dummies tie the gate bar to the inner source strips
            set bar [expr {$yc + $flip * $bar_y}]
            set strip_end [expr {$yc + $flip * $dy1}]
            if {$slot eq "dummy"} {
                foreach sx [list [expr {$xc - 1.04}] [expr {$xc + 1.04}]] {
                    rect metal1 [expr {$sx - 0.115}] [expr {$strip_end - $flip * 0.05}] \
                        [expr {$sx + 0.115}] [expr {$bar + $flip * 0.05}]
                }
                continue
            }

            # gate stub into the channel shared with the neighbouring row
            set channel [expr {$r / 2}]
            set track [expr {4 * $dac + $bit}]
            set ty [gate_track $channel $track]
            set sx [expr {$xc - $flip * 1.56}]
            set end [expr {$ty + $flip * 0.2}]
            rect metal1 [expr {$sx - 0.15}] $bar [expr {$sx + 0.15}] $end
            via [expr {$sx - 0.13}] [expr {$sx + 0.13}] [expr {$ty - 0.2}] [expr {$ty + 0.2}]
            lappend lines($dac,$bit) [list $channel $sx]
        }
    }
}

# SWITCH COLUMN

# Items of one slice, from the array side outwards: {kind type w l fingers nets}. A device's
# nets are its first strip, gate and second strip; with two fingers the first net takes both
# outer strips. A resistor stands over the tracks and out of the row, and its nets are its
# near head and its far head.
proc lah_dacs::slice_items {bit} {
    variable driver_n
    variable driver_p
    variable pass_w
    variable pass_nf
    variable pull_w
    variable gate_res_w
    variable gate_res_l
    set n sky130_fd_pr__nfet_01v8
    set p sky130_fd_pr__pfet_01v8
    if {$bit eq "ka"} {
        return [list {tap p} [list fet $n 13.5 0.75 2 {vss vb out}]]
    }
    set count [lindex $pass_nf $bit]
    return [list \
        {tap p} \
        [list res res_high_po [lindex $gate_res_w $bit] $gate_res_l 1 {sk gk}] \
        [list fet $n [lindex $pull_w $bit] 0.15 1 {sk bkn vss}] \
        [list fet ${n}_lvt [lindex $pass_w $bit] 0.15 $count {sk bk vb}] \
        [list fet $n [lindex $driver_n $bit] 0.15 1 {vss bk bkn}] \
        well \
        [list fet $p [lindex $driver_p $bit] 0.15 1 {vdd_lo bk bkn}] \
        [list fet ${p}_lvt [lindex $pass_w $bit] 0.35 $count {sk bkn vb}] \
        {tap n}]
}

# sk is the switch node, which the gate resistor joins to gk
proc lah_dacs::slice_tracks {bit} {
    if {$bit eq "ka"} {return {out vb vss}}
    return {bkn bk vb vss vdd_lo sk gk}
}

# height of the tallest finger plus its gate contact
proc lah_dacs::slice_top {bit} {
    set top 0
    foreach item [slice_items $bit] {
        if {[lindex $item 0] eq "fet"} {
            set top [expr {max($top, [lindex $item 2])}]
        }
    }
    return [expr {$top + 1.3}]
}

# Draws one slice with its bottom at y, at x = x0 + side * u with u growing away from the
# array. targets maps each net that leaves the slice to the far edge of its bus and the bus.
proc lah_dacs::draw_slice {bit x0 side y targets} {
    variable geometry
    set top [expr {$y + [slice_top $bit]}]
    set tracks [slice_tracks $bit]
    set u 0.6
    set well {}
    set ends {}
    set resistor {}

    # Taps run down the whole depth of the tallest finger, because the 18 um pass fingers
    # of bit 3 would otherwise leave their far end over 15 um from the n tap (LU.3).
    set tap_low [expr {$top - max(2.0, [slice_top $bit] - 1.3)}]
    foreach item [slice_items $bit] {
        lassign $item kind type w l count nets
        if {$kind eq "well"} {
            set well [expr {$u - 0.4}]
            set u [expr {$u + 0.4}]
            continue
        }
        if {$kind eq "tap"} {
            set net [expr {$type eq "p" ? "vss" : "vdd_lo"}]
            set xc [expr {$x0 + $side * ($u + 0.205)}]
            tap $type $xc $tap_low $top
            lappend ends [list $xc $net]
            set u [expr {$u + 0.41 + 0.8}]
            continue
        }
        if {$kind eq "res"} {
            set resistor $item
            continue
        }
        set cell [device $type $w $l]
        lassign $geometry($cell) half dy0 dy1 px0 py0 px1 py1
        set strip [expr {$l / 2 + 0.145}]
        set step [expr {2 * $strip}]
        set yo [expr {$top - $dy1}]
        set first [expr {$u + $half}]
        set last [expr {$first + ($count - 1) * $step}]

        # fingers overlap on their shared strips, as the schematic's ad and as assume
        for {set f 0} {$f < $count} {incr f} {
            box values 0 0 0 0
            getcell $cell child 0 0 parent [um [expr {$x0 + $side * ($first + $f * $step)}]] [um $yo]
        }
        for {set f 0} {$f <= $count} {incr f} {
            set net [lindex $nets [expr {$f % 2 ? 2 : 0}]]
            lappend ends [list [expr {$x0 + $side * ($first - $strip + $f * $step)}] $net]
        }

        # gate: poly and li join the contact heads, met1 runs to a lane beside the device
        rect poly [expr {$x0 + $side * ($first + $px0 - 0.08)}] [expr {$yo + $py0 - 0.08}] \
            [expr {$x0 + $side * ($last + $px1 + 0.08)}] [expr {$yo + $py1 + 0.08}]
        rect locali [expr {$x0 + $side * ($first + $px0 - 0.08)}] [expr {$yo + $py0}] \
            [expr {$x0 + $side * ($last + $px1 + 0.08)}] [expr {$yo + $py1}]
        set lane [expr {$x0 + $side * ($last + $half + 0.45)}]
        rect metal1 [expr {$x0 + $side * ($first + $px0 - 0.06)}] [expr {$yo + $py0 - 0.03}] \
            [expr {$lane + $side * 0.15}] [expr {$yo + $py1 + 0.03}]
        lappend ends [list $lane [lindex $nets 1] [expr {$yo + $py0 - 0.03}] 0.15]
        set u [expr {$last + $half + 1.0}]
    }
    set width [expr {$u + 0.4}]
    if {$well ne ""} {
        rect nwell [expr {$x0 + $side * $well}] [expr {$y + 0.2}] [expr {$x0 + $side * ($width - 0.4)}] [expr {$top + 0.4}]
    }

    # tracks: each strip, tap and gate lane rises on met1 to its net's track
    set tracks_y {}
    foreach net $tracks {
        lappend tracks_y [expr {$top + 0.8 + 0.8 * [llength $tracks_y]}]
    }
    foreach end $ends {
        lassign $end xc net from half
        if {$from eq ""} {set from [expr {$top - 0.1}]}
        if {$half eq ""} {set half 0.115}
        set ty [lindex $tracks_y [lsearch $tracks $net]]
        rect metal1 [expr {$xc - $half}] $from [expr {$xc + $half}] [expr {$ty + 0.2}]
        via [expr {$xc - 0.13}] [expr {$xc + 0.13}] [expr {$ty - 0.2}] [expr {$ty + 0.2}]
    }
    foreach net $tracks ty $tracks_y {
        set xa [expr {$x0 + $side * 0.3}]
        set xb [expr {$x0 + $side * $width}]
        if {[dict exists $targets $net]} {
            lassign [dict get $targets $net] xt x1 x2
            if {$side * ($xt - $xa) < 0} {set xa $xt} else {set xb $xt}
            via $x1 $x2 [expr {$ty - 0.2}] [expr {$ty + 0.2}]
        }
        rect metal2 $xa [expr {$ty - 0.2}] $xb [expr {$ty + 0.2}]

        # The keep-alive's 0.1 mA runs up to 30 um along its vss track, so every vss track
        # is doubled on m3 through a via2 strip as long as the track.
        if {$net eq "vss"} {
            rect metal3 $xa [expr {$ty - 0.3}] $xb [expr {$ty + 0.3}]
            rect via2 [expr {min($xa, $xb) + 0.2}] [expr {$ty - 0.1}] [expr {max($xa, $xb) - 0.2}] [expr {$ty + 0.1}]
        }
    }

    # GATE RESISTOR
    # The resistor lies along the slice over its top track, which is its far head's net, so
    # both heads drop on met1 to their tracks and the slice grows in height alone. No riser
    # from below reaches past the second track, the near head's. That head sits over the
    # first riser of its net, because a drop beside it would come within 0.14 um of it.
    if {$resistor ne ""} {
        lassign $resistor kind type w l count nets
        set cell [resistor $w $l]
        lassign $geometry($cell) half head
        set ty_top [lindex $tracks_y end]
        set riser [lsearch -index 1 -exact -inline $ends [lindex $nets 0]]
        set xc [expr {[lindex $riser 0] + $side * $head}]
        set yc [expr {$ty_top - 0.2 + $w / 2}]
        box values 0 0 0 0
        getcell $cell 90 child 0 0 parent [um $xc] [um $yc]
        foreach net $nets sign {-1 1} {
            set hx [expr {$xc + $side * $sign * $head}]
            set ty [lindex $tracks_y [lsearch $tracks $net]]
            rect metal1 [expr {$hx - 0.115}] [expr {$ty - 0.2}] [expr {$hx + 0.115}] $yc
            via [expr {$hx - 0.13}] [expr {$hx + 0.13}] [expr {$ty - 0.2}] [expr {$ty + 0.2}]
        }
    }
    return $width
}

# The gate resistor sets the height where it stands taller than the tracks. With the gap to
# the next slice its implant then keeps about 2 um from that slice's diffusion and poly.
proc lah_dacs::slice_height {bit} {
    set ty_top [expr {[slice_top $bit] + 0.8 * [llength [slice_tracks $bit]]}]
    set height [expr {$ty_top + 1.0}]
    foreach item [slice_items $bit] {
        if {[lindex $item 0] eq "res"} {
            set height [expr {max($height, $ty_top - 0.2 + [lindex $item 2] + 0.4)}]
        }
    }
    return $height
}

proc lah_dacs::slice_width {bit} {
    variable geometry
    set u 0.6
    foreach item [slice_items $bit] {
        lassign $item kind type w l count
        if {$kind eq "well"} {set u [expr {$u + 0.4}]; continue}
        if {$kind eq "tap"} {set u [expr {$u + 1.21}]; continue}
        if {$kind eq "res"} continue
        set half [lindex $geometry([device $type $w $l]) 0]
        set u [expr {$u + 2 * $half + ($count - 1) * ($l + 0.29) + 1.0}]
    }
    return [expr {$u + 0.4}]
}

# TOP

# column pair of the left half mirrored into the right half
proc lah_dacs::mirror {pair} {
    variable width
    lassign $pair a b
    return [list [expr {$width - $b}] [expr {$width - $a}]]
}

proc lah_dacs_draw {} {
    lah_dacs::draw
}

proc lah_dacs::draw {} {
    variable dacs
    variable rows
    variable channels
    variable taps
    variable pitch
    variable base
    variable out_band
    variable vss_band
    variable reach
    variable lines
    variable width

    set previous [cellname list self]
    set unit [device sky130_fd_pr__nfet_01v8 22.5 0.75 6]
    set slice_w 0
    foreach bit {0 1 2 3 ka} {
        set slice_w [expr {max($slice_w, [slice_width $bit])}]
    }
    load lah_dacs

    # COLUMNS (left half; the right half mirrors it)
    set x_vss_out {0 3.0}
    for {set i 0} {$i < 8} {incr i} {
        set x_bit($i) [list [expr {3.8 + 0.8 * $i}] [expr {4.2 + 0.8 * $i}]]
    }
    set x_vdd {10.6 12.1}
    set x_vb {12.9 13.9}
    set xs [expr {15.1 + $slice_w}]
    for {set j 0} {$j < 8} {incr j} {
        set x_riser($j) [list [expr {$xs + 1.0 + (7 - $j) * 1.0}] [expr {$xs + 1.4 + (7 - $j) * 1.0}]]
    }
    set x_out(0) [list [expr {$xs + 9.6}] [expr {$xs + 15.6}]]
    set x_out(1) [list [expr {$xs + 16.8}] [expr {$xs + 22.8}]]
    set x_vss_in [list [expr {$xs + 24.0}] [expr {$xs + 32.0}]]
    set xa0 [expr {$xs + 33.0}]
    set xa1 [expr {$xa0 + 12 * $pitch}]
    set width [expr {$xa1 + $xa0}]
    set array_top [plan_rows]
    set height [expr {$array_top + 2.0}]

    # UNITS
    draw_array $unit $xa0

    # SUBSTRATE TAPS AND VSS
    foreach yc $taps {
        tap_row [expr {$xa0 + 0.5}] [expr {$xa1 - 0.5}] [lindex $x_vss_in 0] [lindex [mirror $x_vss_in] 1] $yc
    }
    set vss_in [list $x_vss_in [mirror $x_vss_in]]

    # Two more taps run along the gate ends of each channel's rows, on li under the
    # stubs, because a row pair tapped only at its outer edges leaves the middle of a unit
    # over 15 um from a tap (LU.2).
    foreach channel $channels {
        lassign $channel y0 y1
        foreach yc [list [expr {$y0 + 0.45}] [expr {$y1 - 0.45}]] {
            tap_li [expr {$xa0 + 0.5}] [expr {$xa1 - 0.5}] {*}$vss_in $yc
        }
    }
    foreach pair $vss_in {
        lassign $pair a b
        rect metal1 $a 1.0 $b $array_top
    }
    foreach row $rows {
        lassign [band $row $vss_band] y0 y1
        rect metal2 [lindex $x_vss_in 0] $y0 [lindex [mirror $x_vss_in] 1] $y1
        foreach pair $vss_in {
            via {*}$pair $y0 $y1 0.2
        }
    }

    # supply bars along the bottom
    rect metal2 0 1.0 $width 9.0
    foreach pair [list $x_vss_out [mirror $x_vss_out] {*}$vss_in] {
        via {*}$pair 1.0 9.0 0.2
    }
    rect metal2 [lindex $x_vdd 0] 9.8 [lindex [mirror $x_vdd] 1] 10.6
    foreach pair [list $x_vdd [mirror $x_vdd]] {
        via {*}$pair 9.8 10.6 0.2
    }

    # RETURN STRAPS
    # The units return 15 mA at full code, and each mV of source rise costs a unit 1.4 % of its
    # current, so every row band and the bottom bar rise through via2, m3, via3 and via4 into
    # one m4 and one m5 sheet over the whole cell, which carry the return down to the vss pin.
    variable strap_x [list [lindex $x_vss_in 0] [lindex [mirror $x_vss_in] 1]]
    lassign $strap_x sx0 sx1
    foreach row $rows {
        lassign [band $row $vss_band] y0 y1
        strap_stack $sx0 $y0 $sx1 $y1
    }
    strap_stack 0 1.0 $width 9.0
    set sheet_top [expr {$height - 4.5}]
    rect metal4 0 1.0 $width $sheet_top
    rect metal5 0 1.0 $width $sheet_top

    # The switch columns' vss buses carry the keep-alives' current, so each gets an m3 strap
    # tied to the sheets along its whole length.
    foreach pair [list $x_vss_out [mirror $x_vss_out]] {
        lassign $pair a b
        rect metal3 $a 1.0 $b [expr {$height - 1.0}]
        rect via3 [expr {$a + 0.1}] 1.1 [expr {$b - 0.1}] [expr {$sheet_top - 0.1}]
        rect via4 [expr {$a + 0.35}] 1.35 [expr {$b - 0.35}] [expr {$sheet_top - 0.35}]
    }

    # OUTPUT TRACKS AND BUSES
    # ip and im leave on the left, qp and qm on the right, outer bus first
    set out_low $array_top
    for {set dac 0} {$dac < 4} {incr dac} {
        set side [expr {$dac < 2 ? -1 : 1}]
        set pair $x_out([expr {$dac % 2}])
        if {$side > 0} {set pair [mirror $pair]}
        set out_pair($dac) $pair
        for {set r 0} {$r < 8} {incr r} {
            if {![info exists reach($r,$dac)]} continue
            lassign [band [lindex $rows $r] [lindex $out_band $dac]] y0 y1
            set out_low [expr {min($out_low, $y0)}]
            if {$side < 0} {
                set xb [expr {[tcl::mathfunc::max {*}$reach($r,$dac)] + 3.0}]
                rect metal2 [lindex $pair 0] $y0 $xb $y1
            } else {
                set xb [expr {[tcl::mathfunc::min {*}$reach($r,$dac)] - 3.0}]
                rect metal2 $xb $y0 [lindex $pair 1] $y1
            }
            via {*}$pair $y0 $y1 0.2
        }
    }

    # GATE CHANNELS
    for {set dac 0} {$dac < 4} {incr dac} {
        set side [expr {$dac < 2 ? -1 : 1}]
        for {set bit 0} {$bit < 4} {incr bit} {
            set pair $x_riser([expr {($dac % 2) * 4 + $bit}])
            if {$side > 0} {set pair [mirror $pair]}
            set riser_pair($dac,$bit) $pair
            set riser_top($dac,$bit) 0
            set riser_bottom($dac,$bit) 1e9
            foreach channel {0 1 2 3} {
                set xs_list {}
                foreach hit $lines($dac,$bit) {
                    if {[lindex $hit 0] == $channel} {lappend xs_list [lindex $hit 1]}
                }
                if {$xs_list eq {}} continue
                set ty [gate_track $channel [expr {4 * $dac + $bit}]]
                if {$side < 0} {
                    rect metal2 [lindex $pair 0] [expr {$ty - 0.2}] [expr {[tcl::mathfunc::max {*}$xs_list] + 0.15}] [expr {$ty + 0.2}]
                } else {
                    rect metal2 [expr {[tcl::mathfunc::min {*}$xs_list] - 0.15}] [expr {$ty - 0.2}] [lindex $pair 1] [expr {$ty + 0.2}]
                }
                via {*}$pair [expr {$ty - 0.2}] [expr {$ty + 0.2}]
                set riser_top($dac,$bit) [expr {max($riser_top($dac,$bit), $ty + 0.2)}]
                set riser_bottom($dac,$bit) [expr {min($riser_bottom($dac,$bit), $ty - 0.2)}]
            }
        }
    }

    # SWITCH COLUMNS
    # A slice's inward track (gk to its riser, out to its bus) must clear the gate channels,
    # and an out track the row output tracks as well, since both cross the same buses.
    set busy_gate {}
    foreach channel $channels {
        lassign $channel y0 y1
        lappend busy_gate [list [expr {$y0 - 0.6}] [expr {$y1 + 0.6}]]
    }
    set busy_out $busy_gate
    foreach row $rows {
        lassign [band $row {-4.0 9.8}] y0 y1
        lappend busy_out [list [expr {$y0 - 0.6}] [expr {$y1 + 0.6}]]
    }
    foreach side {-1 1} {
        set y $base
        set bit_index 0
        foreach dac [expr {$side < 0 ? {0 1} : {2 3}}] {
            foreach bit {ka 0 1 2 3} {
                set tracks [slice_tracks $bit]
                set inward [expr {$bit eq "ka" ? "out" : "gk"}]
                set busy [expr {$bit eq "ka" ? $busy_out : $busy_gate}]
                set offset [expr {[slice_top $bit] + 0.8 + 0.8 * [lsearch $tracks $inward]}]
                while 1 {
                    set clash 0
                    foreach band $busy {
                        set ty [expr {$y + $offset}]
                        if {$ty + 0.2 > [lindex $band 0] && $ty - 0.2 < [lindex $band 1]} {set clash 1}
                    }
                    if {!$clash} break
                    set y [expr {$y + 0.2}]
                }

                # where each leaving net's track ends, and the via there
                set targets {}
                if {$bit eq "ka"} {
                    set pair $out_pair($dac)
                    dict set targets out [list [lindex $pair [expr {$side < 0}]] {*}$pair]
                    set out_low [expr {min($out_low, $y + $offset - 0.2)}]
                } else {
                    set pair $riser_pair($dac,$bit)
                    dict set targets gk [list [lindex $pair [expr {$side < 0}]] {*}$pair]
                    set riser_low($dac,$bit) [expr {$y + $offset - 0.2}]
                    set bit_pair $x_bit($bit_index)
                    if {$side > 0} {set bit_pair [mirror $bit_pair]}
                    dict set targets bk [list [lindex $bit_pair [expr {$side > 0}]] {*}$bit_pair]
                    set bit_bus($dac,$bit) $bit_pair
                    incr bit_index
                    set offset_bk [expr {[slice_top $bit] + 0.8 + 0.8 * [lsearch $tracks bk]}]
                    set bus_top(bit,$dac,$bit) [expr {$y + $offset_bk + 0.2}]
                }
                foreach {net pair} [list vb $x_vb vss $x_vss_out vdd_lo $x_vdd] {
                    if {[lsearch $tracks $net] < 0} continue
                    if {$side > 0} {set pair [mirror $pair]}
                    dict set targets $net [list [lindex $pair [expr {$side > 0}]] {*}$pair]
                    set ty [expr {$y + [slice_top $bit] + 0.8 + 0.8 * [lsearch $tracks $net] + 0.2}]
                    if {![info exists bus_top($net,$side)] || $bus_top($net,$side) < $ty} {
                        set bus_top($net,$side) $ty
                    }
                }
                set x0 [expr {$side < 0 ? $xs : $width - $xs}]
                draw_slice $bit $x0 $side $y $targets
                set y [expr {$y + [slice_height $bit] + 1.6}]
            }
        }
    }

    # VERTICAL BUSES
    for {set dac 0} {$dac < 4} {incr dac} {
        rect metal1 [lindex $out_pair($dac) 0] $out_low [lindex $out_pair($dac) 1] $height
        for {set bit 0} {$bit < 4} {incr bit} {
            lassign $riser_pair($dac,$bit) a b
            rect metal1 $a [expr {min($riser_low($dac,$bit), $riser_bottom($dac,$bit))}] \
                $b [expr {max($riser_top($dac,$bit), $riser_low($dac,$bit) + 0.4)}]
            lassign $bit_bus($dac,$bit) a b
            rect metal1 $a 0 $b $bus_top(bit,$dac,$bit)
        }
    }
    foreach side {-1 1} {
        foreach {net pair} [list vb $x_vb vdd_lo $x_vdd] {
            if {$side > 0} {set pair [mirror $pair]}
            lassign $pair a b
            rect metal1 $a 0 $b $bus_top($net,$side)
        }
    }

    # PINS
    set names {ip sip im sim qp sqp qm sqm}
    for {set dac 0} {$dac < 4} {incr dac} {
        set name [dict get $names [lindex $dacs $dac]]
        lassign $out_pair($dac) a b
        pin $name metal1 $a [expr {$height - 1.0}] $b $height
        for {set bit 0} {$bit < 4} {incr bit} {
            lassign $bit_bus($dac,$bit) a b
            pin d[lindex $dacs $dac]$bit metal1 $a 0 $b 1.0
        }
    }
    foreach {name pair} [list vbi $x_vb vbq [mirror $x_vb] vdd_lo $x_vdd vdd_lo [mirror $x_vdd]] {
        lassign $pair a b
        pin $name metal1 $a 0 $b 1.0
    }
    # The vss buses carry no label, because Magic ties the core's vss port to a label and the
    # one label belongs at the pin.
    foreach pair [list $x_vss_out [mirror $x_vss_out]] {
        lassign $pair a b
        rect metal1 $a 0 $b $height
    }

    select clear
    load $previous
}

# DAC ARRAY
# drawn by lah_dacs_draw; its outputs sit on the top edge, its inputs and supplies on the
# bottom edge

load lah_core -silent
lah_dacs_draw
lassign [cellbox lah_dacs] dac_x1 dac_y1 dac_width dac_height
set dac_pins {}
load lah_dacs -silent
set last [port last]
for {set index [port first]} {$index > 0} {set index [port $index next]} {
    set name [port $index name]
    findlabel $name
    set corners [lmap value [box values] {expr {$value / 200.0}}]
    select clear
    select area label
    dict set dac_pins $name [list [lindex [setlabel layer] 0] {*}$corners]
    if {$index == $last} {
        break
    }
}
load lah_core -silent
box values 0 0 0 0
getcell lah_dacs child 0 0 parent 0 0

# FLOOR PLAN
# The differential axis runs up the middle of the DAC array. Above the array come the
# channel with one m3 track per DAC output, the mixer octet, the np (m2) and nm (m3)
# bands, and the stacked pairs with their gate MIMs and feeds.

set axis [expr {$dac_width / 2.0}]
set channel [expr {$dac_height + 3.0}]
set mixer_y [expr {$channel + 36.0}]
set band_np [list [expr {$mixer_y + 4.6}] [expr {$mixer_y + 9.6}]]
set band_nm [list [expr {$mixer_y + 10.1}] [expr {$mixer_y + 15.1}]]
set lower_y [expr {$mixer_y + 23.5}]
set upper_y [expr {$lower_y + 22.0}]
set ring_x1 [expr {min(0.0, $axis - 62.0) - 10.0}]
set ring_x2 [expr {max($dac_width, $axis + 62.0) + 10.0}]
set ring_y1 -10.0
set ring_y2 [expr {$upper_y + 12.0}]
set track_order {sip sim sqm sqp}

proc track_band {net} {
    set index [lsearch $::track_order $net]
    set bottom [expr {$::channel + 2.0 + 7.0 * $index}]
    return [list $bottom [expr {$bottom + 6.0}]]
}

proc strip_x {k} {
    return [expr {-15.36 + 0.48 * $k}]
}

# MIXER QUAD
# 65 strips in the repeating order s0, np, s2, nm under 64 fingers; even fingers take
# gate_even (bottom contacts) and odd ones gate_odd (top contacts), so each pair of a
# quad shares its np or nm strip. outer is the side (-1 or 1) away from the axis.

proc draw_quad {cx outer s0 s2 gate_even gate_odd} {
    set ::frame [list $cx $::mixer_y 1]
    place lah_quad 0 0
    set inner [expr {-$outer}]

    # drain and DAC buses over the fingers
    set bands [list $s0 {-2.8 -1.9} np {1.9 2.8} $s2 {-1.3 -0.35} nm {0.35 1.3}]
    for {set k 0} {$k <= 64} {incr k} {
        set net [lindex [list $s0 np $s2 nm] [expr {$k % 4}]]
        lassign [dict get $bands $net] y1 y2
        set x [strip_x $k]
        rect m1 [expr {$x - 0.145}] [expr {$y1 - 0.06}] [expr {$x + 0.145}] [expr {$y2 + 0.06}]
        rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    }
    rect m2 -15.6 1.75 15.6 2.86
    rect m2 -15.6 0.2 15.6 1.45
    rect m2 -15.6 -1.45 15.6 -0.2
    rect m2 -15.6 -2.95 15.6 -1.75

    # np up on m2, nm up on m3
    lassign $::band_np np_bottom np_top
    lassign $::band_nm nm_bottom nm_top
    rect m2 -15.6 4.55 15.6 [expr {$np_top - $::mixer_y}]
    rect via2 -15.3 0.4 15.3 1.25

    # Over the odd gate bar the m2 alternates between np risers and nm pads tied to the m3
    # sheet, so that this LO phase couples to both drains alike. A plain np sheet here put
    # 4 fF more on np than on nm and let the LO through the quad. The riser width sets the
    # balance and was trimmed on the extracted netlist. The pads keep 0.3 um from np, since
    # the np sheet counts as wide metal (0.28 um spacing).
    set pads 8
    set riser 1.08
    set pad [expr {(31.2 - ($pads + 1) * $riser - 0.6 * $pads) / $pads}]
    for {set index 0} {$index <= $pads} {incr index} {
        set x [expr {-15.6 + $index * ($riser + $pad + 0.6)}]
        rect m2 $x 2.86 [expr {$x + $riser}] 4.55
        if {$index < $pads} {
            set x [expr {$x + $riser + 0.3}]
            rect m2 $x 3.16 [expr {$x + $pad}] 4.25
            rect via2 [expr {$x + 0.2}] 3.36 [expr {$x + $pad - 0.2}] 4.05
        }
    }
    rect m3 -15.6 0.2 15.6 [expr {$nm_top - $::mixer_y}]

    # s0 down on m2 under the outer half, s2 on m3 and then m2 under the inner half
    set outer_half [list [expr {$outer * 15.6}] [expr {$outer * 0.25}]]
    set inner_half [list [expr {$inner * 15.6}] [expr {$inner * 0.25}]]
    lassign [track_band $s0] t0 t1
    rect m2 [lindex $outer_half 0] -1.75 [lindex $outer_half 1] [expr {$t0 - $::mixer_y}]
    rect via2 [expr {$inner * 15.3}] -1.25 [expr {$inner * 0.55}] -0.4
    rect m3 [lindex $inner_half 0] -0.2 [lindex $inner_half 1] -5.6
    rect via2 [expr {$inner * 15.3}] -5.45 [expr {$inner * 0.55}] -4.45
    lassign [track_band $s2] t0 t1
    rect m2 [lindex $inner_half 0] -4.3 [lindex $inner_half 1] [expr {$t0 - $::mixer_y}]
    rect m2 [lindex $inner_half 0] -5.6 [lindex $inner_half 1] -4.3

    # gate bars, driven from the outer side
    set far [expr {$outer * 18.2}]
    set near [expr {$outer * 16.6}]
    rect m1 [expr {$outer * -15.265}] -3.56 $near -3.16
    rect m1 [expr {$outer * -15.265}] 3.16 $near 3.56
    foreach {gate y1 y2} [list $gate_even -3.8 -3.0 $gate_odd 3.0 3.8] {
        rect m1 $near $y1 $far $y2
        rect via1 [expr {$outer * 16.75}] [expr {$y1 + 0.15}] [expr {$outer * 18.05}] [expr {$y2 - 0.15}]
        pin $gate m2 $near $y1 $far $y2
    }

    # substrate ties on both sides of the guard ring
    foreach side {-1 1} {
        rect li [expr {$side * 16.1}] -2.0 [expr {$side * 15.76}] 2.0
        rect viali [expr {$side * 16.015}] -1.8 [expr {$side * 15.845}] 1.8
        rect m1 [expr {$side * 16.1}] -2.0 [expr {$side * 15.76}] 2.0
    }

    foreach net [list $s0 $s2] half [list $outer_half $inner_half] {
        lassign [track_band $net] t0 t1
        netlabel $net m2 [lindex $half 0] [expr {$t1 - $::mixer_y - 0.5}] [lindex $half 1] [expr {$t1 - $::mixer_y}]
    }
    set ::frame {0 0 1}
}

# STACKED FET
# One stacked FET in its own p-well (deep n-well with an n-well ring), sources on the
# even strips, drains on the odd ones. The p-well guard ring ties to the source strips
# through li at both ends, and the n-well ring to the drain bus along its top side. The
# gate connector, feed resistor and gate MIM sit on the outer side (local -x).

proc draw_stack {cx cy side cap capbox source_bottom drain_top gate} {
    set ::frame [list $cx $cy $side]
    place lah_stackfet 0 0

    for {set k 0} {$k <= 24} {incr k} {
        set x [expr {-5.76 + 0.48 * $k}]
        if {$k % 2 == 0} {
            set y1 -4.85
            set y2 -0.4
        } else {
            set y1 0.4
            set y2 4.85
        }
        rect m1 [expr {$x - 0.145}] [expr {$y1 - 0.06}] [expr {$x + 0.145}] [expr {$y2 + 0.06}]
        rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    }
    rect m2 -5.95 $source_bottom 5.95 -0.25
    rect m2 -5.95 0.25 5.95 $drain_top
    rect li -6.33 -4.4 -5.76 4.4
    rect li 5.76 -4.4 6.33 4.4

    # tub
    rect dnwell -8.0 -7.45 8.0 7.45
    rect nwell -8.4 -7.85 8.4 -6.4
    rect nwell -8.4 6.4 8.4 7.85
    rect nwell -8.4 -7.85 -6.95 7.85
    rect nwell 6.95 -7.85 8.4 7.85
    rect nsd -7.7 -7.15 7.7 -6.65
    rect nsd -7.7 6.65 7.7 7.15
    rect nsd -7.7 -7.15 -7.2 7.15
    rect nsd 7.2 -7.15 7.7 7.15
    rect nsc -7.0 -6.985 7.0 -6.815
    rect nsc -7.0 6.815 7.0 6.985
    rect nsc -7.535 -6.5 -7.365 6.5
    rect nsc 7.365 -6.5 7.535 6.5
    rect li -7.615 -7.065 7.615 -6.735
    rect li -7.615 6.735 7.615 7.065
    rect li -7.615 -7.065 -7.285 7.065
    rect li 7.285 -7.065 7.615 7.065
    rect viali -5.8 6.815 5.8 6.985
    rect m1 -5.95 6.6 5.95 7.2
    rect via1 -5.8 6.77 5.8 7.03

    # gate bars and connector
    rect m1 -9.8 5.16 5.665 5.56
    rect m1 -9.8 -5.56 5.665 -5.16
    rect m1 -9.8 -5.56 -8.8 5.56
    via_stack 1 4 -9.8 -0.8 -8.8 0.8
    netlabel $gate m1 -9.8 -2.0 -8.8 -1.0

    # feed resistor, its gate end on m1 and its bias end up to m5
    place lah_feed -11.2 0
    rect m1 -11.325 3.0 -8.8 3.5
    via_stack 1 5 -12.0 -4.2 -10.0 -2.2

    # gate MIM with its bottom-plate strap facing away from the stack
    set half [expr {([lindex $capbox 2] - [lindex $capbox 0]) / 2.0}]
    set center [expr {-13.6 - $half}]
    place $cap $center 0 [expr {$side == 1 ? "h" : "0"}]
    rect m4 $center -0.8 -9.8 0.8
    set outer_edge [fx [expr {$center - $half + 1.0}]]
    set ::frame {0 0 1}
    return $outer_edge
}

# ASSEMBLY

load lah_core -silent
box values 0 0 0 0

draw_quad [expr {$axis - 18.0}] -1 sip sim gip gim
draw_quad [expr {$axis + 18.0}] 1 sqp sqm gqp gqm

lassign $band_np np_bottom np_top
lassign $band_nm nm_bottom nm_top
pin np m2 [expr {$axis - 34.0}] $np_bottom [expr {$axis + 34.0}] $np_top
pin nm m3 [expr {$axis - 34.0}] $nm_bottom [expr {$axis + 34.0}] $nm_top

# stacked pairs, p side left of the axis
set straps {}
foreach side {-1 1} suffix {p m} {
    set cx [expr {$axis + 12.0 * $side}]
    set flip [expr {-$side}]
    if {$suffix eq "p"} {
        set source_bottom [expr {$np_bottom + 0.4 - $lower_y}]
    } else {
        set source_bottom [expr {$nm_bottom - $lower_y}]
    }
    lappend straps [draw_stack $cx $lower_y $flip lah_cap14 $cap14 $source_bottom 11.05 g1$suffix] $lower_y
    lappend straps [draw_stack $cx $upper_y $flip lah_cap7 $cap7 -11.05 [expr {$ring_y2 + 3.0 - $upper_y}] g2$suffix] $upper_y
    if {$suffix eq "m"} {
        rect via2 [expr {$cx - 5.8}] [expr {$nm_bottom + 0.2}] [expr {$cx + 5.8}] [expr {$nm_top - 0.2}]
    }
    pin mid$suffix m2 [expr {$cx - 5.95}] [expr {$lower_y + 8.0}] [expr {$cx + 5.95}] [expr {$lower_y + 14.0}]
    pin out$suffix m2 [expr {$cx - 5.95}] [expr {$ring_y2 + 1.0}] [expr {$cx + 5.95}] [expr {$ring_y2 + 3.0}]
}

# gate bias lines on m5 between the feed resistors
foreach net {vg1 vg2} y [list $lower_y $upper_y] {
    set x1 [expr {$axis - 12.0 - 12.0}]
    set x2 [expr {$axis + 12.0 + 12.0}]
    rect m5 $x1 [expr {$y - 4.2}] $x2 [expr {$y - 2.2}]
    pin $net m5 [expr {$axis - 2.0}] [expr {$y - 4.2}] [expr {$axis + 2.0}] [expr {$y - 2.2}]
}

# VSS RING
# p-tap, li and m1 all round, with m2 on the sides and the bottom; the top side stays
# on m1 so that the drains leave on m2

set ring_width 3.0
foreach {x1 y1 x2 y2 vertical} [list \
    $ring_x1 $ring_y1 [expr {$ring_x1 + $ring_width}] $ring_y2 1 \
    [expr {$ring_x2 - $ring_width}] $ring_y1 $ring_x2 $ring_y2 1 \
    $ring_x1 $ring_y1 $ring_x2 [expr {$ring_y1 + $ring_width}] 0 \
    $ring_x1 [expr {$ring_y2 - $ring_width}] $ring_x2 $ring_y2 0] {
    set top_side [expr {!$vertical && $y1 > $ring_y1}]
    rect m1 $x1 $y1 $x2 $y2
    if {!$top_side} {
        rect via1 [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
        rect m2 $x1 $y1 $x2 $y2
    }
    if {$vertical} {
        set mid [expr {($x1 + $x2) / 2.0}]
        rect psd [expr {$mid - 0.3}] [expr {$y1 + 0.5}] [expr {$mid + 0.3}] [expr {$y2 - 0.5}]
        rect li [expr {$mid - 0.2}] [expr {$y1 + 0.5}] [expr {$mid + 0.2}] [expr {$y2 - 0.5}]
        rect psc [expr {$mid - 0.085}] [expr {$y1 + 1.5}] [expr {$mid + 0.085}] [expr {$y2 - 1.5}]
        rect viali [expr {$mid - 0.085}] [expr {$y1 + 1.5}] [expr {$mid + 0.085}] [expr {$y2 - 1.5}]
    } else {
        set mid [expr {($y1 + $y2) / 2.0}]
        rect psd [expr {$x1 + 0.5}] [expr {$mid - 0.3}] [expr {$x2 - 0.5}] [expr {$mid + 0.3}]
        rect li [expr {$x1 + 0.5}] [expr {$mid - 0.2}] [expr {$x2 - 0.5}] [expr {$mid + 0.2}]
        rect psc [expr {$x1 + 2.5}] [expr {$mid - 0.085}] [expr {$x2 - 2.5}] [expr {$mid + 0.085}]
        rect viali [expr {$x1 + 2.5}] [expr {$mid - 0.085}] [expr {$x2 - 2.5}] [expr {$mid + 0.085}]
    }
}

# VSS PIN
# The return leaves the array's m4 and m5 sheets through a pin as wide as the DAC cell. Its label
# sits on the axis at the bottom edge, where the supply bus arrives, because Magic ties the
# port to the label and not to the whole pin. The ring's bottom side joins the pin.
set pin_x0 0.0
set pin_x1 $dac_width
via_stack 2 5 $pin_x0 [expr {$ring_y1 + 0.3}] $pin_x1 [expr {$ring_y1 + $ring_width - 0.3}]
rect m4 $pin_x0 $ring_y1 $pin_x1 2.0
rect m5 $pin_x0 $ring_y1 $pin_x1 2.0
pin vss m5 [expr {$axis - 5.0}] $ring_y1 [expr {$axis + 5.0}] [expr {$ring_y1 + 2.0}]

# mixer guard rings to the ring sides
set tie_left [expr {$axis - 18.0 - 16.1}]
set tie_right [expr {$axis + 18.0 + 16.1}]
rect m1 [expr {$ring_x1 + 1.0}] [expr {$mixer_y - 1.0}] [expr {$tie_left + 0.3}] [expr {$mixer_y + 1.0}]
rect m1 [expr {$tie_right - 0.3}] [expr {$mixer_y - 1.0}] [expr {$ring_x2 - 1.0}] [expr {$mixer_y + 1.0}]
rect m1 [expr {$axis - 2.2}] [expr {$mixer_y - 1.0}] [expr {$axis + 2.2}] [expr {$mixer_y + 1.0}]

# MIM bottom plates to the ring sides on m3
foreach {edge y} $straps {
    if {$edge < $axis} {
        rect m3 [expr {$ring_x1 + 0.2}] [expr {$y - 2.0}] $edge [expr {$y + 2.0}]
        rect via2 [expr {$ring_x1 + 0.4}] [expr {$y - 1.8}] [expr {$ring_x1 + $ring_width - 0.4}] [expr {$y + 1.8}]
    } else {
        rect m3 $edge [expr {$y - 2.0}] [expr {$ring_x2 - 0.2}] [expr {$y + 2.0}]
        rect via2 [expr {$ring_x2 - $ring_width + 0.4}] [expr {$y - 1.8}] [expr {$ring_x2 - 0.4}] [expr {$y + 1.8}]
    }
}

# CHANNEL
# Each DAC output runs down from the mixer on m2, along its own m3 track, and down to its
# pin on m4. The three levels never meet, whatever the order of the pins.

set columns [dict create \
    sip [list [expr {$axis - 33.6}] [expr {$axis - 18.25}]] \
    sim [list [expr {$axis - 17.75}] [expr {$axis - 2.4}]] \
    sqm [list [expr {$axis + 2.4}] [expr {$axis + 17.75}]] \
    sqp [list [expr {$axis + 18.25}] [expr {$axis + 33.6}]]]
set levels {metal1 1 metal2 2 metal3 3 metal4 4 metal5 5}

foreach net $track_order {
    lassign [track_band $net] t0 t1
    lassign [dict get $columns $net] c0 c1
    set x1 $c0
    set x2 $c1
    if {[dict exists $dac_pins $net]} {
        lassign [dict get $dac_pins $net] layer p0 q0 p1 q1
        set x1 [expr {min($x1, $p0)}]
        set x2 [expr {max($x2, $p1)}]
        set level [dict get $levels $layer]

        # A DAC output carries up to 10.7 mA (ff_hot, 3.0 V, trim 31), over the 0.29 mA a via1
        # cut of a 1 um pin can take, so the via stack reaches 3 um down the bus, which the
        # DAC cell keeps clear of m2, m3 and its vss sheet.
        set q0 [expr {$q0 - 3.0}]
        rect m4 $p0 $q0 $p1 $t1
        rect via3 [expr {$p0 + 0.2}] [expr {$t0 + 0.2}] [expr {$p1 - 0.2}] [expr {$t1 - 0.2}]
        if {$level < 4} {
            via_stack $level 4 $p0 $q0 $p1 $q1
        } elseif {$level == 5} {
            via_stack 4 5 $p0 $q0 $p1 $q1
        }
    }
    rect m3 $x1 $t0 $x2 $t1
    rect via2 [expr {$c0 + 0.2}] [expr {$t0 + 0.2}] [expr {$c1 - 0.2}] [expr {$t1 - 0.2}]
}

# DAC INPUTS AND SUPPLIES
# labelled again in the top cell on their own pins

dict for {name pin} $dac_pins {
    if {$name in {sip sim sqp sqm}} {
        continue
    }
    lassign $pin layer p0 q0 p1 q1
    set level [dict get $levels $layer]
    pin $name [lindex {m1 m2 m3 m4 m5} [expr {$level - 1}]] $p0 $q0 $p1 $q1
}

# OUTPUT

select top cell
set corners [lmap value [box values] {expr {$value / 200.0}}]
lassign $corners x1 y1 x2 y2
puts [format "lah_core: %.1f x %.1f um, area %.0f um2" [expr {$x2 - $x1}] [expr {$y2 - $y1}] \
    [expr {($x2 - $x1) * ($y2 - $y1)}]]
gds write $gds_out
quit -noprompt
