# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bbpd.tcl
# Coordinates are in um. The StrongARM latch and the latch output chains are
# mirrored about x = 0.

drc off
load bbpd -silent
snap internal

set X1 -16.0
set X2 5.6

# PAINT
proc grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [grid [expr {min($x1, $x2)}]]
    set xb [grid [expr {max($x1, $x2)}]]
    set ya [grid [expr {min($y1, $y2)}]]
    set yb [grid [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc m1v {x y1 y2} { rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2 }
proc m1h {y x1 x2} { rect m1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}] }
proc m2h {y x1 x2} { rect m2 [expr {min($x1, $x2) - 0.16}] [expr {$y - 0.13}] [expr {max($x1, $x2) + 0.16}] [expr {$y + 0.13}] }
proc m2v {x y1 y2} { rect m2 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2 }
proc m3v {x y1 y2} { rect m3 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2 }

proc via1 {x y} {
    rect via [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}

proc mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# Gate contact on li at (x, y), taken up to metal 2 at (x, track).
proc landing {x y {track ""}} {
    if {$track eq ""} { set track $y }
    mcon $x $y
    if {$track != $y} { rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $track }
    via1 $x $track
}

proc rail {y diffusion contact} {
    global X1 X2
    rect $diffusion $X1 [expr {$y + 0.03}] $X2 [expr {$y + 0.47}]
    rect $contact [expr {$X1 + 0.15}] [expr {$y + 0.135}] [expr {$X2 - 0.15}] [expr {$y + 0.365}]
    rect li $X1 [expr {$y + 0.08}] $X2 [expr {$y + 0.42}]
    rect mcon [expr {$X1 + 0.2}] [expr {$y + 0.165}] [expr {$X2 - 0.2}] [expr {$y + 0.335}]
    rect m1 $X1 $y $X2 [expr {$y + 0.5}]
}

# DEVICES
# Every device is the kit's generator cell, placed by its centre. Gate
# contacts are drawn at both ends and stop on li, so that source and drain
# metal can pass over them.
array set device {}

proc mos {name kind x y w nf} {
    global device
    set type [dict get {n sky130_fd_pr__nfet_01v8 p sky130_fd_pr__pfet_01v8 lvt sky130_fd_pr__nfet_01v8_lvt} $kind]
    box values 0 0 0 0
    magic::gencell sky130::$type ${name}_new w $w l 0.15 nf $nf m 1 guard 0 viagate 0 topc 1 botc 1
    set cell [instance list celldef ${name}_new]
    select cell ${name}_new
    delete
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
    identify $name
    set device($name) [list $kind $x $y $w $nf]
}

proc strip {name k} {
    global device
    lassign $device($name) kind x y w nf
    if {$nf == 1} { return [expr {$k == 0 ? $x - 0.22 : $x + 0.22}] }
    return [expr {$x + ($k - $nf / 2.0) * 0.48}]
}

proc gatex {name k} {
    global device
    lassign $device($name) kind x y w nf
    if {$nf == 1} { return $x }
    return [expr {$x + ($k + 0.5 - $nf / 2.0) * 0.48}]
}

proc top {name} {
    global device
    lassign $device($name) kind x y w nf
    return [expr {$y + $w / 2.0}]
}

proc bottom {name} {
    global device
    lassign $device($name) kind x y w nf
    return [expr {$y - $w / 2.0}]
}

proc fingers {name} {
    global device
    return [lindex $device($name) 4]
}

# ROWS
# A row holds PMOS above NMOS: the vss rail, NMOS aligned at their top
# edge, a gap for the gates and local wiring, PMOS aligned at their bottom
# edge, and the vdd rail. Both rails carry their taps.
array set rows {}

proc row {name base wn wp gap {below 0}} {
    global rows X1 X2
    set ntop [expr {$base + 1.1 + $wn + $below}]
    set pbottom [expr {$ntop + $gap}]
    set vddy [expr {$pbottom + $wp + 0.65}]
    rail $base psd psc
    rail $vddy nsd nsc
    rect nwell [expr {$X1 - 0.2}] [expr {$pbottom - 0.6}] [expr {$X2 + 0.2}] [expr {$vddy + 0.7}]
    set rows($name) [list $base $ntop $pbottom $vddy]
}

proc ntop {r} { global rows; return [lindex $rows($r) 1] }
proc pbottom {r} { global rows; return [lindex $rows($r) 2] }
proc vssy {r} { global rows; return [expr {[lindex $rows($r) 0] + 0.25}] }
proc vddy {r} { global rows; return [expr {[lindex $rows($r) 3] + 0.25}] }
proc track {r i} { return [expr {[ntop $r] + 0.35 + 0.45 * ($i - 1)}] }

proc pair {name x r wp wn nf {nkind n}} {
    mos ${name}_p p $x [expr {[pbottom $r] + $wp / 2.0}] $wp $nf
    mos ${name}_n $nkind $x [expr {[ntop $r] - $wn / 2.0}] $wn $nf
}

proc up {name k r} { m1v [strip $name $k] [top $name] [vddy $r] }
proc down {name k r} { m1v [strip $name $k] [vssy $r] [bottom $name] }
proc through {name k r} { m1v [strip ${name}_p $k] [ntop $r] [pbottom $r] }

proc bridge {name r} {
    for {set k 0} {$k < [fingers ${name}_p]} {incr k} {
        set x [gatex ${name}_p $k]
        rect poly [expr {$x - 0.075}] [ntop $r] [expr {$x + 0.075}] [pbottom $r]
    }
}

proc plate {r x1 x2} {
    rect li $x1 [expr {[ntop $r] + 0.19}] $x2 [expr {[pbottom $r] - 0.235}]
}

# INVERTER
# side -1 puts the input contact on the left source strip, +1 on the right.
# Returns the x of the input contact and of the output via.
proc inverter {name x r wp wn nf side iny outy} {
    pair $name $x $r $wp $wn $nf
    if {$nf == 1} {
        set src [expr {$side > 0 ? 1 : 0}]
        set sources [list $src]
        set drains [list [expr {1 - $src}]]
        set inx [strip ${name}_p $src]
        set outx [strip ${name}_p [expr {1 - $src}]]
    } else {
        set sources {}
        set drains {}
        for {set k 0} {$k <= $nf} {incr k} {
            if {$k % 2 == 0} { lappend sources $k } else { lappend drains $k }
        }
        set inx [strip ${name}_p [expr {$side > 0 ? $nf : 0}]]
        set outx [strip ${name}_p [expr {$side > 0 ? $nf - 1 : 1}]]
    }
    foreach k $sources {
        up ${name}_p $k $r
        down ${name}_n $k $r
    }
    foreach k $drains { through $name $k $r }
    if {[llength $drains] > 1} {
        m1h [track $r $outy] [strip ${name}_p [lindex $drains 0]] [strip ${name}_p [lindex $drains end]]
    }
    bridge $name $r
    set g0 [gatex ${name}_p 0]
    set g1 [gatex ${name}_p [expr {$nf - 1}]]
    plate $r [expr {min($inx - 0.085, $g0 - 0.165)}] [expr {max($inx + 0.085, $g1 + 0.165)}]
    landing $inx [track $r $iny]
    via1 $outx [track $r $outy]
    return [list $inx $outx]
}

# TRANSMISSION GATE
# Both strips join PMOS and NMOS. The PMOS gate is contacted above the
# device and the NMOS gate below it, each taken to its own metal 2 track.
proc transmission {name x r ptrack ntrack} {
    pair $name $x $r 0.42 0.42 1
    through $name 0 $r
    through $name 1 $r
    landing $x [expr {[top ${name}_p] + 0.32}] $ptrack
    # The NMOS contact moves 35 nm below the kit's pad to clear the strips.
    set pad [expr {[bottom ${name}_n] - 0.275}]
    set y [expr {[bottom ${name}_n] - 0.31}]
    rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] $pad
    landing $x $y $ntrack
}

