load lna_amp

# HELPERS
# Stripe pitch of a MOS device from its diffusion width.
proc pitch {bb nf margin} {
    set width [expr {[lindex $bb 2] - [lindex $bb 0] - 2 * $margin}]
    return [expr {($width - 0.29) / $nf}]
}
proc stripe {x p nf k} { return [expr {$x + ($k - $nf / 2.0) * $p}] }

# Poly bars tie every finger at both ends where the kit alternates the gate contacts.
proc polybars {x y h p nf} {
    set x1 [expr {$x - ($nf - 1) / 2.0 * $p - 0.165}]
    set x2 [expr {$x + ($nf - 1) / 2.0 * $p + 0.165}]
    rect poly $x1 [expr {$y + $h + 0.11}] $x2 [expr {$y + $h + 0.46}]
    rect poly $x1 [expr {$y - $h - 0.46}] $x2 [expr {$y - $h - 0.11}]
}

# Vias from a source or drain stripe to a met2 track, or on up to met3.
proc tap2 {x y1 y2} {
    rect m1 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2
    rect m2 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2
    rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.06}] [expr {$x + 0.13}] [expr {$y2 - 0.06}]
}
proc tap3 {x y1 y2} {
    stack_area [expr {$x - 0.15}] [expr {$y1 + 0.06}] [expr {$x + 0.15}] [expr {$y2 - 0.06}] 1 3
}

# A thin-oxide nfet centred at x y, gate bars at both ends, odd stripes tapped
# to metal2 between odd_low and odd_high and even stripes between even_low and
# even_high. Returns its half width.
proc gate_row {name x y w nf odd_low odd_high even_low even_high} {
    set bb [centred_device $name nfet_01v8 $x $y w $w l 0.15 nf $nf guard 0 topc 1 botc 1]
    set p [pitch $bb $nf 0]
    set h [expr {$w / 2.0}]
    polybars $x $y $h $p $nf
    set half [expr {($nf * $p + 0.29) / 2.0}]
    rect m1 [expr {$x - $half}] [expr {$y + $h + 0.21}] [expr {$x + $half}] [expr {$y + $h + 1.0}]
    rect m1 [expr {$x - $half}] [expr {$y - $h - 1.0}] [expr {$x + $half}] [expr {$y - $h - 0.21}]
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k % 2} { tap2 [stripe $x $p $nf $k] $odd_low $odd_high } \
        else { tap2 [stripe $x $p $nf $k] $even_low $even_high }
    }
    return $half
}

proc topport {name x} {
    stack_area [expr {$x - 0.3}] [expr {$::H - 1.3}] [expr {$x + 0.3}] [expr {$::H - 0.7}] 3 4
    pin $name m3 [expr {$x - 0.36}] [expr {$::H - 1.36}] [expr {$x + 0.36}] $::H
}

set W 148.0
set H 48.0

# SUPPLY RAILS
rect m1 0 0 $W 2.5
rect m2 0 0 $W 2.5
rect via1 0.2 0.2 [expr {$W - 0.2}] 2.3
rect psd 0.3 0.5 [expr {$W - 0.3}] 2.0
rect li 0.3 0.5 [expr {$W - 0.3}] 2.0
rect psc 0.5 0.7 [expr {$W - 0.5}] 1.8
rect mcon 0.5 0.7 [expr {$W - 0.5}] 1.8

rect m1 0 [expr {$H - 2.5}] $W $H
rect m2 0 [expr {$H - 2.5}] $W $H
rect via1 0.2 [expr {$H - 2.3}] [expr {$W - 0.2}] [expr {$H - 0.2}]
rect nwell 3.8 36.2 95.4 47.4
rect nsd 4.2 45.8 95.0 47.0
rect li 4.2 45.8 95.0 47.0
rect nsc 4.4 46.0 94.8 46.8
rect mcon 4.4 46.0 94.8 46.8

# INPUT ROW
# M1, MBA and MBB in units of four fingers, M1 at the centroid of both halves.
set order {A B A M B A B M A B A B M B A B A M B A B M A B A}
set yN1 9.0
set hA 3.57
set n1pitch 2.56
set n1x0 [expr {47.0 - 12 * $n1pitch}]
set drain(M) D1
set drain(A) OX
set drain(B) DBB
set track(VSS) {-3.3 -0.6}
set track(D1) {-0.3 0.5}
set track(OX) {0.8 1.9}
set track(DBB) {2.2 3.3}
set i 0
foreach kind $order {
    set x [expr {$n1x0 + $i * $n1pitch}]
    set w [expr {$kind eq "M" ? 6.96 : 7.14}]
    set h [expr {$w / 2.0}]
    set bb [centred_device XU$i nfet_01v8 $x $yN1 w $w l 0.18 nf 4 guard 0 topc 1 botc 1]
    set p [pitch $bb 4 0]
    polybars $x $yN1 $h $p 4
    rect m1 [expr {$x - 0.885}] [expr {$yN1 + $h + 0.21}] [expr {$x + 0.885}] [expr {$yN1 + $hA + 0.96}]
    rect m1 [expr {$x - 0.885}] [expr {$yN1 - $hA - 0.96}] [expr {$x + 0.885}] [expr {$yN1 - $h - 0.21}]
    foreach k {0 1 2 3 4} {
        set net [expr {$k % 2 ? $drain($kind) : "VSS"}]
        lassign $track($net) t1 t2
        tap2 [stripe $x $p 4 $k] [expr {$yN1 + $t1}] [expr {$yN1 + $t2}]
    }
    incr i
}
set L1 [expr {$n1x0 - 1.105}]
set R1 [expr {$n1x0 + 24 * $n1pitch + 1.105}]
foreach net {D1 OX DBB} {
    lassign $track($net) t1 t2
    rect m2 [expr {$n1x0 - 0.8}] [expr {$yN1 + $t1}] [expr {$R1 - 0.3}] [expr {$yN1 + $t2}]
}

