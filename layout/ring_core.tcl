# ==============================================================================
# ring_core.tcl   Ring core layout, drawn in Magic
# ==============================================================================

# ------------------------------------------------------------------------------
# Device sizes, as in the ring core schematic (w and nf are totals)
# ------------------------------------------------------------------------------

set size {
    diode      {w 10    l 0.35  nf 2}
    cross      {w 2     l 0.35  nf 1}
    pair       {w 16    l 0.15  nf 4}
    tail       {w 48    l 1     nf 12}
    injector   {w 1     l 0.25  nf 2}
    inj_res    {l 4.2}
    inj_cap    {w 10    l 10}
    vtail_cap  {w 16    l 16}
}

# ------------------------------------------------------------------------------
# Drawing helpers, in um
# ------------------------------------------------------------------------------

proc g {v} { format %.3f [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

# Wires and squares are snapped at their centre line, so that their width stays exact
proc hwire {layer y x1 x2 w} { set y [g $y]; rect $layer $x1 [expr {$y - $w/2.0}] $x2 [expr {$y + $w/2.0}] }
proc vwire {layer x y1 y2 w} { set x [g $x]; rect $layer [expr {$x - $w/2.0}] $y1 [expr {$x + $w/2.0}] $y2 }

# Manhattan path through points, each segment extended by half the width
proc path {layer w args} {
    set h [expr {$w / 2.0}]
    set args [lmap v $args {g $v}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} { break }
        rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
                    [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
    }
}

proc square {layer x y side} {
    lassign [list [g $x] [g $y]] x y
    set h [expr {$side / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Minimum contacts and the metals they join; pads of metal3 and metal4 are
# 0.5 um square to meet the minimum area
set cut {
    mcon {0.17 li m1}
    via1 {0.26 m1 m2}
    via2 {0.28 m2 m3}
    via3 {0.32 m3 m4}
}

proc via {name x y {shape sq}} {
    lassign [list [g $x] [g $y]] x y
    lassign [dict get $::cut $name] side lo hi
    set pad [expr {$side + ($name eq "via1" ? 0.06 : 0.12)}]
    foreach metal [list $lo $hi] {
        set w $pad
        set h $pad
        if {$metal in {m3 m4} && $pad < 0.5} { set w 0.5; set h 0.5 }
        if {$shape eq "v"} {
            if {$metal eq $lo} { set w $side } else { set h $side }
        }
        rect $metal [expr {$x - $w/2.0}] [expr {$y - $h/2.0}] [expr {$x + $w/2.0}] [expr {$y + $h/2.0}]
    }
    square $name $x $y $side
}

# Via stack from metal lo to metal hi
proc stack {lo hi x y} {
    set order {m1 via1 m2 via2 m3 via3 m4}
    set i [lsearch $order $lo]
    set j [lsearch $order $hi]
    for {set k [expr {$i + 1}]} {$k < $j} {incr k 2} { via [lindex $order $k] $x $y }
}

# ------------------------------------------------------------------------------
# Device generation and contact positions
# ------------------------------------------------------------------------------

# Generates a device cell and reads its contacts back from the saved view: S/D
# strips (tall mcon), gate pads (small mcon), MIM top contact, resistor ends.
# The cell is flattened where it is placed, so that DRC sees every device
# with its wiring.
proc device {model args} {
    set edit [cellname list self]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model {*}$args]
    load $cell
    save $cell
    if {$edit ne ""} { load $edit }
    set mos [string match *fet* $model]
    set geom [dict create cell $cell sd {} sdy {} pads {} bbox {} top {} ends {}]
    set section ""
    set xs {}
    set ys {}
    set fh [open $cell.mag]
    foreach line [split [read $fh] \n] {
        if {[regexp {^<< (\S+) >>} $line -> section]} { continue }
        if {![regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} { continue }
        lassign [list [expr {$a * 0.005}] [expr {$b * 0.005}] [expr {$c * 0.005}] [expr {$d * 0.005}]] a b c d
        if {$section ne "checkpaint"} { lappend xs $a $c; lappend ys $b $d }
        set cx [expr {($a + $c) / 2.0}]
        set cy [expr {($b + $d) / 2.0}]
        switch $section {
            viali {
                if {!$mos} { continue }
                if {$d - $b > 0.3} {
                    dict lappend geom sd $cx
                    dict set geom sdy [list $b $d]
                } else {
                    dict lappend geom pads [list $cx $cy]
                }
            }
            mimcapcontact { dict set geom top [list $a $b $c $d] }
            xpolycontact  { dict lappend geom ends [list $cx $cy] }
        }
    }
    close $fh
    dict set geom sd [lsort -real [dict get $geom sd]]
    dict set geom bbox [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                             [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
    return $geom
}

# Places a device with its diffusion centre (or its bbox centre) at x y,
# orientation 0, h (mirrored) or 90
proc place {geom x y {orient 0}} {
    set x  [g $x]
    set oy [g [expr {$y - [centre_y $geom]}]]
    box values ${x}um ${oy}um ${x}um ${oy}um
    getcell [dict get $geom cell] $orient child 0 0
    flatten -doinplace
    select clear
    return [list $x $oy [expr {$orient eq "h" ? -1 : 1}]]
}

proc centre_y {geom} {
    if {[dict get $geom sdy] ne ""} {
        lassign [dict get $geom sdy] lo hi
    } else {
        lassign [dict get $geom bbox] - lo - hi
    }
    return [expr {($lo + $hi) / 2.0}]
}

# Left and right extent of a device from its origin
proc extent {geom orient} {
    lassign [dict get $geom bbox] x1 - x2 -
    if {$orient eq "h"} { return [list [expr {-$x2}] [expr {-$x1}]] }
    return [list $x1 $x2]
}

# Strips, pads and strip height of a placed device
proc sd_x {at geom i} {
    lassign $at ox oy s
    return [expr {$ox + $s * [lindex [dict get $geom sd] $i]}]
}
proc pad_xy {at geom i} {
    lassign $at ox oy s
    lassign [lindex [lsort -real -index 0 [dict get $geom pads]] $i] x y
    return [list [expr {$ox + $s * $x}] [expr {$oy + $y}]]
}
proc sd_y {at geom} {
    lassign $at ox oy s
    lassign [dict get $geom sdy] lo hi
    return [list [expr {$oy + $lo}] [expr {$oy + $hi}]]
}

# Cuts the metal1 of a placed device's strip back to a window y1 y2, keeping
# the contacts there with their enclosure; the local interconnect strip stays
# whole. The metal1 the generator runs along each strip would otherwise face
# its neighbour over the full finger width.
proc trim {at geom k y1 y2} {
    set sx [sd_x $at $geom $k]
    lassign [sd_y $at $geom] lo hi
    foreach {a b} [list [expr {$lo - 0.1}] $y1 $y2 [expr {$hi + 0.1}]] {
        if {$b - $a < 0.005} { continue }
        box values [g [expr {$sx - 0.13}]]um [g $a]um [g [expr {$sx + 0.13}]]um [g $b]um
        erase m1
    }
    rect m1 [expr {$sx - 0.115}] [expr {$y1 - 0.06}] [expr {$sx + 0.115}] [expr {$y2 + 0.06}]
}

# Origins of devices laid out left to right from x0
proc row_x {x0 items gap} {
    set out {}
    set x $x0
    foreach {geom orient} $items {
        lassign [extent $geom $orient] lo hi
        lappend out [expr {$x - $lo}]
        set x [expr {$x - $lo + $hi + $gap}]
    }
    return $out
}

# Width of a row of devices
proc row_width {items gap} {
    set w 0
    foreach {geom orient} $items {
        lassign [extent $geom $orient] lo hi
        set w [expr {$w + $hi - $lo + $gap}]
    }
    return [expr {$w - $gap}]
}

# Device bbox size and placed extents
proc box_w     {geom} { lassign [dict get $geom bbox] a b c d; expr {$c - $a} }
proc box_h     {geom} { lassign [dict get $geom bbox] a b c d; expr {$d - $b} }
proc box_at {at geom {key bbox}} {
    lassign $at ox oy s
    lassign [dict get $geom $key] a b c d
    set xa [expr {$ox + $s * $a}]
    set xc [expr {$ox + $s * $c}]
    list [expr {min($xa, $xc)}] [expr {$oy + $b}] [expr {max($xa, $xc)}] [expr {$oy + $d}]
}

# Tap ring, p (substrate) or n (well), through contact centres x1 y1 x2 y2;
# its metal1 contacts stop short of the corners, where the generator's own
# overlap and break the contact spacing
proc ring {type x1 y1 x2 y2} {
    set params [dict merge $::sky130::ruleset [dict create \
        plus_diff_type [expr {$type eq "p" ? "psd" : "nsd"}] \
        plus_contact_type [expr {$type eq "p" ? "psc" : "nsc"}] \
        sub_type [expr {$type eq "p" ? "psub" : "nwell"}]]]
    if {$type eq "n"} { dict set params guard_sub_surround 0.18 }
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    box values [g $cx]um [g $cy]um [g $cx]um [g $cy]um
    sky130::guard_ring [g [expr {$x2 - $x1}]] [g [expr {$y2 - $y1}]] $params
    foreach y [list $y1 $y2] { hwire mcon $y [expr {$x1 + 0.3}] [expr {$x2 - 0.3}] 0.17 }
    foreach x [list $x1 $x2] { vwire mcon $x [expr {$y1 + 0.3}] [expr {$y2 - 0.3}] 0.17 }
    hwire m1 $y1 [expr {$x1 - 0.15}] [expr {$x2 + 0.15}] 0.3
    hwire m1 $y2 [expr {$x1 - 0.15}] [expr {$x2 + 0.15}] 0.3
    vwire m1 $x1 $y1 $y2 0.3
    vwire m1 $x2 $y1 $y2 0.3
}

# ------------------------------------------------------------------------------
# Stage cell
# ------------------------------------------------------------------------------

# The stage is drawn as stage 1 sits: its inner edge, facing the other stage of
# its row, at x 0 and the tail band below y 0. The link pads lie in a channel
# along the bottom edge, at the points that pads gives in this frame, and the
# tail pad at x tailx. The pair row, the load row and the supply rail follow
# upwards, with the injector capacitor and the injector on the outer side. Each
# output rises in one straight column from its pad to the top edge, op on
# metal3 and on on metal4, so that the two lie on different metals.
proc stage {name sizes pads tailx} {
    set gap   0.35
    set clear 0.55
    set rail  0.48

    foreach part {diode cross pair injector} {
        set nf($part) [dict get $sizes $part nf]
        set wf($part) [expr {[dict get $sizes $part w] / double($nf($part))}]
        set l($part)  [dict get $sizes $part l]
    }
    if {$nf(pair) % 2} { error "pair nf must be even: the pair is drawn in two-finger units" }
    foreach pin {op on inp inn} { lassign [dict get $pads $pin] px($pin) py($pin) }

    # Devices, per-finger widths. Every gate of the rows is contacted at the
    # bottom, and the b units of the pair one row lower, so that both gate bars
    # run below the pair; the short b bar then lies along the ring and the a
    # bar, which spans the row, above it.
    set lift [expr {[dict get $::sky130::ruleset gate_to_polycont] + 0.8}]
    set diode  [device pfet_01v8_lvt w $wf(diode) l $l(diode) nf $nf(diode) guard 0 topc 0 botc 1]
    set cross  [device pfet_01v8_lvt w $wf(cross) l $l(cross) nf $nf(cross) guard 0 topc 0 botc 1]
    set pdummy [device pfet_01v8_lvt w $wf(diode) l $l(diode) nf 1 guard 0 topc 0 botc 1]
    set unita  [device nfet_01v8_lvt w $wf(pair) l $l(pair) nf 2 guard 0 topc 0 botc 1 min_allc 0]
    set unitb  [device nfet_01v8_lvt w $wf(pair) l $l(pair) nf 2 guard 0 topc 0 botc 1 min_allc 0 gate_to_polycont $lift]
    set ndummy [device nfet_01v8_lvt w $wf(pair) l $l(pair) nf 1 guard 0 topc 0 botc 1]
    set inj    [device nfet_01v8 w $wf(injector) l $l(injector) nf $nf(injector) guard 0 topc 1 botc 0 min_allc 0]
    set res    [device res_high_po_0p35 w 0.35 l [dict get $sizes inj_res l] guard 0]
    set cinj   [device cap_mim_m3_1 w [dict get $sizes inj_cap w] l [dict get $sizes inj_cap l]]

    cellname create $name
    load $name

    # Pair row: dummies at the ends, units a b b a a b ... from the left
    set units {}
    for {set i 0} {$i < $nf(pair) / 2} {incr i} {
        lappend units {*}[expr {$i % 2 ? "b a" : "a b"}]
    }
    set nitems [list $ndummy 0]
    foreach u $units { lappend nitems [set unit$u] 0 }
    lappend nitems $ndummy h

    # Load row: dummy, diode a, cross a, cross b, diode b, dummy, halves mirrored
    set pitems [list $pdummy 0 $diode 0 $cross 0 $cross h $diode h $pdummy h]

    # Both rows share one x extent from the inner edge
    set nw [row_width $nitems $gap]
    set pw [row_width $pitems $gap]
    set inner [expr {max($nw, $pw)}]
    set rx1 0.3
    set rx2 [expr {$rx1 + $inner + 2 * $clear}]
    set xc  [expr {($rx1 + $rx2) / 2.0}]
    foreach pin {op on inp inn} {
        if {$px($pin) < $rx1 + 1.0 || $px($pin) > $rx2 - 0.5} { error "pad $pin at x $px($pin) is outside the rows" }
    }

    # Gate pad drops and strip half-heights
    foreach part {unita unitb diode cross pdummy ndummy} {
        set geom [set $part]
        set drop($part) [expr {[centre_y $geom] - [lindex [lindex [dict get $geom pads] 0] 1]}]
        lassign [dict get $geom sdy] lo hi
        set half($part) [expr {($hi - $lo) / 2.0}]
    }

    # --------------------------------------------------------------------------
    # Pair row
    # --------------------------------------------------------------------------

    set top_pad [tcl::mathfunc::max $py(op) $py(on) $py(inp) $py(inn)]
    set nry1 [expr {$top_pad + 0.6}]
    set nyc  [expr {$nry1 + 0.55 + $drop(unitb)}]
    set xs   [row_x [expr {$xc - $nw / 2.0}] $nitems $gap]
    set at   {}
    foreach {geom orient} $nitems xo $xs { lappend at [place $geom $xo $nyc $orient] }

    set ntr(op) [expr {$nyc - 1.5}]
    set ntr(on) [expr {$nyc + 0.5}]
    set tb      [expr {$nyc + $half(unitb) + 0.35}]

    # Units: the centre strip to on (a) or op (b), the outer ones up to the
    # tail bar, so that each output sees one drain per two fingers
    set xa {}
    set xb {}
    set drains(on) {}
    set drains(op) {}
    set srcs {}
    set i 1
    foreach u $units {
        set here [lindex $at $i]
        set geom [set unit$u]
        set net [expr {$u eq "a" ? "on" : "op"}]
        set dx [sd_x $here $geom 1]
        trim $here $geom 1 [expr {$ntr($net) - 0.25}] [expr {$ntr($net) + 0.25}]
        via via1 $dx $ntr($net)
        lappend drains($net) $dx
        lassign [sd_y $here $geom] slo shi
        foreach k {0 2} {
            set sx [sd_x $here $geom $k]
            trim $here $geom $k [expr {$shi - 0.45}] $shi
            vwire m1 $sx [expr {$shi - 0.2}] [expr {$tb + 0.115}] 0.23
            lappend srcs $sx
        }
        lassign [pad_xy $here $geom 0] p0 bar($u)
        lassign [pad_xy $here $geom 1] p1 -
        rect poly [expr {$p0 - 0.165}] [expr {$bar($u) - 0.165}] [expr {$p1 + 0.165}] [expr {$bar($u) + 0.165}]
        rect li   [expr {$p0 - 0.165}] [expr {$bar($u) - 0.085}] [expr {$p1 + 0.165}] [expr {$bar($u) + 0.085}]
        lappend x$u $p0 $p1
        incr i
    }
    hwire m1 $tb [expr {[tcl::mathfunc::min {*}$srcs] - 0.115}] [expr {[tcl::mathfunc::max {*}$srcs] + 0.115}] 0.23

    # Gate bars, b below a, each fed from its pad by a metal3 stub; the via
    # stack sits a little below the bar to clear the source strips above it.
    # The links reach the inp pads on metal4 and the inn pads on metal3.
    foreach {u pin} {a inp b inn} {
        set lo [expr {min([tcl::mathfunc::min {*}[set x$u]] - 0.15, $px($pin) - 0.2)}]
        set hi [expr {max([tcl::mathfunc::max {*}[set x$u]] + 0.15, $px($pin) + 0.2)}]
        hwire m1 $bar($u) $lo $hi 0.23
        set fy [expr {$bar($u) - 0.05}]
        vwire m3 $px($pin) [expr {$py($pin) - 0.15}] $fy 0.3
        stack m1 m3 $px($pin) $fy
    }

    # Drain tracks as wide as the via pads on them, so that no notch opens
    # between two pads
    foreach net {on op} {
        hwire m2 $ntr($net) [expr {min([tcl::mathfunc::min {*}$drains($net)], $px($net)) - 0.2}] \
                            [expr {max([tcl::mathfunc::max {*}$drains($net)], $px($net)) + 0.2}] 0.4
    }
    via via2 $px(op) $ntr(op)
    stack m2 m4 $px(on) $ntr(on)

    # Dummies: gate, drain and source to the ring
    foreach k {0 end} {
        set here [lindex $at $k]
        lassign [pad_xy $here $ndummy 0] dpx dpy
        set s0 [sd_x $here $ndummy 0]
        set s1 [sd_x $here $ndummy 1]
        lassign [sd_y $here $ndummy] ylo yhi
        vwire m1 $s0 [expr {$ylo + 0.2}] $dpy 0.23
        vwire m1 $s1 [expr {$ylo + 0.2}] $dpy 0.23
        hwire m1 $dpy [expr {min($s0, $s1) - 0.115}] [expr {max($s0, $s1) + 0.115}] 0.23
        set edge [expr {$k eq 0 ? $rx1 : $rx2}]
        hwire m1 $nyc $edge [expr {$k eq 0 ? min($s0, $s1) : max($s0, $s1)}] 0.3
    }

    set nry2 [expr {$tb + 0.16 + 0.14 + 0.15 + 0.01}]
    ring p $rx1 $nry1 $rx2 $nry2

    # --------------------------------------------------------------------------
    # Load row
    # --------------------------------------------------------------------------

    set pry1 [expr {$nry2 + 0.085 + 0.9 + 0.085}]
    set pyc  [expr {$pry1 + 0.45 + $drop(diode)}]
    set xs   [row_x [expr {$xc - $pw / 2.0}] $pitems $gap]
    set pat  {}
    foreach {geom orient} $pitems xo $xs { lappend pat [place $geom $xo $pyc $orient] }
    lassign $pat pdl dpa cxa cxb dpb pdr
    set pry2 [expr {$pyc + $half(diode) + 0.5}]

    # Tracks: op low, on high, which the short cross drain reaches by metal1
    set ptr(op) [expr {$pyc - 0.5}]
    set ptr(on) [expr {$pyc + 1.6}]

    # Drains to on (a half) or op (b half), sources up to the ring; the diode
    # loads take their drains on the odd strips, one per two fingers
    set ldr(on) {}
    set ldr(op) {}
    foreach here [list $dpa $cxa $cxb $dpb] geom [list $diode $cross $cross $diode] net {on on op op} odd {1 0 0 1} {
        lassign [sd_y $here $geom] slo shi
        set n [llength [dict get $geom sd]]
        for {set k 0} {$k < $n} {incr k} {
            set sx [sd_x $here $geom $k]
            if {($k + $odd) % 2} {
                trim $here $geom $k [expr {$shi - 0.45}] $shi
                vwire m1 $sx [expr {$shi - 0.2}] $pry2 0.23
            } elseif {$ptr($net) > $shi - 0.25} {
                trim $here $geom $k [expr {$shi - 0.45}] $shi
                vwire m1 $sx [expr {$shi - 0.2}] [expr {$ptr($net) + 0.16}] 0.23
                via via1 $sx $ptr($net)
                lappend ldr($net) $sx
            } else {
                trim $here $geom $k [expr {$ptr($net) - 0.25}] [expr {$ptr($net) + 0.25}]
                via via1 $sx $ptr($net)
                lappend ldr($net) $sx
            }
        }
    }

    # Diode loads: gate pads joined below the row and to the drain strip in
    # local interconnect
    foreach here [list $dpa $dpb] net {on op} {
        set gx {}
        set by [lindex [pad_xy $here $diode 0] 1]
        lassign [sd_y $here $diode] ylo yhi
        for {set k 1} {$k < [llength [dict get $diode sd]]} {incr k 2} {
            set sx [sd_x $here $diode $k]
            rect li [expr {$sx - 0.085}] $by [expr {$sx + 0.085}] [expr {$ylo + 0.1}]
            lappend gx $sx
        }
        for {set k 0} {$k < $nf(diode)} {incr k} { lappend gx [lindex [pad_xy $here $diode $k] 0] }
        set glo [tcl::mathfunc::min {*}$gx]
        set ghi [tcl::mathfunc::max {*}$gx]
        rect li [expr {$glo - 0.165}] [expr {$by - 0.085}] [expr {$ghi + 0.165}] [expr {$by + 0.085}]
        hwire m1 $by [expr {$glo - 0.115}] [expr {$ghi + 0.115}] 0.23
        set dbar($net) [list [expr {$ghi + 0.115}] $by]
    }

    # Cross-coupled loads: gate a from the op track by a metal2 stub, gate b
    # from the on diode's gate bar by metal1 below the row, clear of the op
    # wiring
    lassign [pad_xy $cxa $cross 0] gax gay
    via via1 $gax $gay
    vwire m2 $gax $gay $ptr(op) 0.3
    lappend ldr(op) $gax
    lassign [pad_xy $cxb $cross 0] gbx gby
    lassign $dbar(on) onx ony
    path m1 0.23 $gbx $gby $gbx $ony $onx $ony

    # Load tracks
    foreach net {on op} {
        hwire m2 $ptr($net) [expr {min([tcl::mathfunc::min {*}$ldr($net)], $px($net)) - 0.2}] \
                            [expr {max([tcl::mathfunc::max {*}$ldr($net)], $px($net)) + 0.2}] 0.4
    }
    via via2 $px(op) $ptr(op)
    stack m2 m4 $px(on) $ptr(on)

    # Load dummies: everything to vdd
    foreach here [list $pdl $pdr] k {0 1} {
        lassign [pad_xy $here $pdummy 0] dpx dpy
        lassign [sd_y $here $pdummy] ylo yhi
        set s0 [sd_x $here $pdummy 0]
        set s1 [sd_x $here $pdummy 1]
        vwire m1 $s0 [expr {$ylo + 0.2}] $dpy 0.23
        vwire m1 $s1 [expr {$ylo + 0.2}] $dpy 0.23
        hwire m1 $dpy [expr {min($s0, $s1) - 0.115}] [expr {max($s0, $s1) + 0.115}] 0.23
        set edge [expr {$k ? $rx2 : $rx1}]
        hwire m1 $pyc $edge [expr {$k ? max($s0, $s1) : min($s0, $s1)}] 0.3
    }

    rect nwell [expr {$rx1 - 0.4}] [expr {$pry1 - 0.4}] [expr {$rx2 + 0.4}] [expr {$pry2 + 0.4}]
    ring n $rx1 $pry1 $rx2 $pry2
    set H [expr {$pry2 + 0.24}]

    # Output columns; the op pad's via serves the link of stage 1 leaving it
    # downwards, the inp pad's the link of stage 0 arriving on metal4
    vwire m3 $px(op) [expr {$py(op) - 0.15}] $H 0.3
    vwire m4 $px(on) [expr {$py(on) - 0.15}] $H 0.3
    via via3 $px(op) $py(op)
    via via3 $px(inp) $py(inp)

    # --------------------------------------------------------------------------
    # Injector capacitor and injector, on the outer side
    # --------------------------------------------------------------------------

    # The capacitor's plate, 0.2 um inside its cell, keeps 1.84 um from the op
    # column's metal3, 0.5 um more than the rules ask, and the capacitor lies as
    # high as the metal3 of the injector's via stacks allows, partly under the
    # injector. The top plate takes the tail from the pair side on metal4, and
    # the bottom-plate strip on the outer edge the injector drain.
    set ex   [tcl::mathfunc::max {*}[lmap p [dict get $res ends] {expr {abs([lindex $p 1])}}]]
    set rlen [box_h $res]
    set ry   [expr {$H - $rail - 0.6}]
    set jy   [expr {$ry - 0.8}]
    set my   [expr {$jy - 2.3}]
    set gy   [expr {$my - [centre_y $inj] + [lindex [lindex [dict get $inj pads] 0] 1]}]
    set iry2 [expr {$gy + 0.7}]
    set ctop [expr {min($jy - 0.25, $iry2 + 0.25) - 1.34 + 0.2 - 0.05}]
    set cx1  [expr {$px(op) + 0.25 + 1.34 + 0.55 - 0.2}]
    set atc  [place $cinj [expr {$cx1 - [lindex [dict get $cinj bbox] 0]}] [expr {$ctop - [box_h $cinj] / 2.0}] 0]
    lassign [box_at $atc $cinj] cx1 cy1 cx2 cy2
    lassign [box_at $atc $cinj top] tx1 ty1 tx2 ty2
    if {$tb < $ty1 + 0.5 || $tb > $ty2 - 0.5} { error "tail bar misses the capacitor top plate" }

    # Tail: out of the ring on metal2 at both ends of the bar, inwards to the
    # tail pad and outwards to metal4 clear of the plate, then onto it
    set sl [tcl::mathfunc::min {*}$srcs]
    set sr [tcl::mathfunc::max {*}$srcs]
    set tp(x) $tailx
    set tp(y) $tb
    via via1 $sl $tb
    hwire m2 $tb $tp(x) $sl 0.3
    stack m2 m3 $tp(x) $tb
    set tj [expr {($px(on) + $px(op)) / 2.0}]
    via via1 $sr $tb
    hwire m2 $tb $sr $tj 0.3
    stack m2 m4 $tj $tb
    hwire m4 $tb $tj [expr {$tx1 + 0.5}] 0.5

    # Injector drain resistor along the supply rail
    set W    [expr {$cx2 + 0.8}]
    set rxc  [expr {$cx2 - 0.6 - $rlen / 2.0}]
    place $res $rxc $ry 90
    set rl   [expr {$rxc - $ex}]
    set rr   [expr {$rxc + $ex}]
    vwire m1 $rl $ry $H 0.3

    # Injector below the resistor's outer end: gate pads joined, drains on a
    # metal2 bar, sources down to the ring
    set mx   [expr {$rr - 0.6 - [lindex [dict get $inj sd] end]}]
    set atm  [place $inj $mx $my 0]
    lassign [sd_y $atm $inj] mlo mhi
    set dy   [expr {($mlo + $mhi) / 2.0}]
    set idrains {}
    set isources {}
    for {set k 0} {$k < [llength [dict get $inj sd]]} {incr k} {
        lappend [expr {$k % 2 ? "isources" : "idrains"}] [sd_x $atm $inj $k]
    }
    set ipads {}
    for {set k 0} {$k < $nf(injector)} {incr k} { lappend ipads [lindex [pad_xy $atm $inj $k] 0] }
    set gx   [expr {([lindex $ipads 0] + [lindex $ipads end]) / 2.0}]
    set p0 [expr {[lindex $ipads 0] - 0.165}]
    set p1 [expr {[lindex $ipads end] + 0.165}]
    rect poly $p0 [expr {$gy - 0.165}] $p1 [expr {$gy + 0.165}]
    rect li   $p0 [expr {$gy - 0.085}] $p1 [expr {$gy + 0.085}]
    hwire m1 $gy [expr {$p0 + 0.02}] [expr {$p1 - 0.02}] 0.23
    foreach dx $idrains { via via1 $dx $dy }
    hwire m2 $dy [expr {[lindex $idrains 0] - 0.16}] $rr 0.32
    set iry1 [expr {$mlo - 0.6}]
    set irx1 [expr {[tcl::mathfunc::min {*}$idrains {*}$isources] - 0.9}]
    set irx2 [expr {$rr + 0.6}]
    foreach sx $isources { vwire m1 $sx $mlo $iry1 0.23 }
    ring p $irx1 $iry1 $irx2 $iry2

    # Drain node: up the resistor's end column, and down on metal4 to the
    # bottom-plate strip
    set sx [expr {$cx2 - 0.26}]
    path m2 0.3 $rr $dy $rr $jy
    via via1 $rr $jy
    path m1 0.3 $rr $jy $rr $ry
    hwire m1 $jy $rr $sx 0.3
    stack m1 m4 $sx $jy
    vwire m4 $sx [expr {$cy2 - 0.5}] $jy 0.5

    # Injector gate out of the ring on metal2, then metal4 to the top edge
    vwire m1 $gx $gy [expr {$gy + 0.2}] 0.23
    via via1 $gx [expr {$gy + 0.2}]
    set gc [expr {$irx1 - 0.5}]
    path m2 0.3 $gx [expr {$gy + 0.2}] $gx [expr {$iry2 + 0.5}] $gc [expr {$iry2 + 0.5}]
    stack m2 m4 $gc [expr {$iry2 + 0.5}]
    vwire m4 $gc [expr {$iry2 + 0.5}] $H 0.3

    # --------------------------------------------------------------------------
    # Supplies: vdd rail along the top edge, vss strap on the outer edge
    # --------------------------------------------------------------------------

    hwire m1 [expr {$H - $rail / 2.0}] 0 $W $rail
    set vs [expr {$W - 0.35}]
    set arm [expr {($nry1 + $nry2) / 2.0}]
    vwire m1 $vs $arm [expr {($iry1 + $iry2) / 2.0}] 0.4
    hwire m1 $arm $rx2 $vs 0.4
    hwire m1 [expr {($iry1 + $iry2) / 2.0}] $irx2 $vs 0.4

    return [dict create W $W H $H tail [list $tp(x) $tp(y)] g $gc op $px(op) on $px(on) \
                vss [list $vs $arm [expr {($iry1 + $iry2) / 2.0}]] cap_bottom $cy1 \
                columns [list op [expr {$H - $py(op) + 0.15}] on [expr {$H - $py(on) + 0.15}]]]
}
# ------------------------------------------------------------------------------
# Tail array: the four tail devices common-centroid in rows of two-finger units
# ------------------------------------------------------------------------------

# Rows, devices and the array's height, before anything is drawn
proc tail_plan {sizes} {
    set nf [dict get $sizes tail nf]
    set wf [expr {[dict get $sizes tail w] / double($nf)}]
    set l  [dict get $sizes tail l]
    if {$nf % 2} { error "tail nf must be even: the tails are drawn in two-finger units" }
    set u [expr {$nf / 2}]
    # Three rows fit between the stage rows best
    set rows 0
    foreach r {3 2 4 6 1} {
        if {$u % $r == 0 && ($u / $r) % 2 == 0} { set rows $r; break }
    }
    if {!$rows} { error "tail nf $nf gives no common-centroid row pattern" }
    if {$u / $rows != 2} { error "tail nf $nf: the column pattern is drawn for two units a tail in each row" }

    set unit  [device nfet_01v8 w $wf l $l nf 2 guard 0 topc 1 botc 0]
    set dummy [device nfet_01v8 w $wf l $l nf 1 guard 0 topc 1 botc 0]
    lassign [dict get $unit sdy] lo hi
    set half  [expr {($hi - $lo) / 2.0}]
    set lift  [expr {[lindex [lindex [dict get $unit pads] 0] 1] - [centre_y $unit]}]
    set pitch 5.0
    set below [expr {$half + 0.35 + 0.115 + 0.16 + 0.15}]
    set above [expr {$lift + 0.165 + 0.3 + 0.15}]
    set height [expr {($rows - 1) * $pitch + $below + $above}]
    return [dict create rows $rows order {0 3 2 1 1 2 3 0} shield {{1 2} {2 3}} unit $unit dummy $dummy half $half \
                upitch [expr {[box_w $unit] + 0.35}] \
                lift $lift pitch $pitch below $below above $above \
                outer [expr {$height / 2.0 + 0.15}]]
}

# Every row holds the units in the same order, a palindrome of two columns a
# tail, so that each tail owns two columns mirrored about the array centre and
# all four centroids fall on it. Neighbouring columns hold tails a quarter
# period apart, never k and k + 2. A tail's units are joined by a metal2
# column over its own drain strips, with the source strips of the units on
# either side between it and the next column; the sources go down to a vss bar
# under each row. Draws in the edit cell centred on xm ym. Each column runs
# from its lowest to its highest drain via and on to the height that levels
# gives for its tail (a row and an offset from its centre), where the tail's
# join will cross to its other column.
proc tail_array {plan xm ym levels clear} {
    dict with plan {}
    set gap 0.35

    set items [list $dummy 0]
    foreach t $order { lappend items $unit 0 }
    lappend items $dummy h
    set width [row_width $items $gap]
    set xs [row_x [expr {$xm - $width / 2.0}] $items $gap]
    set rx1 [expr {$xm - $width / 2.0 - 0.55}]
    set rx2 [expr {$xm + $width / 2.0 + 0.55}]
    set y0  [expr {$ym - (($rows - 1) * $pitch + $above - $below) / 2.0}]
    set yb  [expr {$y0 - $below}]
    set yt  [expr {$y0 + ($rows - 1) * $pitch + $above}]

    set geo [dict create]
    set ycs {}
    for {set r 0} {$r < $rows} {incr r} {
        set yc [expr {$y0 + $r * $pitch}]
        lappend ycs $yc
        set vb [expr {$yc - $half - 0.35}]
        set at {}
        foreach {geom orient} $items xo $xs { lappend at [place $geom $xo $yc $orient] }

        # Units: the drain strip to its column at the row centre, sources down
        # to the vss bar, each strip's metal1 only where it is wired
        set pads {}
        set dx {}
        foreach here [lrange $at 1 end-1] {
            lassign [sd_y $here $unit] slo shi
            trim $here $unit 1 [expr {$yc - 0.25}] [expr {$yc + 0.25}]
            via via1 [sd_x $here $unit 1] $yc
            lappend dx [sd_x $here $unit 1]
            foreach k {0 2} {
                trim $here $unit $k $slo [expr {$slo + 0.45}]
                vwire m1 [sd_x $here $unit $k] [expr {$slo + 0.2}] $vb 0.23
            }
            lappend pads {*}[lmap i {0 1} {lindex [pad_xy $here $unit $i] 0}]
            set py [lindex [pad_xy $here $unit 0] 1]
        }
        hwire m1 $vb $rx1 $rx2 0.23
        set plo [expr {[tcl::mathfunc::min {*}$pads] - 0.15}]
        set phi [expr {[tcl::mathfunc::max {*}$pads] + 0.15}]
        hwire m1 $py $plo $phi 0.23

        # Dummies: gate, drain and source to the vss bar
        foreach k {0 end} {
            set here [lindex $at $k]
            lassign [pad_xy $here $dummy 0] px dy
            lassign [sd_y $here $dummy] slo shi
            set s0 [sd_x $here $dummy 0]
            set s1 [sd_x $here $dummy 1]
            vwire m1 $s0 $vb $dy 0.23
            vwire m1 $s1 $vb $dy 0.23
            hwire m1 $dy [expr {min($s0, $s1) - 0.115}] [expr {max($s0, $s1) + 0.115}] 0.23
        }
        dict set geo bar $r $py
        dict lappend geo vss $vb
        dict set geo gx [lindex [lsort -real $pads] end]
    }

    # Tail columns, narrower than the via pads on them
    foreach {t spec} $levels {
        lassign $spec r off
        dict set geo level $t [expr {[lindex $ycs $r] + $off}]
    }
    set cols [dict create]
    foreach t $order x $dx {
        set y [dict get $geo level $t]
        set lo [expr {min([lindex $ycs 0], $y)}]
        set hi [expr {max([lindex $ycs end], $y)}]
        vwire m2 $x $lo $hi 0.14
        dict lappend cols $t $x
        dict set reach $x [list $lo $hi]
    }
    dict set geo columns $cols

    # vss shields on metal2 between the neighbouring columns that shield names,
    # the length of their overlap, tied to each vss bar they cross, where its
    # metal1 pad is merged with the two source risers beside it. A shield
    # stops below each point of clear (x, y), where a tail drops onto its join
    # from above.
    foreach t1 [lrange $order 0 end-1] t2 [lrange $order 1 end] x1 [lrange $dx 0 end-1] x2 [lrange $dx 1 end] {
        if {$t1 == $t2 || [lsearch $shield [list $t1 $t2]] < 0 && [lsearch $shield [list $t2 $t1]] < 0} { continue }
        set x [expr {($x1 + $x2) / 2.0}]
        lassign [dict get $reach $x1] lo1 hi1
        lassign [dict get $reach $x2] lo2 hi2
        set lo [expr {max($lo1, $lo2) - 0.4}]
        set hi [expr {min($hi1, $hi2) + 0.4}]
        set bars [lmap y [dict get $geo vss] {expr {$y > $lo - 0.6 && $y < $hi ? $y : [continue]}}]
        set lo [expr {min($lo, [tcl::mathfunc::min {*}$bars])}]
        foreach {cx cy} $clear {
            if {abs($cx - $x) < 0.01} { set hi [expr {min($hi, $cy - 0.55)}] }
        }
        vwire m2 $x $lo $hi 0.14
        foreach y $bars {
            rect m1 [expr {$x - 0.45}] [expr {$y - 0.16}] [expr {$x + 0.45}] [expr {$y + 0.16}]
            via via1 $x $y
        }
    }

    # Gate join on metal2 beyond the last drain, vtail taken out at the middle row
    set gx [dict get $geo gx]
    set gys {}
    for {set r 0} {$r < $rows} {incr r} {
        set y [dict get $geo bar $r]
        via via1 $gx $y
        lappend gys $y
    }
    vwire m2 $gx [lindex $gys 0] [lindex $gys end] 0.3
    dict set geo vtail [list $gx [lindex $gys [expr {$rows / 2}]]]

    ring p $rx1 $yb $rx2 $yt
    dict set geo ring [list $rx1 $yb $rx2 $yt]
    dict set geo rows $ycs
    return $geo
}
# ------------------------------------------------------------------------------
# Top-level wiring
# ------------------------------------------------------------------------------

# Wire from a point through layer-point pairs, x y layer x y layer x y ...;
# a via joins each change of metal; returns its length
proc wire {x y args} {
    set len 0
    set prev ""
    foreach {layer nx ny} $args {
        path $layer 0.3 $x $y $nx $ny
        if {$prev ne "" && $prev ne $layer} { stack m3 m4 $x $y }
        set len [expr {$len + abs($nx - $x) + abs($ny - $y)}]
        lassign [list $nx $ny $layer] x y prev
    }
    return $len
}

# Port on a piece of its metal drawn in the top cell, where the label needs it
proc pin {name layer x y index} {
    square $layer $x $y 0.3
    box values [g $x]um [g $y]um [g $x]um [g $y]um
    label $name c $layer
    port make $index
}

# Points given from the core centre, moved to the cell's frame
proc core {args} {
    set out {}
    foreach {x y} $args { lappend out [expr {$x + $::X0}] [expr {$y + $::Y0}] }
    return $out
}

# A wire given from the core centre as x y layer x y ...; returns its length
proc route {pts} {
    set moved [core {*}[lrange $pts 0 1]]
    foreach {layer x y} [lrange $pts 2 end] { lappend moved $layer {*}[core $x $y] }
    wire {*}$moved
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Stages 0 and 1 above, 3 and 2 below. The stage cell is mirrored for each, so
# that the four pad channels meet at the core centre; the tails and the vtail
# capacitor fill the band between the rows, which every link crosses once.
set plan [tail_plan $size]
set vcap [device cap_mim_m3_1 w [dict get $size vtail_cap w] l [dict get $size vtail_cap l]]
set B    [expr {max([dict get $plan outer] + 0.2, [box_h $vcap] / 2.0 + 0.1)}]

# Link pads in the quadrant of stage 1, from the core centre. The inputs lie on
# the diagonal, at an x equal to the op pads' height, and the outputs further
# out, so that every link is 2a + 2s + 1.6 long without a bump; s keeps the op
# and on links of a stage apart where they run side by side.
set eps 0.5
set s   1.6
set g2  3.0
set a   [expr {$B + $eps}]
set X(op)  [expr {$a + 2 * $s + 0.8}]
set Y(op)  $a
set X(on)  [expr {$a + $s + 0.8}]
set Y(on)  [expr {$a + $s}]
set X(inp) $a
set Y(inp) [expr {$a + 0.8}]
set X(inn) [expr {$a + $s}]
set Y(inn) [expr {$a + $s + 0.8}]
set pads {}
foreach pin {op on inp inn} { dict set pads $pin [list [expr {$X($pin) - $g2}] [expr {$Y($pin) - $B}]] }

# Tail pads half way between two unit boundaries of the array, so that each
# tail reaches its join, which lies between units, by an equal step
set up  [dict get $plan upitch]
set tpx [expr {1.5 * $up}]
set st [stage ring_stage $size $pads [expr {$tpx - $g2}]]
set W  [dict get $st W]
set H  [dict get $st H]
if {$B + [dict get $st cap_bottom] < [box_h $vcap] / 2.0 - 0.2 + 1.34} { error "injector capacitors too close to the vtail capacitor" }

# Core outline: supply straps at the outer edges, and on the right the vtail
# capacitor
set vx1 [expr {$X(op) + 0.25 + 1.34 - 0.2 + 0.05}]
set vx2 [expr {$vx1 + [box_w $vcap]}]
set xl  [expr {-($g2 + $W + 0.8)}]
set xr  [expr {max($g2 + $W + 0.8, $vx2 + 0.3)}]
set X0  [expr {-$xl}]
set Y0  [expr {$B + $H}]
set xw  [expr {$xr - $xl}]
set yh  [expr {2 * $Y0}]

cellname create ring_core
load ring_core

foreach k {0 1 2 3} orient {h 0 v 180} sx {-1 1 1 -1} sy {1 1 -1 -1} {
    set fx($k) $sx
    set fy($k) $sy
    lassign [core [expr {$sx * $g2}] [expr {$sy * $B}]] ox oy
    box values [g $ox]um [g $oy]um [g $ox]um [g $oy]um
    getcell ring_stage $orient child 0 0
    identify stage$k
    select clear
}

# A point of a stage's own frame, from the core centre
proc at {k x y} {
    list [expr {$::fx($k) * ($::g2 + $x)}] [expr {$::fy($k) * ($::B + $y)}]
}

# ------------------------------------------------------------------------------
# Tails in the band
# ------------------------------------------------------------------------------

# Each tail crosses from one of its columns to the other at a height of its
# own, so that no two joins run side by side. The outermost pair (tail 0) is
# joined above the top drain vias and the next (tail 3) below the bottom ones,
# where no other column reaches. The inner pairs are joined between row
# centres, tail 1 below the top one and tail 2 below the middle one, so that
# only tail 2 crosses another tail's columns, twice. The pads sit over the
# columns of tail 2, which takes its route at its column's bottom via; tails 0
# and 3 drop straight onto their joins, and tail 1 steps half a unit pitch
# inwards to drop over the source strips between two units. Every route
# crosses the channel's on link on metal3 and its op link on metal4.
set yj [expr {$a - 0.8}]
lassign [dict get $st tail] tpx tpy
lassign [core 0 0] xm ym
if {[dict get $plan rows] != 3} { error "the tail joins are placed for three rows" }
set tail  [tail_array $plan $xm $ym {0 {2 1.4} 1 {2 -1.4} 2 {1 -1.4} 3 {0 -1.4}} \
               [list [expr {$xm + 0.5 * $up}] [expr {$ym + [dict get $plan pitch] - 1.4}]]]
set level [dict get $tail level]
dict set level 2 [lindex [dict get $tail rows] 0]

set troute {}
foreach k {0 1 2 3} {
    lassign [at $k $tpx $tpy] px py
    set yv [expr {$fy($k) * ($Y(op) + 0.8)}]
    set yl [expr {$fy($k) * $yj}]
    set yk [expr {[dict get $level $k] - $ym}]
    if {$k != 1} {
        lappend troute $k [list $px $py m3 $px $yv m4 $px $yk]
        dict set drop $k $px
    } else {
        set jx [expr {$px - $fx($k) * 0.5 * $up}]
        lappend troute $k [list $px $py m3 $px $yv m4 $px $yl m4 $jx $yl m4 $jx $yk]
        dict set drop $k $jx
    }
}
set tlen {}
foreach {k pts} $troute {
    lappend tlen [route $pts]
    lassign $pts px py - - yv
    lassign [core $px [expr {($py + $yv) / 2.0}]] lx ly
    box values [g $lx]um [g $ly]um [g $lx]um [g $ly]um
    label tail$k c m3
}

# Tail 2's route lands on its column's bottom via
lassign [core [dict get $drop 2] 0] cx -
stack m2 m4 $cx [dict get $level 2]
set level [dict get $tail level]

# Joins from column to column, on metal3 but for tail 2's, which crosses the
# columns of tail 1 on metal4 to halve the overlap capacitance. Tail 0 passes
# the vertical links, which lie on metal4 at the inner x and on metal3 at the
# outer x above the centre, and turns to metal4 half way between them.
set lmid [expr {($X(inp) + $X(inn)) / 2.0}]
set jlen {}
foreach k {0 1 2 3} {
    set y  [dict get $level $k]
    set xs [lsort -real [dict get $tail columns $k]]
    if {$k == 2} {
        set dx [lindex $xs 0]
    } else {
        set dx [expr {[dict get $drop $k] + $xm}]
        stack m3 m4 $dx $y
    }
    set x1 [expr {min([lindex $xs 0], $dx)}]
    set x2 [expr {max([lindex $xs end], $dx)}]
    if {$k == 0} {
        set xa [expr {$xm - $lmid}]
        set xb [expr {$xm + $lmid}]
        if {[lindex $xs 0] > $xa || [lindex $xs end] < $xb} { error "tail 0 columns inside the links" }
        hwire m3 $y $xa $xb 0.3
        hwire m4 $y $x1 $xa 0.3
        hwire m4 $y $xb $x2 0.3
        foreach x [list $xa $xb] { via via3 $x $y }
        foreach x $xs { stack m2 m4 $x $y }
    } elseif {$k == 2} {
        hwire m4 $y $x1 $x2 0.3
        foreach x $xs { stack m2 m4 $x $y }
    } else {
        hwire m3 $y $x1 $x2 0.3
        foreach x $xs { via via2 $x $y }
    }
    lappend jlen [expr {$x2 - $x1}]
}

# ------------------------------------------------------------------------------
# vtail capacitor, right of the tails in the band
# ------------------------------------------------------------------------------

# Its plate keeps 1.34 um from the metal3 of the op pads, and the gate join
# reaches the top plate on metal4 from a via stack as far from the plate.
lassign [core $vx1 0] cvx cvy
set atv [place $vcap [expr {$cvx - [lindex [dict get $vcap bbox] 0]}] $cvy 0]
lassign [box_at $atv $vcap top] vt1 vty1 vt2 vty2
lassign [dict get $tail vtail] gjx vy
set vs  [expr {$cvx + 0.2 - 1.34 - 0.25 - 0.05}]
if {$vy < $vty1 + 0.5 || $vy > $vty2 - 0.5} { error "vtail line misses the capacitor plate" }
hwire m2 $vy $gjx $vs 0.3
stack m2 m4 $vs $vy
hwire m4 $vy $vs [expr {$vt1 + 0.6}] 0.5

# ------------------------------------------------------------------------------
# Ring links
# ------------------------------------------------------------------------------

# Horizontal links (0 to 1, 2 to 3) run in the pad channels; the vertical ones
# cross the band, 1 to 2 right of the centre and the crossed 3 to 0 left of it,
# stepping over in the band's margins. Where a stage's two links run side by
# side they lie on different metals: across the channels op on metal3 and on
# on metal4, across the band each pair changes metal half way, so that both
# links see the same of each over the tails. Where two links of one metal
# cross, one changes metal for the crossing.
set ox  $X(op)
set onx $X(on)
set ix  $X(inp)
set nx  $X(inn)
set links [list \
    op0 [list [expr {-$ox}] $Y(op) m3 $ix $Y(op) m4 $ix $Y(inp)] \
    on0 [list [expr {-$onx}] $Y(on) m4 $nx $Y(on) m3 $nx $Y(inn)] \
    op1 [list $ox $Y(op) m4 $ox $yj m3 $ix $yj m4 $ix 0 m3 $ix [expr {-$yj - 0.1}] \
              m4 $ix [expr {-$Y(inp)}]] \
    on1 [list $onx $Y(on) m4 $onx [expr {$Y(on) - 0.8}] m4 $nx [expr {$Y(on) - 0.8}] \
              m4 $nx [expr {$yj - 0.8}] m3 $nx 0 m4 $nx [expr {-$Y(inp) + 0.1}] m3 $nx [expr {-$Y(inn)}]] \
    op2 [list $ox [expr {-$Y(op)}] m3 [expr {-$ix}] [expr {-$Y(op)}] m4 [expr {-$ix}] [expr {-$Y(inp)}]] \
    on2 [list $onx [expr {-$Y(on)}] m4 [expr {-$nx}] [expr {-$Y(on)}] m3 [expr {-$nx}] [expr {-$Y(inn)}]] \
    on3 [list [expr {-$onx}] [expr {-$Y(on)}] m4 [expr {-$onx}] [expr {-$yj}] m4 [expr {-$ix}] [expr {-$yj}] \
              m3 [expr {-$ix}] 0 m4 [expr {-$ix}] $Y(inp)] \
    op3 [list [expr {-$ox}] [expr {-$Y(op)}] m3 [expr {-$nx}] [expr {-$Y(op)}] m3 [expr {-$nx}] [expr {-$yj + 0.7}] \
              m4 [expr {-$nx}] 0 m3 [expr {-$nx}] [expr {$yj + 0.1}] m4 [expr {-$nx}] [expr {$Y(inp) - 0.1}] \
              m3 [expr {-$nx}] $Y(inn)]]
set len {}
foreach {name pts} $links { lappend len $name [route $pts] }
set lens [lmap {n v} $len {set v}]
if {[tcl::mathfunc::max {*}$lens] - [tcl::mathfunc::min {*}$lens] > 0.001} { error "ring links differ: $len" }

# ------------------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------------------

# vss straps over the stages' own outer straps and vdd straps beside them, the
# length of the core; the tail ring joins the vss straps in the band.
lassign [dict get $st vss] svx svy1 svy2
set sx  [expr {$g2 + $svx}]
set dx  [expr {$g2 + $W + 0.4}]
foreach side {-1 1} {
    lassign [core [expr {$side * $sx}] [expr {-$Y0}]] x1 y1
    lassign [core [expr {$side * $sx}] $Y0] x2 y2
    vwire m2 $x1 $y1 $y2 0.4
    lassign [core [expr {$side * $dx}] [expr {-$Y0}]] x1 y1
    lassign [core [expr {$side * $dx}] $Y0] x2 y2
    vwire m2 $x1 $y1 $y2 0.6
    foreach row {-1 1} {
        foreach y [list $svy1 $svy2] {
            lassign [core [expr {$side * $sx}] [expr {$row * ($B + $y)}]] px py
            via via1 $px $py
        }
        lassign [core [expr {$side * ($g2 + $W - 0.2)}] [expr {$row * ($Y0 - 0.24)}]] r1 ry
        lassign [core [expr {$side * ($dx + 0.3)}] [expr {$row * ($Y0 - 0.24)}]] r2 -
        hwire m1 $ry $r1 $r2 0.48
        if {$side > 0} {
            lassign [core [expr {-$g2 - 0.2}] 0] b1 -
            lassign [core [expr {$g2 + 0.2}] 0] b2 -
            hwire m1 $ry $b1 $b2 0.48
        }
        foreach d {-0.1 0.1} {
            lassign [core [expr {$side * $dx}] [expr {$row * ($Y0 - 0.24) + $d}]] px py
            via via1 $px $py
        }
    }
}
lassign [dict get $tail ring] trx1 try1 trx2 try2
set tmid [expr {($try1 + $try2) / 2.0}]
lassign [core [expr {-$sx}] 0] lx -
lassign [core $sx 0] rx -

# The vtail capacitor's bottom plate joins the right arm beyond the straps,
# through the bare metal3 outside its plate
lassign [box_at $atv $vcap] vb1 - vb2 -
set vbx [expr {$vb2 - 1.0}]
hwire m1 $tmid $lx $trx1 0.4
hwire m1 $tmid $trx2 $vbx 0.4
foreach x [list $lx $rx] { via via1 $x $tmid }
stack m1 m3 $vbx $tmid

# ------------------------------------------------------------------------------
# Ports, in the order of the schematic
# ------------------------------------------------------------------------------

set i 1
lassign [core [expr {-$dx}] 0] x y
pin vdd m2 $x $y $i
lassign [core [expr {-$sx}] [expr {$B + ($svy1 + $svy2) / 2.0}]] x y
pin vss m2 $x $y [incr i]
pin vtail m4 [expr {$vs + 0.6}] $vy [incr i]
foreach k {0 1 2 3} {
    lassign [core {*}[at $k [dict get $st g] [expr {$H - 0.2}]]] x y
    pin g$k m4 $x $y [incr i]
}
foreach k {0 1 2 3} {
    foreach pin {op on} layer {m3 m4} {
        lassign [core {*}[at $k [dict get $st $pin] [expr {$H - 0.2}]]] x y
        pin $pin$k $layer $x $y [incr i]
    }
}

puts "ring_core: [g $xw] x [g $yh] um"
puts "ring_core: ring links [lmap {n v} $len {format "%s %.2f" $n $v}] um"
puts "ring_core: output columns, tapped at the edge, [lmap {n v} [dict get $st columns] {format "%s %.2f" $n $v}] um"
puts "ring_core: tail routes [lmap v $tlen {format %.2f $v}] um, joins [lmap v $jlen {format %.2f $v}] um"

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

foreach cell {ring_stage ring_core} { load $cell; save $cell }
gds write ring_core.gds
quit -noprompt
