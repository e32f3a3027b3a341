drc off
snap internal
cellname rename (UNNAMED) dcell

# um to internal units (0.005 um)
proc i {v} {expr {round($v * 200)}}
proc r {layer x1 y1 x2 y2} {
    box [i $x1] [i $y1] [i $x2] [i $y2]
    paint $layer
}
# the outp half is drawn left of the centre line x = 10, the outn half is its mirror image
proc m {layer x1 y1 x2 y2} {
    r $layer $x1 $y1 $x2 $y2
    r $layer [expr {20 - $x2}] $y1 [expr {20 - $x1}] $y2
}
# place a generated device by its diffusion: centre x, bottom y; lift is the cell's
# outline below the diffusion (poly heads or nwell), in um
proc dev {name type cx ybot lift flip args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args guard 0 viagate 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {[i $cx] - ($x2 - $x1) / 2}] [expr {[i $ybot] - [i $lift]}]
    if {$flip} {sideways}
    puts "device $name [box values]"
}
proc pair {name type cx ybot lift flip args} {
    dev ${name}1 $type $cx $ybot $lift $flip {*}$args
    dev ${name}2 $type [expr {20 - $cx}] $ybot $lift [expr {!$flip}] {*}$args
}
# via1 with its metal1 and metal2 pads
proc v1 {x y} {
    m m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    m m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    m via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
# nfet diffusion tops, pfet diffusion bottoms (the gap between holds the output bar)
set NT 3.05
set PB 4.2
# pfets with their gates on top sit lower
set PB2 3.9
# tail width, drawn as two fingers under the top of the nfet row (2.4 to 2.8 fit)
set WT 2.6
set TB [expr {$NT - $WT / 2}]
# load finger width; the load tops set the height
set WL 4.0
set PT [expr {$PB2 + $WL}]
set H [expr {$PT + 1.11}]

# devices; w is per finger in the generator. Every strip is li with one mcon at one end:
# outputs at the gap end, sources at the rail end; the source strips get metal1 below.
pair xmin nfet_01v8_lvt 4.24 [expr {$NT - 2.1}] 0.44 0 w 2.1 l 0.15 nf 3 topc 1 botc 0 viadrn -1 viasrc +1
pair xmnt nfet_01v8 6.16 $TB 0.44 0 w [expr {$WT / 2}] l 0.15 nf 2 topc 0 botc 1 viadrn +1 viasrc -1
pair xmnx nfet_01v8 8.2 [expr {$NT - 2.0}] 0.44 0 w 2 l 0.15 nf 4 topc 1 botc 0 viadrn +1 viasrc -1
pair xmpo pfet_01v8 3.2 $PB2 0.31 1 w 0.68 l 0.15 nf 1 topc 1 botc 0 viadrn +1 viasrc -1
pair xmpl pfet_01v8_lvt 5.675 $PB2 0.31 0 w $WL l 0.35 nf 4 topc 1 botc 0 viadrn -1 viasrc +1
pair xmsec pfet_01v8 8.0 $PB2 0.5 0 w 2 l 0.15 nf 2 topc 1 botc 0 viadrn -1 viasrc +1
pair xmpx pfet_01v8 9.315 $PB 0.5 0 w 0.8 l 0.15 nf 1 topc 0 botc 1 viadrn +1 viasrc -1

# the generator contacts every other gate at the bottom; those heads only add wiring, so the
# devices are flattened and the bottom heads cut back to the gate end cap (0.13 um)
proc cut {x1 y1 x2 y2} {
    foreach layer {pc li poly} {
        box [i $x1] [i $y1] [i $x2] [i $y2]
        erase $layer
        box [i [expr {20 - $x2}]] [i $y1] [i [expr {20 - $x1}]] [i $y2]
        erase $layer
    }
}
foreach name {xmin1 xmin2 xmnt1 xmnt2 xmnx1 xmnx2 xmsec1 xmsec2} {flatten -doinplace $name}
cut 3.3 0.45 5.2 [expr {$NT - 2.1 - 0.11}]
cut 6.8 0.55 9.2 [expr {$NT - 2.0 - 0.11}]
cut 7.55 [expr {$PB2 - 0.55}] 7.97 [expr {$PB2 - 0.11}]
# the tail's two gates meet in a poly bar at the bottom; its top head goes
cut 6.2 [expr {$NT + 0.11}] 6.6 [expr {$NT + 0.45}]
m poly 6.325 $NT 6.475 [expr {$NT + 0.13}]
m poly 5.755 [expr {$TB - 0.44}] 6.475 [expr {$TB - 0.11}]
m poly 6.325 [expr {$TB - 0.44}] 6.475 $TB
# the crossed pair's gates are joined by the poly bar; only its inner top contact is kept
foreach layer {pc li} {
    box [i 7.78] [i 3.2] [i 8.14] [i 3.45]
    erase $layer
    box [i 11.86] [i 3.2] [i 12.22] [i 3.45]
    erase $layer
}
foreach {x y} [list 3.76 [expr {$NT - 2.1}] 4.24 [expr {$NT - 2.1}] 4.72 [expr {$NT - 2.1}] \
        7.48 [expr {$NT - 2.0}] 7.96 [expr {$NT - 2.0}] 8.44 [expr {$NT - 2.0}] 8.92 [expr {$NT - 2.0}] \
        7.76 $PB2 8.24 $PB2] {
    m poly [expr {$x - 0.075}] [expr {$y - 0.13}] [expr {$x + 0.075}] [expr {$y - 0.1}]
}

# vss rail on substrate taps
r psd 0.2 0.125 19.8 0.355
r li 0.2 0.155 19.8 0.325
for {set x 0.415} {$x < 19.5} {set x [expr {$x + 0.5}]} {
    r psc $x 0.155 [expr {$x + 0.17}] 0.325
    r mcon $x 0.155 [expr {$x + 0.17}] 0.325
}
r m1 0 0 20 0.48

# vreg rail on nwell taps
r nwell 0 [expr {$PB2 - 0.5}] 20 $H
r nsd 0.2 [expr {$H - 0.47}] 19.8 [expr {$H - 0.18}]
r li 0.2 [expr {$H - 0.41}] 19.8 [expr {$H - 0.24}]
for {set x 0.415} {$x < 19.5} {set x [expr {$x + 0.5}]} {
    r nsc $x [expr {$H - 0.41}] [expr {$x + 0.17}] [expr {$H - 0.24}]
    r mcon $x [expr {$H - 0.41}] [expr {$x + 0.17}] [expr {$H - 0.24}]
}
r m1 0 [expr {$H - 0.48}] 20 $H

# nfet sources to vss
foreach {x y} {4.0 1.28 4.96 1.28} {m m1 [expr {$x - 0.115}] 0.4 [expr {$x + 0.115}] $y}
# tail strap under the crossed pair, over to the top of the tail's middle strip
m m1 7.125 0.62 9.275 0.85
foreach {x y} {8.2 1.38 9.16 1.38} {m m1 [expr {$x - 0.115}] 0.62 [expr {$x + 0.115}] $y}
m m1 6.045 [expr {$NT - 0.375}] 7.355 [expr {$NT - 0.085}]
# pfet sources to vreg
foreach {x y} [list 2.98 [expr {$PB2 + 0.35}] 4.395 [expr {$PT - 0.33}] 5.675 [expr {$PT - 0.33}] 6.955 [expr {$PT - 0.33}] \
        7.52 [expr {$PB2 + 1.67}] 8.48 [expr {$PB2 + 1.67}] 9.535 [expr {$PB + 0.47}]] {
    m m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {$H - 0.4}]
}

