# zq_tdc_fine layout

# Device sizes in um of total width, per group; a list gives a NAND's series devices from the output
array set W {
    cell_p 45   cell_n 13.5
    sx_n {6 4 6}  sx_p 1
    arm_n 7.5   arm_p 30
    t_n 2       t_p 4
    en_n 7.5    en_p 7.5
    k_n 9       k_p 6
    awk_n 6     awk_p 2
    ff_n1 1
    ff_n2 2     ff_p2 2
    ff_n3 3     ff_p3 3
    gb_n 8      gb_p 4
    g_n 16      g_p 32
    line_n 1.2  line_p 2.4
    rb3_n 3.6   rb3_p 7.2
    rb4_n 4.8   rb4_p 9.6
    trim 11.5
    det_n 4     det_p 8
    thr_n 1.2   thr_p 2.4   thr_load 6
    arb 1.6
    dec_n 2     dec_p 4
    drv_n 4     drv_p 8
    out_n 1.2   out_p 2.4   out1_p 1.2
    tap_load 1.5
    sel_in_n 0.6  sel_in_p 0.45
    sel_n 1     sel_p 1     sel_hold 1.5
    cut_n 0.4   cut_p 0.8
}
set cap_size 31.845

# Finger width limit per strip and row. The cells' NMOS stay one finger, because 3 um fingers carry
# about 10 % less current per um at ss in the kit's models and slow the discharge. PMOS fingers stop
# at 15 um, so no P+ diffusion lies more than 20 um from the well tie under the vdd rail (LU.a).
array set fmax {main,n 13.5 main,p 15.0 logic,n 6.0 logic,p 6.0}

# Grid of columns and tracks
set col_gap 0.46
set pitch 0.51
set track_pitch 0.6
set band_pitch 0.42
set strips {main logic}

