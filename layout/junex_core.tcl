# ---------------------------------------------------------------------------
# junex_core.tcl  the Junex core drawn in Magic
# ---------------------------------------------------------------------------
# Three cells about the tank axis x = 0: junex_pair (the pair, its coupling
# and base bias) at the edge that faces the coil, junex_bank (bank and
# varactors), whose tank caps stand in a column each side of the pair with
# the tp/tn buses outside them and whose switches and varactors sit under
# the pair, and junex_tail (tail, mirror, bias and enable) at the bottom.
# junex_core stacks them and writes build/layout/junex_core.gds. Units are um.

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
# via2, and a Metal3 line at top + 0.95 to xg. dc is the PCell's contact
# coverage (%); dy moves each via1 from the finger's centre, drains up and
# sources down, so that their Metal2 never runs side by side: 23 fingers of
# 1.96 um couple 7.8 fF drain to source at dc 100 and dy 0, 2.5 fF at dc 30
# and dy 0.13 (Magic extraction). key (element branch share) records the
# fingers as a tank current that runs from drain to source, each finger
# taking its part: an end finger one half-channel, the others two. Returns a
# dict of the bars.
proc jx::MOS {inst w l nf xm yc xg {dc 100} {dy 0} {key {}}} {
    set pars [list w $w l $l nf $nf guard 1 conn_gates 1]
    if {$dc != 100} {
        lappend pars diffcov $dc
    }
    set c [DEV sg13_lv_nmos {*}$pars viasrc 0 viadrn 0 viagate 0]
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

# a MOS gate line joined to its own drain bar at xg (Metal2 patch and via2)
proc jx::gate_to_drain {d n xg} {
    lassign [dict get $d $n dbar] d0 d1
    set gy [dict get $d $n gy]
    R metal2 [expr {$xg - 0.15}] $d0 [dict get $d $n dx0] $d1
    R metal2 [expr {$xg - 0.15}] $d0 [expr {$xg + 0.15}] [expr {$gy + 0.15}]
    CUT 2 $xg $gy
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
    set nx_tail 8        ;# xqt npn13G2 Nx (xqr stays Nx = 1)
    set w_rt    48.0     ;# xrt rppd w (degeneration) ...
    set l_rt    1.6
    set n_rt    2        ;# ... drawn as n_rt (1 or 2) equal pieces in parallel
    set l_rr    9.5      ;# xrr rppd w 0.5
    set l_rb    7.7      ;# xrb1, xrb2 rppd w 0.5
    set cc_wl   12.0     ;# xcc1, xcc2 cap_cmim w = l
    set w_rc    1.0      ;# xrc1, xrc2 rsil
    set l_rc    1.4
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
        xms  0.65 1.4  1
        xmgs 0.5  0.13 1
    }
    # ---- placement constants ----
    set yqt    -10.78   ;# tail npn row (centre)
    set yab    -37.0    ;# bottom pad centre of the rppd array
    set xl     -12.85   ;# left edge of the array and of xcvb

    jx::npn_cells $nx_pair $nx_tail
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
        # collector: Metal1 up from the C strip, full stack to TopMetal1
        jx::CARRY $feed R metal1 [expr {$x - $hc}] $cy0 [expr {$x + $hc}] 3.9
        jx::CARRY $turn STACK 1 6 [expr {$x - $hc}] 3.9 [expr {$x + $hc}] 5.7
        # TopMetal1 filled between the stack and the cap's top plate (TM1.b
        # notch), then a strap 4 um wide through the cap's top plate to the
        # top edge, its foot drawn inside the fill
        set xs  [expr {$s * $xc}]
        set htm [expr {$cc_wl / 2.0 - 0.2}]
        set yf  [expr {$yc - $htm + 0.5}]
        jx::CARRY $feed R metal6 [expr {max($x - $hc, $xs - $htm)}] 3.9 [expr {min($x + $hc, $xs + $htm)}] $yf
        jx::R metal6 [expr {$xs - 2.0}] 3.9 [expr {$xs + 2.0}] $yf
        jx::CARRY $feed R metal6 [expr {$xs - 2.0}] $yf [expr {$xs + 2.0}] $ytop
        jx::LBL $net metal6 [expr {$xs - 2.0}] [expr {$ytop - 0.5}] [expr {$xs + 2.0}] $ytop 1
        # tail: Metal3 from the E strap down to the tail bar
        jx::R via2 [expr {$x - 1.44}] -0.725 [expr {$x + 1.44}] 0.71
        jx::R metal3 [expr {$x - 1.5}] -6.9 [expr {$x + 1.5}] 0.77
    }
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
    set xrb [expr {3.24 + $l_rb / 2.0 + 0.61}]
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
    jx::R metal4 [expr {-$pout - 0.3}] -4.4 [expr {$pout + 0.3}] -4.0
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

    # ===================== tail =====================
    set xr [expr {3.35 + $offt + 0.6 + 3.35}]   ;# xqr centre, bboxes 0.6 apart
    jx::PLACE npn13G2 xqr $xr $yqt
    jx::R metal1 [expr {$xr - 0.925}] [expr {$yqt - 1.26}] [expr {$xr - 0.6}] [expr {$yqt + 1.25}]
    jx::R metal1 [expr {$hbt - 0.05}] [expr {$yqt - 1.26}] [expr {$xr - 0.8}] [expr {$yqt - 1.02}]
    jx::R metal1 [expr {$xr + 0.8}] [expr {$yqt + 1.01}] [expr {$xr + 2.75}] [expr {$yqt + 1.25}]
    set xip0 [expr {$xr + 2.05}]
    set xip1 [expr {$xr + 2.75}]
    jx::STACK 1 3 $xip0 [expr {$yqt + 0.75}] $xip1 [expr {$yqt + 1.45}]

    # xrt: n_rt pieces under xqt, rows 0.5 apart; row 1 et on top, row 2 et at the bottom
    set wp  [expr {$w_rt / $n_rt}]
    set hp  [expr {$wp / 2.0 - 0.07}]              ;# Metal2 pad half width
    set hr  [expr {$l_rt / 2.0 + 0.61}]            ;# EXTBlock half height
    set rtc [jx::DEV rppd w $wp l $l_rt bar 0 guard 0]
    set yrt1 [expr {$yqt - 3.33 - 0.31 - $hr}]
    set yrt2 [expr {$yrt1 - 2 * $hr - 0.5}]
    jx::PLACE $rtc xrt_1 0 $yrt1
    lappend ::jx::extb [list [expr {-$wp / 2.0 - 0.18}] [expr {$yrt1 - $hr}] [expr {$wp / 2.0 + 0.18}] [expr {$yrt1 + $hr}]]
    set et1 [expr {min($hct, $hp) - 0.05}]
    jx::R metal2 [expr {-$et1}] [expr {$yrt1 + $l_rt / 2.0 + 0.055}] $et1 [expr {$yqt - 0.7}]
    jx::LBL et metal2 -1.0 [expr {$yrt1 + 2.0}] 1.0 [expr {$yrt1 + 2.5}]
    set ypv [expr {$yrt1 - $l_rt / 2.0 - 0.24}]    ;# row 1's bottom pad (vss)
    set yrtb [expr {$yrt1 - $hr}]                  ;# bottom of xrt
    if {$n_rt == 2} {
        jx::PLACE $rtc xrt_2 0 $yrt2
        lappend ::jx::extb [list [expr {-$wp / 2.0 - 0.18}] [expr {$yrt2 - $hr}] [expr {$wp / 2.0 + 0.18}] [expr {$yrt2 + $hr}]]
        # vss between the rows
        jx::R metal2 [expr {-$hp}] [expr {$yrt2 + $l_rt / 2.0 + 0.055}] $hp [expr {$yrt1 - $l_rt / 2.0 - 0.055}]
        # et to row 2's bottom pad on Metal4
        set yb2 [expr {$yrt2 - $l_rt / 2.0 - 0.24}]
        set xe [expr {min(4.0, $hp - 0.5)}]
        jx::STACK 2 4 [expr {-$xe}] [expr {$yqt - 0.72}] $xe [expr {$yqt + 0.7}]
        jx::STACK 2 4 [expr {-$xe}] [expr {$yb2 - 0.18}] $xe [expr {$yb2 + 0.18}]
        jx::R metal4 [expr {-$xe}] [expr {$yb2 - 0.18}] $xe [expr {$yqt + 0.7}]
        set ypv [expr {($yrt1 + $yrt2) / 2.0}]
        set yrtb [expr {$yrt2 - $hr}]
    }
    # xrr under xqr, two segments in series (er at the first's top pad, vss
    # at the second's), joined at the bottom: er on Metal2
    set lseg [expr {$l_rr / 2.0}]
    set ybrr [expr {$yqt - 3.64 - 0.61 - $lseg - 0.24}]
    lassign [jx::CHAIN xrr 0.5 [list $lseg $lseg] [list $xr [expr {$xr + 0.8}]] $ybrr top] - ytrr xrrv -
    jx::R metal2 [expr {$xr - 0.3}] [expr {$ytrr - 0.185}] [expr {$xr + 0.3}] [expr {$yqt - 0.7}]
    jx::LBL xtail_er metal2 [expr {$xr - 0.3}] [expr {$yqt - 3.0}] [expr {$xr + 0.3}] [expr {$yqt - 2.5}]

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
        dict set d $name [jx::MOS $name $w $l $nf $xm $ycm $xg]
        set y0 [expr {$ycm + $by + 1.5}]
    }
    # vss rail (Metal3): over xrt's vss pads, xrr's bottom pad, under the column
    set yr1 [expr {$ypv + 0.65}]
    set yr0 [expr {$ypv - 0.65}]
    set xrl [expr {min(-$hp - 0.6, $xl + 3.3)}]
    jx::R metal3 $xrl $yr0 [expr {$xm + 0.85}] $yr1
    jx::R via2 [expr {-$hp + 0.06}] [expr {$ypv - 0.125}] [expr {$hp - 0.06}] [expr {$ypv + 0.125}]
    jx::R metal2 [expr {$xrrv - 0.18}] $yr0 [expr {$xrrv + 0.18}] [expr {$ytrr + 0.185}]
    jx::R via2 [expr {$xrrv - 0.1}] [expr {$yr0 + 0.1}] [expr {$xrrv + 0.1}] [expr {$yr1 - 0.1}]
    jx::LBL vss metal3 -1.0 $yr0 1.0 $yr1
    # rings chained on Metal1; each vss source bar stacked down to its ring
    set names [dict keys $d]
    set srcnet {xmn vss xmnd vss xmi vss xmd vss xmdd dmp xms vss xmgs vss}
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
        dict set ends $name [jx::CHAIN $name $w $ls $xs $yab $f]
        set cw($name) $w
    }
    set xar [expr {$x + $pw / 2.0}]         ;# right edge of the array
    # EXTBlock: fill gaps under 0.31 between neighbouring segments (EXTB.b)
    set arr {}
    foreach r $::jx::extb {
        lassign $r rx0 ry0 rx1 ry1
        if {$ry0 < $yab} {lappend arr $r}
    }
    set arr [lsort -real -index 0 $arr]
    for {set i 0} {$i < [llength $arr] - 1} {incr i} {
        lassign [lindex $arr $i] ax0 ay0 ax1 ay1
        lassign [lindex $arr [expr {$i + 1}]] bx0 by0 bx1 by1
        if {$bx0 > $ax1 && $bx0 - $ax1 < 0.31} {
            lappend ::jx::extb [list $ax1 [expr {max($ay0, $by0)}] $bx0 [expr {min($ay1, $by1)}]]
        }
    }
    # joints between chains on the bottom pads
    foreach {a b} {xrv2 xrd xrd xru xre1 xre2 xre2 xrs2 xrs1 xrn} {
        lassign [dict get $ends $a] ax0 ay0 ax1 ay1
        lassign [dict get $ends $b] bx0 by0 bx1 by1
        jx::R metal2 [expr {$ax1 - $cw($a) / 2.0 + 0.07}] [expr {$yab - 0.185}] \
                      [expr {$bx0 + $cw($b) / 2.0 - 0.07}] [expr {$yab + 0.185}]
        set mid($a) [expr {($ax1 + $bx0) / 2.0}]
    }
    # gs: xrs2's top end to xrs1's top start (Metal2)
    lassign [dict get $ends xrs2] - - gx1 gy1
    lassign [dict get $ends xrs1] gx2 gy2
    jx::R metal2 [expr {$gx1 - 0.18}] [expr {$gy2 - 0.185}] [expr {$gx1 + 0.18}] $gy1
    jx::R metal2 [expr {$gx1 - 0.18}] [expr {$gy2 - 0.185}] [expr {$gx2 + 0.18}] [expr {$gy2 + 0.185}]
    # buses on the bottom edge: vss Metal4, vdd Metal3
    set yvs1 [expr {$yab - 0.5}]
    set yvs0 [expr {$yab - 1.2}]
    set ybot [expr {$yab - 1.9}]
    set yvd1 [expr {$ybot + 0.5}]
    jx::R metal4 $xl $yvs0 [expr {$mid(xre2) + 0.5}] $yvs1
    jx::R metal3 $xl $ybot [expr {$mid(xrs1) + 0.3}] $yvd1
    # vss: xrv2/xrd joint, xre2/xrs2 joint
    foreach xv [list $mid(xrv2) $mid(xre2)] {
        jx::STACK 2 4 [expr {$xv - 0.2}] [expr {$yab - 0.185}] [expr {$xv + 0.2}] [expr {$yab + 0.185}]
        jx::R metal4 [expr {$xv - 0.2}] $yvs0 [expr {$xv + 0.2}] $yab
    }
    jx::R metal4 $xl $ybot [expr {$xl + 1.0}] $yvs0
    jx::LBL vss metal4 $xl $ybot [expr {$xl + 1.0}] [expr {$ybot + 0.4}] 1
    # vdd: xrv1's start and the xrs1/xrn joint
    foreach xv [list [lindex [dict get $ends xrv1] 0] $mid(xrs1)] {
        jx::R metal2 [expr {$xv - 0.18}] $ybot [expr {$xv + 0.18}] $yab
        jx::R via2 [expr {$xv - 0.1}] [expr {$ybot + 0.1}] [expr {$xv + 0.1}] [expr {$yvd1 - 0.1}]
    }
    jx::LBL vdd metal3 [expr {$xl + 2.0}] $ybot [expr {$xl + 3.0}] $yvd1 1
    # vddd (xru's end), en (xre1's start): Metal2 to the bottom edge
    lassign [dict get $ends xru] - - x1 y1
    jx::R metal2 [expr {$x1 - 0.18}] $ybot [expr {$x1 + 0.18}] $yab
    jx::LBL vddd metal2 [expr {$x1 - 0.18}] $ybot [expr {$x1 + 0.18}] [expr {$ybot + 0.4}] 1
    lassign [dict get $ends xre1] x1 y1
    jx::R metal2 [expr {$x1 - 0.18}] $ybot [expr {$x1 + 0.18}] $yab
    jx::LBL en metal2 [expr {$x1 - 0.18}] $ybot [expr {$x1 + 0.18}] [expr {$ybot + 0.4}] 1

    # ---- column nets ----
    set xe0 [expr {$xar - 0.2}]             ;# vbn Metal4 on the right edge
    set xe1 [expr {$xar + 0.2}]
    set xrr [expr {$xm + $bxmax + 0.3}]     ;# Metal2 on the column's right
    # vbn: xmn D and G, xmnd D; Metal2 on the right; to xrn's end on Metal4
    jx::gate_to_drain $d xmn $xg
    lassign [dict get $d xmn dbar] a0 a1
    lassign [dict get $d xmnd dbar] b0 b1
    jx::R metal2 [dict get $d xmn dx1] $a0 $xe1 $a1
    jx::R metal2 [dict get $d xmnd dx1] $b0 [expr {$xrr + 0.3}] $b1
    jx::R metal2 $xrr $a0 [expr {$xrr + 0.3}] $b1
    jx::CUT 2 [expr {$xe1 - 0.2}] [expr {($a0 + $a1) / 2.0}]
    jx::CUT 3 [expr {$xe1 - 0.2}] [expr {($a0 + $a1) / 2.0}]
    jx::R metal3 [expr {$xe1 - 0.4}] [expr {$a0 - 0.05}] $xe1 [expr {$a1 + 0.05}]
    lassign [dict get $ends xrn] - - x1 y1
    jx::STACK 2 4 [expr {$x1 - 0.2}] [expr {$yab - 0.2}] [expr {$x1 + 0.2}] [expr {$yab + 0.2}]
    jx::R metal4 [expr {$x1 - 0.2}] [expr {$yab - 0.2}] $xe1 [expr {$yab + 0.2}]
    jx::R metal4 $xe0 [expr {$yab - 0.2}] $xe1 $a1
    jx::LBL vbn metal4 $xe0 [expr {$yab + 3.0}] $xe1 [expr {$yab + 3.5}] 1
    # enb: xmd G, xmnd G, xmgs G, xmi D on Metal4 at xg; Metal3 to the xrd/xru joint
    set gmd  [dict get $d xmd gy]
    set gmnd [dict get $d xmnd gy]
    lassign [dict get $d xmi dbar] c0 c1
    jx::R metal2 [expr {$xg - 0.2}] $c0 [dict get $d xmi dx0] $c1
    jx::CUT 2 $xg [expr {($c0 + $c1) / 2.0}]
    jx::R metal3 [expr {$xg - 0.3}] $c0 [expr {$xg + 0.3}] $c1
    jx::CUT 3 $xg [expr {($c0 + $c1) / 2.0}]
    jx::CUT 3 $xg $gmd
    jx::CUT 3 $xg $gmnd
    set yen [expr {$yrtb - 0.1}]
    set gmgs [dict get $d xmgs gy]
    jx::CUT 3 $xg $gmgs
    jx::R metal4 [expr {$xg - 0.15}] [expr {$yen - 0.2}] [expr {$xg + 0.15}] [expr {$gmgs + 0.15}]
    jx::CUT 3 $xg $yen
    set xj $mid(xrd)
    jx::R metal3 [expr {$xj - 0.2}] [expr {$yen - 0.2}] [expr {$xg + 0.15}] [expr {$yen + 0.2}]
    jx::R metal3 [expr {$xj - 0.2}] [expr {$yab - 0.15}] [expr {$xj + 0.2}] [expr {$yen + 0.2}]
    jx::CUT 2 $xj $yab
    jx::LBL xtail_enb metal3 [expr {$xj - 0.2}] [expr {$yab + 8.0}] [expr {$xj + 0.2}] [expr {$yab + 8.5}]
    # eni: xmi's gate line on to xg - 0.8, Metal4 down, Metal3 across, Metal4 to the xre1/xre2 joint
    set gmi [dict get $d xmi gy]
    set xni [expr {$xg - 0.8}]
    set yni [expr {$yen + 0.6}]
    jx::R metal3 [expr {$xni - 0.15}] [expr {$gmi - 0.15}] $xg [expr {$gmi + 0.15}]
    jx::CUT 3 $xni $gmi
    jx::R metal4 [expr {$xni - 0.15}] [expr {$yni - 0.15}] [expr {$xni + 0.15}] [expr {$gmi + 0.15}]
    jx::CUT 3 $xni $yni
    set xj $mid(xre1)
    jx::R metal3 [expr {$xj - 0.15}] [expr {$yni - 0.15}] [expr {$xni + 0.15}] [expr {$yni + 0.15}]
    jx::CUT 3 $xj $yni
    jx::R metal4 [expr {$xj - 0.15}] [expr {$yab - 0.2}] [expr {$xj + 0.15}] [expr {$yni + 0.15}]
    jx::STACK 2 4 [expr {$xj - 0.2}] [expr {$yab - 0.185}] [expr {$xj + 0.2}] [expr {$yab + 0.185}]
    jx::LBL xtail_eni metal4 [expr {$xj - 0.15}] [expr {$yab + 8.0}] [expr {$xj + 0.15}] [expr {$yab + 8.5}]
    # gs: xms's gate line on to xg - 1.6, Metal4 down below the rows, across to xrs2's top end
    set gms [dict get $d xms gy]
    set xgs [expr {$xg - 1.6}]
    set ygs [expr {$yen - 0.6}]
    jx::R metal3 [expr {$xgs - 0.15}] [expr {$gms - 0.15}] $xg [expr {$gms + 0.15}]
    jx::CUT 3 $xgs $gms
    # xmgs's drain bar on to xgs, the gs Metal4 up to it
    lassign [dict get $d xmgs dbar] q0 q1
    set yq [expr {($q0 + $q1) / 2.0}]
    jx::R metal2 [expr {$xgs - 0.15}] $q0 [dict get $d xmgs dx0] $q1
    jx::VIA 2 4 $xgs $yq 0.2 0.1
    jx::R metal4 [expr {$xgs - 0.15}] [expr {$ygs - 0.15}] [expr {$xgs + 0.15}] [expr {$yq + 0.15}]
    jx::R metal4 [expr {$xgs - 0.15}] [expr {$ygs - 0.15}] [expr {$gx1 + 0.2}] [expr {$ygs + 0.15}]
    jx::R metal4 [expr {$gx1 - 0.2}] [expr {$gy1 - 0.2}] [expr {$gx1 + 0.2}] [expr {$ygs + 0.15}]
    jx::STACK 2 4 [expr {$gx1 - 0.2}] [expr {$gy1 - 0.2}] [expr {$gx1 + 0.2}] [expr {$gy1 + 0.2}]
    jx::LBL xtail_gs metal4 [expr {$gx1 - 0.2}] [expr {$gy1 + 0.3}] [expr {$gx1 + 0.2}] [expr {$gy1 + 0.6}]
    # dmp: xmdd's S bar to xmd's D bar (both Metal2, in the same gap)
    lassign [dict get $d xmd dbar] e0 e1
    lassign [dict get $d xmdd sbar] f0 f1
    set xdm [lindex [dict get $d xmdd sxs] 0]
    jx::R metal2 [expr {$xdm - 0.1}] $e0 [expr {$xdm + 0.1}] $f1
    jx::R metal2 [dict get $d xmd dx0] $e0 [expr {$xdm + 0.1}] $e1
    jx::LBL xtail_dmp metal2 [expr {$xdm - 0.1}] $e1 [expr {$xdm + 0.1}] $f0
    # iref: xqr's pad up to xmdd's gate line; xmdd D to its gate; xmdd D to xms D on the right
    jx::gate_to_drain $d xmdd $xg
    set gdd [dict get $d xmdd gy]
    jx::R metal3 $xip0 [expr {$yqt + 0.75}] $xip1 [expr {$gdd + 0.15}]
    jx::R metal3 $xip0 [expr {$gdd - 0.15}] $xg [expr {$gdd + 0.15}]
    lassign [dict get $d xmdd dbar] h0 h1
    lassign [dict get $d xms dbar] k0 k1
    jx::R metal2 [dict get $d xmdd dx1] $h0 [expr {$xrr + 0.3}] $h1
    jx::R metal2 [dict get $d xms dx1] $k0 $xe1 $k1
    jx::R metal2 $xrr $h0 [expr {$xrr + 0.3}] $k1
    jx::LBL iref metal2 [expr {$xe1 - 0.5}] $k0 $xe1 $k1 1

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
}

