drc off
units internal
snap internal
load murmix_bleed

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

# two rows of 30 fingers on a shared middle ring, end fingers dummy
set fingers 30
set source [sky130::sky130_fd_pr__pfet_01v8_defaults]
dict set source w 20
dict set source l 2
dict set source nf $fingers
dict set source viagl 100
dict set source viagr 100

set pitch 2.29
set half [expr {$fingers / 2}]
set edge [expr {$half * $pitch + 0.57}]
set reach [expr {($half - 2) * $pitch + 0.3}]
set top 21.745
set dummy [expr {($half - 0.5) * $pitch}]
set rungs [dict create]

# drains alternate c_p and c_n, in opposite order on the two rows
foreach name {upper lower} yc {10.83 -10.83} sign {1 -1} {
    place sky130_fd_pr__pfet_01v8 $name 0 $yc $source

    # drain tracks near the middle ring, which shortens the rungs to the cascodes
    set pair [expr {$yc - 7.75 * $sign}]
    set tracks [dict create vdd $yc c_p [expr {$pair - 0.75}] c_n [expr {$pair + 0.75}]]
    set order [expr {$sign > 0 ? {c_p c_n} : {c_n c_p}}]

    for {set k 1} {$k < $fingers} {incr k} {
        set net [expr {$k % 2 ? "vdd" : [lindex $order [expr {($k / 2 - 1) % 2}]]}]
        via via1 [expr {($k - $half) * $pitch}] [dict get $tracks $net]
    }

    foreach x [list -$dummy $dummy] {
        rect m1 [expr {$x - 1.26}] [expr {$yc - 10}] [expr {$x + 1.26}] [expr {$yc + 10}]
        rect m1 [expr {$x - 0.98}] [expr {$yc - 10.435}] [expr {$x + 0.98}] [expr {$yc + 10.435}]
    }

    rect m2 [expr {-$edge - 0.3}] [expr {$yc - 0.5}] [expr {$edge + 0.3}] [expr {$yc + 0.5}]
    foreach net {c_p c_n} {
        set y [dict get $tracks $net]
        rect m2 -$reach [expr {$y - 0.25}] $reach [expr {$y + 0.25}]
        dict lappend rungs $net $y
    }

    # ring to vdd at both ends
    foreach x [list -$edge $edge] {
        via via1 $x $yc
        via via2 $x $yc 0.68
    }
}

# gate bus over the shared ring, which the ring straps cross
set bus [expr {$dummy - $pitch + 0.98}]
rect m1 -$bus -0.625 $bus 0.625
foreach x [list -$edge $edge] {
    rect m1 [expr {$x - 0.115}] -0.5 [expr {$x + 0.115}] 0.5
}
via via1 0 0
via via2 0 0

# vdd up at both ends
foreach x [list -$edge $edge] {
    rect m3 [expr {$x - 0.5}] -10.83 [expr {$x + 0.5}] $top
}
net_label vdd m3 -$edge [expr {$top - 0.25}]

# cascodes below the lower row, mirrored about the axis, on that row's ring
set cascode [sky130::sky130_fd_pr__pfet_01v8_defaults]
dict set cascode w 5
dict set cascode l 0.15
dict set cascode nf 8
# no contacts on the top side, which lies on the lower row's ring,
# because the two arrays of cuts would not line up
dict set cascode gtc 0
set yc -24.99
set bottom [expr {$yc - 3.415}]

foreach name {cascode_p cascode_n} sign {-1 1} node {c_p c_n} port {x_p x_n} {
    set xc [expr {2.49 * $sign}]
    place sky130_fd_pr__pfet_01v8 $name $xc $yc $cascode [expr {$sign > 0}]

    # drain on the four strips between sources, so the notch's source node sees the smaller diffusion
    foreach dx {-1.44 -0.48 0.48 1.44} {
        via via1 [expr {$xc + $dx}] [expr {$yc - 1.2}]
    }
    rect m2 [expr {$xc - 1.62}] [expr {$yc - 1.38}] [expr {$xc + 1.62}] [expr {$yc - 1.02}]
    net_label $port m2 $xc [expr {$yc - 1.2}]

    # source up to the drain tracks of both rows
    foreach dx {-1.92 -0.96 0 0.96 1.92} {
        via via1 [expr {$xc + $dx}] [expr {$yc + 1}]
    }
    rect m2 [expr {$xc - 2.1}] [expr {$yc + 0.82}] [expr {$xc + 2.1}] [expr {$yc + 1.18}]
    via via2 $xc [expr {$yc + 1}]
    foreach y [dict get $rungs $node] {
        via via2 $xc $y
    }
    rect m3 [expr {$xc - 0.25}] [expr {$yc + 1}] [expr {$xc + 0.25}] [tcl::mathfunc::max {*}[dict get $rungs $node]]

    # gate pads alternate ends, so both ends are strapped over the outer ring side
    set xs [expr {$xc + $sign * 2.49}]
    rect m1 [expr {$xs - 0.115}] [expr {$yc - 2.935}] [expr {$xs + 0.115}] [expr {$yc + 2.935}]
}

# vbc bars across both cascodes
rect m1 -5.095 [expr {$yc - 2.935}] 5.095 [expr {$yc - 2.705}]
rect m1 -5.095 [expr {$yc + 2.705}] 5.095 [expr {$yc + 2.935}]
net_label vbc m1 0 [expr {$yc - 2.82}]

# gate bias down the axis
rect m3 -0.25 $bottom 0.25 0
net_label vbp m3 0 [expr {$bottom + 0.25}]

select top cell
gds write murmix_bleed.gds
quit -noprompt
