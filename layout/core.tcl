# layout/core.tcl: draws vco_core and ilft_core of lo24 in Magic, on the IHP SG13G2 kit's devices.
# Run from the project's root (layout/core.mk does):
#   CELL=vco_core magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl
# Reads build/core/npn.gds (layout/npn.py: the kit's npn13G2 PCell as npn13G2_x4, _x8 and _x10), writes
# build/core/vco_core.gds and build/core/ilft_core.gds.
# MOS, cmim and rppd come from the kit's Magic generators; the script places and wires every device itself.
# Layers: M1 device terminals and guard rings; M2 the devices' straps; M3 vertical buses; M4 horizontal
# runs; M5 cmim bottom plates; TopMetal1 cmim top plates; TopMetal2 the tank nets to the coil pins.

# ==== sizes: every device size, next to the schematic line it comes from ====
# MOS: w total (um), l, ng as in the schematic; the drawing splits ng into rows or blocks side by side
# (fingers as equal as they divide). A size change is a number change here: positions follow the blocks'
# measured extents.
# vco_core (spice/vco_core.sp)
set vco(ntail)   19              ;# tail units of 100 uA (19 TU: 1140 um in 5 um fingers)
set vco(q_nx)    8               ;# xqp/xqn/xqd ... npn13G2 Nx=8 (layout/npn.py draws the cell)
set vco(cc_w)    6.6             ;# xcc_p CN BP cap_cmim w=6.6u l=6.6u (and xcc_n)
set vco(rb_l)    6               ;# xrb_p BP VB VSS rppd w=0.5u l=6u (and xrb_n)
set vco(t_w)     [expr {$vco(ntail)*60}] ;# xmt T NB VSS VSS sg13_lv_nmos w=1140u l=1u ng=228
set vco(t_l)     1
set vco(t_ng)    [expr {$vco(ntail)*12}]
set vco(t_rows)  3               ;# rows of the tail
set vco(s_w)     [expr {$vco(ntail)*60}] ;# xmse/xmsd ... w=1140u l=0.5u ng=228
set vco(s_l)     0.5
set vco(s_ng)    [expr {$vco(ntail)*12}]
set vco(s_rows)  2               ;# rows a side: mse msd msd mse ... (common centroid)
set vco(td_w)    12              ;# xmtd ED NB VSS VSS sg13_lv_nmos w=12u l=1u ng=2
set vco(td_l)    1
set vco(td_ng)   2
set vco(tr_w)    24              ;# xmtr E NB VSS VSS sg13_lv_nmos w=24u l=1u ng=4
set vco(tr_l)    1
set vco(tr_ng)   4
set vco(cf_w)    16.03           ;# xcf CP CN cap_cmim w=16.03u l=16.03u
set vco(c0_w)    8.2             ;# xc0p CP S0P cap_cmim w=8.2u l=8.2u (and xc0n)
set vco(sw0_w)   52              ;# xms0 S0P B0 S0N VSS sg13_lv_nmos w=52u l=0.13u ng=24
set vco(sw0_l)   0.13
set vco(sw0_ng)  24
set vco(r0_l)    60              ;# xr0p S0P VSS VSS rppd w=0.5u l=60u (and xr0n)
set vco(c1_w)    11.6            ;# xc1p CP S1P cap_cmim w=11.6u l=11.6u (and xc1n)
set vco(sw1_w)   104             ;# xms1 S1P B1 S1N VSS sg13_lv_nmos w=104u l=0.13u ng=48
set vco(sw1_l)   0.13
set vco(sw1_ng)  48
set vco(r1_l)    60              ;# xr1p S1P VSS VSS rppd w=0.5u l=60u (and xr1n)
set vco(cv_w)    28              ;# xcvp CP GP cap_cmim w=28u l=28u (and xcvn)
set vco(v_w)     80              ;# xmvp VT GP VT VSS sg13_lv_nmos w=80u l=0.3u ng=40 (and xmvn)
set vco(v_l)     0.3
set vco(v_ng)    40
set vco(rg_l)    3.8             ;# xrgp GP VVAR VSS rppd w=0.5u l=3.8u (and xrgn)
set vco(rvt_w)   2               ;# xrvt VT VTUNE VSS rppd w=2u l=2.2u
set vco(rvt_l)   2.2
set vco(r_w)     0.5             ;# every other rppd: w=0.5u
# ilft_core (spice/ilft_core.sp)
set ilft(q_nx)   4               ;# xq1/xq2/xq3/xq4 ... npn13G2 Nx=4
set ilft(qd1_nx) 8               ;# xqd1 VREG VB ED1 VSS npn13G2 Nx=8
set ilft(cc_w)   8.2             ;# xcc1 TN BP cap_cmim w=8.2u l=8.2u (and xcc2)
set ilft(rb_l)   7.6             ;# xrb1 BP VB VSS rppd w=0.5u l=7.6u (and xrb2)
set ilft(t1_w)   900             ;# xmt1 NT1 NB VSS VSS sg13_lv_nmos w=900u l=1u ng=180
set ilft(t1_l)   1
set ilft(t1_ng)  180
set ilft(t1_rows) 10             ;# rows of each block (the tails and switches side by side in bands)
set ilft(s1_w)   900             ;# xms1 E1 ENV NT1 / xmd1 ED1 ENVB NT1 ... w=900u l=0.5u ng=180
set ilft(s1_l)   0.5
set ilft(s1_ng)  180
set ilft(s1_rows) 5
set ilft(td_w)   12              ;# xmtd1 ED1 NB VSS VSS sg13_lv_nmos w=12u l=1u ng=2
set ilft(td_l)   1
set ilft(td_ng)  2
set ilft(tr_w)   24              ;# xmk1 E1 NB VSS VSS sg13_lv_nmos w=24u l=1u ng=4
set ilft(tr_l)   1
set ilft(tr_ng)  4
set ilft(ci_w)   14              ;# xci1 CP BIP cap_cmim w=14u l=14u (and xci2)
set ilft(ri_l)   7.6             ;# xri1 BIP VBI VSS rppd w=0.5u l=7.6u (and xri2)
set ilft(ti_w)   2100            ;# xmti NTI NB VSS VSS sg13_lv_nmos w=2100u l=1u ng=420
set ilft(ti_l)   1
set ilft(ti_ng)  420
set ilft(ti_rows) 10
set ilft(si_w)   2100            ;# xmsi EI ENV NTI / xmdi EDI ENVB NTI ... w=2100u l=0.5u ng=420
set ilft(si_l)   0.5
set ilft(si_ng)  420
set ilft(si_rows) 10
set ilft(qdi_nx) 10              ;# xqdi VREG VB EDI VSS npn13G2 Nx=10
set ilft(tdi_w)  12              ;# xmtdi EDI NB VSS VSS sg13_lv_nmos w=12u l=1u ng=2
set ilft(tdi_ng) 2
set ilft(tri_w)  24              ;# xmki EI NB VSS VSS sg13_lv_nmos w=24u l=1u ng=4
set ilft(tri_ng) 4
set ilft(cf_w)   9.75            ;# xcf TP TN cap_cmim w=9.75u l=9.75u
set ilft(cs0_w)  5.2             ;# xcs0p TP S0P cap_cmim w=5.2u l=5.2u (and xcs0n)
set ilft(sw0_w)  24              ;# xms0 S0P B0 S0N VSS sg13_lv_nmos w=24u l=0.13u ng=12
set ilft(sw0_l)  0.13
set ilft(sw0_ng) 12
set ilft(rs_l)   38              ;# xrs0p/xrs0n/xrs1p/xrs1n ... rppd w=0.5u l=38u
set ilft(cs1_w)  7.35            ;# xcs1p TP S1P cap_cmim w=7.35u l=7.35u (and xcs1n)
set ilft(sw1_w)  48              ;# xms1b S1P B1 S1N VSS sg13_lv_nmos w=48u l=0.13u ng=24
set ilft(sw1_l)  0.13
set ilft(sw1_ng) 24
set ilft(cv_w)   13              ;# xcv1 TP VGP cap_cmim w=13u l=13u (and xcv2)
set ilft(v_w)    12.5            ;# xmv1 VSD VGP VSD VSS sg13_lv_nmos w=12.5u l=0.5u ng=12 (and xmv2)
set ilft(v_l)    0.5
set ilft(v_ng)   12
set ilft(rv_l)   38              ;# xrv1 VGP VVAR VSS rppd w=0.5u l=38u (and xrv2)
set ilft(rvs_l)  3.8             ;# xrvs VSD VTUNE VSS rppd w=0.5u l=3.8u
set ilft(rdq_w)  2               ;# xrdq TP TN VSS rppd w=2u l=4.35u
set ilft(rdq_l)  4.35
set ilft(r_w)    0.5

# ==== helpers ====
set out build/core
proc g {x} { return [expr {round($x*200.0)/200.0}] }
proc R {layer x1 y1 x2 y2} {
    set a [g [expr {min($x1,$x2)}]]; set b [g [expr {min($y1,$y2)}]]
    set c [g [expr {max($x1,$x2)}]]; set d [g [expr {max($y1,$y2)}]]
    box ${a}um ${b}um ${c}um ${d}um
    paint $layer
}
# metal level n as Magic names it
proc M {n} { return metal$n }
# a via stack from metal lo to metal hi over a rectangle (its metals included)
proc V {lo hi x1 y1 x2 y2} {
    for {set k $lo} {$k < $hi} {incr k} {
        # TopVia1 sits 0.35 um inside its box (TopMetal1 encloses it by 0.42 um)
        set d [expr {$k == 5 ? 0.35 : 0.0}]
        R via$k [expr {min($x1,$x2)+$d}] [expr {min($y1,$y2)+$d}] [expr {max($x1,$x2)-$d}] [expr {max($y1,$y2)-$d}]
    }
    for {set k $lo} {$k <= $hi} {incr k} {
        R metal$k [expr {min($x1,$x2)-0.05}] [expr {min($y1,$y2)-0.05}] [expr {max($x1,$x2)+0.05}] [expr {max($y1,$y2)+0.05}]
    }
}
# Metal5 to TopMetal2 over a box at least 3.4 um wide: TopVia1 on its left, TopVia2 on its right (not stacked)
proc V57 {x1 y1 x2 y2} {
    R metal5 $x1 $y1 $x2 $y2
    V 5 6 $x1 $y1 [expr {$x1+1.4}] $y2
    R metal6 [expr {$x1-0.05}] [expr {$y1-0.05}] [expr {$x2+0.05}] [expr {$y2+0.05}]
    R via6 [expr {$x2-1.95}] $y1 $x2 $y2
    R metal7 [expr {$x2-2.0}] [expr {$y1-0.05}] [expr {$x2+0.05}] [expr {$y2+0.05}]
}
# a wire between two points on one layer, width w (horizontal, vertical, or an L: x first)
proc W {layer x1 y1 x2 y2 w} {
    set h [expr {$w/2.0}]
    if {$x1 != $x2} { R $layer [expr {min($x1,$x2)-$h}] [expr {$y1-$h}] [expr {max($x1,$x2)+$h}] [expr {$y1+$h}] }
    if {$y1 != $y2} { R $layer [expr {$x2-$h}] [expr {min($y1,$y2)-$h}] [expr {$x2+$h}] [expr {max($y1,$y2)+$h}] }
}
# a port: metal and its label in the top cell
proc PORT {name layer x1 y1 x2 y2} {
    R $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}