# ===========================================================================
# junex_bank: bank and varactors
# ===========================================================================
# Axis x = 0 is the tank axis: tp side at x < 0, tn side at x > 0; the
# bottom edge is y = 0.
#
#   top    tank caps in a column a side, from the top edge down: units c,
#          b, a and the varactor coupling cap, beside the pair; the tp/tn
#          TopMetal1 buses outside them, ports at the top corners
#   middle varactor row and switch rows a, b, c on the axis, under the pair
#   bottom rppd band (jx::CHAIN columns, tops aligned) under the xcvg and
#          xcvt MIMs, five Metal3 bias tracks (s0 s1 g0|g1 vg vss) across
#          its top; b0 b1 vdd vddd vtune vss on the bottom edge
# No TopMetal2 or TopVia2: the core runs its tail and vbb lines over the cell.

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

# ---------------------------------------------------------------------------
proc draw_junex_bank {hpair} {
    # ------------------------------------------------------------ sizes
    # The tank's current in the bottom band (band 3, vtune 0), where the
    # start-up margin is least, divides among the branches as their
    # capacitance: a bank unit's cap, or the varactor's coupling cap in
    # series with the varactor. The four add to one; a bus carries the
    # branches below its tap.
    set share(unit_a) 0.228
    set share(unit_b) 0.228
    set share(unit_c) 0.228
    set share(var)    0.316
    # a bar fed evenly along its length (switch fingers, gate contacts, the
    # varactors' strips) carries 1/sqrt(3) of its end current, rms
    set spread [expr {sqrt(1.0 / 3.0)}]
    set cu(a)  5.0     ;# unit a cap (b0), junex_bank xua
    set cu(b)  5.0     ;# unit b cap (b1)
    set cu(c)  5.0     ;# unit c cap (b1)
    set sw_w   3.92    ;# switch finger: 90.16u / 23, on the 10 nm grid
    set sw_nf  23      ;# odd: d and e fingers alike
    set sw_l   0.13
    set sw_dc  30      ;# S/D contacts over 30 % of the finger: Metal1 d to e 1.9 fF, not 6
    set sw_dy  0.13    ;# via1 at the strip ends (half length 0.275 - 0.145)
    set va_w   1.0     ;# varactor finger: w=10u ng=10
    set va_nf  14
    set va_l   0.5
    set cc     9.7     ;# varactor coupling cap
    set cvg    6.0     ;# vg decoupling cap
    set cvt    10.0    ;# vtune decoupling cap
    set in_w   1.0     ;# channel-bias inverters xi0 xi1
    set in_l   0.13
    set rw     0.5     ;# every rppd
    # rppd segments in series (um); their sum is the schematic's l
    array set bank_seg {
        unit {20 20}
        rb   {22.5 22.5 22.5 22.5}
        ra   {4.7}
        u    {22.35 22.35 22.3}
        d    {24 24}
        rv1  {20 20 20}
        rv2  {20 20}
    }
    # unit: xrg xrd xre of each unit, xrgp xrgn 40u; rb: xr0b xr1b 90u;
    # ra: xr0a xr1a 10u; u: xu0 xu1 67u; d: xd0 xd1 48u; rv1 60u; rv2 40u

    # ------------------------------------------------------------ floor plan
    # The switches and varactors sit in rows over the band; their caps sit
    # in a column a side at the top, beside the pair, which junex_core puts
    # between the columns. Each cap's bottom plate reaches its device down a
    # line between pair and column (Metal3 to Metal5, 1.4 um), so that the
    # tp/tn buses stay short and the pair stays at the edge that faces the coil.
    set p      0.8       ;# rppd pitch: pSD, SalBlock and EXTBlock merge (jx::CHAIN's)
    set pq     0.98      ;# rppd pitch where the bodies differ in extent (the PCell's own)
    set Yt     25.5      ;# top of every rppd body
    set yv     [expr {$Yt + 6.2}]       ;# varactor row
    set sw_by  [expr {$sw_w/2.0 + 0.77}]   ;# switch ring's half height
    set ya     [expr {$yv + 3.1 + $sw_by}]   ;# switch rows 0.7 apart
    set yb     [expr {$ya + 2*$sw_by + 2.8}]
    set yc     [expr {$yb + 2*$sw_by + 2.8}]
    set yrow   [expr {$yc + $sw_by + 1.1}]   ;# top of the rows
    set ytop   [expr {$yrow + 1.0 + $hpair}]   ;# the edge that faces the coil
    set sw_hw  [expr {$sw_nf*($sw_l + 0.38)/2.0 + 0.97}]
    set va_hw  [expr {$va_nf*($va_l + 0.38)/2.0 + 0.97}]
    set xva    [expr {$va_hw + 0.43}]   ;# varactor centres (5.8): rings 1.6 apart
    # lines: outer to inner gp, a, b, c, so none crosses another
    set xln(c)  15.8
    set xln(b)  17.7
    set xln(a)  19.6
    set xln(gp) 21.5
    set wln     1.4
    # column: every cap centred at xcol, its plate 0.6 past the outer line
    set xcol   [expr {$xln(gp) + $wln/2.0 + 0.6 + $cc/2.0 + 0.6}]
    set ycap(c) [expr {$ytop - 0.6 - $cu(c)/2.0 - 0.6}]
    set ycap(b) [expr {$ycap(c) - ($cu(c) + $cu(b))/2.0 - 2.1}]
    set ycap(a) [expr {$ycap(b) - ($cu(b) + $cu(a))/2.0 - 2.1}]
    set ycap(gp) [expr {$ycap(a) - ($cu(a) + $cc)/2.0 - 2.1}]
    # buses: TopMetal1 from xbi to xbo, 1.64 um (TM1.b) from the widest top plate
    set xbi    [expr {ceil(($xcol + $cc/2.0 + 1.64)*100)/100.0}]
    set xbo    [expr {$xbi + 4.0}]
    # bias tracks (Metal3) over the rppd bodies, under the inverters
    set trk(s0) 0; set trk(s1) 1; set trk(g0) 2; set trk(g1) 2; set trk(vg) 3; set trk(vss) 4
    foreach n {s0 s1 g0 g1 vg vss} { set ty($n) [expr {$Yt - 5.9 + 0.8*$trk($n)}] }
    set ylo    [expr {$Yt + 2.5}]       ;# Metal4 jogs of the gate spines
    set yj     [expr {$Yt + 1.0}]       ;# vtune Metal5 jog, 4 um under the varactors
    # Metal3 jogs of the lines' bias drops, between the band and the varactors
    array set yjog [list c [expr {$Yt + 1.2}] b [expr {$Yt + 2.0}] a [expr {$Yt + 2.8}] gp [expr {$Yt + 3.6}]]
    set xvt    8.0                      ;# vtune: xcvt, its TopMetal1 riser and its pin
    # gate spines (Metal4) of units a b c, clear of the vtune stack at x = 0
    array set xsp {a -0.75 b 0.75 c 1.5}

    jx::CELL junex_bank

    # ============================================================ band
    # {name kind {net at the first end, net at the last end}}; first end at
    # the top of segment 1; T:net lands a Metal4 drop, B:net goes to the edge
    set left {
        {rd_c unit {s1 T:d_c}} {rd_b unit {T:d_b s1}} {rd_a unit {T:d_a s0}} {rgp unit {T:gp vg}}
        {xi0 mos} {r0b rb {vss g0}} {r0a ra {g0 B:b0}} {u0 u {s0 B:vddd}} {d0 d {s0 vss}}
        {rv1 rv1 {vg B:vdd}}
    }
    set mid {
        {rg_a unit {g0 T:gg_a}} {rg_b unit {g1 T:gg_b}} {rg_c unit {g1 T:gg_c}}
    }
    set right {
        {rv2 rv2 {vg vss}} {d1 d {vss s1}} {u1 u {s1 B:vddd}} {r1a ra {g1 B:b1}} {r1b rb {g1 vss}}
        {xi1 mos} {rgn unit {vg T:gn}} {re_a unit {s0 T:e_a}} {re_b unit {s1 T:e_b}} {re_c unit {T:e_c s1}}
    }
    # left group from the left edge, right group ending on its mirror, the
    # gate resistors in the middle under the spines
    set x0 -25.6
    lassign [bank_cols $left [array get bank_seg] $x0 $p $pq] lxs -
    lassign [bank_cols $right [array get bank_seg] 0 $p $pq] - rw_end
    lassign [bank_cols $right [array get bank_seg] [expr {-$x0 - $rw_end + $p}] $p $pq] rxs -
    lassign [bank_cols $mid [array get bank_seg] 0 $p $pq] - mw_end
    lassign [bank_cols $mid [array get bank_seg] [expr {-($mw_end - $p)/2.0}] $p $pq] mxs -
    set cols [concat $left $mid $right]
    set cxs  [concat $lxs $mxs $rxs]

    set vddd_x {}
    set runs {}
    set run {}
    foreach col $cols xs $cxs {
        lassign $col name kind ends
        if {$kind eq "mos"} {
            set mx($name) $xs
            continue
        }
        set ls $bank_seg($kind)
        set ybot [expr {$Yt - [tcl::mathfunc::max {*}$ls] - 0.24}]
        # runs of columns closer than 1 um: one EXTBlock over each (EXTB.b)
        if {$run ne {} && [lindex $xs 0] - [lindex $run 1] > 1.0} {
            lappend runs $run
            set run {}
        }
        if {$run eq {}} {
            set run [list [lindex $xs 0] [lindex $xs end] $ybot]
        } else {
            set run [list [lindex $run 0] [lindex $xs end] [expr {min([lindex $run 2], $ybot)}]]
        }
        lassign [jx::CHAIN $name $rw $ls $xs $ybot top] xf yf xl yl
        foreach net $ends ex [list $xf $xl] ey [list $yf $yl] {
            if {[string match T:* $net]} {
                set n [string range $net 2 end]
                jx::VIA 2 4 $ex $ey 0.2 0.1
                set land($n) [list $ex $ey]
            } elseif {[string match B:* $net]} {
                set n [string range $net 2 end]
                if {$n eq "vddd"} {
                    jx::R metal2 [expr {$ex-0.15}] 0.35 [expr {$ex+0.15}] $ey
                    jx::VIA 2 3 $ex 0.5 0.2 0.1
                    lappend vddd_x $ex
                } else {
                    jx::R metal2 [expr {$ex-0.15}] 0 [expr {$ex+0.15}] $ey
                    set botpin($n) $ex
                }
            } else {
                set yt $ty($net)
                jx::R metal2 [expr {$ex-0.15}] [expr {$yt-0.16}] [expr {$ex+0.15}] $ey
                jx::VIA 2 3 $ex $yt 0.2 0.06
                lappend tx($net) $ex
            }
        }
    }

    lappend runs $run
    foreach r $runs {
        lassign $r x1 x2 yr0
        lappend ::jx::extb [list [expr {$x1 - $rw/2.0 - 0.18}] [expr {$yr0 + 0.24 - 0.61}] \
                                 [expr {$x2 + $rw/2.0 + 0.18}] [expr {$Yt + 0.61}]]
    }

    # channel-bias inverters xi0 (g0, s0) and xi1 (g1, s1); source and ring at vss
    set yi [expr {$Yt - 1.6}]
    set ygi [expr {$in_w/2.0 + 0.22}]
    set invc [jx::DEV sg13_lv_nmos w $in_w l $in_l nf 1 guard 1 conn_gates 1]
    foreach {name g s} {xi0 g0 s0 xi1 g1 s1} {
        set xm $mx($name)
        jx::PLACE $invc $name $xm $yi
        # drain (left strip) and source (right strip) to Metal3 jumpers, down again on Metal2
        foreach {sx tnet} [list -1 $s 1 vss] {
            set xsd [expr {$xm + $sx*0.255}]
            jx::R via2 [expr {$xsd-0.1}] [expr {$yi-0.1}] [expr {$xsd+0.1}] [expr {$yi+0.1}]
            jx::R metal3 [expr {$xm + $sx*0.11}] [expr {$yi-0.2}] [expr {$xm + $sx*0.95}] [expr {$yi+0.2}]
            set xo [expr {$xm + $sx*0.75}]
            jx::R via2 [expr {$xo-0.1}] [expr {$yi-0.1}] [expr {$xo+0.1}] [expr {$yi+0.1}]
            set yt $ty($tnet)
            jx::R metal2 [expr {$xo-0.15}] [expr {$yt-0.16}] [expr {$xo+0.15}] [expr {$yi+0.16}]
            jx::VIA 2 3 $xo $yt 0.2 0.06
            lappend tx($tnet) $xo
        }
        # the lone top gate pad grows to the Metal2 minimum area
        jx::R metal2 [expr {$xm-0.255}] [expr {$yi+$ygi-0.145}] [expr {$xm+0.255}] [expr {$yi+$ygi+0.38}]
        # source tied to the guard ring on Metal1
        jx::R metal1 [expr {$xm+0.3}] [expr {$yi-0.2}] [expr {$xm+0.8}] [expr {$yi+0.2}]
        # gate down on Metal2 from the bottom gate pad
        set yt $ty($g)
        jx::R metal2 [expr {$xm-0.15}] [expr {$yt-0.16}] [expr {$xm+0.15}] [expr {$yi-$ygi+0.145}]
        jx::VIA 2 3 $xm $yt 0.2 0.06
        lappend tx($g) $xm
    }

    # ============================================================ decoupling MIMs over the band
    set xgc -9.0
    set ygc [expr {$Yt - 0.5 - ($cvg/2.0 + 0.6)}]
    jx::PLACE [jx::DEV cap_cmim w $cvg l $cvg] xcvg $xgc $ygc
    set ytc [expr {$Yt - 0.5 - ($cvt/2.0 + 0.6)}]
    jx::PLACE [jx::DEV cap_cmim w $cvt l $cvt] xcvt $xvt $ytc
    # xcvg top plate (vg): TopMetal1 up past its bottom plate to a TopVia1,
    # Metal4 down to the vg track under the plate
    set yvg $ty(vg)
    set y5 [expr {$Yt + 0.4}]
    jx::R metal6 [expr {$xgc-0.82}] $ygc [expr {$xgc+0.82}] [expr {$y5+0.82}]
    jx::R metal5 [expr {$xgc-0.41}] [expr {$y5-0.41}] [expr {$xgc+0.41}] [expr {$y5+0.41}]
    jx::R via5 [expr {$xgc-0.31}] [expr {$y5-0.31}] [expr {$xgc+0.31}] [expr {$y5+0.31}]
    jx::VIA 4 5 $xgc $y5 0.2 0.1
    jx::R metal4 [expr {$xgc-0.15}] $yvg [expr {$xgc+0.15}] $y5
    jx::VIA 3 4 $xgc $yvg 0.2 0.1
    lappend tx(vg) $xgc
    # bottom plates (vss): a stack down to the vss track under each
    set yss $ty(vss)
    foreach xq [list [expr {$xgc + 2.0}] 5.0] {
        jx::CUTS 3 5 [expr {$xq-0.3}] [expr {$yss-0.1}] [expr {$xq+0.3}] [expr {$yss+0.1}] 0.1
        lappend tx(vss) $xq
    }

    # ============================================================ varactor row
    # ring metal on the sides only (gtc gbc full_metal 0): no vss beside the
    # gate bars; S/D contacts over 30 %: the vtune strips end 0.5 from them
    set vac [jx::DEV sg13_lv_nmos w $va_w l $va_l nf $va_nf guard 1 conn_gates 1 diffcov 30 \
                 gtc 0 gbc 0 full_metal 0 viasrc 0 viadrn 0 viagate 0]
    set ccc [jx::DEV cap_cmim w $cc l $cc]
    jx::PLACE $vac xmp [expr {-$xva}] $yv
    jx::PLACE $vac xmn $xva $yv
    jx::PLACE $ccc xcp [expr {-$xcol}] $ycap(gp)
    jx::PLACE $ccc xcn $xcol $ycap(gp)
    set pv  [expr {$va_l + 0.38}]
    set hgv [expr {$va_nf*$pv/2.0}]          ;# gate bars' half length (6.16)
    set sv $share(var)
    foreach s {-1 1} {
        set xm [expr {$s*$xva}]
        # vtune: via1, a Metal2 pad at the M2 minimum area, via2 on every
        # strip. The tank's current leaves xmp's channel up through its
        # strips and enters xmn's, an end strip taking one half-channel.
        set way [expr {$s < 0 ? "up" : "down"}]
        for {set k 0} {$k <= $va_nf} {incr k} {
            set xk [expr {$xm - $hgv + $k*$pv}]
            set strip [list tank var [expr {$sv * ($k == 0 || $k == $va_nf ? 1 : 2) / (2.0*$va_nf)}] $way]
            jx::R metal1 [expr {$xk-0.13}] [expr {$yv-0.175}] [expr {$xk+0.13}] [expr {$yv+0.175}]   ;# M1.d: 0.091 um2, no wider than the strip
            jx::CARRY $strip CUT 1 $xk $yv
            jx::R metal2 [expr {$xk-0.195}] [expr {$yv-0.185}] [expr {$xk+0.195}] [expr {$yv+0.185}]   ;# M2.d: 0.144 um2, low
            jx::CARRY $strip CUT 2 $xk $yv
        }
        # gate (gp, gn), the RF node: the PCell's two gate bars (Metal1 along
        # the whole width, every finger contacted), a via1 at the outer end
        # of each, Metal2 out over the ring to the foot of its line.
        # Metal1 alone is about 1 ohm a varactor; a Metal2 strap along the
        # bars measured 1.7 fF to vtune, a bar widened to 0.34 um 8.0 fF in all.
        # The kit's bars (0.16 um) are recorded, not drawn; each strap ends
        # where the pad below covers it.
        set xo [expr {$xm + $s*($hgv + 0.25)}]     ;# pad's outer end, 0.18 from the ring's side
        set xv [expr {$xm + $s*($hgv + 0.095)}]    ;# via1 centre
        set half [expr {$sv / 2.0}]
        foreach sy {-1 1} {
            set yg [expr {$yv + $sy*0.72}]         ;# gate bar centre
            jx::CARRY [list tank var [expr {$half*$spread}] +x] KIT metal1 [expr {$xm - $hgv}] [expr {$yg-0.08}] [expr {$xm + $hgv}] [expr {$yg+0.08}]
            jx::R metal1 [expr {$xv - $s*0.145}] [expr {$yg-0.105}] $xo [expr {$yg+0.105}]
            jx::CARRY [list tank var $half [expr {$s < 0 ? "down" : "up"}]] CUT 1 $xv $yg
            jx::CARRY [list tank var $half +x] R metal2 [expr {$xv - $s*0.145}] [expr {$yg-0.105}] [expr {$xm + $s*($hgv + 0.57)}] [expr {$yg+0.105}]
        }
        # a Metal2 + Metal3 pad 1.66 um high from past the last vtune pad to
        # the line: 0.35 ohm where two 0.21 um straps would give 2.7. The
        # Metal3 + Metal4 at the line's foot lies inside the line.
        jx::CARRY [list tank var $sv +x] CUTS 2 3 [expr {$xm + $s*($hgv + 0.51)}] [expr {$yv-0.765}] [expr {$s*($xln(gp) + 0.5)}] [expr {$yv+0.765}]
        jx::CUTS 3 4 [expr {$s*$xln(gp) - 0.5}] [expr {$yv-0.765}] [expr {$s*$xln(gp) + 0.5}] [expr {$yv+0.765}]
        set foot(gp,$s) [expr {$yv - 0.825}]
        # ring tie: the outer side of the ring down to the vss track (Metal4)
        set xr [expr {$xm + $s*($hgv + 0.51)}]
        set yr4 [expr {$yv - 1.5}]
        jx::R metal1 [expr {$xr-0.08}] $yr4 [expr {$xr+0.08}] [expr {$yv-0.6}]
        jx::VIA 1 4 $xr $yr4 0.2 0.1
        jx::R metal4 [expr {$xr-0.15}] $yss [expr {$xr+0.15}] $yr4
        jx::VIA 3 4 $xr $yss 0.2 0.1
        lappend tx(vss) $xr
    }
    # vtune strap across both varactors on Metal3, through the gap between
    # them to a stack at x = 0, down on Metal5 and over to xvt at yj
    # The strap also carries the tank's current from xmp to xmn, gathered
    # and shed along each varactor.
    set xve [expr {$xva + $hgv + 0.15}]   ;# via2 endcap 0.055
    set xvi [expr {$xva - $hgv}]
    jx::CARRY [list tank var [expr {$sv*$spread}] +x] R metal3 [expr {-$xve}] [expr {$yv-0.1}] [expr {-$xvi}] [expr {$yv+0.1}]
    jx::CARRY [list tank var $sv +x] R metal3 [expr {-$xvi}] [expr {$yv-0.1}] $xvi [expr {$yv+0.1}]
    jx::CARRY [list tank var [expr {$sv*$spread}] +x] R metal3 $xvi [expr {$yv-0.1}] $xve [expr {$yv+0.1}]
    jx::VIA 3 5 0 $yv 0.2 0.1
    jx::R metal5 -0.3 [expr {$yj-0.15}] 0.3 $yv
    jx::R metal5 -0.3 [expr {$yj-0.15}] [expr {$xvt+0.3}] [expr {$yj+0.15}]
    # at xvt: TopVia1 up to the TopMetal1 riser from xcvt's top plate, via4
    # down to the Metal4 pin drop
    jx::R metal5 [expr {$xvt-0.41}] [expr {$yj-0.41}] [expr {$xvt+0.41}] [expr {$yj+0.41}]
    jx::R via5 [expr {$xvt-0.31}] [expr {$yj-0.31}] [expr {$xvt+0.31}] [expr {$yj+0.31}]
    jx::R metal6 [expr {$xvt-0.82}] $ytc [expr {$xvt+0.82}] [expr {$yj+0.82}]
    jx::VIA 4 5 $xvt $yj 0.2 0.1
    jx::R metal4 [expr {$xvt-0.15}] 0 [expr {$xvt+0.15}] $yj
    set botpin(vtune) $xvt

    # ============================================================ bank units
    # switches in rows on the axis, caps in the columns; d and e leave the
    # drain and source bars on Metal2 + Metal3 pads 3.9 um high beside the
    # switch (0.1 ohm) to the foot of their lines
    foreach u {a b c} yr [list $ya $yb $yc] {
        set c $cu($u)
        set h [expr {$c/2.0}]
        set xg $xsp($u)
        set su $share(unit_$u)
        set unit    [list tank unit_$u $su +x]
        set fingers [list tank unit_$u [expr {$su*$spread}] +x]
        set m [jx::MOS xm_$u $sw_w $sw_l $sw_nf 0 $yr $xg $sw_dc $sw_dy [list tank unit_$u $su]]
        jx::PLACE [jx::DEV cap_cmim w $c l $c] xcp_$u [expr {-$xcol}] $ycap($u)
        jx::PLACE [jx::DEV cap_cmim w $c l $c] xcn_$u $xcol $ycap($u)
        set top [dict get $m top]
        set bot [dict get $m bot]
        # d: the drain bar 0.8 high (Metal3 over it stops 0.21 short of the
        # gate riser), then the pad out left to the line; the bar's Metal2
        # left of xr3 lies under the Metal3, the joiners fill the gap
        set xr3 [expr {[lindex [dict get $m sxs] 0] - 0.1 - 0.21}]
        jx::R metal2 [dict get $m dx0] [expr {$top+0.25}] $xr3 [expr {$top+1.05}]
        jx::CARRY $fingers R metal2 $xr3 [expr {$top+0.25}] [dict get $m dx1] [expr {$top+1.05}]
        jx::CARRY $unit CUTS 2 3 [expr {-$sw_hw - 0.1}] [expr {$top+0.31}] [expr {$xr3-0.06}] [expr {$top+0.99}]
        jx::CARRY $unit CUTS 2 3 [expr {-$xln($u) - 0.5}] [expr {$yr-1.14}] [expr {-$sw_hw - 0.6}] [expr {$top+0.99}]
        foreach layer {metal2 metal3} {
            jx::CARRY $unit R $layer [expr {-$sw_hw - 0.54}] [expr {$top+0.25}] [expr {-$sw_hw - 0.16}] [expr {$top+1.05}]
        }
        # e: the source bar 0.8 high, Metal2 + Metal3 out right, the pad to the line
        set sx1 [dict get $m sx1]
        jx::CARRY $fingers CUTS 2 3 [expr {[dict get $m sx0]+0.06}] [expr {$bot-0.99}] $sx1 [expr {$bot-0.31}]
        jx::CARRY $unit CUTS 2 3 $sx1 [expr {$bot-0.99}] [expr {$sw_hw + 0.1}] [expr {$bot-0.31}]
        jx::CARRY $unit CUTS 2 3 [expr {$sw_hw + 0.6}] [expr {$bot-0.99}] [expr {$xln($u) + 0.5}] [expr {$yr+1.14}]
        foreach layer {metal2 metal3} {
            jx::CARRY $unit R $layer [expr {$sw_hw + 0.16}] [expr {$bot-1.05}] [expr {$sw_hw + 0.54}] [expr {$bot-0.25}]
        }
        # pads to lines: Metal3 + Metal4 inside the line's foot
        foreach s {-1 1} {
            jx::CUTS 3 4 [expr {$s*$xln($u) - 0.5}] [expr {$yr-1.14}] [expr {$s*$xln($u) + 0.5}] [expr {$yr+1.14}]
            set foot($u,$s) [expr {$yr - 1.2}]
        }
        # gate: via3 at the spine
        jx::VIA 3 4 $xg [dict get $m gy] 0.2 0.05
        set spine($u) [list $xg [dict get $m gy]]
        # switch rings tied to the ring above on Metal1
        if {$u ne "c"} {
            set ynext [expr {$u eq "a" ? $yb : $yc}]
            foreach s {-1 1} {
                jx::R metal1 [expr {$s*($sw_hw-0.48)-0.1}] $yr [expr {$s*($sw_hw-0.48)+0.1}] $ynext
            }
        }
        # tp / tn straps on TopMetal1
        set ht [expr {$h - 0.2}]
        jx::CARRY $unit R metal6 [expr {-$xbi}] [expr {$ycap($u)-$ht}] [expr {-$xcol}] [expr {$ycap($u)+$ht}]
        jx::CARRY $unit R metal6 $xcol [expr {$ycap($u)-$ht}] $xbi [expr {$ycap($u)+$ht}]
        lappend nets [list xbank_xu${u}_d metal2 -8.0 [expr {$top+0.5}]]
        lappend nets [list xbank_xu${u}_e metal2 8.0 [expr {$bot-0.5}]]
        lappend nets [list xbank_xu${u}_gg metal3 $xg [dict get $m gy]]
    }
    set htv [expr {$cc/2.0 - 0.2}]
    jx::CARRY [list tank var $sv +x] R metal6 [expr {-$xbi}] [expr {$ycap(gp)-$htv}] [expr {-$xcol}] [expr {$ycap(gp)+$htv}]
    jx::CARRY [list tank var $sv +x] R metal6 $xcol [expr {$ycap(gp)-$htv}] $xbi [expr {$ycap(gp)+$htv}]
    # buses (TopMetal1), in pieces from tap to tap
    set ybb [expr {$ycap(gp) - $htv}]
    set below 0.0
    foreach y0 [list $ybb $ycap(gp) $ycap(a) $ycap(b) $ycap(c)] \
            y1 [list $ycap(gp) $ycap(a) $ycap(b) $ycap(c) $ytop] \
            tap {{} var unit_a unit_b unit_c} {
        if {$tap ne {}} {
            set below [expr {$below + $share($tap)}]
        }
        jx::CARRY [list tank bus $below -y] R metal6 [expr {-$xbo}] $y0 [expr {-$xbi}] $y1
        jx::CARRY [list tank bus $below +y] R metal6 $xbi $y0 $xbo $y1
    }

    # ============================================================ lines
    # each cap's bottom plate down to its device: Metal3 to Metal5, 1.4 um,
    # from its foot to the plate's height, and a Metal5 tab into the plate;
    # below the foot a Metal4 drop to a Metal3 jog over to its rppd (bias)
    array set node {a,-1 d_a a,1 e_a b,-1 d_b b,1 e_b c,-1 d_c c,1 e_c gp,-1 gp gp,1 gn}
    foreach u {gp a b c} {
        set cw [expr {$u eq "gp" ? $cc : $cu($u)}]
        set xin [expr {$xcol - $cw/2.0 - 0.6}]    ;# the plate's inner edge
        set branch [expr {$u eq "gp" ? "var" : "unit_$u"}]
        foreach s {-1 1} {
            set x0 [expr {$s*$xln($u)}]
            set yt [expr {$ycap($u) + 1.0}]
            jx::CARRY [list tank $branch $share($branch) [expr {$s < 0 ? "-y" : "+y"}]] \
                CUTS 3 5 [expr {$x0 - $wln/2.0 + 0.06}] [expr {$foot($u,$s) + 0.06}] \
                         [expr {$x0 + $wln/2.0 - 0.06}] [expr {$yt - 0.06}]
            jx::CARRY [list tank $branch $share($branch) +x] R metal5 $x0 [expr {$yt - 2.0}] [expr {$s*($xin + 0.3)}] $yt
            # bias drop
            set n $node($u,$s)
            lassign $land($n) lx ly
            set yg $yjog($u)
            jx::R metal4 [expr {$x0-0.2}] [expr {$yg-0.2}] [expr {$x0+0.2}] [expr {$foot($u,$s)+0.1}]
            jx::VIA 3 4 $x0 $yg 0.2 0.1
            jx::R metal3 $x0 [expr {$yg-0.2}] $lx [expr {$yg+0.2}]
            jx::VIA 3 4 $lx $yg 0.2 0.1
            jx::R metal4 [expr {$lx-0.2}] $ly [expr {$lx+0.2}] $yg
        }
    }
    # gate spines: Metal4 down to ylo, over to the column, down onto it
    foreach u {a b c} {
        lassign $spine($u) sx sy
        lassign $land(gg_$u) lx ly
        jx::R metal4 [expr {$sx-0.15}] [expr {$ylo-0.15}] [expr {$sx+0.15}] $sy
        jx::R metal4 $sx [expr {$ylo-0.15}] $lx [expr {$ylo+0.15}]
        jx::R metal4 [expr {$lx-0.15}] $ly [expr {$lx+0.15}] [expr {$ylo+0.15}]
    }

    # ============================================================ tracks
    array set tlab {s0 xbank_s0 s1 xbank_s1 g0 xbank_g0 g1 xbank_g1 vg xvar_vg vss {}}
    foreach net {s0 s1 g0 g1 vg vss} {
        set yt $ty($net)
        set xl [tcl::mathfunc::min {*}$tx($net)]
        set xr [tcl::mathfunc::max {*}$tx($net)]
        jx::R metal3 [expr {$xl-0.2}] [expr {$yt-0.2}] [expr {$xr+0.2}] [expr {$yt+0.2}]
        if {$tlab($net) ne {}} { lappend nets [list $tlab($net) metal3 [expr {($xl+$xr)/2.0}] $yt] }
    }
    # vddd along the bottom
    set xl [tcl::mathfunc::min {*}$vddd_x]
    set xr [tcl::mathfunc::max {*}$vddd_x]
    jx::R metal3 [expr {$xl-0.2}] 0.3 [expr {$xr+0.2}] 0.7
    set botpin(vddd) 1.5
    jx::R metal3 1.2 0 1.8 0.7
    # vss down to its port on Metal4
    set botpin(vss) -3.0
    jx::R metal4 -3.15 0 -2.85 [expr {$yss+0.15}]
    jx::VIA 3 4 -3.0 $yss 0.2 0.1

    # ============================================================ labels and ports
    select clear
    jx::EXTBLOCK
    jx::LBL tp metal6 [expr {-$xbo}] [expr {$ytop-1.0}] [expr {-$xbi}] $ytop 1
    jx::LBL tn metal6 $xbi [expr {$ytop-1.0}] $xbo $ytop 1
    array set plyr {b0 metal2 b1 metal2 vtune metal4 vdd metal2 vddd metal3 vss metal4}
    array set pw {b0 0.15 b1 0.15 vtune 0.15 vdd 0.15 vddd 0.3 vss 0.15}
    foreach n {b0 b1 vtune vdd vddd vss} {
        set px $botpin($n)
        jx::LBL $n $plyr($n) [expr {$px-$pw($n)}] 0 [expr {$px+$pw($n)}] 0.3 1
    }
    foreach l $nets {
        lassign $l name layer x y
        jx::LBL $name $layer $x $y $x $y
    }
    jx::LBL xvar_gp metal2 [expr {-$xln(gp)}] $yv [expr {-$xln(gp)}] $yv
    jx::LBL xvar_gn metal2 $xln(gp) $yv $xln(gp) $yv
    select clear
    return [list [expr {-$xbo}] 0 $xbo $ytop [expr {$yrow + 1.0}] $ybb]
}

