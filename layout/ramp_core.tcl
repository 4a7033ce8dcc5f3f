# ramp_core: the trim DAC, the switched mirrors and the ramp capacitor, drawn as one block (IHP SG13G2, sg13_lv).
# Run by `make layout` from build/layout/ (magic -dnull -noconsole -rcfile <kit magicrc> layout/ramp_core.tcl); it
# writes ramp_core.raw.gds there, and layout/res_marks.py adds the rhigh marker layers that Magic leaves out.
#
# Plan (x to the right, y up; all sizes in um):
#  - Every device is drawn by the kit's generators (sg13g2::sg13_lv_pmos/_nmos, rhigh, cap_cmim), one instance a
#    device; a schematic device with m = k is k instances here (LVS merges parallel devices).
#  - Devices sit in rows. Above each row: its well tap strip, then a channel of Metal3 tracks, one a net of that row.
#    Each device terminal goes straight up on Metal2 (drain at its left, source at its right, gate through a Metal1
#    stub beside the source) to its net's track (Via2). Every track runs right to its net's Metal4 spine (Via3);
#    the spines run up the block's right side and carry the nets between rows. No other wiring is drawn.
#  - Rows, bottom to top: resistors; NMOS: mirror, its cascodes, DAC bias legs and their cascodes, small devices,
#    discharge switches; PMOS: charge switches, charge pair, the fixed units' cascodes, the steering switches, small
#    devices, the slew assist's sensor; then the DAC unit array. The capacitor sits right of the spines, beside the
#    switch rows, so RAMP stays short and has no switching net beside it.
#  - Small devices are in the tables SIDE_N and SIDE_P: append a device there (name type w l drain gate source).
drc off
snap internal
cellname create ramp_core
load ramp_core