# centre of a label in an instance ({} if absent)
proc lbl {inst name} {
    box 0 0 1um 1um
    if {[catch {findlabel $inst/$name}]} { return {} }
    set b [box values]
    if {[lindex $b 2] - [lindex $b 0] > 0.02} { return {} }
    return [list [lindex $b 0] [lindex $b 1]]
}
proc ibox {inst} { select cell $inst; set b [box values]; select clear; return $b }

# ---- MOS block: rows of one lv NMOS each (guard ring, gates joined), tags say which device a row is.
# Each row gets M2 straps: drain (upper half), source (lower half), gate (over the top gate bar), and
# its ring is tied by Via1 to the source strap when tie is set. Straps run to M3 buses: each tag's
# drain bus on the left, its source and then its gate bus on the right.
# Returns a dict: for each tag, D S G bus x; ylo yhi of the buses; x0 x1 of the block with buses.
proc mosblock {name tags w l ng x y {tie {}} {gap 0.7} {same 0}} {
    set ntag [llength [lsort -unique $tags]]
    set nrow [llength $tags]
    set cnt [dict create]
    foreach t $tags { dict incr cnt $t }
    set res [dict create]
    set yy $y
    set r 0
    set rows {}
    set seen [dict create]
    foreach t $tags {
        # the tag's ng fingers split over its rows, the first rows one more where it does not divide
        set k [expr {[dict exists $seen $t] ? [dict get $seen $t] : 0}]
        dict set seen $t [expr {$k+1}]
        set c [dict get $cnt $t]
        # w and ng: one number for every tag, or a dict of each tag's
        set ngt [expr {[string is double -strict $ng] ? $ng : [dict get $ng $t]}]
        set wt [expr {[string is double -strict $w] ? $w : [dict get $w $t]}]
        set nf [expr {$ngt / $c + ($k < $ngt % $c ? 1 : 0)}]
        set wf [g [expr {double($wt)/$ngt}]]
        box ${x}um ${yy}um ${x}um ${yy}um
        set inst ${name}_$r
        magic::gencell sg13g2::sg13_lv_nmos $inst w $wf l $l nf $nf guard 1 conn_gates 1 viasrc 0 viadrn 0 viagate 100
        set bb [ibox $inst]
        set d0 [lbl $inst D0]; if {$d0 eq {}} { set d0 [lbl $inst D] }
        set s1 [lbl $inst S1]; if {$s1 eq {}} { set s1 [lbl $inst S] }
        set gg [lbl $inst G]
        set bl [lbl $inst B]
        set pitch [expr {[lindex $s1 0] - [lindex $d0 0]}]
        set xd0 [lindex $d0 0]; set yc [lindex $d0 1]
        set xlast [expr {$xd0 + $nf*$pitch}]
        set ringl [expr {$xd0 - 0.51}]; set ringr [expr {$xlast + 0.51}]
        set h [expr {$wf/2.0}]
        set yg [lindex $gg 1]
        set ds [expr {min($h - 0.1, $yg - $yc - 0.42, 1.5)}]
        lappend rows [list $t $inst $xd0 $pitch $nf $yc $ds $yg $ringl $ringr [lindex $bl 1]]
        set yy [expr {[lindex $bb 3] + $gap}]
        incr r
    }
    # bus positions: from the widest row
    set xl 1e9; set xr -1e9
    foreach row $rows { lassign $row t inst xd0 pitch nf yc ds yg ringl ringr
        set xl [expr {min($xl,$ringl)}]; set xr [expr {max($xr,$ringr)}] }
    set tl [lsort -unique $tags]
    set k 0
    foreach t $tl {
        dict set res $t D [expr {$xl - 0.9 - $k*1.1}]
        dict set res $t S [expr {$xr + 0.9 + $k*1.1}]
        dict set res $t G [expr {$xr + 0.9 + ($ntag + $k)*1.1}]
        incr k
    }
    set ylo 1e9; set yhi -1e9
    foreach row $rows {
        lassign $row t inst xd0 pitch nf yc ds yg ringl ringr yb
        set bd [dict get $res $t D]; set bs [dict get $res $t S]; set bg [dict get $res $t G]
        # straps
        if {$same} {
            # drain and source on one net (a varactor): one strap on every stripe
            R metal2 [expr {$bd-0.25}] [expr {$yc-0.1}] [expr {$bs+0.25}] [expr {$yc+0.1}]
            for {set i 0} {$i <= $nf} {incr i} {
                set xs [expr {$xd0 + $i*$pitch}]
                R via1 [expr {$xs-0.1}] [expr {$yc-0.1}] [expr {$xs+0.1}] [expr {$yc+0.1}]
            }
            set ds 0.1
        } else {
        R metal2 [expr {$bd-0.25}] [expr {$yc+0.125}] [expr {$ringr+0.1}] [expr {$yc+$ds}]
        R metal2 [expr {$ringl-0.1}] [expr {$yc-$ds}] [expr {$bs+0.25}] [expr {$yc-0.125}]
        for {set i 0} {$i <= $nf} {incr i} {
            set xs [expr {$xd0 + $i*$pitch}]
            if {$i % 2 == 0} {
                R via1 [expr {$xs-0.1}] [expr {$yc+0.125}] [expr {$xs+0.1}] [expr {$yc+$ds}]
            } else {
                R via1 [expr {$xs-0.1}] [expr {$yc-$ds}] [expr {$xs+0.1}] [expr {$yc-0.125}]
            }
        }
        }
        R metal2 [expr {$xd0}] [expr {$yg-0.15}] [expr {$bg+0.25}] [expr {$yg+0.15}]
        if {$tie ne {}} {
            # ring to the source strap (the ring's M1 widened under the via)
            R metal1 [expr {$ringr-0.15}] [expr {$yc-$ds-0.05}] [expr {$ringr+0.15}] [expr {$yc-0.075}]
            R via1 [expr {$ringr-0.1}] [expr {$yc-$ds}] [expr {$ringr+0.1}] [expr {$yc-0.125}]
        }
        set pts [expr {$same ? [list $bd $yc $bs $yc $bg $yg] : [list $bd [expr {$yc+($ds+0.125)/2}] $bs [expr {$yc-($ds+0.125)/2}] $bg $yg]}]
        set ph [expr {$same ? 0.15 : 0.2}]
        foreach {bx yv} $pts {
            R metal2 [expr {$bx-0.3}] [expr {$yv-$ph}] [expr {$bx+0.3}] [expr {$yv+$ph}]
            R via2 [expr {$bx-0.2}] [expr {$yv-0.12}] [expr {$bx+0.2}] [expr {$yv+0.12}]
        }
        set ylo [expr {min($ylo, $yc-$ds)}]; set yhi [expr {max($yhi, $yg+0.15)}]
    }
    foreach t $tl {
        foreach k {D S G} {
            set bx [dict get $res $t $k]
            R metal3 [expr {$bx-0.25}] [expr {$ylo-0.2}] [expr {$bx+0.25}] [expr {$yhi+0.2}]
        }
    }
    dict set res ylo $ylo
    dict set res yhi $yhi
    dict set res x0 [expr {$xl - 0.9 - ($ntag-1)*1.1 - 0.25}]
    dict set res x1 [expr {$xr + 0.9 + (2*$ntag-1)*1.1 + 0.25}]
    dict set res top $yy
    return $res
}

# ---- a row of single-device blocks side by side (mosblock, rows of one device each): specs is a list of
# {tag w l ng tie rows} (rows default 1); the first block's left edge (its drain bus) sits at x. A gencell placed
# at x has its first stripe at x + 0.51 and its ring at x: a block's left edge is x - 1.15.
# Returns segs (each block's dict, with its tag), x1, top, ylo and yhi of the row.
proc segs {name specs x y {gap 0.8}} {
    set res {}
    set xx $x
    set top -1e9; set ylo 1e9; set yhi -1e9
    set i 0
    foreach sp $specs {
        lassign $sp tag w l ng tie rows
        if {$rows eq {}} { set rows 1 }
        set b [mosblock ${name}$i [lrepeat $rows $tag] $w $l $ng [expr {$xx + 1.15}] $y $tie 0.25]
        dict set b tag $tag
        lappend res $b
        set xx [expr {[dict get $b x1] + $gap}]
        set top [expr {max($top, [dict get $b top])}]
        set ylo [expr {min($ylo, [dict get $b ylo])}]
        set yhi [expr {max($yhi, [dict get $b yhi])}]
        incr i
    }
    return [dict create segs $res x1 [expr {$xx - $gap}] top $top ylo $ylo yhi $yhi]
}
# the buses k (D S G) of a row's blocks with tag t
proc segbus {row t k} {
    set out {}
    foreach b [dict get $row segs] { if {[dict get $b tag] eq $t} { lappend out [dict get $b $t $k] } }
    return $out
}
# an M3 bus from y1 to y2 at x, with a Via3 onto an M4 rail at y2 (or y1)
proc drop {x y1 y2} {
    R metal3 [expr {$x-0.25}] [expr {min($y1,$y2)}] [expr {$x+0.25}] [expr {max($y1,$y2)}]
}
proc tap34 {x y} { V 3 4 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}] }
# an M4 rail at y over xs, each x joined to it from an M3 bus reaching the rail from ys (its block's edge)
proc rail {y xs ys} {
    set lo [tcl::mathfunc::min {*}$xs]; set hi [tcl::mathfunc::max {*}$xs]
    R metal4 [expr {$lo-0.25}] [expr {$y-0.25}] [expr {$hi+0.25}] [expr {$y+0.25}]
    foreach x $xs yb $ys {
        if {$y > $yb} { drop $x $yb [expr {$y+0.25}] } else { drop $x [expr {$y-0.25}] $yb }
        tap34 $x $y
    }
}

# ---- rppd, straight, no guard: returns {xc ytop ybot} of its two pads (the generator's Via1), M2 pads on them
proc rppd {name w l x y} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::rppd $name w $w l $l bar 0 guard 0
    set a [lbl $name R1]; set b [lbl $name R2]
    foreach p [list $a $b] {
        lassign $p px py
        R metal2 [expr {$px-0.3}] [expr {$py-0.3}] [expr {$px+0.3}] [expr {$py+0.3}]
    }
    return [list [lindex $a 0] [lindex $a 1] [lindex $b 1]]
}

# ---- cmim: centred at (xc, yc); returns the box of its M5 bottom plate {x1 y1 x2 y2}.
# Its TopMetal1 top plate is the MIM less 0.2 um a side.
proc cmim {name w xc yc} {
    set hw [expr {$w/2.0 + 0.6}]
    box [g [expr {$xc-$hw}]]um [g [expr {$yc-$hw}]]um [g [expr {$xc-$hw}]]um [g [expr {$yc-$hw}]]um
    magic::gencell sg13g2::cap_cmim $name w $w l $w
    return [ibox $name]
}

