# ---------------------------------------------------------------------------
# junex_core.tcl  the Junex core drawn in Magic
# ---------------------------------------------------------------------------
# Three cells about the tank axis x = 0: junex_bank (bank and varactors), a
# ladder at the edge that faces the coil whose rungs stand between the tp
# and tn rails, each rung's two caps over its own switch or varactor;
# junex_pair (the pair, its coupling and base bias) under the ladder, its
# feed passing up the middle on TopMetal2; and junex_tail (tail, mirror,
# bias and enable) at the bottom. junex_core stacks them and writes
# build/layout/junex_core.gds and the table of the tank current's lines
# (build/layout/junex_core.lines). Units are um.

# ===========================================================================
# drawing helpers, one set for the whole core (um, 5 nm grid)
# ===========================================================================
# Magic's own commands (box, paint, label, port) are called unqualified, so
# no helper here takes one of their names. Layers: metal1..metal5, metal6 =
# TopMetal1 (MIM top plate), metal7 = TopMetal2, via1..via4, via5 = TopVia1,
# via6 = TopVia2. MIM bottom plates are Metal5.

namespace eval jx {
    variable npn_dir [file normalize [file join [file dirname [info script]] .. build layout npn]]
    variable cache
    array set cache {}
    variable extb {}
    variable tmpn 0
    variable edit {}
    variable rows
    array set rows {}
    # Magic's layers by the names of the kit's ITF stack
    variable itf
    array set itf {
        metal1 Metal1 metal2 Metal2 metal3 Metal3 metal4 Metal4 metal5 Metal5
        metal6 TopMetal1 metal7 TopMetal2
        via1 Via1 via2 Via2 via3 Via3 via4 Via4 via5 TopVia1 via6 TopVia2
    }
    # cuts as the kit's Magic cifoutput places them: border, size, spacing,
    # and the spacing in an array over 1.42 um a side (um)
    variable cutrule
    array set cutrule {
        1 {0.005 0.19 0.22 0.29}
        2 {0.005 0.19 0.22 0.29}
        3 {0.005 0.19 0.22 0.29}
        4 {0.005 0.19 0.22 0.29}
        5 {0.1   0.42 0.42 0.42}
        6 {0.5   0.9  1.06 1.06}
    }
}

# snap to the 5 nm grid
proc jx::g {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

proc jx::setbox {x1 y1 x2 y2} {
    if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
    if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
}

# one rectangle of a layer
proc jx::R {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
}

# metal lo to metal hi over one rectangle; via1..via4 shrunk by 0.06 (endcap
# 0.065 all round), TopVia1 by 0.32 (TopMetal1 enclosure 0.42); TopVia2 is
# drawn over the whole overlap, Magic keeps its 0.5 border (at least 1.9 wide)
proc jx::STACK {lo hi x1 y1 x2 y2} {
    if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
    if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
    for {set m $lo} {$m <= $hi} {incr m} {
        R metal$m $x1 $y1 $x2 $y2
    }
    for {set m $lo} {$m < $hi} {incr m} {
        R via$m {*}[stack_cut $m $x1 $y1 $x2 $y2]
    }
}

# the cut area of level m in a stack over x1 y1 x2 y2 (ordered)
proc jx::stack_cut {m x1 y1 x2 y2} {
    set s [expr {$m == 6 ? 0.0 : ($m == 5 ? 0.32 : 0.06)}]
    return [list [expr {$x1 + $s}] [expr {$y1 + $s}] [expr {$x2 - $s}] [expr {$y2 - $s}]]
}

# a stack given by its cut area, each metal ext beyond it (via1..via4 only)
proc jx::CUTS {lo hi x1 y1 x2 y2 {ext 0.06}} {
    for {set m $lo} {$m <= $hi} {incr m} {
        R metal$m [expr {$x1 - $ext}] [expr {$y1 - $ext}] [expr {$x2 + $ext}] [expr {$y2 + $ext}]
    }
    for {set m $lo} {$m < $hi} {incr m} {
        R via$m $x1 $y1 $x2 $y2
    }
}

# a small stack centred at x y: cut area s x s
proc jx::VIA {lo hi x y {s 0.3} {ext 0.06}} {
    set h [expr {$s / 2.0}]
    CUTS $lo $hi [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}] $ext
}

# one 0.2 um cut (via1..via4) centred at x y, no metal
proc jx::CUT {n x y} {
    R via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# ---------------------------------------------------------------------------
# the tank current's lines
# ---------------------------------------------------------------------------
# Every piece that carries the tank's current is drawn through jx::CARRY,
# which paints it with R, STACK, CUTS or CUT and, in the same call, adds it
# to the cell's table of lines; a placed cell's lines join its parent's, and
# junex_core writes the table beside the GDS for junex/wiring.py. key is
# {element branch share dir}: share is the part of the element's current in
# the bottom band, dir the way it runs, +x -x +y -y along a line (the metals
# of a stack side by side) or up and down through cuts. KIT records a line
# that a kit cell draws; an empty key paints only.

proc jx::CARRY {key kind args} {
    if {$key eq {}} {
        if {$kind ne "KIT"} {$kind {*}$args}
        return
    }
    set along [expr {[lindex $key 3] in {+x -x +y -y}}]
    switch -- $kind {
        R - KIT {
            lassign $args layer x1 y1 x2 y2
            if {$kind eq "R"} {R {*}$args}
            line_rows $key $layer $x1 $y1 $x2 $y2
        }
        STACK {
            lassign $args lo hi x1 y1 x2 y2
            STACK {*}$args
            if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
            if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
            for {set m $lo} {$m <= $hi} {incr m} {
                if {$along} {
                    line_rows $key metal$m $x1 $y1 $x2 $y2
                } elseif {$m < $hi} {
                    cut_row $key $m {*}[stack_cut $m $x1 $y1 $x2 $y2]
                }
            }
        }
        CUTS {
            lassign $args lo hi x1 y1 x2 y2 ext
            if {$ext eq {}} {set ext 0.06}
            CUTS {*}$args
            # the metals as painted, with the cuts' own metal
            set mx1 [expr {min($x1, $x2, $x1 - $ext, $x2 + $ext)}]
            set mx2 [expr {max($x1, $x2, $x1 - $ext, $x2 + $ext)}]
            set my1 [expr {min($y1, $y2, $y1 - $ext, $y2 + $ext)}]
            set my2 [expr {max($y1, $y2, $y1 - $ext, $y2 + $ext)}]
            for {set m $lo} {$m <= $hi} {incr m} {
                if {$along} {
                    line_rows $key metal$m $mx1 $my1 $mx2 $my2
                } elseif {$m < $hi} {
                    cut_row $key $m $x1 $y1 $x2 $y2
                }
            }
        }
        CUT {
            lassign $args n x y
            CUT {*}$args
            cut_row $key $n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        }
        default {
            error "jx::CARRY: no kind $kind"
        }
    }
}

# a row of each layer for a line over one rectangle, on its centre line
proc jx::line_rows {key layers x1 y1 x2 y2} {
    variable rows
    variable edit
    variable itf
    lassign $key element branch share dir
    lassign [lsort -real [list [g $x1] [g $x2]]] x1 x2
    lassign [lsort -real [list [g $y1] [g $y2]]] y1 y2
    set xc [expr {($x1 + $x2) / 2.0}]
    set yc [expr {($y1 + $y2) / 2.0}]
    switch -- $dir {
        +x {set line [list $x1 $yc $x2 $yc [expr {$y2 - $y1}]]}
        -x {set line [list $x2 $yc $x1 $yc [expr {$y2 - $y1}]]}
        +y {set line [list $xc $y1 $xc $y2 [expr {$x2 - $x1}]]}
        -y {set line [list $xc $y2 $xc $y1 [expr {$x2 - $x1}]]}
        default {error "jx::CARRY: a line runs +x, -x, +y or -y, not '$dir'"}
    }
    foreach layer $layers {
        lappend rows($edit) [list $element $branch $share $itf($layer) {*}$line - - -]
    }
}

# a row for the cuts of level n over one cut area
proc jx::cut_row {key n x1 y1 x2 y2} {
    variable rows
    variable edit
    variable itf
    variable cutrule
    lassign $key element branch share dir
    set lower $itf(metal$n)
    set upper $itf(metal[expr {$n + 1}])
    switch -- $dir {
        up   {set way [list $lower $upper]}
        down {set way [list $upper $lower]}
        default {error "jx::CARRY: cuts run up or down, not '$dir'"}
    }
    lassign [lsort -real [list [g $x1] [g $x2]]] x1 x2
    lassign [lsort -real [list [g $y1] [g $y2]]] y1 y2
    lassign $cutrule($n) border size space wide
    set w [expr {$x2 - $x1}]
    set h [expr {$y2 - $y1}]
    if {$w > 1.42 && $h > 1.42} {
        set space $wide
    }
    set count 1
    foreach side [list $w $h] {
        set count [expr {$count * max(0, int(floor(($side - 2 * $border + $space) / ($size + $space) + 1e-6)))}]
    }
    lappend rows($edit) [list $element $branch $share $itf(via$n) $x1 $y1 $x2 $y2 - {*}$way $count]
}

# a stack lo..hi laid over lines of metal lo already drawn here or in placed
# cells: each line it covers gets a twin on every metal above, and
# junex/wiring.py shares the line's current among them
proc jx::OVERLAY {lo hi x1 y1 x2 y2} {
    variable rows
    variable edit
    variable itf
    STACK $lo $hi $x1 $y1 $x2 $y2
    lassign [lsort -real [list [g $x1] [g $x2]]] x1 x2
    lassign [lsort -real [list [g $y1] [g $y2]]] y1 y2
    set twins {}
    foreach row $rows($edit) {
        lassign $row - - - layer x0 y0 xe ye w
        if {$layer ne $itf(metal$lo)} {
            continue
        }
        set h [expr {$w / 2.0}]
        if {$y0 == $ye} {
            set box [list [expr {min($x0, $xe)}] [expr {$y0 - $h}] [expr {max($x0, $xe)}] [expr {$y0 + $h}]]
        } else {
            set box [list [expr {$x0 - $h}] [expr {min($y0, $ye)}] [expr {$x0 + $h}] [expr {max($y0, $ye)}]]
        }
        lassign $box bx1 by1 bx2 by2
        if {$bx1 >= $x1 - 1e-6 && $bx2 <= $x2 + 1e-6 && $by1 >= $y1 - 1e-6 && $by2 <= $y2 + 1e-6} {
            for {set m [expr {$lo + 1}]} {$m <= $hi} {incr m} {
                lappend twins [lreplace $row 3 3 $itf(metal$m)]
            }
        }
    }
    lappend rows($edit) {*}$twins
}

# the edit cell's table, its columns aligned, with a header line
proc jx::WRITE_LINES {path} {
    variable rows
    variable edit
    set form "%-7s %-7s %7s %-10s %9s %9s %9s %9s %7s %-10s %-10s %5s"
    set f [open $path w]
    puts $f [format $form element branch share layer x0 y0 x1 y1 width from to cuts]
    foreach row $rows($edit) {
        lassign $row element branch share layer x0 y0 x1 y1 w from to cuts
        set nums {}
        foreach v [list $x0 $y0 $x1 $y1 $w] {
            if {$v ne "-"} {
                set v [format %.4f $v]
            }
            lappend nums $v
        }
        puts $f [format $form $element $branch [format %.4f $share] $layer {*}$nums $from $to $cuts]
    }
    close $f
}

# a label over a rectangle; port 1 makes it a port
proc jx::LBL {name layer x1 y1 x2 y2 {port 0}} {
    setbox $x1 $y1 $x2 $y2
    label $name c $layer
    if {$port} {
        port make
    }
}

# make (once) a kit device with magic::gencell and return its cell name
proc jx::DEV {gencell args} {
    variable cache
    variable tmpn
    set key "$gencell $args"
    if {[info exists cache($key)]} {
        return $cache($key)
    }
    box values 0 0 0 0
    set inst jx_tmp[incr tmpn]
    magic::gencell sg13g2::$gencell $inst {*}$args
    set c [instance list celldef $inst]
    select cell $inst
    delete
    select clear
    set cache($key) $c
    return $c
}

# place a cell with its origin at x y; orient "" or h, v, 90, 180, 270
proc jx::PLACE {cell inst x y {orient ""}} {
    box values 0 0 0 0
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [g $x]um [g $y]um
    } else {
        getcell $cell $orient child 0 0 parent [g $x]um [g $y]um
    }
    identify $inst
    select clear
    # its tank current lines join the parent's
    variable rows
    variable edit
    if {[info exists rows($cell)] && [llength $rows($cell)]} {
        if {$orient ne ""} {
            error "jx::PLACE: $cell carries tank current and is placed only unturned"
        }
        foreach row $rows($cell) {
            lassign $row - - - - x0 y0 x1 y1
            lappend rows($edit) [lreplace $row 4 7 [expr {$x0 + [g $x]}] [expr {$y0 + [g $y]}] \
                                                   [expr {$x1 + [g $x]}] [expr {$y1 + [g $y]}]]
        }
    }
}

# bounding box of a placed instance in the parent (um)
proc jx::IBOX {inst} {
    select cell $inst
    set oldunits [units]
    units microns
    set b [box values]
    units {*}$oldunits
    select clear
    return $b
}

# rppd segment, vertical, its bottom pad centre at x ybot; returns
# {ytop_pad_centre ybot_pad_centre} and records its EXTBlock area
proc jx::RSEG {inst w l x ybot} {
    variable extb
    set c [DEV rppd w $w l $l bar 0 guard 0]
    set yc [expr {$ybot + $l / 2.0 + 0.24}]
    PLACE $c $inst $x $yc
    lappend extb [list [expr {$x - $w / 2.0 - 0.18}] [expr {$yc - $l / 2.0 - 0.61}] \
                       [expr {$x + $w / 2.0 + 0.18}] [expr {$yc + $l / 2.0 + 0.61}]]
    return [list [expr {$yc + $l / 2.0 + 0.24}] $ybot]
}

