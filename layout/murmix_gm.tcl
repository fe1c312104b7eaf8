drc off

# a murmix_gm.mag left by an earlier run would be loaded and drawn over
file delete -force murmix_gm.mag
load murmix_gm

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc place {device name x y orient params} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$params
    set def [instance list celldef $name]
    select cell $name
    delete
    getcell $def $orient child 0 0 parent [um $x] [um $y]
    identify $name
}

proc pin {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

# row heights
set yupper -20.0
set ylower -32.0
set ycf -74.2
set top 16.5
set edge 107.4

# pair: A B B A parts of 15 fingers, shorted dummies at both ends
# Drain contacts cover only the upper 40 % of each strip, which keeps the
# drain metal away from the source strips and buses and so lightens x_p, x_n.
set pair [sky130::sky130_fd_pr__nfet_01v8_defaults]
dict set pair w 10
dict set pair l 0.15
dict set pair nf 15
dict set pair guard 0
dict set pair viadrn -40
set dummy $pair
dict set dummy nf 2

array set bus {xp {3.25 4.55} xn {1.25 2.55} lsn {-2.7 -1.3} lsp {-4.7 -3.3}}
foreach {name xc drain source orient} {
    xa1 -12.735 xp lsp 0
    xb1 -4.245 xn lsn 0
    xb2 4.245 xn lsn h
    xa2 12.735 xp lsp h
} {
    place sky130_fd_pr__nfet_01v8 $name $xc 0 $orient $pair
    for {set j 0} {$j <= 15} {incr j} {
        set x [expr {$xc + ($j - 7.5) * 0.48}]
        set net [expr {(($j % 2 == 0) == ($orient eq "0")) ? $drain : $source}]
        lassign $bus($net) y1 y2
        rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.05}] [expr {$x + 0.13}] [expr {$y2 - 0.05}]
    }
}
foreach net {xp xn lsn lsp} {
    lassign $bus($net) y1 y2
    rect m2 -16.6 $y1 16.6 $y2
}

foreach {name xc} {xd1 -18.105 xd2 18.105} {
    place sky130_fd_pr__nfet_01v8 $name $xc 0 0 $dummy
    rect m1 [expr {$xc - 0.595}] -5.39 [expr {$xc + 0.595}] 6.0
}

# gate rings and gate lines
foreach side {-1 1} {
    rect m1 [expr {$side * 9.23}] 5.16 [expr {$side * 17.18}] 5.56
    rect m1 [expr {$side * 9.23}] -5.56 [expr {$side * 17.18}] -5.16
    rect m1 [expr {$side * 16.78}] -5.56 [expr {$side * 17.18}] 5.56
    set x [expr {$side * 12.735}]
    rect m1 [expr {$x - 0.3}] -6.8 [expr {$x + 0.3}] -5.16
    rect via1 [expr {$x - 0.2}] -6.7 [expr {$x + 0.2}] -6.3
}
rect m1 -7.75 5.16 7.75 5.56
rect m1 -7.75 -5.56 7.75 -5.16
rect m1 -0.2 -5.56 0.2 5.56
rect m1 -0.3 -7.8 0.3 -5.16
rect via1 -0.2 -7.7 0.2 -7.3
rect m2 -24.9 -6.8 24.9 -6.2
rect m2 -24.9 -7.8 24.9 -7.2

# pair substrate tap
rect psubdiff -18.8 6.2 18.8 7.0
rect psubdiffcont -18.6 6.35 18.6 6.85
rect viali -18.6 6.35 18.6 6.85
rect m1 -19.8 5.9 19.8 7.3

# drain and source exits
foreach {net x} {xp -6 xn 6 lsp -14 lsn 14} {
    lassign $bus($net) y1 y2
    rect m3 [expr {$x - 0.75}] [expr {$y1 + 0.05}] [expr {$x + 0.75}] $top
    rect via2 [expr {$x - 0.6}] [expr {$y1 + 0.1}] [expr {$x + 0.6}] [expr {$y2 - 0.1}]
}