# RFIN bars on both gate ends, joined at the left end
set rtop [expr {$yN1 + $hA + 0.21}]
set rbot [expr {$yN1 - $hA - 0.21}]
rect m1 [expr {$L1 - 1.2}] $rtop $R1 [expr {$rtop + 0.75}]
rect m1 [expr {$L1 - 1.2}] [expr {$rbot - 0.75}] $R1 $rbot
rect m1 [expr {$L1 - 1.2}] [expr {$rbot - 0.75}] [expr {$L1 - 0.2}] [expr {$rtop + 0.75}]
rect m2 [expr {$L1 + 0.1}] $rtop [expr {$R1 - 0.1}] [expr {$rtop + 0.75}]
rect via1 [expr {$L1 + 0.2}] [expr {$rtop + 0.1}] [expr {$R1 - 0.2}] [expr {$rtop + 0.65}]

# Common source sheet, which also runs up both ends to the strap under the switch row
set ear1 [expr {$L1 - 3.2}]
set ear2 [expr {$R1 + 3.2}]
rect m2 $ear1 0 $ear2 [expr {$yN1 - 0.6}]
rect m2 $ear1 0 [expr {$L1 - 1.7}] 16.5
rect m2 [expr {$R1 + 1.7}] 0 $ear2 16.5
set ystrap 15.0
rect m1 $ear1 $ystrap 87.0 16.5
rect psd [expr {$ear1 + 0.3}] 15.3 86.7 16.2
rect li [expr {$ear1 + 0.3}] 15.3 86.7 16.2
rect psc [expr {$ear1 + 0.5}] 15.45 86.5 16.05
rect mcon [expr {$ear1 + 0.5}] 15.45 86.5 16.05
rect via1 [expr {$ear1 + 0.1}] 15.1 [expr {$L1 - 1.8}] 16.4
rect via1 [expr {$R1 + 1.8}] 15.1 [expr {$ear2 - 0.1}] 16.4

# RFIN port and its branch to RF on met4
set yin [expr {$yN1 + 0.4}]
stack_area [expr {$L1 - 1.1}] $yin [expr {$L1 - 0.3}] [expr {$yin + 0.8}] 1 4
rect m3 0 $yin [expr {$L1 - 0.3}] [expr {$yin + 0.8}]
pin RFIN m3 0 $yin 0.6 [expr {$yin + 0.8}]
rect m4 [expr {$L1 - 1.1}] $yin [expr {$L1 - 0.3}] 16.2
rect m4 [expr {$L1 - 1.1}] 15.4 89.0 16.2

# SWITCH AND CASCODE ROW
set yB 18.5
# SWB
set x 39.6
set half [gate_row XSWB $x [expr {$yB + 5.0}] 10 20 [expr {$yB + 0.3}] [expr {$yB + 3.3}] [expr {$yB + 3.9}] [expr {$yB + 9.7}]]
set swb1 [expr {$x - $half}]
set swb2 [expr {$x + $half}]
rect m2 $swb1 [expr {$yB + 3.9}] $swb2 [expr {$yB + 9.7}]
rect m2 $swb1 [expr {$yB + 0.3}] $swb2 [expr {$yB + 3.3}]

# MODE from the top edge
set xm 44.0
stack_area [expr {$xm - 0.3}] [expr {$yB + 10.3}] [expr {$xm + 0.3}] [expr {$yB + 10.9}] 1 4
rect m4 [expr {$xm - 0.3}] [expr {$yB + 10.3}] [expr {$xm + 0.3}] [expr {$H - 0.64}]
topport MODE $xm

# Risers from the input row: OX to SWB and the cascodes, DBB to SWB
foreach {net xr} {OX 35.6 DBB 37.0 OX 42.2 DBB 43.6 OX 49.1 OX 63.6} {
    lassign $track($net) t1 t2
    set ya [expr {$yN1 + $t1 + 0.1}]
    stack_area [expr {$xr - 0.25}] $ya [expr {$xr + 0.25}] [expr {$yN1 + $t2 - 0.1}] 2 3
    if {$net eq "OX"} { set yb [expr {$yB + 0.5}] } else { set yb [expr {$yB + 4.1}] }
    stack_area [expr {$xr - 0.25}] $yb [expr {$xr + 0.25}] [expr {$yb + 2.6}] 2 3
    rect m3 [expr {$xr - 0.31}] $ya [expr {$xr + 0.31}] [expr {$yb + 2.6}]
}

