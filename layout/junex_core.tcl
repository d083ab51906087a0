# ---------------------------------------------------------------------------
# junex_core.tcl  the Junex core drawn in Magic: pair, tail, bank, varactor
# ---------------------------------------------------------------------------
# Two cells, junex_pt (pair and tail) and junex_bv (bank and varactors), each
# drawn about the tank axis x = 0, and junex_core, which stacks them and
# writes build/layout/junex_core.gds. Units are um. The npn13G2 cells with
# Nx > 1 come from the kit's KLayout PCell (layout/npn_cells.py, run first by
# make layout); Nx = 1 is read from the kit's sg13g2_pr.gds.
# Layers: metal1..metal5, metal6 = TopMetal1 (MIM top plate), metal7 =
# TopMetal2, via5 = TopVia1, via6 = TopVia2. MIM bottom plates are Metal5.

# ===========================================================================
# junex_pt: pair and tail
# ===========================================================================
# source this file, then call draw_junex_pt [name value ...]: it (re)creates
# cell junex_pt in the current Magic session and leaves it loaded; the sizes at
# the top of the proc are the defaults (e.g. draw_junex_pt nx_tail 10 w_rt 40).
# Units are um; x = 0 is the tank axis.
#
# npn13G2 cells: Nx = 1 is read from the kit's sg13g2_pr.gds; Nx > 1 from
# $::jpt::npn_dir/npn13G2_x<Nx>.gds, written before Magic by
#     $PYTHON_EXE layout/npn_pcell.py build/npn 4 8
# (the kit's KLayout PCell, library SG13_dev, renamed npn13G2_x<Nx>).
#
# Floor plan, top to bottom:
#   ap/an TopMetal1 straps on the top edge, through the cross-coupling caps
#   Q1/Q2 mirrored about x = 0; base wires cross between the caps (b1 Metal3,
#   b2 Metal4); RB1/RB2 under the pair; tail bar (Metal3)
#   xqt + xqr side by side, xrt + xrr side by side, vss rail (Metal3)
#   MOS column to the right of xqr; rppd array under the tail, xcvb over it
#   vss (Metal4) and vdd (Metal3) buses and the ports on the bottom edge

namespace eval jpt {
    variable npn_dir [file normalize [file join [file dirname [info script]] .. build layout npn]]
    variable cache
    array set cache {}
    variable extb {}
    variable tmpn 0
}

# -- drawing helpers (um) ----------------------------------------------------

proc jpt::g {v} {
    # snap to the 5 nm internal grid
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

proc jpt::setbox {x1 y1 x2 y2} {
    if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
    if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
}

proc jpt::R {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
}

# metal stack from metal lo to metal hi over one rectangle; via1..via4 areas
# shrunk by 0.06 (endcap 0.065 all round), TopVia1 area by 0.32 (TopMetal1
# enclosure 0.42 with the 0.1 cut border)
proc jpt::STACK {lo hi x1 y1 x2 y2} {
    if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
    if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
    for {set m $lo} {$m <= $hi} {incr m} {
        R metal$m $x1 $y1 $x2 $y2
    }
    for {set m $lo} {$m < $hi} {incr m} {
        set s [expr {$m == 5 ? 0.32 : 0.06}]
        R via$m [expr {$x1 + $s}] [expr {$y1 + $s}] [expr {$x2 - $s}] [expr {$y2 - $s}]
    }
}

# one 0.2 um cut (via1..via4) centred at x y
proc jpt::CUT {n x y} {
    R via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc jpt::LBL {name layer x1 y1 x2 y2 {port 0}} {
    setbox $x1 $y1 $x2 $y2
    label $name c $layer
    if {$port} {
        port make
    }
}

# make (once) a gencell device and return its cell name
proc jpt::DEV {gencell args} {
    variable cache
    variable tmpn
    set key "$gencell $args"
    if {[info exists cache($key)]} {
        return $cache($key)
    }
    box values 0 0 0 0
    set inst jpt_tmp[incr tmpn]
    magic::gencell sg13g2::$gencell $inst {*}$args
    set c [instance list celldef $inst]
    select cell $inst
    delete
    select clear
    set cache($key) $c
    return $c
}

# place a cell with its origin at x y; orient "" or h, v, 90, 180, 270
proc jpt::PLACE {cell inst x y {orient ""}} {
    box values 0 0 0 0
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [g $x]um [g $y]um
    } else {
        getcell $cell $orient child 0 0 parent [g $x]um [g $y]um
    }
    identify $inst
    select clear
}

# rppd segment, vertical, its bottom pad centre at x ybot; returns
# {ytop_pad_centre ybot_pad_centre}. Records its EXTBlock area.
proc jpt::RSEG {inst w l x ybot} {
    variable extb
    set c [DEV rppd w $w l $l bar 0 guard 0]
    set yc [expr {$ybot + $l / 2.0 + 0.24}]
    PLACE $c $inst $x $yc
    lappend extb [list [expr {$x - $w / 2.0 - 0.18}] [expr {$yc - $l / 2.0 - 0.61}] \
                       [expr {$x + $w / 2.0 + 0.18}] [expr {$yc + $l / 2.0 + 0.61}]]
    return [list [expr {$yc + $l / 2.0 + 0.24}] $ybot]
}

# a chain of rppd segments in series, bottom pads at ybot. xs, ls: x and l
# of each segment; first: "bot" or "top", where the chain's first terminal
# is. Joints alternate top and bottom; returns {x_first y_first x_last y_last}.
proc jpt::CHAIN {name w ls xs ybot first} {
    set n [llength $xs]
    set h [expr {$w / 2.0 - 0.07}]
    for {set i 1} {$i <= $n} {incr i} {
        set xx($i) [lindex $xs [expr {$i - 1}]]
        lassign [RSEG ${name}_$i $w [lindex $ls [expr {$i - 1}]] $xx($i) $ybot] ytop($i)
    }
    for {set i 1} {$i < $n} {incr i} {
        set j [expr {$i + 1}]
        if {($i % 2 == 1) == ($first eq "bot")} {
            set y0 [expr {min($ytop($i), $ytop($j))}]
            set y1 [expr {max($ytop($i), $ytop($j))}]
        } else {
            set y0 $ybot
            set y1 $ybot
        }
        R metal2 [expr {$xx($i) - $h}] [expr {$y0 - 0.185}] [expr {$xx($j) + $h}] [expr {$y1 + 0.185}]
    }
    set y1 [expr {$first eq "bot" ? $ybot : $ytop(1)}]
    set lastbot [expr {($n % 2 == 0) == ($first eq "bot")}]
    set yn [expr {$lastbot ? $ybot : $ytop($n)}]
    return [list $xx(1) $y1 $xx($n) $yn]
}

# nmos with guard ring, gate contacts top and bottom, and no Metal2 of its
# own (viasrc, viadrn, viagate 0); origin at its centre. A via1 on each strip:
# drains go up on Metal2 over the gate bar to a bar above, sources down to a
# bar below. The gate: a via1 on the top gate bar above the first source,
# Metal2 up past the ring, via2, and a Metal3 line at top + 0.95 to xg.
proc jpt::MOS {inst w l nf xm yc xg} {
    set c [DEV sg13_lv_nmos w $w l $l nf $nf guard 1 conn_gates 1 viasrc 0 viadrn 0 viagate 0]
    PLACE $c $inst $xm $yc
    set p   [expr {$l + 0.38}]
    set bx  [expr {$nf * $p / 2.0 + 0.69}]
    set by  [expr {$w / 2.0 + 0.77}]
    set top [expr {$yc + $by}]
    set bot [expr {$yc - $by}]
    set dxs {}
    set sxs {}
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$xm + ($k - $nf / 2.0) * $p}]
        CUT 1 $x $yc
        if {$k % 2 == 0} {
            lappend dxs $x
            R metal2 [expr {$x - 0.1}] [expr {$yc - 0.15}] [expr {$x + 0.1}] [expr {$top + 0.55}]
        } else {
            lappend sxs $x
            R metal2 [expr {$x - 0.1}] [expr {$bot - 0.65}] [expr {$x + 0.1}] [expr {$yc + 0.15}]
        }
    }
    set dx0 [expr {[lindex $dxs 0] - 0.1}]
    set dx1 [expr {[lindex $dxs end] + 0.1}]
    R metal2 $dx0 [expr {$top + 0.25}] $dx1 [expr {$top + 0.55}]
    set sx0 [expr {min([lindex $sxs 0] - 0.1, $xm + 0.45)}]
    set sx1 [expr {max([lindex $sxs end] + 0.1, $xm + 0.85)}]
    R metal2 $sx0 [expr {$bot - 0.65}] $sx1 [expr {$bot - 0.25}]
    # gate
    set xs [lindex $sxs 0]
    set gb [expr {$yc + $w / 2.0 + 0.22}]
    R metal1 [expr {$xs - 0.15}] [expr {$gb - 0.105}] [expr {$xs + 0.15}] [expr {$gb + 0.105}]
    CUT 1 $xs $gb
    R metal2 [expr {$xs - 0.15}] [expr {$gb - 0.1}] [expr {$xs + 0.15}] [expr {$gb + 0.1}]
    R metal2 [expr {$xs - 0.1}] [expr {$gb - 0.1}] [expr {$xs + 0.1}] [expr {$top + 0.04}]
    # the bottom gate bar's Metal1 grown to the minimum area
    set gx [expr {$nf * $p / 2.0}]
    set gbb [expr {$yc - $w / 2.0 - 0.22}]
    R metal1 [expr {$xm - $gx}] [expr {$gbb - 0.105}] [expr {$xm + $gx}] [expr {$gbb + 0.105}]
    CUT 2 $xs [expr {$top - 0.11}]
    set gy [expr {$top + 0.95}]
    R metal3 [expr {$xs - 0.1}] [expr {$top - 0.26}] [expr {$xs + 0.1}] [expr {$gy + 0.15}]
    R metal3 [expr {$xg - 0.15}] [expr {$gy - 0.15}] [expr {$xs + 0.1}] [expr {$gy + 0.15}]
    return [dict create top $top bot $bot gy $gy dx0 $dx0 dx1 $dx1 sx0 $sx0 sx1 $sx1 \
                dbar [list [expr {$top + 0.25}] [expr {$top + 0.55}]] \
                sbar [list [expr {$bot - 0.65}] [expr {$bot - 0.25}]] \
                sxs $sxs dxs $dxs bx $bx by $by]
}

proc jpt::npnname {nx} {
    return [expr {$nx == 1 ? "npn13G2" : "npn13G2_x$nx"}]
}

