=================================
heiss-phase merged chopper layout
=================================

1 Design
========

The merged chopper (cells/chopper.spice) is drawn by layout/chopper.tcl, a
Magic script that places the kit's own sg13_hv device generators from
libs.tech/magic, wires them and writes build/layout/chopper.gds. Every
device is one generated cell with nf = 1 and its gate contact on one side
only. The block measures 39.3 um by 24.15 um (949.1 um²).

The direct path (XND1 to XND4, XND9, XND10, XCS1, XCS2, XSW1, XSW2) is drawn
left of a vertical axis, and the crossed path (XND5 to XND8, XND11, XND12,
XCS3, XCS4, XSW3, XSW4) is drawn by the same procedure as its mirror image
on the right. The short gate (XNI1 to XNI6), its stack loads XCS5 and XCS6
and the blank short XSW5 sit on the axis, with the pa and pc inputs of the
short gate at mirrored places and its blank input on the axis. The rows are
listed below from the bottom up.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Row
     - Contents
   * - vdda rail
     - n-well tap strip and metal1 rail under the stack loads
   * - stack loads
     - XCS1 to XCS6, gates up, sources and drains strapped down to the rail
   * - stack node tracks
     - na, ns, ns2 (on one track) and nc; na2 and nc2 (on the other)
   * - vss rail
     - substrate tap strip (the kit's hvsubconn) and metal1 rail
   * - pull-downs
     - the three NAND3 stacks, series nodes joined in metal1, gates up
   * - input tracks
     - chop, blank, chopb; blankb; ps; pa and pc
   * - pull-ups
     - NAND3 pull-ups in gate columns above their pull-downs, gates down
   * - vdda rail
     - n-well tap strip and metal1 rail
   * - drive track
     - pa, ps and pc
   * - switches
     - XSW1, XSW2, XSW5, XSW4, XSW3, gates down
   * - signal tracks
     - inp, inn, and the two output tracks with their crossover

Tracks are metal2, every pin reaches its track through a metal3 drop, and
metal3 links join the tracks of one net across a row. The two vdda rails
meet in metal3 at both edges. Left of the axis the lower output track is
outp and the upper outn, right of the axis the reverse, so that each switch
of the crossed path lands on the same track as its mirror image in the
direct path. At the axis outp steps up in metal2 and outn steps down
through metal3.

2 Ports
=======

Every port is labelled on metal in the top cell, as listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Layer
     - Place
   * - vdda
     - Metal1
     - upper tap rail, full width
   * - vss
     - Metal1
     - substrate tap rail, full width
   * - chop, chopb
     - Metal2
     - lowest input track, run out to the left and right edges
   * - blank
     - Metal2
     - lowest input track, on the axis
   * - blankb
     - Metal2
     - second input track, full width
   * - inp, inn
     - Metal2
     - lower two signal tracks
   * - outp, outn
     - Metal2
     - upper two signal tracks, swapped at the axis

3 Checks
========

`signoff run signoff/chopper.toml` judges the block alone at the three
locked corners. The run of commit d6dfab3 gave the results below, with the
row simulated on the netlist that Magic extracted (capacitance only).

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Check
     - Result
   * - DRC
     - no violation in the kit's KLayout decks, one thread
   * - LVS
     - 29 devices and 10 ports match
   * - Wiring capacitance
     - 67.5 fF
   * - chopper_ron (at most 10 kohm)
     - 3.785 kohm at tt, 5.043 kohm at ss_cold, 3.052 kohm at ff_hot

The deck benches/chopper_ron.spice closes each path with chop high or low
and blank low, and passes 10 mV through every chopping switch at the gm
output common mode (vdda - 1.0 V). At 10 kohm the gm output resistance of at
least 100 Mohm takes no more than 100 ppm of the signal current around the
switch. The direct and crossed paths read the same resistance at every
corner, because the extraction adds no wire resistance.

The mirrored nets of the two paths carry the wiring capacitance listed
below, summed from the same extracted netlist.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Direct
     - Crossed
     - Direct (fF)
     - Crossed (fF)
   * - pa
     - pc
     - 4.82
     - 4.84
   * - na
     - nc
     - 5.03
     - 5.02
   * - na2
     - nc2
     - 5.28
     - 5.28
   * - chop
     - chopb
     - 4.77
     - 4.77
   * - outp
     - outn
     - 5.01
     - 4.96

The 1 % between outp and outn comes from the crossover and from the blank
short, which is not mirrored. inp and inn are not mirror images of each
other in this floor plan: inn's track spans both outer switches, and inn
carries 6.91 fF against 4.57 fF on inp.

Magic reports one CIF warning while writing the GDS ("parent and child
disagree on CIF" for the thick-oxide layer along the upper vdda tap strip).
The KLayout decks find no violation in the written GDS.

4 Picture
=========

doc/layout_chopper.png shows the GDS of commit 8d21161, drawn by
doc/plot_block.py (`make layout_chopper_png`).