# CASCODE ROW
# M_par's cascodes, all with 15 um fingers. MPCB and MDCB share a gate strap
# on VCPB, and MDCA and MPCA one on VCP. N-taps run between the devices, which
# are too tall for the rail tap alone.
set yC [expr {$yB + 7.5}]
set xc 46.2
set xw1 [expr {$xc - 0.2}]
set strap {}
foreach {name nf src gate} {MPCB 8 PB VCPB MDCB 5 DB VCPB MDCA 5 PD VCP MPCA 8 PA VCP} {
    set wd [expr {$nf * 0.64 + 0.29}]
    set x [expr {$xc + $wd / 2.0}]
    set bb [centred_device X$name pfet_01v8_lvt $x $yC w 15 l 0.35 nf $nf guard 0 topc 1 botc 0]
    set p [pitch $bb $nf 0.18]
    set x1 [expr {$x - $wd / 2.0}]
    set x2 [expr {$x + $wd / 2.0}]
    set s1 [expr {$gate eq $strap ? $xc - 2.6 : $x1}]
    rect m1 $s1 [expr {$yC + 7.71}] $x2 [expr {$yC + 8.5}]
    set strap $gate
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k % 2} { tap2 [stripe $x $p $nf $k] [expr {$yB + 0.3}] [expr {$yB + 3.3}] } \
        else { tap2 [stripe $x $p $nf $k] [expr {$yB + 3.9}] [expr {$yB + 14.7}] }
    }
    rect m2 $x1 [expr {$yB + 3.9}] $x2 [expr {$yB + 14.7}]
    set xsrc($src) $x
    set span($name) [list $x1 $x2]
    if {$name ne "MPCA"} {
        set xt [expr {$x2 + 0.8}]
        rect nsd [expr {$xt - 0.35}] $yB [expr {$xt + 0.35}] 35.9
        rect li [expr {$xt - 0.25}] $yB [expr {$xt + 0.25}] 35.9
        rect nsc [expr {$xt - 0.15}] [expr {$yB + 0.2}] [expr {$xt + 0.15}] 34.7
    }
    set xc [expr {$x2 + 1.6}]
}
set xw2 [expr {$xc - 1.4}]
# Drain strap on OX from MPCB to MPCA
rect m2 [lindex $span(MPCB) 0] [expr {$yB + 0.3}] [lindex $span(MPCA) 1] [expr {$yB + 3.3}]
# B's riser from the load row's MPL drain track, right of the cascodes
set xbr [expr {$xc + 2.4}]
set xsrc(B) $xbr
rect nwell $xw1 18.0 $xw2 36.4
rect nsd [expr {$xw1 + 0.2}] 34.9 [expr {$xw2 - 0.2}] 35.9
rect li [expr {$xw1 + 0.2}] 34.9 [expr {$xw2 - 0.2}] 35.9
rect m1 [expr {$xw1 + 0.2}] 34.9 [expr {$xw2 - 0.2}] 35.9
rect nsc [expr {$xw1 + 0.4}] 35.1 [expr {$xw2 - 0.4}] 35.7
rect mcon [expr {$xw1 + 0.4}] 35.1 [expr {$xw2 - 0.4}] 35.7

# CASCODE GATE SWITCH
# MCPS and MCPU left of SWB, gated on HIGH from the inverter left of them.
# MCPU and the inverter's pfet share an n-well pocket hung from the load row's
# well, whose VDD stripes drop into the pocket tap.
set xcps 31.6
set ycps [expr {$yB + 7.5}]
set half [gate_row XMCPS $xcps $ycps 5 2 [expr {$ycps + 0.2}] [expr {$ycps + 2.3}] [expr {$ycps - 2.3}] [expr {$ycps - 0.4}]]
rect m2 [expr {$xcps - $half}] [expr {$ycps - 2.3}] [expr {$xcps + $half}] [expr {$ycps - 0.4}]

set xcpu 31.05
set ycpu 32.0
set pocket {27.0 32.4}
centred_device XMCPU pfet_01v8 $xcpu $ycpu w 2 l 0.15 nf 1 guard 0 topc 0 botc 1
rect nwell [lindex $pocket 0] 30.0 [lindex $pocket 1] 36.4
rect nsd 27.2 34.9 32.2 35.9
rect li 27.2 34.9 32.2 35.9
rect m1 27.2 34.9 32.2 35.9
rect nsc 27.4 35.1 32.0 35.7
rect mcon 27.4 35.1 32.0 35.7
# source up to the VDD stripe that drops into the pocket tap
set xvdd [expr {$xcpu - 0.24}]
tap2 $xvdd [expr {$ycpu - 0.8}] [expr {$ycpu + 0.8}]
rect m2 [expr {$xvdd - 0.2}] [expr {$ycpu - 0.8}] [expr {$xvdd + 0.2}] 35.2
# gate down to MCPS's gate bar
rect m1 [expr {$xcpu - 0.16}] [expr {$ycps + 3.4}] [expr {$xcpu + 0.16}] [expr {$ycpu - 1.2}]

# VCPB on metal1 from both drains to the MPCB and MDCB strap
set ygate [expr {$yC + 8.1}]
rect m1 [expr {$xcpu + 0.08}] [expr {$ycpu + 0.8}] [expr {$xcpu + 0.4}] [expr {$yC + 8.5}]
rect m1 [expr {$xcpu + 0.08}] [expr {$yC + 7.71}] [lindex $span(MPCB) 0] [expr {$yC + 8.5}]
rect m2 [expr {$xcps - 0.16}] [expr {$ycps + 0.2}] [expr {$xcps + 0.16}] [expr {$ygate + 0.16}]
via1 $xcps $ygate

# HIGH INVERTER
# XMHN below the pocket, XMHP inside it. Sources on the left, drains on the
# right, gates joined on metal1 between the two.
set xinv 28.2
set ynmos 27.0
set ypmos 32.0
centred_device XMHN nfet_01v8 $xinv $ynmos w 1 l 0.15 nf 1 guard 0 topc 1 botc 0
centred_device XMHP pfet_01v8 $xinv $ypmos w 1 l 0.15 nf 1 guard 0 topc 0 botc 1
rect m1 [expr {$xinv - 0.145}] [expr {$ynmos + 0.66}] [expr {$xinv + 0.145}] [expr {$ypmos - 0.705}]

