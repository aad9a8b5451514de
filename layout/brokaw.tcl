# ==============================================================================
# brokaw.tcl   Brokaw cell layout, Magic device generators
# ==============================================================================
#
# Run in batch from an empty folder (make layout): writes brokaw_magic.gds, to
# which layout/extblock.py adds the rppd EXTBlock layer.

# ==============================================================================
# Painting, shared by every part
# ==============================================================================

# rectangle in um, corners in any order; action erase clears it
proc rect {layer x1 y1 x2 y2 {action paint}} {
    box [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    $action $layer
}

# metal rectangle with a port label inside it (rule Pin.e)
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [format %.3fum [expr {min($x1, $x2) + 0.05}]] [format %.3fum [expr {min($y1, $y2) + 0.05}]] \
        [format %.3fum [expr {max($x1, $x2) - 0.05}]] [format %.3fum [expr {max($y1, $y2) - 0.05}]]
    label $name c $layer
    port make
}

# ==============================================================================
# Core: npn array and emitter resistors
# ==============================================================================

proc draw_core {} {
    global env

    # ------------------------------------------------------------------------
    # Floorplan
    # ------------------------------------------------------------------------

    # npn13G2 unit pitch, bank bottom, array centre, top edge
    set p            7.5
    set q            7.6
    set yb           22.0
    set y0           [expr {$yb + 135.0}]
    set ytop         [expr {$y0 + 34.0}]

    # rppd bank: 33 segments at 4.7 um, R1 spread evenly and mirrored about the middle one
    set pitch        4.7
    set r1           {2 6 9 13 16 19 23 26 30}
    set dummy        {0 32}
    set bank_half    78.22

    # strap edges
    set return_top   21.0
    set ve_m2_top    [expr {$y0 - 30.8}]
    set ve_m3_top    [expr {$y0 - 22.3}]
    set band_bottom  [expr {$yb + 64.0}]
    set trunk_half   8.5

    if {[lsearch [cellname list allcells] npn13G2] < 0} {
        gds readonly true
        gds rescale false
        gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
    }
    load bg_core
    box values 0 0 0 0

    # ------------------------------------------------------------------------
    # Emitter plates in the array
    # ------------------------------------------------------------------------

    # Plates and their cut-outs go in before any via, because an erase over a via
    # strips it as well.

    # E2 on Metal3 around the VE island and trunk
    rect m3 -20.85 [expr {$y0 - 21.6}] 20.85 [expr {$y0 + 21.6}]
    rect m3 [expr {-$trunk_half - 0.65}] [expr {$y0 - 21.6}] [expr {$trunk_half + 0.65}] [expr {$y0 + 7.05}] erase

    # E2 on Metal4: array, bridges over the VE strap, band over the bank
    rect m4 -20.85 [expr {$y0 - 21.6}] 20.85 [expr {$y0 + 21.6}]
    rect m4 -38.0 $band_bottom [expr {-$trunk_half - 0.6}] [expr {$y0 - 21.6}]
    rect m4 [expr {$trunk_half + 0.6}] $band_bottom 38.0 [expr {$y0 - 21.6}]
    rect m4 -77.25 $band_bottom 77.25 [expr {$yb + 92.4}]
    rect m3 -77.25 $band_bottom 77.25 [expr {$yb + 92.4}]
    rect m4 [expr {-$trunk_half - 0.6}] [expr {$yb + 92.9}] [expr {$trunk_half + 0.6}] [expr {$y0 + 7.0}] erase

    # VE island and trunk on Metal3 and Metal4, down to the VE strap
    rect m3 [expr {-$trunk_half}] $ve_m3_top $trunk_half [expr {$y0 + 6.4}]
    rect m4 [expr {-$trunk_half}] [expr {$yb + 93.5}] $trunk_half [expr {$y0 + 6.4}]

    # ------------------------------------------------------------------------
    # npn array, 6 x 6 with a ring of dummies
    # ------------------------------------------------------------------------

    for {set r -1} {$r <= 6} {incr r} {
        for {set c -1} {$c <= 6} {incr c} {
            set x [expr {($c - 2.5) * $p}]
            set y [expr {$y0 + ($r - 2.5) * $q}]
            box values [expr {$x - 3.28}] [expr {$y - 3.26}] [expr {$x - 3.28}] [expr {$y - 3.26}]
            getcell npn13G2

            # emitter pad widened for via arrays, the same on every unit
            rect m2 [expr {$x - 1.95}] [expr {$y - 2.5}] [expr {$x + 1.95}] [expr {$y + 2.5}]

            if {$c < 0 || $c > 5 || $r < 0 || $r > 5} {
                # dummy: collector, emitter and base on the substrate ring, so LVS drops it
                rect m1 [expr {$x - 0.35}] [expr {$y - 1.26}] [expr {$x + 0.35}] [expr {$y + 1.25}]
                if {$r < 0} {
                    rect m1 [expr {$x - 0.35}] [expr {$y0 - 30.4}] [expr {$x + 0.35}] [expr {$y - 1.1}]
                } elseif {$r > 5} {
                    rect m1 [expr {$x - 0.35}] [expr {$y + 1.1}] [expr {$x + 0.35}] [expr {$y0 + 30.9}]
                } elseif {$c < 0} {
                    rect m1 -30.1 [expr {$y + 1.01}] [expr {$x - 0.8}] [expr {$y + 1.25}]
                } else {
                    rect m1 [expr {$x + 0.8}] [expr {$y + 1.01}] 30.1 [expr {$y + 1.25}]
                }
                continue
            }

            # E2 units under the VE trunk reach the next column on Metal2
            if {$c >= 2 && $c <= 3 && $r <= 1} {
                set side [expr {$c == 2 ? -1 : 1}]
                rect m2 [expr {$side * 5.7}] [expr {$y - 2.5}] [expr {$side * 9.3}] [expr {$y + 2.5}]
                continue
            }

            # Own vias stay off the kit's Via1 column, because Magic refuses a via that
            # partly overlaps one in a subcell.
            set small [expr {$c >= 2 && $c <= 3 && $r >= 2 && $r <= 3}]
            foreach side {-1 1} {
                set xa [expr {$x + $side * 0.35}]
                set xb [expr {$x + $side * 1.95}]
                set x1 [expr {min($xa, $xb)}]
                set x2 [expr {max($xa, $xb)}]
                rect via2 [expr {$x1 + 0.1}] [expr {$y - 2.4}] [expr {$x2 - 0.1}] [expr {$y + 2.4}]
                if {!$small} {
                    rect via3 [expr {$x1 + 0.1}] [expr {$y - 2.4}] [expr {$x2 - 0.1}] [expr {$y + 2.4}]
                }
            }
        }

        # collector and base rows on Metal1
        if {$r < 0 || $r > 5} continue
        set y [expr {$y0 + ($r - 2.5) * $q}]
        set left  [expr {-2.5 * $p}]
        set right [expr {2.5 * $p}]
        rect m1 [expr {$left - 0.975}] [expr {$y - 1.26}] [expr {$right + 0.975}] [expr {$y - 1.02}]
        if {$r == 2 || $r == 3} {
            foreach {first last} {0 1 2 3 4 5} {
                rect m1 [expr {($first - 2.5) * $p - 0.925}] [expr {$y + 1.01}] \
                    [expr {($last - 2.5) * $p + 0.925}] [expr {$y + 1.25}]
            }
        } else {
            rect m1 [expr {$left - 0.925}] [expr {$y + 1.01}] [expr {$right + 0.925}] [expr {$y + 1.25}]
        }
    }

    # VE trunk and island stitched
    rect via3 [expr {-$trunk_half + 0.1}] [expr {$yb + 93.6}] [expr {$trunk_half - 0.1}] [expr {$y0 + 6.3}]

    # VE port on a small-side emitter pad, clear of the via arrays
    pin VE m2 -4.1 [expr {$y0 - 3.8 + 0.8}] -3.4 [expr {$y0 - 3.8 + 2.4}]

    # substrate ring around the array
    set ring {-30.3 -30.6 30.3 -30.3  -30.3 30.75 30.3 31.05  -30.3 -30.6 -30.0 31.05  30.0 -30.6 30.3 31.05}
    foreach {x1 y1 x2 y2} $ring {
        rect psc $x1 [expr {$y0 + $y1}] $x2 [expr {$y0 + $y2}]
    }

    # ------------------------------------------------------------------------
    # Collector and base spines to the top edge
    # ------------------------------------------------------------------------

    # spine x, first row, net; C1 and C2 mirror each other about the axis
    set c1x -1.2
    set c2x  1.2
    set spines [list $c1x 2 C1 0 0 B $c2x 0 C2 [expr {-2 * $p}] 0 C2 [expr {2 * $p}] 0 C2]
    foreach {x first net} $spines {
        set bottom [expr {$y0 + ($first - 2.5) * $q + ($net eq "B" ? -1.35 : 0.9)}]
        set top    [expr {abs($x) > 5 ? $y0 + 2.5 * $q + 1.4 : $y0 + 31.9}]
        rect m2 [expr {$x - 0.3}] $bottom [expr {$x + 0.3}] $top
        for {set r $first} {$r <= 5} {incr r} {
            if {$net eq "C1" && $r > 3} break
            if {$net eq "C2" && abs($x) < 5 && ($r == 2 || $r == 3)} continue
            set y [expr {$y0 + ($r - 2.5) * $q + ($net eq "B" ? -1.14 : 1.13)}]
            rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        }
    }

    # fan-out above the ring
    rect m2 -8.5 [expr {$y0 + 31.4}] [expr {$c1x + 0.3}] [expr {$y0 + 32.4}]
    rect m2 [expr {$c2x - 0.3}] [expr {$y0 + 31.4}] 8.5 [expr {$y0 + 32.4}]
    pin C1 m2 -8.5 [expr {$y0 + 31.4}] -7.5 $ytop
    pin C2 m2 7.5 [expr {$y0 + 31.4}] 8.5 $ytop
    pin B  m2 -0.5 [expr {$y0 + 31.4}] 0.5 $ytop

    # ------------------------------------------------------------------------
    # rppd bank, R1 and R2 interdigitated about the axis
    # ------------------------------------------------------------------------

    # res_spacing 0.7 keeps the EXTBlock that extblock.py grows 0.18 um around each
    # segment 0.34 um apart (EXTB.b), where the generator's 0.48 leaves 0.12.
    magic::gencell sg13g2::rppd rbank w 4 l 90 bar 0 vias 1 nx 33 res_spacing 0.7
    select cell rbank
    move to [format %.3fum [expr {-$bank_half}]] [format %.3fum $yb]
    select clear

    for {set k 0} {$k < 33} {incr k} {
        set x [expr {($k - 16) * $pitch}]

        # more Via1 on every head, over the body ends
        foreach {y1 y2 v1 v2} {1.025 5.0 1.62 4.9  87.5 91.875 87.6 91.28} {
            rect m1 [expr {$x - 1.98}] [expr {$yb + max($y1, 1.065)}] [expr {$x + 1.98}] [expr {$yb + min($y2, 91.835)}]
            rect m2 [expr {$x - 1.93}] [expr {$yb + $y1}] [expr {$x + 1.93}] [expr {$yb + $y2}]
            rect via1 [expr {$x - 1.83}] [expr {$yb + $v1}] [expr {$x + 1.83}] [expr {$yb + $v2}]
        }

        # E2 strips over every body, so all segments see the same metal
        rect m3 [expr {$x - 2.05}] [expr {$yb + 5.1}] [expr {$x + 2.05}] $band_bottom
        rect m4 [expr {$x - 2.05}] [expr {$yb + 5.1}] [expr {$x + 2.05}] $band_bottom
        rect via3 [expr {$x - 1.9}] [expr {$yb + 88.0}] [expr {$x + 1.9}] [expr {$yb + 92.3}]

        if {[lsearch $dummy $k] >= 0} {
            # both heads onto the guard ring
            set edge [expr {$x < 0 ? -$bank_half + 0.38 : $bank_half - 0.38}]
            foreach y {1.065 91.545} {
                rect m1 [expr {min($edge, $x)}] [expr {$yb + $y}] [expr {max($edge, $x)}] [expr {$yb + $y + 0.29}]
            }
        } elseif {[lsearch $r1 $k] >= 0} {
            # R1 foot down to its return strap
            rect m2 [expr {$x - 1.93}] $return_top [expr {$x + 1.93}] [expr {$yb + 5.0}]
        } else {
            # R2 foot up into the E2 strips
            rect m2 [expr {$x - 1.93}] [expr {$yb + 1.025}] [expr {$x + 1.93}] [expr {$yb + 9.0}]
            rect via2 [expr {$x - 1.83}] [expr {$yb + 5.2}] [expr {$x + 1.83}] [expr {$yb + 8.9}]
            rect via3 [expr {$x - 1.83}] [expr {$yb + 5.2}] [expr {$x + 1.83}] [expr {$yb + 8.9}]
        }
    }

    # ------------------------------------------------------------------------
    # VE strap over the top heads
    # ------------------------------------------------------------------------

    rect m2 -72.5 [expr {$yb + 87.5}] 72.5 $ve_m2_top
    rect m3 -72.5 [expr {$yb + 93.1}] 72.5 $ve_m3_top
    rect via2 -72.4 [expr {$yb + 93.2}] 72.4 [expr {$ve_m2_top - 0.1}]

    # ------------------------------------------------------------------------
    # R1 return and substrate ties, joined only at the VSS pin
    # ------------------------------------------------------------------------

    rect m2 -68.5 1.0 68.5 $return_top
    rect m3 -68.5 1.0 68.5 $return_top
    rect via2 -68.4 1.1 68.4 [expr {$return_top - 0.1}]
    rect m2 -12.0 0.0 12.0 1.0
    rect m3 -12.0 0.0 12.0 1.0
    pin VSS m2 2.0 0.0 12.0 1.0

    # ties: array ring to the bank's guard ring, guard ring down to the pin
    foreach x {-25.0 25.0} {
        rect m1 [expr {$x - 0.5}] [expr {$yb + 92.36}] [expr {$x + 0.5}] [expr {$y0 - 30.3}]
    }
    rect m1 -1.0 0.1 1.0 [expr {$yb + 0.54}]
    rect via1 -0.9 0.15 0.9 0.85

    select top cell
    return [dict create C1 [list -8.0 $ytop] C2 [list 8.0 $ytop] B [list 0.0 $ytop] VSS [list 0.0 0.0]]
}