# metal1 down the source strips, an mcon every 0.36 um; li alone (12.8 ohm/sq) fed from the
# rail end puts its resistance in series with every source
proc strap {x y1 y2 c1 c2} {
    m m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
    for {set y $c1} {$y <= $c2 + 0.001} {set y [expr {$y + 0.36}]} {
        m mcon [expr {$x - 0.085}] $y [expr {$x + 0.085}] [expr {$y + 0.17}]
    }
}
foreach x {4.0 4.96} {strap $x 0.4 2.78 1.455 2.535}
foreach x {5.68 6.64} {strap $x 0.4 2.5 [expr {$TB + 0.51}] 2.26}
strap 7.24 0.62 [expr {$NT - 0.085}] 1.595 2.675
foreach x {4.395 5.675 6.955} {strap $x 3.98 [expr {$H - 0.4}] 4.04 [expr {$PT - 0.9}]}
foreach x {7.52 8.48} {strap $x 3.98 [expr {$H - 0.4}] 4.04 5.12}

# output bar in the gap, metal1 stubs from the output strips
m m1 3.305 3.6 9.49 3.77
foreach x {3.52 4.48 7.72 8.68} {m m1 [expr {$x - 0.115}] [expr {$NT - 0.33}] [expr {$x + 0.115}] 3.77}
foreach x {3.42 5.035 6.315 8.0} {m m1 [expr {$x - 0.115}] 3.6 [expr {$x + 0.115}] [expr {$PB2 + 0.33}]}
m m1 8.98 3.6 9.21 [expr {$PB + 0.33}]
# trunk down to the pin
m m2 9.3 0 9.44 3.86
v1 9.33 3.73

# crossed gates: poly and li bar on the crossed nfet, li column up to the crossed pfet
m poly 7.315 3.16 9.085 3.49
m li 8.755 3.24 9.885 3.41
m li 9.715 3.24 9.885 [expr {$PB - 0.235}]
m li 9.15 [expr {$PB - 0.405}] 9.885 [expr {$PB - 0.235}]
# outp crosses at the bar onto the outn half's gates
r m2 9.17 3.6 10.36 3.86
r via1 10.07 3.6 10.33 3.86
r m1 10.04 3.6 10.36 3.86
r mcon 10.115 3.645 10.285 3.815
# outn crosses lower, at the gate bars, onto the outp half's gates
r m2 9.64 3.195 10.83 3.455
r via1 9.67 3.195 9.93 3.455
r m1 9.64 3.195 9.96 3.455
r mcon 9.715 3.24 9.885 3.41