# substrate tap left of XMHN, tied with its source down to the VSS strap
set xtap [expr {$xinv - 1.165}]
rect psd $xtap [expr {$ynmos - 0.5}] [expr {$xtap + 0.5}] [expr {$ynmos + 0.5}]
rect li $xtap [expr {$ynmos - 0.5}] [expr {$xtap + 0.5}] [expr {$ynmos + 0.5}]
rect psc [expr {$xtap + 0.1}] [expr {$ynmos - 0.3}] [expr {$xtap + 0.4}] [expr {$ynmos + 0.3}]
rect mcon [expr {$xtap + 0.1}] [expr {$ynmos - 0.3}] [expr {$xtap + 0.4}] [expr {$ynmos + 0.3}]
rect m1 $xtap [expr {$ynmos - 0.5}] [expr {$xinv - 0.105}] [expr {$ynmos + 0.5}]
rect m1 $xtap $ystrap [expr {$xtap + 0.5}] [expr {$ynmos - 0.5}]

# XMHP's source up to the pocket tap
rect m1 [expr {$xinv - 0.335}] $ypmos [expr {$xinv - 0.105}] 35.0

# HIGH on metal2 from both drains to MCPS's top gate bar, which MCPU's gate
# already meets
set xdrain [expr {$xinv + 0.22}]
tap2 $xdrain [expr {$ynmos - 0.4}] [expr {$ynmos + 0.4}]
tap2 $xdrain [expr {$ypmos - 0.4}] [expr {$ypmos + 0.4}]
rect m2 [expr {$xdrain - 0.16}] [expr {$ynmos - 0.4}] [expr {$xdrain + 0.16}] [expr {$ypmos + 0.4}]
set yhigh [expr {$ycps + 3.1}]
rect m2 [expr {$xdrain - 0.16}] [expr {$yhigh - 0.3}] 30.46 [expr {$yhigh + 0.3}]
via1 30.3 $yhigh
rect m1 30.14 [expr {$ycps + 2.71}] [expr {$xcps - $half}] [expr {$ycps + 3.5}]

# MODEB from SWT's column on metal3 along the top, then down on metal4
set xmodeb 27.0
set ymodeb 44.7
rect m3 [expr {$xmodeb - 0.31}] [expr {$ymodeb - 0.3}] 95.71 [expr {$ymodeb + 0.3}]
stack_area [expr {$xmodeb - 0.25}] [expr {$ymodeb - 0.25}] [expr {$xmodeb + 0.25}] [expr {$ymodeb + 0.25}] 3 4
rect m4 [expr {$xmodeb - 0.3}] [expr {$yhigh - 0.36}] [expr {$xmodeb + 0.3}] [expr {$ymodeb + 0.31}]
stack_area [expr {$xmodeb - 0.3}] [expr {$yhigh - 0.3}] [expr {$xmodeb + 0.3}] [expr {$yhigh + 0.3}] 1 4
rect m1 [expr {$xmodeb - 0.36}] [expr {$yhigh - 0.36}] [expr {$xinv + 0.145}] [expr {$yhigh + 0.36}]

# VCP from the top edge. Its met4 lands on met3 only, because the strap
# under it carries VCPB. Met3 runs on to the VCP strap and down to MCPS.
stack_area 51.3 [expr {$yC + 7.8}] 51.9 [expr {$yC + 8.4}] 3 4
rect m4 51.3 [expr {$yC + 7.74}] 51.9 [expr {$H - 0.64}]
topport VCP 51.6
set xvcp $xsrc(PD)
stack_area [expr {$xvcp - 0.3}] [expr {$yC + 7.8}] [expr {$xvcp + 0.3}] [expr {$yC + 8.4}] 1 3
rect m3 [expr {$xcps - 0.36}] [expr {$yC + 7.74}] [expr {$xvcp + 0.36}] [expr {$yC + 8.46}]
stack_area [expr {$xcps - 0.3}] [expr {$ycps - 2.2}] [expr {$xcps + 0.3}] [expr {$ycps - 0.5}] 2 3
rect m3 [expr {$xcps - 0.36}] [expr {$ycps - 2.26}] [expr {$xcps + 0.36}] [expr {$yC + 8.46}]

# M1C with RF beside it
set x 83.0
set half [gate_row XM1C $x [expr {$yB + 3.0}] 6 10 [expr {$yB + 2.9}] [expr {$yB + 5.7}] [expr {$yB + 0.3}] [expr {$yB + 2.3}]]
set m1c1 [expr {$x - $half}]
set m1c2 [expr {$x + $half}]
rect m2 75.8 [expr {$yB + 0.3}] $m1c2 [expr {$yB + 2.3}]
rect m2 $m1c1 [expr {$yB + 2.9}] $m1c2 [expr {$yB + 5.7}]
# D1 riser
lassign $track(D1) t1 t2
stack_area 75.9 [expr {$yN1 + $t1 + 0.1}] 76.5 [expr {$yN1 + $t2 - 0.1}] 2 3
stack_area 75.9 [expr {$yB + 0.5}] 76.5 [expr {$yB + 2.1}] 2 3
rect m3 75.84 [expr {$yN1 + $t1}] 76.56 [expr {$yB + 2.1}]
# VCAS from the top edge
set xv 81.2
stack_area [expr {$xv - 0.3}] [expr {$yB + 6.3}] [expr {$xv + 0.3}] [expr {$yB + 6.9}] 1 4
rect m4 [expr {$xv - 0.3}] [expr {$yB + 6.3}] [expr {$xv + 0.3}] [expr {$H - 0.64}]
topport VCAS $xv

