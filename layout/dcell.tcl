drc off
snap internal
cellname rename (UNNAMED) dcell

# um to internal units (0.005 um)
proc i {v} {expr {round($v * 200)}}
proc r {layer x1 y1 x2 y2} {
    box [i $x1] [i $y1] [i $x2] [i $y2]
    paint $layer
}
# the outp half is drawn left of the centre line x = 8, the outn half is its mirror image
proc m {layer x1 y1 x2 y2} {
    r $layer $x1 $y1 $x2 $y2
    r $layer [expr {16 - $x2}] $y1 [expr {16 - $x1}] $y2
}
proc dev {name type cx cy flip args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args guard 0 topc 1 botc 1 viagate 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {[i $cx] - ($x2 - $x1) / 2}] [expr {[i $cy] - ($y2 - $y1) / 2}]
    if {$flip} {sideways}
    puts "device $name [box values]"
}
proc pair {name type cx cy args} {
    dev ${name}1 $type $cx $cy 0 {*}$args
    dev ${name}2 $type [expr {16 - $cx}] $cy 1 {*}$args
}
# via1 with its metal1 and metal2 pads, both surrounds along x
proc v1 {x y} {
    m m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    m m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    m via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
set H 6.92

# devices: diffusion centres; w is per finger in the generator
pair xmin nfet_01v8_lvt 3.395 1.6 w 1.3 l 0.15 nf 3
pair xmnt nfet_01v8_lvt 4.925 1.45 w 1 l 0.15 nf 1
pair xmnx nfet_01v8 6.695 1.575 w 1.25 l 0.15 nf 4
pair xmpo pfet_01v8 1.705 4.06 w 0.42 l 0.15 nf 1
pair xmpl pfet_01v8_lvt 3.795 4.85 w 2 l 0.35 nf 4
pair xmsec pfet_01v8 6.145 4.475 w 1.25 l 0.15 nf 2
pair xmpx pfet_01v8 7.435 4.1 w 0.5 l 0.15 nf 1

# vss rail on substrate taps
r psd 0.2 0.125 15.8 0.355
r li 0.2 0.155 15.8 0.325
for {set x 0.415} {$x < 15.5} {set x [expr {$x + 0.5}]} {
    r psc $x 0.155 [expr {$x + 0.17}] 0.325
    r mcon $x 0.155 [expr {$x + 0.17}] 0.325
}
r m1 0 0 16 0.48

# vreg rail on nwell taps
r nwell 0 3.35 16 $H
r nsd 0.2 6.45 15.8 6.74
r li 0.2 6.51 15.8 6.68
for {set x 0.415} {$x < 15.5} {set x [expr {$x + 0.5}]} {
    r nsc $x 6.51 [expr {$x + 0.17}] 6.68
    r mcon $x 6.51 [expr {$x + 0.17}] 6.68
}
r m1 0 [expr {$H - 0.48}] 16 $H

# nfet sources to vss
foreach x {3.155 4.115 4.685} {m m1 [expr {$x - 0.115}] 0.4 [expr {$x + 0.115}] 0.95}
# tail under the crossed pair
m m1 5.05 0.62 7.77 0.79
foreach x {5.165 5.735 6.695 7.655} {m m1 [expr {$x - 0.115}] 0.62 [expr {$x + 0.115}] 0.95}
# pfet sources to vreg
foreach {x y} {1.465 4.27 2.515 5.85 3.795 5.85 5.075 5.85 5.665 5.1 6.625 5.1 7.675 4.35} {
    m m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {$H - 0.4}]
}

# output bars over the nfet and pfet drains, trunk down to the pin
m m2 2.515 1.47 7.305 1.73
foreach x {2.675 3.635 6.215 7.175} {v1 $x 1.6}
m m2 1.785 3.95 7.355 4.21
foreach x {1.945 3.155 4.435 6.145 7.195} {v1 $x 4.08}
m m2 7.045 0 7.305 4.21

# crossed gates: poly and li bar on the crossed nfet, li column up to the crossed pfet
m poly 5.81 2.31 7.58 2.64
m li 6.29 2.39 7.72 2.56
m li 7.55 2.39 7.72 3.615
# outp crosses low onto the outn half's gates
r li 8.28 2.39 8.45 2.56
r mcon 8.28 2.39 8.45 2.56
r m1 8.205 2.36 8.525 2.62
r m2 7.045 2.36 8.525 2.62
r via1 8.235 2.36 8.495 2.62
# outn crosses high onto the outp half's gates
r mcon 7.55 3.445 7.72 3.615
r m1 7.475 3.4 7.795 3.66
r m2 7.475 3.4 8.955 3.66
r via1 7.505 3.4 7.765 3.66

# vctrl: nfet tail gate and pfet load gates joined in li, one metal1 line across the cell
m li 4.84 2.14 5.01 3.615
m li 2.66 3.445 4.93 3.615
r m1 0 2.83 16 3.06
m mcon 4.84 2.86 5.01 3.03

# primary inputs: poly bar, then up to metal3 and the top edge
m poly 2.75 2.36 4.04 2.69
m li 3.23 2.44 3.56 2.61
m mcon 3.31 2.44 3.48 2.61
m m1 3.235 2.41 3.555 2.67
m m2 3.21 2.4 3.58 2.68
m via1 3.265 2.41 3.525 2.67
m m3 3.23 2.375 3.56 $H
m via2 3.255 2.4 3.535 2.68

# secondary inputs: poly bar on top, metal2 to the top edge
m poly 5.74 5.2 6.55 5.585
m li 5.98 5.335 6.55 5.505
m mcon 6.06 5.335 6.23 5.505
m m1 5.985 5.29 6.305 5.55
m m2 5.985 5.29 6.305 $H
m via1 6.015 5.29 6.275 5.55

# always-on load gates to the substrate tap row (vss) in li
m li 1.62 0.155 1.79 3.615

# ports in the schematic's order
set n 0
foreach {name layer x y} [list inp m3 12.605 [expr {$H - 0.15}] inn m3 3.395 [expr {$H - 0.15}] \
        sinp m2 9.855 [expr {$H - 0.15}] sinn m2 6.145 [expr {$H - 0.15}] \
        outp m2 7.175 0.15 outn m2 8.825 0.15 vctrl m1 0.15 2.945 \
        vreg m1 8 [expr {$H - 0.24}] vss m1 8 0.24] {
    box [i $x] [i $y] [i $x] [i $y]
    label $name FreeSans 0.1u 0 0 0 c $layer
    port make [incr n]
}

gds write build/layout/dcell.gds
quit -noprompt
