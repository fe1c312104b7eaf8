drc off
units internal
snap internal
load murmix_quad

proc rect {layer x1 y1 x2 y2} {
    box values {*}[lmap v [list $x1 $y1 $x2 $y2] {format %.3fum $v}]
    paint $layer
}

# square via with 0.05 um of both metals, one cut unless sized up
proc via {cut x y {size 0}} {
    set half [expr {max($size, [dict get {via1 0.26 via2 0.28} $cut]) / 2.0}]
    foreach metal [dict get {via1 {m1 m2} via2 {m2 m3}} $cut] {
        set grow [expr {$half + 0.05}]
        rect $metal [expr {$x - $grow}] [expr {$y - $grow}] [expr {$x + $grow}] [expr {$y + $grow}]
    }
    rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# kit device centered at x y, mirrored left to right on request
proc place {device name x y params {flip 0}} {
    set x0 [expr {round($x * 200)}]
    box values $x0 [expr {round($y * 200)}] $x0 [expr {round($y * 200)}]
    magic::gencell sky130::$device $name {*}$params
    lassign [cellname list property [instance list celldef $name] FIXED_BBOX] x1 y1
    select cell $name
    set origin [expr {$x0 - $x1}]
    if {$flip} {
        lassign [box values] bx1 by1 bx2 by2
        sideways
        set origin [expr {$bx1 + $bx2 - $origin}]
    }
    move e [expr {$x0 - $origin}]
    move n $y1
    select clear
}

proc net_label {name layer x y} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
}

# drain, gate and source of each switch, and the row of halves
set nets {M1 {o_p gl_p x_p} M2 {o_n gl_n x_p} M3 {o_n gl_p x_n} M4 {o_p gl_n x_n}}
set row {M1 M3 M2 M4 M4 M2 M3 M1}
set yr -9.9

# m2 track heights over the row center.
# o_p is raised off the mirror of o_n to shorten its risers over the row, which
# cancels the net differential gate coupling that the longer o_n risers leave.
set tracks {
    body {o_p 3.8 x_p 0.6 x_n -0.6 o_n -1.7}
    above {gl_p 6.25 gl_n 6.95}
    below {gl_p -6.25 gl_n -6.95}
}
proc track {side net} {
    global tracks yr
    expr {$yr + [dict get $tracks $side $net]}
}

set switch [sky130::sky130_fd_pr__nfet_01v8_defaults]
dict set switch w 10
dict set switch l 0.3
dict set switch nf 1
set dummy $switch
dict set dummy viagl 100
dict set dummy viagr 100

# halves at the generator's 1.73 um pitch share their guard rings
set pitch 1.73
set dummy_x [expr {4.5 * $pitch}]
set span [dict create]
foreach device $row i {0 1 2 3 4 5 6 7} {
    set x [expr {($i - 3.5) * $pitch}]
    place sky130_fd_pr__nfet_01v8 [string tolower $device]_$i $x $yr $switch
    lassign [dict get $nets $device] drain gate source

    # sources inward, drains outward
    set inner [expr {$i < 4 ? 0.295 : -0.295}]
    foreach dx [list $inner [expr {-$inner}]] net [list $source $drain] {
        set xs [expr {$x + $dx}]
        via via1 $xs [track body $net]
        dict lappend span [list body $net] $xs
    }

    # gate contacts at both ends
    foreach side {above below} sign {1 -1} {
        set yg [track $side $gate]
        rect m1 [expr {$x - 0.18}] [expr {$yr + $sign * 5.16}] [expr {$x + 0.18}] $yg
        via via1 $x $yg
        dict lappend span [list $side $gate] $x
    }
}

# dummies on vss plates
foreach s {-1 1} {
    set x [expr {$s * $dummy_x}]
    place sky130_fd_pr__nfet_01v8 dummy_[expr {$s + 1}] $x $yr $dummy
    rect m1 [expr {$x - 0.98}] [expr {$yr - 5.76}] [expr {$x + 0.98}] [expr {$yr + 5.76}]
    rect m1 [expr {$x - 0.5}] -17.55 [expr {$x + 0.5}] [expr {$yr - 5.5}]
}
net_label vss m1 -$dummy_x -17.3

