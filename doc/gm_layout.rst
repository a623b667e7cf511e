=================================
heiss-phase transconductor layout
=================================

1 Design
========

The transconductor (cells/gm.spice) is drawn by layout/gm.tcl, a Magic
script that places the kit's own sg13_hv device, rsil, rhigh and cap_cmim
generators from libs.tech/magic, wires them and writes build/layout/gm.gds.
Magic leaves EXTBlock and nSD off its rhigh cells, so layout/rhigh_marks.py
adds them to the GDS (`make layout_gm` runs both). The block measures
183.0 um by 403.3 um (73,811 um²).

The devices stand in eleven rows. Every source and drain strip, and every gate,
is brought straight up or down on metal3 to a metal4 track of its net in the
channel above or below its row: drains and gates go up, sources go down.
Nets that reach more than one channel, and every port, run on metal5 spines
along the right edge. The MIM plates reach their tracks on metal5 and
TopMetal1. The rows are listed below from the bottom up.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Row
     - Contents
   * - resistors 1
     - XRR as 32 rsil segments of 0.5 um by 44.375 um, XRF as 21 rhigh
       segments of 0.5 um by 35 um
   * - resistors 2
     - XRS1 and XRS2 as 4 segments each of 2 um by 43 um, XRT1 and XRT2 as
       10 segments each of 1 um by 43.3 um, both pairs interleaved A B B A
   * - bias
     - XMB1, XMB2, XMR1, XMR2, the tail XMT1 and XMT2 (11 fingers each),
       XMFS, XMV1, XMA1, XMH3, XMH4
   * - sinks
     - XMS1 to XMS6 mirrored about the row's middle, XMA2 to XMA4, XMA7,
       XMA8, XMD2 to XMD6, with a substrate tie on each side of XMA4
   * - pair, lower
     - XM1 and XM2 in units of 12 fingers, A A B B, each pair of units in
       an isolated p-well on its source
   * - pair, upper
     - the same units, B B A A
   * - follower
     - XMF with XMG1 and XMG2 in one isolated p-well on fg, XMH1 and XMH2
       each in its own on gp and gn
   * - folding sources, lower
     - XMP1 and XMP2 in quarters of 13 fingers of 6 um, A B B A, with
       n-well taps between the quarters
   * - folding sources, upper
     - the same quarters, B A A B, and XMR3
   * - pMOS
     - XMG3, XMG4, XMV2, XMA5, XMA6, XMD1, XMD7 to XMD12 in one n-well on
       vdda; XMC1 and XMC2 each in an n-well of its own on its source
   * - capacitors
     - XCF as 3 by 3 units of 21.065 um, plates bridged; XCB1, XCB2

Substrate ties stand between the device groups of each n-MOS row, so that
no part of N+ active lies more than 20 um from one (the kit's rule LU.b).

The input pair is common centroid over its two rows, and so are the folding
sources, which share one n-well on vdda. Each of the pair's four isolated
p-wells holds two units of one device, with its bulk on that device's
source (sp or sn). Each well ends in a dummy of two fingers on both sides
whose gate, source and drain sit on the well's net, and taps on that net
stand at both ends and in the middle of the well.

Long resistors are split into series segments of one length, and each
segment turns the chain around, so the joints alternate between the channels
above and below the row. LVS merges the segments again. The generator limits
a MIM to 30 um a side, so XCF is written in the schematic as the nine units
that are drawn (w = l = 21.065 um, m = 9), 3,993.6 um² against 3,994.2 um²
for the 63.2 um square it replaced.

The seven isolated p-wells are drawn by the kit's hvdeep_nwell_draw procedure
(nBuLay, n-well ring and tie ring on vdda), with the tie diffusion and the
n-well widened outwards to meet TGO.f. They measure as listed below, to the
outer edge of the n-well ring. Their isolbox devices are not in
cells/gm.spice (signoff/pending, gm_isolbox).

.. list-table::
   :header-rows: 1
   :widths: 30 20 25 25

   * - Well
     - Net
     - l (um)
     - w (um)
   * - input pair, four wells
     - sp, sn
     - 71.45
     - 17.56
   * - follower and boosters
     - fg
     - 60.56
     - 17.56
   * - level shift XMH1
     - gp
     - 12.64
     - 17.56
   * - level shift XMH2
     - gn
     - 12.64
     - 17.56

2 Ports
=======

Every port is labelled on its metal5 spine in the top cell, at the spine's
lowest track, as listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Port
     - Layer
     - Place
   * - vdda, vss, ib, pd
     - Metal5
     - spines at the right edge
   * - inp, inn
     - Metal5
     - spines at the right edge, tracks above both pair rows
   * - outp, outn
     - Metal5
     - spines at the right edge, tracks above the sink and pMOS rows

3 Checks
========

`signoff run signoff/gm.toml` judges the block alone at the three locked
corners. The run of commit 512dfa8 gave the results below, with the row
simulated on the netlist that Magic extracted (capacitance only).

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Check
     - Result
   * - DRC
     - no violation in the kit's KLayout decks, one thread (their LU.b
       passes an N+ active shape whole when any part of it lies within
       20 um of a tie, so it does not judge each part; section 1 says how
       the ties are placed for the rule as written)
   * - LVS
     - 60 devices and 8 ports match
   * - Wiring capacitance
     - 3,186 fF
   * - gm_rout (at least 100 Mohm)
     - 1826 Mohm at tt, 1481 Mohm at ss_cold, 1740 Mohm at ff_hot

The row is the output resistance per side of benches/gm_dc.spice, with the
outputs held at their own common mode. The architecture (section 4, Blocks
and ports) asks for at least 100 Mohm, against the OTA offset that leaks
through the gm output. The same runs printed the other
figures of that bench on the extracted netlist, listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Gm (mS)
     - 0.3189
     - 0.3408
     - 0.2936
   * - Gm change, drive on to off (ppm)
     - 168
     - 95
     - 260
   * - Supply current (uA)
     - 169.3
     - 169.3
     - 169.1
   * - Output common mode below vdda (V)
     - 1.045
     - 1.068
     - 1.024

Most of the wiring capacitance sits on vss (1,024 fF), vdda (456 fF) and pb
(357 fF), which reaches both rows of folding sources. The matched nets carry the capacitance listed below, summed from
the same extracted netlist.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Net
     - Net
     - fF
     - fF
   * - inp
     - inn
     - 217.0
     - 216.7
   * - sp
     - sn
     - 260.8
     - 279.0
   * - xp
     - xn
     - 335.9
     - 324.2
   * - outp
     - outn
     - 80.8
     - 75.3
   * - bp
     - bn
     - 83.5
     - 76.6
   * - gp
     - gn
     - 75.8
     - 67.2

The differences come from the track and spine lengths, which follow where
each net's pins stand in its rows, not from the devices.

4 Picture
=========

doc/layout_gm.png shows the GDS of commit 512dfa8, drawn by doc/plot_block.py
(`make layout_gm_png`).
