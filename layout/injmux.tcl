drc off
snap internal
cellname rename (UNNAMED) injmux

# internal units of 5 nm; cell x 0 to 4000; the p half (right) is the mirror of the n half about x = 2000

# everything over the bottom rail is drawn 40 units (0.2 um) higher than written, clear of the rail's well
set dy0 40
proc rect {layer x1 y1 x2 y2} {
    set y1 [expr {$y1+$::dy0}]
    set y2 [expr {$y2+$::dy0}]
    box [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}
proc both {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {4000-$x1}] $y1 [expr {4000-$x2}] $y2
}
proc mcon {x y} {
    both li [expr {$x-17}] [expr {$y-17}] [expr {$x+17}] [expr {$y+17}]
    both mcon [expr {$x-17}] [expr {$y-17}] [expr {$x+17}] [expr {$y+17}]
    both m1 [expr {$x-23}] [expr {$y-29}] [expr {$x+23}] [expr {$y+29}]
}
proc via2 {x y} {
    both m2 [expr {$x-40}] [expr {$y-40}] [expr {$x+40}] [expr {$y+40}]
    both m3 [expr {$x-40}] [expr {$y-40}] [expr {$x+40}] [expr {$y+40}]
    both via2 [expr {$x-40}] [expr {$y-40}] [expr {$x+40}] [expr {$y+40}]
}
proc via1 {x y} {
    both m1 [expr {$x-26}] [expr {$y-32}] [expr {$x+26}] [expr {$y+32}]
    both m2 [expr {$x-26}] [expr {$y-32}] [expr {$x+26}] [expr {$y+32}]
    both via1 [expr {$x-26}] [expr {$y-26}] [expr {$x+26}] [expr {$y+26}]
}

# a generated device centred at cx cy, mirrored or not
proc device {name type cx cy mirror args} {
    box 0 0 0 0
    magic::gencell sky130::$type $name {*}$args guard 0
    select cell $name
    if {$mirror} {sideways}
    select cell $name
    set b [box values]
    set dx [expr {$cx - ([lindex $b 0] + [lindex $b 2]) / 2}]
    set dy [expr {$cy + $::dy0 - ([lindex $b 1] + [lindex $b 3]) / 2}]
    if {$dx > 0} {move e $dx} elseif {$dx < 0} {move w [expr {-$dx}]}
    if {$dy > 0} {move n $dy} elseif {$dy < 0} {move s [expr {-$dy}]}
}
proc pair {name type cx cy args} {
    device ${name}n $type $cx $cy 0 {*}$args
    device ${name}p $type [expr {4000-$cx}] $cy 1 {*}$args
}

# rows: pass nfets, pass pfets, top row of pfets; vreg rail at the bottom (shared with the delay cell), vss rail at the top
set yn 330
set yp 980
set yt 1620
set ytop 1970

# pass strips d|fb|out|ref|d, one nf 4 device per output, centred on its output stub
# nfet fingers take sel at the bottom and selb at the top; pfet fingers selb at the bottom and sel at the top
foreach {blk bx} {m 800 s 1600} {
    # contacts cover only the middle of each diffusion (half on the nfet, 40 % on the pfet): less side wall
    # between the nets, for some spreading resistance in the diffusion, which the c-only extraction leaves out
    pair xn$blk sky130_fd_pr__nfet_01v8_lvt $bx $yn w 1.2 l 0.15 nf 4 viagate 0 viasrc 0 viadrn 0 diffcov 50
    pair xp$blk sky130_fd_pr__pfet_01v8_lvt $bx $yp w 3.0 l 0.35 nf 4 viagate 0 viasrc 0 viadrn 0 diffcov 40 min_allc 0.5
    foreach x {-192 -96 0 96 192} { mcon [expr {$bx+$x}] 371 }
    foreach x {-256 -128 0 128 256} { mcon [expr {$bx+$x}] 878 }
    # output: on m2 from the pfet down to the bottom edge (0.3 um wide only at the edge, below)
    via1 $bx 371
    via1 $bx 878
    both m2 [expr {$bx-14}] 0 [expr {$bx+14}] 910
    foreach s {-1 1} {
        # input and dummy diffusions, nfet to pfet, both jogging outward just over the nfet
        both m1 [expr {$bx+$s*82}] 372 [expr {$bx+$s*141}] 428
        both m1 [expr {$bx+$s*113}] 372 [expr {$bx+$s*141}] 907
        both m1 [expr {$bx+$s*178}] 372 [expr {$bx+$s*304}] 428
        both m1 [expr {$bx+$s*276}] 372 [expr {$bx+$s*304}] 907
        both m1 [expr {$bx+$s*233}] 849 [expr {$bx+$s*304}] 907
        mcon [expr {$bx+$s*256}] 1082
        both m1 [expr {$bx+$s*256-23}] 1053 [expr {$bx+$s*256+23}] 1358
        # input up to the top edge, between the pfets of the row above
        mcon [expr {$bx+$s*128}] 1082
        via1 [expr {$bx+$s*128}] 1082
        if {$blk eq "s" && $s < 0} {
            # stepped clear of the pfet gate copy above
            both m2 [expr {$bx-154}] 1050 [expr {$bx-66}] 1114
            both m2 [expr {$bx-94}] 1050 [expr {$bx-66}] $ytop
        } else {
            both m2 [expr {$bx+$s*144-14}] 1050 [expr {$bx+$s*144+14}] $ytop
        }
    }
    both m1 [expr {$bx-279}] 1312 [expr {$bx+279}] 1358
}