set xrf 88.6
set yrf 21.0
centred_device XRF res_high_po_1p41 $xrf $yrf w 1.41 l 1.9 guard 0
stack_area [expr {$xrf - 0.45}] [expr {$yrf - 2.85}] [expr {$xrf + 0.45}] [expr {$yrf - 1.2}] 1 4
rect m4 [expr {$xrf - 0.45}] 15.4 [expr {$xrf + 0.45}] [expr {$yrf - 1.2}]
stack_area [expr {$xrf - 0.45}] [expr {$yrf + 1.2}] [expr {$xrf + 0.45}] [expr {$yrf + 2.85}] 1 4

# Node B on met4: M1C drain, MPL's riser, RF and the top plate of CB
stack_area [expr {$x + 0.9}] [expr {$yB + 3.1}] [expr {$x + 1.5}] [expr {$yB + 5.5}] 2 4
rect m4 [expr {$x + 0.84}] [expr {$yB + 3.04}] 99.5 [expr {$yrf + 2.91}]
rect m4 [expr {$xbr - 0.36}] [expr {$yB + 3.04}] [expr {$x + 1.56}] [expr {$yB + 3.6}]
rect m4 [expr {$xbr - 0.36}] [expr {$yB + 3.04}] [expr {$xbr + 0.36}] [expr {$yB + 8.0}]

# KEEPER FEED
# RK stands on the B sheet with its B end at the bottom, so the stub to B is
# short and the rest of the resistor and the KEEP wire stay clear of the sheet.
# Magic counts each bend of the snake short, so seven 7.63 um folds extract as
# 50 um.
set xrk 90.7
set yrk 28.8
set rkl 7.63
centred_device XRK res_high_po_0p35 $xrk $yrk w 0.35 l $rkl nx 7 snake 1 guard 0
set rkx1 [expr {$xrk - 2.49}]
set rkx2 [expr {$xrk + 2.49}]
set rky1 [expr {$yrk - $rkl / 2.0}]
set rky2 [expr {$yrk + $rkl / 2.0}]
foreach {hx hy1 hy2} [list $rkx1 [expr {$rky1 + 0.1}] [expr {$rky1 + 2.0}] $rkx2 [expr {$rky2 - 2.0}] [expr {$rky2 - 0.1}]] {
    rect mcon [expr {$hx - 0.085}] [expr {$hy1 + 0.1}] [expr {$hx + 0.085}] [expr {$hy2 - 0.1}]
    rect m1 [expr {$hx - 0.16}] $hy1 [expr {$hx + 0.16}] $hy2
}
stack $rkx1 [expr {$rky1 + 0.5}] 1 4
rect m4 [expr {$rkx1 - 0.35}] [expr {$yrf + 2.9}] [expr {$rkx1 + 0.35}] [expr {$rky1 + 0.85}]
# KEEP from the top edge
set xkeep 96.4
stack $rkx2 [expr {$rky2 - 0.5}] 1 2
rect m2 [expr {$rkx2 - 0.2}] [expr {$rky2 - 0.7}] $xkeep [expr {$rky2 - 0.3}]
stack $xkeep [expr {$rky2 - 0.5}] 2 3
rect m3 [expr {$xkeep - 0.3}] [expr {$rky2 - 0.5}] [expr {$xkeep + 0.3}] $H
pin KEEP m3 [expr {$xkeep - 0.3}] [expr {$H - 0.6}] [expr {$xkeep + 0.3}] $H