proc r5 {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [r5 [expr {min($x1,$x2)}]] [r5 [expr {min($y1,$y2)}]] \
        [r5 [expr {max($x1,$x2)}]] [r5 [expr {max($y1,$y2)}]]
    paint $layer
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# ---------------------------------------------------------------- netlist, placed in order

# The two upper strips give each source, drain and gate its own metal2 column, so columns never
# cross, and metal3 tracks in the channel between the PMOS and NMOS rows join them. The channels
# strip lies under the capacitors, the DTC row under it, and the shared logic strip at the bottom.

set strip main
set mirror 0
set queue {}
set queueing 0
foreach s $strips {
    set cursor($s) 0.0
    set devices($s) {}
    set ties($s) {}
}

# Put one device at x; its strips alternate drain and source. Returns the next free x.
proc place {type name w g d s x} {
    global strip mirror devices fmax col_gap pitch
    # fewest fingers within the limit that split the width exactly on the 10 nm grid
    set nf [expr {int(ceil($w / $fmax($strip,$type) - 1e-6))}]
    for {set n $nf} {$n < $nf + 4} {incr n} {
        set f [expr {double($w) / $n * 100.0}]
        if {abs($f - round($f)) < 1e-6} { set nf $n; break }
    }
    set wf [r5 [expr {double($w) / $nf}]]
    set nets {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend nets [expr {$k % 2 == 0 ? $d : $s}]
    }
    if {$mirror} {
        set nets [lreverse $nets]
        set x0 $x
        set gx [expr {$x0 + $nf * $pitch + $col_gap}]
        set next [expr {$gx + $col_gap}]
    } else {
        set gx $x
        set x0 [expr {$gx + $col_gap}]
        set next [expr {$x0 + $nf * $pitch + $col_gap}]
    }
    lappend devices($strip) [list $name $type $wf $nf $g $nets $gx $x0]
    return $next
}

proc mos {type name w g d s} {
    global queueing queue strip cursor
    if {$queueing} {
        lappend queue [list mos $type $name $w $g $d $s]
        return
    }
    set cursor($strip) [place $type $name $w $g $d $s $cursor($strip)]
}

# An inverter's PMOS and NMOS stand one above the other and share their columns
proc inv {out in wn wp} {
    global strip cursor
    set x $cursor($strip)
    set a [place p P$out $wp $in $out vdd $x]
    set b [place n N$out $wn $in $out vss $x]
    set cursor($strip) [expr {max($a, $b)}]
}

# Tie the channel's vdd track to the rail through an empty column
proc tie {} {
    global strip cursor ties col_gap queueing queue
    if {$queueing} {
        lappend queue tie
        return
    }
    lappend ties($strip) $cursor($strip)
    set cursor($strip) [expr {$cursor($strip) + $col_gap}]
}

proc gap {{n 1}} {
    global strip cursor col_gap
    set cursor($strip) [expr {$cursor($strip) + $n * $col_gap}]
}

# Replay queued devices in order, or mirrored in reverse order
proc flush {reverse} {
    global queue queueing mirror
    set list $queue
    set queue {}
    set queueing 0
    if {$reverse} {
        set list [lreverse $list]
        set mirror 1
    }
    foreach call $list { eval $call }
    set mirror 0
}

# NAND: series NMOS from the output down, first input at the output
proc nand {out ins wn wp} {
    set n [llength $ins]
    set top $out
    for {set i 1} {$i <= $n} {incr i} {
        set in [lindex $ins [expr {$i - 1}]]
        set bottom [expr {$i == $n ? "vss" : "m$i$out"}]
        set w [lindex $wn [expr {min($i, [llength $wn]) - 1}]]
        mos p P$i$out $wp $in $out vdd
        mos n N$i$out $w $in $top $bottom
        set top $bottom
    }
}

# NOR2: series PMOS from vdd down, first input at vdd
proc nor2 {out in1 in2 wn wp} {
    mos p P1$out $wp $in1 n$out vdd
    mos n N1$out $wn $in1 $out vss
    mos p P2$out $wp $in2 $out n$out
    mos n N2$out $wn $in2 $out vss
}

# Time-register cell: precharge PMOS and armed NMOS stack; its capacitor is drawn above
proc cell {v pre arm en} {
    global W
    mos p P$v $W(cell_p) $pre $v vdd
    mos n N1$v $W(cell_n) $arm $v m$v
    mos n N2$v $W(cell_n) $en m$v vss
}

# One channel, listed from the middle of the strip outward: own precharges its error cell, other
# its x cell. The gates on the shared nets come first, so those nets stay short, and each cell has
# its arm and enable gates beside it.
proc channel {c own other vx_other} {
    global W
    nand se$c [list $own q0 ql7] $W(sx_n) $W(sx_p)
    nand te$c [list hlb $own] $W(t_n) $W(t_p)
    nand ke$c [list $own $vx_other] $W(k_n) $W(k_p)
    nand sx$c [list $other rs_a vdd] $W(sx_n) $W(sx_p)
    nand tx$c [list rb3 $other] $W(t_n) $W(t_p)
    nand awkb$c [list rb4 rs_a $other] $W(awk_n) $W(awk_p)
    tie
    nand enx$c [list awkb$c tx$c] $W(en_n) $W(en_p)
    nand armx$c [list vdd sx$c] $W(arm_n) $W(arm_p)
    cell vx$c $other armx$c enx$c
    cell ve$c ke$c arme$c ene$c
    nand arme$c [list $own se$c] $W(arm_n) $W(arm_p)
    nand ene$c [list awkb$c te$c] $W(en_n) $W(en_p)
}

# Channel a on the left, mirrored
set queueing 1
channel a gbb g vxb
flush 1
gap

# Release detectors on the axis
set axis_start $cursor(main)
nand ox {vxa vxb} $W(det_n) $W(det_p)
nand oe {vea veb} $W(det_n) $W(det_p)
set axis($strip) [expr {($axis_start + $cursor(main)) / 2.0}]
gap
channel b g gbb vxa

# Shared logic: outputs, arbiters and thresholds left of the axis; select and residue right
set strip logic
nor2 qa0 m0 gbb $W(out_n) $W(out_p)
nor2 qb0 m0 g $W(out_n) $W(out_p)
nand qa1 {m1 g} $W(out_n) $W(out1_p)
nand qb1 {m1 gbb} $W(out_n) $W(out1_p)
inv d0 b0 $W(dec_n) $W(dec_p)
inv d1 b1 $W(dec_n) $W(dec_p)
inv m0 n0 $W(drv_n) $W(drv_p)
inv n0 a0 $W(dec_n) $W(dec_p)
inv m1 n1 $W(drv_n) $W(drv_p)
inv n1 a1 $W(dec_n) $W(dec_p)
nand a0 {oxl2 b0} $W(arb) $W(arb)
nand b0 {oeh2 a0} $W(arb) $W(arb)
nand a1 {oxh2 b1} $W(arb) $W(arb)
nand b1 {oel2 a1} $W(arb) $W(arb)
inv oxl2 oxl1 $W(thr_n) $W(thr_p)
inv oxl1 ox $W(thr_n) $W(thr_p)
inv oxh2 oxh1 $W(thr_n) $W(thr_p)
mos n Lhox $W(thr_load) oxh1 vss vss
inv oxh1 ox $W(thr_n) $W(thr_p)
inv oel2 oel1 $W(thr_n) $W(thr_p)
inv oel1 oe $W(thr_n) $W(thr_p)
inv oeh2 oeh1 $W(thr_n) $W(thr_p)
mos n Lhoe $W(thr_load) oeh1 vss vss
inv oeh1 oe $W(thr_n) $W(thr_p)
gap
set axis($strip) $cursor(logic)
gap

# Channel select: g toggles on every rising ref
mos p Pt1 $W(ff_p2) gq t1 vdd
mos p Pt2 $W(ff_p2) ref tx1 t1
mos n Nt1 $W(ff_n1) gq tx1 vss
mos p Pt3 $W(ff_p2) ref tx2 vdd
mos n Nt2 $W(ff_n2) tx1 tx2 t2
mos n Nt3 $W(ff_n2) ref t2 vss
mos p Pt4 $W(ff_p3) tx2 gq vdd
mos n Nt4 $W(ff_n3) ref gq t3
mos n Nt5 $W(ff_n3) tx2 t3 vss
inv gb gq $W(gb_n) $W(gb_p)
inv g gb $W(g_n) $W(g_p)
inv gbb g $W(g_n) $W(g_p)

# Residue edges
inv rb1 rs_b $W(line_n) $W(line_p)
inv rb2 rb1 $W(line_n) $W(line_p)
inv rb3 rb2 $W(rb3_n) $W(rb3_p)
mos n Trim $W(trim) rb3 vss vss
inv rb4 rb3 $W(rb4_n) $W(rb4_p)

# DTC: two delay lines, the select gate after the taps of the first, and the window cut. A slot
# is one poly line at dtc_pitch; inv gives an inverter, dev a PMOS over an NMOS on one gate (either
# may be {}), tap a via from a node to the tracks over the rows.
set dtc_pitch 1.1

# Metal1 plate on each DTC step node, in um along the row: the extracted devices lack the kit's
# pre-layout gate fringe that the flash's schematic devices carry, so without it a DTC step is shorter
# than a flash tap. Set it to 0 once the flash is drawn too.
set dtc_ballast 4.7
set dtc_slots {}
proc slot {args} { global dtc_slots; lappend dtc_slots $args }
proc dinv {out in wn wp} { slot inv $out $in $wn $wp }

foreach {out in} {px1 ox px2 px1 px3 px2 px4 px3 px5 px4 px6 px5 px7 px6 px8 px7 px9 px8 px10 px9 px11 px10} {
    dinv $out $in $W(line_n) $W(line_p)
}
slot dev px11 [list Lpx11 $W(tap_load) vdd vdd] {}
dinv p0 px11 $W(line_n) $W(line_p)
slot ballast
slot dev p0 [list Ps1 $W(sel_in_p) h1 vdd] [list Ns1 $W(sel_in_n) s0 vss]
dinv p0b p0 $W(line_n) $W(line_p)
slot ballast
slot dev p0b [list Lp0b $W(tap_load) vdd vdd] {}
dinv p1 p0b $W(line_n) $W(line_p)
slot ballast
slot dev p1 [list Ps3 $W(sel_in_p) h2 h1] [list Ns3 $W(sel_in_n) s1 vss]
dinv p1b p1 $W(line_n) $W(line_p)
slot ballast
slot dev p1b [list Lp1b $W(tap_load) vdd vdd] {}
dinv p2 p1b $W(line_n) $W(line_p)
slot ballast
slot dev p2 [list Ps5 $W(sel_in_p) hlb h2] [list Ns5 $W(sel_in_n) s2 vss]
dinv p2b p2 $W(line_n) $W(line_p)
slot dev p2b [list Lp2b $W(tap_load) vdd vdd] {}
slot dev m0 {} [list Ns2 $W(sel_n) hlb s0]
slot dev m0 [list Ps2 $W(sel_p) h1 vdd] {}
slot dev m1 {} [list Ns4 $W(sel_n) hlb s1]
slot dev m1 [list Ps4 $W(sel_p) h2 h1] {}
slot dev vdd {} [list Ns6 $W(sel_n) hlb s2]
slot dev ox [list Psr $W(sel_hold) hlb vdd] {}
slot gap
slot axis
slot gap
foreach {out in} {qx1 oe qx2 qx1 qx3 qx2 qx4 qx3 qx5 qx4 qx6 qx5 qx7 qx6 qx8 qx7 qx9 qx8 qx10 qx9 qx11 qx10 qx12 qx11 qx13 qx12} {
    dinv $out $in $W(line_n) $W(line_p)
}
slot dev qx13 [list Lqx13 $W(tap_load) vdd vdd] {}
dinv q0 qx13 $W(line_n) $W(line_p)
slot dev q0 [list Lpq0 $W(sel_in_p) vdd vdd] [list Lnq0 $W(sel_in_n) vss vss]
slot tap q0
foreach {out in} {ql1 q0 ql2 ql1 ql3 ql2 ql4 ql3 ql5 ql4 ql6 ql5 ql7 ql6} {
    dinv $out $in $W(cut_n) $W(cut_p)
}
slot tap ql7

# Lay the DTC slots out: x of each, the metal1 jog of each node, and the stubs to the tracks
# over the rows (band dtcn over the NMOS, dtcp over the PMOS)
set x 0.0
set node ""
set dtc_devices {}
set dtc_stubs {}
set dtc_gates {}
set dtc_plates {}
foreach sl $dtc_slots {
    set kind [lindex $sl 0]
    switch $kind {
        gap { set x [expr {$x + $dtc_pitch}]; set node ""; continue }
        axis { set dtc_axis $x; continue }
        ballast {
            if {$dtc_ballast > 0} {
                lappend dtc_plates [list [expr {$x - 0.945}] [expr {$x + $dtc_ballast - 1.0}]]
                set jog_end($node) [expr {$x + $dtc_ballast - 1.2}]
                set x [expr {$x + $dtc_ballast}]
            }
            continue
        }
    }
    if {$kind eq "inv"} {
        lassign $sl kind out in wn wp
        set pad [expr {$x - 0.45}]
        if {$in eq $node} {
            set jog_end($node) $pad
        } else {
            lappend dtc_stubs [list dtcn $in $pad 0 pad]
        }
        lappend dtc_devices [list P$out p $wp $in [list vdd $out] $x]
        lappend dtc_devices [list N$out n $wn $in [list vss $out] $x]
        lappend dtc_gates [list $x inv 1 1 $wn $wp]
        set node $out
        set jog_start($out) [expr {$x + 0.255}]
        set jog_end($out) [expr {$x + 0.255}]
    } elseif {$kind eq "tap"} {
        lassign $sl kind net
        set jog_end($net) $x
        lappend dtc_stubs [list dtcn $net $x 0 pad]
    } else {
        lassign $sl kind g pdev ndev
        if {$g eq $node} {
            set jog_end($node) $x
        } else {
            set node ""
            set band [expr {$pdev eq "" ? "dtcp" : "dtcn"}]
            lappend dtc_stubs [list $band $g $x 0 pad]
        }
        lappend dtc_gates [list $x dev [expr {$pdev ne ""}] [expr {$ndev ne ""}] 0 0]
        foreach dev [list $pdev $ndev] type {p n} {
            if {$dev eq ""} continue
            lassign $dev name w d s
            lappend dtc_devices [list $name $type $w $g [list $d $s] $x]
            foreach net [list $d $s] sx [list [expr {$x - 0.255}] [expr {$x + 0.255}]] {
                if {$net ne [expr {$type eq "p" ? "vdd" : "vss"}]} {
                    lappend dtc_stubs [list dtc$type $net $sx $w strip]
                }
            }
        }
    }
    set x [expr {$x + $dtc_pitch}]
}
set dtc_length $x

# ---------------------------------------------------------------- columns and tracks

# Line the lower strips up on the axis of the channels
set centre $axis(main)
set shift [r5 [expr {$centre - $axis(logic)}]]
set moved {}
foreach d $devices(logic) {
    lset d 6 [expr {[lindex $d 6] + $shift}]
    lset d 7 [expr {[lindex $d 7] + $shift}]
    lappend moved $d
}
set devices(logic) $moved
set start(main) 0.0
set end(main) $cursor(main)
set start(logic) $shift
set end(logic) [expr {$cursor(logic) + $shift}]

set shift [r5 [expr {$centre - $dtc_axis}]]
foreach list {dtc_devices dtc_stubs dtc_gates dtc_plates} index {5 2 0 0} {
    set moved {}
    foreach item [set $list] {
        lset item $index [expr {[lindex $item $index] + $shift}]
        if {$list eq "dtc_plates"} { lset item 1 [expr {[lindex $item 1] + $shift}] }
        lappend moved $item
    }
    set $list $moved
}
foreach node [array names jog_start] {
    set jog_start($node) [expr {$jog_start($node) + $shift}]
    set jog_end($node) [expr {$jog_end($node) + $shift}]
}
set start(dtc) $shift
set end(dtc) [expr {$dtc_length + $shift}]

proc rail_of {type} { return [expr {$type eq "p" ? "vdd" : "vss"}] }

# Collect every column of a net in a strip, and every stub of a net in a DTC band
foreach s $strips {
    foreach d $devices($s) {
        lassign $d name type wf nf g nets gx x0
        lappend cols($s,$g) $gx
        set k 0
        foreach n $nets {
            if {$n ne [rail_of $type]} {
                lappend cols($s,$n) [expr {$x0 + $k * $pitch}]
            }
            incr k
        }
    }
    foreach x $ties($s) { lappend cols($s,vdd) $x }
}
foreach stub $dtc_stubs {
    lassign $stub band net x
    if {$net ne "vdd"} { lappend cols($band,$net) $x }
}

# Capacitors above the channels, mirrored about the axis
set cap_pitch [expr {$cap_size + 3.0}]
set cap_order {vea vxa vxb veb}
set cap_centre(vxa) [expr {$centre - $cap_pitch / 2.0}]
set cap_centre(vea) [expr {$centre - 1.5 * $cap_pitch}]
set cap_centre(vxb) [expr {$centre + $cap_pitch / 2.0}]
set cap_centre(veb) [expr {$centre + 1.5 * $cap_pitch}]
set used {}
foreach v $cap_order {
    set side [expr {$cap_centre($v) < $centre ? 1 : -1}]
    set cap_riser($v) [r5 [expr {$cap_centre($v) + 11.0 * $side}]]
    set cap_ground($v) [r5 [expr {$cap_centre($v) - 6.0 * $side}]]
    lappend cols(main,$v) $cap_riser($v)
    lappend used $cap_riser($v) $cap_ground($v)
}

# Nets of more than one strip rise on metal4 near the axis, where both channels are equally far
foreach key [array names cols] {
    lassign [split $key ,] s net
    if {$net ne "vdd"} { lappend homes($net) $s }
}
set k 0
foreach net [lsort [array names homes]] {
    if {[llength $homes($net)] < 2} continue
    while 1 {
        set x [r5 [expr {$centre + ($k % 2 ? 1 : -1) * (($k + 1) / 2) * 0.46 + 0.23}]]
        incr k
        set free 1
        foreach r $used {
            if {abs($r - $x) < 0.45} { set free 0 }
        }
        if {$free} break
    }
    set riser($net) $x
    lappend used $x
    foreach s $homes($net) { lappend cols($s,$net) $x }
}

# Tracks: one per net, shared along the channel where nets do not overlap
foreach s [concat $strips dtcn dtcp] {
    set spans {}
    foreach key [array names cols $s,*] {
        set net [lindex [split $key ,] 1]
        set xs [lsort -real $cols($key)]
        set left [lindex $xs 0]
        set right [lindex $xs end]
        # stretch short tracks to the metal3 minimum area
        if {$right - $left < 0.5} {
            set mid [expr {($left + $right) / 2.0}]
            set left [r5 [expr {$mid - 0.25}]]
            set right [r5 [expr {$mid + 0.25}]]
        }
        lappend spans [list $net $left $right]
    }
    set spans [lsort -real -index 1 $spans]
    set ends {}
    foreach sp $spans {
        lassign $sp net left right
        if {$s eq "main" && $net in $cap_order} {
            set span($s,$net) [list $left $right]
            continue
        }
        set t 0
        while {$t < [llength $ends] && [lindex $ends $t] + 0.52 > $left} { incr t }
        if {$t == [llength $ends]} { lappend ends $right } else { lset ends $t $right }
        set track($s,$net) $t
        set span($s,$net) [list $left $right]
    }
    set ntracks($s) [llength $ends]

    # The capacitor nodes get tracks of their own at the channel's edge, each channel's pair mirroring
    # the other's, with an empty track below, so both channels' nodes have the same neighbours
    if {$s eq "main"} {
        foreach net {veb vxb vxa vea} {
            incr ntracks($s)
            set track($s,$net) $ntracks($s)
        }
        incr ntracks($s)
    }
}
puts "tracks: main $ntracks(main), logic $ntracks(logic), dtc $ntracks(dtcn) over the NMOS and $ntracks(dtcp) over the PMOS"

# ---------------------------------------------------------------- heights

# Distances from a strip's vdd rail toward its channel
foreach s $strips {
    set hp 0
    set hn 0
    foreach d $devices($s) {
        lassign $d name type wf
        if {$type eq "p"} { set hp [expr {max($hp, $wf)}] } else { set hn [expr {max($hn, $wf)}] }
    }
    set u(p_edge,$s) [r5 [expr {1.3 + $hp}]]
    set u(track0,$s) [r5 [expr {$u(p_edge,$s) + 0.37 + 0.45}]]
    set u(n_edge,$s) [r5 [expr {$u(track0,$s) + ($ntracks($s) - 1) * $track_pitch + 0.45 + 0.37}]]
    set u(vss,$s) [r5 [expr {$u(n_edge,$s) + $hn + 1.3}]]
}

# The channels face up from the shared vdd rail. The DTC hangs below that rail: PMOS row, middle with
# the node jogs, NMOS row, vss rail. The logic faces up to the DTC's vss rail from its own vdd rail.
set y_vss_top [expr {$u(vss,main)}]
set hn 0
set hp 0
foreach d $dtc_devices {
    lassign $d name type w
    if {$type eq "p"} { set hp [expr {max($hp, $w)}] } else { set hn [expr {max($hn, $w)}] }
}
set y_prow [r5 [expr {-1.3 - $hp}]]
set y_nrow [r5 [expr {$y_prow - 1.2}]]
set y_mid [r5 [expr {($y_nrow + $y_prow) / 2.0}]]
set y_vss_mid [r5 [expr {$y_nrow - $hn - 1.3}]]
set y_vdd_low [r5 [expr {$y_vss_mid - $u(vss,logic)}]]

array set sign {main 1 logic 1}
array set base [list main 0.0 logic $y_vdd_low]
proc y_of {s value} { global sign base; return [expr {$base($s) + $sign($s) * $value}] }

proc track_y {s net} {
    global u track track_pitch band_pitch y_vss_mid
    switch $s {
        dtcn { return [expr {$y_vss_mid + 0.3 + $track($s,$net) * $band_pitch}] }
        dtcp { return [expr {-0.3 - $track($s,$net) * $band_pitch}] }
    }
    return [y_of $s [expr {$u(track0,$s) + $track($s,$net) * $track_pitch}]]
}

# ---------------------------------------------------------------- drawing

load zq_tdc_fine
select top cell
set xl [expr {min($start(main), $start(logic), $start(dtc)) - 2.0}]
set xr [expr {max($end(main), $end(logic), $end(dtc)) + 2.0}]

# Rails and well ties
set y_vdd_top 0.0
rect nwell $xl [expr {$y_prow - 0.45}] $xr [y_of main [expr {$u(p_edge,main) + 0.6}]]
rect nwell $xl [expr {$y_vdd_low - 1.0}] $xr [y_of logic [expr {$u(p_edge,logic) + 0.6}]]
foreach y [list $y_vdd_top $y_vdd_low] {
    rect metal1 $xl [expr {$y - 0.5}] $xr [expr {$y + 0.5}]
    rect nsd [expr {$xl + 0.3}] [expr {$y - 0.3}] [expr {$xr - 0.3}] [expr {$y + 0.3}]
    rect nsc [expr {$xl + 0.4}] [expr {$y - 0.1}] [expr {$xr - 0.4}] [expr {$y + 0.1}]
}
foreach y [list $y_vss_top $y_vss_mid] {
    rect metal1 $xl [expr {$y - 0.5}] $xr [expr {$y + 0.5}]
    rect psd [expr {$xl + 0.3}] [expr {$y - 0.3}] [expr {$xr - 0.3}] [expr {$y + 0.3}]
    rect psc [expr {$xl + 0.4}] [expr {$y - 0.1}] [expr {$xr - 0.4}] [expr {$y + 0.1}]
}

# Join the rails of each supply beyond both ends of the strips
foreach {x y1 y2} [list [expr {$xl + 0.5}] $y_vss_mid $y_vss_top [expr {$xl + 1.2}] $y_vdd_low $y_vdd_top \
        [expr {$xr - 0.5}] $y_vss_mid $y_vss_top [expr {$xr - 1.2}] $y_vdd_low $y_vdd_top] {
    rect metal2 [expr {$x - 0.1}] [expr {$y1 - 0.15}] [expr {$x + 0.1}] [expr {$y2 + 0.15}]
    via via1 $x $y1
    via via1 $x $y2
}

# Draw one metal2 column from y1 to a track, with its via2; a short one is lengthened behind y1
proc column {x y1 yt} {
    set dir [expr {$yt > $y1 ? 1 : -1}]
    set back [expr {abs($yt - $y1) < 0.45 ? 0.6 : 0.15}]
    rect metal2 [expr {$x - 0.1}] [expr {$y1 - $back * $dir}] [expr {$x + 0.1}] [expr {$yt + 0.15 * $dir}]
    via via2 $x $yt
}

# Draw one kit generator cell a parameter set, named after its parameters, and place it at the box
# as inst. magic::gencell names its cells by a 30-bit hash of the parameters, and two sets here hash
# alike (a 5 um PMOS and five 6 um fingers), so it would draw both into one cell.
proc generate {device inst args} {
    set name [string map {. p} [join [concat $device $args] _]]
    if {[cellname list exists $name] eq "0"} {
        set parameters [dict merge [sg13g2::${device}_defaults] $args]
        # the kit's check clips a cap_cmim to 30 um a side, which the 1.5 times cells exceed
        if {$device eq "cap_cmim"} {
            dict set parameters wmax 40.0
            dict set parameters lmax 40.0
        }
        set parameters [sg13g2::${device}_check $parameters]
        cellname create $name
        pushstack $name
        sg13g2::${device}_draw $parameters
        property library sg13g2
        property gencell $device
        property parameters $parameters
        popstack
    }
    box values 0 0 0 0
    getcell $name
    identify $inst
}

# Place a generator device with its diffusion centred on (x, y)
proc device {type name w nf x y args} {
    generate sg13_lv_${type}mos X$name w $w l 0.13 nf $nf {*}$args
    select cell X$name
    lassign [box values] bx1 by1 bx2 by2
    move to [r5 [expr {$x - ($bx2 - $bx1) / 2.0}]] [r5 [expr {$y - ($by2 - $by1) / 2.0}]]
    select clear
}

# Place the strips' devices and their columns
set count 0
foreach s $strips {
    foreach d $devices($s) {
        lassign $d name type wf nf g nets gx x0
        set toward [expr {$type eq "p" ? $sign($s) : -$sign($s)}]
        set edge [y_of $s [expr {$type eq "p" ? $u(p_edge,$s) : $u(n_edge,$s)}]]
        set topc [expr {$toward > 0 ? 1 : 0}]
        set botc [expr {1 - $topc}]
        set inst [format "X%s" $name]
        generate sg13_lv_${type}mos $inst w $wf l 0.13 nf $nf topc $topc botc $botc viagate 0
        select cell $inst
        lassign [box values] bx1 by1 bx2 by2
        set bw [expr {$bx2 - $bx1}]
        set bh [expr {$by2 - $by1}]
        set xc [expr {$x0 + $nf * $pitch / 2.0}]
        set lly [expr {$toward > 0 ? $edge + 0.37 - $bh : $edge - 0.37}]
        move to [r5 [expr {$xc - $bw / 2.0}]] [r5 $lly]
        select clear
        incr count

        # diffusion middle and gate pad
        set ymid [expr {$edge - $toward * $wf / 2.0}]
        set ypad [expr {$edge + $toward * 0.22}]
        set rail [rail_of $type]
        set yrail [y_of $s [expr {$type eq "p" ? 0.0 : $u(vss,$s)}]]

        set k 0
        foreach n $nets {
            set x [expr {$x0 + $k * $pitch}]
            # pad out the small pieces the generator leaves on narrow devices
            if {$n eq $rail} {
                rect metal1 [expr {$x - 0.1}] $ymid [expr {$x + 0.1}] $yrail
                rect metal2 [expr {$x - 0.1}] $ymid [expr {$x + 0.1}] [expr {$ymid - $toward * 0.7}]
            } else {
                rect metal1 [expr {$x - 0.1}] $ymid [expr {$x + 0.1}] [expr {$ymid - $toward * 0.35}]
                column $x $ymid [track_y $s $n]
            }
            incr k
        }

        # gate bar to its column
        set xfar [expr {$gx < $x0 ? $x0 + $nf * $pitch - 0.255 + 0.215 : $x0 + 0.255 - 0.215}]
        set xnear [expr {$gx < $x0 ? $gx - 0.15 : $gx + 0.15}]
        rect metal1 $xnear [expr {$ypad - 0.105}] $xfar [expr {$ypad + 0.105}]
        via via1 $gx $ypad
        column $gx $ypad [track_y $s $g]
    }
    foreach x $ties($s) {
        set y [y_of $s 0.0]
        via via1 $x $y
        column $x $y [track_y $s vdd]
    }
}

# Place the DTC devices; sources go straight to their rails on metal1
foreach d $dtc_devices {
    lassign $d name type w g nets x
    set ydev [expr {$type eq "p" ? $y_prow + $w / 2.0 : $y_nrow - $w / 2.0}]
    device $type $name $w 1 $x $ydev topc 0 botc 0 viagate 0 viasrc 0 viadrn 0
    incr count
    set yrail [expr {$type eq "p" ? 0.0 : $y_vss_mid}]
    foreach n $nets sx [list [expr {$x - 0.255}] [expr {$x + 0.255}]] {
        if {$n eq [rail_of $type]} {
            rect metal1 [expr {$sx - 0.1}] $ydev [expr {$sx + 0.1}] $yrail
        }
    }
}

# DTC gates: one poly line a slot, its contact in the middle, set left of an inverter's drain
foreach gate $dtc_gates {
    lassign $gate x kind has_p has_n wn wp
    set top [expr {$has_p ? $y_prow : $y_mid + 0.15}]
    set bottom [expr {$has_n ? $y_nrow : $y_mid - 0.15}]
    rect poly [expr {$x - 0.065}] $bottom [expr {$x + 0.065}] $top
    set xc [expr {$kind eq "inv" ? $x - 0.45 : $x}]
    rect poly [expr {$xc - 0.15}] [expr {$y_mid - 0.15}] [expr {$xc + 0.15}] [expr {$y_mid + 0.15}]
    rect poly $xc [expr {$y_mid - 0.065}] $x [expr {$y_mid + 0.065}]
    rect pc [expr {$xc - 0.08}] [expr {$y_mid - 0.08}] [expr {$xc + 0.08}] [expr {$y_mid + 0.08}]
    rect metal1 [expr {$xc - 0.2}] [expr {$y_mid - 0.125}] [expr {$xc + 0.2}] [expr {$y_mid + 0.125}]
    if {$kind eq "inv"} {
        rect metal1 [expr {$x + 0.155}] [expr {$y_nrow - $wn / 2.0}] [expr {$x + 0.355}] [expr {$y_prow + $wp / 2.0}]
    }
}

# DTC node jogs, from a drain to the last gate on the node
foreach node [array names jog_start] {
    rect metal1 [expr {$jog_start($node) - 0.1}] [expr {$y_mid - 0.125}] [expr {$jog_end($node) + 0.2}] [expr {$y_mid + 0.125}]
}

# DTC step plates, between the rails
foreach plate $dtc_plates {
    lassign $plate x1 x2
    rect metal1 $x1 [expr {$y_vss_mid + 0.8}] $x2 -0.8
}

# DTC stubs to the tracks over the rows; the one gate on vdd drops to the rail
foreach stub $dtc_stubs {
    lassign $stub band net x w kind
    if {$kind eq "pad"} {
        set y $y_mid
    } else {
        set y [expr {$band eq "dtcp" ? $y_prow + $w / 2.0 : $y_nrow - $w / 2.0}]
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    }
    via via1 $x $y
    if {$net eq "vdd"} {
        rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] 0.15
        via via1 $x 0.0
    } else {
        column $x $y [track_y $band $net]
    }
}
puts "devices: $count"