# ---- npn13G2 (the cell read from GDS, Nx emitters): origin at (x, y). Returns a dict of its terminals:
# C: M1 bar on top, B: M1 bar below, E: M2 bar through the emitters, and the cell box.
proc npn {name nx x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell npn13G2_x$nx child 0 0 parent ${x}um ${y}um
    identify $name
    set xr [expr {-0.925 + $nx*1.85}]
    return [dict create \
        C [list [expr {$x-0.925}] [expr {$y+1.02}] [expr {$x+$xr}] [expr {$y+1.46}]] \
        B [list [expr {$x-0.975}] [expr {$y-1.26}] [expr {$x+$xr+0.05}] [expr {$y-1.02}]] \
        E [list [expr {$x-0.925}] [expr {$y-0.785}] [expr {$x+$xr}] [expr {$y+0.77}]] \
        box [list [expr {$x-3.35}] [expr {$y-3.33}] [expr {$x+$xr+2.425}] [expr {$y+3.78}]]]
}

# ---- a dummy npn13G2 (Nx 1) beside a pair: collector, base and emitter tied together on Metal2 (Via1 on its
# collector and base bars), so that it is off, has no floating node (a floating HBT stalls the simulation's
# self-heating) and LVS drops it; its emitter joins the next device's emitter bar at y +-0.4. Returns npn's dict.
proc npndummy {name x y xjoin} {
    set d [npn $name 1 $x $y]
    R metal2 [expr {$x-0.925}] [expr {$y-1.31}] [expr {$x+0.925}] [expr {$y+1.51}]
    foreach dx {-0.7 0.5} {
        R via1 [expr {$x+$dx}] [expr {$y+1.03}] [expr {$x+$dx+0.2}] [expr {$y+1.23}]
        R via1 [expr {$x+$dx}] [expr {$y-1.24}] [expr {$x+$dx+0.2}] [expr {$y-1.04}]
    }
    R metal2 [expr {min($x,$xjoin)}] [expr {$y-0.4}] [expr {max($x,$xjoin)}] [expr {$y+0.4}]
    return $d
}

proc drccheck {cell} {
    # Magic's rules on a flattened copy (a contact drawn over a generated cell's contact is legal flat)
    load $cell
    select top cell
    flatten ${cell}_flat
    load ${cell}_flat
    select top cell
    drc check
    drc catchup
    set n [drc list count total]
    puts "DRC $cell (Magic, flat): $n errors"
    if {$n > 0} {
        foreach {why boxes} [drc listall why] { puts "  $why: [llength $boxes] at [lrange [lindex $boxes 0] 0 3]" }
    }
    load $cell
    cellname delete ${cell}_flat
    return $n
}


