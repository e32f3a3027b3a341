drc off
snap internal
cellname rename (UNNAMED) capbank

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# mim units, two columns at one pitch, bottom plate contacts facing the middle
# Plates of different nets keep 1.2 um of metal3 apart (capm.2b, and capm.11 in Magic).
# The dummy in the lowest right place has both plates on vss; LVS drops it as shorted.
set rows {3.2 6.8 10.4 14.0}
set left {xc2a xc2b xc2c xc2d}
set right {xdummy xc0 xc1a xc1b}
foreach y $rows name $left {
    box 0um [expr {$y - 1.2}]um 0um [expr {$y - 1.2}]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 2 l 2
}
foreach y $rows name $right {
    box 4.16um [expr {$y - 1.2}]um 4.16um [expr {$y - 1.2}]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 2 l 2
    select cell $name
    sideways
}

# switches on their sides, gate contact toward the outer end
box 0.35um 0.75um 0.35um 0.75um
magic::gencell sky130::sky130_fd_pr__nfet_01v8 xms2 w 2 l 0.15 nf 1 guard 0 topc 1 botc 0
select cell xms2
clockwise 270
box 3.2um 0.75um 3.2um 0.75um
magic::gencell sky130::sky130_fd_pr__nfet_01v8 xms1 w 1 l 0.15 nf 1 guard 0 topc 1 botc 0
select cell xms1
clockwise 270
box 5.1um 0.75um 5.1um 0.75um
magic::gencell sky130::sky130_fd_pr__nfet_01v8 xms0 w 0.5 l 0.15 nf 1 guard 0 topc 1 botc 0
select cell xms0
clockwise 90

# vss rail: substrate tap under the first metal
rect psubdiff 0.13 0.13 7.89 0.41
rect psc 0.25 0.185 7.77 0.355
rect li 0.13 0.13 7.89 0.41
rect mcon 0.2 0.185 7.82 0.355
rect m1 0 0 8.02 0.48

# sources down to the rail
rect m1 0.79 0.48 2.79 1.01
rect m1 3.64 0.48 4.64 1.01
rect m1 5.23 0.48 5.73 1.01

# gates out to the far edge on metal2
foreach {x1 x2} {0.31 0.63 3.16 3.48 5.89 6.21} {
    rect m1 $x1 0.94 $x2 1.26
    rect via1 [expr {$x1 + 0.03}] 0.97 [expr {$x2 - 0.03}] 1.23
    rect m2 $x1 0 $x2 1.26
}

# drains up to the bottom plate lines
foreach x {2.5 4.45 5.5} {
    rect m1 [expr {$x - 0.2}] 1.22 [expr {$x + 0.2}] 1.54
    rect via1 [expr {$x - 0.13}] 1.25 [expr {$x + 0.13}] 1.51
}

# bottom plate lines on metal2 under the contact side of each plate
rect m2 2.35 1.22 2.65 14.2
rect m2 4.3 1.22 4.6 14.2
rect m2 5.35 1.22 5.65 7.0
foreach y $rows {
    rect via2 2.36 [expr {$y - 0.14}] 2.64 [expr {$y + 0.14}]
}
foreach y {10.4 14.0} {
    rect via2 4.31 [expr {$y - 0.14}] 4.59 [expr {$y + 0.14}]
}
rect via2 5.36 6.66 5.64 6.94

# dummy: both plates to vss
rect m4 4.5 2.95 6.2 3.45
rect via2 4.86 3.06 5.14 3.34
rect m2 4.85 0.07 5.15 3.4
rect via1 4.87 0.1 5.13 0.36

# ring node straps on metal4 over the top plate contacts
rect m4 0.9 2.0 1.5 16.0
rect m4 6.52 5.6 7.12 16.0
rect m4 0.9 15.5 7.12 16.0

# ports in the schematic's order
proc pin {name layer index x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name FreeSans 0.1u 0 0 0 c $layer
    port make $index
}
pin node m4 1 3.5 15.6 4.5 16.0
pin b0 m2 2 5.89 0 6.21 0.3
pin b1 m2 3 3.16 0 3.48 0.3
pin b2 m2 4 0.31 0 0.63 0.3
pin vss m1 5 7.2 0 7.9 0.48

gds write build/layout/capbank.gds
quit -noprompt
