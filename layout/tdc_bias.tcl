# tdc_bias.tcl: the drawn bias of clivern (xschem/tdc_bias.sch), with the kit's device generators.
# Run from build/layout: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
#   ../../layout/tdc_bias.tcl   (writes tdc_bias.gds and, with writeall force, the .mag files in the current folder)
#
# Floorplan (x to the right faces the array; y up):
#   rows of devices, each with a substrate (or nwell) tap strip under it and its gate contacts at the bottom;
#   between two rows a channel of M3 tracks: the lower row's source/drain tracks under the upper row's gate
#   tracks, each terminal reaching its track on a vertical M2 stub (so the two groups never cross);
#   M4 trunks beside the rows join a net's tracks: left for iref, the trim bits and the inner nets (pins at the
#   bottom edge), right for the four bias lines (pins at the right edge, vbn_s vbp_s vbn_p vbp_p from top to
#   bottom), wide vdda and vss trunks on both sides (vss pinned at the left edge, vdda at the top edge);
#   the decoupling cmim arrays over the rows on Metal5/TopMetal1 (vbp to vdda at the top, vbn to vss at the
#   bottom), landing on the trunks of their lines; the shift resistor (rppd, two 144 um bars in series) in
#   the right column.
# Rows, bottom to top:
#   N0-N3  the NMOS mirrors on iref (L = 16 um), finger by finger on a 4 x 10 grid that is point-symmetric
#          about its centre: every pair of slots mirrored through the centre holds one device, so a linear
#          gradient cancels between MR, MBS, MBP and MNV (MBP's fifth finger is paired with MNK's one)
#   DA DB  the fine DAC's 15 units (0.75/16) on two rows of 8 slots, point-symmetric (bit 0 at one slot,
#          its mirror left empty), and MCN
#   C      the vbn diodes interleaved (MDNS MDNP MDNP MDNS, one finger each), the cascodes MCS and MCP, the
#          NMOS steering switches MKP0-3 and the fine DAC's switches MSP0-3
#   P1-P3  the PMOS mirrors of the vbn lines in units of four 12 um fingers: Cs Bs Cp Bp Bp Cp Bs Cs,
#          Cp Cs Cs Cp Cp Cs Cs Cp, Cs Bs Cp Bp Bp Cp Bs Cs (symmetric in x and about the middle row)
#   K1     the steering DAC's reference MPK and base MKB in units of four 4 um fingers: B K B K K B K B
#   K2     the steering DAC's 15 units (3.4/4) in the order 3 2 3 1 3 2 3 0 3 2 3 1 3 2 3 (each bit's
#          centroid at the middle), then the cascodes MKBC and MKC0-3, the switches MKS0-3, the cascode-bias
#          diodes MQP and MPN, and the vbp diode's three units MDP0-2
drc off
snap internal