# rppd segments in series, bottom pads at ybot; xs, ls: x and l of each;
# first: "bot" or "top", where the first terminal is; joints alternate top
# and bottom on Metal2; returns {x_first y_first x_last y_last}
proc jx::CHAIN {name w ls xs ybot first} {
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

# n segment lengths that add up to l on the 10 nm grid, some 10 nm longer
proc jx::SEGS {l n} {
    set base [expr {floor(double($l) / $n * 100.0 + 1e-6) / 100.0}]
    set extra [expr {round(($l - $base * $n) * 100.0)}]
    set ls {}
    for {set k 0} {$k < $n} {incr k} {
        lappend ls [format %.2f [expr {$k < $extra ? $base + 0.01 : $base}]]
    }
    return $ls
}

# EXTBlock over each gap under 0.31 (EXTB.b) between neighbours among the
# recorded rppd areas that lie inside x0 y0 x1 y1
proc jx::EXTB_GAPS {x0 y0 x1 y1} {
    variable extb
    set arr {}
    foreach r $extb {
        lassign $r rx0 ry0 rx1 ry1
        if {$rx0 >= $x0 && $ry0 >= $y0 && $rx1 <= $x1 && $ry1 <= $y1} {
            lappend arr $r
        }
    }
    set arr [lsort -real -index 0 $arr]
    for {set i 0} {$i < [llength $arr] - 1} {incr i} {
        lassign [lindex $arr $i] ax0 ay0 ax1 ay1
        lassign [lindex $arr [expr {$i + 1}]] bx0 by0 bx1 by1
        if {$bx0 > $ax1 && $bx0 - $ax1 < 0.31} {
            lappend extb [list $ax1 [expr {max($ay0, $by0)}] $bx0 [expr {min($ay1, $by1)}]]
        }
    }
}

# rppd segments in series laid across, one row each at ys, all l long:
# inner pads at xin, outer pads dir * (l + 0.48) beyond; joints alternate
# outer and inner on Metal2, so an even count ends at xin again. Returns
# {x_first y_first x_last y_last}.
proc jx::HCHAIN {name w l xin ys dir} {
    variable extb
    set c [DEV rppd w $w l $l bar 0 guard 0]
    set xout [expr {$xin + $dir * ($l + 0.48)}]
    set xc [expr {($xin + $xout) / 2.0}]
    set n [llength $ys]
    for {set i 0} {$i < $n} {incr i} {
        PLACE $c ${name}_[expr {$i + 1}] $xc [lindex $ys $i] 90
    }
    for {set i 0} {$i < $n - 1} {incr i} {
        set xe [expr {$i % 2 == 0 ? $xout : $xin}]
        set y0 [lindex $ys $i]
        set y1 [lindex $ys [expr {$i + 1}]]
        R metal2 [expr {$xe - 0.185}] [expr {min($y0, $y1) - 0.18}] [expr {$xe + 0.185}] [expr {max($y0, $y1) + 0.18}]
    }
    set ylo [tcl::mathfunc::min {*}$ys]
    set yhi [tcl::mathfunc::max {*}$ys]
    lappend extb [list [expr {min($xin, $xout) - 0.37}] [expr {$ylo - $w / 2.0 - 0.18}] \
                       [expr {max($xin, $xout) + 0.37}] [expr {$yhi + $w / 2.0 + 0.18}]]
    set xlast [expr {$n % 2 == 0 ? $xin : $xout}]
    return [list $xin [lindex $ys 0] $xlast [lindex $ys end]]
}

# EXTBlock (GDS 111/0) over every rppd recorded by RSEG and CHAIN in the
# current cell, as the cell's MASKHINTS; Magic does not write it itself
proc jx::EXTBLOCK {} {
    variable extb
    set hints {}
    foreach r $extb {
        foreach v $r {lappend hints [g $v]}
    }
    set oldunits [units]
    units microns
    property MASKHINTS_EXTBLOCK $hints
    units {*}$oldunits
    set extb {}
}

# nmos with guard ring and Metal1 fingers only (no Metal2 of the PCell's),
# origin at its centre. Drain fingers (even) go up on Metal2 over the gate
# bar to a bar above, source fingers (odd) down to a bar below. The gate: a
# via1 on the top gate bar above the first source, Metal2 up past the ring,
# via2, and a Metal3 line at top + 0.95 to xg; with gate "right", above the
# last source, and the Metal3 line down to the centre and out at yc to xg.
# dc is the PCell's contact
# coverage (%); dy moves each via1 from the finger's centre, drains up and
# sources down, so that their Metal2 never runs side by side: 23 fingers of
# 1.96 um couple 7.8 fF drain to source at dc 100 and dy 0, 2.5 fF at dc 30
# and dy 0.13 (Magic extraction). key (element branch share) records the
# fingers as a tank current that runs from drain to source, each finger
# taking its part: an end finger one half-channel, the others two. dev is
# the kit's device (sg13_hv_nmos draws the same geometry in thick oxide).
# Returns a dict of the bars.
proc jx::MOS {inst w l nf xm yc xg {dc 100} {dy 0} {key {}} {gate up} {dev sg13_lv_nmos}} {
    set pars [list w $w l $l nf $nf guard 1 conn_gates 1]
    if {$dc != 100} {
        lappend pars diffcov $dc
    }
    set c [DEV $dev {*}$pars viasrc 0 viadrn 0 viagate 0]
    PLACE $c $inst $xm $yc
    set p   [expr {$l + 0.38}]
    set bx  [expr {$nf * $p / 2.0 + 0.69}]
    set by  [expr {$w / 2.0 + 0.77}]
    set top [expr {$yc + $by}]
    set bot [expr {$yc - $by}]
    set e   [expr {$dy > 0 ? 0.145 : 0.15}]
    set dxs {}
    set sxs {}
    set down {}
    set up   {}
    set fall {}
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$xm + ($k - $nf / 2.0) * $p}]
        if {$key ne {}} {
            lassign $key element branch share
            set part [expr {$share * ($k == 0 || $k == $nf ? 1 : 2) / double($nf)}]
            set down [list $element $branch $part down]
            set up   [list $element $branch $part up]
            set fall [list $element $branch $part -y]
        }
        if {$k % 2 == 0} {
            lappend dxs $x
            CARRY $down CUT 1 $x [expr {$yc + $dy}]
            CARRY $fall R metal2 [expr {$x - 0.1}] [expr {$yc + $dy - $e}] [expr {$x + 0.1}] [expr {$top + 0.55}]
        } else {
            lappend sxs $x
            CARRY $up CUT 1 $x [expr {$yc - $dy}]
            CARRY $fall R metal2 [expr {$x - 0.1}] [expr {$bot - 0.65}] [expr {$x + 0.1}] [expr {$yc - $dy + $e}]
        }
    }
    set dx0 [expr {[lindex $dxs 0] - 0.1}]
    set dx1 [expr {[lindex $dxs end] + 0.1}]
    R metal2 $dx0 [expr {$top + 0.25}] $dx1 [expr {$top + 0.55}]
    set sx0 [expr {min([lindex $sxs 0] - 0.1, $xm + 0.45)}]
    set sx1 [expr {max([lindex $sxs end] + 0.1, $xm + 0.85)}]
    R metal2 $sx0 [expr {$bot - 0.65}] $sx1 [expr {$bot - 0.25}]
    # gate
    set xs [lindex $sxs [expr {$gate eq "right" ? "end" : 0}]]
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
    if {$gate eq "up"} {
        set gy [expr {$top + 0.95}]
        R metal3 [expr {$xs - 0.1}] [expr {$top - 0.26}] [expr {$xs + 0.1}] [expr {$gy + 0.15}]
    } else {
        # down over the fingers and out sideways at the centre, between
        # the drain and source bars
        set gy $yc
        R metal3 [expr {$xs - 0.1}] [expr {$gy - 0.15}] [expr {$xs + 0.1}] [expr {$top + 0.04}]
    }
    if {$xg < $xs} {
        R metal3 [expr {$xg - 0.15}] [expr {$gy - 0.15}] [expr {$xs + 0.1}] [expr {$gy + 0.15}]
    } else {
        R metal3 [expr {$xs - 0.1}] [expr {$gy - 0.15}] [expr {$xg + 0.15}] [expr {$gy + 0.15}]
    }
    return [dict create top $top bot $bot gy $gy dx0 $dx0 dx1 $dx1 sx0 $sx0 sx1 $sx1 \
                dbar [list [expr {$top + 0.25}] [expr {$top + 0.55}]] \
                sbar [list [expr {$bot - 0.65}] [expr {$bot - 0.25}]] \
                sxs $sxs dxs $dxs bx $bx by $by]
}

# a MOS gate line joined to its own drain bar at xg (Metal2 patch and via2)
proc jx::gate_to_drain {d n xg} {
    lassign [dict get $d $n dbar] d0 d1
    set gy [dict get $d $n gy]
    R metal2 [expr {$xg - 0.15}] $d0 [dict get $d $n dx0] $d1
    R metal2 [expr {$xg - 0.15}] $d0 [expr {$xg + 0.15}] [expr {$gy + 0.15}]
    CUT 2 $xg $gy
}

# from a rppd pad at xa ya: Metal4 up to y, Metal3 across to xb, via3 at
# both ends
proc jx::CHANNEL {xa ya xb y} {
    STACK 2 4 [expr {$xa - 0.2}] [expr {$ya - 0.185}] [expr {$xa + 0.2}] [expr {$ya + 0.185}]
    R metal4 [expr {$xa - 0.15}] $ya [expr {$xa + 0.15}] [expr {$y + 0.15}]
    CUT 3 $xa $y
    R metal3 [expr {min($xa, $xb) - 0.15}] [expr {$y - 0.15}] [expr {max($xa, $xb) + 0.15}] [expr {$y + 0.15}]
    CUT 3 $xb $y
}

proc jx::npnname {nx} {
    return [expr {$nx == 1 ? "npn13G2" : "npn13G2_x$nx"}]
}

# read the npn13G2 cells: Nx = 1 from the kit's GDS, Nx > 1 from npn_dir
proc jx::npn_cells {args} {
    variable npn_dir
    gds readonly true
    foreach nx $args {
        set nm npn13G2_x$nx
        if {$nx > 1 && [lsearch [cellname list allcells] $nm] < 0} {
            set f [file join $npn_dir $nm.gds]
            if {![file exists $f]} {
                error "$f is missing: run make layout"
            }
            gds read $f
        }
    }
    if {[lsearch [cellname list allcells] npn13G2] < 0} {
        gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
    }
}

# start (or restart) a cell and make it the edit cell
proc jx::CELL {name} {
    if {[lsearch [cellname list allcells] $name] >= 0} {
        cellname delete $name
    }
    load $name
    snap internal
    box values 0 0 0 0
    set ::jx::extb {}
    set ::jx::edit $name
    set ::jx::rows($name) {}
}

# ===========================================================================
# junex_pair and junex_tail
# ===========================================================================
# Drawn in one frame: the pair's tail bar at y -6.9 meets xqt's collector
# pad at the same place in junex_tail, and junex_core joins the two with a
# TopMetal2 tail line; vbb joins the same way.

