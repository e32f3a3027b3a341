drc off
snap internal
cellname rename (UNNAMED) capbank

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
proc cut {x1 y1 x2 y2} {
    foreach layer {pc li poly} {
        box ${x1}um ${y1}um ${x2}um ${y2}um
        erase $layer
    }
}

# cell width, switch diffusion bottom and top, first plate bottom, cell height
set W 10.52
set TB 1.1
set TT [expr {$TB + 1.25}]
set Y0 2.5
set H [expr {$Y0 + 18.8}]

# mim units, two columns at one pitch, bottom plate contacts facing the middle
# Plates of different nets keep 1.2 um of metal3 apart (capm.2b, and capm.11 in Magic).
# The dummy in the lowest right place has both plates on vss; LVS drops it as shorted.
set rows {}
foreach k {0 1 2 3} {lappend rows [expr {$Y0 + 1.8 + 4.8 * $k}]}
set left {xc2a xc2b xc2c xc2d}
set right {xdummy xc0 xc1a xc1b}
foreach y $rows name $left {
    box 0um [expr {$y - 1.8}]um 0um [expr {$y - 1.8}]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 3.2 l 3.2
}
foreach y $rows name $right {
    box 5.46um [expr {$y - 1.8}]um 5.46um [expr {$y - 1.8}]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 3.2 l 3.2
    select cell $name
    sideways
}

# switches upright, one finger of 1.25 a unit: sources at the bottom, drains at the top
proc place {name cx} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {round($cx * 200) - ($x2 - $x1) / 2}] [expr {round(($::TB - 0.44) * 200)}]
}
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__nfet_01v8 xms2 w 1.25 l 0.15 nf 4 guard 0 viagate 0 topc 0 botc 1 viadrn +1 viasrc -1
place xms2 1.9
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__nfet_01v8 xms1 w 1.25 l 0.15 nf 2 guard 0 viagate 0 topc 0 botc 1 viadrn +1 viasrc -1
place xms1 4.75
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__nfet_01v8 xms0 w 1.25 l 0.15 nf 1 guard 0 viagate 0 topc 0 botc 1 viadrn +1 viasrc -1
place xms0 7.4

# the generator contacts every other gate at the top; those heads go, and the gates meet in a
# poly bar at the bottom
foreach name {xms2 xms1} {flatten -doinplace $name}
cut 0.8 [expr {$TT + 0.11}] 5.4 [expr {$TT + 0.45}]
foreach {g1 gn} {1.18 2.62 4.51 4.99} {
    rect poly [expr {$g1 - 0.165}] [expr {$TB - 0.44}] [expr {$gn + 0.075}] [expr {$TB - 0.11}]
}
foreach g {1.66 2.62 4.99} {
    rect poly [expr {$g - 0.075}] [expr {$TB - 0.44}] [expr {$g + 0.075}] $TB
}
foreach g {1.18 1.66 2.14 2.62 4.51 4.99} {
    rect poly [expr {$g - 0.075}] $TT [expr {$g + 0.075}] [expr {$TT + 0.13}]
}

# vss rail: substrate tap under the first metal
rect psubdiff 0.13 0.13 [expr {$W - 0.13}] 0.41
rect psc 0.25 0.185 [expr {$W - 0.25}] 0.355
rect li 0.13 0.13 [expr {$W - 0.13}] 0.41
rect mcon 0.2 0.185 [expr {$W - 0.2}] 0.355
rect m1 0 0 $W 0.48

# sources down to the rail
foreach x {0.94 1.9 2.86 4.27 5.23 7.18} {
    rect m1 [expr {$x - 0.115}] 0.4 [expr {$x + 0.115}] [expr {$TB + 0.375}]
}

# gates: li from the first gate head to a via under the first drain strip, metal2 to the
# bottom edge
foreach {g1 xd} {1.18 1.42 4.51 4.75 7.4 7.62} {
    rect li [expr {$g1 - 0.165}] [expr {$TB - 0.36}] [expr {$xd + 0.085}] [expr {$TB - 0.19}]
    rect mcon [expr {$xd - 0.085}] [expr {$TB - 0.36}] [expr {$xd + 0.085}] [expr {$TB - 0.19}]
    rect m1 [expr {$xd - 0.16}] [expr {$TB - 0.405}] [expr {$xd + 0.16}] [expr {$TB - 0.145}]
    rect via1 [expr {$xd - 0.13}] [expr {$TB - 0.405}] [expr {$xd + 0.13}] [expr {$TB - 0.145}]
    rect m2 [expr {$xd - 0.15}] 0 [expr {$xd + 0.15}] [expr {$TB - 0.145}]
    rect m2 [expr {$xd - 0.16}] [expr {$TB - 0.405}] [expr {$xd + 0.16}] [expr {$TB - 0.145}]
}

# drains: metal1 bar over the drain tops to a via on the bottom plate line
foreach {x1 x2 xl} {1.305 3.86 3.7 4.635 5.91 5.75 6.64 7.735 6.8} {
    rect m1 $x1 [expr {$TT - 0.375}] $x2 [expr {$TT - 0.085}]
    rect via1 [expr {$xl - 0.13}] [expr {$TT - 0.36}] [expr {$xl + 0.13}] [expr {$TT - 0.1}]
    rect m2 [expr {$xl - 0.16}] [expr {$TT - 0.36}] [expr {$xl + 0.16}] [expr {$TT - 0.1}]
}

# bottom plate lines on metal2 under the contact side of each plate
rect m2 3.55 [expr {$TT - 0.36}] 3.85 [expr {[lindex $rows 3] + 0.2}]
rect m2 5.6 [expr {$TT - 0.36}] 5.9 [expr {[lindex $rows 3] + 0.2}]
rect m2 6.65 [expr {$TT - 0.36}] 6.95 [expr {[lindex $rows 1] + 0.2}]
foreach y $rows {
    rect via2 3.56 [expr {$y - 0.14}] 3.84 [expr {$y + 0.14}]
}
foreach y [lrange $rows 2 3] {
    rect via2 5.61 [expr {$y - 0.14}] 5.89 [expr {$y + 0.14}]
}
set y [lindex $rows 1]
rect via2 6.66 [expr {$y - 0.14}] 6.94 [expr {$y + 0.14}]

# dummy: both plates to vss
set y [lindex $rows 0]
rect m4 5.8 [expr {$y - 0.25}] 7.5 [expr {$y + 0.25}]
rect via2 6.16 [expr {$y - 0.14}] 6.44 [expr {$y + 0.14}]
rect m2 6.15 0.07 6.45 [expr {$y + 0.2}]
rect via1 6.17 0.1 6.43 0.36

# ring node straps on metal4 over the top plate contacts
rect m4 0.9 $Y0 1.5 [expr {$H - 0.5}]
rect m4 9.02 [expr {$Y0 + 4.8}] 9.62 [expr {$H - 0.5}]
rect m4 0.9 [expr {$H - 0.5}] 9.62 $H

# ports in the schematic's order
proc pin {name layer index x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name FreeSans 0.1u 0 0 0 c $layer
    port make $index
}
pin node m4 1 4.76 [expr {$H - 0.4}] 5.76 $H
pin b0 m2 2 7.47 0 7.77 0.3
pin b1 m2 3 4.6 0 4.9 0.3
pin b2 m2 4 1.27 0 1.57 0.3
pin vss m1 5 9.5 0 10.2 0.48

gds write build/layout/capbank.gds
quit -noprompt
