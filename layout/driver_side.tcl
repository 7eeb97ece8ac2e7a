# One side of the SST driver: 64 legs in eight columns, the two pre-driver
# trees, the pad straps and the pad with its ESD. Run by make layout in build/layout.

# boxes and rectangles in um, on Magic's 5 nm grid
proc um_box {x0 y0 x1 y1} {
    set box {}
    foreach value [list $x0 $y0 $x1 $y1] {
        lappend box [format %.3fum [expr {round($value * 200) / 200.0}]]
    }
    box values {*}$box
}

proc paint_rect {layer x0 y0 x1 y1} {
    um_box $x0 $y0 $x1 $y1
    paint $layer
}

proc erase_rect {layer x0 y0 x1 y1} {
    um_box $x0 $y0 $x1 $y1
    erase $layer
}

# driver leg

proc leg_box {layer x y halfwidth halfheight} {
    paint_rect $layer [expr {$x - $halfwidth}] [expr {$y - $halfheight}] \
        [expr {$x + $halfwidth}] [expr {$y + $halfheight}]
}

# Contacts from one conductor up to another at (x, y), grown into an array by extra
proc leg_stack {x y from to {extra_x 0} {extra_y 0}} {
    set levels {poly locali metal1 metal2 metal3 metal4}
    set cuts {pc mcon via1 via2 via3}
    set pads {poly {0.165 0.165} locali {0.165 0.1} metal1 {0.16 0.16}
              metal2 {0.185 0.185} metal3 {0.25 0.25} metal4 {0.25 0.25}}
    set cut_sizes {pc 0.085 mcon 0.085 via1 0.13 via2 0.14 via3 0.16}
    set first [lsearch $levels $from]
    set last [lsearch $levels $to]
    if {$last < 4} {
        dict set pads metal2 {0.16 0.16}
    }
    for {set i $first} {$i <= $last} {incr i} {
        set layer [lindex $levels $i]
        lassign [dict get $pads $layer] half_x half_y
        leg_box $layer $x $y [expr {$half_x + $extra_x}] [expr {$half_y + $extra_y}]
    }
    for {set i $first} {$i < $last} {incr i} {
        set cut [lindex $cuts $i]
        set half [dict get $cut_sizes $cut]
        leg_box $cut $x $y [expr {$half + $extra_x}] [expr {$half + $extra_y}]
    }
}

# The generators always draw at the origin, so every device is drawn there
# before anything else nearby exists, then moved into place.
proc leg_place {x y halfwidth halfheight} {
    box values [format %.3fum -$halfwidth] [format %.3fum -$halfheight] \
        [format %.3fum $halfwidth] [format %.3fum $halfheight]
    select area
    move e [format %.3fum $x]
    move n [format %.3fum $y]
    select clear
}

# Stripes alternate drain, source from the left. source_vias as the kit's
# viasrc: "-10" keeps only a short metal1 tab at the top of each source.
proc leg_fet {type x y width {fingers 1} {source_vias 100}} {
    set params [sky130::sky130_fd_pr__${type}_01v8_defaults]
    dict set params w $width
    dict set params l 0.15
    dict set params nf $fingers
    dict set params guard 0
    dict set params topc 0
    dict set params botc 0
    dict set params viagate 0
    dict set params viasrc $source_vias
    sky130::sky130_fd_pr__${type}_01v8_draw $params
    set halfheight [expr {$width / 2.0 + ($fingers > 1 ? 0.6 : 0.4)}]
    leg_place $x $y [expr {0.24 * $fingers + 0.36}] $halfheight
}

proc leg_resistor {x y} {
    set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
    dict set params l 8.15
    dict set params guard 0
    sky130::sky130_fd_pr__res_high_po_1p41_draw $params
    leg_place $x $y 0.8 6.4
}