# NAND
# Gate a is next to the output, gate b is placed at dir * 1.15 from it. The
# PMOS share the output and the NMOS stack through l1 below the row.
proc nand {name xa dir r ina inb outy} {
    set xb [expr {$xa + $dir * 1.15}]
    pair ${name}a $xa $r 1 1 1
    pair ${name}b $xb $r 1 1 1
    set aaway [expr {$dir > 0 ? 0 : 1}]
    set anear [expr {1 - $aaway}]
    set bnear $aaway
    set bfar $anear

    up ${name}a_p $aaway $r
    through ${name}a $anear $r
    up ${name}b_p $bfar $r
    down ${name}b_n $bfar $r

    # stack node
    set ly [expr {[bottom ${name}a_n] - 0.3}]
    m1v [strip ${name}a_n $aaway] $ly [bottom ${name}a_n]
    m1v [strip ${name}b_n $bnear] $ly [bottom ${name}b_n]
    m1h $ly [strip ${name}a_n $aaway] [strip ${name}b_n $bnear]

    # second PMOS drain to the output
    set qy [expr {[pbottom $r] - 0.35}]
    m1v [strip ${name}b_p $bnear] $qy [pbottom $r]
    m1h $qy [strip ${name}b_p $bnear] [strip ${name}a_p $anear]

    bridge ${name}a $r
    bridge ${name}b $r
    set ax [strip ${name}a_p $aaway]
    set bx [strip ${name}b_p $bfar]
    plate $r [expr {min($ax, $xa) - 0.165}] [expr {max($ax, $xa) + 0.165}]
    plate $r [expr {min($bx, $xb) - 0.165}] [expr {max($bx, $xb) + 0.165}]
    landing $ax [track $r $ina]
    landing $bx [track $r $inb]
    set outx [strip ${name}a_p $anear]
    via1 $outx [track $r $outy]
    return [list $ax $bx $outx]
}