# ---------------------------------------------------------------------------------------------- helpers
proc s {v} {return [format %.3f [expr {round($v * 200.0) / 200.0}]]}
proc r {layer x1 y1 x2 y2} {
    box values [s [expr {min($x1, $x2)}]] [s [expr {min($y1, $y2)}]] [s [expr {max($x1, $x2)}]] [s [expr {max($y1, $y2)}]]
    paint $layer
}
proc via {type x y {w 0.29} {h 0.29}} {
    r $type [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
}
proc vw {layer x y1 y2 {w 0.29}} {r $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2}
proc hw {layer y x1 x2 {w 0.3}} {r $layer $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}]}
# The routing's shapes by net (layer net x1 y1 x2 y2), checked at the end: no two nets' shapes on one layer
# closer than 0.21 um
set SHAPES {}
proc tag {layer net x1 y1 x2 y2} {
    lappend ::SHAPES [list $layer $net [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}
proc pin {name layer x y idx} {
    box values [s [expr {$x - 0.1}]] [s [expr {$y - 0.1}]] [s [expr {$x + 0.1}]] [s [expr {$y + 0.1}]]
    paint $layer
    label $name c $layer
    select area label
    port make $idx
    select clear
}

# mk TYPE PARAMS: the kit's generator cell for a device, gate contacts at the bottom; returns the cell and
# records in G(cell,...) its bounding box and, relative to the channel's lower left corner, the contact
# columns' x, their y range, and the gate contact's y range
proc mk {type params} {
    global G
    set p [dict merge {guard 0 viasrc 0 viadrn 0 viagate 0 doports 0 topc 0 botc 1} $params]
    if {![dict exists $p conn_gates]} {dict set p conn_gates [expr {[dict get $p nf] > 1}]}
    set cell [magic::gencell_makecell sg13g2::$type {*}$p]
    if {[info exists G($cell,nf)]} {return $cell}
    set parent [cellname list self]
    load $cell
    box values -200 -200 200 200
    select area;            set all [select bbox]
    select area nfet,pfet;  set fet [select bbox]
    select area ndc,pdc;    set ct  [select bbox]
    select area pc;         set pc  [select bbox]
    # the gate contact's metal1 pad over the first finger: the metal1 within 0.5 um of the finger's middle in
    # the contact's height band (a pad wider than that comes out as the band's 1 um)
    set xm [expr {[lindex $ct 0] + 0.08 + ([lindex $ct 2] - [lindex $ct 0] - 0.16) / (2.0 * [dict get $p nf])}]
    box values [expr {$xm - 0.5}] [lindex $pc 1] [expr {$xm + 0.5}] [lindex $pc 3]
    select area m1;         set pm  [select bbox]
    select clear
    load $parent
    lassign $fet fx1 fy1 fx2 fy2
    set nf [dict get $p nf]
    set c1 [expr {[lindex $ct 0] + 0.08}]
    set c2 [expr {[lindex $ct 2] - 0.08}]
    set cols {}
    for {set i 0} {$i <= $nf} {incr i} {lappend cols [expr {$c1 + $i * ($c2 - $c1) / $nf - $fx1}]}
    set G($cell,nf)   $nf
    set G($cell,cols) $cols
    set G($cell,fx1)  $fx1
    set G($cell,fy1)  $fy1
    set G($cell,ax1)  [expr {[lindex $all 0] - $fx1}]
    set G($cell,ax2)  [expr {[lindex $all 2] - $fx1}]
    set G($cell,top)  [expr {$fy2 - $fy1}]
    set G($cell,s1)   [expr {[lindex $ct 1] - $fy1}]
    set G($cell,s2)   [expr {[lindex $ct 3] - $fy1}]
    set G($cell,g1)   [expr {[lindex $pc 1] - $fy1}]
    set G($cell,g2)   [expr {[lindex $pc 3] - $fy1}]
    set G($cell,pm1)  [expr {[lindex $pm 0] - $fx1}]
    set G($cell,pm2)  [expr {[lindex $pm 2] - $fx1}]
    return $cell
}

# A device of a row: {inst type w l nf gate source drain}; the columns alternate source, drain, source ...
# (source on the even ones). "gap W" leaves W um empty. Each row is a list of these.
# Placing a row records every terminal's stub: T(channel,group) lists {net x} pairs.
set ROWS {}
proc row {name type devs} {
    global ROWS RD
    lappend ROWS $name
    set RD($name,type) $type
    set RD($name,devs) $devs
}

# ---------------------------------------------------------------------------------------------- the rows
load tdc_bias
# started clean: a tdc_bias.mag left in the folder by an earlier run would otherwise be drawn over
box values -1000 -1000 2000 2000
select area
delete
select clear
# shorthands: the NMOS mirror bank finger (L = 16 um, gate iref, source vss)
proc bank {code k} {
    switch $code {
        R {return [list MR_$k    sg13_lv_nmos 8    16 1 iref vss iref]}
        S {return [list MBS_$k   sg13_lv_nmos 8    16 1 iref vss ds_s]}
        P {return [list MBP_$k   sg13_lv_nmos 8.28 16 1 iref vss ds_p]}
        V {return [list MNV_$k   sg13_lv_nmos 7.85 16 1 iref vss vbp_p]}
        B {return [list MNB_$k   sg13_lv_nmos 6    16 1 iref vss vcp]}
        K {return [list MNK      sg13_lv_nmos 6    16 1 iref vss vpk]}
        E {return [list gap slot]}
    }
}
set BANK {
    {V V V S R P S V V V}
    {V V R S P P R B E V}
    {V E B R K P S R V V}
    {V V V S P R S V V V}
}
set cnt(R) 0; set cnt(S) 0; set cnt(P) 0; set cnt(V) 0; set cnt(B) 0; set cnt(K) 0; set cnt(E) 0
set i 0
foreach codes $BANK {
    set devs {}
    foreach c $codes {lappend devs [bank $c $cnt($c)]; incr cnt($c)}
    row N$i n $devs
    incr i
}
# fine DAC units: bit b's k-th unit MUPb_k (0.75/16, gate iref, source vss, drain upb)
set cnt(0) 0; set cnt(1) 0; set cnt(2) 0; set cnt(3) 0
proc unit {b} {
    global cnt
    set d [list MUP${b}_$cnt($b) sg13_lv_nmos 0.75 16 1 iref vss up$b]
    incr cnt($b)
    return $d
}
set devs {}
foreach b {3 2 3 1 3 2 3 0} {lappend devs [unit $b]}
lappend devs [list MCN sg13_lv_nmos 1.4 16 1 vcn vss vcn]
row DA n $devs
set devs [list [list gap slot]]
foreach b {3 2 3 1 3 2 3} {lappend devs [unit $b]}
row DB n $devs
# vbn diodes (ABBA, one finger each), cascodes, NMOS switches
row C n [list \
    [list MDNS_0 sg13_lv_nmos 4.25 21 1 vbn_s vss vbn_s] \
    [list MDNP_0 sg13_lv_nmos 4.25 21 1 vbn_p vss vbn_p] \
    [list MDNP_1 sg13_lv_nmos 4.25 21 1 vbn_p vss vbn_p] \
    [list MDNS_1 sg13_lv_nmos 4.25 21 1 vbn_s vss vbn_s] \
    [list gap 1] \
    [list MCS sg13_lv_nmos 6 2 4 vcn ds_s pb_s] \
    [list MCP sg13_lv_nmos 6 2 4 vcn ds_p pb_p] \
    [list gap 1] \
    [list MKP0 sg13_lv_nmos 1 0.13 1 trim_s\[0\] uk0 vbp_p] \
    [list MKP1 sg13_lv_nmos 1 0.13 1 trim_s\[1\] uk1 vbp_p] \
    [list MKP2 sg13_lv_nmos 1 0.13 1 trim_s\[2\] uk2 vbp_p] \
    [list MKP3 sg13_lv_nmos 1 0.13 1 trim_s\[3\] uk3 vbp_p] \
    [list MSP0 sg13_lv_nmos 1 0.13 1 trim_p\[0\] up0 ds_p] \
    [list MSP1 sg13_lv_nmos 1 0.13 1 trim_p\[1\] up1 ds_p] \
    [list MSP2 sg13_lv_nmos 1 0.13 1 trim_p\[2\] up2 ds_p] \
    [list MSP3 sg13_lv_nmos 2 0.13 1 trim_p\[3\] up3 ds_p]]
# PMOS mirrors of the vbn lines: units of four 12 um fingers (L = 4.8 um)
proc pm {code k} {
    switch $code {
        Bs {return [list MPBS_$k sg13_lv_pmos 12 4.8 4 pb_s vdda pb_s]}
        Cs {return [list MPCS_$k sg13_lv_pmos 12 4.8 4 pb_s vdda vbn_s]}
        Bp {return [list MPBP_$k sg13_lv_pmos 12 4.8 4 pb_p vdda pb_p]}
        Cp {return [list MPCP_$k sg13_lv_pmos 12 4.8 4 pb_p vdda vbn_p]}
    }
}
set cnt(Bs) 0; set cnt(Cs) 0; set cnt(Bp) 0; set cnt(Cp) 0
set i 1
foreach codes {{Cs Bs Cp Bp Bp Cp Bs Cs} {Cp Cs Cs Cp Cp Cs Cs Cp} {Cs Bs Cp Bp Bp Cp Bs Cs}} {
    set devs {}
    foreach c $codes {lappend devs [pm $c $cnt($c)]; incr cnt($c)}
    row P$i p $devs
    incr i
}
# steering DAC reference and base: units of four 4 um fingers (L = 4 um)
set devs {}
set cnt(B) 0; set cnt(K) 0
foreach c {B K B K K B K B} {
    if {$c eq "B"} {
        lappend devs [list MKB_$cnt(B) sg13_lv_pmos 4 4 4 vpk vdda wsb]
    } else {
        lappend devs [list MPK_$cnt(K) sg13_lv_pmos 4 4 4 vpk vdda vpk]
    }
    incr cnt($c)
}
row K1 p $devs
# steering DAC units (3.4/4), each bit's centroid at the middle; cascodes, switches, bias diodes, vbp diode
set cnt(0) 0; set cnt(1) 0; set cnt(2) 0; set cnt(3) 0
set devs {}
foreach b {3 2 3 1 3 2 3 0 3 2 3 1 3 2 3} {
    lappend devs [list MK${b}_$cnt($b) sg13_lv_pmos 3.4 4 1 vpk vdda wk$b]
    incr cnt($b)
}
lappend devs [list gap 1]
lappend devs [list MKBC sg13_lv_pmos 12.235 1 1 vcp wsb vbp_s]
foreach b {0 1 2 3} w {0.65 1.3 2.6 5.2} {
    lappend devs [list MKC$b sg13_lv_pmos $w 1 1 vcp wk$b uk$b]
}
foreach b {0 1 2 3} {
    lappend devs [list MKS$b sg13_lv_pmos 2 0.13 1 trim_s\[$b\] uk$b vbp_s]
}
lappend devs [list gap 1]
lappend devs [list MQP sg13_lv_pmos 2.8 4.8 1 vcp vdda vcp]
lappend devs [list MPN sg13_lv_pmos 2.8 4.8 1 vcp vdda vcn]
lappend devs [list gap 1]
foreach k {0 1 2} {lappend devs [list MDP$k sg13_lv_pmos 0.23 0.13 1 vbp_p vdda vbp_p]}
row K2 p $devs

# ---------------------------------------------------------------------------------------------- trunks
# left trunks: vss (wide, at the edge), vdda (wide), then one narrow trunk a net; right: vdda, vss (wide),
# then the four bias lines; the device area between them
set LEFT {vbn_s vbp_s iref trim_s[3] trim_s[2] trim_s[1] trim_s[0] trim_p[3] trim_p[2] trim_p[1] trim_p[0] \
          vcp vcn vpk wsb pb_s pb_p ds_s ds_p up0 up1 up2 up3 uk0 uk1 uk2 uk3 wk0 wk1 wk2 wk3}
set RIGHT {vbp_s vbn_s vbp_p vbn_p}
set TW 0.4   ;# narrow trunk width
set TP 0.9   ;# narrow trunk pitch
set WW 2.5   ;# wide trunk width
set TX(vss,L)  [expr {$WW / 2}]
set TX(vdda,L) [expr {$WW + 0.6 + $WW / 2}]
set x [expr {2 * $WW + 0.6 + 0.8}]
foreach n $LEFT {
    set w [expr {$n in {vbn_s vbp_s} ? 1.2 : $TW}]
    set TX($n,L) [expr {$x + $w / 2}]
    set TWd($n,L) $w
    set x [expr {$x + $w + 0.5}]
}
set XD0 [expr {$x + 2.0}]   ;# device area starts here
set TWd(vss,L)  $WW
set TWd(vdda,L) $WW

# ---------------------------------------------------------------------------------------------- placement
# y grows from the bottom: a margin for the pins, then for each row its gate channel group, tap, devices, and
# the source/drain group of the channel above
set TRK 0.7   ;# track pitch (M3, 0.3 wide)
set y 3.0
set prevSD {}  ;# the previous row's source/drain nets (lower group of the next channel)
set XMAX $XD0
set chan 0
# first pass: make the cells, collect each row's nets
foreach rw $ROWS {
    set gnets {}
    set sdnets {}
    foreach d $RD($rw,devs) {
        if {[lindex $d 0] eq "gap"} continue
        lassign $d inst type w l nf g sn dn
        set cell [mk $type [list w $w l $l nf $nf]]
        set RD($rw,cell,$inst) $cell
        if {$g ni $gnets} {lappend gnets $g}
        foreach n [list $sn $dn] {if {$n ni $sdnets} {lappend sdnets $n}}
    }
    set tap [expr {$RD($rw,type) eq "n" ? "vss" : "vdda"}]
    if {$tap ni $gnets} {lappend gnets $tap}
    set RD($rw,gnets) $gnets
    set RD($rw,sdnets) $sdnets
}
set SLOT $RD(N0,cell,MR_0)   ;# a bank finger: the width of an empty slot
# second pass: place rows and channels
set ci 0
set STUBS {}   ;# {net x y1 y2} vertical M2 stubs, y2 the track end
set TRACKS {}  ;# {net y} one track per (channel group, net); x range from the stubs
foreach rw $ROWS {
    # channel below this row: the previous row's source/drain group, then this row's gate group
    set k 0
    foreach n $prevSD {set TY($ci,sd,$n) [expr {$y + 0.5 + $k * $TRK}]; lappend TRACKS [list $n $ci sd]; incr k}
    foreach n $RD($rw,gnets) {set TY($ci,g,$n) [expr {$y + 0.5 + $k * $TRK}]; lappend TRACKS [list $n $ci g]; incr k}
    set ybot [expr {$y + 0.5 + ($k - 1) * $TRK + 0.65}]
    # the row: gate contacts' lowest point, diffusions' highest contact
    set gmin 0
    set smax 0
    set tmax 0
    foreach d $RD($rw,devs) {
        if {[lindex $d 0] eq "gap"} continue
        set cell $RD($rw,cell,[lindex $d 0])
        set gmin [expr {min($gmin, $G($cell,g1))}]
        set smax [expr {max($smax, $G($cell,s2))}]
        set tmax [expr {max($tmax, $G($cell,top))}]
    }
    set tap1 [expr {$ybot + 0.3}]
    set tap2 [expr {$tap1 + 0.8}]
    set yb [expr {$tap2 + 0.35 + 0.6 - $gmin}]   ;# channel bottoms of the row
    set RD($rw,yb) $yb
    set RD($rw,ytap) [expr {($tap1 + $tap2) / 2}]
    # devices
    set x $XD0
    foreach d $RD($rw,devs) {
        if {[lindex $d 0] eq "gap"} {
            set gw [lindex $d 1]
            if {$gw eq "slot"} {set gw [expr {$G($SLOT,ax2) - $G($SLOT,ax1) + 0.4}]}
            set x [expr {$x + $gw}]
            continue
        }
        lassign $d inst type w l nf g sn dn
        set cell $RD($rw,cell,$inst)
        set xf [expr {$x - $G($cell,ax1)}]   ;# the channel's left edge
        box values 0 0 0 0
        getcell $cell child [s $G($cell,fx1)] [s $G($cell,fy1)] parent [s $xf] [s $yb]
        identify $inst
        # source/drain columns: metal1 up past the diffusion, via1, M2 stub up to the track
        set i 0
        foreach cx $G($cell,cols) {
            set xc [expr {$xf + $cx}]
            set n [expr {$i % 2 ? $dn : $sn}]
            set yv [expr {$yb + $G($cell,s2) + 0.35}]
            r m1 [expr {$xc - 0.13}] [expr {$yb + max($G($cell,s1), $G($cell,s2) - 0.3)}] [expr {$xc + 0.13}] [expr {$yv + 0.145}]
            via via1 $xc $yv
            lappend STUBS [list $n $xc $yv [expr {$ci + 1}] sd]
            incr i
        }
        # gate: metal1 down from the contact, via1, M2 stub down to the track
        set c0 [lindex $G($cell,cols) 0]
        set c1 [lindex $G($cell,cols) 1]
        set xg [expr {$xf + ($c0 + $c1) / 2}]
        set yg [expr {$yb + $gmin - 0.35}]
        # metal1 down from the pad: as wide as a narrow pad (no notch beside it), else 0.29 at the finger
        set px1 [expr {$xf + $G($cell,pm1)}]
        set px2 [expr {$xf + $G($cell,pm2)}]
        if {$w < 0.5} {
            set hx 0.155   ;# a narrow device's gate pad is 0.31 um wide: the same width, no notch
        } else {
            set hx 0.145
        }
        r m1 [expr {$xg - $hx}] [expr {$yg - 0.145}] [expr {$xg + $hx}] [expr {$yb + $G($cell,g2)}]
        via via1 $xg $yg
        lappend STUBS [list $g $xg $yg $ci g]
        set x [expr {$xf + $G($cell,ax2) + 0.4}]
    }
    set xe $x
    set XMAX [expr {max($XMAX, $xe)}]
    set RD($rw,xe) $xe
    # tap strip under the row, and its stub at the row's left end
    set tnet [expr {$RD($rw,type) eq "n" ? "vss" : "vdda"}]
    r m1 [expr {$XD0 - 1.5}] $tap1 [expr {$xe - 0.2}] $tap2
    if {$RD($rw,type) eq "n"} {
        r psd [expr {$XD0 - 1.25}] [expr {$tap1 + 0.15}] [expr {$xe - 0.45}] [expr {$tap2 - 0.15}]
        r psc [expr {$XD0 - 1.1}] [expr {$tap1 + 0.3}] [expr {$xe - 0.6}] [expr {$tap2 - 0.3}]
    } else {
        r nsd [expr {$XD0 - 1.25}] [expr {$tap1 + 0.15}] [expr {$xe - 0.45}] [expr {$tap2 - 0.15}]
        r nsc [expr {$XD0 - 1.1}] [expr {$tap1 + 0.3}] [expr {$xe - 0.6}] [expr {$tap2 - 0.3}]
        r nwell [expr {$XD0 - 1.8}] [expr {$tap1 - 0.4}] [expr {$xe + 0.3}] [expr {$yb + $tmax + 0.6}]
    }
    set xt [expr {$XD0 - 0.9}]
    via via1 $xt [expr {($tap1 + $tap2) / 2}]
    lappend STUBS [list $tnet $xt [expr {($tap1 + $tap2) / 2}] $ci g]
    set y [expr {$yb + $smax + 0.35 + 0.145 + 0.1}]
    puts "ROW $rw yb [format %.2f $yb] top [format %.2f $y] gnets [llength $RD($rw,gnets)] sdnets [llength $RD($rw,sdnets)] xe [format %.1f $xe]"
    set prevSD $RD($rw,sdnets)
    incr ci
}
# the top channel: the last row's source/drain group
set k 0
foreach n $prevSD {set TY($ci,sd,$n) [expr {$y + 0.5 + $k * $TRK}]; lappend TRACKS [list $n $ci sd]; incr k}
set YTOPC [expr {$y + 0.5 + ($k - 1) * $TRK + 0.5}]

# ---------------------------------------------------------------------------------------------- right side
# (wide enough for the two top cmim arrays side by side over the rows)
set XR0 [expr {max($XMAX + 1.0, $TX(vbp_s,L) + 2.1 + 3 * 55.3 + 3.2 + 47.7)}]
# the shift resistor: two rppd bars of RL, side by side, in series (bottoms joined), tops to vbp_s, vbp_p
set RL 144.0   ;# 288 um in all (xschem/tdc_bias.sch, RSHIFT)
set res [magic::gencell_makecell sg13g2::rppd w 1 l $RL guard 0 bar 0 doports 0]
set RTOP [expr {$YTOPC + 3.0}]
set yRc [expr {$RTOP - $RL / 2 - 0.43}]
set xRa [expr {$XR0 + 1.0}]
set xRb [expr {$XR0 + 3.5}]
foreach {inst xr} [list RSHIFT_0 $xRa RSHIFT_1 $xRb] {
    box values 0 0 0 0
    getcell $res child 0 0 parent $xr $yRc
    identify $inst
}
# EXTBlock (111/0) over both bars: Magic has no layer for it, so it comes from a small GDS cell written here
# and read back with 'gds readonly true', whose layers Magic writes out unchanged
proc gdsrec {type data} {return [binary format Sa* [expr {[string length $data] + 4}] $type$data]}
proc gdsstr {s} {if {[string length $s] % 2} {append s \0}; return $s}
proc extblock {file cell boxes} {
    set d [binary format S12 {126 12 24 0 0 0 126 12 24 0 0 0}]
    set g [gdsrec [binary format S 0x0002] [binary format S 600]]
    append g [gdsrec [binary format S 0x0102] $d]
    append g [gdsrec [binary format S 0x0206] [gdsstr extblock]]
    append g [gdsrec [binary format S 0x0305] [binary format H16H16 3E4189374BC6A7EF 3944B82FA09B5A53]]
    append g [gdsrec [binary format S 0x0502] $d]
    append g [gdsrec [binary format S 0x0606] [gdsstr $cell]]
    foreach b $boxes {
        lassign [lmap v $b {expr {round($v * 1000)}}] x1 y1 x2 y2
        append g [gdsrec [binary format S 0x0800] ""]
        append g [gdsrec [binary format S 0x0D02] [binary format S 111]]
        append g [gdsrec [binary format S 0x0E02] [binary format S 0]]
        append g [gdsrec [binary format S 0x1003] [binary format I10 [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]]
        append g [gdsrec [binary format S 0x1100] ""]
    }
    append g [gdsrec [binary format S 0x0700] ""]
    append g [gdsrec [binary format S 0x0400] ""]
    set f [open $file wb]
    puts -nonewline $f $g
    close $f
}
set boxes {}
foreach xr [list $xRa $xRb] {lappend boxes [list [expr {$xr - 0.8}] [expr {$yRc - $RL / 2 - 1.0}] [expr {$xr + 0.8}] [expr {$yRc + $RL / 2 + 1.0}]]}
extblock tdc_bias_extblock.gds tdc_bias_extblock $boxes
if {[cellname list exists tdc_bias_extblock] ne "0"} {cellname delete tdc_bias_extblock}
gds readonly true
gds read tdc_bias_extblock.gds
load tdc_bias
box values 0 0 0 0
getcell tdc_bias_extblock child 0 0 parent 0 0
identify xextblock
set yRt [expr {$yRc + $RL / 2 + 0.2}]
set yRb [expr {$yRc - $RL / 2 - 0.2}]
r m2 [expr {$xRa - 0.43}] [expr {$yRb - 0.225}] [expr {$xRb + 0.43}] [expr {$yRb + 0.225}]
set x [expr {$xRb + 2.0}]
foreach n {vbp_s vbn_s vdda vss vbp_p vbn_p} {
    set w [expr {$n in {vdda vss} ? $WW : 1.2}]
    set TX($n,R) [expr {$x + $w / 2}]
    set TWd($n,R) $w
    set x [expr {$x + $w + 0.6}]
}
set XE [expr {$x + 1.6}]   ;# the right edge
# resistor tops to their lines: via2 on the terminal's M2, M3 over to the trunks
foreach {xr n} [list $xRa vbp_s $xRb vbp_p] {
    via via2 $xr $yRt
    set y3 [expr {$n eq "vbp_s" ? $yRt + 1.0 : $yRt}]
    if {$y3 != $yRt} {vw m3 $xr [expr {$yRt - 0.15}] [expr {$y3 + 0.15}] 0.3}
    tag m3 $n [expr {$xr - 0.15}] [expr {$yRt - 0.15}] [expr {$xr + 0.15}] [expr {$y3 + 0.15}]
    hw m3 $y3 [expr {$xr - 0.15}] [expr {$TX($n,R) + 0.2}]
    tag m3 $n [expr {$xr - 0.15}] [expr {$y3 - 0.15}] [expr {$TX($n,R) + 0.2}] [expr {$y3 + 0.15}]
    via via3 $TX($n,R) $y3
    lappend EXTRA($n,R) $y3
}

# ---------------------------------------------------------------------------------------------- tracks
# every (channel, group, net) gets one M3 track across its stubs and out to the net's trunks
set ALLN {}
foreach t $TRACKS {lappend ALLN [lindex $t 0]}
set ALLN [lsort -unique $ALLN]
proc sides {n} {
    global LEFT RIGHT
    set sd {}
    if {$n in {vdda vss}} {return {L R}}
    if {$n in $LEFT} {lappend sd L}
    if {$n in $RIGHT} {lappend sd R}
    return $sd
}
foreach t $TRACKS {
    lassign $t n c grp
    set yt $TY($c,$grp,$n)
    set xs {}
    foreach st $STUBS {
        lassign $st sn sx sy sc sg
        if {$sn ne $n || $sc != $c || $sg ne $grp} continue
        vw m2 $sx [expr {min($sy, $yt) - 0.145}] [expr {max($sy, $yt) + 0.145}]
        tag m2 $n [expr {$sx - 0.145}] [expr {min($sy, $yt) - 0.145}] [expr {$sx + 0.145}] [expr {max($sy, $yt) + 0.145}]
        via via2 $sx $yt
        tag m3 $n [expr {$sx - 0.145}] [expr {$yt - 0.145}] [expr {$sx + 0.145}] [expr {$yt + 0.145}]
        lappend xs $sx
    }
    if {![llength $xs]} {puts "WARNING: no stub for $n in channel $c $grp"; continue}
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
    foreach sd [sides $n] {
        set tx $TX($n,$sd)
        set x1 [expr {min($x1, $tx - $TWd($n,$sd) / 2)}]
        set x2 [expr {max($x2, $tx + $TWd($n,$sd) / 2)}]
        if {$TWd($n,$sd) > 2} {
            foreach dx {-0.8 0 0.8} {via via3 [expr {$tx + $dx}] $yt}
        } else {
            via via3 $tx $yt
        }
        lappend EXTRA($n,$sd) $yt
    }
    if {![llength [sides $n]]} {
        # a net in one channel group only: its track is all it needs
        set cnt1($n) [expr {[info exists cnt1($n)] ? $cnt1($n) + 1 : 1}]
    }
    hw m3 $yt $x1 $x2
    tag m3 $n $x1 [expr {$yt - 0.15}] $x2 [expr {$yt + 0.15}]
}
foreach n [array names cnt1] {if {$cnt1($n) > 1} {puts "ERROR: net $n in $cnt1($n) groups without a trunk"}}

# ---------------------------------------------------------------------------------------------- caps
# cmim arrays: CDPS (vdda over vbp_s) top left, CDPP (vdda over vbp_p) top right, 4 x 4 units of 26 x 26 um;
# CDNS (vbn_s over vss) bottom left, CDNP (vbn_p over vss) bottom right, 3 x 3 units of 22 x 22 um.
# Bottom plates (Metal5) reach their trunk through a tab; top plates (TopMetal1) through a TopVia1 on a Metal5
# island over theirs (the island above or below the bottom plate's tab).
set capP [magic::gencell_makecell sg13g2::cap_cmim w 26 l 26 nx 4 ny 4]
set capN [magic::gencell_makecell sg13g2::cap_cmim w 22 l 22 nx 3 ny 3]
# half sizes of each array: Metal5 plate (x, y), TopMetal1 plate (x), MIM
set wP 55.3; set hP 55.6; set tP 42.52; set mP 54.7
set wN 35.4; set hN 35.7; set tN 24.62; set mN 34.8
set YTOP [expr {max($RTOP + 1.0, $YTOPC + 1.0, 3.0 + 2 * $hP + 2.5 + 2 * $hN + 4.0)}]
set xPl [expr {$TX(vbp_s,L) + 0.6 + 1.5 + $wP}]
set xPr [expr {$TX(vdda,R) - $WW / 2 - 1.5 - $wP}]
set yP  [expr {$YTOP - 3.0 - $hP}]
set xNl [expr {$TX(vbp_s,L) + 0.6 + 1.5 + $wN}]
set xNr [expr {$TX(vdda,R) - $WW / 2 - 1.5 - $wN}]
set yN  [expr {$yP - $hP - 2.5 - $hN}]
if {$xPr - $xPl < 2 * $wP + 3} {puts "ERROR: the top caps overlap ($xPl $xPr)"}
# cap INST CELL XC YC HALFW HALFH TOPHALFW MIMHALF SIDE UP BOTNET TOPNET: the array centred on (XC, YC); its
# bottom plate's tab (Metal5, the lower third) out to the trunk of BOTNET on SIDE; its top plate's strip
# (TopMetal1, 0.65 um clear of the MIM, above the array when UP is 1, else below) out to a Metal5 island on
# the trunk of TOPNET, joined by TopVia1 and Via4
proc cap {inst cell xc yc hw hh tw mh side up bn tn} {
    global TX TWd
    box values 0 0 0 0
    getcell $cell child 0 0 parent [s $xc] [s $yc]
    identify $inst
    # the units' plates joined over the whole array: a Metal5 sheet under the bottom plates and a TopMetal1
    # sheet over the top ones (the generator's links left some units apart)
    r m5 [expr {$xc - $hw}] [expr {$yc - $hh}] [expr {$xc + $hw}] [expr {$yc + $hh}]
    r m6 [expr {$xc - $mh + 0.2}] [expr {$yc - $hh}] [expr {$xc + $mh - 0.2}] [expr {$yc + $hh}]
    set dir [expr {$side eq "L" ? -1 : 1}]
    set xe [expr {$xc + $dir * ($hw - 0.5)}]
    set xb $TX($bn,$side)
    set yb1 [expr {$yc - $hh + 1.0}]
    set yb2 [expr {$yc - $hh / 3}]
    r m5 $xe $yb1 [expr {$xb + $dir * ($TWd($bn,$side) / 2 + 0.3)}] $yb2
    for {set yv [expr {$yb1 + 1.0}]} {$yv < $yb2 - 0.5} {set yv [expr {$yv + 1.0}]} {via via4 $xb $yv}
    set xt $TX($tn,$side)
    if {$up} {
        set yt1 [expr {$yc + $hh}]
    } else {
        set yt1 [expr {$yc - $hh - 2.0}]
    }
    set yt2 [expr {$yt1 + 2.0}]   ;# flush with the plate's edge (0.9 um clear of the MIM): no notch
    r m6 $xc $yt1 [expr {$xt + $dir * 1.2}] $yt2
    r m5 [expr {$xt - 1.0}] $yt1 [expr {$xt + 1.0}] $yt2
    foreach dx {-0.5 0.5} {
        via via5 [expr {$xt + $dx}] [expr {($yt1 + $yt2) / 2}] 0.62 0.62
    }
    via via4 $xt [expr {$yt1 + 0.5}]
    via via4 $xt [expr {$yt2 - 0.5}]
    lappend ::EXTRA($bn,$side) $yb1 $yb2
    lappend ::EXTRA($tn,$side) $yt1 $yt2
}
cap CDPS $capP $xPl $yP $wP $hP $tP $mP L 1 vbp_s vdda
cap CDPP $capP $xPr $yP $wP $hP $tP $mP R 1 vbp_p vdda
cap CDNS $capN $xNl $yN $wN $hN $tN $mN L 0 vss vbn_s
cap CDNP $capN $xNr $yN $wN $hN $tN $mN R 0 vss vbn_p

# ---------------------------------------------------------------------------------------------- trunks, pins
# bias pins at the right edge, inside row P2's body (no M3 tracks there): vbn_s vbp_s vbn_p vbp_p down
set yp0 [expr {$RD(P2,yb) + 1.0}]
set k 0
foreach n {vbp_p vbn_p vbp_s vbn_s} {
    set yp [expr {$yp0 + $k * 3.0}]
    hw m3 $yp [expr {$TX($n,R) - 0.15}] [expr {$XE - 0.2}]
    tag m3 $n [expr {$TX($n,R) - 0.15}] [expr {$yp - 0.15}] [expr {$XE - 0.2}] [expr {$yp + 0.15}]
    tag m4 $n [expr {$XE - 0.6}] [expr {$yp - 0.3}] $XE [expr {$yp + 0.3}]
    via via3 $TX($n,R) $yp
    via via3 [expr {$XE - 0.4}] $yp
    r m4 [expr {$XE - 0.6}] [expr {$yp - 0.3}] $XE [expr {$yp + 0.3}]
    lappend EXTRA($n,R) $yp
    set PINY($n) $yp
    incr k
}
# trunk extents
foreach key [array names EXTRA] {
    lassign [split $key ,] n sd
    set ys $EXTRA($key)
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    if {$sd eq "L" && $n ni {vbn_s vbp_s vdda vss}} {set y1 0}   ;# pins at the bottom edge
    if {$n in {vdda vss}} {set y1 0; set y2 $YTOP}
    vw m4 $TX($n,$sd) $y1 $y2 $TWd($n,$sd)
    tag m4 $n [expr {$TX($n,$sd) - $TWd($n,$sd) / 2}] $y1 [expr {$TX($n,$sd) + $TWd($n,$sd) / 2}] $y2
}
set idx 1
foreach n {iref trim_s[3] trim_s[2] trim_s[1] trim_s[0] trim_p[3] trim_p[2] trim_p[1] trim_p[0]} {
    pin $n m4 $TX($n,L) 0.1 $idx
    incr idx
}
foreach n {vbn_s vbp_s vbn_p vbp_p} {
    pin $n m4 [expr {$XE - 0.1}] $PINY($n) $idx
    incr idx
}
pin vdda m4 $TX(vdda,L) [expr {$YTOP - 0.1}] $idx
incr idx
pin vss m4 0.1 [expr {$YTOP / 2}] $idx

set nbad 0
set n [llength $SHAPES]
for {set i 0} {$i < $n} {incr i} {
    lassign [lindex $SHAPES $i] la na ax1 ay1 ax2 ay2
    for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
        lassign [lindex $SHAPES $j] lb nb bx1 by1 bx2 by2
        if {$la ne $lb || $na eq $nb} continue
        if {$ax1 < $bx2 + 0.2 && $bx1 < $ax2 + 0.2 && $ay1 < $by2 + 0.2 && $by1 < $ay2 + 0.2} {
            if {$nbad < 20} {puts "ERROR: $la $na [lrange [lindex $SHAPES $i] 2 end] against $nb [lrange [lindex $SHAPES $j] 2 end]"}
            incr nbad
        }
    }
}
puts "routing check: $nbad clashes among $n shapes"
puts "TDC_BIAS size: [format %.2f $XE] x [format %.2f $YTOP] um (rows end at x = [format %.2f $XMAX], y = [format %.2f $YTOPC])"
gds write tdc_bias.gds
writeall force
quit -noprompt