# ==============================================================================
# Periphery: amplifier, cascodes and start-up
# ==============================================================================

namespace eval periph {
    variable devices [dict create]
}

# ------------------------------------------------------------------------------
# Wires and vias
# ------------------------------------------------------------------------------

proc periph::hwire {layer x1 x2 y {width 0.3}} {
    rect $layer $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
}

proc periph::vwire {layer x y1 y2 {width 0.3}} {
    rect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

# Cut region sx by sy between metal n and n+1, with pads 0.065 um larger on
# both metals so that every enclosure and minimum-area rule holds.
proc periph::via {n x y {sx 0.2} {sy 0.2}} {
    set px [expr {$sx / 2 + 0.065}]
    set py [expr {$sy / 2 + 0.065}]
    foreach metal [list m$n m[expr {$n + 1}]] {
        rect $metal [expr {$x - $px}] [expr {$y - $py}] [expr {$x + $px}] [expr {$y + $py}]
    }
    rect via$n [expr {$x - $sx / 2}] [expr {$y - $sy / 2}] [expr {$x + $sx / 2}] [expr {$y + $sy / 2}]
}

# Vias n = from .. to-1 on one spot. The inner metals carry only their pad,
# so it is grown to 0.4 um square for the minimum-area rules.
proc periph::stack {x y from to {sx 0.2} {sy 0.2}} {
    for {set n $from} {$n < $to} {incr n} {
        via $n $x $y $sx $sy
        if {$n > $from} {
            rect m$n [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
    }
}


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# Ring margin is the distance from the cell's bounding box to the outer edge
# of its 0.16 um Metal1 guard ring.
proc periph::place {name kind xc yc flip margin values} {
    variable devices
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set hx [expr {($x2 - $x1) / 2}]
    set hy [expr {($y2 - $y1) / 2}]
    move to [format %.3f [expr {$xc - $hx}]] [format %.3f [expr {$yc - $hy}]]
    if {$flip} {sideways}
    dict set devices $name [dict merge $values [dict create kind $kind xc $xc yc $yc \
        flip $flip ring [list [expr {$xc - $hx + $margin}] [expr {$yc - $hy + $margin}] \
                              [expr {$xc + $hx - $margin}] [expr {$yc + $hy - $margin}]]]]
}

proc periph::mos {name type xc yc w l nf {flip 0}} {
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name w $w l $l nf $nf guard 1 \
        conn_gates 1 viasrc 0 viadrn 0
    set margin [expr {$type eq "sg13_hv_pmos" ? 0.69 : 0.38}]
    place $name mos $xc $yc $flip $margin [dict create w $w l $l nf $nf]
}

proc periph::res {name xc yc w l} {
    box values 0 0 0 0
    magic::gencell sg13g2::rppd $name w $w l $l bar 0 vias 0
    place $name res $xc $yc 0 0.38 [dict create w $w l $l]
}

proc periph::get {name key} {
    variable devices
    dict get $devices $name $key
}

# source and drain stripe k, counted from the drain at the unflipped left end
proc periph::sx {name k} {
    set sign [expr {[get $name flip] ? -1 : 1}]
    expr {[get $name xc] + $sign * ($k - [get $name nf] / 2.0) * ([get $name l] + 0.38)}
}

proc periph::gy {name side} {
    expr {[get $name yc] + $side * ([get $name w] / 2.0 + 0.22)}
}

# resistor head: 1 for R1 at the top, -1 for R2 at the bottom
proc periph::hy {name side} {
    expr {[get $name yc] + $side * ([get $name l] / 2.0 + 0.28)}
}

# ------------------------------------------------------------------------------
# Device wiring
# ------------------------------------------------------------------------------

# Metal2 bar across the stripes of one parity (0 drain, 1 source) with a
# cut on each, stretched to reach every x given in ends.
proc periph::bar {name parity yrel args} {
    set y [expr {[get $name yc] + $yrel}]
    set xs {}
    for {set k $parity} {$k <= [get $name nf]} {incr k 2} {
        lappend xs [sx $name $k]
        via 1 [sx $name $k] $y
    }
    set ends [concat $xs $args]
    hwire m2 [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends] $y
    return $y
}

# gate bar (side 1 top, -1 bottom) stretched on Metal2 to x
proc periph::gate {name side x} {
    set y [gy $name $side]
    set left [sx $name 0]
    set right [sx $name [get $name nf]]
    set near [expr {abs($x - $left) < abs($x - $right) ? $left : $right}]
    hwire m2 $near $x $y 0.29
    return $y
}

# Guard-ring tap on side l, r, b or t at position pos along that side. The
# pads stand outside the ring so that they keep clear of the stripes inside.
proc periph::tie {name side pos} {
    lassign [get $name ring] x1 y1 x2 y2
    switch $side {
        l {set x [expr {$x1 - 0.005}]; set y $pos}
        r {set x [expr {$x2 + 0.005}]; set y $pos}
        b {set y [expr {$y1 - 0.005}]; set x $pos}
        t {set y [expr {$y2 + 0.005}]; set x $pos}
    }
    via 1 $x $y
}

proc periph::head {name side xto} {
    set x [get $name xc]
    set y [hy $name $side]
    via 1 $x $y [expr {[get $name w] - 1.0}] 0.2
    hwire m2 $x $xto $y
    return $y
}

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

proc draw_periphery {} {
    periph::draw
}

proc periph::draw {} {
    variable devices
    set devices [dict create]
    load bg_periph

    # Tracks. The axis carries X, S and Y on Metal3 under IB, VDD and VBG on
    # Metal4. The side rails carry P1 and P2 up to the channel below the
    # mirror, and VDD above it. Channel rows run from the axis to the risers
    # of the top section.
    array set track {
        left      -1.4    right      1.4    side      91.5
        p2_row    56.0    p1_row    57.5
        ch_vbg   108.5    ch_s     109.5    ch_x     110.5    ch_ib   111.5    ch_vdd  112.3
        up_plate  13.4    up_rz     17.0    up_s      20.8    up_ib    23.3    up_nd    30.3
        up_su     55.5    up_out    66.8    up_x      68.5    col_vdd  40.0    col_vss  42.0
        mim_x    -39.15   mim_y    113.5    mim_right 11.2
        rail_vdd 216.6    rail_vss 219.0    top      221.0
    }

    # ---- Placement ----

    # name   type          x        y       w   l  nf flip
    foreach {name type x y w l nf flip} {
        xmc1   sg13_hv_nmos  -60.00    6.00   2   1  20  0
        xmc2   sg13_hv_nmos   60.00    6.00   2   1  20  0
        xmpg   sg13_hv_pmos   -6.00   10.22  12   2   1  0
        xmdg   sg13_hv_nmos    4.00    7.67   2   1   1  0
        xma1   sg13_hv_nmos  -46.54   28.05  14  28   3  0
        xmb1   sg13_hv_nmos   46.54   28.05  14  28   3  1
        xmb2   sg13_hv_nmos  -46.54   46.15  14  28   3  0
        xma2   sg13_hv_nmos   46.54   46.15  14  28   3  1
        xmla1  sg13_hv_pmos  -44.66   66.86  12  40   2  0
        xmlb1  sg13_hv_pmos   44.66   66.86  12  40   2  0
        xmla2  sg13_hv_pmos  -44.66   83.58  12  40   2  0
        xmlb2  sg13_hv_pmos   44.66   83.58  12  40   2  0
        xmla3  sg13_hv_pmos  -44.66  100.30  12  40   2  0
        xmlb3  sg13_hv_pmos   44.66  100.30  12  40   2  0
        xmtail sg13_hv_nmos   27.00  120.00   8   4   2  0
        xmnd   sg13_hv_nmos   37.00  120.00   8   4   1  0
        xmsink sg13_hv_nmos   66.00  120.00   8   4  10  0
        xmpib  sg13_hv_pmos   26.00  136.00  12   2   1  0
        xmpn   sg13_hv_pmos   33.00  136.00  12   2   1  0
        xmo    sg13_hv_pmos   55.00  136.00  10   2   8  0
        xmdet  sg13_hv_nmos   50.00  150.00   4   1   1  1
        xmkick sg13_hv_nmos   58.00  150.00   2   1   1  1
        xmpu   sg13_hv_pmos   60.00  209.00   1  80   1  1
    } {
        mos $name $type $x $y $w $l $nf $flip
    }

    # The loads' lower heads stay level with the cascodes, whose guard-ring
    # straps end on the loads' rings at the cascodes' height.
    res xrl1 -98.02  75.45 8 144
    res xrl2  98.02  75.45 8 144
    res xrz   17.00 160.95 2  85

    # The Miller capacitor is two units, each under the 5625 um2 of MIM.g.
    # Their Metal5 plates abut and a TopMetal1 strap over the gap joins the
    # top plates.
    set pitch 50.95
    foreach unit {1 2} {
        box values 0 0 0 0
        magic::gencell sg13g2::cap_cmim xcc$unit w 99.5 l 49.75 wmax 120 lmax 120
        place xcc$unit cap $track(mim_x) [expr {$track(mim_y) + $pitch * ($unit - 0.5)}] 0 0 {}
    }
    set y [expr {$track(mim_y) + $pitch}]
    rect m6 [expr {$track(mim_x) - 49.55}] [expr {$y - 0.85}] \
            [expr {$track(mim_x) + 49.55}] [expr {$y + 0.85}]

    # ---- Cascode gate G and its diode ----

    set yg [gy xmc1 1]
    hwire m2 [sx xmc1 20] [sx xmc2 0] $yg 0.29
    via 1 [sx xmpg 0] $yg
    via 1 [sx xmdg 0] $yg
    rect m2 [expr {[sx xmdg 0] - 0.15}] [expr {[gy xmdg -1] - 0.145}] [get xmdg xc] $yg

    # ---- Feet of the axis columns ----

    set y [bar xmdg 1 0.45 $track(right)]
    via 2 $track(right) $y
    vwire m3 $track(right) 0 $y 0.6
    set vbg_foot 6.5
    via 3 $track(right) $vbg_foot
    pin VBG m3 [expr {$track(right) - 0.3}] 0 [expr {$track(right) + 0.3}] 1.0

    set y [gate xmpg 1 $track(left)]
    set ib_foot [expr {$y + 0.8}]
    via 2 $track(left) $y
    vwire m3 $track(left) $y $ib_foot
    via 3 $track(left) $ib_foot

    set y [bar xmpg 1 2.0 0.0]
    set vdd_foot [expr {$y + 0.8}]
    tie xmpg r $y
    via 2 0 $y
    vwire m3 0 $y $vdd_foot
    via 3 0 $vdd_foot

    # ---- Cascodes, loads and their ring ties ----

    foreach {cascode load side port} {xmc1 xrl1 -1 C1 xmc2 xrl2 1 C2} {
        set rail [expr {$side * $track(side)}]
        set y [bar $cascode 0 0.45 $rail]
        via 2 $rail $y

        # source port half a stripe pitch out from the centre drain stripe
        set ys [bar $cascode 1 -0.45]
        set xc [expr {[get $cascode xc] + $side * 0.69}]
        foreach dx {-1.38 0 1.38} {
            via 2 [expr {$xc + $dx}] $ys
        }
        hwire m3 [expr {$xc - 1.38}] [expr {$xc + 1.38}] $ys 0.33
        vwire m3 $xc 0 $ys 1.0
        pin $port m3 [expr {$xc - 0.5}] 0 [expr {$xc + 0.5}] 1.0

        via 2 $rail [head $load -1 $rail]
        via 2 $rail [head $load 1 $rail]

        set x [get $load xc]
        set y [expr {[lindex [get $load ring] 3] + 0.005}]
        tie $load t $x
        vwire m2 $x $y [expr {$y + 0.9}]
        via 2 $x [expr {$y + 0.9}]
        vwire m3 $x [expr {$y + 0.9}] $track(rail_vss) 0.6
    }
    foreach {name load} {xmc1 xrl1 xma1 xrl1 xmb2 xrl1 xmc2 xrl2 xmb1 xrl2 xma2 xrl2} {
        strap $name $load
    }
    rect m1 [expr {[lindex [get xmdg ring] 2] - 0.08}] 7.15 \
            [expr {[lindex [get xmc2 ring] 0] + 0.08}] 7.45

    # ---- Input pair, common centroid ----

    foreach {name yrel axis} {xma1 2.5 left xmb1 4.5 right xmb2 2.5 right xma2 4.5 left} {
        via 2 $track($axis) [bar $name 0 $yrel $track($axis)]
        via 2 0 [bar $name 1 -3.5 0]
    }
    via 2 -$track(side) [gate xma1 -1 -$track(side)]
    via 2 $track(side) [gate xmb1 -1 $track(side)]

    # top-row gates cross in the channel below the mirror, P1 on a Metal3
    # jumper where it passes the P2 row
    set xl [get xmb2 xc]
    set xr [get xma2 xc]
    set yj [expr {[gy xma2 1] + 1.23}]
    vwire m2 $xl [gy xmb2 1] $track(p2_row)
    hwire m2 $xl $track(side) $track(p2_row)
    via 2 $track(side) $track(p2_row)
    hwire m2 -$track(side) $xr $track(p1_row)
    via 2 -$track(side) $track(p1_row)
    via 2 $xr $track(p1_row)
    vwire m3 $xr $yj $track(p1_row)
    via 2 $xr $yj
    vwire m2 $xr [gy xma2 1] $yj
    vwire m3 -$track(side) [hy xrl1 -1] $track(p1_row)
    vwire m3 $track(side) [hy xrl2 -1] $track(p2_row)

    # ---- Current mirror ----

    foreach row {1 2 3} {
        foreach {name side} [list xmla$row -1 xmlb$row 1] {
            set axis [expr {$side < 0 ? $track(left) : $track(right)}]
            set rail [expr {$side * $track(side)}]
            via 2 $axis [bar $name 0 2.0 $axis]
            set y [bar $name 1 -2.0 $rail]
            via 2 $rail $y
            tie $name [expr {$side < 0 ? "l" : "r"}] $y
            gate $name 1 $track(right)
        }
        via 2 $track(right) [gy xmlb$row 1]
    }

    # ---- Axis columns and the channel ----

    vwire m3 $track(left) [expr {[get xma1 yc] + 2.5}] $track(ch_x)
    vwire m3 0 [expr {[get xma1 yc] - 3.5}] $track(ch_s)
    vwire m3 $track(right) [expr {[get xmb1 yc] + 4.5}] [gy xmlb3 1]
    foreach rail [list -$track(side) $track(side)] {
        vwire m3 $rail [expr {[get xmla1 yc] - 2.0}] $track(rail_vdd) 0.6
    }

    vwire m4 $track(right) $vbg_foot $track(ch_vbg) 0.6
    stack $track(right) $track(ch_vbg) 2 4
    hwire m2 $track(right) $track(up_out) $track(ch_vbg)
    via 2 0 $track(ch_s)
    hwire m2 0 $track(up_s) $track(ch_s)
    via 2 $track(left) $track(ch_x)
    hwire m2 $track(left) $track(up_x) $track(ch_x)
    vwire m4 $track(left) $ib_foot $track(ch_ib)
    stack $track(left) $track(ch_ib) 2 4
    hwire m2 $track(left) $track(up_ib) $track(ch_ib)
    vwire m4 0 $vdd_foot $track(ch_vdd) 0.6
    hwire m4 0 $track(col_vdd) $track(ch_vdd) 0.6
    vwire m4 $track(col_vdd) $track(ch_vdd) $track(rail_vdd) 0.6

    # ---- Tail, bias and sink ----

    set y [bar xmtail 0 2.0 $track(up_s)]
    via 2 $track(up_s) $y
    vwire m3 $track(up_s) $track(ch_s) $y
    via 2 $track(up_s) $track(ch_s)

    foreach name {xmtail xmnd} {
        bar $name 1 -2.0
    }
    set y [bar xmsink 1 -2.0 [expr {[lindex [get xrz ring] 2] + 0.005}]]
    tie xrz r $y
    tie xmtail l $y
    tie xmnd r $y
    tie xmsink l $y
    stack $track(col_vss) $y 2 4
    vwire m4 $track(col_vss) $y $track(rail_vss) 0.6

    set ynd [gy xmtail 1]
    hwire m2 [sx xmtail 0] [sx xmsink 0] $ynd 0.29
    vwire m2 [sx xmnd 0] [bar xmnd 0 2.0] $ynd
    set y [bar xmpn 0 -3.0 $track(up_nd)]
    via 2 $track(up_nd) $y
    vwire m3 $track(up_nd) $ynd $y
    via 2 $track(up_nd) $ynd

    set y [gate xmpib -1 $track(up_ib)]
    hwire m2 $track(up_ib) [sx xmpn 1] $y 0.29
    vwire m2 [sx xmpib 0] $y [bar xmpib 0 -3.0]
    via 2 $track(up_ib) $y
    via 2 $track(up_ib) $track(ch_ib)
    vwire m3 $track(up_ib) $track(ch_ib) 214.5
    via 3 $track(up_ib) 214.5

    foreach name {xmpib xmpn} {
        bar $name 1 3.0
    }
    set y [bar xmo 1 3.0 [sx xmpib 1]]
    tie xmpib r $y
    tie xmpn l $y
    tie xmpn r $y
    tie xmo l $y
    stack $track(col_vdd) $y 2 4

    # ---- Output stage and Miller network ----

    via 2 $track(up_out) [bar xmo 0 -3.0 $track(up_out)]
    via 2 $track(up_out) [bar xmsink 0 2.0]
    via 2 $track(up_out) [gate xmdet -1 $track(up_out)]
    via 2 $track(up_out) $track(ch_vbg)
    vwire m3 $track(up_out) $track(ch_vbg) [gy xmdet -1]

    via 2 $track(up_x) [gate xmo -1 $track(up_x)]
    set y [bar xmkick 0 0.6 $track(up_x)]
    via 2 $track(up_x) $y
    vwire m3 $track(up_x) $track(ch_x) $y
    via 2 $track(up_x) $track(ch_x)

    set y [expr {[head xrz -1 $track(up_rz)] + 0.73}]
    vwire m2 $track(up_rz) [hy xrz -1] $y
    via 2 $track(up_rz) $y
    vwire m3 $track(up_rz) $track(ch_vbg) $y
    via 2 $track(up_rz) $track(ch_vbg)

    # Bottom plate to X on a Metal5 tab. The via stacks of both plates stand
    # clear of the MIM (MIM.i).
    set x $track(up_plate)
    set y [expr {$track(mim_y) + 2.5}]
    via 2 $x $track(ch_x)
    vwire m3 $x $track(ch_x) $y
    stack $x $y 3 5
    rect m5 [expr {$track(mim_right) - 0.2}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]

    # top plate to the xrz head on a TopMetal1 tab
    set y [head xrz 1 $x]
    stack $x $y 2 5
    rect m5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    rect m6 [expr {$track(mim_right) - 2.2}] [expr {$y - 0.82}] [expr {$x + 0.9}] [expr {$y + 0.82}]

    # ---- Start-up ----

    set ysu [bar xmdet 0 0.7 $track(up_su)]
    set yk [gate xmkick 1 $track(up_su)]
    set y [expr {($ysu + $yk) / 2}]
    vwire m2 $track(up_su) $ysu $yk
    via 2 $track(up_su) $y
    vwire m3 $track(up_su) $y [get xmpu yc]
    via 2 $track(up_su) [get xmpu yc]
    bar xmpu 0 0 $track(up_su)

    set y [bar xmpu 1 0 [expr {[lindex [get xmpu ring] 0] - 0.005}] $track(col_vdd)]
    tie xmpu l $y
    stack $track(col_vdd) $y 2 4
    vwire m2 $track(col_vss) [gy xmpu 1] 211.5
    stack $track(col_vss) 211.5 2 4

    set y [bar xmdet 1 -0.6 $track(col_vss)]
    bar xmkick 1 -0.6 $track(col_vss)
    tie xmdet l $y
    tie xmkick l $y
    stack $track(col_vss) $y 2 4

    # ---- Rails and top pins ----

    # VDD enters on the axis, so that both loads see the same rail drop
    hwire m3 -$track(side) $track(side) $track(rail_vdd) 2.0
    hwire m3 -98.02 98.02 $track(rail_vss) 1.0
    via 3 $track(col_vdd) $track(rail_vdd)
    via 3 $track(col_vss) $track(rail_vss) 0.6 0.6
    via 3 0 $track(rail_vdd) 0.6 0.6
    vwire m4 0 $track(rail_vdd) $track(top) 1.0
    vwire m4 $track(col_vss) $track(rail_vss) $track(top) 1.0
    vwire m4 $track(up_ib) 214.5 $track(top) 1.0
    foreach {port x} [list VDD 0 VSS $track(col_vss) IB $track(up_ib)] {
        pin $port m4 [expr {$x - 0.5}] [expr {$track(top) - 1.0}] [expr {$x + 0.5}] $track(top)
    }
}

# Metal1 strap from a device's guard ring to the ring of the load beside it
proc periph::strap {name load} {
    lassign [get $name ring] x1 y1 x2 y2
    lassign [get $load ring] l1 m1 l2 m2
    set y [get $name yc]
    if {$l1 < $x1} {
        rect m1 [expr {$l2 - 0.08}] [expr {$y - 0.15}] [expr {$x1 + 0.08}] [expr {$y + 0.15}]
    } else {
        rect m1 [expr {$x2 - 0.08}] [expr {$y - 0.15}] [expr {$l1 + 0.08}] [expr {$y + 0.15}]
    }
}

namespace eval top {}

# lower-left corner of a cell as Magic sees it
proc top::corner {cell} {
    load $cell
    select top cell
    lassign [box values] x1 y1
    return [list $x1 $y1]
}

proc top::place {cell x y} {
    lassign [corner $cell] x1 y1
    load brokaw
    box [format %.3fum [expr {$x + $x1}]] [format %.3fum [expr {$y + $y1}]] \
        [format %.3fum [expr {$x + $x1}]] [format %.3fum [expr {$y + $y1}]]
    getcell $cell
}

proc top::via {n x1 y1 x2 y2} {
    rect m$n $x1 $y1 $x2 $y2
    rect m[expr {$n + 1}] $x1 $y1 $x2 $y2
    rect via$n [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

proc draw_brokaw {} {
    set gap 20.0

    draw_core
    draw_periphery
    load brokaw
    box values 0 0 0 0

    # core with its axis at x = 0, periphery above
    top::place bg_core 0 0
    lassign [top::corner bg_core] x1 y1
    load bg_core
    select top cell
    set core_top [lindex [box values] 3]
    set y0 [expr {$core_top + $gap}]
    top::place bg_periph 0 $y0
    load bg_periph
    select top cell
    set periph_top [expr {$y0 + [lindex [box values] 3]}]
    load brokaw

    # collectors: core Metal2 stubs out to the cascode sources on Metal3
    set yc [expr {$core_top + 5.0}]
    foreach {side xc xp} {-1 8.0 60.69 1 8.0 60.69} {
        set a [expr {$side * $xc}]
        set b [expr {$side * $xp}]
        rect m2 [expr {$a - 0.5}] [expr {$core_top - 0.5}] [expr {$a + 0.5}] [expr {$yc + 1.0}]
        rect m2 [expr {min($a, $b) - 0.5}] $yc [expr {max($a, $b) + 0.5}] [expr {$yc + 1.0}]
        top::via 2 [expr {$b - 0.5}] $yc [expr {$b + 0.5}] [expr {$yc + 1.0}]
        rect m3 [expr {$b - 0.5}] $yc [expr {$b + 0.5}] [expr {$y0 + 1.0}]
    }

    # bases and amplifier output: two pins, joined one level up
    rect m2 -0.5 [expr {$core_top - 0.5}] 0.5 [expr {$core_top + 9.0}]
    pin VB m2 -0.5 [expr {$core_top + 7.0}] 0.5 [expr {$core_top + 9.0}]
    rect m3 1.1 [expr {$core_top + 12.0}] 1.7 [expr {$y0 + 1.0}]
    pin VBG m3 1.1 [expr {$core_top + 12.0}] 1.7 [expr {$core_top + 14.0}]

    # supply and bias pins on the periphery's top edge
    pin VDD m4 -0.5 [expr {$periph_top - 1.0}] 0.5 $periph_top
    pin IB m4 22.8 [expr {$periph_top - 1.0}] 23.8 $periph_top

    # VSS of the periphery on its own strap round the right side to the core's
    # star point, so that no amplifier current flows in R1's return
    set xs 110.0
    rect m4 41.5 [expr {$periph_top - 1.0}] 42.5 [expr {$periph_top + 6.0}]
    rect m4 41.5 [expr {$periph_top + 1.0}] [expr {$xs + 5.0}] [expr {$periph_top + 6.0}]
    rect m4 $xs -6.0 [expr {$xs + 5.0}] [expr {$periph_top + 6.0}]
    top::via 3 $xs -6.0 [expr {$xs + 5.0}] -1.0
    rect m3 2.0 -6.0 [expr {$xs + 5.0}] -1.0
    rect m3 2.0 -6.0 10.0 0.5
    pin VSS m3 2.0 -6.0 10.0 -1.0
}

# ==============================================================================
# Build
# ==============================================================================

box values 0 0 0 0
draw_brokaw
load brokaw
select top cell
gds write brokaw_magic.gds
quit -noprompt
