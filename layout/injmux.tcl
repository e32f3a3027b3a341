drc off
snap internal
cellname rename (UNNAMED) injmux

# internal units of 5 nm; the n half is the mirror of the p half about x = 0

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}
proc both {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x1}] $y1 [expr {-$x2}] $y2
}
proc mcon {x y} {
    both li [expr {$x-17}] [expr {$y-17}] [expr {$x+17}] [expr {$y+17}]
    both mcon [expr {$x-17}] [expr {$y-17}] [expr {$x+17}] [expr {$y+17}]
    both m1 [expr {$x-23}] [expr {$y-29}] [expr {$x+23}] [expr {$y+29}]
}
proc via1 {x y} {
    both m1 [expr {$x-26}] [expr {$y-32}] [expr {$x+26}] [expr {$y+32}]
    both m2 [expr {$x-26}] [expr {$y-32}] [expr {$x+26}] [expr {$y+32}]
    both via1 [expr {$x-26}] [expr {$y-26}] [expr {$x+26}] [expr {$y+26}]
}

# a generated device centred at cx cy, turned a quarter and or mirrored
proc device {name type cx cy turn mirror args} {
    box 0 0 0 0
    magic::gencell sky130::$type $name {*}$args guard 0
    select cell $name
    if {$turn} {rotate 90}
    if {$mirror} {sideways}
    select cell $name
    set b [box values]
    set dx [expr {$cx - ([lindex $b 0] + [lindex $b 2]) / 2}]
    set dy [expr {$cy - ([lindex $b 1] + [lindex $b 3]) / 2}]
    if {$dx > 0} {move e $dx} elseif {$dx < 0} {move w [expr {-$dx}]}
    if {$dy > 0} {move n $dy} elseif {$dy < 0} {move s [expr {-$dy}]}
}
proc pair {name type cx cy turn args} {
    device ${name}p $type $cx $cy $turn 0 {*}$args
    device ${name}n $type [expr {-$cx}] $cy $turn 1 {*}$args
}

# rows: pass nfets at y 0, pass pfets at y 390, loads and select halves at -300 and 745
set yn 0
set yp 390
set ybot -300
set ytop 745

# pass gate strips: nf 2, the middle diffusion is the input shared by the two gates
# strip a is d|fb|out, strip b is out|ref|d; the left finger takes its gate at the bottom
foreach {blk xa} {s -1366 m -598} {
    set xb [expr {$xa + 368}]
    foreach {strip x} [list a $xa b $xb] {
        pair xn$blk$strip sky130_fd_pr__nfet_01v8_lvt $x $yn 0 w 0.6 l 0.15 nf 2 viagate 0
        pair xp$blk$strip sky130_fd_pr__pfet_01v8_lvt $x $yp 0 w 1.5 l 0.35 nf 2 viagate 0 min_allc 0.5
        # middle diffusions, pfet to nfet
        both m1 [expr {$x-23}] 40 [expr {$x+23}] 260
        # outer diffusions, pfet to nfet with a jog
        foreach s {-1 1} {
            both m1 [expr {$x+$s*119}] 40 [expr {$x+$s*73}] 160
            both m1 [expr {$x+$s*151}] 120 [expr {$x+$s*73}] 160
            both m1 [expr {$x+$s*151}] 120 [expr {$x+$s*105}] 260
        }
        # input up to the top edge
        both m1 [expr {$x-26}] 476 [expr {$x+26}] 540
        via1 $x 508
        both m2 [expr {$x-30}] 476 [expr {$x+30}] 995
    }
    # output: both strips joined in the middle band, down to the bottom edge
    set xc [expr {$xa + 184}]
    both m1 [expr {$xa+73}] 104 [expr {$xb-73}] 176
    via1 $xc 140
    both m2 [expr {$xc-30}] -570 [expr {$xc+30}] 172
}