# a MOS gate line joined to its own drain bar at xg (Metal2 patch and via2)
proc jpt::gate_to_drain {d n xg} {
    lassign [dict get $d $n dbar] d0 d1
    set gy [dict get $d $n gy]
    R metal2 [expr {$xg - 0.15}] $d0 [dict get $d $n dx0] $d1
    R metal2 [expr {$xg - 0.15}] $d0 [expr {$xg + 0.15}] [expr {$gy + 0.15}]
    CUT 2 $xg $gy
}

# -- the cell ----------------------------------------------------------------

proc draw_junex_pt {args} {
    set ::jpt::extb {}

    # ---- sizes (schematic values; change here) ----
    set nx_pair 4        ;# xq1, xq2 npn13G2 Nx
    set nx_tail 8        ;# xqt npn13G2 Nx (xqr stays Nx = 1)
    set w_rt    48.0     ;# xrt rppd w (degeneration) ...
    set l_rt    1.6
    set n_rt    2        ;# ... drawn as n_rt (1 or 2) equal pieces in parallel
    set l_rr    4.2      ;# xrr rppd w 0.5
    set l_rb    7.7      ;# xrb1, xrb2 rppd w 0.5
    set cc_wl   12.0     ;# xcc1, xcc2 cap_cmim w = l
    set w_rc    1.0      ;# xrc1, xrc2 rsil
    set l_rc    1.6
    set cvb_wl  18.0     ;# xcvb cap_cmim w = l
    # rppd chains, left to right: name w l(schematic) segments
    set chains {
        xrv1 1.0 3.6  1
        xrv2 1.0 73.0 5
        xrd  0.5 230  16
        xru  0.5 38   4
        xre1 0.5 10   2
        xre2 0.5 90   6
        xrs2 0.5 70   5
        xrs1 0.5 30   3
        xrn  0.5 16   2
    }
    # MOS column, bottom to top: name w(finger) l nf
    set mos {
        xmn  1.2  0.2  1
        xmnd 1.0  0.13 2
        xmi  1.0  0.13 1
        xmd  0.67 0.13 3
        xmdd 1.33 0.13 3
        xms  0.5  1.4  1
    }
    # any of the above may be given as arguments: draw_junex_pt nx_tail 10 w_rt 40
    foreach {k v} $args {
        set $k $v
    }
    # ---- placement constants ----
    set yqt    -10.78   ;# tail npn row (centre)
    set yab    -37.0    ;# bottom pad centre of the rppd array
    set xl     -12.85   ;# left edge of the array and of xcvb

    if {[lsearch [cellname list allcells] junex_pt] >= 0} {
        cellname delete junex_pt
    }
    load junex_pt
    snap internal
    gds readonly true
    foreach nx [list $nx_pair $nx_tail] {
        set nm npn13G2_x$nx
        if {$nx > 1 && [lsearch [cellname list allcells] $nm] < 0} {
            set f [file join $::jpt::npn_dir $nm.gds]
            if {![file exists $f]} {
                error "$f is missing: run make layout"
            }
            gds read $f
        }
    }
    if {[lsearch [cellname list allcells] npn13G2] < 0} {
        gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
    }
    load junex_pt

    # ===================== pair =====================
    set offp [expr {($nx_pair - 1) * 0.925}]
    set xq   [expr {3.725 + $offp}]          ;# npn centres: bboxes 0.75 apart
    set hc   [expr {0.925 + $offp}]          ;# C and E strip half length
    set cy0  [expr {$nx_pair == 1 ? 1.01 : 1.02}]
    set hcap [expr {$cc_wl / 2.0 + 0.6}]     ;# cap Metal5 half size
    set xc   [expr {max($xq, $hcap + 0.9)}]  ;# cap centres, ap/an straps
    set yc   [expr {6.2 + $hcap}]            ;# cap Metal5 0.5 above the collector stacks
    set ytop [expr {$yc + $hcap + 0.6}]      ;# top edge
    jpt::PLACE [jpt::npnname $nx_pair] xq1 [expr {-$xq - $offp}] 0
    jpt::PLACE [jpt::npnname $nx_pair] xq2 [expr {$xq + $offp}] 0 h
    set ccell [jpt::DEV cap_cmim w $cc_wl l $cc_wl]
    jpt::PLACE $ccell xcc2 [expr {-$xc}] $yc
    jpt::PLACE $ccell xcc1 $xc $yc h
    foreach s {-1 1} net {ap an} {
        set x [expr {$s * $xq}]
        # collector: Metal1 up from the C strip, full stack to TopMetal1
        jpt::R metal1 [expr {$x - $hc}] $cy0 [expr {$x + $hc}] 5.7
        jpt::STACK 1 6 [expr {$x - $hc}] 3.9 [expr {$x + $hc}] 5.7
        # TopMetal1 strap 4 um wide through the cap's top plate to the top edge
        set xs [expr {$s * $xc}]
        jpt::R metal6 [expr {$xs - 2.0}] 3.9 [expr {$xs + 2.0}] $ytop
        # TopMetal1 filled between the stack and the cap's top plate (TM1.b notch)
        set htm [expr {$cc_wl / 2.0 - 0.2}]
        jpt::R metal6 [expr {max($x - $hc, $xs - $htm)}] 3.9 [expr {min($x + $hc, $xs + $htm)}] [expr {$yc - $htm + 0.5}]
        jpt::LBL $net metal6 [expr {$xs - 2.0}] [expr {$ytop - 0.5}] [expr {$xs + 2.0}] $ytop 1
        # tail: Metal3 from the E strap down to the tail bar
        jpt::R via2 [expr {$x - 1.44}] -0.725 [expr {$x + 1.44}] 0.71
        jpt::R metal3 [expr {$x - 1.5}] -6.9 [expr {$x + 1.5}] 0.77
    }
    # xrc1, xrc2 (rsil) under the caps' inner bottom corners: the top head
    # stacked up to the bottom plate, the bottom head down to the base wire
    set xi0 [expr {$xc - $hcap}]
    set xi1 [expr {$xi0 + 0.7}]
    set xrs [expr {($xi0 + $xi1) / 2.0}]
    set yrs [expr {$yc - $hcap + 2.1}]
    set rsc [jpt::DEV rsil w $w_rc l $l_rc bar 0 guard 0]
    jpt::PLACE $rsc xrc2 [expr {-$xrs}] $yrs
    jpt::PLACE $rsc xrc1 $xrs $yrs
    set hh [expr {$l_rc / 2.0 + 0.2}]             ;# head pad centres
    foreach s {-1 1} low {4 3} {
        set x [expr {$s * $xrs}]
        jpt::STACK 2 5 [expr {$x - 0.43}] [expr {$yrs + $hh - 0.145}] [expr {$x + 0.43}] [expr {$yrs + $hh + 0.355}]
        jpt::STACK 2 $low [expr {$x - 0.43}] [expr {$yrs - $hh - 0.355}] [expr {$x + 0.43}] [expr {$yrs - $hh + 0.145}]
    }
    set ytab [expr {$yrs - $hh + 0.145}]
    set ya 3.2
    set yb 2.2
    # b2 (left cap's bottom plate to Q2's base): Metal4
    jpt::R metal4 [expr {-$xi1}] [expr {$ya - 0.35}] [expr {-$xi0}] $ytab
    jpt::R metal4 [expr {-$xi1}] [expr {$ya - 0.35}] 2.6 [expr {$ya + 0.35}]
    jpt::R metal4 1.9 -1.9 2.6 [expr {$ya + 0.35}]
    jpt::STACK 1 4 1.9 -1.9 2.6 -1.1
    jpt::R metal1 1.9 -1.9 3.5 -1.02
    jpt::LBL xpair_b2 metal4 1.9 0.0 2.6 0.5
    # b1 (right cap's bottom plate to Q1's base): Metal3
    jpt::R metal3 $xi0 [expr {$yb - 0.35}] $xi1 $ytab
    jpt::R metal3 -2.6 [expr {$yb - 0.35}] $xi1 [expr {$yb + 0.35}]
    jpt::R metal3 -2.6 -1.9 -1.9 [expr {$yb + 0.35}]
    jpt::STACK 1 3 -2.6 -1.9 -1.9 -1.1
    jpt::R metal1 -3.5 -1.9 -1.9 -1.02
    jpt::LBL xpair_b1 metal3 -2.6 0.0 -1.9 0.5

    # RB1, RB2 horizontal under the pair: inner pad b, outer pad vbb
    set yrb -4.2
    set rbc [jpt::DEV rppd w 0.5 l $l_rb bar 0 guard 0]
    set xrb [expr {3.24 + $l_rb / 2.0 + 0.61}]
    jpt::PLACE $rbc xrb1 [expr {-$xrb}] $yrb 90
    jpt::PLACE $rbc xrb2 $xrb $yrb 90
    set pin  [expr {$xrb - $l_rb / 2.0 - 0.24}]
    set pout [expr {$xrb + $l_rb / 2.0 + 0.24}]
    foreach s {-1 1} {
        lappend ::jpt::extb [list [expr {$s * $xrb - $l_rb / 2.0 - 0.61}] [expr {$yrb - 0.43}] \
                                  [expr {$s * $xrb + $l_rb / 2.0 + 0.61}] [expr {$yrb + 0.43}]]
        jpt::R metal2 [expr {$s * 1.9}] -4.385 [expr {$s * 2.6}] -1.1
        jpt::R metal2 [expr {$s * ($pin + 0.185)}] -4.385 [expr {$s * 1.9}] -4.015
        jpt::STACK 2 4 [expr {$s * ($pout - 0.3)}] [expr {$yrb - 0.3}] [expr {$s * ($pout + 0.3)}] [expr {$yrb + 0.3}]
    }
    jpt::R metal4 $xl -4.4 [expr {$pout + 0.3}] -4.0
    jpt::LBL vbb metal4 -1.0 -4.4 1.0 -4.0

    # tail bar and xqt's collector
    set offt [expr {($nx_tail - 1) * 0.925}]
    set hct  [expr {0.925 + $offt}]
    set hbt  [expr {0.975 + $offt}]
    jpt::R metal3 [expr {-$xq - 1.5}] -6.9 [expr {$xq + 1.5}] -5.3
    jpt::PLACE [jpt::npnname $nx_tail] xqt [expr {-$offt}] $yqt
    jpt::R metal1 [expr {-$hct}] [expr {$yqt + 1.02}] $hct -5.3
    jpt::STACK 1 3 [expr {-$hct}] -6.9 $hct -5.3
    jpt::LBL tail metal3 -1.0 -6.9 1.0 -5.3

    # ===================== tail =====================
    set xr [expr {3.35 + $offt + 0.6 + 3.35}]   ;# xqr centre, bboxes 0.6 apart
    jpt::PLACE npn13G2 xqr $xr $yqt
    jpt::R metal1 [expr {$xr - 0.925}] [expr {$yqt - 1.26}] [expr {$xr - 0.6}] [expr {$yqt + 1.25}]
    jpt::R metal1 [expr {$hbt - 0.05}] [expr {$yqt - 1.26}] [expr {$xr - 0.8}] [expr {$yqt - 1.02}]
    jpt::R metal1 [expr {$xr + 0.8}] [expr {$yqt + 1.01}] [expr {$xr + 2.75}] [expr {$yqt + 1.25}]
    set xip0 [expr {$xr + 2.05}]
    set xip1 [expr {$xr + 2.75}]
    jpt::STACK 1 3 $xip0 [expr {$yqt + 0.75}] $xip1 [expr {$yqt + 1.45}]

    # xrt: n_rt pieces under xqt, rows 0.5 apart; row 1 et on top, row 2 et at the bottom
    set wp  [expr {$w_rt / $n_rt}]
    set hp  [expr {$wp / 2.0 - 0.07}]              ;# Metal2 pad half width
    set hr  [expr {$l_rt / 2.0 + 0.61}]            ;# EXTBlock half height
    set rtc [jpt::DEV rppd w $wp l $l_rt bar 0 guard 0]
    set yrt1 [expr {$yqt - 3.33 - 0.31 - $hr}]
    set yrt2 [expr {$yrt1 - 2 * $hr - 0.5}]
    jpt::PLACE $rtc xrt_1 0 $yrt1
    lappend ::jpt::extb [list [expr {-$wp / 2.0 - 0.18}] [expr {$yrt1 - $hr}] [expr {$wp / 2.0 + 0.18}] [expr {$yrt1 + $hr}]]
    set et1 [expr {min($hct, $hp) - 0.05}]
    jpt::R metal2 [expr {-$et1}] [expr {$yrt1 + $l_rt / 2.0 + 0.055}] $et1 [expr {$yqt - 0.7}]
    jpt::LBL et metal2 -1.0 [expr {$yrt1 + 2.0}] 1.0 [expr {$yrt1 + 2.5}]
    set ypv [expr {$yrt1 - $l_rt / 2.0 - 0.24}]    ;# row 1's bottom pad (vss)
    set yrtb [expr {$yrt1 - $hr}]                  ;# bottom of xrt
    if {$n_rt == 2} {
        jpt::PLACE $rtc xrt_2 0 $yrt2
        lappend ::jpt::extb [list [expr {-$wp / 2.0 - 0.18}] [expr {$yrt2 - $hr}] [expr {$wp / 2.0 + 0.18}] [expr {$yrt2 + $hr}]]
        # vss between the rows
        jpt::R metal2 [expr {-$hp}] [expr {$yrt2 + $l_rt / 2.0 + 0.055}] $hp [expr {$yrt1 - $l_rt / 2.0 - 0.055}]
        # et to row 2's bottom pad on Metal4
        set yb2 [expr {$yrt2 - $l_rt / 2.0 - 0.24}]
        set xe [expr {min(4.0, $hp - 0.5)}]
        jpt::STACK 2 4 [expr {-$xe}] [expr {$yqt - 0.72}] $xe [expr {$yqt + 0.7}]
        jpt::STACK 2 4 [expr {-$xe}] [expr {$yb2 - 0.18}] $xe [expr {$yb2 + 0.18}]
        jpt::R metal4 [expr {-$xe}] [expr {$yb2 - 0.18}] $xe [expr {$yqt + 0.7}]
        set ypv [expr {($yrt1 + $yrt2) / 2.0}]
        set yrtb [expr {$yrt2 - $hr}]
    }
    # xrr under xqr: er on Metal2
    set hrr [expr {$l_rr / 2.0 + 0.61}]
    set yrr [expr {$yqt - 3.33 - 0.31 - $hrr}]
    set rrc [jpt::DEV rppd w 0.5 l $l_rr bar 0 guard 0]
    jpt::PLACE $rrc xrr $xr $yrr
    lappend ::jpt::extb [list [expr {$xr - 0.43}] [expr {$yrr - $hrr}] [expr {$xr + 0.43}] [expr {$yrr + $hrr}]]
    jpt::R metal2 [expr {$xr - 0.3}] [expr {$yrr + $l_rr / 2.0 + 0.055}] [expr {$xr + 0.3}] [expr {$yqt - 0.7}]
    jpt::LBL xtail_er metal2 [expr {$xr - 0.3}] [expr {$yqt - 3.0}] [expr {$xr + 0.3}] [expr {$yqt - 2.5}]
    set yrrb [expr {$yrr - $l_rr / 2.0 - 0.24}]

    # ---- MOS column right of xqr ----
    set xm [expr {$xr + 6.275}]
    set bxmax 0
    foreach {name w l nf} $mos {
        set bxmax [expr {max($bxmax, $nf * ($l + 0.38) / 2.0 + 0.69)}]
    }
    set xg [expr {$xm - $bxmax - 0.4}]     ;# gate pads
    set y0 [expr {$yqt - 4.6}]
    set d [dict create]
    foreach {name w l nf} $mos {
        set by [expr {$w / 2.0 + 0.77}]
        set ycm [expr {$y0 + $by}]
        dict set d $name [jpt::MOS $name $w $l $nf $xm $ycm $xg]
        set y0 [expr {$ycm + $by + 1.5}]
    }
    # vss rail (Metal3): over xrt's vss pads, xrr's bottom pad, under the column
    set yr1 [expr {$ypv + 0.65}]
    set yr0 [expr {$ypv - 0.65}]
    set xrl [expr {min(-$hp - 0.6, $xl + 3.3)}]
    jpt::R metal3 $xrl $yr0 [expr {$xm + 0.85}] $yr1
    jpt::R via2 [expr {-$hp + 0.06}] [expr {$ypv - 0.125}] [expr {$hp - 0.06}] [expr {$ypv + 0.125}]
    jpt::R metal2 [expr {$xr - 0.25}] [expr {$yrrb - 0.185}] [expr {$xr + 0.25}] $yr1
    jpt::R via2 [expr {$xr - 0.15}] [expr {$yr0 + 0.1}] [expr {$xr + 0.15}] [expr {$yr1 - 0.1}]
    jpt::LBL vss metal3 -1.0 $yr0 1.0 $yr1
    # rings chained on Metal1; each vss source bar stacked down to its ring
    set names [dict keys $d]
    set srcnet {xmn vss xmnd vss xmi vss xmd vss xmdd dmp xms vss}
    for {set i 0} {$i < [llength $names]} {incr i} {
        set n [lindex $names $i]
        set bot [dict get $d $n bot]
        if {$i > 0} {
            set top [dict get $d [lindex $names [expr {$i - 1}]] top]
            jpt::R metal1 [expr {$xm + 0.5}] [expr {$top - 0.26}] [expr {$xm + 0.8}] [expr {$bot + 0.26}]
        }
        if {[dict get $srcnet $n] eq "vss"} {
            lassign [dict get $d $n sbar] s0 s1
            jpt::R metal1 [expr {$xm + 0.5}] $s0 [expr {$xm + 0.8}] [expr {$bot + 0.26}]
            jpt::CUT 1 [expr {$xm + 0.65}] [expr {($s0 + $s1) / 2.0}]
        }
    }
    # the lowest device's sources down to the rail
    lassign [dict get $d [lindex $names 0] sbar] s0 s1
    jpt::R metal2 [expr {$xm + 0.45}] [expr {$yr1 - 0.4}] [expr {$xm + 0.85}] $s1
    jpt::R via2 [expr {$xm + 0.55}] [expr {$yr1 - 0.3}] [expr {$xm + 0.75}] [expr {$yr1 - 0.1}]

    # ===================== rppd array =====================
    set first {xrv2 top xrs1 top}
    set pitch(0.5) 0.8
    set pitch(1.0) 1.3
    set x [expr {$xl + 0.7}]
    set ends [dict create]
    set pw ""
    set pl ""
    foreach {name w ltot n} $chains {
        # lengths on the 10 nm grid: some segments 10 nm longer
        set base [expr {floor(double($ltot) / $n * 100.0 + 1e-6) / 100.0}]
        set extra [expr {round(($ltot - $base * $n) * 100.0)}]
        set xs {}
        set ls {}
        for {set k 0} {$k < $n} {incr k} {
            set lk [format %.2f [expr {$k < $extra ? $base + 0.01 : $base}]]
            if {$pw ne ""} {
                if {$pw == $w && abs($pl - $lk) < 1e-6} {
                    set x [expr {$x + $pitch($w)}]
                } else {
                    # unequal neighbours: each SalBlock 0.2 clear of the other's head (Sal.d, Sal.e)
                    set x [expr {$x + $pw / 2.0 + $w / 2.0 + 0.45}]
                }
            }
            lappend xs $x
            lappend ls $lk
            set pw $w
            set pl $lk
        }
        set f [expr {[dict exists $first $name] ? [dict get $first $name] : "bot"}]
        dict set ends $name [jpt::CHAIN $name $w $ls $xs $yab $f]
        set cw($name) $w
    }
    set xar [expr {$x + $pw / 2.0}]         ;# right edge of the array
    # EXTBlock: fill gaps under 0.31 between neighbouring segments (EXTB.b)
    set arr {}
    foreach r $::jpt::extb {
        lassign $r rx0 ry0 rx1 ry1
        if {$ry0 < $yab} {lappend arr $r}
    }
    set arr [lsort -real -index 0 $arr]
    for {set i 0} {$i < [llength $arr] - 1} {incr i} {
        lassign [lindex $arr $i] ax0 ay0 ax1 ay1
        lassign [lindex $arr [expr {$i + 1}]] bx0 by0 bx1 by1
        if {$bx0 > $ax1 && $bx0 - $ax1 < 0.31} {
            lappend ::jpt::extb [list $ax1 [expr {max($ay0, $by0)}] $bx0 [expr {min($ay1, $by1)}]]
        }
    }
    # joints between chains on the bottom pads
    foreach {a b} {xrv2 xrd xrd xru xre1 xre2 xre2 xrs2 xrs1 xrn} {
        lassign [dict get $ends $a] ax0 ay0 ax1 ay1
        lassign [dict get $ends $b] bx0 by0 bx1 by1
        jpt::R metal2 [expr {$ax1 - $cw($a) / 2.0 + 0.07}] [expr {$yab - 0.185}] \
                      [expr {$bx0 + $cw($b) / 2.0 - 0.07}] [expr {$yab + 0.185}]
        set mid($a) [expr {($ax1 + $bx0) / 2.0}]
    }
    # gs: xrs2's top end to xrs1's top start (Metal2)
    lassign [dict get $ends xrs2] - - gx1 gy1
    lassign [dict get $ends xrs1] gx2 gy2
    jpt::R metal2 [expr {$gx1 - 0.18}] [expr {$gy2 - 0.185}] [expr {$gx1 + 0.18}] $gy1
    jpt::R metal2 [expr {$gx1 - 0.18}] [expr {$gy2 - 0.185}] [expr {$gx2 + 0.18}] [expr {$gy2 + 0.185}]
    # buses on the bottom edge: vss Metal4, vdd Metal3
    set yvs1 [expr {$yab - 0.5}]
    set yvs0 [expr {$yab - 1.2}]
    set ybot [expr {$yab - 1.9}]
    set yvd1 [expr {$ybot + 0.5}]
    jpt::R metal4 $xl $yvs0 [expr {$mid(xre2) + 0.5}] $yvs1
    jpt::R metal3 $xl $ybot [expr {$mid(xrs1) + 0.3}] $yvd1
    # vss: xrv2/xrd joint, xre2/xrs2 joint
    foreach xv [list $mid(xrv2) $mid(xre2)] {
        jpt::STACK 2 4 [expr {$xv - 0.2}] [expr {$yab - 0.185}] [expr {$xv + 0.2}] [expr {$yab + 0.185}]
        jpt::R metal4 [expr {$xv - 0.2}] $yvs0 [expr {$xv + 0.2}] $yab
    }
    jpt::R metal4 $xl $ybot [expr {$xl + 1.0}] $yvs0
    jpt::LBL vss metal4 $xl $ybot [expr {$xl + 1.0}] [expr {$ybot + 0.4}] 1
    # vdd: xrv1's start and the xrs1/xrn joint
    foreach xv [list [lindex [dict get $ends xrv1] 0] $mid(xrs1)] {
        jpt::R metal2 [expr {$xv - 0.18}] $ybot [expr {$xv + 0.18}] $yab
        jpt::R via2 [expr {$xv - 0.1}] [expr {$ybot + 0.1}] [expr {$xv + 0.1}] [expr {$yvd1 - 0.1}]
    }
    jpt::LBL vdd metal3 [expr {$xl + 2.0}] $ybot [expr {$xl + 3.0}] $yvd1 1
    # vddd (xru's end), en (xre1's start): Metal2 to the bottom edge
    lassign [dict get $ends xru] - - x1 y1
    jpt::R metal2 [expr {$x1 - 0.18}] $ybot [expr {$x1 + 0.18}] $yab
    jpt::LBL vddd metal2 [expr {$x1 - 0.18}] $ybot [expr {$x1 + 0.18}] [expr {$ybot + 0.4}] 1
    lassign [dict get $ends xre1] x1 y1
    jpt::R metal2 [expr {$x1 - 0.18}] $ybot [expr {$x1 + 0.18}] $yab
    jpt::LBL en metal2 [expr {$x1 - 0.18}] $ybot [expr {$x1 + 0.18}] [expr {$ybot + 0.4}] 1

    # ---- column nets ----
    set xe0 [expr {$xar - 0.2}]             ;# vbn Metal4 on the right edge
    set xe1 [expr {$xar + 0.2}]
    set xrr [expr {$xm + $bxmax + 0.3}]     ;# Metal2 on the column's right
    # vbn: xmn D and G, xmnd D; Metal2 on the right; to xrn's end on Metal4
    jpt::gate_to_drain $d xmn $xg
    lassign [dict get $d xmn dbar] a0 a1
    lassign [dict get $d xmnd dbar] b0 b1
    jpt::R metal2 [dict get $d xmn dx1] $a0 $xe1 $a1
    jpt::R metal2 [dict get $d xmnd dx1] $b0 [expr {$xrr + 0.3}] $b1
    jpt::R metal2 $xrr $a0 [expr {$xrr + 0.3}] $b1
    jpt::CUT 2 [expr {$xe1 - 0.2}] [expr {($a0 + $a1) / 2.0}]
    jpt::CUT 3 [expr {$xe1 - 0.2}] [expr {($a0 + $a1) / 2.0}]
    jpt::R metal3 [expr {$xe1 - 0.4}] [expr {$a0 - 0.05}] $xe1 [expr {$a1 + 0.05}]
    lassign [dict get $ends xrn] - - x1 y1
    jpt::STACK 2 4 [expr {$x1 - 0.2}] [expr {$yab - 0.2}] [expr {$x1 + 0.2}] [expr {$yab + 0.2}]
    jpt::R metal4 [expr {$x1 - 0.2}] [expr {$yab - 0.2}] $xe1 [expr {$yab + 0.2}]
    jpt::R metal4 $xe0 [expr {$yab - 0.2}] $xe1 $a1
    jpt::LBL vbn metal4 $xe0 [expr {$yab + 3.0}] $xe1 [expr {$yab + 3.5}] 1
    # enb: xmd G, xmnd G, xmi D on Metal4 at xg; Metal3 to the xrd/xru joint
    set gmd  [dict get $d xmd gy]
    set gmnd [dict get $d xmnd gy]
    lassign [dict get $d xmi dbar] c0 c1
    jpt::R metal2 [expr {$xg - 0.2}] $c0 [dict get $d xmi dx0] $c1
    jpt::CUT 2 $xg [expr {($c0 + $c1) / 2.0}]
    jpt::R metal3 [expr {$xg - 0.3}] $c0 [expr {$xg + 0.3}] $c1
    jpt::CUT 3 $xg [expr {($c0 + $c1) / 2.0}]
    jpt::CUT 3 $xg $gmd
    jpt::CUT 3 $xg $gmnd
    set yen [expr {$yrtb - 0.1}]
    jpt::R metal4 [expr {$xg - 0.15}] [expr {$yen - 0.2}] [expr {$xg + 0.15}] [expr {$gmd + 0.15}]
    jpt::CUT 3 $xg $yen
    set xj $mid(xrd)
    jpt::R metal3 [expr {$xj - 0.2}] [expr {$yen - 0.2}] [expr {$xg + 0.15}] [expr {$yen + 0.2}]
    jpt::R metal3 [expr {$xj - 0.2}] [expr {$yab - 0.15}] [expr {$xj + 0.2}] [expr {$yen + 0.2}]
    jpt::CUT 2 $xj $yab
    jpt::LBL xtail_enb metal3 [expr {$xj - 0.2}] [expr {$yab + 8.0}] [expr {$xj + 0.2}] [expr {$yab + 8.5}]
    # eni: xmi's gate line on to xg - 0.8, Metal4 down, Metal3 across, Metal4 to the xre1/xre2 joint
    set gmi [dict get $d xmi gy]
    set xni [expr {$xg - 0.8}]
    set yni [expr {$yen + 0.6}]
    jpt::R metal3 [expr {$xni - 0.15}] [expr {$gmi - 0.15}] $xg [expr {$gmi + 0.15}]
    jpt::CUT 3 $xni $gmi
    jpt::R metal4 [expr {$xni - 0.15}] [expr {$yni - 0.15}] [expr {$xni + 0.15}] [expr {$gmi + 0.15}]
    jpt::CUT 3 $xni $yni
    set xj $mid(xre1)
    jpt::R metal3 [expr {$xj - 0.15}] [expr {$yni - 0.15}] [expr {$xni + 0.15}] [expr {$yni + 0.15}]
    jpt::CUT 3 $xj $yni
    jpt::R metal4 [expr {$xj - 0.15}] [expr {$yab - 0.2}] [expr {$xj + 0.15}] [expr {$yni + 0.15}]
    jpt::STACK 2 4 [expr {$xj - 0.2}] [expr {$yab - 0.185}] [expr {$xj + 0.2}] [expr {$yab + 0.185}]
    jpt::LBL xtail_eni metal4 [expr {$xj - 0.15}] [expr {$yab + 8.0}] [expr {$xj + 0.15}] [expr {$yab + 8.5}]
    # gs: xms's gate line on to xg - 1.6, Metal4 down below the rows, across to xrs2's top end
    set gms [dict get $d xms gy]
    set xgs [expr {$xg - 1.6}]
    set ygs [expr {$yen - 0.6}]
    jpt::R metal3 [expr {$xgs - 0.15}] [expr {$gms - 0.15}] $xg [expr {$gms + 0.15}]
    jpt::CUT 3 $xgs $gms
    jpt::R metal4 [expr {$xgs - 0.15}] [expr {$ygs - 0.15}] [expr {$xgs + 0.15}] [expr {$gms + 0.15}]
    jpt::R metal4 [expr {$xgs - 0.15}] [expr {$ygs - 0.15}] [expr {$gx1 + 0.2}] [expr {$ygs + 0.15}]
    jpt::R metal4 [expr {$gx1 - 0.2}] [expr {$gy1 - 0.2}] [expr {$gx1 + 0.2}] [expr {$ygs + 0.15}]
    jpt::STACK 2 4 [expr {$gx1 - 0.2}] [expr {$gy1 - 0.2}] [expr {$gx1 + 0.2}] [expr {$gy1 + 0.2}]
    jpt::LBL xtail_gs metal4 [expr {$gx1 - 0.2}] [expr {$gy1 + 0.3}] [expr {$gx1 + 0.2}] [expr {$gy1 + 0.6}]
    # dmp: xmdd's S bar to xmd's D bar (both Metal2, in the same gap)
    lassign [dict get $d xmd dbar] e0 e1
    lassign [dict get $d xmdd sbar] f0 f1
    set xdm [lindex [dict get $d xmdd sxs] 0]
    jpt::R metal2 [expr {$xdm - 0.1}] $e0 [expr {$xdm + 0.1}] $f1
    jpt::R metal2 [dict get $d xmd dx0] $e0 [expr {$xdm + 0.1}] $e1
    jpt::LBL xtail_dmp metal2 [expr {$xdm - 0.1}] $e1 [expr {$xdm + 0.1}] $f0
    # iref: xqr's pad up to xmdd's gate line; xmdd D to its gate; xmdd D to xms D on the right
    jpt::gate_to_drain $d xmdd $xg
    set gdd [dict get $d xmdd gy]
    jpt::R metal3 $xip0 [expr {$yqt + 0.75}] $xip1 [expr {$gdd + 0.15}]
    jpt::R metal3 $xip0 [expr {$gdd - 0.15}] $xg [expr {$gdd + 0.15}]
    lassign [dict get $d xmdd dbar] h0 h1
    lassign [dict get $d xms dbar] k0 k1
    jpt::R metal2 [dict get $d xmdd dx1] $h0 [expr {$xrr + 0.3}] $h1
    jpt::R metal2 [dict get $d xms dx1] $k0 $xe1 $k1
    jpt::R metal2 $xrr $h0 [expr {$xrr + 0.3}] $k1
    jpt::LBL iref metal2 [expr {$xe1 - 0.5}] $k0 $xe1 $k1 1

    # ===================== xcvb over the array =====================
    set vcell [jpt::DEV cap_cmim w $cvb_wl l $cvb_wl]
    set hv  [expr {$cvb_wl / 2.0 + 0.6}]
    set xcv [expr {$xl + $hv}]
    set ycv [expr {$yvs0 + $hv}]
    jpt::PLACE $vcell xcvb $xcv $ycv
    # bottom plate (vss) to the vss bus
    jpt::STACK 4 5 [expr {$xcv - $hv + 0.3}] $yvs0 [expr {$xcv + $hv - 0.3}] [expr {$yvs0 + 0.6}]
    # the rail to the vss bus: Metal3 down the left of xrt, via3 at the bus
    jpt::R metal3 [expr {$xl + 2.5}] [expr {$yvs0 + 0.1}] [expr {$xl + 3.3}] $yr1
    jpt::R via3 [expr {$xl + 2.6}] [expr {$yvs0 + 0.2}] [expr {$xl + 3.2}] [expr {$yvs1 - 0.1}]
    # top plate (vbb): TopMetal1 up past the Metal5 plate, stack to the vbb Metal4
    set yvt [expr {$ycv + $hv}]
    set ytp [expr {$ycv + $cvb_wl / 2.0 - 0.2}]
    set xv0 [expr {$xcv - $cvb_wl / 2.0 + 0.2}]
    jpt::R metal6 $xv0 [expr {$ytp - 0.6}] [expr {$xv0 + 1.8}] [expr {$yvt + 2.1}]
    jpt::STACK 4 6 $xv0 [expr {$yvt + 0.3}] [expr {$xv0 + 1.8}] [expr {$yvt + 2.1}]
    # vbb Metal4 on the left edge: RB pads, xcvb, xrv1's top, xrv2's first top
    lassign [dict get $ends xrv1] - - x1 y1
    lassign [dict get $ends xrv2] x2 y2
    jpt::STACK 2 4 [expr {$x1 - 0.43}] [expr {$y1 - 0.25}] [expr {$x1 + 0.43}] [expr {$y1 + 0.25}]
    jpt::R metal2 $xl [expr {$y2 - 0.185}] [expr {$x2 + 0.43}] [expr {$y2 + 0.185}]
    jpt::STACK 2 4 $xl [expr {$y2 - 0.25}] [expr {$xl + 0.8}] [expr {$y2 + 0.25}]
    jpt::R metal4 $xl [expr {$y1 - 0.25}] [expr {$xl + 0.8}] -4.0
    jpt::R metal4 $xl [expr {$yvt + 0.3}] $xv0 [expr {$yvt + 2.1}]

    # ===================== EXTBlock over every rppd =====================
    set hints {}
    foreach r $::jpt::extb {
        foreach v $r {lappend hints [jpt::g $v]}
    }
    set oldunits [units]
    units microns
    property MASKHINTS_EXTBLOCK $hints
    units {*}$oldunits
    select clear
    return junex_pt
}