proc draw_junex_pair_tail {} {
    # ---- sizes (schematic values; change here) ----
    set nx_pair 4        ;# xq1, xq2 npn13G2 Nx
    set nx_tail 10       ;# xqt npn13G2 Nx (xqr stays Nx = 1)
    set nx_gate 8        ;# xqg
    set nx_dump 4        ;# xqd
    set w_rt    22.92    ;# xrt rppd w (band 0 degeneration)
    set l_rt    1.6      ;# l of xrt and of the band branches
    set w_rta   7.32     ;# xrta, xrtb, xrtc rppd w (band branches)
    set w_rtb   15.12
    set w_rtc   7.2
    set ms_w    9.375    ;# xmsa, xmsb finger w, nf 16; xmsc nf 8
    set l_rsa   2        ;# xrsa, xrsc rppd w 0.5 (bit to gate) ...
    set l_rsb   10       ;# ... xrsb, xrsd drawn as 4 such segments (gate to vss)
    set l_rb    3.8      ;# xrb1, xrb2 rppd w 0.5
    set cc_wl   12.0     ;# xcc1, xcc2 cap_cmim w = l
    set w_rf    4.4      ;# xrf1, xrf2 rsil (collector damping), laid across
    set l_rf    0.7
    set w_rc    2.0      ;# xrc1, xrc2 rsil
    set l_rc    1.4
    set cg_wl   9.0      ;# xcg cap_cmim w = l
    set cvb_wl  18.0     ;# xcvb cap_cmim w = l
    set mr_w    5.75     ;# xmr sg13_hv_nmos w(finger) l nf
    set mr_l    0.45
    set mr_nf   4
    # rppd array at the bottom, left to right: name w l(schematic) segments
    set chains {
        xrv1 1.0 1.8  1
        xrv2 1.0 36.5 5
        xrd  0.5 230  16
        xru  0.5 38   4
        xrr  0.5 35   3
        xrn  1.0 4    2
    }
    # enable and clamp resistors right of the MOS column, top pads in line:
    # name l(schematic) segments first-end
    set block {
        xrq  30   3 bot
        xrp  10   2 top
        xre1 2    2 top
        xre2 18   2 top
    }
    set l_rg    30       ;# xrg rppd w 0.5, five rows across
    # MOS column, bottom to top: name w(finger) l nf
    set mos {
        xmn  1.2  0.2  8
        xmnd 2.0  0.13 12
        xmi  2.5  0.13 4
        xmd  2.0  0.13 2
        xmc  1.0  1.0  1
    }
    # ---- placement constants ----
    set yqt    -10.78   ;# tail npn row (centre)
    set yrow   -1.9     ;# xqg and xqd row (centre)
    set yab    -37.0    ;# bottom pad centre of the rppd array
    set xl     -12.85   ;# left edge of the array and of xcvb

    jx::npn_cells $nx_pair $nx_tail $nx_gate $nx_dump
    jx::CELL junex_pair

    # ===================== pair =====================
    set offp [expr {($nx_pair - 1) * 0.925}]
    set xq   [expr {3.725 + $offp}]          ;# npn centres: bboxes 0.75 apart
    set hc   [expr {0.925 + $offp}]          ;# C and E strip half length
    set cy0  [expr {$nx_pair == 1 ? 1.01 : 1.02}]
    set hcap [expr {$cc_wl / 2.0 + 0.6}]     ;# cap Metal5 half size
    set xc   [expr {max($xq, $hcap + 0.9)}]  ;# cap centres, ap/an straps
    set yc   [expr {6.2 + $hcap}]            ;# cap Metal5 0.5 above the collector stacks
    set ytop [expr {$yc + $hcap + 0.6}]      ;# top edge
    jx::PLACE [jx::npnname $nx_pair] xq1 [expr {-$xq - $offp}] 0
    jx::PLACE [jx::npnname $nx_pair] xq2 [expr {$xq + $offp}] 0 h
    set ccell [jx::DEV cap_cmim w $cc_wl l $cc_wl]
    jx::PLACE $ccell xcc2 [expr {-$xc}] $yc
    jx::PLACE $ccell xcc1 $xc $yc h
    foreach s {-1 1} net {ap an} {
        set x [expr {$s * $xq}]
        # the feed: into ap's collector, out of an's, all of the current
        set feed [list active feed 1.0 [expr {$s < 0 ? "-y" : "+y"}]]
        set turn [list active feed 1.0 [expr {$s < 0 ? "down" : "up"}]]
        # collector: Metal1 up from the C strip, full stack to TopMetal1,
        # its inner edge 0.6 from the base lines
        set xs0 [expr {$s < 0 ? $x - $hc : max($x - $hc, 3.2)}]
        set xs1 [expr {$s < 0 ? min($x + $hc, -3.2) : $x + $hc}]
        jx::CARRY $feed R metal1 [expr {$x - $hc}] $cy0 [expr {$x + $hc}] 2.0
        jx::CARRY $turn STACK 1 6 $xs0 2.0 $xs1 5.7
        # TopMetal1 filled between the stack and the cap's top plate (TM1.b
        # notch), then a strap 4 um wide through the cap's top plate to the
        # top edge, its foot drawn inside the fill.
        set xs  [expr {$s * $xc}]
        set htm [expr {$cc_wl / 2.0 - 0.2}]
        set yf  [expr {$yc - $htm + 0.5}]
        jx::CARRY $feed R metal6 [expr {max($x - $hc, $xs - $htm)}] 3.9 [expr {min($x + $hc, $xs + $htm)}] $yf
        jx::R metal6 [expr {$xs - 2.0}] 3.9 [expr {$xs + 2.0}] [expr {$yc + $htm}]
        # the feed's current runs down the cap's top plate (the kit's), the
        # strap lying inside it, then a narrower strap up to the damping
        # stack, 1.64 um clear of the feed's stack beside it
        jx::CARRY $feed KIT metal6 [expr {$xs - $htm}] $yf [expr {$xs + $htm}] [expr {$yc + $htm}]
        jx::CARRY $feed R metal6 [expr {$xs - $s * 1.0}] [expr {$yc + $htm}] [expr {$xs + $s * 2.0}] 21.0
        # tail: Metal3 from the E strap down to the tail bar
        jx::R via2 [expr {$x - 1.44}] -0.725 [expr {$x + 1.44}] 0.71
        jx::R metal3 [expr {$x - 1.5}] -6.9 [expr {$x + 1.5}] 0.77
    }
    # Collector damping, a designed element: the feed reaches each collector
    # and its coupling cap (cq) through xrf1/xrf2 and two stacks over the
    # caps, about 3.8 ohm a side with the stacks' cuts. It damps the pair's
    # series resonance with its feed (120 to 160 GHz), whose current is many
    # times the fundamental's there. The rsil lies across, between a stack
    # up from the cq strap to TopMetal1 and a stack down from the feed's
    # TopMetal2 (ap, an), 1.64 um apart on TopMetal1.
    set rfc [jx::DEV rsil w $w_rf l $l_rf bar 0 guard 0]
    set hf  [expr {$l_rf / 2.0 + 0.2}]          ;# head pad centres from the body's
    set yq0 19.7                                 ;# cq stacks: 0.3 over the caps' Metal5
    set yq1 24.16
    set ya0 20.3                                 ;# ap stacks: 1.64 from the caps' TopMetal1,
    set ya1 24.16                                ;# 2 x 2 TopVia2 cuts
    set yr  [expr {($yq0 + $yq1) / 2.0}]
    foreach s {-1 1} {
        set xs  [expr {$s * $xc}]
        set xq0 [expr {$s * ($xc - 1.0)}]              ;# cq stack from here out to the strap's edge
        set xa0 [expr {$s * 1.0}]
        set xa1 [expr {$s * ($xc - 1.0 - 1.64)}]
        set xr  [expr {($xq0 + $xa1) / 2.0}]
        set up   [expr {$s < 0 ? "up" : "down"}]
        set down [expr {$s < 0 ? "down" : "up"}]
        jx::CARRY [list active feed 1.0 $up] STACK 2 6 $xq0 $yq0 [expr {$xs + $s * 2.0}] $yq1
        jx::PLACE $rfc xrf[expr {$s < 0 ? 1 : 2}] $xr $yr 90
        foreach sx {-1 1} {
            set xh [expr {$xr + $sx * $hf}]
            jx::R metal2 [expr {$xh - 0.145}] [expr {$yr - $w_rf / 2.0 + 0.07}] [expr {$xh + 0.145}] [expr {$yr + $w_rf / 2.0 - 0.07}]
        }
        # heads to the stacks on Metal2
        set xo [expr {$xr + $s * $hf}]
        set xi [expr {$xr - $s * $hf}]
        jx::R metal2 $xo $yq0 $xq0 $yq1
        jx::R metal2 $xi $ya0 $xa1 [expr {$yr + $w_rf / 2.0 - 0.07}]
        jx::CARRY [list active feed 1.0 $down] STACK 2 7 $xa0 $ya0 $xa1 $ya1
    }
    jx::LBL ap metal7 -3.0 [expr {$ya1 - 0.5}] -1.0 $ya1 1
    jx::LBL an metal7 1.0 [expr {$ya1 - 0.5}] 3.0 $ya1 1
    jx::LBL xpair_cq1 metal2 [expr {-$xc}] $yr [expr {-$xc}] $yr
    jx::LBL xpair_cq2 metal2 $xc $yr $xc $yr

    # xrc1, xrc2 (rsil) under the caps' inner bottom corners: the top head
    # stacked up to the bottom plate, the bottom head down to the base wire
    set xi0 [expr {$xc - $hcap}]
    set xi1 [expr {$xi0 + 0.7}]
    set xrs [expr {($xi0 + $xi1) / 2.0}]
    set yrs [expr {$yc - $hcap + 2.1}]
    set rsc [jx::DEV rsil w $w_rc l $l_rc bar 0 guard 0]
    jx::PLACE $rsc xrc2 [expr {-$xrs}] $yrs
    jx::PLACE $rsc xrc1 $xrs $yrs
    set hh [expr {$l_rc / 2.0 + 0.2}]             ;# head pad centres
    foreach s {-1 1} low {4 3} {
        set x [expr {$s * $xrs}]
        jx::STACK 2 5 [expr {$x - 0.43}] [expr {$yrs + $hh - 0.145}] [expr {$x + 0.43}] [expr {$yrs + $hh + 0.355}]
        jx::STACK 2 $low [expr {$x - 0.43}] [expr {$yrs - $hh - 0.355}] [expr {$x + 0.43}] [expr {$yrs - $hh + 0.145}]
    }
    set ytab [expr {$yrs - $hh + 0.145}]
    set ya 3.2
    set yb 2.2
    # b2 (left cap's bottom plate to Q2's base): Metal4
    jx::R metal4 [expr {-$xi1}] [expr {$ya - 0.35}] [expr {-$xi0}] $ytab
    jx::R metal4 [expr {-$xi1}] [expr {$ya - 0.35}] 2.6 [expr {$ya + 0.35}]
    jx::R metal4 1.9 -1.9 2.6 [expr {$ya + 0.35}]
    jx::STACK 1 4 1.9 -1.9 2.6 -1.1
    jx::R metal1 1.9 -1.9 3.5 -1.02
    jx::LBL xpair_b2 metal4 1.9 0.0 2.6 0.5
    # b1 (right cap's bottom plate to Q1's base): Metal3
    jx::R metal3 $xi0 [expr {$yb - 0.35}] $xi1 $ytab
    jx::R metal3 -2.6 [expr {$yb - 0.35}] $xi1 [expr {$yb + 0.35}]
    jx::R metal3 -2.6 -1.9 -1.9 [expr {$yb + 0.35}]
    jx::STACK 1 3 -2.6 -1.9 -1.9 -1.1
    jx::R metal1 -3.5 -1.9 -1.9 -1.02
    jx::LBL xpair_b1 metal3 -2.6 0.0 -1.9 0.5

    # RB1, RB2 horizontal under the pair: inner pad b, outer pad vbb
    set yrb -4.2
    set rbc [jx::DEV rppd w 0.5 l $l_rb bar 0 guard 0]
    set xrb [expr {11.55 - $l_rb / 2.0}]           ;# vbb pads at x 11.8, clear of the tail's Metal3 at x 5 to 8
    jx::PLACE $rbc xrb1 [expr {-$xrb}] $yrb 90
    jx::PLACE $rbc xrb2 $xrb $yrb 90
    set pin  [expr {$xrb - $l_rb / 2.0 - 0.24}]
    set pout [expr {$xrb + $l_rb / 2.0 + 0.24}]
    foreach s {-1 1} {
        lappend ::jx::extb [list [expr {$s * $xrb - $l_rb / 2.0 - 0.61}] [expr {$yrb - 0.43}] \
                                  [expr {$s * $xrb + $l_rb / 2.0 + 0.61}] [expr {$yrb + 0.43}]]
        jx::R metal2 [expr {$s * 1.9}] -4.385 [expr {$s * 2.6}] -1.1
        jx::R metal2 [expr {$s * ($pin + 0.185)}] -4.385 [expr {$s * 1.9}] -4.015
        jx::STACK 2 4 [expr {$s * ($pout - 0.3)}] [expr {$yrb - 0.3}] [expr {$s * ($pout + 0.3)}] [expr {$yrb + 0.3}]
    }
    set xbus [expr {max($pout + 0.3, 10.6)}]      ;# on to the vbb pad at x -10.6
    jx::R metal4 [expr {-$xbus}] -4.4 $xbus -4.0
    # vbb pad up to its TopMetal2 line
    jx::STACK 4 7 -10.6 -6.9 -8.4 -4.0
    jx::LBL vbb metal4 -1.0 -4.4 1.0 -4.0

    # tail bar, and its pad up to the TopMetal2 tail line
    jx::R metal3 [expr {-$xq - 1.5}] -6.9 [expr {$xq + 1.5}] -5.3
    jx::STACK 3 7 -1.5 -6.9 1.5 -4.65
    jx::LBL tail metal3 -1.0 -6.9 1.0 -5.3


    jx::EXTBLOCK
    select clear

    jx::CELL junex_tail
    # xqt's collector, and its pad up to the TopMetal2 tail line
    set offt [expr {($nx_tail - 1) * 0.925}]
    set hct  [expr {0.925 + $offt}]
    set hbt  [expr {0.975 + $offt}]
    jx::PLACE [jx::npnname $nx_tail] xqt [expr {-$offt}] $yqt
    jx::R metal1 [expr {-$hct}] [expr {$yqt + 1.02}] $hct -5.3
    jx::STACK 1 3 [expr {-$hct}] -6.9 $hct -5.3
    jx::STACK 3 7 -1.5 -6.9 1.5 -4.65
    jx::LBL tail metal3 -1.0 -6.9 1.0 -5.3

    # ===================== reference =====================
    set xr [expr {3.35 + $offt + 0.6 + 3.35}]   ;# xqr centre, bboxes 0.6 apart
    jx::PLACE npn13G2 xqr $xr $yqt
    jx::R metal1 [expr {$xr - 0.925}] [expr {$yqt - 1.26}] [expr {$xr - 0.6}] [expr {$yqt + 1.25}]
    jx::R metal1 [expr {$hbt - 0.05}] [expr {$yqt - 1.26}] [expr {$xr - 0.8}] [expr {$yqt - 1.02}]
    # iref trunk (Metal4) right of xqr, up to the iref line at the top;
    # xqr's collector and xqd's pad sit on it
    set xi0 [expr {$xr + 2.825}]
    set xi1 [expr {$xi0 + 0.7}]
    set xit [expr {($xi0 + $xi1) / 2.0}]
    jx::R metal1 [expr {$xr + 0.8}] [expr {$yqt + 1.01}] $xi1 [expr {$yqt + 1.25}]
    jx::STACK 1 4 $xi0 [expr {$yqt + 0.75}] $xi1 [expr {$yqt + 1.45}]

    # xrt under xqt: et on top, vss at the bottom
    set hp  [expr {$w_rt / 2.0 - 0.07}]            ;# Metal2 pad half width
    set hr  [expr {$l_rt / 2.0 + 0.61}]            ;# EXTBlock half height
    set rtc [jx::DEV rppd w $w_rt l $l_rt bar 0 guard 0]
    set yrt1 [expr {$yqt - 3.33 - 0.31 - $hr}]
    jx::PLACE $rtc xrt 0 $yrt1
    lappend ::jx::extb [list [expr {-$w_rt / 2.0 - 0.18}] [expr {$yrt1 - $hr}] [expr {$w_rt / 2.0 + 0.18}] [expr {$yrt1 + $hr}]]
    set et1 [expr {min($hct, $hp) - 0.05}]
    jx::R metal2 [expr {-$et1}] [expr {$yrt1 + $l_rt / 2.0 + 0.055}] $et1 [expr {$yqt - 0.7}]
    jx::R metal2 -4.0 [expr {$yqt - 0.72}] 4.0 [expr {$yqt + 0.7}]
    jx::LBL et metal2 -1.0 [expr {$yrt1 + 2.0}] 1.0 [expr {$yrt1 + 2.5}]
    # the vss pad down to the rail, 0.25 under xrt's EXTBlock
    set ypv [expr {$yrt1 - $hr - 0.25}]
    jx::R metal2 [expr {-$hp}] [expr {$ypv - 0.3}] $hp [expr {$yrt1 - $l_rt / 2.0 - 0.055}]
    set yrtb [expr {$yrt1 - 3 * $hr - 0.5}]        ;# top of the array's room
    set yen [expr {$yrtb + 0.3}]                   ;# enb across under xrt

    # ===================== rppd array =====================
    set first {xrv2 top}
    set pitch(0.5) 0.8
    set pitch(1.0) 1.3
    set x [expr {$xl + 0.7}]
    set ends [dict create]
    set pw ""
    set pl ""
    foreach {name w ltot n} $chains {
        set xs {}
        set ls [jx::SEGS $ltot $n]
        foreach lk $ls {
            if {$pw ne ""} {
                if {$pw == $w && abs($pl - $lk) < 1e-6} {
                    set x [expr {$x + $pitch($w)}]
                } else {
                    # unequal neighbours: each SalBlock 0.2 clear of the other's head (Sal.d, Sal.e)
                    set x [expr {$x + $pw / 2.0 + $w / 2.0 + 0.45}]
                }
            }
            lappend xs $x
            set pw $w
            set pl $lk
        }
        set f [expr {[dict exists $first $name] ? [dict get $first $name] : "bot"}]
        dict set ends $name [jx::CHAIN $name $w $ls $xs $yab $f]
        set cw($name) $w
    }
    jx::EXTB_GAPS $xl [expr {$yab - 1.0}] [expr {$x + 1.0}] [expr {$yrtb - 0.5}]
    # joints between chains on the bottom pads
    foreach {a b} {xrv2 xrd xrd xru} {
        lassign [dict get $ends $a] ax0 ay0 ax1 ay1
        lassign [dict get $ends $b] bx0 by0 bx1 by1
        jx::R metal2 [expr {$ax1 - $cw($a) / 2.0 + 0.07}] [expr {$yab - 0.185}] \
                      [expr {$bx0 + $cw($b) / 2.0 - 0.07}] [expr {$yab + 0.185}]
        set mid($a) [expr {($ax1 + $bx0) / 2.0}]
    }
    # buses on the bottom edge: vss Metal4, vdd Metal3
    set yvs1 [expr {$yab - 0.5}]
    set yvs0 [expr {$yab - 1.2}]
    set ybot [expr {$yab - 1.9}]
    set yvd1 [expr {$ybot + 0.5}]
    set xrrs [lindex [dict get $ends xrr] 0]
    set xrns [lindex [dict get $ends xrn] 0]
    jx::R metal4 $xl $yvs0 [expr {$xrrs + 0.5}] $yvs1
    jx::R metal3 $xl $ybot [expr {$xrns + 0.3}] $yvd1
    # vss: xrv2/xrd joint, xrr's start
    foreach xv [list $mid(xrv2) $xrrs] {
        jx::STACK 2 4 [expr {$xv - 0.2}] [expr {$yab - 0.185}] [expr {$xv + 0.2}] [expr {$yab + 0.185}]
        jx::R metal4 [expr {$xv - 0.2}] $yvs0 [expr {$xv + 0.2}] $yab
    }
    jx::R metal4 $xl $ybot [expr {$xl + 1.0}] $yvs0
    jx::LBL vss metal4 $xl $ybot [expr {$xl + 1.0}] [expr {$ybot + 0.4}] 1
    # vdd: xrv1's start, xrn's start
    foreach xv [list [lindex [dict get $ends xrv1] 0] $xrns] {
        jx::R metal2 [expr {$xv - 0.18}] $ybot [expr {$xv + 0.18}] $yab
        jx::R via2 [expr {$xv - 0.1}] [expr {$ybot + 0.1}] [expr {$xv + 0.1}] [expr {$yvd1 - 0.1}]
    }
    jx::LBL vdd metal3 [expr {$xl + 2.0}] $ybot [expr {$xl + 3.0}] $yvd1 1
    # vddd (xru's end): Metal2 to the bottom edge
    set xvddd [lindex [dict get $ends xru] 2]
    jx::R metal2 [expr {$xvddd - 0.18}] $ybot [expr {$xvddd + 0.18}] $yab
    jx::LBL vddd metal2 [expr {$xvddd - 0.18}] $ybot [expr {$xvddd + 0.18}] [expr {$ybot + 0.4}] 1

    # vss rail (Metal3) over xrt's vss pads; it runs on to the right block
    set yr1 [expr {$ypv + 0.65}]
    set yr0 [expr {$ypv - 0.65}]
    set xrl [expr {min(-$hp - 0.6, $xl + 3.3)}]
    jx::R via2 [expr {-$hp + 0.06}] [expr {$ypv - 0.125}] [expr {$hp - 0.06}] [expr {$ypv + 0.125}]
    jx::LBL vss metal3 -1.0 $yr0 1.0 $yr1

    # ===================== band degeneration, left of xrt =====================
    # xrtb over an et bus, xrta and xrtc under it, each beside its switch:
    # xmsb over xrtb, xmsa under xrta, xmsc under xrtc. The bus meets xrt's
    # et pad on Metal2, Metal3 and Metal5 across the vbb line (Metal4). ga
    # and gb rise on Metal2 under junex_core's vss spine (x -32.9 to -31.9),
    # which the sources reach on Metal4.
    set xbl  -31.6                                  ;# left edge of the switches
    set xbr  -13.3                                  ;# right edge, clear of the vbb line
    set xga  -32.65                                 ;# ga and gb risers
    set xgb  -32.05
    set xsl  -32.9                                  ;# the vss spine's left edge
    set yeb  -13.35                                 ;# et bus centre
    set yB   [expr {$yeb + $hr + 0.25}]             ;# xrtb
    set yA   [expr {$yeb - $hr - 0.25}]             ;# xrta, xrtc
    set bxa  [expr {16 * 0.51 / 2.0 + 0.69}]        ;# xmsa, xmsb half width with the ring
    set bxc  [expr {8 * 0.51 / 2.0 + 0.69}]         ;# xmsc
    set bym  [expr {$ms_w / 2.0 + 0.77}]            ;# half height with the ring
    set xmA  [expr {$xbl + $bxa}]
    set xmC  [expr {$xbr - $bxc}]
    set xB   -22.45
    set xC   -17.0
    foreach {name w x y} [list xrtb $w_rtb $xB $yB xrta $w_rta $xmA $yA xrtc $w_rtc $xC $yA] {
        jx::PLACE [jx::DEV rppd w $w l $l_rt bar 0 guard 0] $name $x $y
        lappend ::jx::extb [list [expr {$x - $w / 2.0 - 0.18}] [expr {$y - $hr}] [expr {$x + $w / 2.0 + 0.18}] [expr {$y + $hr}]]
    }

    # the et bus, and across to xrt's et pad
    set ye0 [expr {$yA + $l_rt / 2.0 + 0.055}]
    set ye1 [expr {$yB - $l_rt / 2.0 - 0.055}]
    set xe0 [expr {min($xmA - $w_rta / 2.0, $xB - $w_rtb / 2.0) + 0.07}]
    jx::R metal2 $xe0 $ye0 [expr {0.2 - $et1}] $ye1
    jx::STACK 2 5 [expr {$xe0 + 0.2}] $ye0 $xbr $ye1
    jx::R metal3 $xbr $ye0 -11.6 $ye1
    jx::R metal5 $xbr $ye0 -11.6 $ye1
    jx::STACK 2 5 -11.6 [expr {$yrt1 + $l_rt / 2.0 + 0.055}] -9.2 [expr {$ye1 + 0.2}]

    # switches
    set ytB [expr {$yB + $l_rt / 2.0 + 0.24}]       ;# xrtb's top pad
    set ycB [expr {$ytB + 0.185 + 0.9 + $bym}]
    set ycA [expr {$yA - $l_rt / 2.0 - 0.24 - 0.185 - 0.3 - 0.55 - $bym}]
    set dB [jx::MOS xmsb $ms_w 0.13 16 $xB $ycB $xgb 100 0 {} right]
    set dA [jx::MOS xmsa $ms_w 0.13 16 $xmA $ycA $xga 100 0 {} up]
    set dC [jx::MOS xmsc $ms_w 0.13 8 $xmC $ycA $xgb 100 0 {} right]

    # sb: xmsb's odd fingers (bottom bar) down to xrtb's top pad; its even
    # fingers (top bar) are vss, grown up and over to the spine
    lassign [dict get $dB sbar] s0 s1
    jx::R metal2 [dict get $dB sx0] [expr {$ytB - 0.185}] [dict get $dB sx1] $s1
    lassign [dict get $dB dbar] t0 t1
    jx::R metal2 [dict get $dB dx0] $t0 [dict get $dB dx1] [expr {$t0 + 1.35}]
    jx::STACK 2 4 [dict get $dB dx0] [expr {$t0 + 0.35}] $xB [expr {$t0 + 1.35}]
    jx::R metal4 $xsl [expr {$t0 + 0.35}] $xB [expr {$t0 + 1.35}]
    jx::R metal1 [expr {$xB + 0.5}] [expr {[dict get $dB top] - 0.26}] [expr {$xB + 0.8}] $t1
    jx::CUT 1 [expr {$xB + 0.65}] [expr {($t0 + $t1) / 2.0}]

    # sa: xmsa's even fingers (top bar) up to xrta's bottom pad; its odd
    # fingers (bottom bar) are vss, grown down and over to the spine
    set ypa [expr {$yA - $l_rt / 2.0 - 0.055}]      ;# top of xrta's and xrtc's bottom pads
    lassign [dict get $dA dbar] t0 t1
    jx::R metal2 [dict get $dA dx0] $t0 [dict get $dA dx1] $ypa
    lassign [dict get $dA sbar] s0 s1
    jx::R metal2 [dict get $dA sx0] [expr {$s1 - 1.75}] [dict get $dA sx1] $s1
    jx::STACK 2 4 [dict get $dA sx0] [expr {$s1 - 1.75}] [dict get $dA sx1] [expr {$s1 - 0.5}]
    jx::R metal4 $xsl [expr {$s1 - 1.75}] [dict get $dA sx1] [expr {$s1 - 0.5}]
    jx::R metal1 [expr {$xmA + 0.5}] $s0 [expr {$xmA + 0.8}] [expr {[dict get $dA bot] + 0.26}]
    jx::CUT 1 [expr {$xmA + 0.65}] [expr {($s0 + $s1) / 2.0}]

    # sc: xmsc's even fingers (top bar) up to xrtc's bottom pad; its odd
    # fingers (bottom bar) are sa, by Metal4 up the gap to xmsa's top bar
    lassign [dict get $dC dbar] c0 c1
    jx::R metal2 [dict get $dC dx0] $c0 [dict get $dC dx1] $ypa
    lassign [dict get $dC sbar] s0 s1
    set xk0 [expr {$xmA + $bxa + 0.3}]
    set xk1 [expr {$xk0 + 1.5}]
    jx::R metal2 [dict get $dC sx0] [expr {$s1 - 1.75}] [dict get $dC sx1] $s1
    jx::STACK 2 4 [dict get $dC sx0] [expr {$s1 - 1.75}] [dict get $dC sx1] [expr {$s1 - 0.5}]
    jx::R metal4 $xk0 [expr {$s1 - 1.75}] [dict get $dC sx0] [expr {$s1 - 0.5}]
    jx::R metal4 $xk0 [expr {$s1 - 1.75}] $xk1 $t1
    jx::STACK 2 4 $xk0 [expr {$t0 - 0.5}] $xk1 $t1
    jx::R metal2 [dict get $dA dx1] $t0 $xk1 $t1
    # xmsc's ring to xmsa's (vss) on Metal1
    jx::R metal1 [expr {$xmA + $bxa - 0.2}] [expr {$ycA - 0.15}] [expr {$xmC - $bxc + 0.2}] [expr {$ycA + 0.15}]

    # ga and gb: the risers, and along the bottom edge to the bit dividers
    set xda  45.5                                   ;# xrsa; xrsb's 4 segments from xda + 0.95
    set xdc  49.8                                   ;# xrsc; xrsd's from xdc + 0.95
    set yd   9.2                                    ;# their bottom pads
    set xja  [expr {$xda + 0.475}]                  ;# ga and gb joints
    set xjc  [expr {$xdc + 0.475}]
    jx::R metal2 [expr {$xga - 0.15}] -41.75 [expr {$xga + 0.15}] [expr {[dict get $dA gy] + 0.15}]
    jx::CUT 2 $xga [dict get $dA gy]
    jx::R metal2 [expr {$xgb - 0.15}] -41.2 [expr {$xgb + 0.15}] [expr {[dict get $dB gy] + 0.15}]
    jx::CUT 2 $xgb [dict get $dB gy]
    jx::CUT 2 $xgb [dict get $dC gy]
    jx::R metal2 [expr {$xga - 0.15}] -41.75 [expr {$xja + 0.15}] -41.45
    jx::R metal2 [expr {$xgb - 0.15}] -41.2 [expr {$xjc + 0.15}] -40.9
    jx::R metal3 [expr {$xja - 0.15}] -41.75 [expr {$xja + 0.15}] [expr {$yd + 0.15}]
    jx::CUT 2 $xja -41.6
    jx::CUT 2 $xja $yd
    jx::R metal3 [expr {$xjc - 0.15}] -41.2 [expr {$xjc + 0.15}] [expr {$yd + 0.15}]
    jx::CUT 2 $xjc -41.05
    jx::CUT 2 $xjc $yd
    jx::LBL xtail_ga metal2 [expr {$xga - 0.15}] -36.0 [expr {$xga + 0.15}] -35.5
    jx::LBL xtail_gb metal2 [expr {$xgb - 0.15}] -36.0 [expr {$xgb + 0.15}] -35.5
    jx::LBL xtail_sa metal4 $xk0 [expr {$ycA - 0.5}] $xk1 $ycA
    jx::LBL xtail_sb metal2 [expr {$xB - 1.0}] [expr {$ytB}] [expr {$xB + 1.0}] [expr {$ytB + 0.1}]
    jx::LBL xtail_sc metal2 [expr {$xmC - 1.0}] [expr {$ypa - 0.3}] [expr {$xmC + 1.0}] $ypa

    # ===================== bit dividers, over the core's iref line =====================
    # b0 and b1 come in on Metal3 from junex_core's drops at the band's
    # tracks, vss on Metal2 under the dividers
    set lsb [jx::SEGS [expr {4 * $l_rsb}] 4]
    set dv [dict create]
    foreach {ra rb x0} [list xrsa xrsb $xda xrsc xrsd $xdc] {
        dict set dv $ra [jx::CHAIN $ra 0.5 [list $l_rsa] [list $x0] $yd bot]
        set xs {}
        for {set k 1} {$k <= 4} {incr k} {
            lappend xs [expr {$x0 + 0.15 + 0.8 * $k}]
        }
        dict set dv $rb [jx::CHAIN $rb 0.5 $lsb $xs $yd bot]
        # the joint (ga, gb) on the bottom pads
        jx::R metal2 [expr {$x0 - 0.18}] [expr {$yd - 0.185}] [expr {[lindex $xs 0] + 0.18}] [expr {$yd + 0.185}]
    }
    jx::EXTB_GAPS [expr {$xda - 1.0}] [expr {$yd - 1.0}] [expr {$xdc + 5.0}] [expr {$yd + 4 * $l_rsb}]
    set xdv  53.9                                   ;# junex_core's drops: vss, b0, b1
    set xdb0 54.5
    set xdb1 55.1
    set yvh  8.55
    jx::R metal2 [expr {[lindex [dict get $dv xrsb] 2] - 0.15}] [expr {$yvh - 0.15}] [expr {$xdv + 0.15}] [expr {$yvh + 0.15}]
    foreach rb {xrsb xrsd} {
        set xv [lindex [dict get $dv $rb] 2]
        jx::R metal2 [expr {$xv - 0.15}] [expr {$yvh - 0.15}] [expr {$xv + 0.15}] $yd
    }
    foreach {ra xb yb} [list xrsa $xdb0 12.3 xrsc $xdb1 13.1] {
        lassign [dict get $dv $ra] - - xt ytp
        jx::R metal2 [expr {$xt - 0.15}] $ytp [expr {$xt + 0.15}] [expr {$yb + 0.15}]
        jx::CUT 2 $xt $yb
        jx::R metal3 [expr {$xt - 0.15}] [expr {$yb - 0.15}] [expr {$xb + 0.15}] [expr {$yb + 0.15}]
        jx::CUT 2 $xb $yb
        jx::R metal2 [expr {$xb - 0.15}] [expr {$yb - 0.15}] [expr {$xb + 0.15}] [expr {$yb + 0.15}]
    }

    # ===================== xqg and xqd row over xqt =====================
    # Both diodes close base to collector at the right end, by a pad that
    # stacks up to Metal4. xqd's strips run on 1 um past its emitter and
    # close there: its emitter (dmp) steps at enable, and each fF from it to
    # the mirror node raised the tail's peak at fast_cold by about 0.04.
    set xg0 [expr {-$offt}]
    set lg  [expr {$xg0 + ($nx_gate - 1) * 1.85}]           ;# xqg's last emitter
    set xd0 [expr {$lg + 6.7}]                              ;# rings abut
    set ld  [expr {$xd0 + ($nx_dump - 1) * 1.85}]           ;# xqd's last emitter
    jx::PLACE [jx::npnname $nx_gate] xqg $xg0 $yrow
    jx::PLACE [jx::npnname $nx_dump] xqd $xd0 $yrow
    set yp0 [expr {$yrow + 1.1}]
    set yp1 [expr {$yrow + 1.8}]
    jx::R metal1 [expr {$lg + 0.6}] [expr {$yrow - 1.26}] [expr {$lg + 0.925}] [expr {$yrow + 1.46}]
    jx::R metal1 [expr {$lg + 0.6}] $yp0 [expr {$lg + 1.925}] $yp1
    jx::STACK 1 4 [expr {$lg + 1.225}] $yp0 [expr {$lg + 1.925}] $yp1
    jx::R metal1 [expr {$ld + 0.9}] [expr {$yrow - 1.26}] $xi1 [expr {$yrow - 1.02}]
    jx::R metal1 [expr {$ld + 0.9}] [expr {$yrow + 1.02}] $xi1 [expr {$yrow + 1.46}]
    jx::R metal1 [expr {$xi1 - 0.3}] [expr {$yrow - 1.26}] $xi1 $yp1
    jx::STACK 1 4 $xi0 $yp0 $xi1 $yp1
    set xgp [expr {$lg + 1.575}]                            ;# g riser from xqg's pad

    # xcg over xqg's right end, 2.5 um clear of the tail line: bottom plate
    # g, top plate iref out to the right
    set ccg [jx::DEV cap_cmim w $cg_wl l $cg_wl]
    set hg  [expr {$cg_wl / 2.0 + 0.6}]
    set xcg [expr {$lg + 3.5}]
    set yc5 [expr {$yrow + 3.9}]                            ;# bottom edge of its Metal5
    set ycg [expr {$yc5 + $hg}]
    jx::PLACE $ccg xcg $xcg $ycg
    jx::STACK 4 5 [expr {$xcg - $hg + 0.3}] $yc5 [expr {$xcg + $hg - 0.3}] [expr {$yc5 + 0.6}]
    set xct [expr {$xcg + $hg + 0.3}]
    jx::R metal6 [expr {$xcg + $cg_wl / 2.0 - 0.2}] [expr {$ycg - 0.9}] [expr {$xct + 1.8}] [expr {$ycg + 0.9}]
    jx::STACK 3 6 $xct [expr {$ycg - 0.9}] [expr {$xct + 1.8}] [expr {$ycg + 0.9}]

    # xrg beside xcg, five rows across: iref at the inner end, g at the
    # outer, where the g riser comes up
    set lrs [expr {$l_rg / 5.0}]
    set yg0 [expr {$ycg - 0.7}]
    set ys {}
    for {set k 0} {$k < 5} {incr k} {
        lappend ys [expr {$yg0 + 0.8 * $k}]
    }
    lassign [jx::HCHAIN xrg 0.5 $lrs [expr {$xct + 2.8}] $ys 1] xrgi yrgi xrgo yrgo
    set xgv $xrgo

    # ===================== xmr right of xqr =====================
    # Its end fingers (the helper's drain bar, on top) are the source, as in
    # the schematic's as and ad; the inner two (bottom bar) are er.
    set bxr [expr {$mr_nf * ($mr_l + 0.38) / 2.0 + 0.69}]
    set xmx [expr {$xr + 3.35 + 1.0 + $bxr}]      ;# its ring 1 um from xqr's
    set dm [jx::MOS xmr $mr_w $mr_l $mr_nf $xmx $yqt $xgv 100 0 {} up sg13_hv_nmos]
    lassign [dict get $dm dbar] t0 t1
    lassign [dict get $dm sbar] r0 r1
    set yrc [expr {($r0 + $r1) / 2.0}]
    jx::R metal1 [expr {$xmx + 0.5}] [expr {[dict get $dm top] - 0.26}] [expr {$xmx + 0.8}] $t1
    jx::CUT 1 [expr {$xmx + 0.65}] [expr {($t0 + $t1) / 2.0}]
    # its ring down to the rail
    set xsv [expr {$xmx - 0.7}]
    jx::R metal1 [expr {$xsv - 0.3}] [expr {$ypv - 0.3}] [expr {$xsv + 0.3}] [expr {[dict get $dm bot] + 0.26}]
    jx::STACK 1 3 [expr {$xsv - 0.3}] [expr {$ypv - 0.3}] [expr {$xsv + 0.3}] [expr {$ypv + 0.3}]

    # ===================== MOS column =====================
    # the enb track (Metal4) on its left; xmc's drain bar lies on the core's
    # iref line (y 7.31 to 7.61); xmi's gate goes right, to the block
    set xg  [expr {$xmx + $bxr + 1.4}]     ;# gate pads, enb track
    set bxmax 0
    set hcol -1.5
    foreach {name w l nf} $mos {
        set bxmax [expr {max($bxmax, $nf * ($l + 0.38) / 2.0 + 0.69)}]
        set hcol [expr {$hcol + $w + 1.54 + 1.5}]
    }
    set xm  [expr {$xg + $bxmax + 0.4}]
    set xrc [expr {$xm + $bxmax + 0.3}]    ;# Metal2 on the column's right
    set xe0 [expr {$xrc + 0.3}]            ;# vbn Metal4 on the right
    set xe1 [expr {$xe0 + 0.4}]

    # the block right of the column: x of its segments, and of the joints
    # on their top pads (dmp, en, eni)
    set x [expr {$xe1 - 0.1}]
    set pl ""
    foreach {name ltot n f} $block {
        set bl($name) [jx::SEGS $ltot $n]
        set bx($name) {}
        foreach lk $bl($name) {
            set x [expr {$x + ($pl eq "" || abs($pl - $lk) < 1e-6 ? 0.8 : 0.95)}]
            lappend bx($name) $x
            set pl $lk
        }
    }
    foreach {a b} {xrq xrp xrp xre1 xre1 xre2} {
        set mid($a) [expr {([lindex $bx($a) end] + [lindex $bx($b) 0]) / 2.0}]
    }

    set y0 [expr {7.06 - $hcol}]
    set d [dict create]
    foreach {name w l nf} $mos {
        set by [expr {$w / 2.0 + 0.77}]
        set ycm [expr {$y0 + $by}]
        set xgate [expr {$name eq "xmi" ? $mid(xre1) : $xg}]
        dict set d $name [jx::MOS $name $w $l $nf $xm $ycm $xgate]
        set y0 [expr {$ycm + $by + 1.5}]
    }

    # the block's top pads at xmd's drain bar
    lassign [dict get $d xmd dbar] e0 e1
    set ytb [expr {($e0 + $e1) / 2.0}]
    foreach {name ltot n f} $block {
        set lmax [tcl::mathfunc::max {*}$bl($name)]
        dict set ends $name [jx::CHAIN $name 0.5 $bl($name) $bx($name) [expr {$ytb - $lmax - 0.48}] $f]
    }
    jx::EXTB_GAPS [expr {$xe1 + 0.2}] [expr {$ytb - 12.0}] [expr {$x + 1.0}] [expr {$ytb + 1.0}]
    foreach {a b} {xrq xrp xrp xre1 xre1 xre2} {
        jx::R metal2 [expr {[lindex $bx($a) end] - 0.18}] [expr {$ytb - 0.185}] \
                      [expr {[lindex $bx($b) 0] + 0.18}] [expr {$ytb + 0.185}]
    }
    # rings chained on Metal1; each vss source bar stacked down to its ring
    set names [dict keys $d]
    set srcnet {xmn vss xmnd vss xmi vss xmd vss xmc dmp}
    for {set i 0} {$i < [llength $names]} {incr i} {
        set n [lindex $names $i]
        set bot [dict get $d $n bot]
        if {$i > 0} {
            set top [dict get $d [lindex $names [expr {$i - 1}]] top]
            jx::R metal1 [expr {$xm + 0.5}] [expr {$top - 0.26}] [expr {$xm + 0.8}] [expr {$bot + 0.26}]
        }
        if {[dict get $srcnet $n] eq "vss"} {
            lassign [dict get $d $n sbar] s0 s1
            jx::R metal1 [expr {$xm + 0.5}] $s0 [expr {$xm + 0.8}] [expr {$bot + 0.26}]
            jx::CUT 1 [expr {$xm + 0.65}] [expr {($s0 + $s1) / 2.0}]
        }
    }
    # the lowest device's sources down to the rail
    lassign [dict get $d [lindex $names 0] sbar] s0 s1
    jx::R metal2 [expr {$xm + 0.45}] [expr {$yr1 - 0.4}] [expr {$xm + 0.85}] $s1
    jx::R via2 [expr {$xm + 0.55}] [expr {$yr1 - 0.3}] [expr {$xm + 0.75}] [expr {$yr1 - 0.1}]

    # the rail, and the block's vss ends down to it (Metal3)
    set xq1 [lindex [dict get $ends xrq] 0]
    lassign [dict get $ends xre2] - - xv2 yv2
    jx::R metal3 $xrl $yr0 [expr {$xv2 + 0.2}] $yr1
    foreach {xv yv} [list $xq1 [lindex [dict get $ends xrq] 1] $xv2 $yv2] {
        jx::STACK 2 3 [expr {$xv - 0.2}] [expr {$yv - 0.185}] [expr {$xv + 0.2}] [expr {$yv + 0.185}]
        jx::R metal3 [expr {$xv - 0.2}] $yr0 [expr {$xv + 0.2}] $yv
    }

    # ===================== nets =====================
    # vbn: xmn D and G, xmnd D; Metal2 on the right; to xrn's end on Metal4
    jx::gate_to_drain $d xmn $xg
    lassign [dict get $d xmn dbar] a0 a1
    lassign [dict get $d xmnd dbar] b0 b1
    jx::R metal2 [dict get $d xmn dx1] $a0 $xe1 $a1
    jx::R metal2 [dict get $d xmnd dx1] $b0 [expr {$xrc + 0.3}] $b1
    jx::R metal2 $xrc $a0 [expr {$xrc + 0.3}] $b1
    jx::CUT 2 [expr {$xe1 - 0.2}] [expr {($a0 + $a1) / 2.0}]
    jx::CUT 3 [expr {$xe1 - 0.2}] [expr {($a0 + $a1) / 2.0}]
    jx::R metal3 [expr {$xe1 - 0.4}] [expr {$a0 - 0.05}] $xe1 [expr {$a1 + 0.05}]
    lassign [dict get $ends xrn] - - x1 y1
    jx::STACK 2 4 [expr {$x1 - 0.2}] [expr {$yab - 0.2}] [expr {$x1 + 0.2}] [expr {$yab + 0.2}]
    jx::R metal4 [expr {$x1 - 0.2}] [expr {$yab - 0.2}] $xe1 [expr {$yab + 0.2}]
    jx::R metal4 $xe0 [expr {$yab - 0.2}] $xe1 $a1
    jx::LBL vbn metal4 $xe0 [expr {$yab + 3.0}] $xe1 [expr {$yab + 3.5}] 1
    # enb: xmd G, xmnd G, xmi D on Metal4 at xg; across under xrt to the xrd/xru joint
    set gmd  [dict get $d xmd gy]
    set gmnd [dict get $d xmnd gy]
    lassign [dict get $d xmi dbar] c0 c1
    jx::R metal2 [expr {$xg - 0.2}] $c0 [dict get $d xmi dx0] $c1
    jx::CUT 2 $xg [expr {($c0 + $c1) / 2.0}]
    jx::R metal3 [expr {$xg - 0.3}] $c0 [expr {$xg + 0.3}] $c1
    jx::CUT 3 $xg [expr {($c0 + $c1) / 2.0}]
    jx::CUT 3 $xg $gmd
    jx::CUT 3 $xg $gmnd
    jx::R metal4 [expr {$xg - 0.15}] [expr {$yen - 0.15}] [expr {$xg + 0.15}] [expr {$gmd + 0.15}]
    jx::CHANNEL $mid(xrd) $yab $xg $yen
    jx::LBL xtail_enb metal4 [expr {$xg - 0.15}] [expr {$yen + 1.0}] [expr {$xg + 0.15}] [expr {$yen + 1.5}]
    # eni: xmi's gate line, up to the xre1/xre2 joint
    set gmi [dict get $d xmi gy]
    jx::STACK 2 3 [expr {$mid(xre1) - 0.2}] [expr {$ytb - 0.185}] [expr {$mid(xre1) + 0.2}] [expr {$ytb + 0.185}]
    jx::R metal3 [expr {$mid(xre1) - 0.15}] [expr {$gmi - 0.15}] [expr {$mid(xre1) + 0.15}] $ytb
    jx::LBL xtail_eni metal3 [expr {$mid(xre1) - 0.15}] [expr {$gmi + 1.0}] [expr {$mid(xre1) + 0.15}] [expr {$gmi + 1.5}]
    # en: the xrp/xre1 joint down to the bottom edge, on Metal2 where it
    # passes the core's vbn line
    set xen $mid(xrp)
    set yjog [expr {$yen - 2.5}]
    jx::STACK 2 4 [expr {$xen - 0.2}] [expr {$ytb - 0.185}] [expr {$xen + 0.2}] [expr {$ytb + 0.185}]
    jx::R metal4 [expr {$xen - 0.15}] [expr {$yjog - 0.2}] [expr {$xen + 0.15}] $ytb
    jx::STACK 2 4 [expr {$xen - 0.2}] [expr {$yjog - 0.2}] [expr {$xen + 0.2}] [expr {$yjog + 0.2}]
    jx::R metal2 [expr {$xen - 0.18}] $ybot [expr {$xen + 0.18}] $yjog
    jx::LBL en metal2 [expr {$xen - 0.18}] $ybot [expr {$xen + 0.18}] [expr {$ybot + 0.4}] 1
    # dmp: xmc's S bar to xmd's D bar (same gap); xmc's bar on right to the
    # xrq/xrp joint; xmd's bar left and down to xqd's emitter
    lassign [dict get $d xmc sbar] f0 f1
    set xdm [lindex [dict get $d xmc sxs] 0]
    jx::R metal2 [expr {$xdm - 0.1}] $e0 [expr {$xdm + 0.1}] $f1
    jx::R metal2 [dict get $d xmd dx0] $e0 [expr {$xdm + 0.1}] $e1
    jx::R metal2 [expr {$xdm - 0.1}] $f0 [expr {$mid(xrq) + 0.18}] $f1
    jx::R metal2 [expr {$mid(xrq) - 0.18}] [expr {$ytb - 0.185}] [expr {$mid(xrq) + 0.18}] $f1
    set xdl [expr {$xg + 0.5}]
    set ydl [expr {$yrow + 3.45}]
    jx::R metal2 [expr {$xdl - 0.15}] $e0 [dict get $d xmd dx0] $e1
    jx::R metal2 [expr {$xdl - 0.15}] [expr {$ydl - 0.15}] [expr {$xdl + 0.15}] $e1
    jx::R metal2 [expr {$xd0 - 0.15}] [expr {$ydl - 0.15}] [expr {$xdl + 0.15}] [expr {$ydl + 0.15}]
    jx::R metal2 [expr {$xd0 - 0.15}] [expr {$yrow}] [expr {$xd0 + 0.15}] [expr {$ydl + 0.15}]
    jx::LBL xtail_dmp metal2 [expr {$xd0 + 1.0}] [expr {$ydl - 0.15}] [expr {$xd0 + 1.5}] [expr {$ydl + 0.15}]
    # g: xqg's pad up to xcg's bottom plate; across to the riser, which
    # meets xmr's gate line and xrg's outer end
    set yg [expr {$yrow + 2.5}]
    jx::R metal4 [expr {$xgp - 0.15}] $yp0 [expr {$xgp + 0.15}] [expr {$yc5 + 0.6}]
    jx::CUT 3 $xgp $yg
    jx::R metal3 [expr {$xgp - 0.15}] [expr {$yg - 0.15}] [expr {$xgv + 0.15}] [expr {$yg + 0.15}]
    jx::CUT 3 $xgv $yg
    jx::CUT 3 $xgv [dict get $dm gy]
    jx::STACK 2 4 [expr {$xgv - 0.2}] [expr {$yrgo - 0.2}] [expr {$xgv + 0.2}] [expr {$yrgo + 0.2}]
    jx::R metal4 [expr {$xgv - 0.15}] [expr {[dict get $dm gy] - 0.15}] [expr {$xgv + 0.15}] $yrgo
    jx::LBL xtail_g metal3 [expr {$xgp + 1.0}] [expr {$yg - 0.15}] [expr {$xgp + 1.5}] [expr {$yg + 0.15}]
    # er: xqr's emitter down to xmr's inner fingers, xrr's end up to them;
    # xqg's emitter across past xqt's collector, down and across to xqr's
    set yer [expr {$yqt + 2.3}]
    set xeg [expr {$lg + 0.2}]
    set xev [expr {($hct + $xd0 - 0.925) / 2.0}]
    lassign [dict get $ends xrr] - - xrre yrre
    jx::R metal2 [expr {$xr - 0.3}] $r0 [expr {$xr + 0.3}] [expr {$yqt - 0.7}]
    jx::R metal2 [expr {$xrre - 0.2}] $r0 [dict get $dm sx0] $r1
    jx::STACK 2 4 [expr {$xrre - 0.2}] [expr {$yrre - 0.185}] [expr {$xrre + 0.2}] [expr {$yrre + 0.185}]
    jx::R metal4 [expr {$xrre - 0.15}] $yrre [expr {$xrre + 0.15}] $yrc
    jx::VIA 2 4 $xrre $yrc 0.2 0.1
    set ydq [expr {$yrow - 0.4}]
    jx::VIA 2 3 $xeg $ydq
    jx::R metal3 [expr {$xeg - 0.21}] [expr {$ydq - 0.15}] [expr {$xev + 0.15}] [expr {$ydq + 0.15}]
    jx::CUT 3 $xev $ydq
    jx::R metal4 [expr {$xev - 0.15}] [expr {$yer - 0.15}] [expr {$xev + 0.15}] [expr {$ydq + 0.15}]
    jx::CUT 3 $xev $yer
    jx::R metal3 [expr {$xev - 0.15}] [expr {$yer - 0.15}] [expr {$xr + 0.15}] [expr {$yer + 0.15}]
    jx::R metal3 [expr {$xr - 0.15}] [expr {$yqt - 0.2}] [expr {$xr + 0.15}] [expr {$yer + 0.15}]
    jx::CUT 2 $xr $yqt
    jx::LBL xtail_er metal2 [expr {$xr - 0.3}] [expr {$yqt - 3.0}] [expr {$xr + 0.3}] [expr {$yqt - 2.5}]
    # iref: xmc D and G, its drain bar out to the right edge; the iref line
    # (Metal3 at xmc's gate) left over the trunk to xcg's top plate; xrg's
    # inner end to the plate's stack
    jx::gate_to_drain $d xmc $xg
    set gmc [dict get $d xmc gy]
    lassign [dict get $d xmc dbar] h0 h1
    jx::R metal2 [dict get $d xmc dx1] $h0 $xe1 $h1
    jx::LBL iref metal2 [expr {$xe1 - 0.5}] $h0 $xe1 $h1 1
    jx::R metal3 $xct [expr {$gmc - 0.15}] $xg [expr {$gmc + 0.15}]
    jx::R metal3 $xct [expr {$ycg - 0.9}] [expr {$xct + 1.8}] [expr {$gmc + 0.15}]
    jx::CUT 3 $xit $gmc
    jx::R metal4 [expr {$xit - 0.15}] [expr {$yqt + 0.75}] [expr {$xit + 0.15}] [expr {$gmc + 0.15}]
    jx::STACK 2 3 [expr {$xrgi - 0.2}] [expr {$yrgi - 0.2}] [expr {$xrgi + 0.2}] [expr {$yrgi + 0.2}]
    jx::R metal3 [expr {$xct + 1.8}] [expr {$yrgi - 0.15}] [expr {$xrgi + 0.2}] [expr {$yrgi + 0.15}]

    # ===================== xcvb over the array =====================
    set vcell [jx::DEV cap_cmim w $cvb_wl l $cvb_wl]
    set hv  [expr {$cvb_wl / 2.0 + 0.6}]
    set xcv [expr {$xl + $hv}]
    set ycv [expr {$yvs0 + $hv}]
    jx::PLACE $vcell xcvb $xcv $ycv
    # bottom plate (vss) to the vss bus
    jx::STACK 4 5 [expr {$xcv - $hv + 0.3}] $yvs0 [expr {$xcv + $hv - 0.3}] [expr {$yvs0 + 0.6}]
    # the rail to the vss bus: Metal3 down the left of xrt, via3 at the bus
    jx::R metal3 [expr {$xl + 2.5}] [expr {$yvs0 + 0.1}] [expr {$xl + 3.3}] $yr1
    jx::R via3 [expr {$xl + 2.6}] [expr {$yvs0 + 0.2}] [expr {$xl + 3.2}] [expr {$yvs1 - 0.1}]
    # top plate (vbb): TopMetal1 up past the Metal5 plate, stack to the vbb Metal4
    set yvt [expr {$ycv + $hv}]
    set ytp [expr {$ycv + $cvb_wl / 2.0 - 0.2}]
    set xv0 [expr {$xcv - $cvb_wl / 2.0 + 0.2}]
    jx::R metal6 $xv0 [expr {$ytp - 0.6}] [expr {$xv0 + 1.8}] [expr {$yvt + 2.1}]
    jx::STACK 4 6 $xv0 [expr {$yvt + 0.3}] [expr {$xv0 + 1.8}] [expr {$yvt + 2.1}]
    # vbb Metal4 on the left edge: RB pads, xcvb, xrv1's top, xrv2's first top
    lassign [dict get $ends xrv1] - - x1 y1
    lassign [dict get $ends xrv2] x2 y2
    jx::STACK 2 4 [expr {$x1 - 0.43}] [expr {$y1 - 0.25}] [expr {$x1 + 0.43}] [expr {$y1 + 0.25}]
    jx::R metal2 $xl [expr {$y2 - 0.185}] [expr {$x2 + 0.43}] [expr {$y2 + 0.185}]
    jx::STACK 2 4 $xl [expr {$y2 - 0.25}] [expr {$xl + 0.8}] [expr {$y2 + 0.25}]
    jx::R metal4 $xl [expr {$y1 - 0.25}] [expr {$xl + 0.8}] -4.0
    jx::R metal4 $xl [expr {$yvt + 0.3}] $xv0 [expr {$yvt + 2.1}]

    # vbb pad up to its TopMetal2 line
    jx::R metal4 $xl -4.4 -8.4 -4.0
    jx::STACK 4 7 -10.6 -6.9 -8.4 -4.0
    jx::LBL vbb metal4 -10.6 -4.4 -8.4 -4.0

    jx::EXTBLOCK
    select clear
    return [dict create xen $xen xvddd $xvddd xdv $xdv xdb0 $xdb0 xdb1 $xdb1 yvh $yvh]
}