proc draw_leg {} {
    # Floorplan. Every shape but the buses and the input stubs keeps 0.7 um
    # from the boundary, so that abutted legs stay clean.
    set pitch 1.0
    for {set c 1} {$c <= 15} {incr c} {
        set gate($c) [expr {1.31 + ($c - 1) * $pitch}]
    }
    set x_pull_up [expr {$gate(13) + 0.5}]
    set x_up_resistor 16.0
    set x_down_resistor 18.51
    set x_pad 17.685
    set w 20.12
    set h 14.82
    set y_resistor [expr {$h / 2.0}]
    set y_nmos 5.05
    for {set k 0} {$k < 5} {incr k} {
        set row($k) [expr {$y_nmos + 0.32 + 0.5 * $k}]
    }
    set y_pmos [expr {$row(4) + 0.36}]
    set vss_rail {0.76 1.31}
    set vdd_rail {13.46 14.01}
    set rail_end [expr {$x_up_resistor - 1.0}]

    cellname create driver_leg
    load driver_leg
    box values 0 0 0 0

    # Output devices. Their drains are bare locali with one contact at the
    # top, since metal1 along them beside the source metal1 doubled their
    # load. At L = 0.15 the kit puts gate contacts on alternate finger ends of
    # the pull-up; they are erased and the gates joined below.
    set x_pull_down $gate(13)
    leg_fet pfet $x_pull_up [expr {$y_pmos + 2.0}] 4 3 -10
    leg_fet nfet $x_pull_down [expr {$y_nmos - 1.75}] 3.5 1 -10
    foreach bottom [list [expr {$y_pmos - 0.6}] [expr {$y_pmos + 4.13}]] {
        foreach layer {pc locali poly} {
            erase_rect $layer [expr {$x_pull_up - 1.0}] $bottom \
                [expr {$x_pull_up + 1.0}] [expr {$bottom + 0.47}]
        }
    }
    foreach offset {-0.72 0.24} {
        set x_stripe [expr {$x_pull_up + $offset}]
        paint_rect metal1 [expr {$x_stripe - 0.115}] [expr {$y_pmos + 3.99}] \
            [expr {$x_stripe + 0.115}] [lindex $vdd_rail 1]
    }
    set x_stripe [expr {$x_pull_down - 0.22}]
    paint_rect metal1 [expr {$x_stripe - 0.115}] [lindex $vss_rail 0] \
        [expr {$x_stripe + 0.115}] [expr {$y_nmos - 3.49}]

    # Columns: gate poly, pmos {width left right}, nmos {width left right}, devices
    set columns {
        1  strip {2.5 vdd out}  {1.25 vss out}  {Mtap_p Mtap_n}
        2  strip {2.5 vdd out}  {1.25 vss out}  {Mtap_buf_p Mtap_buf_n}
        3  split {4.5 vdd -}    {3 vss -}       {Mmain_data_p Mpost_data_n}
        4  strip {4.5 - -}      {3.3 - -}       {Mmain_enable_p Mpost_enable_n}
        5  strip {4.5 - -}      {3.3 - -}       {Mpost_enable_p Mmain_enable_n}
        6  split {4.5 - vdd}    {3 - vss}       {Mpost_data_p Mmain_data_n}
        7  strip {1.5 vdd out}  {1.22 vss out}  {Mdata_p Mdata_n}
        8  strip {1 vdd -}      {3.5 vss -}     {Mnand_up_p Mnand_up_n}
        9  strip {5 - vdd}      {3.5 - -}       {Mnand_data_p Mnand_data_n}
        10 strip {5.5 - -}      {1.8 vss -}     {Mnor_data_p Mnor_data_n}
        11 strip {5.5 - vdd}    {0.5 - vss}     {Mnor_down_p Mnor_down_n}
        12 strip {0.42 out vdd} {0.42 out vss}  {Mdown_p Mdown_n}
    }

    # Transistors, rail ties and inverter outputs
    foreach {c poly pmos nmos devices} $columns {
        set x $gate($c)
        lassign $pmos width left right
        leg_fet pfet $x [expr {$y_pmos + $width / 2.0}] $width
        set pwidth($c) $width
        foreach side {-1 1} net [list $left $right] {
            set x_stripe [expr {$x + 0.22 * $side}]
            if {$net eq "vdd"} {
                paint_rect metal1 [expr {$x_stripe - 0.115}] [expr {$y_pmos + $width - 0.01}] \
                    [expr {$x_stripe + 0.115}] [lindex $vdd_rail 1]
            } elseif {$net eq "out"} {
                paint_rect metal1 [expr {$x_stripe - 0.115}] [expr {$y_nmos - 0.2}] \
                    [expr {$x_stripe + 0.115}] [expr {$y_pmos + 0.2}]
            }
        }
        if {$nmos ne ""} {
            lassign $nmos width left right
            leg_fet nfet $x [expr {$y_nmos - $width / 2.0}] $width
            set nwidth($c) $width
            foreach side {-1 1} net [list $left $right] {
                set x_stripe [expr {$x + 0.22 * $side}]
                if {$net eq "vss"} {
                    paint_rect metal1 [expr {$x_stripe - 0.115}] [lindex $vss_rail 0] \
                        [expr {$x_stripe + 0.115}] [expr {$y_nmos - $width + 0.01}]
                }
            }
        }
        if {$poly eq "strip"} {
            paint_rect poly [expr {$x - 0.075}] $y_nmos [expr {$x + 0.075}] $y_pmos
        }
    }

    # Output resistors
    leg_resistor $x_up_resistor $y_resistor
    leg_resistor $x_down_resistor $y_resistor

    # Nodes shared by neighbouring columns
    foreach c {3 4 5 8 10} {
        set next [expr {$c + 1}]
        set top [expr {$y_pmos + min($pwidth($c), $pwidth($next))}]
        paint_rect metal1 [expr {$gate($c) + 0.105}] $y_pmos [expr {$gate($next) - 0.105}] $top
        set bottom [expr {$y_nmos - min($nwidth($c), $nwidth($next))}]
        paint_rect metal1 [expr {$gate($c) + 0.105}] $bottom [expr {$gate($next) - 0.105}] $y_nmos
    }

    # Substrate and well taps, stopped short of the resistors (poly.9, rpm)
    paint_rect psd 0.83 0.83 [expr {$rail_end - 0.2}] 1.24
    paint_rect psc 0.95 0.95 [expr {$rail_end - 0.32}] 1.12
    paint_rect locali 0.87 0.95 [expr {$rail_end - 0.24}] 1.12
    paint_rect mcon 1.0 0.95 [expr {$rail_end - 0.37}] 1.12
    paint_rect metal1 0.76 [lindex $vss_rail 0] $rail_end [lindex $vss_rail 1]
    paint_rect nwell 0.765 [expr {$y_pmos - 0.18}] [expr {$x_pull_up + 1.085}] [expr {$h - 0.7}]
    paint_rect nsd 0.96 13.53 [expr {$rail_end - 0.3}] 13.94
    paint_rect nsc 1.08 13.65 [expr {$rail_end - 0.42}] 13.82
    paint_rect locali 1.0 13.65 [expr {$rail_end - 0.34}] 13.82
    paint_rect mcon 1.13 13.65 [expr {$rail_end - 0.47}] 13.82
    paint_rect metal1 0.76 [lindex $vdd_rail 0] $rail_end [lindex $vdd_rail 1]

    # tap
    set x [expr {$gate(1) - 0.44}]
    paint_rect metal2 0 [expr {$row(1) - 0.15}] [expr {$x + 0.16}] [expr {$row(1) + 0.15}]
    leg_stack $x $row(1) locali metal2
    paint_rect locali [expr {$x - 0.085}] [expr {$row(1) - 0.1}] $gate(1) [expr {$row(1) + 0.1}]
    leg_stack $gate(1) $row(1) poly locali

    # tap_b to the buffer and the post enables
    leg_box mcon [expr {$gate(1) + 0.22}] $row(2) 0.085 0.085
    paint_rect locali [expr {$gate(1) + 0.135}] [expr {$row(2) - 0.1}] $gate(5) [expr {$row(2) + 0.1}]
    leg_stack $gate(2) $row(2) poly locali
    leg_stack $gate(5) $row(2) poly locali

    # tap_buf to the main enables
    leg_box mcon [expr {$gate(2) + 0.22}] $row(3) 0.085 0.085
    paint_rect locali [expr {$gate(2) + 0.135}] [expr {$row(3) - 0.1}] $gate(4) [expr {$row(3) + 0.1}]
    leg_stack $gate(4) $row(3) poly locali

    # d_main and d_post, each on a pmos gate in one column and an nmos gate in the other
    foreach c {3 6} {
        paint_rect metal3 [expr {$gate($c) - 0.3}] 0 [expr {$gate($c) + 0.3}] $h
        paint_rect poly [expr {$gate($c) - 0.075}] $row(4) [expr {$gate($c) + 0.075}] $y_pmos
        leg_stack $gate($c) $row(4) poly metal3
    }
    foreach {from to k} {3 6 1 6 3 0} {
        leg_stack $gate($from) $row($k) metal2 metal3
        paint_rect metal2 $gate(3) [expr {$row($k) - 0.1}] $gate(6) [expr {$row($k) + 0.1}]
        paint_rect poly [expr {$gate($to) - 0.075}] $y_nmos [expr {$gate($to) + 0.075}] $row($k)
        leg_stack $gate($to) $row($k) poly metal2
    }

    # data_b across the channel to the data inverter
    set x [expr {$gate(4) + 0.5}]
    paint_rect metal1 [expr {$x - 0.15}] [expr {$y_nmos - 0.2}] [expr {$x + 0.15}] [expr {$y_pmos + 0.2}]
    leg_box mcon $x $row(3) 0.085 0.085
    paint_rect locali [expr {$x - 0.085}] [expr {$row(3) - 0.1}] $gate(7) [expr {$row(3) + 0.1}]
    leg_stack $gate(7) $row(3) poly locali

    # data to the nand and the nor
    leg_box mcon [expr {$gate(7) + 0.22}] $row(1) 0.085 0.085
    paint_rect locali [expr {$gate(7) + 0.135}] [expr {$row(1) - 0.1}] $gate(9) [expr {$row(1) + 0.1}]
    leg_stack $gate(9) $row(1) poly locali
    paint_rect poly $gate(9) [expr {$row(1) - 0.165}] $gate(10) [expr {$row(1) + 0.165}]

    # up
    paint_rect metal2 0 [expr {$row(2) - 0.15}] $gate(8) [expr {$row(2) + 0.15}]
    leg_stack $gate(8) $row(2) poly metal2

    # down and down_b
    set x [expr {$gate(12) + 0.45}]
    paint_rect metal2 0 [expr {$row(3) - 0.15}] $x [expr {$row(3) + 0.15}]
    leg_stack $x $row(3) locali metal2
    paint_rect locali $gate(12) [expr {$row(3) - 0.1}] $x [expr {$row(3) + 0.1}]
    leg_stack $gate(12) $row(3) poly locali
    set x [expr {$gate(12) - 0.22}]
    leg_box mcon $x $row(2) 0.085 0.085
    paint_rect locali $gate(11) [expr {$row(2) - 0.1}] [expr {$x + 0.085}] [expr {$row(2) + 0.1}]
    leg_stack $gate(11) $row(2) poly locali

    # gate_up to the pull-up gates
    set xhigh [expr {$gate(8) + 0.5}]
    set xlow [expr {$gate(9) + 0.22}]
    paint_rect metal1 [expr {$xhigh - 0.15}] [expr {$row(4) - 0.16}] [expr {$xhigh + 0.15}] [expr {$y_pmos + 0.2}]
    paint_rect metal1 [expr {$xlow - 0.115}] [expr {$y_nmos - 0.2}] [expr {$xlow + 0.115}] [expr {$row(4) + 0.16}]
    leg_stack $xhigh $row(4) metal1 metal2
    leg_stack $xlow $row(4) metal1 metal2
    paint_rect metal2 $xhigh [expr {$row(4) - 0.1}] $x_pull_up [expr {$row(4) + 0.1}]
    foreach offset {-0.48 0 0.48} {
        set x [expr {$x_pull_up + $offset}]
        paint_rect poly [expr {$x - 0.075}] $row(4) [expr {$x + 0.075}] $y_pmos
    }
    paint_rect poly [expr {$x_pull_up - 0.645}] [expr {$row(4) - 0.165}] \
        [expr {$x_pull_up + 0.645}] [expr {$row(4) + 0.165}]
    leg_stack $x_pull_up $row(4) poly metal2

    # gate_down to the pull-down gate
    set xhigh [expr {$gate(10) - 0.22}]
    set xlow [expr {$gate(10) + 0.5}]
    paint_rect metal1 [expr {$xhigh - 0.115}] [expr {$row(0) - 0.16}] [expr {$xhigh + 0.115}] [expr {$y_pmos + 0.2}]
    paint_rect metal1 [expr {$xlow - 0.15}] [expr {$y_nmos - 0.2}] [expr {$xlow + 0.15}] [expr {$row(0) + 0.16}]
    leg_stack $xhigh $row(0) metal1 metal2
    leg_stack $xlow $row(0) metal1 metal2
    paint_rect metal2 $xhigh [expr {$row(0) - 0.1}] $gate(13) [expr {$row(0) + 0.1}]
    paint_rect poly [expr {$gate(13) - 0.075}] $y_nmos [expr {$gate(13) + 0.075}] $row(0)
    leg_stack $gate(13) $row(0) poly metal2

    # pull_up to the top of its resistor, metal2 over the middle vdd stripe
    set y [expr {$y_pmos + 3.66}]
    set x_left [expr {$x_pull_up - 0.24}]
    set x_right [expr {$x_pull_up + 0.72}]
    leg_stack $x_left $y metal1 metal2
    leg_stack $x_right $y metal1 metal2
    paint_rect metal2 $x_left [expr {$y - 0.15}] $x_right [expr {$y + 0.15}]
    paint_rect metal1 [expr {$x_right - 0.16}] [expr {$y - 0.15}] $x_up_resistor [expr {$y + 0.15}]

    # pull_down to the foot of its resistor, across the other resistor's body
    set x [expr {$x_pull_down + 0.22}]
    set y [expr {$y_nmos - 0.4}]
    paint_rect metal1 [expr {$x - 0.115}] [expr {$y - 0.15}] [expr {$x_down_resistor + 0.15}] [expr {$y + 0.15}]
    paint_rect metal1 [expr {$x_down_resistor - 0.15}] [expr {$y_resistor - 4.3}] \
        [expr {$x_down_resistor + 0.15}] [expr {$y + 0.15}]

    # pad, vdd and vss buses
    paint_rect metal4 [expr {$x_pad - 1.5}] 0 [expr {$x_pad + 1.5}] $h
    leg_stack [expr {$x_up_resistor + 0.2}] [expr {$y_resistor - 5.45}] metal1 metal4 0.25 0.25
    leg_stack $x_down_resistor [expr {$y_resistor + 5.45}] metal1 metal4 0.25 0.25
    set x_vss [expr {$x_pad - 5.3}]
    set x_vdd [expr {$x_pad - 3.5}]
    foreach {x rail} [list $x_vss $vss_rail $x_vdd $vdd_rail] {
        paint_rect metal4 [expr {$x - 0.75}] 0 [expr {$x + 0.75}] $h
        leg_stack $x [expr {([lindex $rail 0] + [lindex $rail 1]) / 2.0}] metal1 metal4 0.4 0
    }

    # Ports
    set pins [dict create w $w h $h]
    foreach {name x} [list d_main $gate(3) d_post $gate(6)] {
        dict set pins $name [list metal3 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] $h]
    }
    foreach {name k} {tap 1 up 2 down 3} {
        dict set pins $name [list metal2 0 [expr {$row($k) - 0.15}] 1.0 [expr {$row($k) + 0.15}]]
    }
    foreach {name x half} [list pad $x_pad 1.5 vdd $x_vdd 0.75 vss $x_vss 0.75] {
        dict set pins $name [list metal4 [expr {$x - $half}] 0 [expr {$x + $half}] $h]
    }
    set index 0
    foreach name {d_main d_post tap up down pad vdd vss} {
        set rect [lmap v [dict get $pins $name] {
            expr {[string is double $v] ? [format %.3f $v] : $v}
        }]
        dict set pins $name $rect
        lassign $rect layer x0 y0 x1 y1
        box values ${x0}um ${y0}um ${x1}um ${y1}um
        label $name c $layer
        port make [incr index]
    }
    property FIXED_BBOX [format "0 0 %d %d" [expr {round($w * 200)}] [expr {round($h * 200)}]]
    box values 0 0 [format %.3fum $w] [format %.3fum $h]
    set ::leg_pins $pins
}