# ==================================================================================================
# vco_core: 150 x 150 um. The differential axis is x = 75: CP on the left, CN on the right, their
# TopMetal2 straps run from the pair's collectors to the coil pins at the top edge.
# From the bottom: tail (xmt), steering switches (xmse/xmsd in rows A B B A), both in the 5 um fingers of the
# bias block's TU and VCAS replicas, the pair (xqp | xqn, their emitters joined on the axis, an Nx 1 dummy tied
# to E at each end); above, the tank: switched cmim and switches, varactors, fixed cmim, each half mirrored
# about the axis; rppd columns at the outer edges.
# ==================================================================================================
proc draw_vco {} {
    upvar #0 vco P
    cellname rename (UNNAMED) vco_core
    load vco_core
    set X0 75.0
    set rw $P(r_w)
    # ================= bottom: tail (xmt), steering (rows A B B A: A = xmse to E, B = xmsd to ED)
    set tags {}
    for {set i 0} {$i < $P(t_rows)} {incr i} { lappend tags T }
    set t [mosblock xmt $tags $P(t_w) $P(t_l) $P(t_ng) 21.9 3 tie]
    set tags {}
    for {set i 0} {$i < $P(s_rows)} {incr i} { lappend tags A B B A }
    set tags [lrange $tags 0 [expr {2*$P(s_rows)-1}]]
    set s [mosblock xms $tags $P(s_w) $P(s_l) $P(s_ng) 24.2 [expr {[dict get $t top]+1.5}]]
    set tD [dict get $t T D]; set tS [dict get $t T S]; set tG [dict get $t T G]
    set sDA [dict get $s A D]; set sDB [dict get $s B D]
    set sSA [dict get $s A S]; set sSB [dict get $s B S]
    set sGA [dict get $s A G]; set sGB [dict get $s B G]
    # trickle xmtr (E) and the dummy's tail xmtd (ED), left of the steering rows
    set td [mosblock xmtd {D} $P(td_w) $P(td_l) $P(td_ng) 4.0 [expr {[dict get $t top]+1.5}] tie]
    set tr [mosblock xmtr {R} $P(tr_w) $P(tr_l) $P(tr_ng) 4.0 [expr {[dict get $td top]+1.5}] tie]
    # T: the tail's drain bus to the steering sources (M4 under the steering block)
    set yT [expr {[dict get $s ylo] - 0.9}]
    W metal4 $tD $yT $sSB $yT 0.5
    R metal3 [expr {$tD-0.25}] [dict get $t yhi] [expr {$tD+0.25}] [expr {$yT+0.25}]
    V 3 4 [expr {$tD-0.25}] [expr {$yT-0.25}] [expr {$tD+0.25}] [expr {$yT+0.25}]
    foreach bx [list $sSA $sSB] {
        R metal3 [expr {$bx-0.25}] [expr {$yT-0.25}] [expr {$bx+0.25}] [dict get $s ylo]
        V 3 4 [expr {$bx-0.25}] [expr {$yT-0.25}] [expr {$bx+0.25}] [expr {$yT+0.25}]
    }
    # VSS: M4 rail along the bottom edge, M3 rails up both side edges; sources of the tails onto it
    R metal4 0.4 0.3 149.6 1.3
    R metal3 0.4 0.3 1.4 142
    R metal3 148.6 0.3 149.6 142
    V 3 4 0.4 0.3 1.4 1.3
    V 3 4 148.6 0.3 149.6 1.3
    foreach bx [list $tS [dict get $tr R S] [dict get $td D S]] blk [list $t $tr $td] {
        R metal3 [expr {$bx-0.25}] 0.3 [expr {$bx+0.25}] [dict get $blk ylo]
        V 3 4 [expr {$bx-0.25}] 0.4 [expr {$bx+0.25}] 1.2
    }
    PORT VSS metal4 0.4 0.3 3.0 1.3
    # NB: M4 rail above it, to the three tails' gate buses
    set yNB 2.05
    W metal4 [dict get $td D G] $yNB $tG $yNB 0.5
    foreach bx [list $tG [dict get $tr R G] [dict get $td D G]] blk [list $t $tr $td] {
        R metal3 [expr {$bx-0.25}] [expr {$yNB-0.25}] [expr {$bx+0.25}] [dict get $blk ylo]
        V 3 4 [expr {$bx-0.25}] [expr {$yNB-0.25}] [expr {$bx+0.25}] [expr {$yNB+0.25}]
    }
    PORT NB metal3 [expr {$tG-0.25}] 0.3 [expr {$tG+0.25}] 2.3
    # ENV, ENVB: labels on the steering gate buses
    foreach bx [list $sGA $sGB] nm {ENV ENVB} {
        PORT $nm metal3 [expr {$bx-0.25}] [dict get $s ylo] [expr {$bx+0.25}] [expr {[dict get $s ylo]+1.0}]
    }
    # E (trickle drain) to the A drain bus, ED (dummy tail) to the B drain bus, M4 across the rows
    foreach blk [list $tr $td] tg {R D} bx [list $sDA $sDB] {
        set b [dict get $blk $tg D]
        set yy [expr {([dict get $blk ylo]+[dict get $blk yhi])/2.0}]
        W metal4 $b $yy $bx $yy 0.5
        V 3 4 [expr {$b-0.25}] [expr {$yy-0.25}] [expr {$b+0.25}] [expr {$yy+0.25}]
        V 3 4 [expr {$bx-0.25}] [expr {$yy-0.25}] [expr {$bx+0.25}] [expr {$yy+0.25}]
    }
    # E on to the pair: M4 over the steering's top row, then M3 up to xqp's emitter bar
    set yE [expr {[dict get $s yhi] + 0.6}]
    set xE 57.3
    R metal3 [expr {$sDA-0.25}] [dict get $s yhi] [expr {$sDA+0.25}] [expr {$yE+0.25}]
    W metal4 $sDA $yE $xE $yE 0.5
    V 3 4 [expr {$sDA-0.25}] [expr {$yE-0.25}] [expr {$sDA+0.25}] [expr {$yE+0.25}]
    V 3 4 [expr {$xE-0.25}] [expr {$yE-0.25}] [expr {$xE+0.25}] [expr {$yE+0.25}]
    # ================= the pair: xqp | xqn, emitters joined across the axis on M2
    set yq 70.0
    set nx $P(q_nx)
    set span [expr {$nx*1.85}]
    set xqpx [expr {$X0 - 1.0 - $span - 1.5}]
    set qp [npn xqp $nx $xqpx $yq]
    set qn [npn xqn $nx [expr {2*$X0 - $xqpx + 1.85 - $span}] $yq]
    lassign [dict get $qp E] ex1 ey1 ex2 ey2
    lassign [dict get $qn E] fx1 fy1 fx2 fy2
    R metal2 $ex2 [expr {$yq-0.4}] $fx1 [expr {$yq+0.4}]
    # dummies (Nx 1) at both ends of the pair, 1.2 um from its cells, tied to E
    npndummy xqpd [expr {$xqpx - 3.35 - 1.2 - 3.35}] $yq $ex1
    npndummy xqnd [expr {2*$X0 - ($xqpx - 3.35 - 1.2 - 3.35)}] $yq $fx2
    # E to the steering's A drain bus, which ends under xqp's emitter bar
    R metal3 [expr {$xE-0.25}] $yE [expr {$xE+0.25}] [expr {$yq+0.3}]
    V 2 3 [expr {$xE-0.25}] [expr {$yq-0.3}] [expr {$xE+0.25}] [expr {$yq+0.3}]
    # collectors: M1 up from the bar, a stack to TopMetal2 under each tank strap
    set xs1 59.0; set xs2 65.0
    set ys1 [expr {$yq+3.9}]; set ys2 [expr {$yq+5.9}]
    foreach q [list $qp $qn] sx1 [list $xs1 [expr {2*$X0-$xs2}]] sx2 [list $xs2 [expr {2*$X0-$xs1}]] {
        lassign [dict get $q C] cx1 cy1 cx2 cy2
        R metal1 $cx1 $cy1 $cx2 $ys2
        V 1 7 [expr {$sx1+0.5}] $ys1 [expr {$sx2-0.5}] $ys2
    }
    # tank straps (TopMetal2), collectors to the coil pins at the top edge
    R metal7 $xs1 $ys1 $xs2 150
    R metal7 [expr {2*$X0-$xs2}] $ys1 [expr {2*$X0-$xs1}] 150
    PORT CP metal7 $xs1 147 $xs2 150
    PORT CN metal7 [expr {2*$X0-$xs2}] 147 [expr {2*$X0-$xs1}] 150
    # bases: M1 down from the bar, stacks: xqp's to M3 (BP goes on in M5 at y 64.3), xqn's to M4 (BN in M4 at 65.5)
    set bsx1 [expr {$xqpx+6.5}]; set bsx2 [expr {$xqpx+12.5}]
    lassign [dict get $qp B] bx1 by1 bx2 by2
    R metal1 $bsx1 [expr {$yq-5.0}] $bsx2 $by2
    V 1 3 $bsx1 [expr {$yq-5.0}] $bsx2 [expr {$yq-4.0}]
    set xbp [expr {$bsx1+0.5}]
    R metal3 [expr {$xbp-0.3}] 64.0 [expr {$xbp+0.3}] [expr {$yq-4.0}]
    V 3 5 [expr {$xbp-0.3}] 64.0 [expr {$xbp+0.3}] 64.6
    set nsx1 [expr {2*$X0-$bsx2}]; set nsx2 [expr {2*$X0-$bsx1}]
    lassign [dict get $qn B] bx1 by1 bx2 by2
    R metal1 $nsx1 [expr {$yq-5.0}] $nsx2 $by2
    V 1 4 $nsx1 [expr {$yq-5.0}] $nsx2 [expr {$yq-4.0}]
    # cross-coupling cmim beside the pair: xcc_n (top CP) on the left, xcc_p (top CN) on the right
    set ccy $yq
    set ccx 41.0
    cmim xcc_n $P(cc_w) $ccx $ccy
    cmim xcc_p $P(cc_w) [expr {2*$X0-$ccx}] $ccy
    set hc [expr {$P(cc_w)/2.0}]
    # top plates to the collector stacks (TopMetal1)
    R metal6 [expr {$ccx-$hc+0.2}] [expr {$ccy+$hc-2.5}] [expr {$xs2-0.5}] $ys2
    R metal6 [expr {2*$X0-$xs2+0.5}] [expr {$ccy+$hc-2.5}] [expr {2*$X0-$ccx+$hc-0.2}] $ys2
    # BP: M5 from xqp's base stack to xcc_p's bottom plate; BN: M4 from xqn's to a Via4 under xcc_n
    set ccb [expr {$ccy-$hc-0.6}]
    R metal5 [expr {$xbp-0.3}] 64.0 [expr {2*$X0-$ccx+0.3}] 64.6
    R metal5 [expr {2*$X0-$ccx-0.3}] 64.0 [expr {2*$X0-$ccx+0.3}] [expr {$ccb+0.5}]
    R metal4 [expr {$ccx-0.3}] 65.25 [expr {$nsx2}] 65.75
    V 4 5 [expr {$ccx-0.3}] 65.2 [expr {$ccx+0.3}] 65.8
    R metal5 [expr {$ccx-0.3}] 65.2 [expr {$ccx+0.3}] [expr {$ccb+0.5}]
    # base bias rppd: xrb_n (BN, left) and xrb_p (BP, right), VB at their lower ends
    set rbn [rppd xrb_n $rw $P(rb_l) 50.5 56.5]
    set rbp [rppd xrb_p $rw $P(rb_l) [expr {2*$X0-50.5-$rw}] 56.5]
    lassign $rbn x ytop ybot
    V 2 4 [expr {$x-0.3}] [expr {$ytop-0.3}] [expr {$x+0.3}] [expr {$ytop+0.3}]
    R metal4 [expr {$x-0.3}] $ytop [expr {$x+0.3}] 65.75
    lassign $rbp x ytop ybot
    V 2 5 [expr {$x-0.3}] [expr {$ytop-0.3}] [expr {$x+0.3}] [expr {$ytop+0.3}]
    R metal5 [expr {$x-0.3}] $ytop [expr {$x+0.3}] 64.6
    # ================= the dummy xqd (C VREG, B VB, E ED), left of the pair
    set yqd 61.0
    set qd [npn xqd $nx 6.0 $yqd]
    lassign [dict get $qd E] ex1 ey1 ex2 ey2
    R metal2 $ex2 [expr {$yqd-0.4}] [expr {$sDB+0.25}] [expr {$yqd+0.4}]
    R metal3 [expr {$sDB-0.25}] [dict get $s yhi] [expr {$sDB+0.25}] [expr {$yqd+0.4}]
    V 2 3 [expr {$sDB-0.25}] [expr {$yqd-0.4}] [expr {$sDB+0.25}] [expr {$yqd+0.4}]
    lassign [dict get $qd C] cx1 cy1 cx2 cy2
    R metal1 8 $cy1 18 [expr {$yqd+6.0}]
    V 1 5 8 [expr {$yqd+4.5}] 18 [expr {$yqd+6.0}]
    R metal5 0.4 [expr {$yqd+4.5}] 8 [expr {$yqd+6.0}]
    PORT VREG metal5 0.4 [expr {$yqd+4.5}] 3.0 [expr {$yqd+6.0}]
    lassign [dict get $qd B] bx1 by1 bx2 by2
    R metal1 8 [expr {$yqd-3.5}] 18 $by2
    V 1 4 8 [expr {$yqd-3.5}] 18 [expr {$yqd-2.5}]
    # VB: the dummy's base and the two base rppd's lower ends (M4)
    set yvb [lindex $rbn 2]
    R metal4 17.5 [expr {$yqd-3.5}] 42.8 [expr {$yqd-2.5}]
    R metal4 42.2 $yvb 42.8 [expr {$yqd-2.5}]
    R metal4 42.2 [expr {$yvb-0.3}] [expr {[lindex $rbp 0]+0.3}] [expr {$yvb+0.3}]
    foreach r [list $rbn $rbp] {
        set x [lindex $r 0]
        V 2 4 [expr {$x-0.3}] [expr {$yvb-0.3}] [expr {$x+0.3}] [expr {$yvb+0.3}]
    }
    PORT VB metal4 42.2 [expr {$yvb+0.3}] 42.8 [expr {$yvb+1.3}]
    # ================= tank: cmim columns under the straps (top plates CP left, CN right)
    set xcv [expr {64.5 - $P(cv_w)/2.0}]; set ycv 115.0
    set xc1 [expr {64.5 - $P(c1_w)/2.0}]; set yc1 90.8
    set xc0 [expr {$xc1 - $P(c1_w)/2.0 - 1.8 - $P(c0_w)/2.0}]; set yc0 $yc1
    foreach side {p n} sg {1 -1} {
        set m [expr {$sg > 0 ? 0.0 : 2*$X0}]
        cmim xcv$side $P(cv_w) [expr {$m + $sg*$xcv}] $ycv
        cmim xc1$side $P(c1_w) [expr {$m + $sg*$xc1}] $yc1
        cmim xc0$side $P(c0_w) [expr {$m + $sg*$xc0}] $yc0
        # TopMetal1 bridge xc0 - xc1, TopVia2 arrays into the strap
        R metal6 [expr {$m + $sg*($xc0+$P(c0_w)/2.0-1.0)}] [expr {$yc0-2.5}] [expr {$m + $sg*($xc1-$P(c1_w)/2.0+1.0)}] [expr {$yc0+2.5}]
        R via6 [expr {$m + $sg*($xs1+0.5)}] [expr {$yc1-$P(c1_w)/2.0+1.0}] [expr {$m + $sg*($xs2-1.0)}] [expr {$yc1+$P(c1_w)/2.0-1.0}]
        R via6 [expr {$m + $sg*($xs1+0.5)}] [expr {$ycv-$P(cv_w)/2.0+1.0}] [expr {$m + $sg*($xs2-1.0)}] [expr {$ycv+$P(cv_w)/2.0-1.0}]
    }
    # fixed cmim xcf on the axis at the top: top plate to CP (TopMetal1 to the strap), bottom plate to CN
    set ycf [expr {148.8 - $P(cf_w)/2.0 - 0.6}]
    set hf [expr {$P(cf_w)/2.0}]
    cmim xcf $P(cf_w) $X0 $ycf
    R metal6 [expr {$xs1+0.5}] [expr {$ycf-$hf+1.0}] [expr {$X0-$hf+1.0}] [expr {$ycf+$hf-1.0}]
    R via6 [expr {$xs1+0.5}] [expr {$ycf-$hf+1.5}] [expr {$xs2-0.5}] [expr {$ycf+$hf-1.5}]
    set cnx1 [expr {$X0+$hf+1.68}]
    R metal5 [expr {$X0+$hf}] [expr {$ycf-$hf+1.5}] [expr {2*$X0-$xs1-0.5}] [expr {$ycf+$hf-1.5}]
    V 5 7 $cnx1 [expr {$ycf-$hf+1.5}] [expr {2*$X0-$xs1-0.5}] [expr {$ycf+$hf-1.5}]
    # ================= switches and varactors on the axis, under the cmim (M1-M4 only)
    set w0 [mosblock xms0 {A} $P(sw0_w) $P(sw0_l) $P(sw0_ng) 68.35 79.5]
    set w1 [mosblock xms1 {A A} $P(sw1_w) $P(sw1_l) $P(sw1_ng) 68.35 [expr {[dict get $w0 top]+1.3}]]
    set vv [mosblock xmv {P N N P} $P(v_w) $P(v_l) $P(v_ng) 67.6 [expr {[dict get $w1 top]+5.2}]]
    # band resistors at the edges: xr1 (x 4 / 146), xr0 (x 7 / 143), VSS at their upper ends
    set r1p [rppd xr1p $rw $P(r1_l) 3.75 77.0]
    set r0p [rppd xr0p $rw $P(r0_l) 6.75 77.0]
    set r1n [rppd xr1n $rw $P(r1_l) [expr {2*$X0-3.75-$rw}] 77.0]
    set r0n [rppd xr0n $rw $P(r0_l) [expr {2*$X0-6.75-$rw}] 77.0]
    set ytr [lindex $r1p 1]
    R metal2 0.4 [expr {$ytr-0.3}] [expr {[lindex $r0p 0]+0.3}] [expr {$ytr+0.3}]
    R metal2 [expr {[lindex $r0n 0]-0.3}] [expr {$ytr-0.3}] 149.6 [expr {$ytr+0.3}]
    V 2 3 0.4 [expr {$ytr-0.3}] 1.4 [expr {$ytr+0.3}]
    V 2 3 148.6 [expr {$ytr-0.3}] 149.6 [expr {$ytr+0.3}]
    # S0P/S0N (y0) and S1P/S1N (y1): switch bus - cmim bottom plate (Via4 tab) - rppd lower end
    set y0 [expr {$yc0 - $P(c0_w)/2.0 - 2.2}]
    set y1 [expr {$yc1 + $P(c1_w)/2.0 + 1.6}]
    foreach side {p n} sg {1 -1} {
        set m [expr {$sg > 0 ? 0.0 : 2*$X0}]
        set b0 [expr {$sg > 0 ? [dict get $w0 A D] : [dict get $w0 A S]}]
        set b1 [expr {$sg > 0 ? [dict get $w1 A D] : [dict get $w1 A S]}]
        set r0 [expr {$sg > 0 ? $r0p : $r0n}]
        set r1 [expr {$sg > 0 ? $r1p : $r1n}]
        set x0 [lindex $r0 0]; set x1 [lindex $r1 0]; set yb [lindex $r0 2]
        # S0x
        set tx [expr {$m + $sg*$xc0}]
        R metal5 [expr {$tx-1.5}] [expr {$y0-0.3}] [expr {$tx+1.5}] [expr {$yc0-$P(c0_w)/2.0}]
        V 4 5 [expr {$tx-1.5}] [expr {$y0-0.3}] [expr {$tx+1.5}] [expr {$y0+0.3}]
        R metal4 [expr {min($x0,$b0)-0.3}] [expr {$y0-0.3}] [expr {max($x0,$b0)+0.3}] [expr {$y0+0.3}]
        R metal4 [expr {$x0-0.3}] [expr {$yb-0.3}] [expr {$x0+0.3}] $y0
        V 2 4 [expr {$x0-0.3}] [expr {$yb-0.3}] [expr {$x0+0.3}] [expr {$yb+0.3}]
        R metal3 [expr {$b0-0.25}] [dict get $w0 yhi] [expr {$b0+0.25}] [expr {$y0+0.3}]
        V 3 4 [expr {$b0-0.25}] [expr {$y0-0.3}] [expr {$b0+0.25}] [expr {$y0+0.3}]
        # S1x
        set tx [expr {$m + $sg*($xc1-2.0)}]
        R metal5 [expr {$tx-1.5}] [expr {$yc1+$P(c1_w)/2.0}] [expr {$tx+1.5}] [expr {$y1+0.3}]
        V 4 5 [expr {$tx-1.5}] [expr {$y1-0.3}] [expr {$tx+1.5}] [expr {$y1+0.3}]
        R metal4 [expr {min($x1,$b1)-0.3}] [expr {$y1-0.3}] [expr {max($x1,$b1)+0.3}] [expr {$y1+0.3}]
        R metal4 [expr {$x1-0.3}] [expr {$yb-0.3}] [expr {$x1+0.3}] $y1
        V 2 4 [expr {$x1-0.3}] [expr {$yb-0.3}] [expr {$x1+0.3}] [expr {$yb+0.3}]
        R metal3 [expr {$b1-0.25}] [dict get $w1 yhi] [expr {$b1+0.25}] [expr {$y1+0.3}]
        V 3 4 [expr {$b1-0.25}] [expr {$y1-0.3}] [expr {$b1+0.25}] [expr {$y1+0.3}]
    }
    PORT B0 metal3 [expr {[dict get $w0 A G]-0.25}] [dict get $w0 ylo] [expr {[dict get $w0 A G]+0.25}] [dict get $w0 yhi]
    PORT B1 metal3 [expr {[dict get $w1 A G]-0.25}] [dict get $w1 ylo] [expr {[dict get $w1 A G]+0.25}] [dict get $w1 yhi]
    # VT: the varactors' four S/D buses tied in M4 under the block, to xrvt's upper end; VTUNE at its lower end
    set yvt [expr {[dict get $vv ylo] - 0.8}]
    set vbx [list [dict get $vv P D] [dict get $vv N D] [dict get $vv P S] [dict get $vv N S]]
    R metal4 [expr {58.0-0.3}] [expr {$yvt-0.3}] [expr {[dict get $vv P S]+0.3}] [expr {$yvt+0.3}]
    foreach bx $vbx {
        R metal3 [expr {$bx-0.25}] [expr {$yvt-0.3}] [expr {$bx+0.25}] [dict get $vv ylo]
        V 3 4 [expr {$bx-0.25}] [expr {$yvt-0.3}] [expr {$bx+0.25}] [expr {$yvt+0.3}]
    }
    set rvt [rppd xrvt $P(rvt_w) $P(rvt_l) [expr {58.0-$P(rvt_w)/2.0}] [expr {$yvt - $P(rvt_l) - 3.0}]]
    lassign $rvt x ytop ybot
    R metal2 [expr {$x-0.3}] $ytop [expr {$x+0.3}] $yvt
    V 2 4 [expr {$x-0.3}] [expr {$yvt-0.3}] [expr {$x+0.3}] [expr {$yvt+0.3}]
    PORT VTUNE metal2 [expr {$x-0.3}] [expr {$ybot-0.3}] [expr {$x+0.3}] [expr {$ybot+0.3}]
    # GP (M4 at ygp, left) and GN (M4 at ygn, right): gate buses - cmim bottom plate - gate rppd upper end
    set ygn [expr {[dict get $vv yhi] + 0.8}]
    set ygp [expr {[dict get $vv yhi] + 1.8}]
    set xrg 32.75
    set rgp [rppd xrgp $rw $P(rg_l) $xrg [expr {$ygp - $P(rg_l) - 2.5}]]
    set rgn [rppd xrgn $rw $P(rg_l) [expr {2*$X0-$xrg-$rw}] [expr {$ygp - $P(rg_l) - 2.5}]]
    foreach side {P N} yy [list $ygp $ygn] r [list $rgp $rgn] sg {1 -1} {
        set m [expr {$sg > 0 ? 0.0 : 2*$X0}]
        set gb [dict get $vv $side G]
        lassign $r x ytop ybot
        R metal3 [expr {$gb-0.25}] [dict get $vv yhi] [expr {$gb+0.25}] [expr {$yy+0.3}]
        V 3 4 [expr {$gb-0.25}] [expr {$yy-0.3}] [expr {$gb+0.25}] [expr {$yy+0.3}]
        R metal4 [expr {min($x,$gb)-0.3}] [expr {$yy-0.3}] [expr {max($x,$gb)+0.3}] [expr {$yy+0.3}]
        R metal2 [expr {$x-0.3}] $ytop [expr {$x+0.3}] $yy
        V 2 4 [expr {$x-0.3}] [expr {$yy-0.3}] [expr {$x+0.3}] [expr {$yy+0.3}]
        # Via4 tab on the cmim's outer side
        set ex [expr {$m + $sg*($xcv - $P(cv_w)/2.0 - 0.6)}]
        R metal5 [expr {$ex - $sg*1.7}] [expr {$yy-0.3}] $ex [expr {$yy+0.3}]
        V 4 5 [expr {$ex - $sg*1.7}] [expr {$yy-0.3}] [expr {$ex - $sg*0.9}] [expr {$yy+0.3}]
    }
    # VVAR: the gate rppd's lower ends (M4)
    set yvv [lindex $rgp 2]
    R metal4 [expr {[lindex $rgp 0]-0.3}] [expr {$yvv-0.3}] [expr {[lindex $rgn 0]+0.3}] [expr {$yvv+0.3}]
    foreach r [list $rgp $rgn] {
        set x [lindex $r 0]
        V 2 4 [expr {$x-0.3}] [expr {$yvv-0.3}] [expr {$x+0.3}] [expr {$yvv+0.3}]
    }
    PORT VVAR metal4 [expr {[lindex $rgp 0]-0.3}] [expr {$yvv-0.3}] [expr {[lindex $rgp 0]+1.5}] [expr {$yvv+0.3}]
    select top cell
    puts "BOX [box values]"
}

