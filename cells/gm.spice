* ============================================================================
* gm.spice    degenerated nMOS transconductor with CT CMFB
* ============================================================================

.subckt gm vdda vss ib pd inp inn outp outn

* ---- bias from ib ----------------------------------------------------------

XMB1  nb     nb     vss    vss    sg13_hv_nmos w=4u    l=2u    ng=1  m=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ mirror unit, 10 uA
XMB2  ib     ib     nb     vss    sg13_hv_nmos w=4u    l=2u    ng=1  m=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ stacked diode sets cascode gates

* tail
XMT1  tc     nb     vss    vss    sg13_hv_nmos w=4u    l=2u    ng=1  m=11 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 110 uA
XMT2  cn     ib     tc     vss    sg13_hv_nmos w=4u    l=2u    ng=1  m=11 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ cascode, Vds of XMT1 equals XMB1

* top-source reference
XMR1  nr     nb     vss    vss    sg13_hv_nmos w=4u    l=2u    ng=1  m=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMR2  pb     ib     nr     vss    sg13_hv_nmos w=4u    l=2u    ng=1  m=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMR3  pb     pb     tr     vdda   sg13_hv_pmos w=48u   l=1u    ng=8  m=1  as=10.6p ad=9.12p ps=63.5u pd=51.0u  $ 1/6.5 of a top source
XRR   vdda   tr     vss           rsil         w=0.5u  l=1420u                                                 $ 19.5 kohm, 6.5 x top degeneration

* ---- input pair ------------------------------------------------------------

* Each half of the pair sits in isolated p-wells tied to its own source, so
* the drive's common-mode step leaves its threshold alone, and the body does
* not multiply Rs by the slope factor in Gm and by its square in the noise.
* The pair's four isolboxes (71.45 x 17.56 um each as drawn, two wells on sp
* and two on sn, isolation on vdda) and the three of the follower and level
* shifts are left out of the netlist. signoff can't compare an isolbox in
* LVS, and with their diodes ngspice stopped with "timestep too small" at
* the first co-simulation event of the loop benches.
XM1   xp     inp    sp     sp     sg13_hv_nmos w=480u  l=1.5u  ng=48 m=1  as=94.2p ad=91.2p ps=519u  pd=498u   $ large area for flicker at 139 kHz
XM2   xn     inn    sn     sn     sg13_hv_nmos w=480u  l=1.5u  ng=48 m=1  as=94.2p ad=91.2p ps=519u  pd=498u
XRS1  sp     cn     vss           rsil         w=2u    l=172u                                                  $ Rs 0.6 kohm, noise against Gm
XRS2  sn     cn     vss           rsil         w=2u    l=172u

* ---- top sources and folding cascodes --------------------------------------

XRT1  vdda   tp     vss           rsil         w=1u    l=433u                                                  $ 3 kohm, 0.2 V at 65 uA
XRT2  vdda   tn     vss           rsil         w=1u    l=433u
XMP1  xp     pb     tp     vdda   sg13_hv_pmos w=312u  l=1u    ng=52 m=1  as=60.6p ad=59.3p ps=344u  pd=331u   $ 65 uA, wide to stay saturated hot with the drive off
XMP2  xn     pb     tn     vdda   sg13_hv_pmos w=312u  l=1u    ng=52 m=1  as=60.6p ad=59.3p ps=344u  pd=331u

* The folding cascodes are regulated: each booster holds its pair drain one
* Vgs above fg, which follows the common source node, so the pair's Vds
* stays constant while the input common mode steps.

* follower of the common source node
XMF   vdda   cn     fg     fg     sg13_hv_nmos w=80u   l=1u    ng=8  m=1  as=18.2p ad=15.2p ps=104u  pd=83u    $ follower, bulk on source
XMFS  fg     nb     vss    vss    sg13_hv_nmos w=2u    l=2u    ng=1  m=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 5 uA

* boosters
XMG1  bp     xp     fg     fg     sg13_hv_nmos w=1.5u  l=16u   ng=1  m=1  as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ booster, strong inversion
XMG2  bn     xn     fg     fg     sg13_hv_nmos w=1.5u  l=16u   ng=1  m=1  as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMG3  bp     vref   vdda   vdda   sg13_hv_pmos w=1u    l=8u    ng=1  m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ booster load on vref, whose current ignores the rsil sheet
XMG4  bn     vref   vdda   vdda   sg13_hv_pmos w=1u    l=8u    ng=1  m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u

* level shifts to the cascode gates
XMH1  vdda   bp     gp     gp     sg13_hv_nmos w=4u    l=2u    ng=1  m=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ level shift, gives the booster Vds
XMH2  vdda   bn     gn     gn     sg13_hv_nmos w=4u    l=2u    ng=1  m=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMH3  gp     nb     vss    vss    sg13_hv_nmos w=1u    l=8u    ng=1  m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 1 uA
XMH4  gn     nb     vss    vss    sg13_hv_nmos w=1u    l=8u    ng=1  m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCB1  bp     vdda                 cap_cmim     w=13u   l=13u                                                   $ 0.25 pF, booster loop crossover near 1 MHz
XCB2  bn     vdda                 cap_cmim     w=13u   l=13u

