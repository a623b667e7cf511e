# ============================================================================
# chopper.tcl    merged chopper drawn from the kit's generators
# ============================================================================

# Run from the project's root with the kit's magicrc:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/chopper.tcl
# The GDS goes to $CHOPPER_GDS, or build/layout/chopper.gds.

if {[info exists env(CHOPPER_GDS)]} {
    set gds_path $env(CHOPPER_GDS)
} else {
    set gds_path build/layout/chopper.gds
}

drc off
units microns
load chopper -silent

# ----------------------------------------------------------------------------
# Drawing primitives, in um
# ----------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
               [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

# A cut box of 0.2 um leaves the 0.19 um cut and its 5 nm enclosure. The
# wider enclosure (0.05 um) comes from the lines, which run on through it.
proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc m3_line {x ya yb} {
    rect metal3 [expr {$x - 0.1}] [expr {min($ya, $yb) - 0.145}] \
                [expr {$x + 0.1}] [expr {max($ya, $yb) + 0.145}]
}

proc m1_strap {pin y} {
    lassign $pin x py
    rect metal1 [expr {$x - 0.13}] $py [expr {$x + 0.13}] $y
}

# Stack node between two neighbouring devices' diffusion strips
proc jumper {pin_a pin_b} {
    lassign $pin_a xa y
    lassign $pin_b xb
    rect metal1 $xa [expr {$y - 0.3}] $xb [expr {$y + 0.3}]
}

# ----------------------------------------------------------------------------
# Devices from the kit's generators
# ----------------------------------------------------------------------------

# Each generated cell is made once; its pins are read from its own labels.
# With nf = 1 the generator puts the drain on the left and draws the cell
# symmetric, so a mirrored device is the same cell at the mirrored place.
proc device {name model params x y} {
    global made pin
    set key "$model $params"
    if {![info exists made($key)]} {
        set cell [magic::gencell_makecell sg13g2::$model {*}$params]
        load $cell
        foreach {label side} {D L S R G G} {
            findlabel $label
            lassign [box values] lx ly
            set made($key,$side) [list [string trimright $lx um] [string trimright $ly um]]
        }
        load chopper
        set made($key) $cell
    }
    set instance [getcell $made($key) child 0 0 parent ${x}um ${y}um]
    select cell $instance
    identify $name
    select clear
    foreach side {L R G} {
        lassign $made($key,$side) dx dy
        set pin($name,$side) [list [expr {$x + $dx}] [expr {$y + $dy}]]
    }

    # The generator's gate pad is short of the metal2 minimum area, so it
    # is carried on outwards, away from the diffusion.
    lassign $pin($name,G) gx gy
    set outwards [expr {$gy < [lindex $pin($name,L) 1] ? -0.5 : 0.5}]
    rect metal2 [expr {$gx - 0.115}] $gy [expr {$gx + 0.115}] [expr {$gy + $outwards}]
}

# Pins of a device on the side s of the axis
proc inner {name s} {
    global pin
    return $pin($name,[expr {$s > 0 ? "L" : "R"}])
}

proc outer {name s} {
    global pin
    return $pin($name,[expr {$s > 0 ? "R" : "L"}])
}

proc gate {name} {
    global pin
    return $pin($name,G)
}

# ----------------------------------------------------------------------------
# Channels: metal2 tracks, metal3 drops, vias at both ends
# ----------------------------------------------------------------------------

set track(ns2) 5.8
set track(ns1) 6.4
set track(in1) 9.9
set track(in2) 10.5
set track(in3) 11.1
set track(in4) 11.7
set track(drv) 15.4
set track(t1)  21.4
set track(t2)  22.0
set track(t3)  22.6
set track(t4)  23.2

proc drop {pin net name} {
    global track reach
    lassign $pin x y
    via via2 $x $y
    via via2 $x $track($name)
    m3_line $x $y $track($name)
    lappend reach($net,$name) $x
}

# A metal3 link between two tracks of one net, clear of the rows it crosses
proc link {net x from to} {
    global track reach
    via via2 $x $track($from)
    via via2 $x $track($to)
    m3_line $x $track($from) $track($to)
    lappend reach($net,$from) $x
    lappend reach($net,$to) $x
}

proc tracks {} {
    global track reach
    foreach key [array names reach] {
        lassign [split $key ,] net name
        set xs [lsort -real $reach($key)]
        set y $track($name)
        rect metal2 [expr {[lindex $xs 0] - 0.15}] [expr {$y - 0.15}] \
                    [expr {[lindex $xs end] + 0.15}] [expr {$y + 0.15}]
    }
}

# ----------------------------------------------------------------------------
# Rows and rails
# ----------------------------------------------------------------------------

set row(cap) 2.75
set row(n)   8.35
set row(p)   13.35
set row(sw)  18.45

set rail(vdda_low) 0.0
set rail(vss)      7.1
set rail(vdda)     14.6

set edge 19.5

proc ntap {y x1 x2} {
    global edge
    rect hvnsc $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
    rect hvnsd [expr {$x1 - 0.07}] [expr {$y - 0.15}] [expr {$x2 + 0.07}] [expr {$y + 0.15}]
    rect metal1 -$edge [expr {$y - 0.15}] $edge [expr {$y + 0.15}]
}

proc ptap {y x1 x2} {
    global edge
    box values ${x1}um [expr {$y - 0.08}]um ${x2}um [expr {$y + 0.08}]um
    sg13g2::hvsubconn_draw
    rect metal1 -$edge [expr {$y - 0.15}] $edge [expr {$y + 0.15}]
}

# ----------------------------------------------------------------------------
# One chopping path: NAND gate, stack loads and its switch pair
# ----------------------------------------------------------------------------

# s = -1 draws the direct path (pa), s = +1 its mirror image, the crossed
# path (pc). Both see the same tracks, so the same wiring.
proc chopping_path {s chop p na na2 pmos nmos caps switches out_a out_b} {
    global row rail

    lassign $pmos pmos_chop pmos_blank pmos_ps
    lassign $nmos nmos_chop nmos_blank nmos_ps
    lassign $caps cap_na cap_na2
    lassign $switches sw_in sw_out

    set pmos_params {w 1 l 0.4 topc 0}
    set nmos_params {w 1 l 0.45 botc 0}
    foreach column {4.0 5.6 7.2} pmos_name $pmos nmos_name $nmos {
        device $pmos_name sg13_hv_pmos $pmos_params [expr {$s * $column}] $row(p)
        device $nmos_name sg13_hv_nmos $nmos_params [expr {$s * $column}] $row(n)
    }
    device $cap_na  sg13_hv_pmos {w 4 l 4 botc 0} [expr {$s * 9.6}]  $row(cap)
    device $cap_na2 sg13_hv_pmos {w 4 l 4 botc 0} [expr {$s * 16.0}] $row(cap)
    device $sw_in   sg13_hv_pmos {w 2 l 0.4 topc 0} [expr {$s * 5.0}] $row(sw)
    device $sw_out  sg13_hv_pmos {w 2 l 0.4 topc 0} [expr {$s * 6.8}] $row(sw)

    # NAND pull-ups: drains up to the drive track, sources to the rail
    foreach name $pmos {
        drop [outer $name $s] $p drv
        m1_strap [inner $name $s] $rail(vdda)
    }

    # NAND stack, output end nearest the axis
    drop [inner $nmos_chop $s] $p in4
    jumper [outer $nmos_chop $s] [inner $nmos_blank $s]
    jumper [outer $nmos_blank $s] [inner $nmos_ps $s]
    drop [outer $nmos_chop $s] $na ns1
    drop [outer $nmos_blank $s] $na2 ns2
    m1_strap [outer $nmos_ps $s] $rail(vss)

    # Gate columns, pull-up above pull-down
    foreach net [list $chop blankb ps] name [list in1 in2 in3] up $pmos down $nmos {
        drop [gate $up] $net $name
        drop [gate $down] $net $name
    }

    # Stack loads
    drop [gate $cap_na] $na ns1
    drop [gate $cap_na2] $na2 ns2
    foreach name $caps {
        m1_strap [inner $name $s] $rail(vdda_low)
        m1_strap [outer $name $s] $rail(vdda_low)
    }

    # Switch pair
    drop [inner $sw_in $s] inp t1
    drop [outer $sw_in $s] $out_a t3
    drop [inner $sw_out $s] inn t2
    drop [outer $sw_out $s] $out_b t4
    drop [gate $sw_in] $p drv
    drop [gate $sw_out] $p drv

    link $p [expr {$s * 3.1}] drv in4
}

chopping_path -1 chop  pa na na2 {XND1 XND2 XND9}  {XND3 XND4 XND10} {XCS1 XCS2} {XSW1 XSW2} outp outn
chopping_path  1 chopb pc nc nc2 {XND5 XND6 XND11} {XND7 XND8 XND12} {XCS3 XCS4} {XSW3 XSW4} outn outp

# ----------------------------------------------------------------------------
# Short gate and blank short, on the axis
# ----------------------------------------------------------------------------

# Its pa and pc inputs sit at mirrored places and its blank input on the
# axis, so that both paths see the same load. The stack runs from XNI2 on
# the axis out to XNI5 on the left, and ns2 crosses back under XNI2 to XNI6.
foreach {name column} {XNI3 -1.8  XNI1 0.0  XNI4 1.8} {
    device $name sg13_hv_pmos {w 1 l 0.4 topc 0} $column $row(p)
}
foreach {name column} {XNI5 -1.8  XNI2 0.0  XNI6 1.8} {
    device $name sg13_hv_nmos {w 1 l 0.45 botc 0} $column $row(n)
}
device XCS5 sg13_hv_pmos {w 4 l 4 botc 0} -3.2 $row(cap)
device XCS6 sg13_hv_pmos {w 4 l 4 botc 0}  3.2 $row(cap)
device XSW5 sg13_hv_pmos {w 4 l 0.4 topc 0} 0.0 $row(sw)

drop [inner XNI3 -1] ps drv
drop [inner XNI4 1] ps drv
foreach side {XNI3,L XNI1,R XNI4,R} {
    m1_strap $pin($side) $rail(vdda)
}

drop $pin(XNI2,R) ps in3
jumper $pin(XNI5,R) $pin(XNI2,L)
drop $pin(XNI5,R) ns ns1
drop $pin(XNI5,L) ns2 ns2
drop $pin(XNI6,L) ns2 ns2
m1_strap $pin(XNI6,R) $rail(vss)

foreach {up down net name} {XNI3 XNI5 pa in4  XNI1 XNI2 blank in1  XNI4 XNI6 pc in4} {
    drop [gate $up] $net $name
    drop [gate $down] $net $name
}

drop [gate XCS5] ns ns1
drop [gate XCS6] ns2 ns2
foreach name {XCS5 XCS6} {
    m1_strap $pin($name,L) $rail(vdda_low)
    m1_strap $pin($name,R) $rail(vdda_low)
}

drop $pin(XSW5,L) inp t1
drop $pin(XSW5,R) inn t2
drop [gate XSW5] ps drv

# XNI1's drain lies 0.39 um from the blank short's gate line, too close for
# a via of its own, so it joins that line's via in metal3.
lassign $pin(XNI1,L) x y
via via2 $x $y
m3_line $x $y $track(drv)
rect metal3 [expr {$x - 0.1}] [expr {$track(drv) - 0.145}] 0.1 [expr {$track(drv) + 0.145}]

link ps -0.9 drv in3
link ps  0.9 drv in3

# ----------------------------------------------------------------------------
# Output crossover
# ----------------------------------------------------------------------------

# Left of the axis t3 is outp and t4 outn, right of it the reverse, so that
# each switch of the crossed path lands on the track that its mirror image
# lands on. outp steps up in metal2, outn steps down through metal3.
rect metal2 -0.15 [expr {$track(t3) - 0.15}] 0.15 [expr {$track(t4) + 0.15}]
lappend reach(outp,t3) 0.0
lappend reach(outp,t4) 0.0
via via2 -0.8 $track(t4)
via via2  0.8 $track(t3)
rect metal3 -0.95 [expr {$track(t3) - 0.15}] -0.65 [expr {$track(t4) + 0.15}]
rect metal3 -0.95 [expr {$track(t3) - 0.15}]  0.95 [expr {$track(t3) + 0.15}]
lappend reach(outn,t4) -0.8
lappend reach(outn,t3) 0.8

# ----------------------------------------------------------------------------
# Port tracks
# ----------------------------------------------------------------------------

# chop, chopb and blankb run out to the edges, blank stays on the axis
lappend reach(chop,in1) -$edge
lappend reach(chopb,in1) $edge
lappend reach(blankb,in2) -$edge $edge
lappend reach(blank,in1) -0.6 0.6

tracks

# ----------------------------------------------------------------------------
# Wells, taps and supply straps
# ----------------------------------------------------------------------------

rect nwell -8.5 12.3 8.5 21.2
rect nwell -19.0 -0.8 19.0 5.3
ntap $rail(vdda) -7.8 7.8
ntap $rail(vdda_low) -18.3 18.3
ptap $rail(vss) -7.9 7.9

# Both vdda rails meet at the edges in metal3
foreach x [list [expr {-$edge + 0.2}] [expr {$edge - 0.2}]] {
    foreach y [list $rail(vdda_low) $rail(vdda)] {
        via via1 $x $y
        rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
        via via2 $x $y
    }
    rect metal3 [expr {$x - 0.15}] [expr {$rail(vdda_low) - 0.15}] \
                [expr {$x + 0.15}] [expr {$rail(vdda) + 0.15}]
}

# ----------------------------------------------------------------------------
# Port labels
# ----------------------------------------------------------------------------

set index 0
foreach {port layer x y} [list \
        vdda   metal1 -19.0          $rail(vdda) \
        vss    metal1 -19.0          $rail(vss) \
        chop   metal2 [expr {-$edge + 0.5}] $track(in1) \
        chopb  metal2 [expr {$edge - 0.5}]  $track(in1) \
        blank  metal2 0.4            $track(in1) \
        blankb metal2 0.0            $track(in2) \
        inp    metal2 0.0            $track(t1) \
        inn    metal2 0.0            $track(t2) \
        outp   metal2 -2.0           $track(t3) \
        outn   metal2 -3.0           $track(t4)] {
    box values ${x}um ${y}um ${x}um ${y}um
    label $port c $layer
    port make [incr index]
}

# ----------------------------------------------------------------------------
# Write
# ----------------------------------------------------------------------------

select top cell
file mkdir [file dirname $gds_path]
gds write $gds_path
puts "wrote $gds_path"
quit -noprompt