# FLOORPLAN
# Bottom to top: the output row (latch buffers, SR latch, retiming flop and
# output inverter), the StrongARM latch, and the input row (input
# inverters, clock driver and data chain).
# The clock driver is 4 fingers of 7 and 3.5 um, trimmed for zero offset at
# tt on the extracted netlist. The reference input sits left of it.
set clockfingers 4
set clockhalf [expr {$clockfingers * 0.24 + 0.145}]
set xclockdriver [expr {-6.875 - $clockhalf}]
set xrefin [expr {$xclockdriver - $clockhalf - 1.025}]
set xclk [expr {$xrefin + 0.01}]
set xrefb -8.3

row out 0.0 1.0 2.0 2.05 0.15
set sabase [expr {[vddy out] + 0.25 + 0.6}]
set inbase [expr {$sabase + 14.3 + 0.6}]
row in $inbase 3.5 7 1.5

set xsn 1.45
set xdp 0.7

# INPUT ROW
# The reference and divided inputs are drawn alike, and so are the four
# stages of the data chain. dp comes from the stage left of the axis and
# dn from the one right of it.
lassign [inverter refin $xrefin in 3.36 1.68 2 -1 1 1] xref refbx
lassign [inverter clkdrv $xclockdriver in 7 3.5 $clockfingers -1 1 2] refbin clkx
lassign [inverter divin -5.85 in 3.36 1.68 2 -1 1 1] xdiv d1x
lassign [inverter chain1 -4.2 in 4 2 2 -1 1 1] d1in d2x
lassign [inverter chain2 -2.55 in 4 2 2 -1 1 1] d2in d3x
lassign [inverter chain3 -0.9 in 4 2 2 -1 1 1] d3in dpx
lassign [inverter chain4 0.9 in 4 2 2 -1 1 2] dpin dnx

m2h [track in 1] $refbx $xrefb
m2h [track in 2] $xclk $clkx
m2h [track in 1] $d1x $d1in
m2h [track in 1] $d2x $d2in
m2h [track in 1] $d3x $d3in
m2h [track in 1] $dpx $dpin
m2h [track in 2] $dnx $xdp
via2 $xrefb [track in 1]
via2 $xclk [track in 2]
via2 [expr {-$xdp}] [track in 1]
via2 $xdp [track in 2]

# ref and div leave at the top edge on equal stubs.
set topedge [expr {[vddy in] + 0.25}]
m2v $xref [track in 1] $topedge
m2v $xdiv [track in 1] $topedge

