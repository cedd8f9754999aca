load delay
# Drop the empty start-up cell, which writeall would otherwise fail to save.
cellname delete (UNNAMED)

# Paint one layer over a rectangle given in um.
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Place a generated device by the lower-left corner of its diffusion. The generator puts the
# lower-left corner of the bounding box at the box, and that box is 0.18 um below the
# diffusion for an NMOS but is the device's own NWell, 0.62 um out, for a PMOS. Gate
# contacts are drawn only where asked (top or bottom), and no vias.
proc device {type name w l nf left bottom {contacts {topc 0 botc 0}}} {
    if {[string match *pmos $type]} {
        set left [expr {$left - 0.62}]
        set bottom [expr {$bottom - 0.62}]
    } else {
        set bottom [expr {$bottom - 0.18}]
    }
    box ${left}um ${bottom}um ${left}um ${bottom}um
    magic::gencell sg13g2::$type $name w $w l $l nf $nf guard 0 {*}$contacts \
        viasrc 0 viadrn 0 viagate 0
}

# Poly contact with its Metal1 pad, centered at (x, y)
proc polycontact {x y {padheight 0.21}} {
    set half [expr {$padheight / 2.0}]
    rect poly [expr {$x - 0.225}] [expr {$y - 0.15}] [expr {$x + 0.225}] [expr {$y + 0.15}]
    rect metal1 [expr {$x - 0.215}] [expr {$y - $half}] [expr {$x + 0.215}] [expr {$y + $half}]
    rect polycont [expr {$x - 0.115}] [expr {$y - 0.08}] [expr {$x + 0.115}] [expr {$y + 0.08}]
}