# pre-driver and pad load

# pre-driver and pad load



# kind is via1, via2 or via3, size the smallest the kit helper accepts
proc via_um {kind x y} {
    set half [dict get {via1 0.13 via2 0.14 via3 0.16} $kind]
    um_box [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    sky130::${kind}_draw
}

# The generators always draw at the origin, so each device is drawn in a
# scratch cell, placed, and flattened in place.
proc device_um {parent generator x y settings} {
    set params [sky130::sky130_fd_pr__${generator}_defaults]
    foreach {key value} $settings {
        dict set params $key $value
    }
    cellname create pre_scratch_device
    load pre_scratch_device
    sky130::sky130_fd_pr__${generator}_draw $params
    load $parent
    box values 0 0 0 0
    getcell pre_scratch_device child 0 0 parent ${x}um ${y}um
    flatten -doinplace
    select clear
    cellname delete pre_scratch_device
}

proc pin_um {name layer x0 y0 x1 y1} {
    paint_rect $layer $x0 $y0 $x1 $y1
    label $name center $layer
    port make
    return [list $layer $x0 $y0 $x1 $y1]
}

proc finish_cell {w h} {
    select top cell
    property FIXED_BBOX "0 0 [expr {round($w * 200)}] [expr {round($h * 200)}]"
    select clear
}

proc draw_predriver {} {
    set w 8.5
    set h 7.05
    set nmos_top 2.70
    set pmos_bottom 3.30
    set first_x 1.95
    set second_x 5.0
    set middle_x 2.66
    set out_x0 7.25
    set out_x1 7.8
    set gap_y 2.98
    set ptap_y 1.0
    set ntap_y 6.025

    set cell predriver
    cellname create $cell
    load $cell
    box values 0 0 0 0

    # transistors, fingers aligned so the gate pads meet between rows
    device_um $cell nfet_01v8 $first_x [expr {$nmos_top - 0.5}] {w 1.0 l 0.15 nf 2 guard 0}
    device_um $cell nfet_01v8 $second_x [expr {$nmos_top - 0.45}] {w 0.9 l 0.15 nf 8 guard 0}
    device_um $cell pfet_01v8 $first_x [expr {$pmos_bottom + 1.0}] {w 2.0 l 0.15 nf 2 guard 0}
    device_um $cell pfet_01v8 $second_x [expr {$pmos_bottom + 0.875}] {w 1.75 l 0.15 nf 8 guard 0}

    # The generator's well reaches 0.5 um below the pfets, too near the nfets,
    # so it is cut back and redrawn as one well for both stages.
    erase_rect nwell 0 0 $w [expr {$pmos_bottom - 0.22}]
    paint_rect nwell 0.7 [expr {$pmos_bottom - 0.22}] [expr {$w - 0.7}] 6.35

    # gate bars and straps
    foreach {x fingers} [list $first_x 2 $second_x 8] {
        set reach [expr {0.24 * ($fingers - 1) + 0.165}]
        paint_rect poly [expr {$x - $reach}] 2.81 [expr {$x + $reach}] 3.20
        paint_rect li [expr {$x - $reach}] 2.89 [expr {$x + $reach}] 3.065
    }
    paint_rect m1 0.87 2.855 [expr {$first_x + 0.385}] 3.10
    via_um via1 1.05 $gap_y
    paint_rect m1 [expr {$middle_x - 0.18}] 2.855 [expr {$second_x + 1.92 + 0.145}] 3.10
    paint_rect m1 [expr {$first_x - 0.625}] 1.31 [expr {$first_x + 0.625}] 1.54
    paint_rect m1 [expr {$second_x - 2.065}] 1.41 [expr {$second_x + 2.065}] 1.64
    paint_rect m1 [expr {$first_x - 0.625}] 5.505 [expr {$first_x + 0.625}] 5.735
    paint_rect m1 [expr {$second_x - 2.065}] 5.255 [expr {$second_x + 2.065}] 5.485

    # substrate and well taps
    um_box 0.95 [expr {$ptap_y - 0.085}] [expr {$w - 0.95}] [expr {$ptap_y + 0.085}]
    sky130::subconn_draw
    paint_rect mcon 1.0 [expr {$ptap_y - 0.085}] [expr {$w - 1.0}] [expr {$ptap_y + 0.085}]
    paint_rect m1 0.9 [expr {$ptap_y - 0.15}] [expr {$w - 0.9}] [expr {$ptap_y + 0.15}]
    paint_rect nsc 1.05 [expr {$ntap_y - 0.085}] [expr {$w - 1.05}] [expr {$ntap_y + 0.085}]
    paint_rect li 0.97 [expr {$ntap_y - 0.085}] [expr {$w - 0.97}] [expr {$ntap_y + 0.085}]
    paint_rect nsd 0.93 [expr {$ntap_y - 0.085}] [expr {$w - 0.93}] [expr {$ntap_y + 0.085}]
    paint_rect mcon 1.1 [expr {$ntap_y - 0.085}] [expr {$w - 1.1}] [expr {$ntap_y + 0.085}]
    paint_rect m1 0.9 [expr {$ntap_y - 0.15}] [expr {$w - 0.9}] [expr {$ntap_y + 0.15}]

    # sources down to vss and up to vdd
    set sources [list $first_x -0.48 1.0 2.0  $first_x 0.48 1.0 2.0]
    foreach k {-4 -2 0 2 4} {
        lappend sources $second_x [expr {0.48 * $k}] 0.9 1.75
    }
    foreach {center offset nmos_w pmos_w} $sources {
        set x [expr {$center + $offset}]
        set nmos_via [expr {$nmos_top - $nmos_w + 0.17}]
        set pmos_via [expr {$pmos_bottom + $pmos_w - 0.17}]
        via_um via1 $x $nmos_via
        via_um via1 $x $ptap_y
        via_um via2 $x $ptap_y
        paint_rect m2 [expr {$x - 0.13}] $ptap_y [expr {$x + 0.13}] $nmos_via
        via_um via1 $x $pmos_via
        via_um via1 $x $ntap_y
        via_um via2 $x $ntap_y
        paint_rect m2 [expr {$x - 0.13}] $pmos_via [expr {$x + 0.13}] $ntap_y
    }

    # drains: middle from the first stage, out from the second
    set drains [list $first_x]
    foreach k {-3 -1 1 3} {
        lappend drains [expr {$second_x + 0.48 * $k}]
    }
    foreach x $drains {
        via_um via1 $x [expr {$nmos_top - 0.17}]
        via_um via1 $x [expr {$pmos_bottom + 0.17}]
        paint_rect m2 [expr {$x - 0.13}] [expr {$nmos_top - 0.17}] [expr {$x + 0.13}] [expr {$pmos_bottom + 0.17}]
    }
    paint_rect m2 [expr {$first_x - 0.13}] 2.85 [expr {$middle_x + 0.13}] 3.11
    via_um via1 $middle_x $gap_y
    paint_rect m2 [expr {$second_x - 1.57}] 2.85 $out_x1 3.11

    # power rails
    paint_rect m3 0 0 $w 1.3
    paint_rect m3 0 5.75 $w $h

    # pins
    set pins [dict create w $w h $h]
    dict set pins in [pin_um in m2 0 2.81 1.18 3.15]
    dict set pins out [pin_um out m2 $out_x0 2.85 $out_x1 $h]
    dict set pins vdd [pin_um vdd m3 0 5.75 $w $h]
    dict set pins vss [pin_um vss m3 0 0 $w 1.3]
    set ::predriver_pins $pins
    finish_cell $w $h
}

# contacts stacked from the diode metal up to the pad spine
proc pad_stack_um {x0 y0 x1 y1} {
    foreach layer {via1 via2 via3} {
        paint_rect $layer $x0 $y0 $x1 $y1
    }
    paint_rect m2 [expr {$x0 - 0.05}] [expr {$y0 - 0.05}] [expr {$x1 + 0.05}] [expr {$y1 + 0.05}]
    paint_rect m3 [expr {$x0 - 0.05}] [expr {$y0 - 0.05}] [expr {$x1 + 0.05}] [expr {$y1 + 0.05}]
}

proc rail_stack_um {x0 y0 x1 y1} {
    paint_rect via1 $x0 $y0 $x1 $y1
    paint_rect via2 $x0 $y0 $x1 $y1
    paint_rect m2 [expr {$x0 - 0.05}] [expr {$y0 - 0.05}] [expr {$x1 + 0.05}] [expr {$y1 + 0.05}]
}

proc draw_esd_pad {} {
    set w 15.3
    set h 23.95
    set center 7.65
    set pd2nw_y 4.53
    set pw2nd_y 10.64
    set mim_y 18.75
    set spine_x0 6.05
    set spine_x1 9.25

    set cell esd_pad
    cellname create $cell
    load $cell
    box values 0 0 0 0

    # Both diodes are split in two fingers with the same summed area and perimeter.
    # The pd2nw outer ring and the pw2nd lower ring share one row.
    device_um $cell diode_pd2nw_05v5 $center $pd2nw_y {w 11.135 l 1.615 ny 2}
    device_um $cell diode_pw2nd_05v5 $center $pw2nd_y {w 9.31 l 1.29 ny 2}
    device_um $cell cap_mim_m3_1 $center $mim_y {w 8.6 l 8.6}

    # metal on the substrate rings
    foreach {x0 y0 x1 y1} [list \
        0.88 1.05 1.05 8.18  14.25 1.05 14.42 8.18 \
        1.05 1.05 14.25 1.22  1.05 8.01 14.25 8.18 \
        2.485 8.18 2.655 13.10  12.645 8.18 12.815 13.10 \
        2.485 13.10 12.815 13.27] {
        paint_rect mcon $x0 $y0 $x1 $y1
        paint_rect m1 [expr {$x0 - 0.06}] [expr {$y0 - 0.06}] [expr {$x1 + 0.06}] [expr {$y1 + 0.06}]
    }
    paint_rect m1 2.425 13.0 12.875 13.37

    # metal on the n-well ring rows between the pd2nw fingers
    foreach row {-0.405 0.405} {
        set y [expr {$pd2nw_y + $row}]
        paint_rect mcon 2.1 [expr {$y - 0.085}] 13.2 [expr {$y + 0.085}]
    }
    paint_rect m1 2.0 4.01 13.3 5.05

    # rails
    paint_rect m3 0 3.78 $w 5.28
    rail_stack_um 2.1 4.06 13.2 5.0
    paint_rect m3 0 12.95 $w 14.45
    rail_stack_um 2.9 13.04 12.4 13.33

    # pad spine and its stacks onto the four diode fingers
    paint_rect m4 $spine_x0 [expr {$pd2nw_y - 2.5}] $spine_x1 $h
    foreach {base low high} [list $pd2nw_y -2.37 -1.20  $pd2nw_y 1.20 2.37 \
                                  $pw2nd_y -1.96 -0.90  $pw2nd_y 0.90 1.86] {
        pad_stack_um [expr {$spine_x0 + 0.1}] [expr {$base + $low}] [expr {$spine_x1 - 0.1}] [expr {$base + $high}]
    }

    # pins
    set pins [dict create w $w h $h]
    dict set pins pad [pin_um pad m4 $spine_x0 [expr {$h - 1.0}] $spine_x1 $h]
    dict set pins vdd [pin_um vdd m3 0 3.78 $w 5.28]
    dict set pins vss [pin_um vss m3 0 12.95 $w 14.45]
    set ::esd_pad_pins $pins
    finish_cell $w $h
}

# side
# rectangles and vias, in um

# Via between metal$lower and metal[lower+1], centred on x y, with its pads.
proc side_via {lower x y {size 0.5}} {
    set cut [dict get {1 via1 2 via2 3 via3 4 via4} $lower]
    if {$lower == 4} {set size [expr {max($size, 1.2)}]}
    set below [expr {$size / 2.0 + ($lower == 4 ? 0.0 : 0.09)}]
    set above [expr {$size / 2.0 + ($lower == 4 ? 0.15 : 0.09)}]
    set half [expr {$size / 2.0}]
    paint_rect metal$lower [expr {$x - $below}] [expr {$y - $below}] [expr {$x + $below}] [expr {$y + $below}]
    paint_rect metal[expr {$lower + 1}] [expr {$x - $above}] [expr {$y - $above}] [expr {$x + $above}] [expr {$y + $above}]
    paint_rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc side_pin_rect {pins name} {lrange [dict get $pins $name] 1 4}
proc side_pin_layer {pins name} {lindex [dict get $pins $name] 0}
proc side_pin_mid_x {pins name} {
    lassign [side_pin_rect $pins $name] x0 y0 x1 y1
    expr {($x0 + $x1) / 2.0}
}
proc side_pin_mid_y {pins name} {
    lassign [side_pin_rect $pins $name] x0 y0 x1 y1
    expr {($y0 + $y1) / 2.0}
}

# A top-cell shape under a port label: Magic names the net from it.
proc side_port_label {name pins cell_x cell_y index} {
    lassign [side_pin_rect $pins [lindex [split $name {[}] 0]] x0 y0 x1 y1
    set layer [side_pin_layer $pins [lindex [split $name {[}] 0]]
    set x0 [expr {$cell_x + $x0}]
    set y0 [expr {$cell_y + $y0}]
    set x1 [expr {$cell_x + $x1}]
    set y1 [expr {$cell_y + $y1}]
    paint_rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
}

proc side_place {cell x y {orientation 0}} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell $orientation child 0 0 parent ${x}um ${y}um
}

# Two jog levels for the branch outputs: the order whose met2 runs do not cross.
proc side_crosses {horizontal_x0 horizontal_x1 horizontal_y vertical_x vertical_y0 vertical_y1} {
    set low [expr {min($horizontal_x0, $horizontal_x1) - 0.5}]
    set high [expr {max($horizontal_x0, $horizontal_x1) + 0.5}]
    expr {$vertical_x > $low && $vertical_x < $high && $horizontal_y > $vertical_y0 - 0.5 && $horizontal_y < $vertical_y1 + 0.5}
}

proc draw_side {} {
    set leg $::leg_pins
    set pre $::predriver_pins
    set esd $::esd_pad_pins
    set leg_w [dict get $leg w]
    set leg_h [dict get $leg h]
    set pre_w [dict get $pre w]
    set pre_h [dict get $pre h]

    load driver_side -silent
    select top cell
    edit

    # floorplan
    set gap 3.0
    set pitch [expr {$leg_w + $gap}]
    set pre_gap 2.0
    set main_offset 1.5
    set post_offset [expr {$main_offset + $pre_w + $pre_gap}]
    if {$post_offset + $pre_w > $pitch} {error "two branch predrivers do not fit under a column"}
    set jog_zone 4.0
    set tree_zone 9.0
    set rail_w 3.0
    set bottom 0.0
    set vss_rail_y $bottom
    set vdd_rail_y [expr {$vss_rail_y + $rail_w + 2.0}]
    set root_y [expr {$vdd_rail_y + $rail_w + 3.0}]
    set branch_y [expr {$root_y + $pre_h + $tree_zone}]
    set column_y [expr {$branch_y + $pre_h + $jog_zone}]
    set column_top [expr {$column_y + 8 * $leg_h}]
    set width [expr {8 * $pitch - $gap}]

    # leg columns, eight legs each
    for {set column 0} {$column < 8} {incr column} {
        for {set row 0} {$row < 8} {incr row} {
            set index [expr {8 * $column + $row}]
            set x [expr {$column * $pitch}]
            set y [expr {$column_y + $row * $leg_h}]
            side_place driver_leg $x $y
            foreach port {tap up down} offset {2 66 130} {
                side_port_label "$port\[$index\]" $leg $x $y [expr {$offset + 63 - $index}]
            }
        }
    }

    # branch predrivers under each column
    foreach stream {main post} {
        set offset [set ${stream}_offset]
        for {set column 0} {$column < 8} {incr column} {
            side_place predriver [expr {$column * $pitch + $offset}] $branch_y
        }
    }

    # branch outputs onto the column buses
    set pre_top [expr {$branch_y + $pre_h}]
    set levels [list [expr {$column_y - 1.0}] [expr {$column_y - 2.5}]]
    for {set column 0} {$column < 8} {incr column} {
        set x [expr {$column * $pitch}]
        foreach stream {main post} {
            set out($stream) [expr {$x + [set ${stream}_offset] + [side_pin_mid_x $pre out]}]
            set bus($stream) [expr {$x + [side_pin_mid_x $leg d_$stream]}]
        }
        set order {main post}
        foreach {first second} $levels break
        if {[side_crosses $out(main) $bus(main) $first $out(post) $pre_top $second] ||
            [side_crosses $out(post) $bus(post) $second $out(main) $pre_top $first]} {
            set order {post main}
        }
        foreach stream $order level $levels {
            set bus_half [expr {max(0.3, ([lindex [side_pin_rect $leg d_$stream] 2] - [lindex [side_pin_rect $leg d_$stream] 0]) / 2.0)}]
            paint_rect metal2 [expr {$out($stream) - 0.25}] [expr {$pre_top - 0.1}] [expr {$out($stream) + 0.25}] [expr {$level + 0.25}]
            paint_rect metal2 [expr {min($out($stream), $bus($stream)) - 0.25}] [expr {$level - 0.25}] [expr {max($out($stream), $bus($stream)) + 0.25}] [expr {$level + 0.25}]
            paint_rect metal3 [expr {$bus($stream) - $bus_half}] [expr {$level - 0.3}] [expr {$bus($stream) + $bus_half}] [expr {$column_y + 0.1}]
            side_via 2 $bus($stream) $level
        }
    }

    # matched fan-out trees: three levels of halving spans, so every branch
    # input is the same wire length from its root
    set tracks(main) [list [expr {$branch_y - 7.5}] [expr {$branch_y - 5.1}] [expr {$branch_y - 2.7}]]
    set tracks(post) [list [expr {$branch_y - 6.3}] [expr {$branch_y - 3.9}] [expr {$branch_y - 1.5}]]
    set in_y [expr {$branch_y + [side_pin_mid_y $pre in]}]
    foreach stream {main post} {
        set offset [set ${stream}_offset]
        lassign $tracks($stream) level1 level2 level3
        set leaves {}
        for {set column 0} {$column < 8} {incr column} {
            set x [expr {$column * $pitch + $offset - 1.0}]
            lappend leaves $x
            paint_rect metal2 [expr {$x - 0.2}] [expr {$level3 - 0.2}] [expr {$x + 0.2}] [expr {$in_y + 0.2}]
            paint_rect metal2 [expr {$x - 0.2}] [expr {$in_y - 0.2}] [expr {$x + 1.3}] [expr {$in_y + 0.2}]
            side_via 2 $x $level3
        }
        set nodes $leaves
        foreach {level upper} [list $level3 "" $level2 $level3 $level1 $level2] {
            set parents {}
            foreach {left right} $nodes {
                paint_rect metal3 [expr {$left - 0.3}] [expr {$level - 0.3}] [expr {$right + 0.3}] [expr {$level + 0.3}]
                set middle [expr {($left + $right) / 2.0}]
                lappend parents $middle
            }
            if {$upper ne ""} {
                foreach node $nodes {
                    paint_rect metal2 [expr {$node - 0.2}] [expr {$level - 0.2}] [expr {$node + 0.2}] [expr {$upper + 0.2}]
                    side_via 2 $node $level
                    side_via 2 $node $upper
                }
            }
            set nodes $parents
        }
        set root($stream) [lindex $nodes 0]
    }

    # roots, each output under its tree's root node
    foreach stream {main post} port {d_main d_post} index {0 1} {
        set x [expr {$root($stream) - [side_pin_mid_x $pre out]}]
        side_place predriver $x $root_y
        lassign $tracks($stream) level1
        paint_rect metal2 [expr {$root($stream) - 0.25}] [expr {$root_y + $pre_h - 0.1}] [expr {$root($stream) + 0.25}] [expr {$level1 + 0.2}]
        side_via 2 $root($stream) $level1
        side_port_label $port [dict replace $pre $port [dict get $pre in]] $x $root_y $index
        set root_x($stream) $x
    }

    # supply rails, with the column buses and predriver rails dropped onto them
    paint_rect metal5 0 $vss_rail_y $width [expr {$vss_rail_y + $rail_w}]
    label vss c metal5
    port make 196
    paint_rect metal5 0 $vdd_rail_y $width [expr {$vdd_rail_y + $rail_w}]
    label vdd c metal5
    port make 195
    set rail_mid(vss) [expr {$vss_rail_y + $rail_w / 2.0}]
    set rail_mid(vdd) [expr {$vdd_rail_y + $rail_w / 2.0}]
    for {set column 0} {$column < 8} {incr column} {
        set x [expr {$column * $pitch}]
        foreach supply {vdd vss} {
            lassign [side_pin_rect $leg $supply] x0 y0 x1 y1
            set x0 [expr {$x + $x0}]
            set x1 [expr {$x + $x1}]
            set middle [expr {($x0 + $x1) / 2.0}]
            paint_rect metal4 $x0 [expr {$rail_mid($supply) - 1.0}] $x1 [expr {$column_y + 0.1}]
            side_via 4 $middle $rail_mid($supply) [expr {min(1.2, $x1 - $x0 - 0.4)}]
            foreach stream {main post} {
                set pre_x [expr {$x + [set ${stream}_offset]}]
                lassign [side_pin_rect $pre $supply] p0 q0 p1 q1
                set rail_y [expr {$branch_y + ($q0 + $q1) / 2.0}]
                if {$x1 < $pre_x + $p0 || $x0 > $pre_x + $p1} {
                    paint_rect metal3 [expr {min($middle, $pre_x + $p0) - 0.4}] [expr {$branch_y + $q0}] [expr {max($middle, $pre_x + $p1) + 0.4}] [expr {$branch_y + $q1}]
                }
                side_via 3 $middle $rail_y 0.4
            }
        }
    }
    # A root takes its supply from a column bus that side_crosses it, else from its own stub.
    foreach stream {main post} {
        foreach supply {vdd vss} {
            lassign [side_pin_rect $pre $supply] p0 q0 p1 q1
            set left [expr {$root_x($stream) + $p0 + 0.5}]
            set right [expr {$root_x($stream) + $p1 - 0.5}]
            set rail_y [expr {$root_y + ($q0 + $q1) / 2.0}]
            set middle [expr {$supply eq "vdd" ? $left + 1.5 : $right - 1.5}]
            set crossing ""
            for {set column 0} {$column < 8} {incr column} {
                lassign [side_pin_rect $leg $supply] x0 y0 x1 y1
                set bus_x [expr {$column * $pitch + ($x0 + $x1) / 2.0}]
                if {$bus_x > $left && $bus_x < $right} {set crossing $bus_x}
            }
            if {$crossing ne ""} {
                side_via 3 $crossing $rail_y 0.4
                continue
            }
            paint_rect metal4 [expr {$middle - 1.0}] [expr {$rail_mid($supply) - 1.0}] [expr {$middle + 1.0}] [expr {$rail_y + 0.5}]
            side_via 3 $middle $rail_y 0.4
            side_via 4 $middle $rail_mid($supply)
        }
    }

    # pad straps: the column pad buses meet in a matched tree above the columns
    set strap 3.0
    set pad_levels [list [expr {$column_top + 15.0}] [expr {$column_top + 9.0}] [expr {$column_top + 3.0}]]
    lassign $pad_levels level1 level2 level3
    set nodes {}
    for {set column 0} {$column < 8} {incr column} {
        lassign [side_pin_rect $leg pad] x0 y0 x1 y1
        set x [expr {$column * $pitch + ($x0 + $x1) / 2.0}]
        lappend nodes $x
        paint_rect metal4 [expr {$column * $pitch + $x0}] [expr {$column_top - 0.1}] [expr {$column * $pitch + $x1}] [expr {$level3 + $strap / 2.0}]
        side_via 4 $x $level3 1.2
    }
    foreach {level upper} [list $level3 "" $level2 $level3 $level1 $level2] {
        set parents {}
        foreach {left right} $nodes {
            paint_rect metal5 [expr {$left - $strap / 2.0}] [expr {$level - $strap / 2.0}] [expr {$right + $strap / 2.0}] [expr {$level + $strap / 2.0}]
            lappend parents [expr {($left + $right) / 2.0}]
        }
        if {$upper ne ""} {
            foreach node $nodes {
                paint_rect metal4 [expr {$node - $strap / 2.0}] [expr {$upper - $strap / 2.0}] [expr {$node + $strap / 2.0}] [expr {$level + $strap / 2.0}]
                side_via 4 $node $level 1.2
                side_via 4 $node $upper 1.2
            }
        }
        set nodes $parents
    }
    set pad_x [lindex $nodes 0]

    # pad and ESD, turned over so its pad pin faces the strap tree
    set esd_w [dict get $esd w]
    set esd_h [dict get $esd h]
    set esd_y [expr {$level1 + 4.0}]
    set esd_x [expr {$pad_x + [side_pin_mid_x $esd pad]}]
    side_place esd_pad $esd_x [expr {$esd_y + $esd_h}] 180
    paint_rect metal4 [expr {$pad_x - $strap / 2.0}] [expr {$level1 - $strap / 2.0}] [expr {$pad_x + $strap / 2.0}] [expr {$esd_y + 0.5}]
    side_via 4 $pad_x $level1 1.2
    paint_rect metal4 [expr {$pad_x - $strap / 2.0}] [expr {$level1 - $strap / 2.0}] [expr {$pad_x + $strap / 2.0}] [expr {$esd_y + 0.5}]
    label pad c metal4
    port make 194

    # ESD rails out to the nearest columns' supply buses, carried up past the straps
    set esd_top [expr {$esd_y + $esd_h}]
    foreach supply {vdd vss} column {3 4} {
        lassign [side_pin_rect $esd $supply] p0 q0 p1 q1
        set y0 [expr {$esd_top - $q1}]
        set y1 [expr {$esd_top - $q0}]
        lassign [side_pin_rect $leg $supply] x0 y0_leg x1 y1_leg
        set x0 [expr {$column * $pitch + $x0}]
        set x1 [expr {$column * $pitch + $x1}]
        set middle [expr {($x0 + $x1) / 2.0}]
        paint_rect metal4 $x0 [expr {$column_top - 0.1}] $x1 $y1
        paint_rect metal3 [expr {min($middle - 1.0, $esd_x - $esd_w)}] $y0 [expr {max($middle + 1.0, $esd_x)}] $y1
        side_via 3 $middle [expr {($y0 + $y1) / 2.0}] 0.8
    }
    return [list $width $esd_top]
}

# The leg generators draw at the origin, so the leg is drawn first in a fresh
# session. Nothing is saved as .mag, so no earlier cell is ever loaded back.
draw_leg
draw_predriver
draw_esd_pad
draw_side
gds write driver_side
quit -noprompt