# STRONGARM LATCH
# Rows bottom to top: tail pair, input pair (A B B A, 1.5 um fingers),
# regeneration NMOS, and the PMOS row with the regeneration PMOS and the
# precharge devices. Left is the dp side, right the dn side.
set yvss $sabase
set tailbottom [expr {$yvss + 1.15}]
set tailtop [expr {$tailbottom + 2.0}]
set ytail [expr {$tailtop + 0.45}]
set ydn [expr {$tailtop + 0.9}]
set ydp [expr {$tailtop + 1.35}]
set pairbottom [expr {$tailtop + 1.8}]
set pairtop [expr {$pairbottom + 1.5}]
set ypn [expr {$pairtop + 0.35}]
set ypp [expr {$pairtop + 0.8}]
set regenbottom [expr {$pairtop + 1.2}]
set regentop [expr {$regenbottom + 2.0}]
set pbot [expr {$regentop + 1.5}]
set yvdd [expr {$pbot + 2.0 + 0.65}]
set rows(sa) [list $yvss $regentop $pbot $yvdd]
rail $yvss psd psc
rail $yvdd nsd nsc
rect nwell [expr {$X1 - 0.2}] [expr {$pbot - 0.6}] [expr {$X2 + 0.2}] [expr {$yvdd + 0.7}]
set ya [expr {$regentop + 0.45}]
set yb [expr {$regentop + 0.95}]
set yclktop [expr {$pbot + 1.0 + 0.32}]
set yclkbottom [expr {$tailbottom - 0.31}]

foreach side {-1 1} {
    set s $side
    set tag [expr {$s < 0 ? "l" : "r"}]

    # tail
    mos tail$tag n [expr {$s * 0.75}] [expr {$tailbottom + 1.0}] 2 1
    # input pair: outer finger A (dp), inner finger B (dn)
    mos inputa$tag lvt [expr {$s * 1.75}] [expr {$pairbottom + 0.75}] 1.5 1
    mos inputb$tag lvt [expr {$s * 0.75}] [expr {$pairbottom + 0.75}] 1.5 1
    # regeneration pair and precharge
    pair regen$tag [expr {$s * 0.75}] sa 2 2 1
    mos charge$tag p [expr {$s * 1.75}] [expr {$pbot + 0.5}] 1 1
    mos chargeint$tag p [expr {$s * 2.75}] [expr {$pbot + 0.5}] 1 1

    set inner [expr {$s < 0 ? 1 : 0}]
    set outer [expr {1 - $inner}]

    # tail: outer strip to vss, inner strip up to the input pair
    down tail$tag $outer sa
    m1v [strip tail$tag $inner] [top tail$tag] [bottom inputb$tag]
    set gx [expr {$s * 0.75}]
    set cx [strip tail$tag $inner]
    rect li [expr {min($gx, $cx) - 0.165}] [expr {$tailbottom - 0.395}] [expr {max($gx, $cx) + 0.165}] [expr {$tailbottom - 0.19}]
    landing $cx $yclkbottom

    # input pair sources to the tail bar
    m1v [strip inputa$tag $inner] $ytail [bottom inputa$tag]
    via1 [strip inputa$tag $inner] $ytail
    via1 [strip tail$tag $inner] $ytail

    # input pair gates, contacted below the devices on the drain side
    foreach finger {a b} y [list $ydp $ydn] {
        set name input$finger$tag
        set gx [lindex $device($name) 1]
        set cx [strip $name $outer]
        set pad [expr {$pairbottom - 0.275}]
        rect li [expr {min($gx, $cx) - 0.165}] [expr {$pad - 0.085}] [expr {max($gx, $cx) + 0.165}] [expr {$pad + 0.085}]
        rect li [expr {$cx - 0.085}] [expr {$y - 0.085}] [expr {$cx + 0.085}] $pad
        landing $cx $y
    }

    # input pair drains up to the pp and pn bars: A to pp, B to pn
    m1v [strip inputa$tag $outer] [top inputa$tag] $ypp
    via1 [strip inputa$tag $outer] $ypp
    m1v [strip inputb$tag $outer] [top inputb$tag] $ypn
    via1 [strip inputb$tag $outer] $ypn

    # regeneration pair: outer strips form sn (left) or rn (right), inner
    # PMOS strip to vdd, inner NMOS strip to pp (left) or pn (right)
    through regen$tag $outer sa
    up regen${tag}_p $inner sa
    set yint [expr {$s < 0 ? $ypp : $ypn}]
    m1v [strip regen${tag}_n $inner] $yint [bottom regen${tag}_n]
    via1 [strip regen${tag}_n $inner] $yint
    bridge regen$tag sa
    set gx [expr {$s * 0.75}]
    set lx [strip regen${tag}_p $inner]
    plate sa [expr {min($lx, $gx) - 0.165}] [expr {max($lx, $gx) + 0.165}]

    # output precharge: inner strip to the latch output, outer to vdd
    up charge$tag $outer sa
    set bary [expr {$pbot - 0.35}]
    m1v [strip charge$tag $inner] $bary $pbot
    m1h $bary [strip charge$tag $inner] [strip regen${tag}_p $outer]

    # internal precharge: inner strip to vdd, outer strip down to its bar
    up chargeint$tag $inner sa
    m1v [strip chargeint$tag $outer] $yint [bottom chargeint$tag]
    via1 [strip chargeint$tag $outer] $yint

    # precharge gates, contacted above the devices on the strip that goes down
    foreach name [list charge$tag chargeint$tag] strip [list $inner $outer] {
        set gx [lindex $device($name) 1]
        set cx [strip $name $strip]
        rect li [expr {min($gx, $cx) - 0.165}] [expr {$yclktop - 0.085}] [expr {max($gx, $cx) + 0.165}] [expr {$yclktop + 0.085}]
        landing $cx $yclktop
    }
}