# gate resistors
set res [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
dict set res l 20
dict set res guard 0
foreach {name x yline} {xrg_p -22 -6.5 xrg_n 22 -7.5} {
    place sky130_fd_pr__res_high_po_0p35 $name $x 4.1 0 $res
    rect m1 [expr {$x - 0.3}] -7.95 [expr {$x + 0.3}] -5.845
    rect via1 [expr {$x - 0.2}] [expr {$yline - 0.2}] [expr {$x + 0.2}] [expr {$yline + 0.2}]
    rect m1 [expr {$x - 0.3}] 14.045 [expr {$x + 0.3}] 16.15
    rect via1 [expr {$x - 0.2}] 14.9 [expr {$x + 0.2}] 15.3
}
rect m2 -22.4 14.8 22.4 15.4

# dc blocks
set cin [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set cin w 25.95
dict set cin l 25.95
dict set cin ny 3
place sky130_fd_pr__cap_mim_m3_1 xcin_p -66.125 2.5 90 $cin
place sky130_fd_pr__cap_mim_m3_1 xcin_n 66.125 2.5 90h $cin
foreach {side yline} {-1 -6.5 1 -7.5} {
    rect m3 [expr {$side * 25.6}] [expr {$yline - 0.3}] [expr {$side * 24.3}] [expr {$yline + 0.3}]
    rect via2 [expr {$side * 24.85}] [expr {$yline - 0.25}] [expr {$side * 24.35}] [expr {$yline + 0.25}]
}

# sinks: two rows of 80 fingers with shorted dummies at both ends, gates on one middle bus
# Each row's drains run A B B A from the centre, mirrored with p and n swapped, and the
# lower row holds the opposite order, so both sinks share one centroid.
# The generator centres its bounding box, not the gate, when botc is 0,
# so the cells sit 0.155 um off the row line towards their gates.
set sink [sky130::sky130_fd_pr__nfet_01v8_defaults]
# the generator draws these fingers 9.38 um wide, 0.05 % over the schematic
dict set sink w 9.375
dict set sink l 2
dict set sink nf 82
dict set sink guard 0
dict set sink botc 0
place sky130_fd_pr__nfet_01v8 xsink_u 0 [expr {$yupper - 0.155}] v $sink
place sky130_fd_pr__nfet_01v8 xsink_l 0 [expr {$ylower + 0.155}] 0 $sink

foreach yc [list $yupper $ylower] out {1 -1} swap {0 1} {
    for {set k 0} {$k <= 82} {incr k} {
        set x [expr {($k - 41) * 2.29}]
        set mirror [expr {$k > 41}]
        set j [expr {$mirror ? 82 - $k : $k}]
        if {$j < 2 || $j % 2 == 1} {
            rect m1 [expr {$x - 0.115}] [expr {$yc + $out * 4.59}] [expr {$x + 0.115}] [expr {$yc + $out * 5.09}]
        } elseif {([string index "ABBA" [expr {((40 - $j) / 2) % 4}]] eq "A") != ($mirror != $swap)} {
            rect via1 [expr {$x - 0.13}] [expr {$yc + 0.55}] [expr {$x + 0.13}] [expr {$yc + 3.95}]
        } else {
            rect via1 [expr {$x - 0.13}] [expr {$yc - 3.95}] [expr {$x + 0.13}] [expr {$yc - 0.55}]
        }
    }
}
set reach 89.6
rect m2 -$edge [expr {$yupper + 0.5}] $reach [expr {$yupper + 4.0}]
rect m2 -$reach [expr {$yupper - 4.0}] $reach [expr {$yupper - 0.5}]
rect m2 -$reach [expr {$ylower + 0.5}] $reach [expr {$ylower + 4.0}]
rect m2 -$reach [expr {$ylower - 4.0}] $edge [expr {$ylower - 0.5}]

# sink gates, end dummies to vss
set ybus [expr {($yupper + $ylower) / 2}]
for {set i 1} {$i <= 80} {incr i} {
    set x [expr {($i - 40.5) * 2.29}]
    rect m1 [expr {$x - 0.98}] [expr {$ylower + 4.85}] [expr {$x + 0.98}] [expr {$yupper - 4.85}]
}
rect m1 -$edge [expr {$ybus - 0.5}] $edge [expr {$ybus + 0.5}]
foreach side {-1 1} {
    foreach yc [list $yupper $ylower] out {1 -1} {
        rect m1 [expr {$side * 91.765}] [expr {$yc - $out * 5.08}] [expr {$side * 96.0}] [expr {$yc - $out * 4.85}]
        rect m1 [expr {$side * 95.5}] [expr {$yc - $out * 5.08}] [expr {$side * 96.0}] [expr {$yc + $out * 5.09}]
    }
}

# sink substrate taps and vss rails
set rails [list [expr {$yupper + 6.49}] [expr {$ylower - 6.49}]]
foreach y $rails {
    rect psubdiff -101 [expr {$y - 0.5}] 101 [expr {$y + 0.5}]
    rect psubdiffcont -100.8 [expr {$y - 0.35}] 100.8 [expr {$y + 0.35}]
    rect viali -100.8 [expr {$y - 0.35}] 100.8 [expr {$y + 0.35}]
    rect m1 -$edge [expr {$y - 1.5}] $edge [expr {$y + 1.5}]
}

# pair tap to both vss rails
foreach x {-19.5 19.5} {
    rect m3 [expr {$x - 0.3}] [expr {[lindex $rails 1] - 0.3}] [expr {$x + 0.3}] 6.9
    foreach y [list 6.6 {*}$rails] {
        rect m2 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
        rect via1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        rect via2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
}

# foot capacitor, top plates on lf_p
set cf [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set cf w 28.8
dict set cf l 28.8
dict set cf nx 6
dict set cf ny 2
place sky130_fd_pr__cap_mim_m3_1 xcf 0 $ycf 0 $cf
rect m4 -86.5 [expr {$ycf + 31.0}] 79.5 [expr {$ycf + 32.5}]
for {set k 0} {$k < 6} {incr k} {
    set xc [expr {($k - 2.5) * 31.86}]
    rect m4 [expr {$xc - 0.99}] [expr {$ycf + 30.3}] [expr {$xc - 0.47}] [expr {$ycf + 31.1}]
    rect m3 [expr {$xc - 6.75}] [expr {$ycf + 31.1}] [expr {$xc - 5.25}] [expr {$yupper + 4.0}]
    rect via3 [expr {$xc - 6.65}] [expr {$ycf + 31.1}] [expr {$xc - 5.35}] [expr {$ycf + 32.4}]
    rect m3 [expr {$xc + 5.25}] [expr {$ycf + 29.5}] [expr {$xc + 6.75}] [expr {$yupper - 0.5}]
    foreach yc [list $yupper $ylower] {
        rect via2 [expr {$xc - 6.65}] [expr {$yc + 0.6}] [expr {$xc - 5.35}] [expr {$yc + 3.9}]
        rect via2 [expr {$xc + 5.35}] [expr {$yc - 3.9}] [expr {$xc + 6.65}] [expr {$yc - 0.6}]
    }
}

# ports
rect m4 -106 2.5 -105 3.5
rect m4 105 2.5 106 3.5
pin rf_p m4 -105.5 3.0
pin rf_n m4 105.5 3.0
pin ls_p m3 -14 16.3
pin ls_n m3 14 16.3
pin lf_p m2 -107.0 [expr {$yupper + 2.25}]
pin lf_n m2 107.0 [expr {$ylower - 2.25}]
pin x_p m3 -6 16.3
pin x_n m3 6 16.3
pin vb_gm m2 0 15.1
pin vbn m1 -107.0 $ybus
pin vss m1 -107.0 [lindex $rails 0]

save murmix_gm
gds write murmix_gm.gds
quit -noprompt