# x of every rppd segment and inverter of a band group (segs: kind -> segment
# lengths), left to right from
# x0: pitch p between segments whose bodies span the same y (pSD, SalBlock
# and EXTBlock merge), pq where they do not (Sal.d: SalBlock 0.2 from the
# other's poly head), 2 um either side of an inverter; returns
# {xs-of-each-column next-x}
proc bank_cols {cols segs x0 p pq} {
    array set seg $segs
    set x $x0
    set out {}
    set prev {}
    foreach col $cols {
        lassign $col name kind
        if {$kind eq "mos"} {
            set x [expr {$x - $p + 2.0}]
            lappend out $x
            set x [expr {$x + 2.0}]
            set prev {}
            continue
        }
        set ls $seg($kind)
        set lm [tcl::mathfunc::max {*}$ls]
        set xs {}
        foreach L $ls {
            set span [list $lm $L]
            if {$prev ne {} && $span ne $prev} {
                set x [expr {$x - $p + $pq}]
            }
            lappend xs $x
            set x [expr {$x + $p}]
            set prev $span
        }
        lappend out $xs
    }
    return [list $out $x]
}

# ===========================================================================
# junex_bank: bank and varactors
# ===========================================================================
# Drawn in the pair's frame: x = 0 is the tank axis (tp side at x < 0),
# y = 0 the pair's origin, so that junex_core places both cells at the
# same point.
#
#   ladder   above the pair, at the edge that faces the coil: the tp and
#            tn rails (TopMetal1 under TopMetal2) run down from the edge,
#            and between them the rungs, from the top the varactors and
#            units a, b, c, each rung's two caps standing over its own
#            switch or varactor; the pair's feed passes up the middle on
#            TopMetal2 (junex_core)
#   blocks   each unit rung's bias resistors in rows beside it on the
#            right (d, gg and e), their far ends on vertical tracks
#            between the rail and the rows; the varactor gates' short
#            resistors beside their stacks, under the rails; xcvt and xcvg
#            on the left
#   band     beside the pair, right: the bit dividers and channel-bias
#            inverters; left: the vg divider
# vg and vss cross from the left band to the right side under the pair,
# in the channel that junex_core leaves between the pair and the tail.