# gate rows in li: sel below the nfets, selb between the rows (two strips), sel above the pfets
both li 560 138 2000 172
both li 560 488 2000 522
both li 560 599 2000 633
both li 560 1327 2000 1361
# selb column at x 1160, sel column at x 1240 (mirrored at 2840 and 2760)
both li 1143 488 1177 633
mcon 1160 560
both m1 1137 531 1183 1212
mcon 1240 157
mcon 1240 1344
both m1 1217 128 1263 1373

# primary dummy node: from its left end under the nfets out to the nfet gate copy at the left edge
mcon 608 289
both m1 585 134 631 400
both m1 397 134 631 180
mcon 420 157
set cx 200; set cy 420
pair xml sky130_fd_pr__nfet_01v8_lvt $cx $cy w 2.1 l 0.15 nf 3 viagate 0
both li 61 138 434 172
both li 400 138 434 702
both li 157 668 434 702
foreach x {56 152 248 344} { both m1 [expr {$x-23}] 630 [expr {$x+23}] 786 }
both m1 33 740 367 786
via1 124 772
both m2 110 740 138 1957
via1 124 1925

# secondary dummy node: from its bar over the pfets up to the pfet gate copy between the input lines
pair xmls sky130_fd_pr__pfet_01v8 1200 $yt w 1.0 l 0.15 nf 4 viagate 0
both li 1023 1439 1484 1473
both li 1450 1439 1484 1801
both li 1119 1767 1484 1801
mcon 1344 1456
both m1 1321 1312 1367 1485
foreach x {1008 1104 1200 1296 1392} { both m1 [expr {$x-23}] 1720 [expr {$x+23}] 1858 }

# select inverter in two mirrored halves at the edges, pfet over nfet
pair xmselp sky130_fd_pr__pfet_01v8 400 $yt w 1.0 l 0.15 nf 4 viagate 0
foreach x {208 400 592} { both m1 [expr {$x-23}] 1720 [expr {$x+23}] 1858 }
foreach x {304 496} { both m1 [expr {$x-23}] 1400 [expr {$x+23}] 1520 }
both m1 177 1400 519 1446
both li 10 1439 481 1473
both li 10 1767 577 1801
both li 10 1347 44 1801
pair xmseln sky130_fd_pr__nfet_01v8 200 1000 w 1.0 l 0.15 nf 2 viagate 0
foreach x {104 296} { both m1 [expr {$x-23}] 740 [expr {$x+23}] 900 }
both li 10 828 185 862
both li 10 1138 281 1172
both li 10 828 44 1172
# selb and sel from the edge to their columns on m3, over the primary pass pfets
both m1 177 1100 223 1446
both m1 177 1148 262 1212
via1 236 1180
via2 236 1180
via2 1160 1180
via1 1160 1180
both m3 196 1150 1200 1210
both li 10 1172 44 1347
mcon 27 1330
via1 27 1330
via2 40 1330
via1 1240 1330
via2 1240 1330
both m3 0 1300 1280 1360

# vss rail at the top on substrate taps, clear of the pfet well
rect m1 0 1886 4000 1970
rect psd 45 1890 3955 1944
rect psc 70 1900 3930 1934
rect li 45 1900 3955 1934
rect mcon 80 1900 3920 1934
rect nwell 0 1400 4000 1820
rect nwell 479 580 3521 1820
# vreg: bus under the vss rail, down the centre line to the bottom rail, with a well tap on the way
rect m1 185 1830 3815 1858
rect m1 1977 -40 2023 1858
rect nsd 1850 1560 2150 1680
rect nsc 1880 1603 2120 1637
rect li 1860 1603 2140 1637
rect mcon 1890 1603 2110 1637
rect m1 1870 1590 2130 1650
# vreg rail at the bottom on well taps, in a well strip that meets the delay cell's well
set dy0 0
rect nwell 0 0 4000 170
rect nsd 45 40 3955 120
rect nsc 70 63 3930 97
rect li 45 63 3955 97
rect mcon 80 63 3920 97
rect m1 0 0 4000 130
# output stubs down to the bottom edge
foreach bx {800 1600} { both m2 [expr {$bx-30}] 0 [expr {$bx+30}] 60 }
foreach bx {800 1600} { both m2 [expr {$bx-14}] 0 [expr {$bx+14}] 60 }

# ports in the schematic's order
set i 0
foreach {name layer x y} {
    fbp m2 3344 1990  fbn m2 656 1990  sfbp m2 2480 1990  sfbn m2 1520 1990
    refp m2 3056 1990  refn m2 944 1990  srefp m2 2256 1990  srefn m2 1744 1990
    sel m1 1240 800
    outp m2 3200 30  outn m2 800 30  soutp m2 2400 30  soutn m2 1600 30
    vreg m1 2000 65  vss m1 2000 1968
} {
    incr i
    box [expr {$x-10}] [expr {$y-10}] [expr {$x+10}] [expr {$y+10}]
    label $name FreeSans 0.1u 0 0 0 c $layer
    port make $i
}

select top cell
puts "injmux bbox [box values]"
gds write build/layout/injmux.gds
quit -noprompt