# ===========================================================================
# junex_core: pair over bank over tail, on one tank axis
# ===========================================================================
# junex_pair sits on top, at the edge that faces the coil, between the cap
# columns of junex_bank; junex_tail is below junex_bank. The bank's bias
# pins leave through a channel between junex_bank and junex_tail; side
# spines join the supplies of both.

proc draw_junex_core {gds} {
    draw_junex_pair_tail
    lassign [draw_junex_bank 26.9] - - xbo bvtop ybase ybus
    set xbi [expr {$xbo - 4.0}]

    # placement
    set ybv   19.0      ;# bank bottom; the tail's top edge is at 11.85
    set ypair [expr {$ybv + $ybase + 6.9}]   ;# the pair's tail bar on the rows' top
    set xl   [expr {-$xbo}]   ;# core left edge (the bank's)
    set xr   [expr {max(30.0, $xbo)}]   ;# core right edge, past the tail's 26.8
    set ytop  [expr {$ybv + $bvtop}]
    set t1    [expr {$ybv - 1.6}]   ;# channel tracks, Metal3
    set t2    [expr {$ybv - 3.2}]
    set t3    [expr {$ybv - 4.8}]

    jx::CELL junex_core
    jx::PLACE junex_tail xtl 0 0
    jx::PLACE junex_bank xbv 0 $ybv
    jx::PLACE junex_pair xpr 0 $ypair

    # bank pins into the channel: {net layer x half-width track}
    set pins {
        {b0    2 -12.62 0.15 t1 left}
        {vss   4  -3.00 0.15 t2 left}
        {vdd   2  -5.50 0.15 t3 left}
        {vddd  3   1.50 0.30 t3 right}
        {vtune 4   8.00 0.15 t2 right}
        {b1    2  12.62 0.15 t1 right}
    }
    set width(b0) 0.5; set width(b1) 0.5; set width(vtune) 0.5
    set width(vss) 1.0; set width(vdd) 1.0; set width(vddd) 1.0
    set end(b0) $xl; set end(vss) -17.75; set end(vdd) -19.75
    set end(vddd) 29.0; set end(vtune) $xr; set end(b1) $xr
    foreach pin $pins {
        lassign $pin net layer x hw track side
        set y [set $track]
        set h [expr {$width($net) / 2.0}]
        jx::R metal$layer [expr {$x - $hw}] $y [expr {$x + $hw}] [expr {$ybv + 0.3}]
        if {$layer == 2} {
            jx::STACK 2 3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        } elseif {$layer == 4} {
            jx::STACK 3 4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        }
        if {$side eq "left"} {
            jx::R metal3 $end($net) [expr {$y - $h}] [expr {$x + $hw}] [expr {$y + $h}]
        } else {
            jx::R metal3 [expr {$x - $hw}] [expr {$y - $h}] $end($net) [expr {$y + $h}]
        }
    }

    # left spines: vss on Metal4, vdd on Metal2, down to the tail's bottom buses
    jx::R metal4 -18.25 -38.2 -17.25 [expr {$t2 + 0.5}]
    jx::STACK 3 4 -18.25 [expr {$t2 - 0.5}] -17.25 [expr {$t2 + 0.5}]
    jx::R metal4 -18.25 -38.2 -12.35 -37.5
    jx::R metal2 -20.25 -39.4 -19.25 [expr {$t3 + 0.5}]
    jx::STACK 2 3 -20.25 [expr {$t3 - 0.5}] -19.25 [expr {$t3 + 0.5}]
    jx::STACK 2 3 -20.25 -39.4 -19.25 -38.4
    jx::R metal3 -20.25 -38.9 -12.35 -38.4

    # right spine: vddd on Metal5, from the channel to the tail's vddd pin below it
    jx::R metal5 28.5 -40.6 29.5 [expr {$t3 + 0.5}]
    jx::STACK 3 5 28.5 [expr {$t3 - 0.5}] 29.5 [expr {$t3 + 0.5}]
    jx::R metal2 11.02 -40.6 11.38 -38.5
    jx::STACK 2 3 10.95 -40.6 11.45 -40.0
    jx::R metal3 10.95 -40.6 29.5 -40.0
    jx::STACK 3 5 28.5 -40.6 29.5 -39.6

    # iref and vbn out to the right edge
    jx::R metal2 26.3 7.31 $xr 7.61
    jx::R metal4 26.4 -25.0 $xr -24.4

    # tail and vbb: TopMetal2 lines from the tail cell's pads across the bank
    # to the pair's (3.0 and 2.2 um wide, 0.3 and 0.4 ohm)
    jx::R metal7 -1.5 -6.9 1.5 [expr {$ypair - 4.65}]
    jx::R metal7 -10.6 -6.9 -8.4 [expr {$ypair - 4.0}]

    # TopMetal2 over the tp/tn buses, joined all along: a third of the
    # TopMetal1 bus's resistance
    foreach sx {-1 1} {
        jx::OVERLAY 6 7 [expr {$sx * $xbi}] [expr {$ybv + $ybus}] [expr {$sx * $xbo}] $ytop
    }

    # ports: tp ap an tn on the top edge (ap and an on the feed's straps),
    # the rest on metal of this cell
    jx::LBL tp metal6 -$xbo [expr {$ytop - 1.0}] -$xbi $ytop 1
    jx::LBL tn metal6 $xbi [expr {$ytop - 1.0}] $xbo $ytop 1
    foreach {net x0 x1} {ap -9.5 -5.5 an 5.5 9.5} {
        jx::R metal6 $x0 [expr {$ytop - 1.0}] $x1 $ytop
        jx::LBL $net metal6 $x0 [expr {$ytop - 1.0}] $x1 $ytop 1
    }
    jx::LBL vtune metal3 [expr {$xr - 0.5}] [expr {$t2 - 0.25}] $xr [expr {$t2 + 0.25}] 1
    jx::LBL b0 metal3 $xl [expr {$t1 - 0.25}] [expr {$xl + 0.5}] [expr {$t1 + 0.25}] 1
    jx::LBL b1 metal3 [expr {$xr - 0.5}] [expr {$t1 - 0.25}] $xr [expr {$t1 + 0.25}] 1
    jx::R metal2 11.97 -38.9 12.33 -38.5
    jx::LBL en metal2 11.97 -38.9 12.33 -38.5 1
    jx::LBL iref metal2 [expr {$xr - 0.5}] 7.31 $xr 7.61 1
    jx::LBL vbn metal4 [expr {$xr - 0.5}] -25.0 $xr -24.4 1
    jx::LBL vdd metal2 -20.25 -30.0 -19.25 -29.0 1
    jx::LBL vddd metal5 28.5 -30.0 29.5 -29.0 1
    jx::LBL vss metal4 -18.25 -30.0 -17.25 -29.0 1

    # the tail emitter, labelled here for the benches' probe v(xdut.xcore.et),
    # on the tail cell's Metal2 strap from xqt's emitters down to xrt
    jx::R metal2 -1.0 -13.8 1.0 -13.3
    jx::LBL et metal2 -1.0 -13.8 1.0 -13.3
    select clear

    select top cell
    puts "junex_core bbox (um): [box values]"
    file mkdir [file dirname $gds]
    gds write $gds
    jx::WRITE_LINES [file rootname $gds].lines
}

# ---------------------------------------------------------------------------
# run: magic -dnull -noconsole -rcfile <kit magicrc> layout/junex_core.tcl
# ---------------------------------------------------------------------------
set root [file normalize [file join [file dirname [info script]] ..]]
draw_junex_core [file join $root build layout junex_core.gds]
quit -noprompt