# LOAD AND M_PAR ROW
set yP1 40.5
set half {MPA MPB MDB MPA MPL MPB MDA MPB MPA MPL MPB MPA MDA MPL MPB MDB MPA MPL MDA}
set swap {MPA MPB MPB MPA MDA MDB MDB MDA MPL MPL}
set row $half
lappend row MPL
for {set i 18} {$i >= 0} {incr i -1} { lappend row [string map $swap [lindex $half $i]] }
set pdrain(MPL) B
set pdrain(MPA) PA
set pdrain(MPB) PB
set pdrain(MDA) PD
set pdrain(MDB) DB
set ptrack(B) {2.25 2.95}
set ptrack(PA) {0.84 1.64}
set ptrack(PB) {-0.32 0.48}
set ptrack(PD) {-1.48 -0.68}
set ptrack(DB) {-2.64 -1.84}
set bdrains {}
set i 0
foreach kind $row {
    set x [expr {47.0 + ($i - 19) * 2.2}]
    set nf [expr {$i == 19 ? 1 : 2}]
    if {$kind in {MDA MDB}} { set gates {topc 0 botc 1} } else { set gates {topc 1 botc 0} }
    # MPL's drain stripe carries metal1 only at its top, where B's track taps
    # it. Full-length metal1 there adds about 0.8 fF of side-wall capacitance
    # to the VDD stripes either side. The diffusion contact stays full length,
    # and the kit calls the middle stripe the source, hence viasrc.
    if {$kind eq "MPL"} { lappend gates viasrc -15 }
    set bb [centred_device XP$i pfet_01v8_lvt $x $yP1 w 6 l 0.5 nf $nf guard 0 {*}$gates]
    set p [pitch $bb $nf 0.18]
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [stripe $x $p $nf $k]
        if {$k % 2} {
            lassign $ptrack($pdrain($kind)) t1 t2
            tap3 $xs [expr {$yP1 + $t1}] [expr {$yP1 + $t2}]
            if {$kind eq "MPL"} { lappend bdrains $xs }
        } else {
            tap2 $xs [expr {$yP1 - 2.8}] [expr {$yP1 + 2.8}]
            rect m2 [expr {$xs - 0.2}] [expr {$yP1 - 2.8}] [expr {$xs + 0.2}] [expr {$H - 0.5}]
            foreach {w1 w2} [list $xw1 $xw2 {*}$pocket] {
                if {$xs > $w1 + 0.5 && $xs < $w2 - 0.5} {
                    rect m2 [expr {$xs - 0.2}] 35.0 [expr {$xs + 0.2}] [expr {$yP1 - 2.8}]
                    rect via1 [expr {$xs - 0.13}] 35.1 [expr {$xs + 0.13}] 35.8
                }
            }
        }
    }
    incr i
}
set P1a [expr {47.0 - 19 * 2.2 - 0.935}]
set P1b [expr {47.0 + 19 * 2.2 + 0.935}]
foreach net {PA PB PD DB} {
    lassign $ptrack($net) t1 t2
    rect m3 $P1a [expr {$yP1 + $t1}] $P1b [expr {$yP1 + $t2}]
}
# B's track spans the MPL drains only
lassign $ptrack(B) t1 t2
rect m3 [expr {[tcl::mathfunc::min {*}$bdrains] - 0.21}] [expr {$yP1 + $t1}] [expr {[tcl::mathfunc::max {*}$bdrains] + 0.21}] [expr {$yP1 + $t2}]
# VGP above, VGPD below, both from the top edge down the left margin
rect m1 2.0 [expr {$yP1 + 3.21}] $P1b [expr {$yP1 + 4.0}]
rect m1 0.4 [expr {$yP1 - 4.0}] $P1b [expr {$yP1 - 3.21}]
stack_area 2.3 [expr {$yP1 + 3.3}] 2.9 [expr {$yP1 + 3.9}] 1 3
rect m3 2.24 [expr {$yP1 + 3.24}] 2.96 $H
pin VGP m3 2.24 [expr {$H - 0.6}] 2.96 $H
stack_area 0.7 [expr {$yP1 - 3.9}] 1.3 [expr {$yP1 - 3.3}] 1 3
rect m3 0.64 [expr {$yP1 - 3.96}] 1.36 $H
pin VGPD m3 0.64 [expr {$H - 0.6}] 1.36 $H

# Risers from the M_par drains to their cascodes, and from MPL's to B
foreach net {PA PD DB PB B} {
    set x $xsrc($net)
    lassign $ptrack($net) t1 t2
    stack_area [expr {$x - 0.3}] [expr {$yP1 + $t1 + 0.1}] [expr {$x + 0.3}] [expr {$yP1 + $t2 - 0.1}] 3 4
    stack_area [expr {$x - 0.3}] [expr {$yB + 8.0}] [expr {$x + 0.3}] [expr {$yB + 10.0}] 2 4
    rect m4 [expr {$x - 0.36}] [expr {$yB + 7.94}] [expr {$x + 0.36}] [expr {$yP1 + $t2}]
}

# SWT at the right end of the load row
set x 92.2
set bb [centred_device XSWT pfet_01v8 $x $yP1 w 5 l 0.15 nf 4 guard 0 topc 1 botc 1]
set p [pitch $bb 4 0.18]
polybars $x $yP1 2.5 $p 4
rect m1 [expr {$x - 0.9}] [expr {$yP1 + 2.71}] 95.7 [expr {$yP1 + 3.5}]
rect m1 [expr {$x - 0.9}] [expr {$yP1 - 3.5}] [expr {$x + 0.9}] [expr {$yP1 - 2.71}]
foreach k {0 1 2 3 4} {
    set xs [stripe $x $p 4 $k]
    if {$k % 2} {
        tap2 $xs [expr {$yP1 - 2.3}] [expr {$yP1 - 0.3}]
    } else {
        tap2 $xs [expr {$yP1 + 0.3}] [expr {$yP1 + 2.3}]
    }
}
rect m2 [expr {$x - 1.2}] [expr {$yP1 + 0.3}] [expr {$x + 1.2}] [expr {$H - 0.5}]
rect m2 [expr {$x - 1.2}] [expr {$yP1 - 2.3}] 94.2 [expr {$yP1 - 0.3}]
stack_area 93.6 [expr {$yP1 - 2.2}] 94.1 [expr {$yP1 - 0.4}] 2 4
rect m4 93.54 [expr {$yP1 - 2.26}] 94.16 45.0
rect m4 93.54 44.4 142.0 45.0
# MODEB from the top edge to SWT
stack_area 95.05 [expr {$yP1 + 2.8}] 95.65 [expr {$yP1 + 3.4}] 1 3
rect m3 94.99 [expr {$yP1 + 2.74}] 95.71 $H
pin MODEB m3 94.99 [expr {$H - 0.6}] 95.71 $H