# The latch input of each side is contacted on its inner source strip, and
# the cross-coupled wires run on metal 2 at equal lengths.
landing [strip regenl_p 1] $yb
landing [strip regenr_p 0] $ya
via1 [strip regenl_p 0] $ya
via1 [strip regenr_p 1] $yb
m2h $ya [expr {-$xsn}] [strip regenr_p 0]
m2h $yb [strip regenl_p 1] $xsn
via2 [expr {-$xsn}] $ya
via2 $xsn $yb

# bars
m2h $ytail [strip inputal 1] [strip inputar 0]
m2h $ydp -2.2 2.2
m2h $ydn -2.2 2.2
m2h $ypp [strip chargeintl 0] [strip chargeintr 1]
m2h $ypn [strip chargeintl 0] [strip chargeintr 1]
via2 [expr {-$xdp}] $ydp
via2 $xdp $ydn
m2h $yclktop $xclk [strip chargeintr 1]
m2h $yclkbottom $xclk [strip tailr 0]
via2 $xclk $yclktop
via2 $xclk $yclkbottom

# dp, dn down from the input row, sn, rn down to the output row
m3v [expr {-$xdp}] $ydp [track in 1]
m3v $xdp $ydn [track in 2]

# OUTPUT ROW
# Flop TG gates: PMOS on tracks above the row, NMOS on tracks below it.
set up1 [expr {[pbottom out] + 0.42 + 0.32}]
set up2 [expr {$up1 + 0.45}]
set down1 [expr {[ntop out] - 0.42 - 0.31}]
set down2 [expr {$down1 - 0.45}]

# latch output buffers, mirrored
lassign [inverter bufsn -0.8 out 0.84 0.42 1 1 1 2] snin s1x
lassign [inverter bufs1 -1.95 out 0.84 0.42 1 1 2 1] s1in s2x
lassign [inverter bufrn 0.8 out 0.84 0.42 1 -1 1 2] rnin r1x
lassign [inverter bufr1 1.95 out 0.84 0.42 1 -1 2 1] r1in r2x
m2h [track out 1] [expr {-$xsn}] $snin
m2h [track out 2] $s1x $s1in
m2h [track out 1] $xsn $rnin
m2h [track out 2] $r1x $r1in
via2 [expr {-$xsn}] [track out 1]
via2 $xsn [track out 1]
m3v [expr {-$xsn}] [track out 1] $ya
m3v $xsn [track out 1] $yb

# SR latch: q from the left NAND, qb from the right one
lassign [nand latchs -3.1 -1 out 1 3 4] s2in qbin qx
lassign [nand latchr 3.1 1 out 1 4 3] r2in qin qbx
m2h [track out 1] $s2x $s2in
m2h [track out 1] $r2x $r2in
m2h [track out 3] $qbin $qbx