# ---------------------------------------------------------------- drawing helpers (um, on the 5 nm grid)
proc g {v} {return [expr {round($v * 200.0) / 200.0}]}
proc rect {layer x1 y1 x2 y2} {
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}
# via n at (x, y): cut layer drawn 0.2 square, metal pads of side $pad below and above (0: the wires are the pads)
set VIA {1 {via1 metal1 metal2} 2 {via2 metal2 metal3} 3 {via3 metal3 metal4} 4 {via4 metal4 metal5}}
proc via {n x y {pad 0.3}} {
    lassign [dict get $::VIA $n] cut lo hi
    if {$pad > 0} {
        set h [expr {$pad / 2.0}]
        rect $lo [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
        rect $hi [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
# a generated device cell, made once for each set of parameters; its origin is the device's centre
array set CELLS {}
proc devcell {gen args} {
    set key "$gen $args"
    if {![info exists ::CELLS($key)]} {
        set ::CELLS($key) [magic::gencell_makecell sg13g2::$gen {*}$args]
        load ramp_core
    }
    return $::CELLS($key)
}
proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [g $x]um [g $y]um
}

# ---------------------------------------------------------------- nets: channel tracks and Metal4 spines
set QUIET {RAMP}   ;# nets whose tracks keep an empty track on each side (RAMP: no switching neighbour)
set JUMP {T0 T1 T2 T3 T4}  ;# nets with gates and no diffusion: each row's track is bridged on Metal5 (antenna)
set TRACKS {}      ;# list of {net y xmin xmax}: one Metal3 track each
set SPINES {}      ;# net -> list of track y (the spine runs over them)
set XMAX 0         ;# rightmost drawn wiring of the rows: the spines start right of it
proc used {x} {if {$x > $::XMAX} {set ::XMAX $x}}

# A row of devices. devs: list of {name type w l D G S}, type p or n. Returns the y above the row's channel.
# Drain Metal2 strip at x = -(l/2 + 0.19), source at +(l/2 + 0.19), both +-(w/2 - 0.03) high; top gate contact's
# Metal1 at y = w/2 + 0.22 (the kit generator's geometry with viagate 0).
proc row {x0 y0 devs} {
    set well [expr {[lindex $devs 0 1] eq "p" ? "VDD" : "VSS"}]
    set nets [list $well]
    set hmax 0
    foreach d $devs {
        lassign $d name type w l D G S
        foreach n [list $D $G $S] {if {[lsearch -exact $nets $n] < 0} {lappend nets $n}}
        set hmax [expr {max($hmax, $w / 2.0 + 0.37)}]
    }
    set yc [expr {$y0 + 0.4 + $hmax}]
    set stubs {}
    set x $x0
    foreach d $devs {
        lassign $d name type w l D G S
        set gen [expr {$type eq "p" ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
        set cell [devcell $gen w $w l $l nf 1 m 1 viagate 0]
        set xc [expr {$x + $l / 2.0 + 0.65}]
        place $cell $xc $yc
        # under w = 0.3 the generator moves the contacts 0.03 further out (dogbone)
        set dx [expr {$l / 2.0 + ($w < 0.3 ? 0.22 : 0.19)}]
        lappend stubs [list $D [expr {$xc - $dx}] $yc] [list $S [expr {$xc + $dx}] $yc]
        # gate: the top contact's Metal1, widened upwards, runs right over the source to a Via1 beside it
        set gx [expr {$xc + $dx + 0.55}]
        set gy [expr {$yc + $w / 2.0 + 0.22}]
        rect metal1 [expr {$xc - max($l / 2.0 - 0.06, 0.25)}] $gy [expr {$gx + 0.15}] [expr {$gy + 0.405}]
        via 1 $gx [expr {$gy + 0.3}]
        # narrow devices: the drain and source contacts' Metal1 grown outwards to Metal1's minimum area
        if {$w < 0.5} {
            set hh [expr {$w < 0.3 ? 0.105 : $w / 2.0 - 0.07}]
            rect metal1 [expr {$xc - $dx - 0.35}] [expr {$yc - $hh}] [expr {$xc - $dx}] [expr {$yc + $hh}]
            rect metal1 [expr {$xc + $dx}] [expr {$yc - $hh}] [expr {$xc + $dx + 0.35}] [expr {$yc + $hh}]
        }
        # the bottom gate contact's Metal1 grown to Metal1's minimum area (short gates)
        set gb [expr {2 * $yc - $gy}]
        rect metal1 [expr {$xc - 0.25}] [expr {$gb - 0.105}] [expr {$xc + 0.25}] [expr {$gb + 0.105}]
        lappend stubs [list $G $gx [expr {$gy + 0.3}]]
        set x [expr {$gx + 0.75}]
    }
    set xend $x
    # well tap strip above the devices, tied at its left end
    set yt [expr {$yc + $hmax + 0.6}]
    if {$well eq "VDD"} {
        rect nwell [expr {$x0 - 1.3}] $y0 [expr {$xend + 0.3}] [expr {$yt + 0.9}]
        set tap nsd; set tapc nsc
    } else {
        set tap psd; set tapc psc
    }
    rect $tap [expr {$x0 - 0.9}] $yt $xend [expr {$yt + 0.5}]
    rect $tapc [expr {$x0 - 0.8}] [expr {$yt + 0.17}] [expr {$xend - 0.1}] [expr {$yt + 0.33}]
    rect metal1 [expr {$x0 - 0.85}] [expr {$yt + 0.1}] [expr {$xend - 0.05}] [expr {$yt + 0.4}]
    via 1 [expr {$x0 - 0.6}] [expr {$yt + 0.25}]
    lappend stubs [list $well [expr {$x0 - 0.6}] [expr {$yt + 0.25}]]
    # channel: one track a net
    set y1 [expr {$yt + 0.5 + 0.75}]
    set i 0
    foreach n $nets {
        if {[lsearch -exact $::QUIET $n] >= 0} {
            set ty($n) [expr {$y1 + 0.6 * ($i + 1)}]; incr i 3
        } else {
            set ty($n) [expr {$y1 + 0.6 * $i}]; incr i
        }
    }
    foreach s $stubs {
        lassign $s n x ys
        set yt_n $ty($n)
        rect metal2 [expr {$x - 0.1}] $ys [expr {$x + 0.1}] [expr {$yt_n + 0.15}]
        via 2 $x $yt_n 0
        if {![info exists xmin($n)] || $x < $xmin($n)} {set xmin($n) $x}
        if {![info exists xmax($n)] || $x > $xmax($n)} {set xmax($n) $x}
    }
    foreach n $nets {
        if {[info exists xmin($n)]} {lappend ::TRACKS [list $n $ty($n) $xmin($n) $xmax($n)]}
    }
    used $xend
    puts "row at y = [format %.2f $y0]: [llength $devs] devices, nets $nets"
    return [expr {$y1 + 0.6 * $i + 0.3}]
}
# width of a row as row draws it, to align a row's right end
proc rowwidth {devs} {
    set wd 0
    foreach d $devs {
        lassign $d name type w l
        set wd [expr {$wd + $l + 2.14 + ($w < 0.3 ? 0.03 : 0)}]
    }
    return $wd
}

# ---------------------------------------------------------------- 1. resistors (rhigh, w 0.5, bar 0, no guard)
# Straight segments of the kit generator in series (Metal1 jumpers at the heads): an even count puts both ends at
# the top. LVS merges series segments, so the schematic's single l is the sum (186 = 6 x 31, 68 = 2 x 34,
# 85 = 2 x 42.5). The body is the substrate (VSS), as in the schematic.
set RES {
    RD1 VDD NCD 6 31
    RB1 VDD NCAS 6 31
    RD2 NDS VSS 2 34
    RB2 NBS VSS 2 34
    RP  VDD PSR 2 42.5
}
set y 0
set x 1.5
set stubs {}
set ytopmax 0
foreach {name A B n l} $RES {
    set cell [devcell rhigh w 0.5 l $l nx $n bar 0 guard 0]
    set xc [expr {$x + 0.49 * ($n - 1) + 0.5}]
    set yc [expr {$y + 0.5 + $l / 2.0 + 0.43}]
    place $cell $xc $yc
    set head [expr {$l / 2.0 + 0.28}]
    for {set i 0} {$i < $n} {incr i} {
        # each head's Metal2 pad grown to Metal2's minimum area
        set xi [expr {$xc + 0.98 * ($i - ($n - 1) / 2.0)}]
        foreach hy [list [expr {$yc - $head}] [expr {$yc + $head}]] {
            rect metal2 [expr {$xi - 0.18}] [expr {$hy - 0.23}] [expr {$xi + 0.18}] [expr {$hy + 0.23}]
        }
    }
    for {set i 0} {$i < $n - 1} {incr i} {
        set xi [expr {$xc + 0.98 * ($i - ($n - 1) / 2.0)}]
        set hy [expr {$i % 2 == 0 ? $yc - $head : $yc + $head}]
        rect metal1 [expr {$xi - 0.2}] [expr {$hy - 0.145}] [expr {$xi + 0.98 + 0.2}] [expr {$hy + 0.145}]
    }
    set ytop [expr {$yc + $head}]
    lappend stubs [list $A [expr {$xc - 0.49 * ($n - 1)}] $ytop] [list $B [expr {$xc + 0.49 * ($n - 1)}] $ytop]
    set ytopmax [expr {max($ytopmax, $ytop)}]
    set x [expr {$xc + 0.49 * ($n - 1) + 2.0}]
}
set nets {}
foreach s $stubs {if {[lsearch -exact $nets [lindex $s 0]] < 0} {lappend nets [lindex $s 0]}}
set i 0
foreach n $nets {set rty($n) [expr {$ytopmax + 1.0 + 0.6 * $i}]; incr i}
foreach s $stubs {
    lassign $s n xs ys
    rect metal2 [expr {$xs - 0.1}] $ys [expr {$xs + 0.1}] [expr {$rty($n) + 0.15}]
    via 2 $xs $rty($n) 0
    if {![info exists rxmin($n)] || $xs < $rxmin($n)} {set rxmin($n) $xs}
}
foreach n $nets {lappend TRACKS [list $n $rty($n) $rxmin($n)]}
used $x
set y [expr {$ytopmax + 1.0 + 0.6 * [llength $nets] + 0.6}]

# ---------------------------------------------------------------- 2. NMOS rows
# Discharge/charge mirror N0 (diode, 4 units) : N1 (1) : N2 (9), units 2u/4u, in a 3 x 5 array about one centre:
# N1 at the centre, N0 on the four diagonal neighbours, N2 around them; the fifteenth cell is a dummy (d, all VSS)
# opposite the ninth N2 unit, so N0 and N1 share the centroid exactly and N2's lies 1/9 of a row pitch off it.
# The cascodes (2u/2u) repeat the same table in three rows of their own above.
set MIRROR {
    {N2 N0 N2 N0 N2}
    {N2 N2 N1 N2 N2}
    {N2 N0 d  N0 N2}
}
array set MBOT {N0 {IOUT IOUT VSS Z0} N1 {IOUT IOUT VSS Z1} N2 {IOUT IOUT VSS Z2} d {VSS VSS VSS VSS}}
array set MCAS {N0 {IOUT NCAS Z0} N1 {PB NCAS Z1} N2 {ND NCAS Z2} d {VSS VSS VSS}}
foreach r $MIRROR {
    set devs {}
    foreach u $r {
        lassign $MBOT($u) - G S D
        lappend devs [list $u n 2 4 $D $G $S]
    }
    set y [row 1.5 $y $devs]
}
foreach r $MIRROR {
    set devs {}
    foreach u $r {
        lassign $MCAS($u) D G S
        lappend devs [list ${u}C n 2 2 $D $G $S]
    }
    set y [row 1.5 $y $devs]
}
# DAC bias legs from IREF, all l = 2u, on one gate line: MNR (diode, 2 units) and MNP (2) as A B B A so the
# reference and the DAC's PG leg share a centroid; MNL, MNH (1u/2u), MNQ (0.4u/2u) and the slew assist's leg MNA
# (2 units 2u/2u) beside them. The cascodes in the row above, in the same order.
set y [row 1.5 $y {
    {MNL n 1 2 ZL IREF VSS}
    {MNR n 2 2 ZR IREF VSS}
    {MNP n 2 2 ZP IREF VSS}
    {MNP n 2 2 ZP IREF VSS}
    {MNR n 2 2 ZR IREF VSS}
    {MNH n 1 2 ZH IREF VSS}
    {MNQ n 0.4 2 ZQ IREF VSS}
    {MNA n 2 2 ZA IREF VSS}
    {MNA n 2 2 ZA IREF VSS}
}]
set y [row 1.5 $y {
    {MNLC n 1 2 IBL NCD ZL}
    {MNRC n 2 2 IREF NCD ZR}
    {MNPC n 2 2 PG NCD ZP}
    {MNPC n 2 2 PG NCD ZP}
    {MNRC n 2 2 IREF NCD ZR}
    {MNHC n 1 2 IBH NCD ZH}
    {MNQC n 0.4 2 PGC NCD ZQ}
}]
# small NMOS: the bias diodes MBD and MBC, the steering inverters' pull-downs (to PGC)
set SIDE_N {
    {MBD n 0.5 1 NCD NCD NDS}
    {MBC n 0.8 1 NCAS NCAS NBS}
    {MI0N n 0.5 0.13 T0B T0 PGC}
    {MI1N n 0.5 0.13 T1B T1 PGC}
    {MI2N n 0.5 0.13 T2B T2 PGC}
    {MI3N n 0.5 0.13 T3B T3 PGC}
    {MI4N n 0.5 0.13 T4B T4 PGC}
}
set y [row 1.5 $y $SIDE_N]
# Discharge switch SWD, its keep-alive path SWDK and the keep-alive diode MKC: right-aligned beside the spines and
# the capacitor, so that RAMP's track and spine stay short. The charge-side switches sit in the first PMOS row above.
set XR [expr {1.5 + 9 * (18 + 2.14)}]
set SW_N {
    {MKC n 1 10 KC KC VSS}
    {SWDK n 2 0.13 KD PHB ND}
    {SWD n 2 0.13 RAMP PH ND}
}
set ysw $y
set y [row [expr {$XR - [rowwidth $SW_N]}] $y $SW_N]

# ---------------------------------------------------------------- 3. PMOS rows
set y [expr {$y + 0.6}]
# charge switch SWC, its keep-alive path SWCK and the keep-alive diode MKD, right-aligned above the discharge side
set SW_P {
    {MKD p 10 1 KD KD VDD}
    {SWCK p 1 0.13 KC PHB PC}
    {SWC p 1 0.13 RAMP PH PC}
}
set y [row [expr {$XR - [rowwidth $SW_P]}] $y $SW_P]
# charge pair P1 (diode) and P2 (source), 8u/10u each as two 4u halves, A B B A between two dummies (all VDD)
set y [row 1.5 $y {
    {d  p 4 10 VDD VDD VDD}
    {P1 p 4 10 PB PB VDD}
    {P2 p 4 10 PC PB VDD}
    {P2 p 4 10 PC PB VDD}
    {P1 p 4 10 PB PB VDD}
    {d  p 4 10 VDD VDD VDD}
}]
# cascode of the fixed units (MFC: one 0.5u/0.13u unit a DAC unit, 52)
set devs {}
for {set i 0} {$i < 52} {incr i} {lappend devs {MFC p 0.5 0.13 IOUT PGC DF}}
set y [row 1.5 $y $devs]
# output (to IOUT, gate TkB) and dump (to VSS, gate Tk) switches of each binary group: one switch unit a DAC unit
set devs {}
foreach k {0 1 2 3 4} {
    for {set i 0} {$i < (1 << $k)} {incr i} {
        lappend devs [list MS${k}O p 0.5 0.13 IOUT T${k}B D$k] [list MS${k}D p 0.5 0.13 VSS T$k D$k]
    }
}
set y [row 1.5 $y $devs]
# small PMOS: the steering inverters' pull-ups, the slew assist's inverter MIAP, the PGC bias diode MBP
set SIDE_P {
    {MI0P p 1 0.13 T0B T0 VDD}
    {MI1P p 1 0.13 T1B T1 VDD}
    {MI2P p 1 0.13 T2B T2 VDD}
    {MI3P p 1 0.13 T3B T3 VDD}
    {MI4P p 1 0.13 T4B T4 VDD}
}
for {set i 0} {$i < 7} {incr i} {lappend SIDE_P {MBP p 0.5 0.13 PGC PGC PSR}}
set y [row 1.5 $y $SIDE_P]

# the slew assist, kept in two adjacent rows just below the unit array so that its sense node SN and enable EN stay
# short (their wiring capacitance is the sensor's delay: SN is charged by well under 1 uA): an NMOS row with the
# sensor's sink MNS/MNS2 (two units in series) and its cascode MNSC, the inverter's MIAN and the switch MAS, then the
# PMOS row of the sensor MSS
# (9 units of the DAC's own device, 2u/18u) and the inverter's MIAP
set y [expr {$y + 0.6}]
set y [row 1.5 $y {
    {MNSC n 0.25 2 SN NCD ZS}
    {MNS n 0.25 2 ZS IREF ZS2}
    {MNS2 n 0.25 2 ZS2 IREF VSS}
    {MIAN n 0.5 0.13 EN SN VSS}
    {MAS n 1 0.13 PG EN ZA}
}]
set y [expr {$y + 0.6}]
set devs {{MIAP p 0.5 0.13 EN SN VDD}}
for {set i 0} {$i < 9} {incr i} {lappend devs {MSS p 2 18 SN PG VDD}}
set y [row 1.5 $y $devs]

# ---------------------------------------------------------------- 4. DAC unit array (2u/18u PMOS, 155 units)
# 7 x 23 units inside a ring of dummies (9 x 25). Letters: R = MPR, the reference diode (72, drain PG), F = MF, the
# fixed units (52, drain DF), 0..4 = the binary groups MB0 (1), MB1_* (2), MB2_* (4), MB3_* (8), MB4_* (16) with
# drains D0..D4, x = spare cell, a dummy. Every group is point-symmetric about the centre cell (row 11, column 3,
# MB0's unit), so each group's centroid is the array's centre and linear gradients cancel in every group; the
# binary groups are spread so that each group's rms distance from the centre is within 8% of the array's (about
# 68 um), which nearly keeps the groups' ratios through a radial (quadratic) gradient too. MPR and MF alternate
# over the rest. Rows listed top to bottom.
set DAC {
    {x F R x F R x}
    {F R F R R F R}
    {F R F R R F R}
    {R F 4 4 4 R R}
    {F 3 2 R 3 3 F}
    {F 4 R F R 4 R}
    {1 F R F R R 2}
    {4 F R R F R 4}
    {3 R F R F R 4}
    {F R R F R F R}
    {F R R F R F R}
    {R F R 0 R F R}
    {R F R F R R F}
    {R F R F R R F}
    {4 R F R F R 3}
    {4 R R F R F 4}
    {2 R R F R F 1}
    {R 4 R F R 4 F}
    {F 3 3 R 2 3 F}
    {R R 4 4 4 F R}
    {R F R R F R F}
    {R F R R F R F}
    {x R F x R F x}
}
array set UNET {R PG F DF 0 D0 1 D1 2 D2 3 D3 4 D4}
set ring [list d d d d d d d d d]
set rows [list $ring]
foreach r [lreverse $DAC] {lappend rows [concat d $r d]}
lappend rows $ring
set y [expr {$y + 0.6}]
foreach r $rows {
    set devs {}
    foreach u $r {
        if {[info exists UNET($u)]} {
            lappend devs [list MU$u p 2 18 $UNET($u) PG VDD]
        } else {
            # dummy: gate, drain and source at VDD
            lappend devs [list DU p 2 18 VDD VDD VDD]
        }
    }
    set y [row 1.5 $y $devs]
}
set ytop $y

# ---------------------------------------------------------------- 5. tracks and spines
set SPX0 [expr {$XMAX + 2.0}]
set order {}
foreach t $TRACKS {if {[lsearch -exact $order [lindex $t 0]] < 0} {lappend order [lindex $t 0]}}
# RAMP's spine is the last, 1.2 um further right of VSS's, next to the capacitor: no switching neighbour. ND (switched
# every period) is left of VSS's with an empty track on its other side, away from PB.
set order [concat [lsearch -all -inline -not -regexp $order {^(ND|VSS|RAMP)$}] ND VSS RAMP]
set i 0
foreach n $order {
    if {$n eq "ND"} {incr i}
    set spx($n) [expr {$SPX0 + 0.6 * $i + ($n eq "RAMP" ? 1.2 : 0)}]; incr i
}
foreach t $TRACKS {
    lassign $t n ty xm xj
    if {[lsearch -exact $JUMP $n] >= 0} {
        # the gates' Metal3 ends beside the row's last gate; the rest of the track joins it over Metal5
        if {$xj + 4.0 > $spx($n)} {error "no room for the Metal5 bridge of $n at y = $ty"}
        rect metal3 [expr {$xm - 0.15}] [expr {$ty - 0.15}] [expr {$xj + 0.75}] [expr {$ty + 0.15}]
        foreach {a b} [list [expr {$xj + 0.6}] [expr {$xj + 1.2}] [expr {$xj + 3.6}] [expr {$xj + 3.0}]] {
            via 3 $a $ty 0
            rect metal4 [expr {min($a, $b) - 0.15}] [expr {$ty - 0.15}] [expr {max($a, $b) + 0.15}] [expr {$ty + 0.15}]
            via 4 $b $ty 0
        }
        rect metal5 [expr {$xj + 1.05}] [expr {$ty - 0.15}] [expr {$xj + 3.15}] [expr {$ty + 0.15}]
        set xm [expr {$xj + 3.6}]
    }
    rect metal3 [expr {$xm - 0.15}] [expr {$ty - 0.15}] [expr {$spx($n) + 0.15}] [expr {$ty + 0.15}]
    via 3 $spx($n) $ty 0
    dict lappend SPINES $n $ty
}
# the capacitor's nets join their spines beside it: VSS low, RAMP high on the lower capacitor row
set CP 25.6
set cy0 [expr {$ysw + 5.0}]
dict lappend SPINES VSS [expr {$cy0 - 6.0}]
dict lappend SPINES RAMP [expr {$cy0 + 6.0}]
foreach n $order {
    set ys [lsort -real [dict get $SPINES $n]]
    set sy0($n) [expr {[lindex $ys 0] - 0.15}]
    set sy1($n) [expr {max([lindex $ys end] + 0.15, $sy0($n) + 1.0)}]
    rect metal4 [expr {$spx($n) - 0.15}] $sy0($n) [expr {$spx($n) + 0.15}] $sy1($n)
}
set SPX1 [expr {$spx(RAMP) + 0.6}]

# ---------------------------------------------------------------- 6. ramp capacitor: 4 x cap_cmim 22.4u x 22.4u
# A 2 x 2 array: the four equal units share one centre. Bottom plates (Metal5) joined by Metal5 straps and taken
# to the VSS spine; top plates (TopMetal1) joined by TopMetal1 straps and taken to the RAMP spine through TopVia1,
# a Metal5 pad and Via4. (cap_cmim, no guard: 'guard 1' would make it a cap_rfcmim.)
set cx0 [expr {$SPX1 + 6.0 + 11.8}]
set cap [devcell cap_cmim w 22.4 l 22.4]
foreach {i j} {0 0 1 0 0 1 1 1} {place $cap [expr {$cx0 + $CP * $i}] [expr {$cy0 + $CP * $j}]}
set cx1 [expr {$cx0 + $CP}]
set cy1 [expr {$cy0 + $CP}]
foreach yy [list $cy0 $cy1] {
    rect metal5 [expr {$cx0 + 11.0}] [expr {$yy - 1.0}] [expr {$cx1 - 11.0}] [expr {$yy + 1.0}]
    rect metal6 [expr {$cx0 + 10.0}] [expr {$yy - 1.0}] [expr {$cx1 - 10.0}] [expr {$yy + 1.0}]
}
foreach xx [list $cx0 $cx1] {
    rect metal5 [expr {$xx - 1.0}] [expr {$cy0 + 11.0}] [expr {$xx + 1.0}] [expr {$cy1 - 11.0}]
    rect metal6 [expr {$xx - 1.0}] [expr {$cy0 + 10.0}] [expr {$xx + 1.0}] [expr {$cy1 - 10.0}]
}
# VSS: a Metal5 strap from the lower left bottom plate to the VSS spine, Via4 down
set vx $spx(VSS)
set vy [expr {$cy0 - 6.0}]
rect metal5 [expr {$vx - 0.5}] [expr {$vy - 0.5}] [expr {$cx0 - 11.0}] [expr {$vy + 0.5}]
via 4 $vx $vy 0
# RAMP: a TopMetal1 strap from the lower left top plate to the RAMP spine, TopVia1 to a Metal5 pad, Via4 down
set rx $spx(RAMP)
set ry [expr {$cy0 + 6.0}]
rect metal6 [expr {$rx - 1.0}] [expr {$ry - 1.0}] [expr {$cx0 - 10.0}] [expr {$ry + 1.0}]
rect metal5 [expr {$rx - 0.5}] [expr {$ry - 0.5}] [expr {$rx + 0.5}] [expr {$ry + 0.5}]
rect via5 [expr {$rx - 0.31}] [expr {$ry - 0.31}] [expr {$rx + 0.31}] [expr {$ry + 0.31}]
via 4 $rx $ry 0

# ---------------------------------------------------------------- 7. ports: labels on each port's Metal4 spine
set n 0
foreach p {VDD VSS IREF T4 T3 T2 T1 T0 PH PHB RAMP IBL IBH} {
    set px $spx($p)
    box values [g [expr {$px - 0.15}]]um [g [expr {$sy1($p) - 0.3}]]um [g [expr {$px + 0.15}]]um [g $sy1($p)]um
    label $p FreeSans 0.2um 0 0 0 c metal4
    port make [incr n]
}
# internal nets: plain labels (net names for the extraction), no ports
foreach p $order {
    if {[lsearch -exact {VDD VSS IREF T4 T3 T2 T1 T0 PH PHB RAMP IBL IBH} $p] >= 0} {continue}
    set px $spx($p)
    box values [g [expr {$px - 0.15}]]um [g [expr {$sy1($p) - 0.3}]]um [g [expr {$px + 0.15}]]um [g $sy1($p)]um
    label $p FreeSans 0.2um 0 0 0 c metal4
}

# ---------------------------------------------------------------- 8. write
writeall force
gds write ramp_core.raw.gds
puts "ramp_core: [llength $TRACKS] tracks, [llength $order] spines, top at y = [format %.2f $ytop] um"
quit -noprompt