# OUTPUT STAGE
# RO, eight in parallel, OX above and OUT below
set xro 122.9
set yro 6.75
set bb [centred_device XRO res_high_po_5p73 $xro $yro w 5.73 l 1.6 nx 8 guard 0]
for {set i 0} {$i < 8} {incr i} {
    set x [expr {$xro + ($i - 3.5) * 6.21}]
    stack_area [expr {$x - 2.5}] [expr {$yro + 1.0}] [expr {$x + 2.5}] [expr {$yro + 2.6}] 1 3
    stack_area [expr {$x - 2.5}] [expr {$yro - 2.6}] [expr {$x + 2.5}] [expr {$yro - 1.0}] 1 3
}
rect m3 98.0 [expr {$yro + 0.94}] 146.4 [expr {$yro + 2.66}]
rect m3 98.0 [expr {$yro - 2.66}] $W [expr {$yro - 0.94}]
pin OUT m3 [expr {$W - 0.6}] [expr {$yro - 2.66}] $W [expr {$yro - 0.94}]
# OX from the input row to RO
lassign $track(OX) t1 t2
stack_area 77.6 [expr {$yN1 + $t1 + 0.1}] 78.4 [expr {$yN1 + $t2 - 0.1}] 2 3
rect m3 77.54 [expr {$yN1 + $t1}] 98.6 [expr {$yN1 + $t2}]
rect m3 97.6 [expr {$yro + 0.94}] 98.6 [expr {$yN1 + $t2}]

# CB, top plate on met4 to node B, bottom plate on met3 to G
set xcb 114.0
set ycb 27.6
centred_device XCB cap_mim_m3_1 $xcb $ycb w 30 l 30
# RB between VGT and G
set xrb 132.6
set yrb 24.3
centred_device XRB res_high_po_0p35 $xrb $yrb w 0.35 l 20 guard 0
rect m1 [expr {$xrb - 0.3}] [expr {$yrb + 10.1}] [expr {$xrb + 0.3}] [expr {$yrb + 11.9}]
stack_area [expr {$xrb - 0.3}] [expr {$yrb + 10.3}] [expr {$xrb + 0.3}] [expr {$yrb + 11.7}] 1 3
rect m3 [expr {$xrb - 0.36}] [expr {$yrb + 10.24}] [expr {$xrb + 0.36}] $H
pin VGT m3 [expr {$xrb - 0.36}] [expr {$H - 0.6}] [expr {$xrb + 0.36}] $H
rect m1 [expr {$xrb - 0.3}] [expr {$yrb - 11.9}] [expr {$xrb + 0.3}] [expr {$yrb - 10.1}]
stack_area [expr {$xrb - 0.3}] [expr {$yrb - 11.7}] [expr {$xrb + 0.3}] [expr {$yrb - 10.3}] 1 3
rect m3 [expr {$xcb + 15.5}] [expr {$yrb - 11.76}] [expr {$xrb + 0.36}] [expr {$yrb - 10.24}]

# G CLAMP
# MOFFG stands right of RB's lower end. Its drains drop on metal2 straight
# into G's stub, and its sources reach the VSS rail on metal2 between two RO
# heads.
set moffg {w 5.0 nf 2}    ;# w is per finger
set nf [dict get $moffg nf]
set h [expr {[dict get $moffg w] / 2.0}]
set xoff 134.4
set yoff [expr {14.4 + $h}]
set bb [centred_device XMOFFG nfet_01v8 $xoff $yoff l 0.15 guard 0 topc 1 botc 0 {*}$moffg]
set p [pitch $bb $nf 0]
polybars $xoff $yoff $h $p $nf
set sources {}
for {set k 0} {$k <= $nf} {incr k} {
    set xs [stripe $xoff $p $nf $k]
    if {$k % 2} {
        via1 $xs [expr {$yoff - $h + 0.5}]
        rect m2 [expr {$xs - 0.2}] 13.1 [expr {$xs + 0.2}] [expr {$yoff - $h + 0.66}]
        via2 $xs 13.3
        set xdrain $xs
    } else {
        for {set y [expr {$yoff + $h - 0.5}]} {$y >= $yoff - $h + 1.3} {set y [expr {$y - 1.0}]} { via1 $xs $y }
        lappend sources $xs
    }
}
rect m3 [expr {$xrb + 0.36}] [expr {$yrb - 11.76}] [expr {$xdrain + 0.35}] [expr {$yrb - 10.24}]
set ysheet [expr {$yoff + $h - 0.66 - 1.0 * floor(($h * 2 - 1.8) / 1.0)}]
rect m2 [expr {[lindex $sources 0] - 0.16}] $ysheet 135.52 [expr {$yoff + $h - 0.34}]
rect m2 135.12 0 135.52 [expr {$yoff + $h - 0.34}]
# gate contacts left at the bottom by the kit's alternation, and a substrate
# tap beside the sources, because the rail's tap is over 15 um away (LU.2)
if {$nf > 1} {
    rect m1 [expr {$xoff - $nf * $p / 2.0 - 0.1}] [expr {$yoff - $h - 0.39}] [expr {$xoff + $nf * $p / 2.0 + 0.1}] [expr {$yoff - $h - 0.16}]
}
set xtap [expr {$xoff + $nf * $p / 2.0 + 0.145 + 0.3}]
rect psd $xtap [expr {$yoff - $h}] [expr {$xtap + 0.5}] [expr {$yoff + $h}]
rect li $xtap [expr {$yoff - $h}] [expr {$xtap + 0.5}] [expr {$yoff + $h}]
rect psc [expr {$xtap + 0.1}] [expr {$yoff - $h + 0.2}] [expr {$xtap + 0.4}] [expr {$yoff + $h - 0.2}]
rect mcon [expr {$xtap + 0.1}] [expr {$yoff - $h + 0.2}] [expr {$xtap + 0.4}] [expr {$yoff + $h - 0.2}]
rect m1 $xtap [expr {$yoff - $h + 0.1}] [expr {$xtap + 0.5}] [expr {$yoff + $h - 0.1}]
via1 [expr {$xtap + 0.2}] [expr {$yoff - $h + 0.5}]
# ENB from the top edge to the gate contact
set xenb 136.2
set ygate [expr {$yoff + $h + 0.275}]
rect m1 [expr {$xoff + ($nf - 1) / 2.0 * $p - 0.125}] [expr {$ygate - 0.115}] [expr {$xenb + 0.2}] [expr {$ygate + 0.115}]
stack $xenb $ygate 1 3
rect m3 [expr {$xenb - 0.3}] $ygate [expr {$xenb + 0.3}] $H
pin ENB m3 [expr {$xenb - 0.3}] [expr {$H - 0.6}] [expr {$xenb + 0.3}] $H