# ===========================================================================
# junex_bv: bank and varactors
# ===========================================================================
# source this file, then:  draw_junex_bv   (draws cell junex_bv, leaves it loaded)
# Axis x = 0 is the tank axis: tp side at x < 0, tn side at x > 0.
#
#   top    tank rows, bottom to top: varactors, unit a (b0), unit b, unit c (b1);
#          tp/tn buses on TopMetal1 along the left/right edges, ports at the top corners
#   middle channel: five Metal3 tracks (s0 s1 g0|g1 vg vss), Metal4 drops from the tank
#   bottom rppd band (every resistor as straight segments in series, tops aligned);
#          the vg and vtune decoupling MIMs sit over it; b0 b1 vdd vddd vtune vss
#          leave on the bottom edge (Metal2 to Metal4)
# Layers: metal1..metal5 = Metal1..Metal5, metal6 = TopMetal1 (MIM top plate),
# via5 = TopVia1. MIM bottom plates are Metal5.
# ------------------------------------------------------------ helpers (namespace bv)
# Magic's own commands (box, paint, label, port) are called unqualified: a helper of
# the same name in this namespace would shadow them, so the helpers are named apart.

namespace eval bv {
    variable devs [dict create]
}

proc bv::f {v} { return [format %.3fum $v] }

