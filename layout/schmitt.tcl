load schmitt
# Drop the empty start-up cell, which writeall would otherwise fail to save.
cellname delete (UNNAMED)

# Paint one layer over a rectangle given in um.
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Place a generated device with its center at (x, y). The generator puts the lower-left
# corner of the device's bounding box at the box, and that box is the diffusion and gate
# for an NMOS but the device's own NWell for a PMOS. No gate contacts or vias are drawn,
# so that the wiring below owns every terminal.
proc device {type name w x y} {
    if {[string match *pmos $type]} {
        set left [expr {$x - 1.185}]
        set bottom [expr {$y - $w / 2.0 - 0.62}]
    } else {
        set left [expr {$x - 0.565}]
        set bottom [expr {$y - $w / 2.0 - 0.18}]
    }
    box ${left}um ${bottom}um ${left}um ${bottom}um
    magic::gencell sg13g2::$type $name w $w l 0.45 nf 1 guard 0 \
        topc 0 botc 0 viasrc 0 viadrn 0 viagate 0
}

# Poly contact with its Metal1 pad, centered at (x, y)
proc polycontact {x y} {
    rect poly [expr {$x - 0.225}] [expr {$y - 0.15}] [expr {$x + 0.225}] [expr {$y + 0.15}]
    rect metal1 [expr {$x - 0.215}] [expr {$y - 0.105}] [expr {$x + 0.215}] [expr {$y + 0.105}]
    rect polycont [expr {$x - 0.115}] [expr {$y - 0.08}] [expr {$x + 0.115}] [expr {$y + 0.08}]
}

# FLOORPLAN
# Columns: N1/P1 and N2/P2 (input stack), N3/P3 (feedback). The NMOS diffusions are
# aligned at their top edge and the PMOS ones at their bottom edge, so the two halves
# mirror about the center line, where IN and OUT cross.
set width 5.6
set height 7.14
set xa 1.2
set xb 2.4
set xc 3.82
set ntop 2.01
set pbottom 3.31
set center 2.66

# DEVICES
device sg13_hv_nmos N1 0.3 $xa [expr {$ntop - 0.15}]
device sg13_hv_nmos N2 0.3 $xb [expr {$ntop - 0.15}]
device sg13_hv_nmos N3 1.2 $xc [expr {$ntop - 0.6}]
device sg13_hv_pmos P1 0.6 $xa [expr {$pbottom + 0.3}]
device sg13_hv_pmos P2 0.6 $xb [expr {$pbottom + 0.3}]
device sg13_hv_pmos P3 2.4 $xc [expr {$pbottom + 1.2}]

# Join the input pairs' inner diffusions, n1 between N1 and N2 and p1 between P1 and P2.
rect hvndiff 1.765 1.71 1.835 2.01
rect hvpdiff 1.765 3.31 1.835 3.91

# WELL AND TIES
# Thick-oxide ties, so that one ThickGateOx covers the whole cell. The substrate tie stops
# 0.27 um short of the sides because ThickGateOx grows that far past it.
rect nwell 0 $center $width $height
rect hvpsd 0.27 0 [expr {$width - 0.27}] 0.36
rect metal1 0 0 $width 0.36
rect hvpsc 0.37 0.1 [expr {$width - 0.37}] 0.26
rect hvnsd 0.62 6.16 [expr {$width - 0.62}] 6.52
rect metal1 0 6.16 $width 6.52
rect hvnsc 0.72 6.26 [expr {$width - 0.72}] 6.42

# INPUT GATES
# One poly net joins the four input gates. Its contact sits at the left edge for IN.
rect poly [expr {$xa - 0.225}] 2.06 [expr {$xa + 0.225}] 3.26
rect poly [expr {$xb - 0.225}] 2.06 [expr {$xb + 0.225}] 3.26
rect poly 0.225 [expr {$center - 0.1}] $xb [expr {$center + 0.1}]
polycontact 0.45 $center
rect metal1 0 [expr {$center - 0.105}] 0.665 [expr {$center + 0.105}]

# FEEDBACK GATES AND OUT
rect poly [expr {$xc - 0.225}] 2.06 [expr {$xc + 0.225}] 3.26
polycontact $xc $center
rect metal1 2.685 1.78 2.945 3.84
rect metal1 2.685 [expr {$center - 0.105}] [expr {$xc + 0.215}] [expr {$center + 0.105}]

# INNER NODES
# n1 and p1 leave the input pair on the side away from the center line and run under
# N2 and over P2 to the feedback devices' sources.
rect metal1 1.485 1.78 2.115 1.94
rect metal1 1.67 0.9 1.93 1.94
rect metal1 1.67 0.9 3.535 1.1
rect metal1 1.485 3.38 2.115 3.84
rect metal1 1.67 3.38 1.93 4.42
rect metal1 1.67 4.22 3.535 4.42

# RAILS
rect metal1 0.655 0 0.915 1.94
rect metal1 0.655 3.38 0.915 6.52

# The feedback drains cross: N3 reaches VDD on a Metal1 track and P3 reaches VSS on a
# Metal2 track at the right edge.
rect metal1 4.105 1.2 4.9 1.5
rect metal1 4.6 1.2 4.9 6.52
rect metal2 4.13 4.4 5.5 4.7
rect via1 4.135 4.45 4.335 4.65
rect metal2 5.2 0 5.5 4.7
rect via1 5.25 0.08 5.45 0.28

# PORTS
proc pin {name x1 y1 x2 y2 index use} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c metal1
    port $name make $index
    port $name use $use
    port $name class inout
}
pin IN 0 [expr {$center - 0.105}] 0.3 [expr {$center + 0.105}] 1 signal
pin OUT 3.0 [expr {$center - 0.105}] 3.3 [expr {$center + 0.105}] 2 signal
pin VDD 0 6.16 $width 6.52 3 power
pin VSS 0 0 $width 0.36 4 ground

select top cell
writeall force
gds write schmitt.gds
quit -noprompt