# Tracks
foreach key [array names track] {
    lassign [split $key ,] s net
    lassign $span($key) left right
    set y [track_y $s $net]
    rect metal3 [expr {$left - 0.15}] [expr {$y - 0.1}] [expr {$right + 0.15}] [expr {$y + 0.1}]
}

# Risers between the strips
foreach net [array names riser] {
    set x $riser($net)
    set ys {}
    foreach s $homes($net) {
        set y [track_y $s $net]
        via via3 $x $y
        lappend ys $y
    }
    set ys [lsort -real $ys]
    rect metal4 [expr {$x - 0.1}] [expr {[lindex $ys 0] - 0.15}] [expr {$x + 0.1}] [expr {[lindex $ys end] + 0.15}]
}

# Capacitors above the channels: top plate down to its track, bottom plate to the vss rail
set plate [expr {$cap_size / 2.0 + 0.6}]
set yc [expr {$y_vss_top + 3.0 + $plate}]
foreach v $cap_order {
    set xc $cap_centre($v)
    generate cap_cmim C$v w $cap_size l $cap_size
    select cell C$v
    lassign [box values] bx1 by1 bx2 by2
    move to [r5 [expr {$xc - ($bx2 - $bx1) / 2.0}]] [r5 [expr {$yc - ($by2 - $by1) / 2.0}]]
    select clear
    incr count

    set xv $cap_riser($v)
    set yv [expr {$yc - $plate - 0.9}]
    rect metal6 [expr {$xv - 1.0}] [expr {$yv - 0.65}] [expr {$xv + 1.0}] [expr {$yc - $plate + 1.5}]
    rect via5 [expr {$xv - 0.31}] [expr {$yv - 0.31}] [expr {$xv + 0.31}] [expr {$yv + 0.31}]
    via via4 $xv $yv
    set yt [track_y main $v]
    rect metal4 [expr {$xv - 0.1}] [expr {$yt - 0.15}] [expr {$xv + 0.1}] [expr {$yv + 0.15}]
    via via3 $xv $yt

    set xg $cap_ground($v)
    set yg [expr {$yc - $plate - 1.2}]
    rect metal5 [expr {$xg - 0.5}] [expr {$yg - 0.4}] [expr {$xg + 0.5}] [expr {$yc - $plate + 0.3}]
    via via4 $xg $yg
    rect metal4 [expr {$xg - 0.2}] [expr {$y_vss_top - 0.2}] [expr {$xg + 0.2}] [expr {$yg + 0.2}]
    foreach layer {metal3 metal2} {
        rect $layer [expr {$xg - 0.2}] [expr {$y_vss_top - 0.2}] [expr {$xg + 0.2}] [expr {$y_vss_top + 0.2}]
    }
    foreach layer {via3 via2 via1} { via $layer $xg $y_vss_top }
}
puts "devices with capacitors: $count"

# Ports, in the schematic's order
set index 0
foreach net {vdd vss rs_a rs_b ref qa0 qa1 qb0 qb1} {
    incr index
    if {$net eq "vdd"} {
        box values [r5 [expr {$xl + 0.2}]] -0.3 [r5 [expr {$xl + 0.6}]] 0.3
        label vdd c metal1
    } elseif {$net eq "vss"} {
        box values [r5 [expr {$xl + 0.2}]] [r5 [expr {$y_vss_top - 0.3}]] [r5 [expr {$xl + 0.6}]] [r5 [expr {$y_vss_top + 0.3}]]
        label vss c metal1
    } else {
        set s [expr {[info exists span(main,$net)] ? "main" : "logic"}]
        set x [lindex $span($s,$net) 0]
        set y [track_y $s $net]
        box values [r5 [expr {$x - 0.1}]] [r5 [expr {$y - 0.1}]] [r5 [expr {$x + 0.1}]] [r5 [expr {$y + 0.1}]]
        label $net c metal3
    }
    port make $index
}

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "size: %.2f x %.2f um, %.0f um2" [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1)}]]

writeall force
gds write zq_tdc_fine.gds
quit -noprompt