proc draw_junex_bank {} {
    # ------------------------------------------------------------ sizes
    set cu     5.3     ;# unit caps, every unit (junex_bank cu)
    set sw_w   3.92    ;# switch finger: 90.16u / 23, on the 10 nm grid
    set sw_nf  23      ;# odd: d and e fingers alike
    set sw_l   0.13
    set sw_dc  30      ;# S/D contacts over 30 % of the finger: Metal1 d to e 1.9 fF, not 6
    set sw_dy  0.13    ;# via1 at the strip ends (half length 0.275 - 0.145)
    set va_w   2.0     ;# varactor finger: w=14u ng=7
    set va_nf  7
    set va_l   0.5
    set cc     9.7     ;# varactor coupling cap
    set cvg    6.0     ;# vg decoupling cap
    set cvt    10.0    ;# vtune decoupling cap
    set in_w   1.0     ;# channel-bias inverters xi0 xi1
    set in_l   0.13
    set rw     0.5     ;# every rppd but the vg divider's
    set rg_l   1.7     ;# varactor gate resistors xrgp xrgn
    set rv_w   11.0    ;# vg divider xrv1 xrv2, one segment each
    set rv_l   12.4
    # The tank's current in the bottom band (band 3, vtune 0), where the
    # start-up margin is least, divides among the branches as their
    # capacitance: a bank unit's cap, or the varactor's coupling cap in
    # series with the varactor. The four add to one; a rail carries the
    # branches below its tap.
    set share(unit_a) 0.236
    set share(unit_b) 0.236
    set share(unit_c) 0.236
    set share(var)    0.292
    # a bar fed evenly along its length (the switch bars, the varactors'
    # strap) carries 1/sqrt(3) of its end current, rms
    set spread [expr {sqrt(1.0 / 3.0)}]

    # ------------------------------------------------------------ ladder
    set xri    12.6    ;# rails: TopMetal1 and TopMetal2, xri to xro a side;
    set xro    16.6    ;# TopMetal2 alone beside the pair, 2 um from its vbb line
    set yu(c)  28.4    ;# unit rung centres, 8.3 apart, above the pair's damping
    set yu(b)  36.7
    set yu(a)  45.0
    set ytop   [expr {$yu(a) + 3.78 + 0.6}]
    set yv     -13.5   ;# varactor rung, under the pair
    set xcu    [expr {$cu / 2.0 + 0.9}]   ;# unit caps' centres, bottom plates 0.6 apart over the switch
    set hpx    [expr {$cu / 2.0 + 0.6}]   ;# bottom plate's half width, and half height less 0.1
    set hst    [expr {$cu / 2.0 - 0.2}]   ;# strap's half height on the top plate
    set xcv    5.75    ;# varactor caps' and varactors' centres
    # right block: tracks between the rail and the rows, rows from xin; vg
    # only from the channel up to the varactor rung
    array set xt {vg 20.2 g1 20.2 s1 21.0 g0 21.8 s0 22.6}
    set xin    23.4
    set xvr    21.4    ;# vss riser from the channel to the band
    # left block
    set xtl(vss) -21.0
    set xtl(vg)  -20.2

    jx::CELL junex_bank

    # ============================================================ unit rungs
    # The switch's d fingers rise to a bar above it and its e fingers fall
    # to a bar below (Metal2 to Metal4, 0.8 um). The d cap stands over the
    # switch's left half and the e cap over its right half: the d bar
    # rises to its plate through via4 under the left plate only, the e bar
    # under the right plate only, so each cap meets its own bar through a
    # via stack. The gate leaves right at the switch's centre.
    set bits {a 0 b 1 c 1}
    foreach {u bit} $bits {
        set y $yu($u)
        set su $share(unit_$u)
        set m [jx::MOS xm_$u $sw_w $sw_l $sw_nf 0 $y 7.4 $sw_dc $sw_dy [list tank unit_$u $su] right]
        set top [dict get $m top]
        set bot [dict get $m bot]
        set dx0 [dict get $m dx0]
        set dx1 [dict get $m dx1]
        set sx0 [dict get $m sx0]
        set sx1 [dict get $m sx1]
        jx::PLACE [jx::DEV cap_cmim w $cu l $cu] xcp_$u [expr {-$xcu}] $y
        jx::PLACE [jx::DEV cap_cmim w $cu l $cu] xcn_$u $xcu $y
        # d bar, and its stack to the left plate
        set d0 [expr {$top + 0.25}]
        set d1 [expr {$top + 1.05}]
        jx::R metal2 $dx0 $d0 $dx1 $d1
        jx::CARRY [list tank unit_$u [expr {$su * $spread}] +x] CUTS 2 4 [expr {$dx0 + 0.06}] [expr {$d0 + 0.06}] [expr {$dx1 - 0.06}] [expr {$d1 - 0.06}]
        jx::CARRY [list tank unit_$u $su down] CUTS 4 5 [expr {$dx0 + 0.06}] [expr {$d0 + 0.06}] -0.9 [expr {$d1 - 0.06}]
        jx::CARRY [list tank unit_$u $su +y] R metal5 [expr {-$xcu - $hpx}] [expr {$y + $hpx - 0.1}] -0.3 $d1
        # e bar, and its stack to the right plate
        set e0 [expr {$bot - 1.05}]
        set e1 [expr {$bot - 0.25}]
        jx::R metal2 $sx0 $e0 $sx1 $e1
        jx::CARRY [list tank unit_$u [expr {$su * $spread}] +x] CUTS 2 4 [expr {$sx0 + 0.06}] [expr {$e0 + 0.06}] [expr {$sx1 - 0.06}] [expr {$e1 - 0.06}]
        jx::CARRY [list tank unit_$u $su up] CUTS 4 5 0.9 [expr {$e0 + 0.06}] [expr {$sx1 - 0.06}] [expr {$e1 - 0.06}]
        jx::CARRY [list tank unit_$u $su +y] R metal5 0.3 $e0 [expr {$xcu + $hpx}] [expr {$y - $hpx + 0.1}]
        # straps from the top plates to the rails
        foreach s {-1 1} {
            jx::CARRY [list tank unit_$u $su +x] R metal6 [expr {$s * $xri}] [expr {$y - $hst}] [expr {$s * $xcu}] [expr {$y + $hst}]
        }
        # bias lines to the right block, Metal4: d from the d bar, gg from
        # the gate's end, e from the e bar; each drops onto its row's pad
        set yd [expr {($d0 + $d1) / 2.0}]
        set ye [expr {($e0 + $e1) / 2.0}]
        jx::VIA 3 4 7.4 $y 0.2 0.1
        jx::R metal4 $dx1 [expr {$yd - 0.2}] [expr {$xin + 0.2}] [expr {$yd + 0.2}]
        jx::R metal4 7.3 [expr {$y - 0.15}] [expr {$xin + 0.2}] [expr {$y + 0.15}]
        jx::R metal4 $sx1 [expr {$ye - 0.2}] [expr {$xin + 0.2}] [expr {$ye + 0.2}]
        # rows: xrd (d, s), xrg (gg, g), xre (s, e), every one 2 x 20 um
        set rows [list xrd_$u [expr {$y + 2.0}] [expr {$y + 1.2}] d \
                       xrg_$u [expr {$y + 0.4}] [expr {$y - 0.4}] gg \
                       xre_$u [expr {$y - 2.0}] [expr {$y - 1.2}] e]
        foreach {name ynode ytrack node} $rows {
            jx::HCHAIN $name $rw 20.0 $xin [list $ynode $ytrack] 1
            jx::VIA 2 4 $xin $ynode 0.2 0.1
            set track [expr {$node eq "gg" ? "g$bit" : "s$bit"}]
            jx::R metal2 [expr {$xt($track) - 0.16}] [expr {$ytrack - 0.18}] [expr {$xin + 0.185}] [expr {$ytrack + 0.18}]
            jx::VIA 2 3 $xt($track) $ytrack 0.2 0.06
        }
        jx::R metal4 [expr {$xin - 0.2}] [expr {$y + 2.0}] [expr {$xin + 0.2}] [expr {$yd + 0.2}]
        jx::R metal4 [expr {$xin - 0.2}] [expr {$y - 0.15}] [expr {$xin + 0.2}] [expr {$y + 0.4}]
        jx::R metal4 [expr {$xin - 0.2}] [expr {$ye - 0.2}] [expr {$xin + 0.2}] [expr {$y - 2.0}]
        # ring: Metal1 to the vss track on the left, and to the ring below
        jx::R metal1 $xtl(vss) [expr {$y - 0.3}] [expr {-$sw_nf * ($sw_l + 0.38) / 2.0 - 0.4}] [expr {$y + 0.3}]
        jx::VIA 1 3 $xtl(vss) $y 0.2 0.1
        if {$u ne "c"} {
            set ynext $yu([expr {$u eq "a" ? "b" : "c"}])
            foreach s {-1 1} {
                jx::R metal1 [expr {$s * 6.355 - 0.1}] $ynext [expr {$s * 6.355 + 0.1}] $y
            }
        }
        lappend nets [list xbank_xu${u}_d metal4 [expr {$xin - 1.0}] $yd]
        lappend nets [list xbank_xu${u}_e metal4 [expr {$xin - 1.0}] $ye]
        lappend nets [list xbank_xu${u}_gg metal4 [expr {$xin - 1.0}] $y]
    }

    # ============================================================ varactor rung
    # Two varactors side by side under their coupling caps, vtune on every
    # S/D strip and joined between them on Metal3; each gate's two bars
    # reach a stack at its outer end, whose Metal5 is the cap's plate.
    # Ring metal on the sides only (gtc gbc full_metal 0): no vss beside
    # the gate bars.
    set vac [jx::DEV sg13_lv_nmos w $va_w l $va_l nf $va_nf guard 1 conn_gates 1 diffcov 30 \
                 gtc 0 gbc 0 full_metal 0 viasrc 0 viadrn 0 viagate 0]
    set ccc [jx::DEV cap_cmim w $cc l $cc]
    set pv  [expr {$va_l + 0.38}]
    set hgv [expr {$va_nf * $pv / 2.0}]
    set va_hw [expr {$hgv + 0.97}]
    set xgs [expr {$xcv + $va_hw + 0.6}]      ;# gate stacks, 2 um wide, under the plates
    set sv   $share(var)
    set half [expr {$sv / 2.0}]
    foreach s {-1 1} inst {xmp xmn} cap {xcp xcn} {
        set xm [expr {$s * $xcv}]
        jx::PLACE $vac $inst $xm $yv
        jx::PLACE $ccc $cap $xm $yv
        # vtune: three via1 and three via2 cuts on every strip, up to the
        # strap. The tank's current leaves xmp's channel up through its
        # strips and enters xmn's, an end strip taking one half-channel.
        set way [expr {$s < 0 ? "up" : "down"}]
        for {set k 0} {$k <= $va_nf} {incr k} {
            set xk [expr {$xm - $hgv + $k * $pv}]
            set strip [list tank var [expr {$sv * ($k == 0 || $k == $va_nf ? 1 : 2) / (2.0 * $va_nf)}] $way]
            jx::CARRY $strip CUTS 1 3 [expr {$xk - 0.1}] [expr {$yv - 0.52}] [expr {$xk + 0.1}] [expr {$yv + 0.52}]
        }
        # gate bars: a via1 at the outer end of each and one above every
        # gate finger, a Metal2 strap along the bar out over the ring to the
        # stack, which joins the two bars
        set way [expr {$s < 0 ? "down" : "up"}]
        set xv [expr {$xm + $s * ($hgv + 0.095)}]
        set cut [expr {$half / ($va_nf + 1)}]
        foreach sy {-1 1} {
            set yg [expr {$yv + $sy * ($va_w / 2.0 + 0.22)}]
            jx::R metal1 [expr {$xv - $s * 0.145}] [expr {$yg - 0.105}] [expr {$xm + $s * ($hgv + 0.25)}] [expr {$yg + 0.105}]
            jx::CARRY [list tank var $cut $way] CUT 1 $xv $yg
            for {set k 0} {$k < $va_nf} {incr k} {
                set xk [expr {$xm - $hgv + ($k + 0.5) * $pv}]
                jx::R metal1 [expr {$xk - 0.145}] [expr {$yg - 0.105}] [expr {$xk + 0.145}] [expr {$yg + 0.105}]
                jx::CARRY [list tank var $cut $way] CUT 1 $xk $yg
            }
            jx::CARRY [list tank var [expr {$half * $spread}] +x] R metal2 [expr {$xm - $hgv - 0.145}] [expr {$yg - 0.105}] [expr {$xm + $hgv + 0.145}] [expr {$yg + 0.105}]
            jx::CARRY [list tank var $half +x] R metal2 [expr {$xm + $s * ($hgv + 0.145)}] [expr {$yg - 0.105}] [expr {$s * $xgs}] [expr {$yg + 0.105}]
        }
        set yg1 [expr {$va_w / 2.0 + 0.8}]
        jx::CARRY [list tank var $sv $way] CUTS 2 5 [expr {$s * $xgs - 0.94}] [expr {$yv - $yg1 + 0.06}] [expr {$s * $xgs + 0.94}] [expr {$yv + $yg1 - 0.06}]
        # strap from the top plate to the rail
        jx::CARRY [list tank var $sv +x] R metal6 [expr {$s * $xri}] [expr {$yv - $cc / 2.0 + 0.2}] $xm [expr {$yv + $cc / 2.0 - 0.2}]
    }
    # the strap carries the tank's current from xmp to xmn, gathered and
    # shed along each varactor
    set xve [expr {$xcv + $hgv + 0.15}]
    set xvi [expr {$xcv - $hgv}]
    jx::CARRY [list tank var [expr {$sv * $spread}] +x] R metal3 [expr {-$xve}] [expr {$yv - 0.6}] [expr {-$xvi}] [expr {$yv + 0.6}]
    jx::CARRY [list tank var $sv +x] R metal3 [expr {-$xvi}] [expr {$yv - 0.6}] $xvi [expr {$yv + 0.6}]
    jx::CARRY [list tank var [expr {$sv * $spread}] +x] R metal3 $xvi [expr {$yv - 0.6}] $xve [expr {$yv + 0.6}]
    # vtune leaves at the axis on Metal4, 2.3 um above the strips (clear of
    # the gate stacks), to the left
    set yvt [expr {$yv + 2.3}]
    jx::VIA 3 4 0 $yv 0.2 0.1
    jx::R metal4 -0.15 $yv 0.15 $yvt
    # the two varactor rings joined across the axis on Metal1, under the strips
    set xr [expr {$xcv - $va_hw + 0.54}]
    jx::R metal1 [expr {-$xr}] [expr {$yv - 1.3}] $xr [expr {$yv - 1.0}]

    # gate resistors across, their inner pads 1.6 um out from the gate
    # stacks, so that the lines out to the vg tracks carry vg and the gates
    # keep short stubs. The left one lies 1.2 um under the rung's centre,
    # clear of the ring's Metal1 to the vss track. vg runs on Metal3 to
    # cross junex_core's vdd spine (Metal2 at x -19.2).
    set xrg [expr {$xgs + 1.6}]
    set ygp [expr {$yv - 1.2}]
    set ygn [expr {$yv - 0.4}]
    foreach s {-1 1} inst {xrgp xrgn} yr [list $ygp $ygn] xtv [list $xtl(vg) $xt(vg)] {
        jx::R metal2 [expr {$s * ($xgs + 0.5)}] [expr {$yr - 0.15}] [expr {$s * ($xrg + 0.185)}] [expr {$yr + 0.15}]
        lassign [jx::HCHAIN $inst $rw $rg_l [expr {$s * $xrg}] [list $yr] $s] - - xgo
        jx::R metal2 [expr {$xgo - 0.3}] [expr {$yr - 0.185}] [expr {$xgo + 0.3}] [expr {$yr + 0.185}]
        jx::VIA 2 3 $xgo $yr 0.2 0.06
        jx::R metal3 [expr {$xgo - $s * 0.16}] [expr {$yr - 0.15}] [expr {$xtv + $s * 0.2}] [expr {$yr + 0.15}]
    }
    # left varactor's ring to the vss track (Metal1 at the ring's centre)
    jx::R metal1 $xtl(vss) [expr {$yv - 0.2}] [expr {-$xcv - $va_hw + 0.54}] [expr {$yv + 0.2}]
    jx::VIA 1 3 $xtl(vss) $yv 0.2 0.1
    lappend nets [list xvar_gp metal2 [expr {-$xgs - 1.1}] $ygp]
    lappend nets [list xvar_gn metal2 [expr {$xgs + 1.1}] $ygn]

    # ============================================================ rails
    # tp and tn from the edge that faces the coil down past the units and
    # the pair to the varactor rung: TopMetal1 under TopMetal2 at the
    # rungs, TopMetal2 alone beside the pair, whose caps' top plates are
    # TopMetal1
    set yrb [expr {$yu(c) - 2.3}]
    set ytaps [list $ytop $yu(a) $yu(b) $yu(c)]
    set below [list 1.0 [expr {1.0 - $share(unit_a)}] [expr {$share(unit_c) + $share(var)}]]
    set yvb [expr {$yv - $cc / 2.0 + 0.2}]
    set yvt1 [expr {$yv + $cc / 2.0 - 0.2}]
    foreach s {-1 1} {
        set way [expr {$s < 0 ? "-y" : "+y"}]
        for {set i 0} {$i < 3} {incr i} {
            set y0 [lindex $ytaps $i]
            set y1 [lindex $ytaps [expr {$i + 1}]]
            jx::CARRY [list tank rail [lindex $below $i] $way] R metal6 [expr {$s * $xri}] $y1 [expr {$s * $xro}] $y0
        }
        jx::R metal6 [expr {$s * $xri}] $yrb [expr {$s * $xro}] $yu(c)
        jx::OVERLAY 6 7 [expr {$s * $xri}] $yu(c) [expr {$s * $xro}] $ytop
        jx::CARRY [list tank rail $share(var) $way] R metal7 [expr {$s * $xri}] $yv [expr {$s * $xro}] $yu(c)
        jx::STACK 6 7 [expr {$s * $xri}] $yvb [expr {$s * $xro}] $yvt1
    }

    # ============================================================ left block
    # vtune: the line from the varactors to the pin on the left edge, and
    # up to xcvt beside the pair, whose top plate comes down past its
    # bottom plate to a TopVia1
    set xl   -34.0
    set xdc  -27.6
    set ydc  8.0
    jx::R metal4 $xl [expr {$yvt - 0.15}] 0.15 [expr {$yvt + 0.15}]
    set pin(vtune) [list metal4 $xl [expr {$yvt - 0.15}] [expr {$xl + 0.5}] [expr {$yvt + 0.15}]]
    jx::PLACE [jx::DEV cap_cmim w $cvt l $cvt] xcvt $xdc $ydc
    set hdt  [expr {$cvt / 2.0 + 0.6}]
    set yvt5 [expr {$ydc - $hdt - 0.8}]
    jx::R metal6 [expr {$xdc - 0.82}] [expr {$yvt5 - 0.82}] [expr {$xdc + 0.82}] $ydc
    jx::R metal5 [expr {$xdc - 0.41}] [expr {$yvt5 - 0.41}] [expr {$xdc + 0.41}] [expr {$yvt5 + 0.41}]
    jx::R via5 [expr {$xdc - 0.31}] [expr {$yvt5 - 0.31}] [expr {$xdc + 0.31}] [expr {$yvt5 + 0.31}]
    jx::VIA 4 5 $xdc $yvt5 0.2 0.1
    jx::R metal4 [expr {$xdc - 0.15}] [expr {$yvt - 0.15}] [expr {$xdc + 0.15}] $yvt5
    # xcvg beside the units, its top plate (vg) down to a TopVia1 and over
    # to the vg track on Metal4
    set xgc  -25.0
    set ygc  25.5
    jx::PLACE [jx::DEV cap_cmim w $cvg l $cvg] xcvg $xgc $ygc
    set hdg  [expr {$cvg / 2.0 + 0.6}]
    set ygc5 [expr {$ygc - $hdg - 0.8}]
    jx::R metal6 [expr {$xgc - 0.82}] [expr {$ygc5 - 0.82}] [expr {$xgc + 0.82}] $ygc
    jx::R metal5 [expr {$xgc - 0.41}] [expr {$ygc5 - 0.41}] [expr {$xgc + 0.41}] [expr {$ygc5 + 0.41}]
    jx::R via5 [expr {$xgc - 0.31}] [expr {$ygc5 - 0.31}] [expr {$xgc + 0.31}] [expr {$ygc5 + 0.31}]
    jx::VIA 4 5 $xgc $ygc5 0.2 0.1
    jx::R metal4 $xgc [expr {$ygc5 - 0.15}] $xtl(vg) [expr {$ygc5 + 0.15}]
    jx::VIA 3 4 $xtl(vg) $ygc5 0.2 0.1
    # bottom plates to the vss track (Metal5 tabs, a stack at the track)
    foreach yc [list $ydc $ygc] hh [list $hdt $hdg] xc [list $xdc $xgc] {
        jx::R metal5 [expr {$xc + $hh - 0.5}] [expr {$yc - 0.3}] [expr {$xtl(vss) + 0.3}] [expr {$yc + 0.3}]
        jx::STACK 3 5 [expr {$xtl(vss) - 0.3}] [expr {$yc - 0.3}] [expr {$xtl(vss) + 0.3}] [expr {$yc + 0.3}]
    }

    # ============================================================ band
    # bit dividers and inverters beside the pair on the right, columns with
    # their bottom pads at ybb: xrNa (b to g), xrNb (g to vss), xuN (vddd to
    # s), xdN (s to vss), xiN (g, s, vss)
    array set band_seg {
        ra {4.7}
        rb {18 18 18 18 18}
        u  {13.5 13.5 13.5 13.5 13.5}
        d  {16 16 16}
    }
    set ybb   -4.0
    set p     0.8
    set pq    0.98
    set cols {
        {xr0a ra {b0 g0}} {xr0b rb {g0 vss}} {xu0 u {vddd s0}} {xd0 d {s0 vss}} {xi0 mos}
        {xr1a ra {b1 g1}} {xr1b rb {g1 vss}} {xu1 u {vddd s1}} {xd1 d {s1 vss}} {xi1 mos}
    }
    lassign [bank_cols $cols [array get band_seg] 24.5 $p $pq] cxs xband
    set ytt [expr {$ybb + 18.48 + 0.9}]   ;# top tracks, Metal4, 0.8 apart
    array set yt4 [list g0 $ytt s0 [expr {$ytt + 0.8}] g1 [expr {$ytt + 1.6}] s1 [expr {$ytt + 2.4}]]
    set ybt [expr {$ybb - 0.9}]           ;# bottom tracks, Metal3, 0.8 apart
    array set yb3 [list vss $ybt vddd [expr {$ybt - 0.8}] b0 [expr {$ybt - 1.6}] b1 [expr {$ybt - 2.4}]]
    set xbr [expr {$xband + 1.0}]         ;# the band's right edge
    set runs {}
    foreach col $cols xs $cxs {
        lassign $col name kind ends
        if {$kind eq "mos"} {
            set mx($name) $xs
            continue
        }
        set ls $band_seg($kind)
        set n [llength $ls]
        set first [expr {[lindex $ends 0] in {b0 b1 vddd} ? "bot" : "top"}]
        lassign [jx::CHAIN $name $rw $ls $xs $ybb $first] xf yf xla yla
        lappend runs [list [lindex $xs 0] [lindex $xs end] [tcl::mathfunc::max {*}$ls]]
        foreach net $ends ex [list $xf $xla] ey [list $yf $yla] {
            if {$ey > $ybb + 0.1} {
                # top: Metal2 up to the net's Metal4 track
                jx::R metal2 [expr {$ex - 0.15}] [expr {$ey - 0.185}] [expr {$ex + 0.15}] $yt4($net)
                jx::VIA 2 4 $ex $yt4($net) 0.2 0.1
                lappend t4($net) $ex
            } else {
                jx::R metal2 [expr {$ex - 0.15}] $yb3($net) [expr {$ex + 0.15}] [expr {$ey + 0.185}]
                jx::VIA 2 3 $ex $yb3($net) 0.2 0.06
                lappend b3($net) $ex
            }
        }
    }
    # one EXTBlock over each run of columns closer than 1 um (EXTB.b)
    set merged {}
    foreach r $runs {
        lassign $r x1 x2 lmax
        if {$merged ne {} && $x1 - [lindex $merged end 1] < 1.0} {
            lassign [lindex $merged end] m1 m2 ml
            lset merged end [list $m1 $x2 [expr {max($ml, $lmax)}]]
        } else {
            lappend merged $r
        }
    }
    foreach r $merged {
        lassign $r x1 x2 lmax
        lappend ::jx::extb [list [expr {$x1 - $rw / 2.0 - 0.18}] [expr {$ybb - 0.37}] \
                                 [expr {$x2 + $rw / 2.0 + 0.18}] [expr {$ybb + $lmax + 0.48 + 0.37}]]
    }
    # inverters near the top of the band: source and ring at vss
    set yi [expr {$ybb + 12.0}]
    set ygi [expr {$in_w / 2.0 + 0.22}]
    set invc [jx::DEV sg13_lv_nmos w $in_w l $in_l nf 1 guard 1 conn_gates 1]
    foreach {name g s} {xi0 g0 s0 xi1 g1 s1} {
        set xm $mx($name)
        jx::PLACE $invc $name $xm $yi
        # drain (left strip) and source (right strip) on Metal3 jumpers out
        # of the device, then Metal2 up to the drain's track and down to vss
        foreach {sx yend} [list -1 $yt4($s) 1 $yb3(vss)] {
            set xsd [expr {$xm + $sx * 0.255}]
            set xo  [expr {$xm + $sx * 0.75}]
            jx::R via2 [expr {$xsd - 0.1}] [expr {$yi - 0.1}] [expr {$xsd + 0.1}] [expr {$yi + 0.1}]
            jx::R metal3 [expr {$xm + $sx * 0.11}] [expr {$yi - 0.2}] [expr {$xm + $sx * 0.95}] [expr {$yi + 0.2}]
            jx::R via2 [expr {$xo - 0.1}] [expr {$yi - 0.1}] [expr {$xo + 0.1}] [expr {$yi + 0.1}]
            jx::R metal2 [expr {$xo - 0.15}] [expr {min($yi, $yend) - 0.16}] [expr {$xo + 0.15}] [expr {max($yi, $yend) + 0.16}]
        }
        jx::VIA 2 4 [expr {$xm - 0.75}] $yt4($s) 0.2 0.1
        lappend t4($s) [expr {$xm - 0.75}]
        jx::VIA 2 3 [expr {$xm + 0.75}] $yb3(vss) 0.2 0.06
        lappend b3(vss) [expr {$xm + 0.75}]
        # source tied to the guard ring on Metal1
        jx::R metal1 [expr {$xm + 0.3}] [expr {$yi - 0.2}] [expr {$xm + 0.8}] [expr {$yi + 0.2}]
        # gate up from the top gate pad on Metal2 to its Metal4 track; the
        # bottom gate pad grown to the Metal2 minimum area
        jx::R metal2 [expr {$xm - 0.255}] [expr {$yi - $ygi - 0.38}] [expr {$xm + 0.255}] [expr {$yi - $ygi + 0.145}]
        jx::R metal2 [expr {$xm - 0.255}] [expr {$yi + $ygi - 0.145}] [expr {$xm + 0.255}] [expr {$yi + $ygi + 0.38}]
        jx::R metal2 [expr {$xm - 0.15}] [expr {$yi + $ygi}] [expr {$xm + 0.15}] $yt4($g)
        jx::VIA 2 4 $xm $yt4($g) 0.2 0.1
        lappend t4($g) $xm
    }
    # top tracks over to the vertical tracks, bottom tracks to the right edge
    foreach net {g0 s0 g1 s1} {
        set yy $yt4($net)
        jx::R metal4 [expr {$xt($net) - 0.15}] [expr {$yy - 0.15}] [expr {[tcl::mathfunc::max {*}$t4($net)] + 0.2}] [expr {$yy + 0.15}]
        jx::VIA 3 4 $xt($net) $yy 0.2 0.06
    }
    lappend b3(vss) $xvr
    foreach net {vss vddd b0 b1} {
        set yy $yb3($net)
        jx::R metal3 [expr {[tcl::mathfunc::min {*}$b3($net)] - 0.2}] [expr {$yy - 0.2}] $xbr [expr {$yy + 0.2}]
    }
    set pin(b0) [list metal3 [expr {$xbr - 0.5}] [expr {$yb3(b0) - 0.2}] $xbr [expr {$yb3(b0) + 0.2}]]
    set pin(b1) [list metal3 [expr {$xbr - 0.5}] [expr {$yb3(b1) - 0.2}] $xbr [expr {$yb3(b1) + 0.2}]]
    set pin(vddd) [list metal3 [expr {$xbr - 0.5}] [expr {$yb3(vddd) - 0.2}] $xbr [expr {$yb3(vddd) + 0.2}]]
    lappend nets [list xbank_g0 metal4 [expr {$xt(s0) + 1.0}] $yt4(g0)]
    lappend nets [list xbank_s0 metal4 [expr {$xt(s0) + 1.0}] $yt4(s0)]
    lappend nets [list xbank_g1 metal4 [expr {$xt(s0) + 1.0}] $yt4(g1)]
    lappend nets [list xbank_s1 metal4 [expr {$xt(s0) + 1.0}] $yt4(s1)]

    # vertical tracks of the right block (Metal3), from the band's top
    # tracks up to the rows; vg from the channel, under the varactor rung
    set ych [expr {$yv - $cc / 2.0 - 0.6 - 1.5}]   ;# the channel's vg track (junex_core)
    jx::R metal4 [expr {$xvr - 0.2}] [expr {$ych - 0.8}] [expr {$xvr + 0.2}] $yb3(vss)
    jx::VIA 3 4 $xvr $yb3(vss) 0.2 0.1
    jx::VIA 3 4 $xvr [expr {$ych - 0.8}] 0.2 0.1
    foreach net {g0 s0 g1 s1} {
        jx::R metal3 [expr {$xt($net) - 0.2}] [expr {$yt4($net) - 0.2}] [expr {$xt($net) + 0.2}] [expr {$yu(a) + 2.0}]
    }
    jx::R metal3 [expr {$xt(vg) - 0.2}] $ych [expr {$xt(vg) + 0.2}] [expr {$yv - 0.2}]

    # ============================================================ left band
    # vg divider beside the pair, one wide segment each in a column left of
    # the tracks: xrv1 (vdd at its bottom pad, vg at its top) under xrv2 (vg
    # at its bottom, vss at its top), the two vg pads joined on Metal2. One
    # EXTBlock covers both, since theirs would lie under 0.31 apart (EXTB.b).
    set xdv [expr {-21.95 - $rv_w / 2.0}]
    set hdv [expr {$rv_w / 2.0 - 0.07}]
    lassign [jx::RSEG xrv1 $rv_w $rv_l $xdv -9.0] a2y a1y
    lassign [jx::RSEG xrv2 $rv_w $rv_l $xdv [expr {$a2y + 1.2}]] b2y b1y
    lappend ::jx::extb [list [expr {$xdv - $rv_w / 2.0 - 0.18}] [expr {$a1y - 0.37}] \
                             [expr {$xdv + $rv_w / 2.0 + 0.18}] [expr {$b2y + 0.37}]]
    # vg: the joint, over to the vg track
    set yvg [expr {($a2y + $b1y) / 2.0}]
    jx::R metal2 [expr {$xdv - $hdv}] [expr {$a2y - 0.185}] [expr {$xdv + $hdv}] [expr {$b1y + 0.185}]
    jx::R metal2 [expr {$xdv + $hdv - 0.3}] [expr {$yvg - 0.15}] $xtl(vg) [expr {$yvg + 0.15}]
    jx::VIA 2 3 $xtl(vg) $yvg 0.2 0.06
    jx::R metal3 [expr {$xtl(vg) - 0.2}] $ych [expr {$xtl(vg) + 0.2}] [expr {$ygc5 + 0.3}]
    # vss: xrv2's top pad to the vss track
    jx::R metal2 [expr {$xdv + $hdv - 0.3}] [expr {$b2y - 0.185}] $xtl(vss) [expr {$b2y + 0.185}]
    jx::VIA 2 3 $xtl(vss) $b2y 0.2 0.06
    jx::R metal3 [expr {$xtl(vss) - 0.2}] [expr {$ych - 0.8}] [expr {$xtl(vss) + 0.2}] [expr {$yu(a) + 0.3}]
    # vdd: xrv1's bottom pad over to junex_core's vdd spine at -19.2
    jx::R metal2 -19.2 [expr {$a1y - 0.185}] [expr {$xdv + $hdv - 0.3}] [expr {$a1y + 0.185}]
    lappend nets [list xvar_vg metal3 $xtl(vg) [expr {$yvg + 3.0}]]

    # ============================================================ labels and ports
    select clear
    jx::EXTBLOCK
    foreach s {-1 1} net {tp tn} {
        jx::LBL $net metal7 [expr {$s * $xri}] [expr {$ytop - 1.0}] [expr {$s * $xro}] $ytop 1
    }
    foreach n {vtune b0 b1 vddd} {
        lassign $pin($n) layer x1 y1 x2 y2
        jx::LBL $n $layer $x1 $y1 $x2 $y2 1
    }
    foreach l $nets {
        lassign $l name layer x y
        jx::LBL $name $layer $x $y $x $y
    }
    select clear
    return [dict create ytop $ytop yvt $yvt xl $xl xr $xbr ych $ych xvss $xtl(vss) xvg $xtl(vg) \
                xvgr $xt(vg) xvr $xvr yvdd $a1y ybt $ybt yvss $yb3(vss) xband $xband]
}