* folding cascodes
XMC1  outn   gp     xp     xp     sg13_hv_pmos w=12u   l=0.8u  ng=1  m=1  as=4.08p ad=4.08p ps=24.7u pd=24.7u  $ 10 uA folded, small gate on the level shift
XMC2  outp   gn     xn     xn     sg13_hv_pmos w=12u   l=0.8u  ng=1  m=1  as=4.08p ad=4.08p ps=24.7u pd=24.7u

* ---- output sinks ----------------------------------------------------------

XMS1  kn     sgs    vss    vss    sg13_hv_nmos w=6.7u  l=6u    ng=1  m=1  as=2.28p ad=2.28p ps=14.1u pd=14.1u  $ 5/6 of the sink, long for low flicker
XMS2  kp     sgs    vss    vss    sg13_hv_nmos w=6.7u  l=6u    ng=1  m=1  as=2.28p ad=2.28p ps=14.1u pd=14.1u
XMS5  kn     sg     vss    vss    sg13_hv_nmos w=1.3u  l=6u    ng=1  m=1  as=0.44p ad=0.44p ps=3.28u pd=3.28u  $ 1/6 of the sink, bypasses the lag
XMS6  kp     sg     vss    vss    sg13_hv_nmos w=1.3u  l=6u    ng=1  m=1  as=0.44p ad=0.44p ps=3.28u pd=3.28u
XMS3  outn   ib     kn     vss    sg13_hv_nmos w=8u    l=2u    ng=1  m=1  as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMS4  outp   ib     kp     vss    sg13_hv_nmos w=8u    l=2u    ng=1  m=1  as=2.72p ad=2.72p ps=16.7u pd=16.7u

* ---- common-mode feedback --------------------------------------------------

* The outputs carry no compensation capacitor. The blank short recharges
* whatever capacitance sits there by C * Vos / 2 of OTA offset, with the same
* sign at every slot boundary. The loop is held stable instead by a lag on
* the slow sinks: its gain falls by six between 13 and 80 kHz, so it crosses
* near 6 kHz on the integrator and near 4 MHz on the 20 fF a side that are
* left while the chopper is open.

* reference near vdda - 1.1 V
XMV1  vref   nb     vss    vss    sg13_hv_nmos w=2u    l=2u    ng=1  m=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 5 uA
XMV2  vref   vref   vdda   vdda   sg13_hv_pmos w=2u    l=1u    ng=1  m=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u

* sense pair, outputs against reference
XMA1  ct     nb     vss    vss    sg13_hv_nmos w=2.4u  l=2u    ng=1  m=1  as=0.82p ad=0.82p ps=5.48u pd=5.48u  $ 6 uA
XMA2  cd     outp   ct     vss    sg13_hv_nmos w=0.3u  l=8u    ng=1  m=1  as=0.10p ad=0.10p ps=1.28u pd=1.28u  $ low gm/ID, 5 fF on the output
XMA3  cd     outn   ct     vss    sg13_hv_nmos w=0.3u  l=8u    ng=1  m=1  as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMA8  cd     vref   ct     vss    sg13_hv_nmos w=0.3u  l=8u    ng=1  m=2  as=0.10p ad=0.10p ps=1.28u pd=1.28u  $ halves the loop gain
XMA4  vdda   vref   ct     vss    sg13_hv_nmos w=0.3u  l=8u    ng=1  m=4  as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMA5  cd     cd     vdda   vdda   sg13_hv_pmos w=4u    l=1u    ng=1  m=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMA6  sg     cd     vdda   vdda   sg13_hv_pmos w=4u    l=1u    ng=1  m=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMA7  sg     sg     vss    vss    sg13_hv_nmos w=1.35u l=3u    ng=1  m=1  as=0.46p ad=0.46p ps=3.38u pd=3.38u  $ 3 uA, outputs near vdda - 1.05 V

* lag
XRF   sg     sgs    vss           rhigh        w=0.5u  l=735u                                                  $ 2 Mohm
XCF   sgs    vss                  cap_cmim     w=21.065u l=21.065u m=9                                         $ 6 pF, pole near 13 kHz

* ---- power-down ------------------------------------------------------------

XMD1  pdb    pd     vdda   vdda   sg13_hv_pmos w=1u    l=0.4u  ng=1  m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD2  pdb    pd     vss    vss    sg13_hv_nmos w=1u    l=0.45u ng=1  m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD3  ib     pd     vss    vss    sg13_hv_nmos w=1u    l=0.45u ng=1  m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD4  nb     pd     vss    vss    sg13_hv_nmos w=1u    l=0.45u ng=1  m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD5  cn     pd     vss    vss    sg13_hv_nmos w=1u    l=0.45u ng=1  m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD6  sg     pd     vss    vss    sg13_hv_nmos w=1u    l=0.45u ng=1  m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD7  pb     pdb    vdda   vdda   sg13_hv_pmos w=1u    l=0.4u  ng=1  m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD8  cd     pdb    vdda   vdda   sg13_hv_pmos w=1u    l=0.4u  ng=1  m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD9  vref   pdb    vdda   vdda   sg13_hv_pmos w=1u    l=0.4u  ng=1  m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD10 fg     pdb    vdda   vdda   sg13_hv_pmos w=1u    l=0.4u  ng=1  m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD11 bp     pdb    vdda   vdda   sg13_hv_pmos w=1u    l=0.4u  ng=1  m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD12 bn     pdb    vdda   vdda   sg13_hv_pmos w=1u    l=0.4u  ng=1  m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends gm