# primary dummy node down to its nfet gate copy; secondary dummy node up to its pfet copy
set xa -598; set xb -230; set xc -414
both m1 [expr {$xa-119}] -130 [expr {$xb+119}] -96
both m1 [expr {$xa-119}] -271 [expr {$xa-73}] -60
both m1 [expr {$xb+73}] -367 [expr {$xb+119}] -60
pair xml sky130_fd_pr__nfet_01v8_lvt $xc $ybot 1 w 1.95 l 0.15 nf 2 viagate 0
mcon [expr {$xc-250}] [expr {$ybot+48}]
mcon [expr {$xc+250}] [expr {$ybot-48}]
both m1 [expr {$xc-23}] [expr {$ybot-119}] [expr {$xc+23}] [expr {$ybot+119}]
both m1 [expr {$xc-195}] -470 [expr {$xc+195}] [expr {$ybot-96}]

set xa -1366; set xb -998; set xc -1182
both m1 [expr {$xa-151}] 572 [expr {$xb+151}] 606
both m1 [expr {$xa-151}] 530 [expr {$xa-105}] [expr {$ytop+29}]
both m1 [expr {$xb+105}] 530 [expr {$xb+151}] [expr {$ytop+29}]
pair xmls sky130_fd_pr__pfet_01v8 $xc $ytop 1 w 2.5 l 0.15 nf 1 viagate 0
mcon [expr {$xc-314}] $ytop
mcon [expr {$xc+314}] $ytop
both m1 [expr {$xc-23}] [expr {$ytop-67}] [expr {$xc+23}] 865
both m1 [expr {$xc-250}] [expr {$ytop+44}] [expr {$xc+250}] 865

# select inverter, split in two mirrored halves: pfets over the primary block, nfets under the secondary
set xc -414
pair xmselp sky130_fd_pr__pfet_01v8 $xc $ytop 1 w 2 l 0.15 nf 1 viagate 0
both m1 [expr {$xc-200}] [expr {$ytop+44}] [expr {$xc+200}] 865
both m1 [expr {$xc-200}] [expr {$ytop-67}] 0 [expr {$ytop-21}]
both li [expr {$xc-281}] 610 [expr {$xc-247}] $ytop
both li [expr {$xc+247}] 610 [expr {$xc+281}] $ytop
set xc -1182
pair xmseln sky130_fd_pr__nfet_01v8 $xc $ybot 1 w 1 l 0.15 nf 1 viagate 0
both m1 -1594 [expr {$ybot+23}] $xc [expr {$ybot+67}]
both m1 [expr {$xc-100}] -470 [expr {$xc+100}] [expr {$ybot-44}]
both li [expr {$xc-172}] $ybot [expr {$xc-138}] -110
both li [expr {$xc+138}] $ybot [expr {$xc+172}] -110

# gate rows in li: sel above the pfets and below the nfets, selb between the rows
both li -1680 587 0 621
both li -1680 -132 0 -98
both li -1600 98 0 193
# selb from the inverter halves to the middle row
both m1 -30 116 30 [expr {$ytop-21}]
mcon 0 145
both m1 -1594 [expr {$ybot+23}] -1550 174
mcon -1572 145
# sel joins its two rows at both ends
both m1 -1676 -144 -1632 633
mcon -1654 -115
mcon -1654 604

# rails with substrate and well taps
rect m1 -1720 -570 1720 -470
rect psd -1680 -545 1680 -479
rect psc -1660 -529 1660 -495
rect li -1680 -529 1680 -495
rect mcon -1650 -529 1650 -495
rect m1 -1720 865 1720 965
rect nsd -1680 875 1680 957
rect nsc -1660 899 1660 933
rect li -1680 899 1680 933
rect mcon -1650 899 1650 933
rect nwell -1720 140 1720 995

# ports in the schematic's order
set i 0
foreach {name layer x y} {
    fbp m2 -598 975  fbn m2 598 975  sfbp m2 -1366 975  sfbn m2 1366 975
    refp m2 -230 975  refn m2 230 975  srefp m2 -998 975  srefn m2 998 975
    sel m1 -1654 300
    outp m2 -414 -550  outn m2 414 -550  soutp m2 -1182 -550  soutn m2 1182 -550
    vreg m1 0 915  vss m1 0 -520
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
