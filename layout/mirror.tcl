load mirror
# Drop the empty start-up cell, which writeall would otherwise fail to save.
cellname delete (UNNAMED)

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Place a generated device with its center at (x, y). The generator puts the lower-left corner
# of the bounding box at the box, and for a PMOS that box is the device's own NWell. Drain is
# the left diffusion and source the right one. No contacts or vias are drawn on the gate.
proc device {type name w l x y} {
    if {[string match *pmos $type]} {
        set margin_x 0.96
        set margin_y 0.62
    } else {
        set margin_x 0.34
        set margin_y 0.18
    }
    set left [expr {$x - $l / 2.0 - $margin_x}]
    set bottom [expr {$y - $w / 2.0 - $margin_y}]
    box ${left}um ${bottom}um ${left}um ${bottom}um
    magic::gencell sg13g2::$type $name w $w l $l nf 1 guard 0 \
        topc 0 botc 0 viasrc 0 viadrn 0 viagate 0
}

# Metal1 over a diffusion's contact strip, stretched from y1 to y2. Side -1 is the drain and
# +1 the source of a device of length l centered at x.
proc strip {x l side y1 y2} {
    set inner [expr {$x + $side * ($l / 2.0 + 0.06)}]
    set outer [expr {$x + $side * ($l / 2.0 + 0.32)}]
    rect metal1 [expr {min($inner, $outer)}] [expr {min($y1, $y2)}] \
        [expr {max($inner, $outer)}] [expr {max($y1, $y2)}]
}

proc via {x y} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Poly contact with a Metal1 pad large enough to take a via
proc polycontact {x y} {
    rect poly [expr {$x - 0.225}] [expr {$y - 0.15}] [expr {$x + 0.225}] [expr {$y + 0.15}]
    rect metal1 [expr {$x - 0.215}] [expr {$y - 0.15}] [expr {$x + 0.215}] [expr {$y + 0.15}]
    rect polycont [expr {$x - 0.115}] [expr {$y - 0.08}] [expr {$x + 0.115}] [expr {$y + 0.08}]
}