# retiming flop and output inverter
transmission pass1 -5.4 out $up2 $down2
lassign [inverter masterinv -6.55 out 0.84 0.42 1 1 1 2] min mbx
lassign [inverter masterkeep -7.7 out 0.42 0.42 1 1 2 3] mbin mfx
transmission pass2 -8.85 out $up1 $down1
transmission pass3 -10.0 out $up1 $down1
lassign [inverter slaveinv -11.15 out 0.84 0.42 1 1 1 3] sin sbx
lassign [inverter slavekeep -12.3 out 0.42 0.42 1 1 3 2] sbin sfx
transmission pass4 -13.45 out $up2 $down2
lassign [inverter output -14.6 out 2 1 1 1 1 2] outin leadx

# m and q on pass1, mf and m on pass2, s and mb on pass3, sf and s on pass4
via1 [strip pass1_p 0] [track out 1]
via1 [strip pass1_p 1] [track out 4]
via1 [strip pass2_p 0] [track out 3]
via1 [strip pass2_p 1] [track out 1]
via1 [strip pass3_p 0] [track out 1]
via1 [strip pass3_p 1] [track out 2]
via1 [strip pass4_p 0] [track out 2]
via1 [strip pass4_p 1] [track out 1]

m2h [track out 1] $outin [strip pass3_p 0]
m2h [track out 1] [strip pass2_p 1] [strip pass1_p 0]
m2h [track out 2] [strip pass4_p 0] $sfx
m2h [track out 2] [strip pass3_p 1] $mbx
m2h [track out 3] $sbin $sbx
m2h [track out 3] [strip pass2_p 0] $mfx
m2h [track out 2] $X1 $leadx
m2h [track out 4] [strip pass1_p 1] $qin

# clock and inverted reference to the flop
m2h $up1 $xclk -8.85
m2h $up2 -13.45 -5.4
m2h $down1 -10.0 $xrefb
m2h $down2 -13.45 -5.4
via2 $xclk $up1
via2 $xclk $down2
via2 $xrefb $up2
via2 $xrefb $down1
m3v $xclk $down2 [track in 2]
m3v $xrefb $down1 [track in 1]

# SUPPLY STRAPS
set xvdd [expr {$X1 + 0.5}]
set xvss [expr {$X2 - 0.5}]
foreach r {out sa in} {
    via1 [expr {$xvdd - 0.15}] [vddy $r]
    via2 [expr {$xvdd + 0.15}] [vddy $r]
    m2h [vddy $r] [expr {$xvdd - 0.15}] [expr {$xvdd + 0.15}]
    via1 [expr {$xvss - 0.15}] [vssy $r]
    via2 [expr {$xvss + 0.15}] [vssy $r]
    m2h [vssy $r] [expr {$xvss - 0.15}] [expr {$xvss + 0.15}]
}
rect m3 [expr {$xvdd - 0.4}] [expr {[vddy out] - 0.25}] [expr {$xvdd + 0.4}] [expr {[vddy in] + 0.25}]
rect m3 [expr {$xvss - 0.4}] [expr {[vssy out] - 0.25}] [expr {$xvss + 0.4}] [expr {[vssy in] + 0.25}]

# PORTS
proc pin {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name c $layer
    port make $index
}
pin ref 1 m2 [expr {$xref - 0.13}] [expr {$topedge - 0.4}] [expr {$xref + 0.13}] $topedge
pin div 2 m2 [expr {$xdiv - 0.13}] [expr {$topedge - 0.4}] [expr {$xdiv + 0.13}] $topedge
pin lead 3 m2 $X1 [expr {[track out 2] - 0.13}] [expr {$X1 + 0.4}] [expr {[track out 2] + 0.13}]
pin vdd 4 m1 $X1 [expr {[vddy in] - 0.25}] [expr {$X1 + 1.0}] [expr {[vddy in] + 0.25}]
pin vss 5 m1 $X1 [expr {[vssy out] - 0.25}] [expr {$X1 + 1.0}] [expr {[vssy out] + 0.25}]

# WRITE
select top cell
set target "build/gds/bbpd.gds"
if {[info exists ::env(BBPD_GDS)]} { set target $::env(BBPD_GDS) }
gds write $target
quit -noprompt