proc via {x y} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Metal1 over one source or drain column, centered at x
proc strip {x y1 y2} {
    rect metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# FLOORPLAN
# Columns from the left: the inverter (MIN, MIP), MRS, then the two steering pairs and the dump
# diodes. Each pair is drawn as drain, gate, shared source, gate, drain, so TC is the left drain
# column and ICH and IDIS the shared middle. The NMOS diffusions are aligned at their top edge
# and the PMOS ones at their bottom edge, and the FB and FBB gate lines cross the channel
# between them.
set width 21.0
set height 11.04
set ntop 3.31
set pbottom 4.61
set center 3.96
set xinv 1.2
set xreset 2.4
set xfb 3.6
set xfbb 4.8
set diode 5.765

# DEVICES
device sg13_hv_nmos MIN 0.5 0.45 1 [expr {$xinv - 0.565}] [expr {$ntop - 0.5}]
device sg13_hv_nmos MRS 1 0.45 1 [expr {$xreset - 0.565}] [expr {$ntop - 1}]
device sg13_hv_nmos MNA 2 0.45 1 [expr {$xfb - 0.565}] [expr {$ntop - 2}]
device sg13_hv_nmos MND 2 0.45 1 [expr {$xfbb - 0.565}] [expr {$ntop - 2}]
device sg13_hv_nmos MDP 2.5 2 4 $diode [expr {$ntop - 2.5}] {topc 1 botc 0}
device sg13_hv_pmos MIP 1 0.45 1 [expr {$xinv - 0.565}] $pbottom
device sg13_hv_pmos MPA 4 0.45 1 [expr {$xfb - 0.565}] $pbottom
device sg13_hv_pmos MPD 4 0.45 1 [expr {$xfbb - 0.565}] $pbottom
device sg13_hv_pmos MDN 5 2 6 $diode $pbottom {topc 0 botc 1}

# Shared diffusions: VSS between MIN and MRS, TC between MRS and MNA, IDIS between MNA and MND,
# ICH between MPA and MPD
rect hvndiff 1.765 [expr {$ntop - 0.5}] 1.835 $ntop
rect hvndiff 2.965 [expr {$ntop - 1}] 3.035 $ntop
rect hvndiff 4.165 [expr {$ntop - 2}] 4.235 $ntop
rect hvpdiff 4.165 $pbottom 4.235 [expr {$pbottom + 4}]

# WELL AND TIES
# Thick-oxide ties, so that one ThickGateOx covers the whole cell. The substrate tie stops
# 0.27 um short of the sides because ThickGateOx grows that far past it.
set railtop [expr {$height - 0.62}]
set railbottom [expr {$railtop - 0.36}]
rect nwell 0 $center $width $height
rect hvpsd 0.27 0 [expr {$width - 0.27}] 0.36
rect metal1 0 0 $width 0.36
rect hvpsc 0.37 0.1 [expr {$width - 0.37}] 0.26
rect hvnsd 0.62 $railbottom [expr {$width - 0.62}] $railtop
rect metal1 0 $railbottom $width $railtop
rect hvnsc 0.72 [expr {$railbottom + 0.1}] [expr {$width - 0.72}] [expr {$railtop - 0.1}]

# INVERTER
# FB reaches the inverter and the steering gates on one poly line in the channel. FBB leaves
# the inverter's drains on Metal2 above it.
set fbline [expr {$ntop + 0.55}]
set fbbline [expr {$pbottom - 0.35}]
rect poly [expr {$xinv - 0.225}] [expr {$ntop + 0.05}] [expr {$xinv + 0.225}] [expr {$pbottom - 0.05}]
rect poly [expr {$xinv - 0.225}] [expr {$fbline - 0.1}] [expr {$xfb + 0.225}] [expr {$fbline + 0.1}]
polycontact $xreset $fbline
strip 0.785 [expr {$ntop - 0.43}] [expr {$pbottom + 0.93}]
via 0.785 $fbbline
strip 1.615 0 [expr {$ntop - 0.07}]
rect metal1 1.485 [expr {$ntop - 0.93}] 2.115 [expr {$ntop - 0.07}]
strip 1.615 [expr {$pbottom + 0.07}] $railtop

# RESET
# PD enters MRS from below, away from the FB line.
rect poly [expr {$xreset - 0.225}] [expr {$ntop - 1.45}] [expr {$xreset + 0.225}] [expr {$ntop - 1.1}]
polycontact $xreset [expr {$ntop - 1.35}]

# STEERING PAIRS
# The FB and FBB lines each join an NMOS and a PMOS gate. FBB is contacted left of its line, so
# that its pad clears the DP column.
rect poly [expr {$xfb - 0.225}] [expr {$ntop + 0.05}] [expr {$xfb + 0.225}] [expr {$pbottom - 0.05}]
rect poly [expr {$xfbb - 0.225}] [expr {$ntop + 0.05}] [expr {$xfbb + 0.225}] [expr {$pbottom - 0.05}]
polycontact 4.65 $fbbline 0.3
via 4.65 $fbbline
rect metal2 0.635 [expr {$fbbline - 0.15}] 4.8 [expr {$fbbline + 0.15}]

# TC column from the MNA and MRS drains to the MPA drain
rect metal1 2.685 [expr {$ntop - 0.93}] 3.315 [expr {$ntop - 0.07}]
strip 3.185 [expr {$ntop - 1.93}] [expr {$pbottom + 3.93}]

# Shared sources
rect metal1 3.885 [expr {$ntop - 1.93}] 4.515 [expr {$ntop - 0.07}]
rect metal1 3.885 [expr {$pbottom + 0.07}] 4.515 [expr {$pbottom + 3.93}]

# DUMP DIODES
# Each diode's gate contacts sit on a Metal1 bar in the channel, which its drain columns join.
# DP runs down from the MPD drain on Metal1, and DN up from the MND drain on Metal2 across it.
set dpbar [expr {$ntop + 0.14}]
set dnbar [expr {$pbottom - 0.44}]
set columns {5.915 8.295 10.675 13.055 15.435 17.815 20.195}
strip 5.215 $dpbar [expr {$pbottom + 0.2}]
rect metal1 5.085 $dpbar 15.565 [expr {$dpbar + 0.3}]
foreach x {5.915 10.675 15.435} {
    strip $x [expr {$ntop - 0.1}] [expr {$dpbar + 0.1}]
}
foreach x {8.295 13.055} {
    strip $x 0 [expr {$ntop - 0.07}]
}
rect metal1 5.785 $dnbar 20.325 [expr {$dnbar + 0.3}]
foreach x {5.915 10.675 15.435 20.195} {
    strip $x [expr {$dnbar + 0.2}] [expr {$pbottom + 0.1}]
}
foreach x {8.295 13.055 17.815} {
    strip $x [expr {$pbottom + 4.9}] $railtop
}
via 5.215 [expr {$ntop - 0.36}]
rect metal2 5.075 [expr {$ntop - 0.51}] 5.355 [expr {$dnbar + 0.3}]
rect metal2 5.075 $dnbar 6.065 [expr {$dnbar + 0.3}]
via 5.915 [expr {$dnbar + 0.15}]

# PORT WIRES
# TC leaves on Metal2 to the left side, where Ct and the Schmitt trigger abut, and ICH and IDIS
# on Metal2 to the right side, where the mirror sits.
set tcline [expr {$pbottom + 2.75}]
set ichline [expr {$pbottom + 1.75}]
set idisline [expr {$ntop - 1.75}]
via 3.185 $tcline
rect metal2 0 [expr {$tcline - 0.15}] 3.335 [expr {$tcline + 0.15}]
via 4.2 $ichline
rect metal2 4.05 [expr {$ichline - 0.15}] $width [expr {$ichline + 0.15}]
via 4.2 $idisline
rect metal2 4.05 [expr {$idisline - 0.15}] $width [expr {$idisline + 0.15}]

# PORTS
proc pin {name layer x1 y1 x2 y2 index use} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port $name make $index
    port $name use $use
    port $name class inout
}
pin FB metal1 2.185 [expr {$fbline - 0.105}] 2.615 [expr {$fbline + 0.105}] 1 signal
pin TC metal2 0 [expr {$tcline - 0.15}] 0.3 [expr {$tcline + 0.15}] 2 signal
pin ICH metal2 [expr {$width - 0.3}] [expr {$ichline - 0.15}] $width [expr {$ichline + 0.15}] 3 signal
pin IDIS metal2 [expr {$width - 0.3}] [expr {$idisline - 0.15}] $width [expr {$idisline + 0.15}] 4 signal
pin PD metal1 2.185 [expr {$ntop - 1.455}] 2.615 [expr {$ntop - 1.245}] 5 signal
pin VDD metal1 0 $railbottom $width $railtop 6 power
pin VSS metal1 0 0 $width 0.36 7 ground

select top cell
writeall force
gds write delay.gds
quit -noprompt