proc track {y x1 x2} {
    rect metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# FLOORPLAN
# Two arrays on one column grid, NMOS below and PMOS above. Each column holds one half-unit,
# its top device over its own bottom device on one gate. The drain tracks of both arrays meet
# in the middle, where VP joins the copy devices straight to the PMOS diode above them.
set pitch 3.2
set first 3.8
set width 35.0
set height 45.43
proc column {index} {
    global pitch first
    return [expr {$first + $pitch * $index}]
}

# rows (device centers)
set nbottom 1.96
set ntop 9.78
set ptop 26.6
set pbottom 41.33

# tracks
set track_sumgate 3.5
set track_mid(S) 4.1
set track_mid(K) 4.7
set track_mid(N) 5.3
set track_drain(S) 14.3
set track_drain(N) 14.9
set track_drain(K) 15.5
set track_drain(P) 15.5
set track_drain(C) 16.1
set track_mid(P) 37.15
set track_mid(C) 37.75
set track_vpgate 38.35

# COMMON-CENTROID PATTERNS
# S summing diode, K copy into the PMOS diode, N discharge source, P PMOS diode, C charge
# source, D dummy. Every group is symmetric about the array's center, and each K column sits
# under a P column.
set npattern {D N S K N N K S N D}

# The NMOS top devices are 1.5 um long, because at 0.35 uA a 0.5 um top device let the copy
# ratio follow the 2 V difference between the diode's drain and the outputs by 10 %.
set ntop_length 1.5
set ppattern {D C P C C P C D}

# NMOS ARRAY
set index 0
foreach unit $npattern {
    set x [column $index]
    device sg13_hv_nmos N${index}T 8 $ntop_length $x $ntop
    device sg13_hv_nmos N${index}B 2 2 $x $nbottom
    # one gate for the column, with its contact on the gate track
    rect poly [expr {$x - 0.25}] 3.14 [expr {$x + 0.25}] 5.6
    rect poly [expr {$x - 0.825}] [expr {$track_sumgate - 0.15}] $x [expr {$track_sumgate + 0.15}]
    polycontact [expr {$x - 0.6}] $track_sumgate
    if {$unit eq "D"} {
        rect metal1 [expr {$x - 1.45}] 0 [expr {$x + 1.45}] 13.71
    } else {
        via [expr {$x - 0.6}] $track_sumgate
        strip $x $ntop_length -1 13.7 [expr {$track_drain($unit) + 0.15}]
        via [expr {$x - $ntop_length / 2.0 - 0.19}] $track_drain($unit)
        strip $x $ntop_length 1 5.86 [expr {$track_mid($unit) - 0.15}]
        via [expr {$x + $ntop_length / 2.0 + 0.19}] $track_mid($unit)
        strip $x 2 -1 2.88 [expr {$track_mid($unit) + 0.15}]
        via [expr {$x - 1.19}] $track_mid($unit)
        strip $x 2 1 1.04 0
    }
    incr index
}

# PMOS ARRAY
set index 1
foreach unit $ppattern {
    set x [column $index]
    device sg13_hv_pmos P${index}T 20 0.5 $x $ptop
    device sg13_hv_pmos P${index}B 5 2 $x $pbottom
    rect poly [expr {$x - 0.25}] 36.78 [expr {$x + 0.25}] 38.65
    # The contact's poly runs up into the bottom gate, since a 0.15 um notch between them
    # would break Gat.b.
    rect poly [expr {$x - 0.825}] [expr {$track_vpgate - 0.15}] $x 38.65
    polycontact [expr {$x - 0.6}] $track_vpgate
    if {$unit eq "D"} {
        rect metal1 [expr {$x - 1.45}] 16.67 [expr {$x + 1.45}] 44.81
    } else {
        via [expr {$x - 0.6}] $track_vpgate
        strip $x 0.5 -1 16.68 [expr {$track_drain($unit) - 0.15}]
        via [expr {$x - 0.44}] $track_drain($unit)
        strip $x 0.5 1 36.52 [expr {$track_mid($unit) + 0.15}]
        via [expr {$x + 0.44}] $track_mid($unit)
        strip $x 2 -1 38.91 [expr {$track_mid($unit) - 0.15}]
        via [expr {$x - 1.19}] $track_mid($unit)
        strip $x 2 1 43.75 44.81
    }
    incr index
}

# POWER-DOWN SWITCHES
# MPDN's drain strip runs on up as the SUM riser to the drain track, and MPDP's drain strip
# runs down as the VP riser to the middle.
set xn 1.5
device sg13_hv_nmos MPDN 1 0.45 $xn $nbottom
strip $xn 0.45 -1 1.53 14.45
via [expr {$xn - 0.415}] $track_sumgate
via [expr {$xn - 0.415}] $track_drain(S)
strip $xn 0.45 1 2.39 0
rect poly [expr {$xn - 0.525}] 0.9 [expr {$xn + 0.225}] 1.3
polycontact [expr {$xn - 0.3}] 1.05
rect metal1 0 0.9 [expr {$xn - 0.3}] 1.2

set xp [column 0]
device sg13_hv_pmos MPDP 1 0.45 $xp $pbottom
strip $xp 0.45 -1 41.76 15.35
via [expr {$xp - 0.415}] $track_vpgate
via [expr {$xp - 0.415}] $track_drain(K)
strip $xp 0.45 1 40.9 44.81
rect poly [expr {$xp - 0.225}] 40.2 [expr {$xp + 0.525}] 40.67
polycontact [expr {$xp + 0.3}] 40.35
via [expr {$xp + 0.3}] 40.35
track 40.35 0 [expr {$xp + 0.4}]

# TRACKS
track $track_sumgate [expr {$xn - 0.55}] [expr {[column 8] - 0.4}]
track $track_mid(S) [expr {[column 2] - 1.32}] [expr {[column 7] + $ntop_length / 2.0 + 0.35}]
track $track_mid(K) [expr {[column 3] - 1.32}] [expr {[column 6] + $ntop_length / 2.0 + 0.35}]
track $track_mid(N) [expr {[column 1] - 1.32}] [expr {[column 8] + $ntop_length / 2.0 + 0.35}]
track $track_drain(S) 0 [expr {[column 7] - 0.3}]
track $track_drain(N) [expr {[column 1] - $ntop_length / 2.0 - 0.35}] $width
track $track_drain(K) [expr {$xp - 0.55}] [expr {[column 6] - 0.3}]
track $track_drain(C) [expr {[column 2] - 0.6}] $width
track $track_mid(P) [expr {[column 3] - 1.32}] [expr {[column 6] + 0.57}]
track $track_mid(C) [expr {[column 2] - 1.32}] [expr {[column 7] + 0.57}]
track $track_vpgate [expr {$xp - 0.55}] [expr {[column 7] - 0.4}]

# WELL AND TIES
# Thick-oxide ties, so that ThickGateOx covers them with the devices. The substrate tie stops
# 0.27 um short of the sides because ThickGateOx grows that far past it.
rect hvpsd 0.27 0 [expr {$width - 0.27}] 0.36
rect metal1 0 0 $width 0.36
rect hvpsc 0.37 0.1 [expr {$width - 0.37}] 0.26
rect nwell 2.0 15.98 32.7 $height
rect hvnsd 2.62 44.45 31.38 44.81
rect hvnsc 2.72 44.55 31.28 44.71
rect metal1 0 44.45 $width 44.81

# The NWell rail alone is 28 um from the lowest PMOS diffusion, out of the LU.a reach, so
# both sides of the PMOS array carry a tie up its height too, strapped to the dummies.
foreach {left right} {4.6 4.96 31.4 31.76} {
    rect hvnsd $left 16.6 $right 39.5
    rect hvnsc [expr {$left + 0.1}] 16.7 [expr {$right - 0.1}] 39.4
}
rect metal1 4.5 16.6 [expr {[column 1] - 1.45}] 39.5
rect metal1 [expr {[column 8] + 1.45}] 16.6 31.86 39.5
# PORTS
proc pin {name layer x1 y1 x2 y2 index use} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port $name make $index
    port $name use $use
    port $name class inout
}
pin SUM metal2 0 14.15 0.3 14.45 1 signal
pin ICH metal2 [expr {$width - 0.3}] 15.95 $width 16.25 2 signal
pin IDIS metal2 [expr {$width - 0.3}] 14.75 $width 15.05 3 signal
pin PD metal1 0 0.9 0.3 1.2 4 signal
pin PDB metal2 0 40.2 0.3 40.5 5 signal
pin VDD metal1 0 44.45 $width 44.81 6 power
pin VSS metal1 0 0 $width 0.36 7 ground

select top cell
writeall force
gds write mirror.gds
quit -noprompt