# M_TOP IN DEEP N-WELL
set yT 40.0
set xa 140.7
set xb 143.7
foreach {name x} [list MTA $xa MTB $xb] {
    set bb [centred_device X$name nfet_01v8_lvt $x $yT w 6 l 0.15 nf 2 guard 1 topc 1 botc 1]
    polybars $x $yT 3.0 0.48 2
    # sources to the OX sheet on met3
    foreach k {0 2} { tap3 [stripe $x 0.48 2 $k] [expr {$yT - 2.8}] [expr {$yT - 0.3}] }
    # gate, from the top contact of the second finger
    set xg [expr {$x + 0.24}]
    rect m1 [expr {$xg - 0.19}] [expr {$yT + 3.16}] [expr {$xg + 0.19}] [expr {$yT + 3.6}]
    rect via1 [expr {$xg - 0.13}] [expr {$yT + 3.22}] [expr {$xg + 0.13}] [expr {$yT + 3.48}]
    rect m1 [expr {$x - 0.43}] [expr {$yT - 3.6}] [expr {$x - 0.05}] [expr {$yT - 3.16}]
    # p-tap ring to OX
    rect li [expr {$x + 0.45}] [expr {$yT - 4.0}] [expr {$x + 1.1}] [expr {$yT - 3.7}]
    rect m1 [expr {$x + 0.45}] [expr {$yT - 4.6}] [expr {$x + 1.1}] [expr {$yT - 3.6}]
    rect mcon [expr {$x + 0.5}] [expr {$yT - 3.95}] [expr {$x + 1.0}] [expr {$yT - 3.75}]
    stack_area [expr {$x + 0.5}] [expr {$yT - 4.5}] [expr {$x + 1.0}] [expr {$yT - 4.05}] 1 3
}
rect m3 [expr {$xa - 1.16}] [expr {$yT - 4.56}] 145.9 [expr {$yT - 0.24}]
rect m3 145.1 [expr {$yro + 0.94}] 145.9 [expr {$yT - 4.0}]
# MTA drain up to the VDD rail, MTB drain up to DTB
tap2 $xa [expr {$yT + 0.34}] [expr {$yT + 2.76}]
rect via2 [expr {$xa - 0.15}] [expr {$yT + 0.5}] [expr {$xa + 0.15}] [expr {$yT + 2.6}]
rect m3 [expr {$xa - 0.21}] [expr {$yT + 0.34}] [expr {$xa + 0.21}] [expr {$H - 1.2}]
stack_area [expr {$xa - 0.15}] [expr {$H - 2.2}] [expr {$xa + 0.15}] [expr {$H - 1.3}] 2 3
tap2 $xb [expr {$yT + 0.34}] [expr {$yT + 2.76}]
rect via2 [expr {$xb - 0.15}] [expr {$yT + 0.5}] [expr {$xb + 0.15}] [expr {$yT + 2.6}]
rect m3 [expr {$xb - 0.21}] [expr {$yT + 0.34}] [expr {$xb + 0.21}] [expr {$yT + 4.16}]
stack_area [expr {$xb - 0.2}] [expr {$yT + 3.6}] [expr {$xb + 0.2}] [expr {$yT + 4.1}] 3 4
rect m4 [expr {$xb - 0.26}] [expr {$yT + 3.54}] [expr {$xb + 0.26}] 45.0
rect m4 141.5 44.4 [expr {$xb + 0.26}] 45.0
# G joins both gates on met2 and leaves to the left
rect m2 133.8 [expr {$yT + 3.16}] [expr {$xb + 0.43}] [expr {$yT + 3.6}]
stack_area 134.0 [expr {$yT + 3.1}] 134.6 [expr {$yT + 3.7}] 2 4
rect m4 [expr {$xcb + 15.4}] [expr {$yT - 1.9}] 134.66 [expr {$yT - 1.3}]
rect m4 133.94 [expr {$yT - 1.9}] 134.66 [expr {$yT + 3.76}]

# Wells: deep n-well, VDD n-well ring with its tap, isolated p-well inside
set hx1 [expr {$xa - 1.26 - 0.6}]
set hx2 [expr {$xb + 1.26 + 0.6}]
set hy1 [expr {$yT - 4.0 - 0.6}]
set hy2 [expr {$yT + 4.0 + 0.6}]
rect dnwell [expr {$hx1 - 1.6}] [expr {$hy1 - 1.6}] [expr {$hx2 + 1.6}] [expr {$hy2 + 1.6}]
rect nwell [expr {$hx1 - 2.0}] [expr {$hy1 - 2.0}] [expr {$hx2 + 2.0}] [expr {$hy2 + 2.0}]
rect pwell $hx1 $hy1 $hx2 $hy2
erase nwell
ring {nsd li m1} $hx1 $hy1 $hx2 $hy2 0.6 1.8
ring {nsc mcon} $hx1 $hy1 $hx2 $hy2 0.8 1.6

# SUPPLY PORTS
pin VDD m2 0 [expr {$H - 2.5}] $W $H
pin VSS m2 0 0 $W 2.5
