# fixed end capacitors, two units a side
set end_p 28.6
set end_n 28.6

# bank units per bit and switch fingers, bit 0 to bit 2
set bank_unit 14.14
set bank_count {1 2 4}
set bank_fingers {8 16 32}
set finger_width 5
set pole_unit 17.3

units internal
snap internal
load murmix_notch

proc um {value} {format %.3fum $value}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# vias from metal $from up to metal $to, with square pads
proc stack {x y from to {pad 0.5}} {
    set cut {1 0.26 2 0.28 3 0.32}
    set h [expr {$pad / 2.0}]
    for {set m $from} {$m <= $to} {incr m} {
        rect metal$m [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    for {set m $from} {$m < $to} {incr m} {
        set c [expr {[dict get $cut $m] / 2.0}]
        rect via$m [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
    }
}

# via1 on a column narrower than the via: widen the metal1 lengthwise
proc column_via {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# generate a device and centre it on x y, mirrored left to right if asked
proc place {device name x y flip args} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}[dict merge [sky130::${device}_defaults] $args]
    select cell $name
    if {$flip} {sideways}
    lassign [select bbox] x1 y1 x2 y2
    move to [um [expr {$x - ($x2 - $x1) / 400.0}]] [um [expr {$y - ($y2 - $y1) / 400.0}]]
    select clear
}

# a MIM cell is w + 1.86 wide with its bottom plate contact on the right
proc half_width {unit} {expr {($unit + 1.86) / 2.0}}
proc half_height {unit} {expr {($unit + 0.4) / 2.0}}

proc ring_centre {fingers} {expr {($fingers - 1) * 0.24 + 0.81}}

# top row: pole units either side of the axis, then two end capacitors a side
set gap 1.2
set pole_half [half_width $pole_unit]
set pole_x [expr {$gap / 2.0 + $pole_half}]
set pole_y [expr {-[half_height $pole_unit]}]
set axis_gap [expr {$gap / 2.0 + 2 * $pole_half + $gap}]
set row_edge [expr {$axis_gap + 4 * [half_width [expr {max($end_p, $end_n)}]] + $gap}]

# switch column, seen from the n side, set by the widest switch
# it ends under the outer end capacitor, with 10.17 um of lanes, bus, ground and resistors besides the switch
set widest_ring [ring_centre [tcl::mathfunc::max {*}$bank_fingers]]
set bank_edge [expr {$row_edge - 2 * $widest_ring - 10.17}]
set switch_half_height [expr {$finger_width / 2.0 + 1.0}]
set via_offset [expr {0.3 * $finger_width}]
set lane_x {}
foreach k {0 1 2} {lappend lane_x [expr {$bank_edge + 0.5 + (2 - $k) * 0.6}]}
set column_x [expr {$bank_edge + 2.26}]
set switch_x [expr {$column_x + $widest_ring}]
set ln_x [expr {$switch_x + $widest_ring + 0.71}]
set vss_x [expr {$ln_x + 0.8}]
set rk_x {}
foreach k {0 1 2} {lappend rk_x [expr {$vss_x + 0.74 + (2 - $k) * 1.48}]}
set off_x {}
foreach k {0 1 2} {lappend off_x [expr {[lindex $rk_x 0] + 1.3 + $k * 0.6}]}

# bank in two columns, whose top plates meet under the source node trunk
set bank_half [half_width $bank_unit]
set bank_row [half_height $bank_unit]
set bank_outer [expr {$bank_edge - $bank_half}]
set bank_inner [expr {$bank_edge - 3 * $bank_half - $gap}]
set trunk [expr {$bank_edge - 2 * $bank_half - $gap / 2.0}]

# bank rows of both sides, bit 2 on top
foreach side {p n} {
    set end_bottom($side) [expr {-2 * [half_height [set end_$side]]}]
    set top [expr {$end_bottom($side) - $gap}]
    foreach k {2 1 0} {
        set rows [expr {([lindex $bank_count $k] + 1) / 2}]
        set height [expr {$rows * 2 * $bank_row + ($rows - 1) * $gap}]
        if {$k == 1} {
            # room for the coil-terminal resistor between the two upper switches
            set top [expr {min($top, $bank_y($side,2) - 2 * $switch_half_height - 10.4 + $height / 2.0)}]
        }
        for {set row 0} {$row < $rows} {incr row} {
            set row_y($side,$k,$row) [expr {$top - $bank_row - $row * (2 * $bank_row + $gap)}]
        }
        set bank_y($side,$k) [expr {$top - $height / 2.0}]
        set top [expr {$top - $height - $gap}]
    }
}
set band_top 0
foreach side {p n} {
    set low [expr {$bank_y($side,0) - max($bank_row, $switch_half_height + 0.2)}]
    set band_top [expr {min($band_top, $low - 1.0)}]
}
set line_y {}
foreach i {0 1 2 3 4 5} {lappend line_y [expr {$band_top - 0.2 - $i * 0.8}]}
set on_y [lrange $line_y 0 2]
set off_y [lrange $line_y 3 5]
set rail_top [expr {$band_top - 5.2}]
set bottom [expr {$rail_top - 1.0}]
set top_edge 1.0

proc side {side} {
    global pole_unit pole_x pole_y axis_gap gap bank_unit bank_count bank_fingers \
        bank_row bank_outer bank_inner trunk bank_edge bank_y row_y end_bottom finger_width via_offset \
        lane_x column_x switch_x ln_x vss_x rk_x off_x on_y off_y rail_top top_edge
    set sign [expr {$side eq "n" ? 1 : -1}]
    set mirror [expr {$side eq "p"}]
    set size [set ::end_$side]
    set hw [half_width $size]
    set hh [half_height $size]
    set sx [list apply {{sign x} {expr {$sign * $x}}} $sign]

    # pole unit, bottom plate contact on the axis
    place sky130_fd_pr__cap_mim_m3_1 XCb[expr {$mirror ? 1 : 2}] [{*}$sx $pole_x] $pole_y \
        [expr {!$mirror}] w $pole_unit l $pole_unit

    # end capacitors, top plates facing each other across the source node pin
    set inner [expr {$axis_gap + $hw}]
    set outer [expr {$axis_gap + 3 * $hw + $gap}]
    set split [expr {$axis_gap + 2 * $hw + $gap / 2.0}]
    place sky130_fd_pr__cap_mim_m3_1 XCe_${side}1 [{*}$sx $inner] [expr {-$hh}] \
        [expr {!$mirror}] w $size l $size
    place sky130_fd_pr__cap_mim_m3_1 XCe_${side}2 [{*}$sx $outer] [expr {-$hh}] \
        $mirror w $size l $size
    rect metal4 [{*}$sx [expr {$split - 1.5}]] [expr {-$hh}] [{*}$sx [expr {$split + 1.5}]] $top_edge
    box values [um [{*}$sx $split]] [um $top_edge] [um [{*}$sx $split]] [um $top_edge]
    label x_$side n metal4
    rect metal3 [{*}$sx [expr {$split - 0.9}]] $end_bottom($side) \
        [{*}$sx [expr {$split + 0.9}]] [expr {$end_bottom($side) + 2.0}]

    # coil terminal pin between pole unit and end capacitor
    # a pole unit's bottom plate is ln_n on both sides, so the n side joins on metal 3 and the p side on metal 4
    set pin_x [expr {$axis_gap - $gap / 2.0}]
    set low [expr {2 * $pole_y + 0.8}]
    if {$mirror} {
        rect metal4 [{*}$sx [expr {$pin_x - 1.5}]] $low [{*}$sx [expr {$axis_gap + 0.5}]] $top_edge
        set layer metal4
    } else {
        rect metal3 [{*}$sx [expr {$pin_x - 0.9}]] $low [{*}$sx [expr {$pin_x + 0.9}]] $top_edge
        set layer metal3
    }
    box values [um [{*}$sx $pin_x]] [um $top_edge] [um [{*}$sx $pin_x]] [um $top_edge]
    label ln_$side n $layer

    # bank units, outer column first, and their bottom plates joined bit by bit
    foreach k {0 1 2} {
        set count [lindex $bank_count $k]
        for {set i 0} {$i < $count} {incr i} {
            set column [expr {$i % 2}]
            place sky130_fd_pr__cap_mim_m3_1 XCk${k}_$side[expr {$i + 1}] \
                [{*}$sx [expr {$column ? $bank_inner : $bank_outer}]] $row_y($side,$k,[expr {$i / 2}]) \
                [expr {$column ? !$mirror : $mirror}] w $bank_unit l $bank_unit
        }
        for {set row 0} {2 * $row + 1 < $count} {incr row} {
            set y $row_y($side,$k,$row)
            rect metal3 [{*}$sx [expr {$trunk - 0.9}]] [expr {$y - 1.0}] [{*}$sx [expr {$trunk + 0.9}]] [expr {$y + 1.0}]
            if {$row > 0} {
                rect metal3 [{*}$sx [expr {$bank_outer - 1.0}]] [expr {$y + $bank_row - 0.3}] \
                    [{*}$sx [expr {$bank_outer + 1.0}]] [expr {$row_y($side,$k,[expr {$row - 1}]) - $bank_row + 0.3}]
            }
        }
    }

    # source node trunk down the bank, up into the inner end capacitor
    rect metal4 [{*}$sx [expr {$trunk - 1.5}]] $bank_y($side,0) \
        [{*}$sx [expr {$trunk + 1.5}]] [expr {$end_bottom($side) + 2.0}]

    # coil terminal bus down the switch column
    rect metal3 [{*}$sx [expr {min($outer + $hw - 1.0, $ln_x - 0.3)}]] $end_bottom($side) \
        [{*}$sx [expr {$ln_x + 0.3}]] [expr {$end_bottom($side) + 0.6}]
    rect metal3 [{*}$sx [expr {$ln_x - 0.3}]] [expr {$end_bottom($side) + 0.3}] \
        [{*}$sx [expr {$ln_x + 0.3}]] [expr {$bank_y($side,0) + $via_offset - 0.3}]

    # switches beside their capacitors, inner edges in line
    foreach k {0 1 2} {
        set fingers [lindex $bank_fingers $k]
        set y $bank_y($side,$k)
        set lane [lindex $lane_x $k]
        set ring [ring_centre $fingers]
        set centre [expr {$column_x + $ring}]
        place sky130_fd_pr__nfet_01v8 XMk${k}_$side [{*}$sx $centre] $y $mirror \
            w $finger_width l 0.15 nf $fingers viagr 100

        # gate straps over the alternating poly contacts, out to the lane
        set top_pad [expr {$centre + ($fingers - 1) / 2.0 * 0.48 + 0.145}]
        set bottom_pad [expr {$top_pad - 0.48}]
        set strap [expr {$finger_width / 2.0 + 0.16}]
        rect metal1 [{*}$sx [expr {$lane - 0.13}]] [expr {$y + $strap}] [{*}$sx $top_pad] [expr {$y + $strap + 0.23}]
        rect metal1 [{*}$sx [expr {$lane - 0.13}]] [expr {$y - $strap - 0.23}] [{*}$sx $bottom_pad] [expr {$y - $strap}]
        rect metal1 [{*}$sx [expr {$lane - 0.13}]] [expr {$y + $strap}] \
            [{*}$sx [expr {$lane + 0.13}]] [expr {[lindex $on_y $k] - 0.2}]
        stack [{*}$sx $lane] [lindex $on_y $k] 1 2 0.4

        # sources to the coil terminal, drains to the capacitor
        for {set j 0} {$j <= $fingers} {incr j} {
            set cx [{*}$sx [expr {$centre + ($j - $fingers / 2.0) * 0.48}]]
            set cy [expr {$j % 2 ? $y - $via_offset : $y + $via_offset}]
            column_via $cx $cy
        }
        set first [expr {$centre - $fingers / 2.0 * 0.48}]
        rect metal2 [{*}$sx [expr {$first - 0.2}]] [expr {$y + $via_offset - 0.3}] \
            [{*}$sx [expr {$ln_x + 0.3}]] [expr {$y + $via_offset + 0.3}]
        stack [{*}$sx $ln_x] [expr {$y + $via_offset}] 2 3
        rect metal3 [{*}$sx [expr {$bank_edge - 0.3}]] [expr {$y - $via_offset - 0.3}] \
            [{*}$sx [expr {$column_x + 0.25}]] [expr {$y - $via_offset + 0.3}]
        rect metal2 [{*}$sx [expr {$column_x - 0.25}]] [expr {$y - $via_offset - 0.3}] \
            [{*}$sx [expr {[lindex $rk_x $k] + 0.2}]] [expr {$y - $via_offset + 0.3}]
        stack [{*}$sx $column_x] [expr {$y - $via_offset}] 2 3

        # guard ring to ground
        rect metal1 [{*}$sx [expr {$centre + $ring}]] [expr {$y - 0.2}] [{*}$sx $vss_x] [expr {$y + 0.2}]
    }

    # off-bias resistors, switch end level with the drain strap
    # neighbouring guard rings share a side, which keeps the contacts of only one of them
    foreach k {0 1 2} direction {1 1 -1} {
        set y [expr {$bank_y($side,$k) - $via_offset}]
        set x [lindex $rk_x $k]
        set contacts [expr {$k == 2}]
        place sky130_fd_pr__res_high_po_0p35 XRk${k}_$side [{*}$sx $x] [expr {$y + $direction * 11.0}] \
            $mirror l 20 glc $contacts viagl [expr {100 * $contacts}]
        rect metal1 [{*}$sx [expr {$x - 0.16}]] [expr {$y - 0.25}] [{*}$sx [expr {$x + 0.16}]] [expr {$y + 0.25}]
        rect via1 [{*}$sx [expr {$x - 0.13}]] [expr {$y - 0.13}] [{*}$sx [expr {$x + 0.13}]] [expr {$y + 0.13}]
        set end [expr {$y + $direction * 22.0}]
        set off [lindex $off_x $k]
        rect metal1 [{*}$sx [expr {$x - 0.16}]] [expr {$end - 0.25}] [{*}$sx [expr {$x + 0.16}]] [expr {$end + 0.25}]
        stack [{*}$sx $x] $end 1 2 0.32
        rect metal2 [{*}$sx $x] [expr {$end - 0.3}] [{*}$sx $off] [expr {$end + 0.3}]
        stack [{*}$sx $off] $end 1 2 0.32
        rect metal1 [{*}$sx [expr {$off - 0.13}]] [expr {$end + 0.16}] \
            [{*}$sx [expr {$off + 0.13}]] [expr {[lindex $off_y $k] - 0.2}]
        stack [{*}$sx $off] [lindex $off_y $k] 1 2 0.4
    }

    # coil-terminal resistor between the two upper switches
    set y [expr {($bank_y($side,2) + $bank_y($side,1)) / 2.0}]
    place sky130_fd_pr__res_high_po_0p35 XRl_$side [{*}$sx $switch_x] $y $mirror l 3.6 viagr 100
    stack [{*}$sx $switch_x] [expr {$y + 2.8}] 1 2 0.32
    rect metal2 [{*}$sx $switch_x] [expr {$y + 2.5}] [{*}$sx [expr {$ln_x + 0.3}]] [expr {$y + 3.1}]
    stack [{*}$sx $ln_x] [expr {$y + 2.8}] 2 3
    rect metal1 [{*}$sx [expr {$switch_x - 0.125}]] [expr {$y - 3.0}] [{*}$sx $vss_x] [expr {$y - 2.6}]

    # ground line down to the rail
    rect metal1 [{*}$sx [expr {$vss_x - 0.2}]] [expr {$bank_y($side,2) + 0.7}] \
        [{*}$sx [expr {$vss_x + 0.2}]] [expr {$rail_top - 1.0}]
    stack [{*}$sx $vss_x] [expr {$rail_top - 0.5}] 1 2 0.4
}

side p
side n

# pole bottom plates joined across the axis, and the n unit's top plate to the p side under both units
rect metal3 -0.9 [expr {$pole_y - 4.0}] 0.9 [expr {$pole_y + 4.0}]
set bar [expr {2 * $pole_y - 0.3}]
set plate_x [expr {$pole_x + 0.73}]
foreach sign {-1 1} {
    rect metal4 [expr {$sign * ($plate_x - 1.0)}] [expr {$bar - 1.0}] [expr {$sign * ($plate_x + 1.0)}] [expr {$bar + 1.3}]
}
rect metal4 [expr {-$plate_x - 1.0}] [expr {$bar - 1.0}] [expr {$plate_x + 1.0}] $bar

# control lines under the banks
foreach k {0 1 2} {
    set x [expr {[lindex $lane_x $k] + 0.2}]
    rect metal2 -$x [expr {[lindex $on_y $k] - 0.2}] $x [expr {[lindex $on_y $k] + 0.2}]
    set x [expr {[lindex $off_x $k] + 0.2}]
    rect metal2 -$x [expr {[lindex $off_y $k] - 0.2}] $x [expr {[lindex $off_y $k] + 0.2}]
}
rect metal2 [expr {-$vss_x - 0.3}] $bottom [expr {$vss_x + 0.3}] $rail_top
box values [um 0] [um $bottom] [um 0] [um $bottom]
label vss s metal2

# code inverters on the axis
set logic_y [expr {$band_top + 0.3}]
set ground_y [expr {$logic_y + 7.8}]
set nmos_y [expr {$ground_y + 1.6}]
set pmos_y [expr {$nmos_y + 2.9}]
set supply_y [expr {$pmos_y + 2.0}]
set gate_y [expr {($nmos_y + 0.485 + $pmos_y - 0.525) / 2.0}]

foreach k {0 1 2} {
    set a [expr {-6.5 + $k * 5.2}]
    set b [expr {$a + 2.6}]
    set code_x [expr {$a - 0.6}]
    set off_line [expr {$a + 1.1}]
    set on_line [expr {$b + 0.22}]

    # inverters: code to off, off to on
    foreach x [list $a $b] name [list XMa$k XMb$k] {
        place sky130_fd_pr__nfet_01v8 ${name}n $x $nmos_y 0 w 0.5 l 0.15 nf 1 botc 0 viagb 100
        place sky130_fd_pr__pfet_01v8 ${name}p $x $pmos_y 0 w 1 l 0.15 nf 1 topc 0 viagt 100
        rect metal1 [expr {$x - 0.335}] [expr {$ground_y - 0.3}] [expr {$x - 0.105}] [expr {$nmos_y - 0.3}]
        column_via [expr {$x - 0.22}] $ground_y
        rect metal1 [expr {$x - 0.335}] [expr {$pmos_y + 0.5}] [expr {$x - 0.105}] [expr {$supply_y + 0.3}]
        column_via [expr {$x - 0.22}] $supply_y
        rect metal1 [expr {$x - 0.145}] [expr {$nmos_y + 0.255}] [expr {$x + 0.145}] [expr {$pmos_y - 0.525}]
        rect metal1 [expr {$x - 0.85}] [expr {$gate_y - 0.15}] $x [expr {$gate_y + 0.15}]
        column_via [expr {$x + 0.22}] [expr {$nmos_y - 0.155}]
        column_via [expr {$x + 0.22}] [expr {$pmos_y + 0.18}]
        rect metal2 [expr {$x + 0.06}] [expr {$nmos_y - 0.315}] [expr {$x + 0.38}] [expr {$pmos_y + 0.34}]
    }
    stack [expr {$a - 0.6}] $gate_y 1 3
    rect metal3 [expr {$code_x - 0.15}] $gate_y [expr {$code_x + 0.15}] $bottom
    box values [um $code_x] [um $bottom] [um $code_x] [um $bottom]
    label code$k s metal3

    stack [expr {$b - 0.6}] $gate_y 1 2
    rect metal2 [expr {$a + 0.06}] [expr {$gate_y - 0.25}] [expr {$b - 0.6}] [expr {$gate_y + 0.25}]
    stack $off_line $gate_y 2 3
    rect metal3 [expr {$off_line - 0.15}] $gate_y [expr {$off_line + 0.15}] [lindex $off_y $k]
    stack $off_line [lindex $off_y $k] 2 3

    stack $on_line $gate_y 2 3
    rect metal3 [expr {$on_line - 0.15}] $gate_y [expr {$on_line + 0.15}] [lindex $on_y $k]
    stack $on_line [lindex $on_y $k] 2 3
}

# logic supplies
rect nwell -7.6 [expr {$pmos_y - 1.42}] 7.6 [expr {$pmos_y + 1.42}]
rect metal2 -8.8 [expr {$ground_y - 0.3}] 8.8 [expr {$ground_y + 0.3}]
rect metal2 -8.8 [expr {$supply_y - 0.3}] 8.8 [expr {$supply_y + 0.3}]
rect metal1 -8.7 [expr {$rail_top - 1.0}] -8.3 [expr {$ground_y + 0.3}]
stack -8.5 $ground_y 1 2 0.4
stack -8.5 [expr {$rail_top - 0.5}] 1 2 0.4
rect metal1 8.3 $bottom 8.7 [expr {$supply_y + 0.3}]
stack 8.5 $supply_y 1 2 0.4
box values [um 8.5] [um $bottom] [um 8.5] [um $bottom]
label vdd s metal1

select top cell
gds write murmix_notch.gds
quit -noprompt
