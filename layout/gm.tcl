# ============================================================================
# gm.tcl    transconductor drawn from the kit's generators
# ============================================================================

# Run from the project's root with the kit's magicrc:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/gm.tcl
# The GDS goes to $GM_GDS, or build/layout/gm.gds.

if {[info exists env(GM_GDS)]} {
    set gds_path $env(GM_GDS)
} else {
    set gds_path build/layout/gm.gds
}

drc off
units microns
load gm -silent

# ----------------------------------------------------------------------------
# Drawing primitives, in um
# ----------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
               [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

# A cut box of 0.2 um leaves the 0.19 um cut. Pads and lines around it give
# the enclosures.
proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc pad {layer x y {dx 0.15} {dy 0.25}} {
    rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

# Metal1 or metal2 up to metal3
proc stack {x y {from metal1}} {
    if {$from eq "metal1"} {
        pad metal1 $x $y 0.15 0.15
        via via1 $x $y
    }
    pad metal2 $x $y
    via via2 $x $y
    pad metal3 $x $y
}

proc vline {layer x ya yb {half 0.15}} {
    rect $layer [expr {$x - $half}] [expr {min($ya, $yb) - $half}] \
                [expr {$x + $half}] [expr {max($ya, $yb) + $half}]
}

# ----------------------------------------------------------------------------
# Generated cells
# ----------------------------------------------------------------------------

# Each cell is made once and its labels read back, relative to its origin.
proc generated {model params labels} {
    global made
    set key "$model $params"
    if {![info exists made($key)]} {
        set cell [magic::gencell_makecell sg13g2::$model {*}$params]
        load $cell
        select top cell
        lassign [box values] x1 y1 x2 y2
        set made($key,box) [lmap v [list $x1 $y1 $x2 $y2] {string trimright $v um}]
        foreach label $labels {
            if {[catch {findlabel $label}]} { continue }
            lassign [box values] lx ly
            set made($key,$label) [list [string trimright $lx um] [string trimright $ly um]]
        }
        load gm
        set made($key) $cell
    }
    return $key
}

proc place {key name x y} {
    global made
    set instance [getcell $made($key) child 0 0 parent ${x}um ${y}um]
    select cell $instance
    identify $name
    select clear
}

# ----------------------------------------------------------------------------
# Elements of a row
# ----------------------------------------------------------------------------

# Pass one only measures: each element returns its width, its extent about
# the row's axis and the pins it brings out, as {net up|down dx dy ?layer?}
# from its left edge and the axis. Pass two draws it at its final place.

proc mos_key {model w l nf} {
    set params [list w $w l $l nf $nf topc 1 botc 0]
    set labels [list D S G]
    for {set k 0} {$k <= $nf} {incr k} {
        lappend labels [expr {$k % 2 ? "S$k" : "D$k"}] G$k
    }
    return [generated $model $params $labels]
}

# Strip places of a finger row, from the generator's own labels
proc strips {key nf} {
    global made
    if {$nf == 1} {
        return [list [lindex $made($key,D) 0] [lindex $made($key,S) 0]]
    }
    set x0 [lindex $made($key,D0) 0]
    set pitch [expr {[lindex $made($key,S1) 0] - $x0}]
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend xs [expr {$x0 + $k * $pitch}]
    }
    return $xs
}

proc gate_label {key nf} {
    global made
    return [expr {$nf == 1 ? $made($key,G) : $made($key,G0)}]
}

# Gate stack sits this far left of the first strip
set gate_reach 0.75

proc mos {draw x0 y0 name model w l nf drain gate source} {
    global made gate_reach
    set key [mos_key $model $w $l $nf]
    lassign $made($key,box) bx1 by1 bx2 by2
    set left [expr {$gate_reach + 0.4}]
    set origin [expr {$left - $bx1}]
    set xs [strips $key $nf]
    lassign [gate_label $key $nf] gx gy
    set gl [expr {[lindex $xs 0] - $gate_reach}]
    set pitch [expr {[lindex $xs 1] - [lindex $xs 0]}]
    set gxs {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend gxs [expr {$gx + $k * $pitch}]
    }

    # On a narrow device the strip's via sits low, clear of the gate pads.
    set sy [expr {min(0.0, $w / 2.0 - 0.45)}]
    set pins {}
    set k 0
    foreach x $xs {
        set net [expr {$k % 2 ? $source : $drain}]
        set dir [expr {$k % 2 ? "down" : "up"}]
        lappend pins [list $net $dir [expr {$origin + $x}] $sy]
        incr k
    }
    if {$l >= 0.8} {
        foreach x $gxs {
            lappend pins [list $gate up [expr {$origin + $x}] $gy]
        }
    } else {
        lappend pins [list $gate up [expr {$origin + $gl}] $gy]
    }

    if {$draw} {
        set cx [expr {$x0 + $origin}]
        place $key $name $cx $y0
        foreach x $xs {
            if {$w < 1.0} {
                rect metal1 [expr {$cx + $x - 0.15}] [expr {$y0 - 0.45}] [expr {$cx + $x + 0.15}] $y0
                rect metal2 [expr {$cx + $x - 0.1}] [expr {$y0 + $sy - 0.4}] [expr {$cx + $x + 0.1}] [expr {$y0 + $sy + 0.25}]
            }
            via via2 [expr {$cx + $x}] [expr {$y0 + $sy}]
        }

        # Gate pads: carried up to the metal2 minimum area, then each
        # brought to metal3 where the fingers are long enough to leave room
        # for a via between the strips, else strapped in metal1 to one
        # stack on the left.
        foreach x $gxs {
            rect metal2 [expr {$cx + $x - 0.115}] [expr {$y0 + $gy}] [expr {$cx + $x + 0.115}] [expr {$y0 + $gy + 0.5}]
            if {$l >= 0.8} {
                via via2 [expr {$cx + $x}] [expr {$y0 + $gy}]
                pad metal3 [expr {$cx + $x}] [expr {$y0 + $gy}] 0.15 0.15
            }
        }
        if {$l < 0.8} {
            rect metal1 [expr {$cx + $gl - 0.15}] [expr {$y0 + $gy - 0.105}] \
                        [expr {$cx + [lindex $gxs end]}] [expr {$y0 + $gy + 0.105}]
            stack [expr {$cx + $gl}] [expr {$y0 + $gy}]
        }
    }
    return [list [expr {$origin + $bx2 + 0.6}] $by1 $by2 $pins]
}

# rsil or rhigh segment, R1 at the top, R2 at the bottom
proc res {draw x0 y0 name model w l top bottom} {
    global made
    set key [generated $model [list w $w l $l bar 0 guard 0] {R1 R2}]
    lassign $made($key,box) bx1 by1 bx2 by2
    set origin [expr {0.5 - $bx1}]
    lassign $made($key,R1) x1 y1
    lassign $made($key,R2) x2 y2
    if {$draw} {
        set cx [expr {$x0 + $origin}]
        place $key $name $cx $y0
        rect metal2 [expr {$cx + $x1 - 0.15}] [expr {$y0 + $y1 - 0.1}] [expr {$cx + $x1 + 0.15}] [expr {$y0 + $y1 + 0.45}]
        rect metal2 [expr {$cx + $x2 - 0.15}] [expr {$y0 + $y2 - 0.45}] [expr {$cx + $x2 + 0.15}] [expr {$y0 + $y2 + 0.1}]
        via via2 [expr {$cx + $x1}] [expr {$y0 + $y1}]
        via via2 [expr {$cx + $x2}] [expr {$y0 + $y2}]
    }
    set pins [list [list $top up [expr {$origin + $x1}] $y1] [list $bottom down [expr {$origin + $x2}] $y2]]
    return [list [expr {$origin + $bx2 + 0.5}] $by1 $by2 $pins]
}

# Substrate or well tap, brought down to its net
proc tap {draw x0 y0 kind net} {
    set inset [expr {$kind eq "p" ? 0.6 : 1.2}]
    set x [expr {$x0 + $inset}]
    if {$draw} {
        box values [expr {$x - 0.25}]um [expr {$y0 - 0.6}]um [expr {$x + 0.25}]um [expr {$y0 + 0.6}]um
        if {$kind eq "p"} {
            sg13g2::hvsubconn_draw
        } else {
            paint hvnsc
            box grow c 0.07um
            paint hvnsd
            rect metal1 [expr {$x - 0.25}] [expr {$y0 - 0.65}] [expr {$x + 0.25}] [expr {$y0 + 0.65}]
        }
        via via1 $x $y0
        pad metal2 $x $y0
        via via2 $x $y0
    }
    return [list [expr {2 * $inset}] -0.8 0.8 [list [list $net down $inset 0.0]]]
}

# MIM array with its plates bridged. The top plate comes down on TopMetal1,
# the bottom plate on metal5, both to metal4 tracks below the row.
proc cap {draw x0 y0 name w l nx ny top bottom} {
    global made
    set key [generated cap_cmim [list w $w l $l] {C1 C2}]
    lassign $made($key,box) bx1 by1 bx2 by2
    set size [expr {$bx2 - $bx1}]
    set pitch [expr {$size + 2.0}]
    set origin [expr {0.5 - $bx1}]
    if {$draw} {
        for {set i 0} {$i < $nx} {incr i} {
            for {set j 0} {$j < $ny} {incr j} {
                set cx [expr {$x0 + $origin + $i * $pitch}]
                set cy [expr {$y0 + $j * $pitch}]
                place $key ${name}_${i}_$j $cx $cy
                if {$i > 0} {
                    rect metal5 [expr {$cx - $pitch}] [expr {$cy - 1.0}] [expr {$cx}] [expr {$cy + 1.0}]
                    rect metal6 [expr {$cx - $pitch}] [expr {$cy - 0.82}] [expr {$cx}] [expr {$cy + 0.82}]
                }
                if {$j > 0} {
                    rect metal5 [expr {$cx - 1.0}] [expr {$cy - $pitch}] [expr {$cx + 1.0}] [expr {$cy}]
                    rect metal6 [expr {$cx - 0.82}] [expr {$cy - $pitch}] [expr {$cx + 0.82}] [expr {$cy}]
                }
            }
        }
    }
    set pins [list [list $top down $origin 0.0 m6] \
                   [list $bottom down [expr {$origin + $bx2 - 1.0}] [expr {$by1 + 0.3}] m5]]
    set top_edge [expr {$by2 + ($ny - 1) * $pitch}]
    return [list [expr {$origin + $bx2 + ($nx - 1) * $pitch + 1.0}] $by1 $top_edge $pins]
}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

# A row is a list of elements left to right. Besides devices and taps it
# holds gaps and the edges of n-wells and isolated p-wells, whose extents
# are kept by name.
proc row_pass {draw name y0} {
    global rows pins extent
    set x 0.0
    set low 0.0
    set high 0.0
    set found {}
    foreach element $rows($name) {
        set kind [lindex $element 0]
        set args [lrange $element 1 end]
        switch $kind {
            gap {
                set x [expr {$x + [lindex $args 0]}]
                continue
            }
            open {
                set extent(open,[lindex $args 0]) $x
                continue
            }
            close {
                set group [lindex $args 0]
                lappend extent($group) [list $extent(open,$group) $x $name]
                continue
            }
            mos { set result [mos $draw $x $y0 {*}$args] }
            res { set result [res $draw $x $y0 {*}$args] }
            ptap { set result [tap $draw $x $y0 p {*}$args] }
            ntap { set result [tap $draw $x $y0 n {*}$args] }
            cap { set result [cap $draw $x $y0 {*}$args] }
        }
        lassign $result width bottom top element_pins
        foreach pin $element_pins {
            lassign $pin net dir dx dy layer
            lappend found [list $net $dir [expr {$x + $dx}] $dy $layer]
        }
        set low [expr {min($low, $bottom)}]
        set high [expr {max($high, $top)}]
        set x [expr {$x + $width}]
    }
    set pins($name) $found
    return [list $x $low $high]
}

# ----------------------------------------------------------------------------
# Floor plan, from the bottom up
# ----------------------------------------------------------------------------

# Long rsil and rhigh are split into series segments of one length; LVS
# merges them again. Each segment turns the chain around, so the joints
# alternate between the channels above and below the row.
proc chain {name model w l count from to} {
    set out {}
    set previous $from
    for {set i 1} {$i <= $count} {incr i} {
        set next [expr {$i == $count ? $to : "${name}_$i"}]
        if {$i % 2} {
            lappend out [list res ${name}_$i $model $w $l $previous $next]
        } else {
            lappend out [list res ${name}_$i $model $w $l $next $previous]
        }
        set previous $next
    }
    return $out
}

# Two chains of the same segment count, interleaved A B B A
proc interleave {a b} {
    set out {}
    foreach {a1 a2} $a {b1 b2} $b {
        lappend out $a1 $b1 $b2 $a2
    }
    return $out
}

set rows(rhigh) [list {ptap vss} \
    {*}[chain XRR rsil 0.5 44.375 32 vdda tr] {ptap vss} {gap 2.0} \
    {*}[chain XRF rhigh 0.5 35 21 sg sgs] {ptap vss}]

set rows(rsil) [list {ptap vss} \
    {*}[interleave [chain XRS1 rsil 2 43 4 sp cn] [chain XRS2 rsil 2 43 4 sn cn]] {ptap vss} {gap 2.0} \
    {*}[interleave [chain XRT1 rsil 1 43.3 10 vdda tp] [chain XRT2 rsil 1 43.3 10 vdda tn]] {ptap vss}]

set rows(bias) {
    {ptap vss}
    {mos XMB1 sg13_hv_nmos 4 2 1 nb nb vss}
    {mos XMB2 sg13_hv_nmos 4 2 1 ib ib nb}
    {mos XMR1 sg13_hv_nmos 4 2 1 nr nb vss}
    {mos XMR2 sg13_hv_nmos 4 2 1 pb ib nr}
    {ptap vss}
    {mos XMT1 sg13_hv_nmos 4 2 11 tc nb vss}
    {ptap vss}
    {mos XMT2 sg13_hv_nmos 4 2 11 cn ib tc}
    {ptap vss}
    {mos XMFS sg13_hv_nmos 2 2 1 fg nb vss}
    {mos XMV1 sg13_hv_nmos 2 2 1 vref nb vss}
    {mos XMA1 sg13_hv_nmos 2.4 2 1 ct nb vss}
    {ptap vss}
    {mos XMH3 sg13_hv_nmos 1 8 1 gp nb vss}
    {mos XMH4 sg13_hv_nmos 1 8 1 gn nb vss}
    {ptap vss}
}

# Substrate ties stand between the device groups of each n-MOS row, so that
# no part of N+ active lies more than 20 um from one (LU.b). XMA4, four
# fingers of 8 um, has a tie at each end.
set rows(sink) {
    {ptap vss}
    {mos XMS1 sg13_hv_nmos 6.7 6 1 kn sgs vss}
    {mos XMS5 sg13_hv_nmos 1.3 6 1 kn sg vss}
    {mos XMS3 sg13_hv_nmos 8 2 1 outn ib kn}
    {ptap vss}
    {mos XMS4 sg13_hv_nmos 8 2 1 outp ib kp}
    {mos XMS6 sg13_hv_nmos 1.3 6 1 kp sg vss}
    {mos XMS2 sg13_hv_nmos 6.7 6 1 kp sgs vss}
    {ptap vss}
    {mos XMA2 sg13_hv_nmos 0.3 8 1 cd outp ct}
    {mos XMA8 sg13_hv_nmos 0.3 8 2 cd vref ct}
    {ptap vss}
    {mos XMA3 sg13_hv_nmos 0.3 8 1 cd outn ct}
    {ptap vss}
    {mos XMA4 sg13_hv_nmos 0.3 8 4 vdda vref ct}
    {ptap vss}
    {mos XMA7 sg13_hv_nmos 1.35 3 1 sg sg vss}
    {mos XMD2 sg13_hv_nmos 1 0.45 1 pdb pd vss}
    {mos XMD3 sg13_hv_nmos 1 0.45 1 ib pd vss}
    {mos XMD4 sg13_hv_nmos 1 0.45 1 nb pd vss}
    {ptap vss}
    {mos XMD5 sg13_hv_nmos 1 0.45 1 cn pd vss}
    {mos XMD6 sg13_hv_nmos 1 0.45 1 sg pd vss}
    {ptap vss}
}

# Input pair, common centroid over two rows: A A B B over B B A A, 12
# fingers a unit. Each pair of units has an isolated p-well of its own on
# its source, with shorted dummies at both ends.
set unit(A) {sg13_hv_nmos 10 1.5 12 xp inp sp}
set unit(B) {sg13_hv_nmos 10 1.5 12 xn inn sn}
set well(A) sp
set well(B) sn
foreach {name order} {pair_low {A B} pair_high {B A}} {
    set rows($name) {{gap 1.0}}
    set index 0
    foreach side $order {
        set net $well($side)
        set dummy [list mos {} sg13_hv_nmos 10 1.5 2 $net $net $net]
        if {$index > 0} {
            lappend rows($name) {gap 7.0}
        }
        lappend rows($name) [list open iso_${name}_$side] {gap 2.5} [list ptap $net] \
            [lreplace $dummy 1 1 ${name}_dummy_${side}_left] \
            [list mos ${name}_$side[incr index] {*}$unit($side)] [list ptap $net] \
            [list mos ${name}_$side[incr index] {*}$unit($side)] \
            [lreplace $dummy 1 1 ${name}_dummy_${side}_right] [list ptap $net] {gap 2.5} [list close iso_${name}_$side]
    }
    lappend rows($name) {gap 1.0}
}

set rows(follower) {
    {gap 1.0} {open iso_fg} {gap 2.5}
    {ptap fg}
    {mos XMF sg13_hv_nmos 10 1 8 vdda cn fg}
    {ptap fg}
    {mos XMG1 sg13_hv_nmos 1.5 16 1 bp xp fg}
    {mos XMG2 sg13_hv_nmos 1.5 16 1 bn xn fg}
    {ptap fg}
    {gap 2.5} {close iso_fg} {gap 7.0} {open iso_gp} {gap 2.5}
    {ptap gp}
    {mos XMH1 sg13_hv_nmos 4 2 1 vdda bp gp}
    {gap 2.5} {close iso_gp} {gap 7.0} {open iso_gn} {gap 2.5}
    {ptap gn}
    {mos XMH2 sg13_hv_nmos 4 2 1 vdda bn gn}
    {gap 2.5} {close iso_gn} {gap 1.0}
}

# Folding sources, common centroid over two rows in quarters of 13 fingers:
# A B B A over B A A B, with XMR3 at the end of the upper row. One n-well on
# vdda holds both rows.
foreach {name order} {fold_low {1 2 2 1} fold_high {2 1 1 2}} {
    set rows($name) {{gap 1.0} {open nwell_fold} {ntap vdda}}
    set index 0
    foreach side $order {
        set drain [expr {$side == 1 ? "xp" : "xn"}]
        set top_source [expr {$side == 1 ? "tp" : "tn"}]
        lappend rows($name) [list mos ${name}_XMP${side}_[incr index] sg13_hv_pmos 6 1 13 $drain pb $top_source] {ntap vdda}
    }
}
lappend rows(fold_high) {mos XMR3 sg13_hv_pmos 6 1 8 pb pb tr} {ntap vdda}
lappend rows(fold_low) {close nwell_fold}
lappend rows(fold_high) {close nwell_fold}

# Folding cascodes each in an n-well of its own on its source
set rows(pmos) {
    {gap 1.0} {open nwell_vdda}
    {ntap vdda}
    {mos XMG3 sg13_hv_pmos 1 8 1 bp vref vdda}
    {mos XMG4 sg13_hv_pmos 1 8 1 bn vref vdda}
    {ntap vdda}
    {mos XMV2 sg13_hv_pmos 2 1 1 vref vref vdda}
    {mos XMA5 sg13_hv_pmos 4 1 1 cd cd vdda}
    {mos XMA6 sg13_hv_pmos 4 1 1 sg cd vdda}
    {ntap vdda}
    {mos XMD1 sg13_hv_pmos 1 0.4 1 pdb pd vdda}
    {mos XMD7 sg13_hv_pmos 1 0.4 1 pb pdb vdda}
    {mos XMD8 sg13_hv_pmos 1 0.4 1 cd pdb vdda}
    {mos XMD9 sg13_hv_pmos 1 0.4 1 vref pdb vdda}
    {ntap vdda}
    {mos XMD10 sg13_hv_pmos 1 0.4 1 fg pdb vdda}
    {mos XMD11 sg13_hv_pmos 1 0.4 1 bp pdb vdda}
    {mos XMD12 sg13_hv_pmos 1 0.4 1 bn pdb vdda}
    {ntap vdda}
    {close nwell_vdda} {gap 3.0} {open nwell_xp}
    {ntap xp}
    {mos XMC1 sg13_hv_pmos 12 0.8 1 outn gp xp}
    {close nwell_xp} {gap 3.0} {open nwell_xn}
    {ntap xn}
    {mos XMC2 sg13_hv_pmos 12 0.8 1 outp gn xn}
    {close nwell_xn}
}

set rows(caps) {
    {cap XCF 21.065 21.065 3 3 sgs vss}
    {cap XCB1 13 13 1 1 bp vdda}
    {cap XCB2 13 13 1 1 bn vdda}
}

set order {rhigh rsil bias sink pair_low pair_high follower fold_low fold_high pmos caps}
set ports {vdda vss ib pd inp inn outp outn}

# ----------------------------------------------------------------------------
# Pass one: widths, heights and pins
# ----------------------------------------------------------------------------

# Rows holding an isolated p-well keep room for its ring
foreach name $order {
    lassign [row_pass 0 $name 0.0] width($name) low($name) high($name)
    set margin($name) 1.5
    foreach element $rows($name) {
        if {[lindex $element 0] eq "open" && [string match iso_* [lindex $element 1]]} {
            set margin($name) 5.5
        }
    }
}

# Each isolated p-well brings its ring's tie to vdda into the channel below
set iso_inset 2.5
foreach group [array names extent iso_*] {
    set lowest ""
    foreach span $extent($group) {
        lassign $span xa xb name
        if {$lowest eq "" || [lsearch $order $name] < [lsearch $order $lowest]} {
            set lowest $name
            set ring_x [expr {$xa + 1.2}]
        }
    }
    lappend pins($lowest) [list vdda down $ring_x [expr {$low($lowest) - $iso_inset - 0.03}] ring]
}

# ----------------------------------------------------------------------------
# Channels and spines
# ----------------------------------------------------------------------------

set track_pitch 0.8

# Tracks of one half channel: left-edge packing of the nets' spans
proc pack {spans} {
    set order [lsort -real -index 1 $spans]
    set ends {}
    set assigned {}
    foreach span $order {
        lassign $span net xa xb
        set slot -1
        foreach end $ends index [lsearch -all $ends *] {
            if {$end + 0.6 < $xa} {
                set slot $index
                break
            }
        }
        if {$slot < 0} {
            lappend ends $xb
            set slot [expr {[llength $ends] - 1}]
        } else {
            lset ends $slot $xb
        }
        lappend assigned [list $net $xa $xb $slot]
    }
    return [list [llength $ends] $assigned]
}

# Channel k lies below row k; the last one lies above the top row. Pins going
# up land in the lower half of the channel above their row, pins going down
# in the upper half of the channel below.
set count [llength $order]
for {set k 0} {$k <= $count} {incr k} {
    set half($k,low) {}
    set half($k,high) {}
}
foreach name $order k [lsearch -all $order *] {
    foreach pin $pins($name) {
        lassign $pin net dir x
        if {$dir eq "up"} {
            lappend half([expr {$k + 1}],low) [list $net $x]
        } else {
            lappend half($k,high) [list $net $x]
        }
    }
}

# A net seen in more than one half channel, and every port, gets a metal5
# spine right of the rows.
set right 0.0
foreach name $order {
    set right [expr {max($right, $width($name))}]
}
set seen {}
foreach key [array names half] {
    foreach net [lsort -unique [lmap pin $half($key) {lindex $pin 0}]] {
        dict lappend seen $net $key
    }
}
set spine_x [expr {$right + 3.0}]
foreach net [lsort [dict keys $seen]] {
    if {[llength [dict get $seen $net]] > 1 || $net in $ports} {
        set spine($net) $spine_x
        set spine_x [expr {$spine_x + 1.0}]
    }
}

foreach key [array names half] {
    set spans {}
    foreach net [lsort -unique [lmap pin $half($key) {lindex $pin 0}]] {
        set xs [lmap pin $half($key) {expr {[lindex $pin 0] eq $net ? [lindex $pin 1] : [continue]}}]
        set xa [expr {min([tcl::mathfunc::min {*}$xs], [tcl::mathfunc::max {*}$xs] - 1.0)}]
        set xb [tcl::mathfunc::max {*}$xs]
        if {[info exists spine($net)]} {
            set xb $spine($net)
        }
        lappend spans [list $net $xa $xb]
    }
    lassign [pack $spans] tracks($key) assigned($key)
}

# ----------------------------------------------------------------------------
# Row heights
# ----------------------------------------------------------------------------

set y 0.0
for {set k 0} {$k <= $count} {incr k} {
    set base($k,low) [expr {$y + 1.0}]
    set y [expr {$base($k,low) + $tracks($k,low) * $track_pitch + 0.6}]
    set base($k,high) [expr {$y + 0.4}]
    set y [expr {$base($k,high) + $tracks($k,high) * $track_pitch + 0.6}]
    if {$k < $count} {
        set name [lindex $order $k]
        set row_y($name) [expr {$y + $margin($name) - $low($name)}]
        set y [expr {$row_y($name) + $high($name) + $margin($name)}]
    }
}
set top $y

proc track_y {key net} {
    global assigned base track_pitch
    foreach entry $assigned($key) {
        lassign $entry name xa xb slot
        if {$name eq $net} {
            return [expr {$base($key) + $slot * $track_pitch + 0.15}]
        }
    }
    error "no track for $net in channel $key"
}

# ----------------------------------------------------------------------------
# Pass two: devices, stubs, tracks and spines
# ----------------------------------------------------------------------------

foreach name $order k [lsearch -all $order *] {
    row_pass 1 $name $row_y($name)
    foreach pin $pins($name) {
        lassign $pin net dir x dy layer
        set y0 [expr {$row_y($name) + $dy}]
        set key [expr {$dir eq "up" ? "[expr {$k + 1}],low" : "$k,high"}]
        set yt [track_y $key $net]
        switch $layer {
            m6 {
                vline metal6 $x $y0 [expr {$yt - 0.36}] 0.82
                rect via5 [expr {$x - 0.31}] [expr {$yt - 0.31}] [expr {$x + 0.31}] [expr {$yt + 0.31}]
                via via4 $x $yt
            }
            m5 {
                vline metal5 $x $y0 $yt 0.2
                via via4 $x $yt
            }
            ring {
                stack $x $y0
                vline metal3 $x $y0 $yt
                via via3 $x $yt
            }
            default {
                vline metal3 $x $y0 $yt
                via via3 $x $yt
            }
        }
    }
}

foreach key [array names assigned] {
    foreach entry $assigned($key) {
        lassign $entry net xa xb slot
        set yt [expr {$base($key) + $slot * $track_pitch + 0.15}]
        rect metal4 [expr {$xa - 0.15}] [expr {$yt - 0.15}] [expr {$xb + 0.15}] [expr {$yt + 0.15}]
        if {[info exists spine($net)]} {
            via via4 $spine($net) $yt
            lappend reach($net) $yt
        }
    }
}
foreach net [array names spine] {
    set ys [lsort -real $reach($net)]
    vline metal5 $spine($net) [lindex $ys 0] [lindex $ys end]
}

# ----------------------------------------------------------------------------
# Wells
# ----------------------------------------------------------------------------

foreach group [array names extent] {
    if {[string match open,* $group]} { continue }
    set x1 1e9
    set x2 -1e9
    set y1 1e9
    set y2 -1e9
    foreach span $extent($group) {
        lassign $span xa xb name
        set x1 [expr {min($x1, $xa)}]
        set x2 [expr {max($x2, $xb)}]
        set y1 [expr {min($y1, $row_y($name) + $low($name))}]
        set y2 [expr {max($y2, $row_y($name) + $high($name))}]
    }
    if {[string match nwell_* $group]} {
        rect nwell $x1 [expr {$y1 - 0.3}] $x2 [expr {$y2 + 0.3}]
    } else {
        set y1 [expr {$y1 - $iso_inset}]
        set y2 [expr {$y2 + $iso_inset}]
        box values ${x1}um ${y1}um ${x2}um ${y2}um
        sg13g2::hvdeep_nwell_draw

        # The generator's tie ring leaves a thick-oxide strip under the
        # 0.86 um minimum (TGO.f), so its diffusion and the n-well around
        # it are widened outwards.
        rect nwell [expr {$x1 - 1.005}] [expr {$y1 - 1.005}] [expr {$x2 + 1.005}] [expr {$y1 + 0.745}]
        rect nwell [expr {$x1 - 1.005}] [expr {$y2 - 0.745}] [expr {$x2 + 1.005}] [expr {$y2 + 1.005}]
        rect nwell [expr {$x1 - 1.005}] [expr {$y1 - 1.005}] [expr {$x1 + 0.745}] [expr {$y2 + 1.005}]
        rect nwell [expr {$x2 - 0.745}] [expr {$y1 - 1.005}] [expr {$x2 + 1.005}] [expr {$y2 + 1.005}]
        rect hvnsd [expr {$x1 - 0.23}] [expr {$y1 - 0.23}] [expr {$x2 + 0.23}] [expr {$y1 + 0.125}]
        rect hvnsd [expr {$x1 - 0.23}] [expr {$y2 - 0.125}] [expr {$x2 + 0.23}] [expr {$y2 + 0.23}]
        rect hvnsd [expr {$x1 - 0.23}] [expr {$y1 - 0.23}] [expr {$x1 + 0.125}] [expr {$y2 + 0.23}]
        rect hvnsd [expr {$x2 - 0.125}] [expr {$y1 - 0.23}] [expr {$x2 + 0.23}] [expr {$y2 + 0.23}]
    }
}

# ----------------------------------------------------------------------------
# Port labels
# ----------------------------------------------------------------------------

set index 0
foreach port $ports {
    set ys [lsort -real $reach($port)]
    box values $spine($port)um [lindex $ys 0]um $spine($port)um [lindex $ys 0]um
    label $port c metal5
    port make [incr index]
}

# ----------------------------------------------------------------------------
# Write
# ----------------------------------------------------------------------------

select top cell
puts "gm: [format %.1f [expr {$spine_x + 1.0}]] um by [format %.1f $top] um"
file mkdir [file dirname $gds_path]
gds write $gds_path
puts "wrote $gds_path"
quit -noprompt