# the box on a rectangle given in um (any corner order)
proc bv::bx {x1 y1 x2 y2} {
    if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
    if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
    box values [bv::f $x1] [bv::f $y1] [bv::f $x2] [bv::f $y2]
}

proc bv::rect {layer x1 y1 x2 y2} { bv::bx $x1 $y1 $x2 $y2; paint $layer }

# metal and via names by level: 1..5 metal1..metal5, 6 TopMetal1, 7 TopMetal2
proc bv::m {n} { return metal$n }
proc bv::v {n} { return via$n }

# a via stack from metal lo to metal hi over the cut area (x1 y1 x2 y2);
# each metal is drawn ext um beyond the cut area on all sides
proc bv::stack {lo hi x1 y1 x2 y2 {ext 0.06}} {
    for {set n $lo} {$n <= $hi} {incr n} {
        bv::rect [bv::m $n] [expr {$x1-$ext}] [expr {$y1-$ext}] [expr {$x2+$ext}] [expr {$y2+$ext}]
    }
    for {set n $lo} {$n < $hi} {incr n} {
        bv::rect [bv::v $n] $x1 $y1 $x2 $y2
    }
}

# a small stack centred on (x, y): cut area s x s
proc bv::via {lo hi x y {s 0.3} {ext 0.06}} {
    set h [expr {$s/2.0}]
    bv::stack $lo $hi [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] $ext
}

