# ============================================================================
# integrator.tcl    integrator and its OTA from the kit's generators
# ============================================================================

# Run from the project's root with the kit's magicrc:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/integrator.tcl
# The GDS goes to $INTEGRATOR_GDS, or build/layout/integrator.gds.

if {[info exists env(INTEGRATOR_GDS)]} {
    set gds_path $env(INTEGRATOR_GDS)
} else {
    set gds_path build/layout/integrator.gds
}

drc off
units microns
load integrator -silent

# ----------------------------------------------------------------------------
# Drawing primitives, in um
# ----------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
               [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# A cut box of 0.2 um leaves the 0.19 um cut and its 5 nm enclosure
proc via {layer x y} {
    square $layer $x $y 0.1
}

proc m3_line {x ya yb} {
    rect metal3 [expr {$x - 0.1}] [expr {min($ya, $yb) - 0.145}] \
                [expr {$x + 0.1}] [expr {max($ya, $yb) + 0.145}]
}

# Via stack from metal3 up to metal5, or on to the top metal. The pads
# meet the minimum metal area, and a 0.62 um via5 box holds exactly one
# TopVia1 with the top metal 0.42 um around it.
proc stack_up {x y top} {
    square metal3 $x $y 0.3
    via via3 $x $y
    square metal4 $x $y 0.3
    via via4 $x $y
    square metal5 $x $y 0.4
    if {$top eq "metal6"} {
        square via5 $x $y 0.31
        square metal6 $x $y 0.9
    }
}

# ----------------------------------------------------------------------------
# Devices from the kit's generators
# ----------------------------------------------------------------------------

# Each generated cell is made once; its pins are read from its own labels.
# With nf = 1 the generator puts the drain on the left.
proc make {model params} {
    global made
    set key "$model $params"
    if {![info exists made($key)]} {
        set cell [magic::gencell_makecell sg13g2::$model {*}$params]
        load $cell
        select top cell
        lassign [box values] x1 y1 x2 y2
        set made($key,box) [list [string trimright $x1 um] [string trimright $y1 um] \
                                 [string trimright $x2 um] [string trimright $y2 um]]
        if {$model ne "cap_cmim"} {
            foreach {label side} {D L S R G G} {
                findlabel $label
                lassign [box values] lx ly
                set made($key,$side) [list [string trimright $lx um] [string trimright $ly um]]
            }
        }
        load integrator
        set made($key) $cell
    }
    return $key
}

# Below 0.5 um the generator's drain and source metal1 comes within 0.16 um
# of the gate contact, so those contacts are drawn without vias and get
# their own further out.
proc params {kind w l} {
    if {$kind eq "n" && $w < 0.5} {
        return [list w $w l $l botc 0 viasrc 0 viadrn 0]
    }
    if {$kind eq "n"} {
        return [list w $w l $l botc 0]
    }
    return [list w $w l $l topc 0]
}

proc model {kind} {
    return [expr {$kind eq "n" ? "sg13_hv_nmos" : "sg13_hv_pmos"}]
}

proc place {name key x y} {
    global made
    set instance [getcell $made($key) child 0 0 parent ${x}um ${y}um]
    select cell $instance
    identify $name
    select clear
}

# ----------------------------------------------------------------------------
# Device list
# ----------------------------------------------------------------------------

# name kind w l units drain gate source. The units of one device are
# placed where the row's order puts them; the rows name the units.
set devices {
    ota_XM1   n 10   2.5  4 foldn    vgp      tail
    ota_XM2   n 10   2.5  4 foldp    vgn      tail
    ota_dummy n 10   2.5  2 vss      vss      vss
    ota_XM3   n 4    4    4 tail     ib       vss
    ota_XM4   n 4    4    1 ib       ib       vss
    ota_XM9   n 4    1    1 outp     ncasc    sinkp
    ota_XM10  n 4    1    1 outn     ncasc    sinkn
    ota_XM11  n 4    4    1 sinkp    cmfb     vss
    ota_XM12  n 4    4    1 sinkn    cmfb     vss
    ota_XM13  n 4    4    1 pbias    ib       vss
    ota_XM15  n 4    4    1 pcasc    ib       vss
    ota_XM18  n 1    4    1 ncasc    ncasc    vss
    ota_XM5   p 8    4    3 foldp    pbias    vdda
    ota_XM6   p 8    4    3 foldn    pbias    vdda
    ota_XM7   p 8    1    1 outp     pcasc    foldp
    ota_XM8   p 8    1    1 outn     pcasc    foldn
    ota_XM14  p 8    4    1 pbias    pbias    vdda
    ota_XM16  p 2    4    1 pcasc    pcasc    vdda
    ota_XM17  p 8    4    1 ncasc    pbias    vdda
    ota_XM21  p 1.2  0.4  1 pbias    pdb      vdda
    ota_XM22  p 1.2  0.4  1 pcasc    pdb      vdda
    ota_XM23  p 1.2  0.4  1 foldp    pdb      vdda
    ota_XM24  p 1.2  0.4  1 foldn    pdb      vdda
    ota_XM19  n 0.6  0.45 1 ib       pd       vss
    ota_XM20  n 0.6  0.45 1 ncasc    pd       vss
    ota_XM25  n 0.6  0.45 1 outp     pd       vss
    ota_XM26  n 0.6  0.45 1 outn     pd       vss
    ota_XM27  n 0.6  0.45 1 sinkp    pd       vss
    ota_XM28  n 0.6  0.45 1 sinkn    pd       vss
    XM1       n 0.6  0.45 1 pdb      pd       vss
    XM2       p 1.2  0.4  1 pdb      pd       vdda
    XM3       n 0.6  0.45 1 rstb     rst      vss
    XM4       p 1.2  0.4  1 rstb     rst      vdda
    XM5       n 1.2  0.45 1 blankb   phi      blankm
    XM6       n 1.2  0.45 1 blankm   pdb      vss
    XM7       p 1.2  0.4  1 blankb   phi      vdda
    XM8       p 1.2  0.4  1 blankb   pdb      vdda
    XM9       n 0.6  0.45 1 blank    blankb   vss
    XM10      p 1.2  0.4  1 blank    blankb   vdda
    XM11      n 0.6  0.45 1 p1       blank    vss
    XM12      n 0.6  0.45 1 p1       p2delay  vss
    XM13      p 1.2  0.4  1 p1m      blank    vdda
    XM14      p 1.2  0.4  1 p1       p2delay  p1m
    XM15      n 0.6  0.45 1 p1b      p1       vss
    XM16      p 1.2  0.4  1 p1b      p1       vdda
    XM17      n 1.2  0.45 1 p2b      p1bdelay p2m
    XM18      n 1.2  0.45 1 p2m      blank    vss
    XM19      p 1.2  0.4  1 p2b      blank    vdda
    XM20      p 1.2  0.4  1 p2b      p1bdelay vdda
    XM21      n 0.6  0.45 1 p2       p2b      vss
    XM22      p 1.2  0.4  1 p2       p2b      vdda
    XM23      n 0.3  0.45 1 p1bdelay p1       vss
    XM24      p 0.6  0.4  1 p1bdelay p1       vdda
    XM25      n 0.3  0.45 1 p2delay  p2b      vss
    XM26      p 0.6  0.4  1 p2delay  p2b      vdda
    XM27      p 2    0.4  1 divtop   pd       vdda
    XM28      p 0.5  20   1 vcm      vcm      divtop
    XM29      p 0.5  20   1 vss      vss      vcm
    XM30      n 0.6  0.45 1 vcm      pd       vss
    XM31      n 0.6  0.45 1 csoutp   p1       vcm
    XM32      p 1.2  0.4  1 csoutp   p1b      vcm
    XM33      n 0.6  0.45 1 csoutn   p1       vcm
    XM34      p 1.2  0.4  1 csoutn   p1b      vcm
    XM35      n 0.3  0.45 1 csctlp   p1       ib
    XM36      n 0.3  0.45 1 csctln   p1       ib
    XM37      n 0.6  0.45 1 csoutp   p2       outp
    XM38      p 1.2  0.4  1 csoutp   p2b      outp
    XM39      n 0.6  0.45 1 csoutn   p2       outn
    XM40      p 1.2  0.4  1 csoutn   p2b      outn
    XM41      n 0.3  0.45 1 csctlp   p2       cmfb
    XM42      n 0.3  0.45 1 csctln   p2       cmfb
    XM43      n 0.6  0.45 1 cmfb     pd       vss
    XM44      p 2    0.4  1 vgp      rstb     vgn
    XM45      n 2    0.45 1 outp     rst      outn
    XM46      p 4    0.4  1 outp     rstb     outn
}

foreach {name kind w l units drain gate source} $devices {
    set device($name) [list $kind $w $l $drain $gate $source]
    for {set unit 1} {$unit <= $units} {incr unit} {
        set unit_of(${name}_$unit) $name
    }
}

# ----------------------------------------------------------------------------
# Floor plan: two stacks of nMOS row, channel and pMOS row
# ----------------------------------------------------------------------------

# The input pair is common centroid along the row, ABBAABBA between two
# dummies. Its loads and the folded-cascode halves alternate and sit in
# mirrored pairs.
set rows(1,n) {
    ota_dummy_1
    ota_XM1_1 ota_XM2_1 ota_XM2_2 ota_XM1_2 ota_XM1_3 ota_XM2_3 ota_XM2_4 ota_XM1_4
    ota_dummy_2
    ota_XM3_1 ota_XM3_2 ota_XM3_3 ota_XM3_4
    ota_XM11_1 ota_XM9_1 ota_XM10_1 ota_XM12_1
    ota_XM4_1 ota_XM13_1 ota_XM15_1 ota_XM18_1
}
set rows(1,p) {
    ota_XM5_1 ota_XM6_1 ota_XM5_2 ota_XM6_2 ota_XM5_3 ota_XM6_3
    ota_XM7_1 ota_XM8_1
    ota_XM14_1 ota_XM17_1 ota_XM16_1
    ota_XM21_1 ota_XM22_1 ota_XM23_1 ota_XM24_1
}
set rows(2,n) {
    ota_XM19_1 ota_XM20_1 ota_XM25_1 ota_XM26_1 ota_XM27_1 ota_XM28_1
    XM1_1 XM3_1 XM5_1 XM6_1 XM9_1 XM11_1 XM12_1 XM15_1 XM17_1 XM18_1
    XM21_1 XM23_1 XM25_1 XM30_1 XM43_1
    XM31_1 XM33_1 XM35_1 XM36_1 XM37_1 XM39_1 XM41_1 XM42_1 XM45_1
}
set rows(2,p) {
    XM2_1 XM4_1 XM7_1 XM8_1 XM10_1 XM13_1 XM14_1 XM16_1 XM19_1 XM20_1
    XM22_1 XM24_1 XM26_1 XM27_1
    XM32_1 XM34_1 XM38_1 XM40_1 XM44_1 XM46_1
}

# The divider's pMOS diodes each sit in an n-well of their own, tied to
# their source, at the right end of the second pMOS row.
set wells {XM28_1 XM29_1}

# Small capacitors above the second stack: name, top plate, bottom plate and
# side in um. XC3 (36.5 um in the schematic) is over the generator's 30 um,
# so it is drawn as two units of the same total area.
set small_caps {
    XC3_1 vcm      vss    25.81
    XC3_2 vcm      vss    25.81
    XC4_1 cmfb     outp   18.3
    XC5_1 cmfb     outn   18.3
    XC6_1 csctlp   csoutp 18.3
    XC7_1 csctln   csoutn 18.3
    XC8_1 p1bdelay vss    10
    XC9_1 p2delay  vss    10
}

# ----------------------------------------------------------------------------
# Nets of every channel, and the nets that need a spine
# ----------------------------------------------------------------------------

proc unit_nets {unit} {
    global device unit_of
    lassign $device($unit_of($unit)) kind w l drain gate source
    return [list $drain $gate $source]
}

proc rail_of {kind} {
    return [expr {$kind eq "n" ? "vss" : "vdda"}]
}

# Each channel holds the nMOS row's tracks below the pMOS row's, so that
# drops from the two rows never meet. A net in both halves joins through
# its spine.
set groups {}
foreach stack {1 2} {
    foreach kind {n p} {
        set units $rows($stack,$kind)
        if {$stack == 2 && $kind eq "p"} {
            set units [concat $units $wells]
        }
        set nets {}
        foreach unit $units {
            lassign [unit_nets $unit] drain gate source
            foreach net [list $drain $source] {
                if {$net ne [rail_of $kind]} {
                    lappend nets $net
                }
            }
            lappend nets $gate
        }
        set channel_nets($stack,$kind) [lsort -unique $nets]
        lappend groups $stack,$kind
    }
}
set nets {}
foreach {name plus minus size} $small_caps {
    lappend nets $plus $minus
}
set channel_nets(3,c) [lsort -unique $nets]
lappend groups 3,c

set ports {vdda vss ib pd rst phi vgp vgn outp outn}
set spine_nets $ports
foreach group $groups {
    foreach net $channel_nets($group) {
        incr uses($net)
    }
}
foreach net [array names uses] {
    if {$uses($net) > 1} {
        lappend spine_nets $net
    }
}
set spine_nets [lsort -unique $spine_nets]

# Spines are metal3 columns left of the devices, one for each net, 0.8 um
# apart so that a via pad fits between two of them
set index 0
foreach net $spine_nets {
    set spine($net) [expr {-3.0 - 0.8 * $index}]
    incr index
}
set left [expr {-3.0 - 0.8 * $index - 1.0}]

# ----------------------------------------------------------------------------
# Channels: metal2 tracks, metal3 drops, vias at both ends
# ----------------------------------------------------------------------------

proc track_y {net stack half} {
    global channel_nets channel_base
    set index [lsearch -exact $channel_nets($stack,$half) $net]
    if {$half eq "p"} {
        incr index [llength $channel_nets($stack,n)]
    }
    return [expr {$channel_base($stack) + 0.6 * $index}]
}

proc reach {net stack half x} {
    global reach
    lappend reach($net,$stack,$half) $x
}

# Drain and source drops step 0.1 um outwards before they turn, which keeps
# them 0.24 um clear of the gate line of a 0.4 um device (M3.e).
proc drop {pin side net stack half} {
    lassign $pin x y
    set y_track [track_y $net $stack $half]
    via via2 $x $y
    if {$side eq "G"} {
        set xd $x
    } else {
        set xd [expr {$x + ($side eq "L" ? -0.1 : 0.1)}]
        rect metal3 [expr {min($x, $xd) - 0.1}] [expr {$y - 0.145}] \
                    [expr {max($x, $xd) + 0.1}] [expr {$y + 0.145}]
    }
    m3_line $xd $y $y_track
    via via2 $xd $y_track
    reach $net $stack $half $xd
}

proc m1_strap {pin y} {
    lassign $pin x py
    rect metal1 [expr {$x - 0.13}] $py [expr {$x + 0.13}] $y
}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

proc unit_key {unit} {
    global device unit_of
    lassign $device($unit_of($unit)) kind w l
    return [make [model $kind] [params $kind $w $l]]
}

# Make every cell first, so that the rows can be spaced by their sizes
foreach stack {1 2} {
    foreach kind {n p} {
        foreach unit $rows($stack,$kind) {
            unit_key $unit
        }
    }
}
foreach unit $wells {
    unit_key $unit
}

# Distance from the gate label to the far edge of the cell
proc reach_below {key} {
    global made
    return [expr {[lindex $made($key,G) 1] - [lindex $made($key,box) 1]}]
}

proc reach_above {key} {
    global made
    return [expr {[lindex $made($key,box) 3] - [lindex $made($key,G) 1]}]
}

# Places a row from x = 0 with its gate labels on y_gate, wires it, and
# returns the x where it ends.
proc row {stack kind units y_gate y_rail {x 0.0}} {
    global made pin device unit_of
    foreach unit $units {
        set key [unit_key $unit]
        lassign $made($key,box) bx1 by1 bx2 by2
        set x [expr {$x - $bx1}]
        set y [expr {$y_gate - [lindex $made($key,G) 1]}]
        place $unit $key $x $y
        foreach side {L R G} {
            lassign $made($key,$side) dx dy
            set pin($unit,$side) [list [expr {$x + $dx}] [expr {$y + $dy}]]
        }

        # The gate pad is short of the metal2 minimum area, so it is carried
        # on towards the channel.
        lassign $pin($unit,G) gx gy
        set towards [expr {$kind eq "n" ? 0.5 : -0.5}]
        rect metal2 [expr {$gx - 0.115}] $gy [expr {$gx + 0.115}] [expr {$gy + $towards}]

        # Drain and source pads of narrow devices are short of the metal2
        # minimum area, so they are carried on away from the gate. Where the
        # generator left out the vias, they go 0.45 um further out.
        set away [expr {$kind eq "n" ? -1 : 1}]
        foreach side {L R} {
            lassign $pin($unit,$side) px py
            if {[string match "*viasrc 0*" $key]} {
                rect metal1 [expr {$px - 0.13}] $py [expr {$px + 0.13}] [expr {$py + $away * 0.85}]
                via via1 $px [expr {$py + $away * 0.45}]
                rect metal2 [expr {$px - 0.1}] [expr {$py + $away * 0.15}] [expr {$px + 0.1}] [expr {$py + $away * 0.95}]
                set pin($unit,$side) [list $px [expr {$py + $away * 0.75}]]
            } else {
                rect metal2 [expr {$px - 0.1}] $py [expr {$px + 0.1}] [expr {$py + $away * 0.8}]
            }
        }

        lassign [unit_nets $unit] drain gate source
        foreach side {L R} net [list $drain $source] {
            if {$net eq [rail_of $kind]} {
                m1_strap $pin($unit,$side) $y_rail
            } else {
                drop $pin($unit,$side) $side $net $stack $kind
            }
        }
        drop $pin($unit,G) G $gate $stack $kind
        # Cells sit 1.45 um apart. Closer, the thick-oxide layers of two
        # cells of unequal height merge into notches under TGO.f's 0.86 um.
        set x [expr {$x + $bx2 + 1.45}]
    }
    return $x
}

proc ntap {y x1 x2} {
    rect hvnsc $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
    rect hvnsd [expr {$x1 - 0.07}] [expr {$y - 0.15}] [expr {$x2 + 0.07}] [expr {$y + 0.15}]
}

proc ptap {y x1 x2} {
    box values ${x1}um [expr {$y - 0.08}]um ${x2}um [expr {$y + 0.08}]um
    sg13g2::hvsubconn_draw
}

proc rail {net y x2} {
    global left spine rails
    rect metal1 $left [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    lappend rails($net) $y
}

# ----------------------------------------------------------------------------
# Integrating capacitors: 20 columns of 20 units
# ----------------------------------------------------------------------------

# Each unit is 28.82 um square (the generator's largest is 30 um), 200 units
# a side, 250.1 pF by the kit's model against 250.0 pF for one 408.2 um
# plate. Columns run in blocks of ABBA and BAAB, each of which holds both
# capacitors' centroids on its middle, and the blocks put one edge column on
# each capacitor. Top plates join in the top metal, bottom plates in metal5,
# and each capacitor leaves its top plate at one end and its bottom plate at
# the other.
set unit_size  28.82
set pitch      31.0
set columns    20
set per_column 20
set plate_key [make cap_cmim [list w $unit_size l $unit_size]]
lassign $made($plate_key,box) cx1 cy1 cx2 cy2
set m5_half  [expr {$cx2}]
set top_half [expr {$unit_size / 2 - 0.2}]

set array_x0 [expr {$m5_half + 2.0}]
set array_y0 [expr {$m5_half + 30.0}]
set array_top [expr {$array_y0 + ($per_column - 1) * $pitch + $m5_half}]
set array_bottom [expr {$array_y0 - $m5_half}]
set array_right [expr {$array_x0 + ($columns - 1) * $pitch + $m5_half}]

# Capacitor A is XC1 (vgp over outn), B is XC2 (vgn over outp)
set pattern {A B B A  B A A B  A B B A  B A A B  B A A B}
set placed(A) 0
set placed(B) 0
for {set column 0} {$column < $columns} {incr column} {
    set side [lindex $pattern $column]
    set x [expr {$array_x0 + $column * $pitch}]
    for {set row 0} {$row < $per_column} {incr row} {
        set y [expr {$array_y0 + $row * $pitch}]
        set name [expr {$side eq "A" ? "XC1" : "XC2"}]_[incr placed($side)]
        place $name $plate_key $x $y
        if {$row > 0} {
            set below [expr {$y - $pitch}]
            rect metal5 [expr {$x - 10}] [expr {$below + $m5_half}] [expr {$x + 10}] [expr {$y - $m5_half}]
            rect metal6 [expr {$x - 10}] [expr {$below + $top_half}] [expr {$x + 10}] [expr {$y - $top_half}]
        }
    }
    set y_last [expr {$array_y0 + ($per_column - 1) * $pitch}]
    if {$side eq "A"} {
        rect metal6 [expr {$x - 10}] [expr {$y_last + $top_half}] [expr {$x + 10}] [expr {$array_top + 3}]
        rect metal5 [expr {$x - 10}] [expr {$array_y0 - $m5_half}] [expr {$x + 10}] [expr {$array_bottom - 16}]
    } else {
        rect metal5 [expr {$x - 10}] [expr {$y_last + $m5_half}] [expr {$x + 10}] [expr {$array_top + 16}]
        rect metal6 [expr {$x - 10}] [expr {$array_y0 - $top_half}] [expr {$x + 10}] [expr {$array_bottom - 3}]
    }
}

# Buses: top plates nearer the array, bottom plates beyond them
proc bus {layer net y1 y2} {
    global spine array_right bus_at
    set x [expr {$spine($net) - 1.0}]
    rect $layer $x $y1 $array_right $y2
    set y [expr {($y1 + $y2) / 2}]
    lappend bus_at($net) $y
    stack_up $spine($net) $y $layer
}
bus metal6 vgp  [expr {$array_top + 3}]     [expr {$array_top + 13}]
bus metal5 outp [expr {$array_top + 16}]    [expr {$array_top + 26}]
bus metal6 vgn  [expr {$array_bottom - 13}] [expr {$array_bottom - 3}]
bus metal5 outn [expr {$array_bottom - 26}] [expr {$array_bottom - 16}]

# ----------------------------------------------------------------------------
# Stacks of devices above the array
# ----------------------------------------------------------------------------

set base [expr {$array_top + 36}]
foreach stack {1 2} {
    set depth 0
    foreach unit $rows($stack,n) {
        set depth [expr {max($depth, [reach_below [unit_key $unit]])}]
    }
    set height 0
    set units $rows($stack,p)
    if {$stack == 2} {
        set units [concat $units $wells]
    }
    foreach unit $units {
        set extra [expr {[lsearch -exact $wells $unit] >= 0 ? 2.0 : 0.0}]
        set height [expr {max($height, [reach_above [unit_key $unit]] + $extra)}]
    }

    set y_vss $base
    set y_ngate [expr {$y_vss + 0.8 + $depth}]
    set channel_base($stack) [expr {$y_ngate + 1.1}]
    set tracks [expr {[llength $channel_nets($stack,n)] + [llength $channel_nets($stack,p)]}]
    set y_pgate [expr {$channel_base($stack) + 0.6 * ($tracks - 1) + 1.1}]
    set y_vdda [expr {$y_pgate + $height + 0.8}]

    set n_end [row $stack n $rows($stack,n) $y_ngate $y_vss]
    set p_end [row $stack p $rows($stack,p) $y_pgate $y_vdda]
    set end [expr {max($n_end, $p_end)}]
    if {$stack == 2} {
        set well_start [expr {$p_end + 3.0}]
        set end [expr {max($end, $well_start)}]
    }
    set stack_end($stack) $end
    set stack_y($stack) [list $y_vss $y_pgate $y_vdda]
    set base [expr {$y_vdda + 3.0}]
}

# ----------------------------------------------------------------------------
# Divider pMOS in their own wells
# ----------------------------------------------------------------------------

lassign $stack_y(2) y_vss y_pgate y_vdda
set x $well_start
foreach unit $wells {
    set key [unit_key $unit]
    lassign $made($key,box) bx1 by1 bx2 by2
    set x_end [row 2 p [list $unit] $y_pgate $y_vdda $x]
    set x_cell [expr {$x - $bx1}]
    set y_cell [expr {$y_pgate - [lindex $made($key,G) 1]}]

    # A tap strip along the whole device (LU.a allows 20 um), joined to the
    # source in metal1 over the source's end
    lassign $pin($unit,L) dx dy
    lassign $pin($unit,R) sx sy
    set ty [expr {$y_cell + $by2 + 0.6}]
    ntap $ty $dx $sx
    rect metal1 $dx [expr {$ty - 0.15}] [expr {$sx + 0.15}] [expr {$ty + 0.15}]
    m1_strap $pin($unit,R) $ty
    rect nwell [expr {$x_cell + $bx1}] [expr {$y_cell + $by1}] [expr {$x_cell + $bx2}] [expr {$ty + 0.9}]
    set x [expr {$x_end + 4.0}]
}
set stack_end(2) [expr {max($stack_end(2), $x)}]

# ----------------------------------------------------------------------------
# Small capacitors above the second stack, plates down to a channel
# ----------------------------------------------------------------------------

set channel_base(3) $base
set y_caps [expr {$base + 0.6 * [llength $channel_nets(3,c)] + 8.0}]
set x 0.0
foreach {name plus minus size} $small_caps {
    set key [make cap_cmim [list w $size l $size]]
    lassign $made($key,box) bx1 by1 bx2 by2
    set x [expr {$x - $bx1}]
    set y [expr {$y_caps - $by1}]
    place $name $key $x $y

    # Bottom plate tab in metal5, top plate tab in the top metal
    set edge [expr {$y + $by1}]
    set xm [expr {$x - $size / 4}]
    set xp [expr {$x + $size / 4}]
    rect metal5 [expr {$xm - 1.0}] $edge [expr {$xm + 1.0}] [expr {$edge - 3.0}]
    stack_up $xm [expr {$edge - 2.5}] metal5
    m3_line $xm [expr {$edge - 2.5}] [track_y $minus 3 c]
    via via2 $xm [track_y $minus 3 c]
    reach $minus 3 c $xm

    rect metal6 [expr {$xp - 1.0}] [expr {$y - $size / 2 + 0.2}] [expr {$xp + 1.0}] [expr {$edge - 5.0}]
    stack_up $xp [expr {$edge - 4.0}] metal6
    m3_line $xp [expr {$edge - 4.0}] [track_y $plus 3 c]
    via via2 $xp [track_y $plus 3 c]
    reach $plus 3 c $xp

    set x [expr {$x + $bx2 + 3.0}]
}
set stack_end(3) $x

# ----------------------------------------------------------------------------
# Tracks, spines and rails
# ----------------------------------------------------------------------------

foreach key [array names reach] {
    lassign [split $key ,] net stack half
    set y [track_y $net $stack $half]
    set xs $reach($key)
    if {[info exists spine($net)]} {
        lappend xs $spine($net)
        lappend spine_at($net) $y
        via via2 $spine($net) $y
    }
    set xs [lsort -real $xs]
    set x_end [expr {max([lindex $xs end], [lindex $xs 0] + 0.5)}]
    rect metal2 [expr {[lindex $xs 0] - 0.15}] [expr {$y - 0.15}] \
                [expr {$x_end + 0.15}] [expr {$y + 0.15}]
}

foreach stack {1 2} {
    lassign $stack_y($stack) y_vss y_pgate y_vdda
    set end [expr {$stack_end($stack) + 1.0}]
    rail vss $y_vss $end
    rail vdda $y_vdda $end
    ptap $y_vss 0.5 [expr {$end - 1.5}]
}
lassign $stack_y(1) y_vss y_pgate y_vdda
ntap $y_vdda 1.0 [expr {$stack_end(1) - 1.0}]
rect nwell 0 [expr {$y_pgate - 0.6}] $stack_end(1) [expr {$y_vdda + 0.9}]
lassign $stack_y(2) y_vss y_pgate y_vdda
ntap $y_vdda 1.0 [expr {$well_start - 3.0}]
rect nwell 0 [expr {$y_pgate - 0.6}] [expr {$well_start - 2.0}] [expr {$y_vdda + 0.9}]

foreach net {vss vdda} {
    foreach y $rails($net) {
        via via1 $spine($net) $y
        rect metal2 [expr {$spine($net) - 0.15}] [expr {$y - 0.25}] \
                    [expr {$spine($net) + 0.15}] [expr {$y + 0.25}]
        via via2 $spine($net) $y
        lappend spine_at($net) $y
    }
}
foreach net [array names bus_at] {
    lappend spine_at($net) {*}$bus_at($net)
}

set top_y [expr {$channel_base(3) + 0.6 * [llength $channel_nets(3,c)]}]
foreach net $spine_nets {
    set ys [lsort -real $spine_at($net)]
    if {[lsearch -exact $ports $net] >= 0} {
        lappend ys $top_y
    }
    m3_line $spine($net) [lindex $ys 0] [lindex $ys end]
}

# ----------------------------------------------------------------------------
# Port labels, at the top end of each port's spine
# ----------------------------------------------------------------------------

set index 0
foreach port $ports {
    box values $spine($port)um ${top_y}um $spine($port)um ${top_y}um
    label $port c metal3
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
