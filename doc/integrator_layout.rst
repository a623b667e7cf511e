===============================
heiss-phase integrator layout
===============================

1 Design
========

The integrator (cells/integrator.spice) and the folded-cascode OTA inside it
(cells/ota.spice) are drawn by layout/integrator.tcl, a Magic script that
places the kit's own sg13_hv and cap_cmim generators from libs.tech/magic,
wires them and writes build/layout/integrator.gds as one flat-wired cell.
Every MOS unit is one generated cell with nf = 1. A device with m or ng above
one is drawn as that many units in parallel, so the input pair XM1 and XM2
(ng = 4) is four units of 10 um each and the loads XM5 and XM6 (m = 3) three
units of 8 um each. The block measures 651.4 um by 805.3 um (0.525 mm²),
almost all of it the two integrating capacitors.

Each C_int is 200 units of 28.82 um square, because the generator draws no
MIM wider than 30 um. The kit's model gives 250.1 pF for the 200 units
against 250.0 pF for the schematic's single 408.2 um plate, and LVS matches
the two after parallel merge. The 400 units form 20 columns of 20 at a pitch
of 31 um, and each column belongs to one capacitor. The columns run in the
blocks ABBA BAAB ABBA BAAB BAAB (A for XC1, B for XC2), each of which puts
the centroids of both capacitors on its middle, so the two arrays share one
centroid and each owns one edge column. No dummy units are drawn. Top plates
(TopMetal1) sit on the virtual grounds as in the schematic, and the bottom
plates (Metal5) on the OTA outputs.

The rows are listed below from the bottom up.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Row
     - Contents
   * - outn bus
     - Metal5, bottom plates of XC1
   * - vgn bus
     - TopMetal1, top plates of XC2
   * - C_int array
     - XC1 and XC2, 20 columns of 20 units
   * - vgp bus
     - TopMetal1, top plates of XC1
   * - outp bus
     - Metal5, bottom plates of XC2
   * - OTA nMOS
     - dummy, input pair in ABBAABBA, dummy, tail XM3 (four units), sink and cascode pairs XM11 XM9 XM10 XM12, bias XM4 XM13 XM15 XM18
   * - OTA channel
     - 23 tracks, the nMOS row's below the pMOS row's
   * - OTA pMOS
     - loads XM5 and XM6 alternating, cascodes XM7 XM8, bias XM14 XM17 XM16, power-down XM21 to XM24
   * - control nMOS
     - OTA power-down XM19 XM20 XM25 to XM28, inverters, phase generator, CMFB switches, reset XM45
   * - control channel
     - 50 tracks, the nMOS row's below the pMOS row's
   * - control pMOS
     - inverters, phase generator, divider XM27, CMFB switches, reset XM44 and XM46, then the divider diodes XM28 and XM29
   * - small capacitors
     - XC3 (two units), XC4 to XC9, plates brought down to an 11-track channel

Tracks are Metal2. Every drain, source and gate reaches its track through a
Metal3 drop, and the drops of the nMOS row stop below those of the pMOS row,
so the two never cross. Nets that leave a channel, and every port, run on
Metal3 spines left of the rows, 0.8 um apart, and the capacitor buses reach
their spines through via stacks. Each stack has a substrate tap strip under
its nMOS row and an n-well tap strip over its pMOS row. The divider diodes
XM28 and XM29 each sit in an n-well of their own, tapped along the device
and tied to its source.

2 Ports
=======

Every port is labelled on Metal3 in the top cell, at the top end of its
spine, as listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 16 64

   * - Port
     - Layer
     - Place
   * - vdda, vss
     - Metal3
     - spines joined to every tap rail
   * - ib, pd, rst, phi
     - Metal3
     - spines
   * - vgp, vgn
     - Metal3
     - spines, down to the TopMetal1 buses
   * - outp, outn
     - Metal3
     - spines, down to the Metal5 buses

3 Checks
========

`signoff run signoff/integrator.toml` judges the block alone at the three
locked corners. The run of commit 18b365b ended SIGNOFF OPEN with the results
below, the row simulated on the netlist that Magic extracted (capacitance
only).

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Check
     - Result
   * - DRC
     - one rule broken in the kit's KLayout decks, MIM.gR (see below)
   * - LVS
     - refused at that commit, because the schematic held four cparasitic wire loads (see below)
   * - Wiring capacitance
     - 7.35 pF
   * - integrator_cint (at least 165 pF)
     - 250.8 pF at tt, 275.6 pF at ss_cold, 226.0 pF at ff_hot

The deck benches/integrator_cint.spice stops phi after the SC CMFB has
settled, releases reset and drives 2 uA into vgp and out of vgn, so that
C_int is 2 I divided by the slope of outp - outn. The 165 pF minimum is the
C_int that keeps the swing within 0.9 V at ff_hot (DR-22). The schematic
reads 250.1 pF at tt on the same deck. The corners follow the cmim
capacitance corners (wcs at ss_cold, bcs at ff_hot).

MIM.gR is the kit's recommended limit of 174,800 um² of MIM for a whole
chip. The two capacitors alone need 333,000 um², and even 165 pF a side
would need 220,000 um², so this rule can only be met by a different C_int or
capacitor device, not by another drawing.

signoff refused the cparasitic wire loads XCW1 to XCW4 of the schematic as
ideal elements, which no layout can match. The loads have since moved to
the level above (cells/heiss_phase.spice and the benches that hold the
integrator), and LVS matches 83 devices and 10 ports with the same
integrator_cint figures.

Magic reports six CIF warnings while writing the GDS ("parent and child
disagree on CIF" for the thick-oxide layer along the tap strips). The
KLayout decks find no thick-oxide violation in the written GDS.

4 Picture
=========

doc/layout_integrator.png shows the GDS of commit 8d21161, drawn by
doc/plot_block.py (`make layout_integrator_png`).