# plain label on a metal at (x, y)
proc bv::lab {name layer x y} {
    bv::bx $x $y $x $y
    label $name c $layer
}

# port label over a rectangle of metal
proc bv::pin {name layer x1 y1 x2 y2 idx} {
    bv::bx $x1 $y1 $x2 $y2
    label $name c $layer
    port make $idx
}

# make (once) the cell of a kit device and place it with its origin at (x, y)
proc bv::dev {inst gen pars x y} {
    variable devs
    set key "$gen $pars"
    if {![dict exists $devs $key]} {
        box values 0 0 0 0
        magic::gencell $gen bv_tmp {*}$pars
        set def [instance list celldef bv_tmp]
        select cell bv_tmp
        delete
        dict set devs $key $def
    }
    set def [dict get $devs $key]
    select clear
    getcell $def child 0 0 parent [bv::f $x] [bv::f $y]
    identify $inst
    select clear
    return $def
}

# bounding box of a placed instance, in um, in the parent
proc bv::ibox {inst} {
    select cell $inst
    set b [box values]
    select clear
    return $b
}

# y of channel track i
proc bv::ty {Yt i} { return [expr {$Yt + 1.3 + 0.8*$i}] }

# ------------------------------------------------------------ the cell

proc draw_junex_bv {} {
    # ------------------------------------------------------------ sizes
    set cu(a)  5.0     ;# unit a cap (b0), junex_bank xua
    set cu(b)  5.0     ;# unit b cap (b1)
    set cu(c)  5.0     ;# unit c cap (b1)
    set sw_w   1.96    ;# switch finger: 45.08u / 23, on the 10 nm grid
    set sw_nf  23      ;# odd: d and e fingers alike
    set sw_l   0.13
    set va_w   1.0     ;# varactor finger: w=10u ng=10
    set va_nf  10
    set va_l   0.5
    set cc     8.2     ;# varactor coupling cap
    set cvg    6.0     ;# vg decoupling cap
    set cvt    10.0    ;# vtune decoupling cap
    set in_w   1.0     ;# channel-bias inverters xi0 xi1
    set in_l   0.13
    set rw     0.5     ;# every rppd
    # rppd segments in series (um); their sum is the schematic's l
    set seg(unit) {20 20}                 ;# xrg xrd xre of each unit, xrgp xrgn: 40u
    set seg(rb)   {22.5 22.5 22.5 22.5}   ;# xr0b xr1b: 90u
    set seg(ra)   {10}                    ;# xr0a xr1a: 10u
    set seg(u)    {22.35 22.35 22.3}      ;# xu0 xu1: 67u
    set seg(d)    {24 24}                 ;# xd0 xd1: 48u
    set seg(rv1)  {20 20 20}            ;# xrv1: 60u
    set seg(rv2)  {20 20}               ;# xrv2: 40u

    # ------------------------------------------------------------ floorplan
    set p      0.98      ;# rppd column pitch (the PCell's own)
    set Yt     25.5      ;# top of every rppd body
    set yv     [expr {$Yt + 6.2}]       ;# varactor row
    set ya     [expr {$yv + ($cc + $cu(a))/2.0 + 1.65}]      ;# unit a: plates 0.45 apart
    set yb     [expr {$ya + ($cu(a) + $cu(b))/2.0 + 1.55}]   ;# unit b: plates 0.35 apart
    set yc     [expr {$yb + ($cu(b) + $cu(c))/2.0 + 1.55}]   ;# unit c
    set ytop   [expr {$yc + $cu(c)/2.0 + 0.6 + 0.3}]
    # PCell half widths (guard ring outside): fingers at pitch l + 0.38, ring 0.97 beyond
    set sw_hw  [expr {$sw_nf*($sw_l + 0.38)/2.0 + 0.97}]
    set va_hw  [expr {$va_nf*($va_l + 0.38)/2.0 + 0.97}]
    set xva    [expr {$va_hw + 0.43}]   ;# varactor centres, rings 0.86 apart
    set cmax   [expr {max($cu(a), $cu(b), $cu(c))}]
    set xcap   [expr {max($sw_hw + 0.5 + $cmax/2.0 + 0.6, $xva + $va_hw + 0.5 + $cc/2.0 + 0.6)}]
    set xcap   [expr {round($xcap*200)/200.0}]  ;# centre of every tank cap (16.37)
    set xst    [expr {$xcap - $cc/2.0 - 0.6 + 1.13}]  ;# varactor gate stacks, under xcp/xcn
    # buses: TopMetal1 from xbi to xbo, 1.64 um (TM1.b) from the widest top plate
    set xbi    [expr {max(22.1, ceil(($xcap + max($cc, $cmax)/2.0 + 1.64)*100)/100.0)}]
    set xbo    [expr {$xbi + 4.0}]
    set trk(s0) 0; set trk(s1) 1; set trk(g) 2; set trk(vg) 3; set trk(vss) 4
    set yhi    [expr {$Yt + 4.0}]       ;# Metal4 jogs
    set ylo    [expr {$Yt + 2.5}]

    load junex_bv
    box 0 0 0 0
    snap internal
    set nets {}

    # ============================================================ band
    # columns left to right: {name segments ends} where ends name the net at the
    # first and at the last end (seg 0 top; last seg top if even count, else bottom)
    set cols {
        {rd_c unit {s1 T:d_c}} {rd_b unit {T:d_b s1}} {rd_a unit {T:d_a s0}} {rgp unit {T:gp vg}}
        {xi0 mos {}}
        {r0b rb {vss g0}} {r0a ra {g0 B:b0}} {u0 u {s0 B:vddd}} {d0 d {s0 vss}} {rv1 rv1 {vg B:vdd}}
        {rg_a unit {g0 T:gg_a}} {rg_b unit {g1 T:gg_b}} {rg_c unit {g1 T:gg_c}}
        {rv2 rv2 {vg vss}} {d1 d {vss s1}} {u1 u {s1 B:vddd}} {r1a ra {g1 B:b1}} {r1b rb {g1 vss}}
        {xi1 mos {}}
        {rgn unit {vg T:gn}} {re_a unit {s0 T:e_a}} {re_b unit {s1 T:e_b}} {re_c unit {T:e_c s1}}
    }
    set x -25.6
    set first 1
    set ext_groups {}
    set gx1 {}
    set gymin $Yt
    foreach col $cols {
        lassign $col name kind ends
        if {$kind eq "mos"} {
            # a channel-bias inverter: 2.0 um from the last and the next column
            if {$gx1 ne {}} { lappend ext_groups [list $gx1 $gx2 $gymin] }
            set gx1 {}
            set gymin $Yt
            set x [expr {$x - $p + 2.0}]
            set mx($name) $x
            set x [expr {$x + 2.0}]
            continue
        }
        set segs $seg($kind)
        set n [llength $segs]
        set xs {}
        for {set i 0} {$i < $n} {incr i} { lappend xs [expr {$x + $i*$p}] }
        # place runs of equal length as one PCell each
        set i 0
        while {$i < $n} {
            set L [lindex $segs $i]
            set j $i
            while {$j + 1 < $n && [lindex $segs [expr {$j+1}]] == $L} { incr j }
            set k [expr {$j - $i + 1}]
            set xc [expr {([lindex $xs $i] + [lindex $xs $j])/2.0}]
            bv::dev R${name}_$i sg13g2::rppd [list w $rw l $L nx $k bar 0 guard 0] $xc [expr {$Yt - $L/2.0}]
            set i [expr {$j + 1}]
        }
        # series bridges on Metal1: bottom after an even segment, top after an odd one
        for {set i 0} {$i < $n - 1} {incr i} {
            set xa [lindex $xs $i]; set xb [lindex $xs [expr {$i+1}]]
            if {$i % 2 == 0} {
                set yb0 [expr {$Yt - [lindex $segs $i]}]
                bv::rect metal1 [expr {$xa-0.23}] [expr {$yb0-0.385}] [expr {$xb+0.23}] [expr {$yb0-0.095}]
                bv::rect metal2 [expr {$xa-0.18}] [expr {$yb0-0.425}] [expr {$xb+0.18}] [expr {$yb0-0.055}]
            } else {
                bv::rect metal1 [expr {$xa-0.23}] [expr {$Yt+0.095}] [expr {$xb+0.23}] [expr {$Yt+0.385}]
                bv::rect metal2 [expr {$xa-0.18}] [expr {$Yt+0.055}] [expr {$xb+0.18}] [expr {$Yt+0.425}]
            }
        }
        # the two ends
        set e0 [list [lindex $xs 0] top]
        if {$n % 2 == 0} {
            set e1 [list [lindex $xs end] top]
        } else {
            set e1 [list [lindex $xs end] bot [expr {$Yt - [lindex $segs end]}]]
        }
        set end($name,0) [concat $e0 [lindex $ends 0]]
        set end($name,1) [concat $e1 [lindex $ends 1]]
        if {$gx1 eq {}} { set gx1 [expr {[lindex $xs 0] - 0.43}] }
        set gx2 [expr {[lindex $xs end] + 0.43}]
        foreach L $segs { if {$Yt - $L < $gymin} { set gymin [expr {$Yt - $L}] } }
        set x [expr {[lindex $xs end] + $p}]
    }
    lappend ext_groups [list $gx1 $gx2 $gymin]

    # EXTBlock (GDS 111/0) over every rppd group, poly heads included, 0.18 beyond
    set hints {}
    foreach g $ext_groups {
        lassign $g x1 x2 ymin
        lappend hints [bv::f $x1] [bv::f [expr {$ymin - 0.61}]] [bv::f $x2] [bv::f [expr {$Yt + 0.61}]]
    }

    # connect resistor ends: track nets go up on Metal2 to a Metal3 track;
    # T:net lands a Metal4 drop from the tank; B:net goes down to the bottom edge
    foreach key [array names end] {
        lassign $end($key) ex side a3 a4
        if {$side eq "top"} { set net $a3 } else { set yb0 $a3; set net $a4 }
        if {[string match T:* $net]} {
            set n [string range $net 2 end]
            bv::via 2 4 $ex [expr {$Yt + 0.24}] 0.2 0.1
            set land($n) [list $ex [expr {$Yt + 0.24}]]
        } elseif {[string match B:* $net]} {
            set n [string range $net 2 end]
            set yh [expr {$yb0 - 0.055}]
            if {$n eq "vddd"} {
                bv::rect metal2 [expr {$ex-0.15}] 0.35 [expr {$ex+0.15}] $yh
                bv::via 2 3 $ex 0.5 0.2 0.1
                lappend vddd_x $ex
            } else {
                bv::rect metal2 [expr {$ex-0.15}] 0 [expr {$ex+0.15}] $yh
                set botpin($n) $ex
            }
        } else {
            set t [expr {$net eq "g0" || $net eq "g1" ? $trk(g) : $trk($net)}]
            set yt [bv::ty $Yt $t]
            bv::rect metal2 [expr {$ex-0.15}] [expr {$Yt+0.055}] [expr {$ex+0.15}] [expr {$yt+0.16}]
            bv::via 2 3 $ex $yt 0.2 0.06
            lappend tx($net) $ex
        }
    }

    # channel-bias inverters xi0 (g0, s0) and xi1 (g1, s1); source and ring at vss
    set yi [expr {$Yt - 1.6}]
    set ygi [expr {$in_w/2.0 + 0.22}]
    set hsi [expr {$in_w/2.0 - 0.135}]
    foreach {name g s} {xi0 g0 s0 xi1 g1 s1} {
        set xm $mx($name)
        bv::dev $name sg13g2::sg13_lv_nmos [list w $in_w l $in_l nf 1 guard 1 conn_gates 1] $xm $yi
        # drain (left strip) and source (right strip) to Metal3 jumpers, up again on Metal2
        foreach {sx tnet} [list -1 $s 1 vss] {
            set xsd [expr {$xm + $sx*0.255}]
            bv::rect via2 [expr {$xsd-0.1}] [expr {$yi-0.1}] [expr {$xsd+0.1}] [expr {$yi+0.1}]
            bv::rect metal3 [expr {$xm + $sx*0.11}] [expr {$yi-0.2}] [expr {$xm + $sx*0.95}] [expr {$yi+0.2}]
            set xo [expr {$xm + $sx*0.75}]
            bv::rect via2 [expr {$xo-0.1}] [expr {$yi-0.1}] [expr {$xo+0.1}] [expr {$yi+0.1}]
            set yt [bv::ty $Yt $trk($tnet)]
            bv::rect metal2 [expr {$xo-0.15}] [expr {$yi-0.16}] [expr {$xo+0.15}] [expr {$yt+0.16}]
            bv::via 2 3 $xo $yt 0.2 0.06
            lappend tx($tnet) $xo
        }
        # the lone bottom gate pad grows to the Metal2 minimum area
        bv::rect metal2 [expr {$xm-0.255}] [expr {$yi-$ygi-0.38}] [expr {$xm+0.255}] [expr {$yi-$ygi+0.145}]
        # source tied to the guard ring on Metal1
        bv::rect metal1 [expr {$xm+0.3}] [expr {$yi-0.2}] [expr {$xm+0.8}] [expr {$yi+0.2}]
        # gate up on Metal2 from the top gate pad
        set yt [bv::ty $Yt $trk(g)]
        bv::rect metal2 [expr {$xm-0.15}] [expr {$yi+$ygi-0.145}] [expr {$xm+0.15}] [expr {$yt+0.16}]
        bv::via 2 3 $xm $yt 0.2 0.06
        lappend tx($g) $xm
    }

    # ============================================================ decoupling MIMs over the band
    set xgc -9.0
    set ygc [expr {$Yt - 0.5 - ($cvg/2.0 + 0.6)}]
    bv::dev xcvg sg13g2::cap_cmim [list w $cvg l $cvg] $xgc $ygc
    set xtc 8.0
    set ytc [expr {$Yt - 0.5 - ($cvt/2.0 + 0.6)}]
    bv::dev xcvt sg13g2::cap_cmim [list w $cvt l $cvt] $xtc $ytc
    # xcvg top plate (vg): TopMetal1 up to a TopVia1 over the vg track
    set yvg [bv::ty $Yt $trk(vg)]
    bv::rect metal6 [expr {$xgc-0.82}] $ygc [expr {$xgc+0.82}] [expr {$yvg+0.82}]
    bv::rect metal5 [expr {$xgc-0.41}] [expr {$yvg-0.41}] [expr {$xgc+0.41}] [expr {$yvg+0.41}]
    bv::rect via5 [expr {$xgc-0.31}] [expr {$yvg-0.31}] [expr {$xgc+0.31}] [expr {$yvg+0.31}]
    bv::stack 3 5 [expr {$xgc-0.25}] [expr {$yvg-0.1}] [expr {$xgc+0.25}] [expr {$yvg+0.1}] 0.1
    lappend tx(vg) $xgc
    # bottom plates (vss): Metal5 tongues up to the vss track
    set yss [bv::ty $Yt $trk(vss)]
    foreach {xq yq} [list [expr {$xgc - 1.8}] [expr {$ygc + $cvg/2.0}] 4.9 [expr {$ytc + $cvt/2.0}]] {
        bv::rect metal5 [expr {$xq-0.5}] $yq [expr {$xq+0.5}] [expr {$yss+0.3}]
        bv::stack 3 5 [expr {$xq-0.3}] [expr {$yss-0.1}] [expr {$xq+0.3}] [expr {$yss+0.1}] 0.1
        lappend tx(vss) $xq
    }

    # ============================================================ varactor row
    set gva [list w $va_w l $va_l nf $va_nf guard 1 conn_gates 1 viasrc 60 viadrn 60]
    bv::dev xmp sg13g2::sg13_lv_nmos $gva [expr {-$xva}] $yv
    bv::dev xmn sg13g2::sg13_lv_nmos $gva $xva $yv
    bv::dev xcp sg13g2::cap_cmim [list w $cc l $cc] [expr {-$xcap}] $yv
    bv::dev xcn sg13g2::cap_cmim [list w $cc l $cc] $xcap $yv
    set pv [expr {$va_l + 0.38}]
    set x0v [expr {-$va_nf*$pv/2.0}]
    set ygv [expr {$va_w/2.0 + 0.22}]
    foreach s {-1 1} {
        set xm [expr {$s*$xva}]
        # vtune: every source and drain strip to one Metal3 strap
        for {set k 0} {$k <= $va_nf} {incr k} {
            set xk [expr {$xm + $x0v + $k*$pv}]
            bv::rect metal2 [expr {$xk-0.15}] [expr {$yv-0.3}] [expr {$xk+0.15}] [expr {$yv+0.3}]
            bv::rect via2 [expr {$xk-0.1}] [expr {$yv-0.15}] [expr {$xk+0.1}] [expr {$yv+0.15}]
        }
        # gate (gp, gn), the RF node: both gate straps doubled on Metal3 (via2 all along)
        # and out to a Metal2..Metal5 stack under the coupling cap's bottom plate
        set xg0 [expr {$xm + $s*(-$x0v)}]
        set xg1 [expr {$xm + $s*$x0v}]
        set xs2 [expr {$s*$xst}]
        foreach sy {-1 1} {
            bv::rect metal2 $xg0 [expr {$yv + $sy*($ygv-0.145)}] $xs2 [expr {$yv + $sy*($ygv+0.145)}]
            bv::rect metal3 $xg1 [expr {$yv + $sy*($ygv-0.21)}] $xs2 [expr {$yv + $sy*($ygv+0.21)}]
            bv::rect via2 [expr {$xg1 + $s*0.1}] [expr {$yv + $sy*$ygv - 0.1}] [expr {$xg0 - $s*0.1}] [expr {$yv + $sy*$ygv + 0.1}]
        }
        bv::stack 2 5 [expr {$xs2-1.0}] [expr {$yv-1.0}] [expr {$xs2+1.0}] [expr {$yv+1.0}]
        # ring ties: varactor ring to the unit a ring, and down to the vss track
        set xr [expr {$s*($xva + $va_hw - 0.48)}]
        set hr [expr {$va_w/2.0 + 0.55}]    ;# the ring's inner half height
        bv::rect metal1 [expr {$xr-0.1}] [expr {$yv+$hr}] [expr {$xr+0.1}] [expr {$ya-1.5}]
        set xd [expr {$s*3.0}]
        bv::rect metal1 [expr {$xd-0.2}] [expr {$yss-0.2}] [expr {$xd+0.2}] [expr {$yv-$hr}]
        bv::via 1 3 $xd $yss 0.2 0.1
        lappend tx(vss) $xd
    }
    set xve [expr {$xva - $x0v + 0.3}]
    bv::rect metal3 [expr {-$xve}] [expr {$yv-0.3}] $xve [expr {$yv+0.3}]
    # vtune up to TopMetal1 (down to xcvt's top plate) and down on Metal4 to its port
    set xvt $xtc
    bv::stack 3 5 [expr {$xvt-0.2}] [expr {$yv-0.2}] [expr {$xvt+0.2}] [expr {$yv+0.2}] 0.1
    bv::rect via5 [expr {$xvt-0.31}] [expr {$yv-0.31}] [expr {$xvt+0.31}] [expr {$yv+0.31}]
    bv::rect metal5 [expr {$xvt-0.41}] [expr {$yv-0.41}] [expr {$xvt+0.41}] [expr {$yv+0.41}]
    bv::rect metal6 [expr {$xvt-0.82}] [expr {$ytc}] [expr {$xvt+0.82}] [expr {$yv+0.82}]
    bv::rect metal4 [expr {$xvt-0.15}] 0 [expr {$xvt+0.15}] $yv
    set botpin(vtune) $xvt

    # ============================================================ bank units
    set sp [expr {$sw_l + 0.38}]
    set x0s [expr {-$sw_nf*$sp/2.0}]
    set hs [expr {$sw_w/2.0 - 0.135}]
    set ygs [expr {$sw_w/2.0 + 0.22}]
    set xDl [expr {$x0s + ($sw_nf - 1)*$sp}]   ;# last d finger (even index)
    set xS1 [expr {$x0s + $sp}]                ;# first e finger
    # gate spines: unit b straight down onto its rg column, a and c either side
    set xgb [lindex $land(gg_b) 0]
    array set xsp [list a [expr {$xgb - 0.75}] b $xgb c [expr {$xgb + 0.75}]]
    foreach u {a b c} yr [list $ya $yb $yc] {
        set c $cu($u)
        set h [expr {$c/2.0}]
        bv::dev xm_$u sg13g2::sg13_lv_nmos [list w $sw_w l $sw_l nf $sw_nf guard 1 conn_gates 1] 0 $yr
        bv::dev xcp_$u sg13g2::cap_cmim [list w $c l $c] [expr {-$xcap}] $yr
        bv::dev xcn_$u sg13g2::cap_cmim [list w $c l $c] $xcap $yr
        # finger vias: d (even) into the upper strap, e (odd) into the lower
        for {set k 0} {$k <= $sw_nf} {incr k} {
            set xk [expr {$x0s + $k*$sp}]
            if {$k % 2 == 0} {
                bv::rect via2 [expr {$xk-0.1}] [expr {$yr+0.16}] [expr {$xk+0.1}] [expr {$yr+$hs-0.055}]
            } else {
                bv::rect via2 [expr {$xk-0.1}] [expr {$yr-$hs+0.055}] [expr {$xk+0.1}] [expr {$yr-0.16}]
            }
        }
        # bottom-plate stacks under each cap (Metal3..Metal5)
        set vx1 [expr {$xcap - $h + 0.45}]
        set vx2 [expr {$xcap + $h - 0.45}]
        bv::stack 3 5 [expr {-$vx2}] [expr {$yr-$h+0.45}] [expr {-$vx1}] [expr {$yr+$h-0.45}]
        bv::stack 3 5 $vx1 [expr {$yr-$h+0.45}] $vx2 [expr {$yr+$h-0.45}]
        # d strap (upper half, to the tp-side cap) and e strap (lower half, to the tn side)
        bv::rect metal3 [expr {-$vx1-0.2}] [expr {$yr+0.105}] [expr {$xDl+0.3}] [expr {$yr+2.4}]
        set xg $xsp($u)
        bv::rect metal3 [expr {$xS1-0.3}] [expr {$yr-0.79}] [expr {$vx1+0.2}] [expr {$yr-0.105}]
        bv::rect metal3 [expr {$xS1-0.3}] [expr {$yr-2.4}] [expr {$xg-0.51}] [expr {$yr-0.79}]
        bv::rect metal3 [expr {$xg+0.51}] [expr {$yr-2.4}] [expr {$vx1+0.2}] [expr {$yr-0.79}]
        # gate: island in the e strap, via2 onto the lower gate strap, Metal4 spine down
        bv::rect metal3 [expr {$xg-0.3}] [expr {$yr-$ygs-0.2}] [expr {$xg+0.3}] [expr {$yr-$ygs+0.2}]
        bv::rect via2 [expr {$xg-0.15}] [expr {$yr-$ygs-0.1}] [expr {$xg+0.15}] [expr {$yr-$ygs+0.1}]
        bv::rect via3 [expr {$xg-0.1}] [expr {$yr-$ygs-0.1}] [expr {$xg+0.1}] [expr {$yr-$ygs+0.1}]
        set drop(gg_$u) [list $xg [expr {$yr-$ygs+0.15}]]
        # d and e out to the side channels on Metal3
        set drop(d_$u) [list [expr {-$vx1}] $yr]
        set drop(e_$u) [list $vx1 $yr]
        # switch rings tied to the ring above on Metal1
        if {$u ne "c"} {
            set ynext [expr {$u eq "a" ? $yb : $yc}]
            foreach s {-1 1} {
                bv::rect metal1 [expr {$s*($sw_hw-0.48)-0.1}] $yr [expr {$s*($sw_hw-0.48)+0.1}] $ynext
            }
        }
        # tp / tn straps on TopMetal1
        set ht [expr {$h - 0.2}]
        bv::rect metal6 [expr {-$xbi}] [expr {$yr-$ht}] [expr {-$xcap}] [expr {$yr+$ht}]
        bv::rect metal6 $xcap [expr {$yr-$ht}] $xbi [expr {$yr+$ht}]
        lappend nets [list xbank_xu${u}_d metal3 [expr {-$xcap+$h}] [expr {$yr+1.2}]]
        lappend nets [list xbank_xu${u}_e metal3 [expr {$xcap-$h}] [expr {$yr-1.5}]]
        lappend nets [list xbank_xu${u}_gg metal3 $xg [expr {$yr-$ygs}]]
    }
    set drop(gp) [list [expr {-$xst}] $yv]
    set drop(gn) [list $xst $yv]
    set htv [expr {$cc/2.0 - 0.2}]
    bv::rect metal6 [expr {-$xbi}] [expr {$yv-$htv}] [expr {-$xcap}] [expr {$yv+$htv}]
    bv::rect metal6 $xcap [expr {$yv-$htv}] $xbi [expr {$yv+$htv}]
    # buses and ports tp, tn (TopMetal1, top corners)
    set ybb [expr {$yv - $htv}]
    bv::rect metal6 [expr {-$xbo}] $ybb [expr {-$xbi}] $ytop
    bv::rect metal6 $xbi $ybb $xbo $ytop

    # ============================================================ side channels and drops
    # channel x of each Metal4 drop; a drop not over its column jogs at yhi or ylo
    array set chx {d_c -24.62 d_b -23.64 d_a -22.64 gp -22.04 e_c 24.54 e_b 23.56 e_a 22.56 gn 21.96}
    array set jog {d_a lo gp hi e_a lo gn hi gg_a lo gg_c lo}
    foreach n {d_a d_b d_c gp e_a e_b e_c gn gg_a gg_b gg_c} {
        lassign $drop($n) dx dy
        lassign $land($n) lx ly
        if {[info exists chx($n)]} {
            # Metal3 from the tank node out to the channel, via3 onto the drop
            set cx $chx($n)
            bv::rect metal3 $dx [expr {$dy-0.25}] $cx [expr {$dy+0.25}]
            bv::via 3 4 $cx $dy 0.2 0.1
        } else {
            set cx $dx
        }
        if {[info exists jog($n)]} {
            set yj [expr {$jog($n) eq "hi" ? $yhi : $ylo}]
            bv::rect metal4 [expr {$cx-0.15}] [expr {$yj-0.15}] [expr {$cx+0.15}] $dy
            bv::rect metal4 $cx [expr {$yj-0.15}] $lx [expr {$yj+0.15}]
            bv::rect metal4 [expr {$lx-0.15}] $ly [expr {$lx+0.15}] [expr {$yj+0.15}]
        } else {
            if {abs($cx - $lx) > 0.001} { error "drop $n at $cx does not meet its column at $lx" }
            bv::rect metal4 [expr {$cx-0.15}] $ly [expr {$cx+0.15}] $dy
        }
    }

    # ============================================================ tracks
    foreach net {s0 s1 g0 g1 vg vss} {
        set t [expr {$net eq "g0" || $net eq "g1" ? $trk(g) : $trk($net)}]
        set yt [bv::ty $Yt $t]
        set xl [tcl::mathfunc::min {*}$tx($net)]
        set xr [tcl::mathfunc::max {*}$tx($net)]
        bv::rect metal3 [expr {$xl-0.2}] [expr {$yt-0.2}] [expr {$xr+0.2}] [expr {$yt+0.2}]
        array set tlab {s0 xbank_s0 s1 xbank_s1 g0 xbank_g0 g1 xbank_g1 vg xvar_vg vss {}}
        if {$tlab($net) ne {}} { lappend nets [list $tlab($net) metal3 [expr {($xl+$xr)/2.0}] $yt] }
    }
    # vddd along the bottom
    set xl [tcl::mathfunc::min {*}$vddd_x]
    set xr [tcl::mathfunc::max {*}$vddd_x]
    bv::rect metal3 [expr {$xl-0.2}] 0.3 [expr {$xr+0.2}] 0.7
    set botpin(vddd) 1.5
    bv::rect metal3 1.2 0 1.8 0.7
    # vss down to its port on Metal4
    set botpin(vss) -6.41
    bv::rect metal4 -6.56 0 -6.26 [expr {$yss+0.15}]
    bv::via 3 4 -6.41 $yss 0.2 0.1

    # ============================================================ labels and ports
    select clear
    property MASKHINTS_EXTBLOCK [join $hints " "]
    set i 1
    bv::pin tp metal6 [expr {-$xbo}] [expr {$ytop-1.0}] [expr {-$xbi}] $ytop 1
    bv::pin tn metal6 $xbi [expr {$ytop-1.0}] $xbo $ytop 2
    array set plyr {b0 metal2 b1 metal2 vtune metal4 vdd metal2 vddd metal3 vss metal4}
    array set pw {b0 0.15 b1 0.15 vtune 0.15 vdd 0.15 vddd 0.3 vss 0.15}
    set i 3
    foreach n {b0 b1 vtune vdd vddd vss} {
        set px $botpin($n)
        bv::pin $n $plyr($n) [expr {$px-$pw($n)}] 0 [expr {$px+$pw($n)}] 0.3 $i
        incr i
    }
    foreach l $nets { bv::lab {*}$l }
    bv::lab xvar_gp metal3 -16.0 $yv
    bv::lab xvar_gn metal3 16.0 $yv
    select clear
    return [list 0 0 $xbo $ytop]
}