# vctrl: the tail gate drops to a metal3 line over the vss rail; the load gates rise to short
# metal3 lines over the vreg rail that run down both edges to it
m li 5.755 [expr {$TB - 0.36}] 6.245 [expr {$TB - 0.19}]
m mcon 6.075 [expr {$TB - 0.36}] 6.245 [expr {$TB - 0.19}]
m m1 6.0 [expr {$TB - 0.405}] 6.32 [expr {$TB - 0.145}]
m via1 6.03 [expr {$TB - 0.405}] 6.29 [expr {$TB - 0.145}]
m m2 6.0 [expr {$TB - 0.405}] 6.32 [expr {$TB - 0.145}]
m m2 6.01 0.05 6.31 [expr {$TB - 0.145}]
m m2 5.975 0.05 6.345 0.33
m via2 6.02 0.05 6.3 0.33
r m3 0 0.02 20 0.36
m li 2.3 [expr {$PT + 0.235}] 6.81 [expr {$PT + 0.405}]
m mcon 2.415 [expr {$PT + 0.235}] 2.585 [expr {$PT + 0.405}]
m m1 2.34 [expr {$PT + 0.19}] 2.66 [expr {$PT + 0.45}]
m via1 2.37 [expr {$PT + 0.19}] 2.63 [expr {$PT + 0.45}]
m m2 2.34 [expr {$PT + 0.19}] 2.66 [expr {$PT + 0.45}]
m m2 2.35 [expr {$PT + 0.19}] 2.65 [expr {$H - 0.05}]
m m2 2.315 [expr {$H - 0.33}] 2.685 [expr {$H - 0.05}]
m via2 2.36 [expr {$H - 0.33}] 2.64 [expr {$H - 0.05}]
m m3 0 [expr {$H - 0.36}] 2.7 [expr {$H - 0.02}]
m m3 0 0.02 0.33 [expr {$H - 0.02}]

# primary inputs: poly bar on top of the fingers, metal2 to the top edge
m poly 3.595 3.16 4.885 3.49
m li 3.915 3.24 4.405 3.41
m mcon 3.915 3.24 4.085 3.41
m m1 3.84 3.195 4.16 3.455
m via1 3.87 3.195 4.13 3.455
m m2 3.84 3.195 4.16 3.455
m m2 3.85 3.195 4.15 $H

# secondary inputs: poly and li bar on top, metal2 to the top edge
m poly 7.685 [expr {$PB2 + 2.11}] 8.405 [expr {$PB2 + 2.485}]
m li 7.915 [expr {$PB2 + 2.235}] 8.405 [expr {$PB2 + 2.405}]
m mcon 7.915 [expr {$PB2 + 2.235}] 8.085 [expr {$PB2 + 2.405}]
m m1 7.84 [expr {$PB2 + 2.19}] 8.16 [expr {$PB2 + 2.45}]
m via1 7.87 [expr {$PB2 + 2.19}] 8.13 [expr {$PB2 + 2.45}]
m m2 7.84 [expr {$PB2 + 2.19}] 8.16 [expr {$PB2 + 2.45}]
m m2 7.85 [expr {$PB2 + 2.19}] 8.15 $H

# always-on load gates to the vss rail through metal2
m li 2.2 [expr {$PB2 + 0.915}] 3.365 [expr {$PB2 + 1.085}]
m mcon 2.215 [expr {$PB2 + 0.915}] 2.385 [expr {$PB2 + 1.085}]
m m1 2.14 [expr {$PB2 + 0.87}] 2.46 [expr {$PB2 + 1.13}]
m via1 2.17 [expr {$PB2 + 0.87}] 2.43 [expr {$PB2 + 1.13}]
m m2 2.14 0.11 2.46 [expr {$PB2 + 1.13}]
m via1 2.17 0.11 2.43 0.37

# ports in the schematic's order
set n 0
foreach {name layer x y} [list inp m2 16 [expr {$H - 0.15}] inn m2 4 [expr {$H - 0.15}] \
        sinp m2 12 [expr {$H - 0.15}] sinn m2 8 [expr {$H - 0.15}] \
        outp m2 9.37 0.1 outn m2 10.63 0.1 vctrl m3 0.15 0.19 \
        vreg m1 10 [expr {$H - 0.24}] vss m1 10 0.24] {
    box [i $x] [i $y] [i $x] [i $y]
    label $name FreeSans 0.1u 0 0 0 c $layer
    port make [incr n]
}

gds write build/layout/dcell.gds
quit -noprompt