# m3 from a body track to the cell edge
proc riser {net x edge} {
    global span
    set y [track body $net]
    via via2 $x $y 0.68
    rect m3 [expr {$x - 0.4}] $y [expr {$x + 0.4}] $edge
    dict lappend span [list body $net] $x
}

# sources down
foreach net {x_p x_n} x [list -$pitch $pitch] {
    riser $net $x -17.55
    net_label $net m3 $x -17.3
}

# each output rises in two mirrored gaps, and its track spans the whole row.
# one riser picks up more of the gate net on its own side and puts lo on the output.
foreach net {o_p o_n} x [list $pitch [expr {2 * $pitch}]] {
    riser $net -$x 18.6
    riser $net $x 18.6
    net_label $net m3 -$x 18.35
    dict lappend span [list body $net] -6.35 6.35
}

# both gate nets run the whole row on either side
foreach side {above below} {
    dict lappend span [list $side gl_p] 6.055
    dict lappend span [list $side gl_n] -6.055
}

# lo coupling arrays, bias resistors and gate trunks, mirrored
set coupling [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set coupling w 15.95
dict set coupling l 15.95
dict set coupling nx 2
dict set coupling ny 2
set bias [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
dict set bias l 9.1
dict set bias viagl 100
dict set bias viagr 100
set yres 4.95

foreach s {-1 1} gl {gl_p gl_n} lo {lo_p lo_n} {
    set xc [expr {$s * 27.63}]
    place sky130_fd_pr__cap_mim_m3_1 c$lo $xc 0 $coupling [expr {$s > 0}]

    # bottom plates joined between columns, top plates along the top
    rect m3 [expr {$xc - 0.6}] -16.95 [expr {$xc + 0.6}] 16.95
    foreach u {-10.495 8.515} {
        rect m4 [expr {$xc - $s * $u}] 17.5 [expr {$xc - $s * ($u + 0.52)}] 18.6
    }
    rect m4 [expr {$xc + $s * 10.495}] 18 [expr {$xc - $s * 9.035}] 18.6
    net_label $lo m4 $xc 18.3

    # trunk to both gate tracks and the resistor
    set xt [expr {$s * 8.82}]
    rect m3 [expr {$xt - 0.4}] [expr {$yr - 7.15}] [expr {$xt + 0.4}] [expr {$yr + 8.35}]
    foreach side {above below} {
        via via2 $xt [track $side $gl]
        dict lappend span [list $side $gl] $xt
    }

    set xr [expr {$s * $dummy_x}]
    place sky130_fd_pr__res_high_po_0p35 rb_$gl $xr $yres $bias
    set yb [expr {$yr + 8.15}]
    rect m1 [expr {$xr - 0.125}] $yb [expr {$xr + 0.125}] [expr {$yres - 6}]
    via via1 $xr $yb
    rect m2 [expr {min($xr, $xt) - 0.3}] [expr {$yb - 0.2}] [expr {max($xr, $xt) + 0.3}] [expr {$yb + 0.2}]
    via via2 $xt $yb

    set yv [expr {$yres + 7.7}]
    rect m1 [expr {$xr - 0.125}] [expr {$yres + 6}] [expr {$xr + 0.125}] $yv
    via via1 $xr $yv

    # resistor ring to the dummy plate
    set xv [expr {$s * ($dummy_x + 0.74)}]
    rect m1 [expr {$xv - 0.115}] [expr {$yr + 5.7}] [expr {$xv + 0.115}] $yres
}

# vb_lo across both resistor tops
rect m2 [expr {-$dummy_x - 0.3}] [expr {$yres + 7.5}] [expr {$dummy_x + 0.3}] [expr {$yres + 7.9}]
via via2 0 [expr {$yres + 7.7}]
rect m3 -0.25 [expr {$yres + 7.5}] 0.25 18.6
net_label vb_lo m3 0 18.35

# one m2 track per net and side, over the vias it joins
dict for {key positions} $span {
    set y [track {*}$key]
    set half [expr {[lindex $key 0] eq "body" ? 0.25 : 0.2}]
    rect m2 [expr {[tcl::mathfunc::min {*}$positions] - 0.3}] [expr {$y - $half}] \
        [expr {[tcl::mathfunc::max {*}$positions] + 0.3}] [expr {$y + $half}]
}

select top cell
gds write murmix_quad.gds
quit -noprompt