# ===========================================================================
# junex_core: the ladder over the pair over the tail, on one tank axis
# ===========================================================================
# junex_bank's ladder holds the edge that faces the coil and the pair sits
# right under it, in the same frame, so the pair's feed is a close pair of
# TopMetal2 straps up the middle of the ladder. junex_tail is below. vg,
# vss and vdd cross under the pair in a channel above the tail.

proc draw_junex_core {gds} {
    set t [draw_junex_pair_tail]
    set b [draw_junex_bank]

    # placement
    set ypair [expr {12.35 - ([dict get $b ych] - 1.0)}]   ;# the channel 0.5 over the tail's top edge (11.85)
    set ytop  [expr {$ypair + [dict get $b ytop]}]
    set xl    [dict get $b xl]
    set xr    [dict get $b xr]
    set ych   [expr {$ypair + [dict get $b ych]}]

    jx::CELL junex_core
    jx::PLACE junex_tail xtl 0 0
    jx::PLACE junex_bank xbk 0 $ypair
    jx::PLACE junex_pair xpr 0 $ypair

    # ============================================================ feed
    # The collector feed, a designed element: from the pair's damping
    # stacks at its top (ap, an) a TopMetal2 strap 4 um wide and 2 um from
    # its twin up the middle of the unit rungs to ap/an on the edge that
    # faces the coil. The close return keeps it near 0.25 pH/um a side; the
    # varactor rung sits under the pair, so the strap is only the units'
    # height.
    set yf0 [expr {$ypair + 20.3}]
    set yf1 [expr {$ypair + 22.2}]
    foreach s {-1 1} {
        set way  [expr {$s < 0 ? "-y" : "+y"}]
        jx::R metal7 [expr {$s * 1.0}] $yf0 [expr {$s * 5.0}] $yf1
        jx::CARRY [list active feed 1.0 $way] R metal7 [expr {$s * 1.0}] $yf1 [expr {$s * 5.0}] $ytop
    }

    # ============================================================ channel
    # vg (the left block's track to the right block's) and vss (the left
    # spine to the right band's riser), Metal3 under the varactor rung
    set xvss [dict get $b xvss]
    set xvg  [dict get $b xvg]
    set xvgr [dict get $b xvgr]
    set xvr  [dict get $b xvr]
    jx::R metal3 [expr {$xvg - 0.2}] [expr {$ych - 0.2}] [expr {$xvgr + 0.2}] [expr {$ych + 0.2}]
    set yc2 [expr {$ych - 0.8}]
    jx::R metal3 [expr {$xvss - 0.2}] [expr {$yc2 - 0.2}] [expr {$xvr + 0.2}] [expr {$yc2 + 0.2}]

    # left spines: vss on Metal4 from the tail's bottom bus to the channel,
    # vdd on Metal2 from the tail's bottom bus up to the vg divider; both
    # pass left of the tail's band switches and step over above them
    set yvdd [expr {$ypair + [dict get $b yvdd]}]
    set yjs 9.6
    set yjd 10.7
    jx::R metal4 -32.9 -38.2 -31.9 [expr {$yjs + 0.5}]
    jx::R metal4 -32.9 [expr {$yjs - 0.5}] -17.25 [expr {$yjs + 0.5}]
    jx::R metal4 -18.25 $yjs -17.25 [expr {$yc2 + 0.2}]
    jx::STACK 3 4 -18.25 [expr {$yc2 - 0.2}] -17.25 [expr {$yc2 + 0.2}]
    jx::R metal4 -32.9 -38.2 -12.35 -37.5
    jx::R metal2 -33.9 -39.4 -33.1 [expr {$yjd + 0.4}]
    jx::R metal2 -33.9 [expr {$yjd - 0.4}] -18.8 [expr {$yjd + 0.4}]
    jx::R metal2 -19.6 $yjd -18.8 [expr {$yvdd + 0.185}]
    jx::STACK 2 3 -33.9 -39.4 -33.1 -38.4
    jx::R metal3 -33.9 -38.9 -12.35 -38.4

    # right spine: vddd on Metal5, from the tail's vddd pin to the band's
    set yvddd [expr {$ypair + [dict get $b yvss] - 0.8}]
    set xvd [dict get $t xvddd]
    jx::R metal5 28.5 -40.6 29.5 [expr {$yvddd + 0.5}]
    jx::STACK 3 5 28.5 [expr {$yvddd - 0.3}] 29.5 [expr {$yvddd + 0.3}]
    jx::R metal2 [expr {$xvd - 0.18}] -40.6 [expr {$xvd + 0.18}] -38.5
    jx::STACK 2 3 [expr {$xvd - 0.25}] -40.6 [expr {$xvd + 0.25}] -40.0
    jx::R metal3 [expr {$xvd - 0.25}] -40.6 29.5 -40.0
    jx::STACK 3 5 28.5 -40.6 29.5 -39.6

    # vss, b0 and b1 down from the band's tracks to the tail's bit dividers
    set yvss [expr {$ypair + [dict get $b yvss]}]
    foreach {key yt yb} [list xdv $yvss [dict get $t yvh] xdb0 [expr {$yvss - 1.6}] 12.3 xdb1 [expr {$yvss - 2.4}] 13.1] {
        set x [dict get $t $key]
        jx::R metal2 [expr {$x - 0.15}] [expr {$yb - 0.15}] [expr {$x + 0.15}] [expr {$yt + 0.15}]
        jx::CUT 2 $x $yt
    }

    # iref and vbn out to the right edge
    jx::R metal2 26.3 7.31 $xr 7.61
    jx::R metal4 26.4 -25.0 $xr -24.4

    # tail and vbb: TopMetal2 lines from the tail cell's pads to the pair's
    # (3.0 and 2.2 um wide)
    jx::R metal7 -1.5 -6.9 1.5 [expr {$ypair - 4.65}]
    jx::R metal7 -10.6 -6.9 -8.4 [expr {$ypair - 4.0}]

    # ports: ap an tp tn on the top edge, the rest on metal of this cell
    foreach {net x0 x1} {ap -5.0 -1.0 an 1.0 5.0} {
        jx::LBL $net metal7 $x0 [expr {$ytop - 1.0}] $x1 $ytop 1
    }
    foreach {net x0 x1} {tp -16.6 -12.6 tn 12.6 16.6} {
        jx::LBL $net metal7 $x0 [expr {$ytop - 1.0}] $x1 $ytop 1
    }
    set yb0 [expr {$yvss - 1.6}]
    set yb1 [expr {$yvss - 2.4}]
    set yvt [expr {$ypair + [dict get $b yvt]}]
    jx::LBL vtune metal4 $xl [expr {$yvt - 0.15}] [expr {$xl + 0.5}] [expr {$yvt + 0.15}] 1
    jx::LBL b0 metal3 [expr {$xr - 0.5}] [expr {$yb0 - 0.2}] $xr [expr {$yb0 + 0.2}] 1
    jx::LBL b1 metal3 [expr {$xr - 0.5}] [expr {$yb1 - 0.2}] $xr [expr {$yb1 + 0.2}] 1
    set xen [dict get $t xen]
    jx::R metal2 [expr {$xen - 0.18}] -38.9 [expr {$xen + 0.18}] -38.5
    jx::LBL en metal2 [expr {$xen - 0.18}] -38.9 [expr {$xen + 0.18}] -38.5 1
    jx::LBL iref metal2 [expr {$xr - 0.5}] 7.31 $xr 7.61 1
    jx::LBL vbn metal4 [expr {$xr - 0.5}] -25.0 $xr -24.4 1
    jx::LBL vdd metal2 -33.9 -30.0 -33.1 -29.0 1
    jx::LBL vddd metal5 28.5 -30.0 29.5 -29.0 1
    jx::LBL vss metal4 -32.9 -30.0 -31.9 -29.0 1

    # the tail emitter, labelled here for the benches' probe v(xdut.xcore.et),
    # on the tail cell's Metal2 strap from xqt's emitters down to xrt
    jx::R metal2 -1.0 -13.8 1.0 -13.3
    jx::LBL et metal2 -1.0 -13.8 1.0 -13.3
    select clear

    jx::WRITE_LINES [file rootname $gds].lines
    select top cell
    puts "junex_core bbox (um): [box values]"
    file mkdir [file dirname $gds]
    gds write $gds
}

# ---------------------------------------------------------------------------
# ---------------------------------------------------------------------------
# run: magic -dnull -noconsole -rcfile <kit magicrc> layout/junex_core.tcl
# ---------------------------------------------------------------------------
set root [file normalize [file join [file dirname [info script]] ..]]
draw_junex_core [file join $root build layout junex_core.gds]
quit -noprompt
