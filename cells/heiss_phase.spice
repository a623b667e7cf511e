* ============================================================================
* heiss_phase.spice    phase-domain readout macro, top level
* ============================================================================

.subckt heiss_phase vdda vss vcore iref hw1 hw2
+ pd drive sense chop blank strobe int_rst dout
+ trim_d1_0 trim_d1_1 trim_d1_2 trim_d1_3 trim_d1_4 trim_d1_5
+ trim_d2_0 trim_d2_1 trim_d2_2 trim_d2_3 trim_d2_4 trim_d2_5
+ trim_a_0  trim_a_1  trim_a_2  trim_a_3  trim_a_4  trim_a_5
+ trim_b_0  trim_b_1  trim_b_2  trim_b_3  trim_b_4  trim_b_5
+ trim_c_0  trim_c_1  trim_c_2  trim_c_3  trim_c_4  trim_c_5
+ en_drive en_sense

* ----------------------------------------------------------------------------
* Level-up of the controller's timing
* ----------------------------------------------------------------------------

Xup_pd      vdda vss vcore pd      pd_h      pd_hb      level_up
Xup_drive   vdda vss vcore drive   drive_h   drive_hb   level_up
Xup_sense   vdda vss vcore sense   sense_h   sense_hb   level_up
Xup_chop    vdda vss vcore chop    chop_h    chop_hb    level_up
Xup_blank   vdda vss vcore blank   blank_h   blank_hb   level_up
Xup_strobe  vdda vss vcore strobe  strobe_h  strobe_hb  level_up
Xup_rst     vdda vss vcore int_rst rst_h     rst_hb     level_up

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

Xbias  vdda vss iref pd_h pd_hb ib_d1 ib_d2 ib_a ib_b ib_c ib_gm ib_ota  bias

* ----------------------------------------------------------------------------
* Drive and sense sinks
* ----------------------------------------------------------------------------

* sink enables, off in power-down or when the enable pin is low
XEd1  off_drive en_drive vdda vdda  sg13_hv_pmos w=1u   l=0.4u  ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XEd2  off_drive pd_hb    vdda vdda  sg13_hv_pmos w=1u   l=0.4u  ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XEd3  off_drive en_drive ed   vss   sg13_hv_nmos w=1u   l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XEd4  ed        pd_hb    vss  vss   sg13_hv_nmos w=1u   l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XEs1  off_sense en_sense vdda vdda  sg13_hv_pmos w=1u   l=0.4u  ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XEs2  off_sense pd_hb    vdda vdda  sg13_hv_pmos w=1u   l=0.4u  ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XEs3  off_sense en_sense es   vss   sg13_hv_nmos w=1u   l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XEs4  es        pd_hb    vss  vss   sg13_hv_nmos w=1u   l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

Xd1  vdda vss ib_d1 off_drive drive_h drive_hb hw1
+    trim_d1_0 trim_d1_1 trim_d1_2 trim_d1_3 trim_d1_4 trim_d1_5  drive_sink
Xd2  vdda vss ib_d2 off_drive drive_h drive_hb hw2
+    trim_d2_0 trim_d2_1 trim_d2_2 trim_d2_3 trim_d2_4 trim_d2_5  drive_sink

* A reads both wires out of phase; B and C draw their baseline through Rp1, Rp2
Xa   vdda vss ib_a off_sense sense_h sense_hb hw1 hw2
+    trim_a_0 trim_a_1 trim_a_2 trim_a_3 trim_a_4 trim_a_5  sense_sink
Xb   vdda vss ib_b off_sense sense_h sense_hb hw1 s1
+    trim_b_0 trim_b_1 trim_b_2 trim_b_3 trim_b_4 trim_b_5  sense_sink
Xc   vdda vss ib_c off_sense sense_h sense_hb s2 hw2
+    trim_c_0 trim_c_1 trim_c_2 trim_c_3 trim_c_4 trim_c_5  sense_sink

* ----------------------------------------------------------------------------
* Baseline resistors
* ----------------------------------------------------------------------------

* 112 ohm at 27 C matches a wire with its mean self-heating at typical
XRp1  hw1 s1 vss  rsil w=6u l=95u    $ 15.8 squares, 1 mA peak
XRp2  hw2 s2 vss  rsil w=6u l=95u

* ----------------------------------------------------------------------------
* Transconductor, merged chopper, integrator, comparator
* ----------------------------------------------------------------------------

Xgm    vdda vss ib_gm pd_h s1 s2 gm_p gm_n  gm
Xchop  vdda vss chop_h chop_hb blank_h blank_hb gm_p gm_n vg_p vg_n  chopper
Xint   vdda vss ib_ota pd_h rst_h blank_h vg_p vg_n int_p int_n  integrator
Xcmp   vdda vss vcore pd_h strobe_h int_p int_n dout  comparator

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

* pads to sinks and Rp, and the long runs across the macro
XCw_hw1   hw1     vss  cparasitic c=150f
XCw_hw2   hw2     vss  cparasitic c=150f
XCw_s1    s1      vss  cparasitic c=60f
XCw_s2    s2      vss  cparasitic c=60f
XCw_gmp   gm_p    vss  cparasitic c=30f
XCw_gmn   gm_n    vss  cparasitic c=30f
XCw_vgp   vg_p    vss  cparasitic c=40f
XCw_vgn   vg_n    vss  cparasitic c=40f
XCw_intp  int_p   vss  cparasitic c=60f
XCw_intn  int_n   vss  cparasitic c=60f

* The integrator is simulated from its schematic, so the bottom plates of its
* drawn C_int and its virtual-ground wiring are estimated here.
XCb_intp  int_p   vss  cparasitic c=2.5p
XCb_intn  int_n   vss  cparasitic c=2.5p
XCb_vgp   vg_p    vss  cparasitic c=50f
XCb_vgn   vg_n    vss  cparasitic c=50f
XCw_chop  chop_h  vss  cparasitic c=30f
XCw_chopb chop_hb vss  cparasitic c=30f
XCw_blk   blank_h vss  cparasitic c=80f
XCw_sns   sense_h vss  cparasitic c=80f
XCw_drv   drive_h vss  cparasitic c=50f
XCw_pd    pd_h    vss  cparasitic c=150f
.ends heiss_phase