# ===========================================================================
# junex_core: bank and varactor over pair and tail, on one tank axis
# ===========================================================================
# junex_bv sits on top with tp/tn at its top corners; junex_pt below, on the
# same axis, brings ap/an up over the bank on TopMetal2, so that the edge
# facing the coil reads tp ap an tn. The bank's bias pins leave through a
# channel between the two cells; side spines join the supplies of both.

proc draw_junex_core {gds} {
    draw_junex_pt
    lassign [draw_junex_bv] - - xbo bvtop
    set xbi [expr {$xbo - 4.0}]

    # placement
    set ybv   28.0      ;# bank bottom; pt's top edge is at 20
    set xl   [expr {-$xbo}]   ;# core left edge (the bank's)
    set xr    30.0      ;# core right edge, past pt's 26.8
    set ytop  [expr {$ybv + $bvtop}]
    set t1    26.4      ;# channel tracks, Metal3
    set t2    24.8
    set t3    23.2

    if {[lsearch [cellname list allcells] junex_core] >= 0} {
        cellname delete junex_core
    }
    load junex_core
    snap internal
    box values 0 0 0 0
    getcell junex_pt child 0 0 parent 0um 0um
    identify xpt
    box values 0 0 0 0
    getcell junex_bv child 0 0 parent 0um ${ybv}um
    identify xbv
    select clear

    # bank pins into the channel: {net layer x half-width track}
    set pins {
        {b0    2 -10.82 0.15 t1 left}
        {vss   4  -6.41 0.15 t2 left}
        {vdd   2  -2.98 0.15 t3 left}
        {vddd  3   1.50 0.30 t3 right}
        {vtune 4   8.00 0.15 t2 right}
        {b1    2  10.74 0.15 t1 right}
    }
    set width(b0) 0.5; set width(b1) 0.5; set width(vtune) 0.5
    set width(vss) 1.0; set width(vdd) 1.0; set width(vddd) 1.0
    set end(b0) $xl; set end(vss) -17.75; set end(vdd) -19.75
    set end(vddd) 29.0; set end(vtune) $xr; set end(b1) $xr
    foreach pin $pins {
        lassign $pin net layer x hw track side
        set y [set $track]
        set h [expr {$width($net) / 2.0}]
        jpt::R metal$layer [expr {$x - $hw}] $y [expr {$x + $hw}] [expr {$ybv + 0.3}]
        if {$layer == 2} {
            jpt::STACK 2 3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        } elseif {$layer == 4} {
            jpt::STACK 3 4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        }
        if {$side eq "left"} {
            jpt::R metal3 $end($net) [expr {$y - $h}] [expr {$x + $hw}] [expr {$y + $h}]
        } else {
            jpt::R metal3 [expr {$x - $hw}] [expr {$y - $h}] $end($net) [expr {$y + $h}]
        }
    }

    # left spines: vss on Metal4, vdd on Metal2, down to pt's bottom buses
    jpt::R metal4 -18.25 -38.2 -17.25 [expr {$t2 + 0.5}]
    jpt::STACK 3 4 -18.25 [expr {$t2 - 0.5}] -17.25 [expr {$t2 + 0.5}]
    jpt::R metal4 -18.25 -38.2 -12.35 -37.5
    jpt::R metal2 -20.25 -39.4 -19.25 [expr {$t3 + 0.5}]
    jpt::STACK 2 3 -20.25 [expr {$t3 - 0.5}] -19.25 [expr {$t3 + 0.5}]
    jpt::STACK 2 3 -20.25 -39.4 -19.25 -38.4
    jpt::R metal3 -20.25 -38.9 -12.35 -38.4

    # right spine: vddd on Metal5, from the channel to pt's vddd pin below it
    jpt::R metal5 28.5 -40.6 29.5 [expr {$t3 + 0.5}]
    jpt::STACK 3 5 28.5 [expr {$t3 - 0.5}] 29.5 [expr {$t3 + 0.5}]
    jpt::R metal2 11.02 -40.6 11.38 -38.5
    jpt::STACK 2 3 10.95 -40.6 11.45 -40.0
    jpt::R metal3 10.95 -40.6 29.5 -40.0
    jpt::STACK 3 5 28.5 -40.6 29.5 -39.6

    # iref and vbn out to the right edge
    jpt::R metal2 26.3 7.31 $xr 7.61
    jpt::R metal4 26.4 -25.0 $xr -24.4

    # ap/an: TopMetal1 above pt's straps, TopVia2, then TopMetal2 over the
    # bank, 11 um apart: a close pair held 4.6 fF between ap and an
    foreach {net x0 x1 s0 s1} {ap -9.5 -5.5 -9.5 -5.5 an 5.5 9.5 5.5 9.5} {
        jpt::R metal6 $x0 19.5 $x1 23.3
        jpt::R metal6 [expr {min($x0, $s0)}] 20.3 [expr {max($x1, $s1)}] 23.3
        jpt::R metal7 $s0 20.3 $s1 $ytop
        jpt::R via6 [expr {$s0 + 0.3}] 20.6 [expr {$s1 - 0.3}] 23.0
        jpt::LBL $net metal7 $s0 [expr {$ytop - 1.0}] $s1 $ytop 1
    }

    # the other ports, on metal of this cell
    jpt::LBL tp metal6 -$xbo [expr {$ytop - 1.0}] -$xbi $ytop 1
    jpt::R metal6 -$xbo [expr {$ytop - 1.0}] -$xbi $ytop
    jpt::LBL tn metal6 $xbi [expr {$ytop - 1.0}] $xbo $ytop 1
    jpt::R metal6 $xbi [expr {$ytop - 1.0}] $xbo $ytop
    jpt::LBL vtune metal3 [expr {$xr - 0.5}] [expr {$t2 - 0.25}] $xr [expr {$t2 + 0.25}] 1
    jpt::LBL b0 metal3 $xl [expr {$t1 - 0.25}] [expr {$xl + 0.5}] [expr {$t1 + 0.25}] 1
    jpt::LBL b1 metal3 [expr {$xr - 0.5}] [expr {$t1 - 0.25}] $xr [expr {$t1 + 0.25}] 1
    jpt::R metal2 11.97 -38.9 12.33 -38.5
    jpt::LBL en metal2 11.97 -38.9 12.33 -38.5 1
    jpt::LBL iref metal2 [expr {$xr - 0.5}] 7.31 $xr 7.61 1
    jpt::LBL vbn metal4 [expr {$xr - 0.5}] -25.0 $xr -24.4 1
    jpt::LBL vdd metal2 -20.25 -30.0 -19.25 -29.0 1
    jpt::LBL vddd metal5 28.5 -30.0 29.5 -29.0 1
    jpt::LBL vss metal4 -18.25 -30.0 -17.25 -29.0 1

    # the tail emitter, labelled here for the benches' probe v(xdut.xcore.et),
    # on pt's Metal2 strap from xqt's emitters down to xrt
    jpt::R metal2 -1.0 -13.8 1.0 -13.3
    jpt::LBL et metal2 -1.0 -13.8 1.0 -13.3
    select clear

    select top cell
    puts "junex_core bbox (um): [box values]"
    file mkdir [file dirname $gds]
    gds write $gds
}

# ---------------------------------------------------------------------------
# run: magic -dnull -noconsole -rcfile <kit magicrc> layout/junex_core.tcl
# ---------------------------------------------------------------------------
set root [file normalize [file join [file dirname [info script]] ..]]
draw_junex_core [file join $root build layout junex_core.gds]
quit -noprompt
