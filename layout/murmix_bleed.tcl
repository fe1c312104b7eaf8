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

# kit device centered at x y
proc place {device name x y params} {
    set x0 [expr {round($x * 200)}]
    box values $x0 [expr {round($y * 200)}] $x0 [expr {round($y * 200)}]
    magic::gencell sky130::$device $name {*}$params
    lassign [cellname list property [instance list celldef $name] FIXED_BBOX] x1 y1
    select cell $name
    move e $x1
    move n $y1
    select clear
}

proc net_label {name layer x y} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
}

# two rows of 26 fingers on a shared middle ring, end fingers dummy
set source [sky130::sky130_fd_pr__pfet_01v8_defaults]
dict set source w 10
dict set source l 1
dict set source nf 26
dict set source viagl 100
dict set source viagr 100

set pitch 1.29
set edge 17.34
set top 11.745
set dummy [expr {12.5 * $pitch}]

# drain pairs alternate x_p and x_n, in opposite order on the two rows
foreach name {upper lower} yc {5.83 -5.83} sign {1 -1} {
    place sky130_fd_pr__pfet_01v8 $name 0 $yc $source
    set tracks [dict create vdd $yc x_p [expr {$yc + 3 * $sign}] x_n [expr {$yc - 3 * $sign}]]
    set order [expr {$sign > 0 ? {x_p x_n} : {x_n x_p}}]

    for {set k 1} {$k <= 25} {incr k} {
        set net [expr {$k % 2 ? "vdd" : [lindex $order [expr {($k / 2 - 1) % 2}]]}]
        via via1 [expr {($k - 13) * $pitch}] [dict get $tracks $net]
    }

    foreach x [list -$dummy $dummy] {
        rect m1 [expr {$x - 0.76}] [expr {$yc - 5}] [expr {$x + 0.76}] [expr {$yc + 5}]
        rect m1 [expr {$x - 0.48}] [expr {$yc - 5.435}] [expr {$x + 0.48}] [expr {$yc + 5.435}]
    }

    rect m2 [expr {-$edge - 0.3}] [expr {$yc - 0.5}] [expr {$edge + 0.3}] [expr {$yc + 0.5}]
    foreach net {x_p x_n} {
        set y [dict get $tracks $net]
        rect m2 -14.49 [expr {$y - 0.25}] 14.49 [expr {$y + 0.25}]
    }

    # ring to vdd at both ends
    foreach x [list -$edge $edge] {
        via via1 $x $yc
        via via2 $x $yc 0.68
    }
}

# gate bus over the shared ring, which the ring straps cross
set bus [expr {$dummy - $pitch + 0.48}]
rect m1 -$bus -0.625 $bus 0.625
foreach x [list -$edge $edge] {
    rect m1 [expr {$x - 0.115}] -0.5 [expr {$x + 0.115}] 0.5
}
via via1 0 0
via via2 0 0

# vdd up at both ends, drains and gate bias down
foreach x [list -$edge $edge] {
    rect m3 [expr {$x - 0.5}] -5.83 [expr {$x + 0.5}] $top
}
net_label vdd m3 -$edge [expr {$top - 0.25}]
foreach net {x_p vbp x_n} x {-3 0 3} y {8.83 0 2.83} {
    if {$net ne "vbp"} {
        via via2 $x $y 0.68
        via via2 $x [expr {-$y}] 0.68
    }
    rect m3 [expr {$x - 0.25}] -$top [expr {$x + 0.25}] $y
    net_label $net m3 $x [expr {0.25 - $top}]
}

select top cell
gds write murmix_bleed.gds
quit -noprompt