# ==================================================================================================
# ilft_core: 120 um wide, axis x = 60: TP on the left, TN on the right. Its height follows the tails (214 um
# at the schematic's sizes of 2026-12-21: the six tail and steering devices, 3 x 900 um and 3 x 2100 um, have
# 9,420 um2 of diffusion alone at the finger pitch L + 0.38 um, 65 % of a 120 x 120 um cell, and in the 5 um
# fingers of the bias block's TU and VCAS replicas each row of 5 um adds 1.8 um of ring and gate contact). The coil pins are
# at the top edge, with the tank cmim right under them and the two pairs just below (ILFT pair xq1 | xq2
# inside, injection pair xq3 | xq4 outside, an Nx 1 dummy left of xq3 and the tail's dummy xqd1 right of xq4,
# collectors on the TopMetal2 straps, 27 um from the pins); then, in blocks side by side (rows of 5 um
# fingers), the ILFT steering switches (xms1 | xmd1), the injection pair's (xmsi | xmdi) and, at the bottom,
# both tails (xmti | xmt1) with the trickles and the dummies' tails at the right. rppd at the edges. M4 rails over the
# blocks join them (M4 and above are free over the MOS).
# ==================================================================================================
proc draw_ilft {} {
    upvar #0 ilft P
    cellname rename (UNNAMED) ilft_core
    load ilft_core
    set X0 60.0
    set rw $P(r_w)
    # ================= band A (bottom): the injection tail xmti (NTI) and the ILFT tail xmt1 (NT1) side by side in
    # fingers of 50 um; at the right, the trickles and the dummies' tails: xmki (K, EI) and xmtdi (D, EDI), and
    # above them xmk1 (K, E1) and xmtd1 (D, ED1)
    set ta [segs xta [list [list I $P(ti_w) $P(ti_l) $P(ti_ng) tie $P(ti_rows)] [list T $P(t1_w) $P(t1_l) $P(t1_ng) tie $P(t1_rows)]] 2.0 3]
    lassign [dict get $ta segs] ti t1
    set ki [mosblock xmki {K D} [dict create D $P(tdi_w) K $P(tri_w)] $P(tr_l) [dict create D $P(tdi_ng) K $P(tri_ng)] 98.5 3 tie]
    set k [mosblock xmk1 {K D} [dict create D $P(td_w) K $P(tr_w)] $P(tr_l) [dict create D $P(td_ng) K $P(tr_ng)] 104.0 [expr {[dict get $ki top]+1.0}] tie]
    # ================= band A2: the injection steering, xmsi (A, to EI) | xmdi (B, to EDI), fingers of 50 um
    set yA2 [expr {[dict get $ta top] + 0.5}]
    set si [segs xsi [list [list A $P(si_w) $P(si_l) $P(si_ng) {} $P(si_rows)] [list B $P(si_w) $P(si_l) $P(si_ng) {} $P(si_rows)]] 3.5 $yA2]
    # ================= band C: the ILFT steering, xms1 (A, to E1) | xmd1 (B, to ED1), fingers of 22.5 um
    set yC [expr {[dict get $si top] + 0.5}]
    set s [segs xs1 [list [list A $P(s1_w) $P(s1_l) $P(s1_ng) {} $P(s1_rows)] [list B $P(s1_w) $P(s1_l) $P(s1_ng) {} $P(s1_rows)]] 18.0 $yC]
    set tiD [dict get $ti I D]; set tiS [dict get $ti I S]; set tiG [dict get $ti I G]
    set t1D [dict get $t1 T D]; set t1S [dict get $t1 T S]; set t1G [dict get $t1 T G]
    set siDA [lindex [segbus $si A D] 0]; set siDB [lindex [segbus $si B D] 0]
    set sDA [lindex [segbus $s A D] 0]; set sDB [lindex [segbus $s B D] 0]
    set sGA [lindex [segbus $s A G] 0]; set sGB [lindex [segbus $s B G] 0]
    set kiK [dict get $ki K D]; set kiD [dict get $ki D D]
    set kK [dict get $k K D]; set kD [dict get $k D D]
    # VSS: M4 rail along the bottom, M3 rails up the sides; the tails' sources on it
    R metal4 0.4 0.3 119.6 1.3
    R metal3 0.4 0.3 1.4 100
    R metal3 118.6 0.3 119.6 100
    V 3 4 0.4 0.3 1.4 1.3
    V 3 4 118.6 0.3 119.6 1.3
    foreach bx [list $tiS $t1S [dict get $ki D S] [dict get $ki K S] [dict get $k D S] [dict get $k K S]] blk [list $ti $t1 $ki $ki $k $k] {
        R metal3 [expr {$bx-0.25}] 0.3 [expr {$bx+0.25}] [dict get $blk ylo]
        V 3 4 [expr {$bx-0.25}] 0.4 [expr {$bx+0.25}] 1.2
    }
    PORT VSS metal4 0.4 0.3 3.0 1.3
    # NB: M4 rail above it, to every tail's gate bus
    set yNB 2.05
    W metal4 $tiG $yNB [dict get $k K G] $yNB 0.5
    foreach bx [list $tiG $t1G [dict get $ki D G] [dict get $ki K G] [dict get $k D G] [dict get $k K G]] blk [list $ti $t1 $ki $ki $k $k] {
        R metal3 [expr {$bx-0.25}] [expr {$yNB-0.25}] [expr {$bx+0.25}] [dict get $blk ylo]
        V 3 4 [expr {$bx-0.25}] [expr {$yNB-0.25}] [expr {$bx+0.25}] [expr {$yNB+0.25}]
    }
    PORT NB metal3 [expr {$t1G-0.25}] 2.3 [expr {$t1G+0.25}] 3.3
    # M4 rails over band A2's lower edge (M4 is free over the MOS): NTI, EI, EDI; band A's buses rise to them
    # (clear of band A2's buses), band A2's buses take a Via3
    set y0 [expr {[dict get $si ylo] + 0.6}]
    set silo [dict get $si ylo]
    rail $y0 [concat $tiD [segbus $si A S] [segbus $si B S]] [list [expr {[dict get $ti yhi]+0.2}] $silo $silo]
    rail [expr {$y0+1.0}] [list $kiK $siDA] [list [expr {[dict get $ki yhi]+0.2}] $silo]
    rail [expr {$y0+2.0}] [list $kiD $siDB] [list [expr {[dict get $ki yhi]+0.2}] $silo]
    # the dummy xqdi (Nx 10) right of band A2: E on the xmtdi drain bus, B (VB) to the left at xVBi, C (VREG)
    # to the right edge
    # (above the rails: its VREG stack at x 96-101 would cross the drains' risers under them)
    set ydi [expr {$y0 + 8.0}]
    set qdi [npn xqdi $P(qdi_nx) 95.85 $ydi]
    R metal3 [expr {$kiD-0.25}] [expr {$y0+2.0}] [expr {$kiD+0.25}] [expr {$ydi+0.3}]
    V 2 3 [expr {$kiD-0.25}] [expr {$ydi-0.3}] [expr {$kiD+0.25}] [expr {$ydi+0.3}]
    set xVBi 91.5
    lassign [dict get $qdi B] bx1 by1 bx2 by2
    R metal1 [expr {$xVBi-0.3}] [expr {$ydi-5.0}] [expr {$bx1+3.0}] [expr {$ydi-4.0}]
    R metal1 $bx1 [expr {$ydi-5.0}] [expr {$bx1+3.0}] $by2
    V 1 5 [expr {$xVBi-0.3}] [expr {$ydi-5.0}] [expr {$xVBi+0.3}] [expr {$ydi-4.0}]
    lassign [dict get $qdi C] cx1 cy1 cx2 cy2
    R metal1 96.0 $cy1 101.0 [expr {$ydi+5.9}]
    V 1 5 96.0 [expr {$ydi+3.9}] 101.0 [expr {$ydi+5.9}]
    R metal5 96.0 [expr {$ydi+3.9}] 119.6 [expr {$ydi+5.9}]
    # M4 rails over band C's lower edge: NT1 (xmt1's drain bus rises over band A2), ENV and ENVB (band A2's
    # gate buses rise to them)
    set y0 [expr {[dict get $s ylo] + 0.6}]
    set slo [dict get $s ylo]
    set silo2 [expr {[dict get $si yhi]+0.2}]
    rail $y0 [concat $t1D [segbus $s A S] [segbus $s B S]] [list [expr {[dict get $t1 yhi]+0.2}] $slo $slo]
    rail [expr {$y0+1.0}] [list [lindex [segbus $si A G] 0] $sGA] [list $silo2 $slo]
    rail [expr {$y0+2.0}] [list [lindex [segbus $si B G] 0] $sGB] [list $silo2 $slo]
    foreach bx [list $sGA $sGB] nm {ENV ENVB} {
        PORT $nm metal3 [expr {$bx-0.25}] [expr {$y0+2.5}] [expr {$bx+0.25}] [expr {$y0+3.5}]
    }
    # ================= the pairs: xq3 | xq1 | xq2 | xq4, the dummy xqd1 further left
    set yq [expr {[dict get $s top] + 6.4}]
    set nx $P(q_nx)
    set span [expr {$nx*1.85}]
    set x1 [expr {$X0 - 1.0 - $span - 1.5}]
    set x3 [expr {$x1 - 3.35 - 1.2 - $span - 1.5}]
    set xd [expr {$x3 - 3.35 - 1.5 - $span - 1.5}]
    set q1 [npn xq1 $nx $x1 $yq]
    set q2 [npn xq2 $nx [expr {2*$X0 - $x1 + 1.85 - $span}] $yq]
    set q3 [npn xq3 $nx $x3 $yq]
    set q4 [npn xq4 $nx [expr {2*$X0 - $x3 + 1.85 - $span}] $yq]
    set xd [expr {2*$X0 - $xd + 1.85 - $span}]
    set qd [npn xqd1 $P(qd1_nx) $xd $yq]
    lassign [dict get $q1 E] ax1 ay1 ax2 ay2
    lassign [dict get $q2 E] bx1 by1 bx2 by2
    R metal2 $ax2 [expr {$yq-0.4}] $bx1 [expr {$yq+0.4}]
    # a dummy (Nx 1) left of xq3, tied to EI; right of xq4 stands the tail's dummy xqd1
    npndummy xq3d [expr {$x3 - 3.35 - 1.2 - 3.35}] $yq [expr {$x3-0.925}]
    # E1: the A drain bus up, M4 at yE1 to under xq1's emitter bar; on to the trickle (K) at the right
    set yED [expr {[dict get $s yhi] + 0.0}]
    set yE1 [expr {$yED + 0.9}]
    set yEI [expr {$yE1 + 0.9}]
    set xE1 [expr {$ax1 + 0.3}]
    set kK [dict get $k K D]; set kD [dict get $k D D]
    R metal3 [expr {$sDA-0.25}] [dict get $s yhi] [expr {$sDA+0.25}] [expr {$yE1+0.25}]
    R metal4 [expr {$sDA-0.25}] [expr {$yE1-0.25}] [expr {$kK+0.25}] [expr {$yE1+0.25}]
    foreach bx [list $sDA $xE1 $kK] { V 3 4 [expr {$bx-0.25}] [expr {$yE1-0.25}] [expr {$bx+0.25}] [expr {$yE1+0.25}] }
    R metal3 [expr {$xE1-0.25}] $yE1 [expr {$xE1+0.25}] [expr {$yq+0.3}]
    V 2 3 [expr {$xE1-0.25}] [expr {$yq-0.3}] [expr {$xE1+0.25}] [expr {$yq+0.3}]
    R metal3 [expr {$kK-0.25}] [dict get $k yhi] [expr {$kK+0.25}] [expr {$yE1+0.25}]
    # ED1: the B drain bus, M4 at yED to the dummy's tail (D) and, M3 up, to xqd1's emitter bar
    lassign [dict get $qd E] dx1 dy1 dx2 dy2
    set xED [expr {$dx2-0.3}]
    R metal3 [expr {$sDB-0.25}] [dict get $s yhi] [expr {$sDB+0.25}] [expr {$yED+0.25}]
    R metal4 [expr {$sDB-0.25}] [expr {$yED-0.25}] [expr {max($kD,$xED)+0.25}] [expr {$yED+0.25}]
    foreach bx [list $sDB $kD $xED] { V 3 4 [expr {$bx-0.25}] [expr {$yED-0.25}] [expr {$bx+0.25}] [expr {$yED+0.25}] }
    R metal3 [expr {$kD-0.25}] [dict get $k yhi] [expr {$kD+0.25}] [expr {$yED+0.25}]
    R metal3 [expr {$xED-0.25}] $yED [expr {$xED+0.25}] [expr {$yq+0.3}]
    V 2 3 [expr {$xED-0.25}] [expr {$yq-0.3}] [expr {$xED+0.25}] [expr {$yq+0.3}]
    # EI: the injection tail's drain bus (left of band A), M4 up the left side and across at yEI
    set xEI $siDA
    V 3 4 [expr {$xEI-0.25}] [expr {[dict get $si yhi]-0.5}] [expr {$xEI+0.25}] [dict get $si yhi]
    R metal4 [expr {$xEI-0.25}] [expr {[dict get $si yhi]-0.5}] [expr {$xEI+0.25}] [expr {$yEI+0.25}]
    lassign [dict get $q3 E] cx1 cy1 cx2 cy2
    lassign [dict get $q4 E] ex1 ey1 ex2 ey2
    set xI3 [expr {$cx1+0.3}]; set xI4 [expr {$ex2-0.3}]
    R metal4 [expr {$xEI-0.25}] [expr {$yEI-0.25}] [expr {$xI4+0.25}] [expr {$yEI+0.25}]
    foreach bx [list $xI3 $xI4] {
        V 3 4 [expr {$bx-0.25}] [expr {$yEI-0.25}] [expr {$bx+0.25}] [expr {$yEI+0.25}]
        R metal3 [expr {$bx-0.25}] $yEI [expr {$bx+0.25}] [expr {$yq+0.3}]
        V 2 3 [expr {$bx-0.25}] [expr {$yq-0.3}] [expr {$bx+0.25}] [expr {$yq+0.3}]
    }
    # ================= collectors, bases
    # base stacks M1-M3 at [yq-5, yq-4], clear of the emitter verticals
    set bst {}
    foreach q [list $q3 $q1 $q2 $q4 $qd] nm {q3 q1 q2 q4 qd} {
        lassign [dict get $q B] bx1 by1 bx2 by2
        switch $nm {
            q3 { set u1 [expr {$bx1+1.3}]; set u2 [expr {$bx2-0.6}] }
            q1 { set u1 [expr {$bx1+1.3}]; set u2 [expr {$bx2-0.6}] }
            q2 { set u1 [expr {$bx1+0.6}]; set u2 [expr {$bx2-1.3}] }
            q4 { set u1 [expr {$bx1+0.6}]; set u2 [expr {$bx2-1.3}] }
            qd { set u1 [expr {$bx1+0.6}]; set u2 [expr {$bx2-1.3}] }
        }
        R metal1 $u1 [expr {$yq-5.0}] $u2 $by2
        V 1 3 $u1 [expr {$yq-5.0}] $u2 [expr {$yq-4.0}]
        dict set bst $nm [expr {($u1+$u2)/2.0}]
    }
    # collector stacks to TopMetal2; TP strap over xq3 and xq1, TN over xq2 and xq4
    set ys1 [expr {$yq+3.9}]; set ys2 [expr {$yq+5.9}]
    foreach q [list $q3 $q1 $q2 $q4] {
        lassign [dict get $q C] cx1 cy1 cx2 cy2
        R metal1 $cx1 $cy1 $cx2 $ys2
        V 1 7 [expr {$cx1+0.4}] $ys1 [expr {$cx2-0.4}] $ys2
    }
    lassign [dict get $q3 C] tpx1 dum dum dum
    lassign [dict get $q1 C] dum dum tpx2 dum
    set tpx1 [expr {$tpx1+0.3}]; set tpx2 [expr {$tpx2-0.3}]
    # the cell's top edge: over the tank cmim row (see below)
    set ytop [g [expr {$ys2 + 17.9 + $P(cv_w)/2.0 + 1.5}]]
    R metal7 $tpx1 $ys1 $tpx2 $ytop
    R metal7 [expr {2*$X0-$tpx2}] $ys1 [expr {2*$X0-$tpx1}] $ytop
    PORT TP metal7 $tpx1 [expr {$ytop-3.0}] $tpx2 $ytop
    PORT TN metal7 [expr {2*$X0-$tpx2}] [expr {$ytop-3.0}] [expr {2*$X0-$tpx1}] $ytop
    # the dummy's collector (VREG): a stack to M5, on over the right cmim to the right edge
    lassign [dict get $qd C] cx1 cy1 cx2 cy2
    R metal1 $cx1 $cy1 $cx2 $ys2
    V 1 5 [expr {$cx1+0.4}] $ys1 [expr {$cx1+6.0}] $ys2
    R metal5 [expr {$cx1+4.4}] $ys1 [expr {$cx1+6.0}] [expr {$ys2+3.0}]
    R metal5 [expr {$cx1+4.4}] [expr {$ys2+2.0}] 119.6 [expr {$ys2+3.0}]
    PORT VREG metal5 117.0 [expr {$ys2+2.0}] 119.6 [expr {$ys2+3.0}]
    R metal5 118.8 [expr {$ydi+3.9}] 119.6 [expr {$ys2+3.0}]
    # ================= base cmim at the sides: xci1 (CP, BIP) and xcc2 (TP, BN) left, xci2 and xcc1 right
    set hi [expr {$P(ci_w)/2.0}]; set hc [expr {$P(cc_w)/2.0}]
    set yBI [expr {$yq-3.6}]
    set yBN [expr {$yq-1.3}]
    set xci [expr {2.0 + $hi + 0.6}]
    set yci [expr {$yBI + 0.3 - $hi}]
    set xcc [expr {7.0 + $hc}]
    set ycc [expr {$yci + $hi + 0.6 + 1.4 + $hc}]
    foreach side {l r} sg {1 -1} {
        set m [expr {$sg > 0 ? 0.0 : 2*$X0}]
        cmim [expr {$sg > 0 ? "xci1" : "xci2"}] $P(ci_w) [expr {$m+$sg*$xci}] $yci
        cmim [expr {$sg > 0 ? "xcc2" : "xcc1"}] $P(cc_w) [expr {$m+$sg*$xcc}] $ycc
        # injection top plates to the ports CP / CN at the edges (TopMetal1)
        set ex [expr {$m+$sg*($xci-$hi+0.2)}]
        R metal6 [expr {$m}] [expr {$yci-3.0}] $ex [expr {$yci+3.0}]
        PORT [expr {$sg > 0 ? "CP" : "CN"}] metal6 [expr {$m}] [expr {$yci-3.0}] [expr {$m+$sg*1.0}] [expr {$yci+3.0}]
        # coupling top plates to the collector stacks of xq3 / xq4 (TopMetal1 at the stacks' height)
        R metal6 [expr {$m+$sg*($xcc-$hc+0.2)}] $ys1 [expr {$m+$sg*($tpx1+2.0)}] $ys2
    }
    # BIP (M5 at yBI) left, BIN (M5 at yBI) right: plate to the base stack
    foreach nm {q3 q4} sg {1 -1} {
        set m [expr {$sg > 0 ? 0.0 : 2*$X0}]
        set bx [dict get $bst $nm]
        R metal5 [expr {$m+$sg*($xci+$hi)}] [expr {$yBI-0.3}] [expr {$bx+$sg*0.3}] [expr {$yBI+0.3}]
        R metal3 [expr {$bx-0.3}] [expr {$yq-4.5}] [expr {$bx+0.3}] [expr {$yBI+0.3}]
        V 3 5 [expr {$bx-0.3}] [expr {$yBI-0.3}] [expr {$bx+0.3}] [expr {$yBI+0.3}]
    }
    # BN: M5 at yBN from xcc2 (left) to xq2's base stack
    set bx [dict get $bst q2]
    R metal5 [expr {$xcc+$hc}] [expr {$yBN-0.3}] [expr {$bx+0.3}] [expr {$yBN+0.3}]
    R metal3 [expr {$bx-0.3}] [expr {$yq-4.5}] [expr {$bx+0.3}] [expr {$yBN+0.3}]
    V 3 5 [expr {$bx-0.3}] [expr {$yBN-0.3}] [expr {$bx+0.3}] [expr {$yBN+0.3}]
    # ================= base rppd at the right edge: xri1 (BIP), xrb1 (BP), xri2 (BIN), xrb2 (BN), bias below
    set yr0 [expr {$yC + 2.5}]
    set ri1 [rppd xri1 $rw $P(ri_l) 106.75 $yr0]
    set rb1 [rppd xrb1 $rw $P(rb_l) 108.35 $yr0]
    set ri2 [rppd xri2 $rw $P(ri_l) 109.95 $yr0]
    set rb2 [rppd xrb2 $rw $P(rb_l) 111.55 $yr0]
    set yPB [expr {$yq-2.7}]
    set yBP [expr {$yq-0.3}]
    # BIP: M4 up and across at yPB to xq3's base stack (which also takes BIP's M5 from xci1)
    lassign $ri1 x ytop ybot
    V 2 4 [expr {$x-0.3}] [expr {$ytop-0.3}] [expr {$x+0.3}] [expr {$ytop+0.3}]
    R metal4 [expr {$x-0.25}] $ytop [expr {$x+0.25}] [expr {$yPB+0.25}]
    set bx [dict get $bst q3]
    R metal4 [expr {$bx-0.25}] [expr {$yPB-0.25}] [expr {$x+0.25}] [expr {$yPB+0.25}]
    R metal4 [expr {$bx-0.25}] [expr {$yBI-0.3}] [expr {$bx+0.25}] [expr {$yPB+0.25}]
    # BP: M3 up, M4 across at yBP to xq1's base stack; xcc1's bottom plate by a Via4 tab on its left
    lassign $rb1 x ytop ybot
    V 2 3 [expr {$x-0.3}] [expr {$ytop-0.3}] [expr {$x+0.3}] [expr {$ytop+0.3}]
    R metal3 [expr {$x-0.25}] $ytop [expr {$x+0.25}] [expr {$yBP+0.25}]
    V 3 4 [expr {$x-0.25}] [expr {$yBP-0.25}] [expr {$x+0.25}] [expr {$yBP+0.25}]
    set bx [dict get $bst q1]
    R metal4 [expr {$bx-0.25}] [expr {$yBP-0.25}] [expr {$x+0.25}] [expr {$yBP+0.25}]
    R metal3 [expr {$bx-0.3}] [expr {$yq-4.5}] [expr {$bx+0.3}] [expr {$yBP+0.25}]
    V 3 4 [expr {$bx-0.3}] [expr {$yBP-0.25}] [expr {$bx+0.3}] [expr {$yBP+0.25}]
    set tabx [expr {2*$X0-$xcc-$hc-0.6}]
    R metal5 [expr {$tabx-2.0}] [expr {$yBP-0.3}] $tabx [expr {$yBP+0.3}]
    V 4 5 [expr {$tabx-2.0}] [expr {$yBP-0.3}] [expr {$tabx-1.2}] [expr {$yBP+0.3}]
    # BIN: M5 up into xci2's bottom plate
    lassign $ri2 x ytop ybot
    V 2 5 [expr {$x-0.3}] [expr {$ytop-0.3}] [expr {$x+0.3}] [expr {$ytop+0.3}]
    R metal5 [expr {$x-0.3}] $ytop [expr {$x+0.3}] [expr {$yci-$hi}]
    # BN: M4 up and across at yBNr to xq2's base stack
    set yBNr $yBN
    lassign $rb2 x ytop ybot
    V 2 4 [expr {$x-0.3}] [expr {$ytop-0.3}] [expr {$x+0.3}] [expr {$ytop+0.3}]
    R metal4 [expr {$x-0.25}] $ytop [expr {$x+0.25}] [expr {$yBNr+0.25}]
    set bx [dict get $bst q2]
    R metal4 [expr {$bx-0.25}] [expr {$yBNr-0.25}] [expr {$x+0.25}] [expr {$yBNr+0.25}]
    # VBI: the injection bias rppd's lower ends (M4)
    set yb [lindex $ri1 2]
    foreach r [list $ri1 $ri2] { set x [lindex $r 0]; V 2 4 [expr {$x-0.3}] [expr {$yb-0.3}] [expr {$x+0.3}] [expr {$yb+0.3}] }
    R metal4 [expr {[lindex $ri1 0]-0.3}] [expr {$yb-0.3}] [expr {[lindex $ri2 0]+0.3}] [expr {$yb+0.3}]
    PORT VBI metal4 [expr {[lindex $ri1 0]-0.3}] [expr {$yb-0.3}] [expr {[lindex $ri1 0]+0.9}] [expr {$yb+0.3}]
    # VB: the base bias rppd's lower ends (M2 under them), M5 up at xVB, M4 to xqd1's base stack
    set yvb [expr {$yb - 1.0}]
    set xVB 100.5
    foreach r [list $rb1 $rb2] { set x [lindex $r 0]; R metal2 [expr {$x-0.3}] [expr {$yvb-0.25}] [expr {$x+0.3}] $yb }
    R metal2 [expr {$xVB-0.3}] [expr {$yvb-0.25}] [expr {[lindex $rb2 0]+0.3}] [expr {$yvb+0.25}]
    V 2 5 [expr {$xVB-0.3}] [expr {$yvb-0.3}] [expr {$xVB+0.3}] [expr {$yvb+0.3}]
    set yVB [expr {$yq-4.5}]
    R metal5 [expr {$xVB-0.3}] $yvb [expr {$xVB+0.3}] [expr {$yVB+0.3}]
    V 4 5 [expr {$xVB-0.3}] [expr {$yVB-0.3}] [expr {$xVB+0.3}] [expr {$yVB+0.3}]
    set bx [dict get $bst qd]
    R metal4 [expr {$xVBi-0.3}] [expr {$yVB-0.25}] [expr {$xVB}] [expr {$yVB+0.25}]
    R metal5 [expr {$xVBi-0.3}] [expr {$ydi-5.0}] [expr {$xVBi+0.3}] [expr {$yVB+0.3}]
    V 4 5 [expr {$xVBi-0.3}] [expr {$yVB-0.3}] [expr {$xVBi+0.3}] [expr {$yVB+0.3}]
    V 3 4 [expr {$bx-0.3}] [expr {$yVB-0.25}] [expr {$bx+0.3}] [expr {$yVB+0.25}]
    PORT VB metal2 [expr {$xVB-0.3}] [expr {$yvb-0.25}] [expr {$xVB+1.5}] [expr {$yvb+0.25}]
    # ================= tank: cmim row under the coil pins, switches and varactors under it
    set yct [expr {$ys2 + 17.9}]
    set hf [expr {$P(cf_w)/2.0}]
    set xcvc [expr {$X0 - $hf - 1.8 - $P(cv_w)/2.0}]
    set xc1c [expr {$xcvc - $P(cv_w)/2.0 - 1.8 - $P(cs1_w)/2.0}]
    set xc0c [expr {$xc1c - $P(cs1_w)/2.0 - 1.45 - $P(cs0_w)/2.0}]
    cmim xcf $P(cf_w) $X0 $yct
    foreach sg {1 -1} sfx {p n} {
        set m [expr {$sg > 0 ? 0.0 : 2*$X0}]
        cmim [expr {$sg > 0 ? "xcv1" : "xcv2"}] $P(cv_w) [expr {$m+$sg*$xcvc}] $yct
        cmim xcs1$sfx $P(cs1_w) [expr {$m+$sg*$xc1c}] $yct
        cmim xcs0$sfx $P(cs0_w) [expr {$m+$sg*$xc0c}] $yct
        # TopMetal1 across the top plates of each side, TopVia2 into the strap over xcv
        R metal6 [expr {$m+$sg*($xc0c+$P(cs0_w)/2.0-1.0)}] [expr {$yct-2.0}] [expr {$m+$sg*($xcvc-$P(cv_w)/2.0+1.0)}] [expr {$yct+2.0}]
        R via6 [expr {$m+$sg*($xcvc-$P(cv_w)/2.0+0.5)}] [expr {$yct-$P(cv_w)/2.0+1.0}] [expr {$m+$sg*($xcvc+$P(cv_w)/2.0-0.5)}] [expr {$yct+$P(cv_w)/2.0-1.0}]
    }
    # xcf: top plate (TP) joins xcv1's on TopMetal1; bottom plate (TN) by an M5 tab onto the TN stack of xrdq (below)
    R metal6 [expr {$xcvc}] [expr {$yct-3.0}] [expr {$X0-$hf+1.0}] [expr {$yct+3.0}]
    R metal5 [expr {$X0+0.5}] [expr {$yct-10.0}] [expr {$X0+3.5}] [expr {$yct-$hf}]
    R metal5 [expr {$X0+0.5}] [expr {$yct-10.0}] [expr {$X0+5.5}] [expr {$yct-8.0}]
    # switches and varactors: xms0 left, xms1b right, varactor rows P N in the middle (M1-M3, under the cmim)
    set ymos [expr {$ys2 + 5.6}]
    set w0 [mosblock xms0 {A} $P(sw0_w) $P(sw0_l) $P(sw0_ng) 16.0 $ymos]
    set w1 [mosblock xms1b {A A} $P(sw1_w) $P(sw1_l) $P(sw1_ng) 90.0 $ymos]
    set vv [mosblock xmv {P N} $P(v_w) $P(v_l) $P(v_ng) 29.0 $ymos {} 0.7 1]
    # ================= long rppd in the left column: VSS (or VVAR) at their lower ends
    set ylr [expr {[dict get $si top] + 1.8}]
    set rl {}
    foreach nm {xrs0p xrs1p xrs0n xrs1n xrv1 xrv2} x {2.25 3.85 5.45 7.05 10.75 12.35} len [list $P(rs_l) $P(rs_l) $P(rs_l) $P(rs_l) $P(rv_l) $P(rv_l)] {
        lappend rl [rppd $nm $rw $len $x $ylr]
    }
    set yb [lindex [lindex $rl 0] 2]
    R metal2 0.4 [expr {$yb-0.3}] [expr {[lindex [lindex $rl 3] 0]+0.3}] [expr {$yb+0.3}]
    V 2 3 0.4 [expr {$yb-0.3}] 1.4 [expr {$yb+0.3}]
    R metal3 0.4 1.3 1.4 [expr {$yb+0.3}]
    R metal2 [expr {[lindex [lindex $rl 4] 0]-0.3}] [expr {$yb-0.3}] [expr {[lindex [lindex $rl 5] 0]+0.3}] [expr {$yb+0.3}]
    PORT VVAR metal2 [expr {[lindex [lindex $rl 4] 0]-0.3}] [expr {$yb-0.3}] [expr {[lindex [lindex $rl 5] 0]+0.3}] [expr {$yb+0.3}]
    # tank tracks (M4, under the MOS of the tank): each from its rppd's upper end to the switch or varactor
    # bus and the cmim's Via4 tab: S0P S1P S0N S1N VGP VGN
    set tabx [list [expr {$xc0c}] [expr {$xc1c}] [expr {2*$X0-$xc0c}] [expr {2*$X0-$xc1c}] [expr {$xcvc}] [expr {2*$X0-$xcvc}]]
    set tabh [list [expr {$P(cs0_w)/2.0}] [expr {$P(cs1_w)/2.0}] [expr {$P(cs0_w)/2.0}] [expr {$P(cs1_w)/2.0}] [expr {$P(cv_w)/2.0}] [expr {$P(cv_w)/2.0}]]
    set buses [list [list [dict get $w0 A D] $w0] [list [dict get $w1 A D] $w1] [list [dict get $w0 A S] $w0] [list [dict get $w1 A S] $w1] [list [dict get $vv P G] $vv] [list [dict get $vv N G] $vv]]
    set i 0
    foreach r $rl dy {5.1 4.2 3.3 2.4 1.5 0.6} {
        set yt [expr {$ys2 + $dy}]
        lassign $r x ytop ybot
        set tx [lindex $tabx $i]; set th [lindex $tabh $i]
        lassign [lindex $buses $i] bx blk
        V 2 3 [expr {$x-0.3}] [expr {$ytop-0.3}] [expr {$x+0.3}] [expr {$ytop+0.3}]
        R metal3 [expr {$x-0.25}] $ytop [expr {$x+0.25}] [expr {$yt+0.25}]
        V 3 4 [expr {$x-0.25}] [expr {$yt-0.25}] [expr {$x+0.25}] [expr {$yt+0.25}]
        R metal4 [expr {$x-0.25}] [expr {$yt-0.25}] [expr {max($tx,$bx)+0.5}] [expr {$yt+0.25}]
        R metal3 [expr {$bx-0.25}] [expr {$yt-0.25}] [expr {$bx+0.25}] [dict get $blk ylo]
        V 3 4 [expr {$bx-0.25}] [expr {$yt-0.25}] [expr {$bx+0.25}] [expr {$yt+0.25}]
        R metal5 [expr {$tx-0.5}] [expr {$yt-0.3}] [expr {$tx+0.5}] [expr {$yct-$th}]
        V 4 5 [expr {$tx-0.5}] [expr {$yt-0.3}] [expr {$tx+0.5}] [expr {$yt+0.3}]
        incr i
    }
    PORT B0 metal3 [expr {[dict get $w0 A G]-0.25}] [dict get $w0 ylo] [expr {[dict get $w0 A G]+0.25}] [dict get $w0 yhi]
    PORT B1 metal3 [expr {[dict get $w1 A G]-0.25}] [dict get $w1 ylo] [expr {[dict get $w1 A G]+0.25}] [dict get $w1 yhi]
    # VSD: the varactors' four S/D buses tied in M4 above the rows, to xrvs's upper end; VTUNE at its lower end
    set yvs [expr {[dict get $vv yhi] + 0.8}]
    set vbx [list [dict get $vv P D] [dict get $vv N D] [dict get $vv N S] [dict get $vv P S]]
    set xrvs 47.5
    R metal4 [expr {[dict get $vv P D]-0.3}] [expr {$yvs-0.3}] [expr {$xrvs+0.3}] [expr {$yvs+0.3}]
    foreach bx $vbx {
        R metal3 [expr {$bx-0.25}] [dict get $vv yhi] [expr {$bx+0.25}] [expr {$yvs+0.3}]
        V 3 4 [expr {$bx-0.25}] [expr {$yvs-0.3}] [expr {$bx+0.25}] [expr {$yvs+0.3}]
    }
    set rvs [rppd xrvs $rw $P(rvs_l) [expr {$xrvs-0.25}] [expr {$yvs - $P(rvs_l) - 1.2}]]
    lassign $rvs x ytop ybot
    R metal2 [expr {$x-0.3}] $ytop [expr {$x+0.3}] $yvs
    V 2 4 [expr {$x-0.3}] [expr {$yvs-0.3}] [expr {$x+0.3}] [expr {$yvs+0.3}]
    PORT VTUNE metal2 [expr {$x-0.3}] [expr {$ybot-0.3}] [expr {$x+0.3}] [expr {$ybot+0.3}]
    # de-Q rppd xrdq across the tank, between the straps: stacks to TopMetal2 under each
    set rdq [rppd xrdq $P(rdq_w) $P(rdq_l) [expr {$X0-$P(rdq_w)/2.0}] [expr {$ys2+5.6}]]
    lassign $rdq x ytop ybot
    set tpx [expr {$tpx2-2.1}]; set tnx [expr {2*$X0-$tpx2+0.1}]
    R metal2 $tpx [expr {$ybot-0.3}] [expr {$x+0.3}] [expr {$ybot+0.3}]
    V 2 5 [expr {$tpx+1.4}] [expr {$ybot-0.3}] [expr {$tpx+2.0}] [expr {$ybot+0.3}]
    V57 [expr {$tpx-1.6}] [expr {$ybot-1.0}] [expr {$tpx+2.0}] [expr {$ybot+1.0}]
    R metal2 [expr {$x-0.3}] [expr {$ytop-0.3}] [expr {$tnx+1.0}] [expr {$ytop+0.3}]
    R metal2 [expr {$tnx+0.7}] [expr {$ybot+2.0}] [expr {$tnx+1.3}] $ytop
    V 2 5 [expr {$tnx+0.7}] [expr {$ybot+2.0}] [expr {$tnx+1.3}] [expr {$ybot+2.6}]
    V57 $tnx [expr {$ybot+1.6}] [expr {$tnx+3.6}] [expr {$ybot+3.6}]
    select top cell
    puts "BOX [box values]"
}

# ---- main: one cell a run, CELL=vco_core or ilft_core
set cell $::env(CELL)
gds readonly true
gds read $out/npn.gds
draw_[string map {_core {}} $cell]
select top cell
set drcerr [drccheck $cell]
gds write $out/$cell.gds
puts "CORE $cell: wrote $out/$cell.gds, Magic DRC $drcerr"
quit -noprompt
