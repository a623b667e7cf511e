* ============================================================================
* drive_sink.spice    cascoded 2.5 mA wire sink, trim DAC, steering
* ============================================================================

.subckt drive_sink vdda vss ib off on onb out t0 t1 t2 t3 t4 t5

* ---- reference, stacked diodes ----
XMS   vcn   off   ib    vdda  sg13_hv_pmos w=2u   l=0.4u  ng=1 m=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  $ no ib drawn when off
XMRC  vcn   vcn   vbn   vss   sg13_hv_nmos w=4u   l=0.5u  ng=1 m=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u  $ cascode unit, one per 10 uA
XMR   vbn   vbn   vss   vss   sg13_hv_nmos w=4u   l=2u    ng=1 m=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u  $ mirror unit, 10 uA
XMD1  vcn   off   vss   vss   sg13_hv_nmos w=1u   l=0.45u ng=1 m=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMD2  vbn   off   vss   vss   sg13_hv_nmos w=1u   l=0.45u ng=1 m=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* ---- mirror segments, 10 uA a unit ----
XMB   nbase vbn   vss   vss   sg13_hv_nmos w=4u   l=2u    ng=1 m=218 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  $ 0.872 of nominal
XM0   nb0   vbn   vss   vss   sg13_hv_nmos w=4u   l=2u    ng=1 m=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u  $ LSB 10 uA, 0.4 %
XM1   nb1   vbn   vss   vss   sg13_hv_nmos w=4u   l=2u    ng=1 m=2  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XM2   nb2   vbn   vss   vss   sg13_hv_nmos w=4u   l=2u    ng=1 m=4  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XM3   nb3   vbn   vss   vss   sg13_hv_nmos w=4u   l=2u    ng=1 m=8  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XM4   nb4   vbn   vss   vss   sg13_hv_nmos w=4u   l=2u    ng=1 m=16 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XM5   nb5   vbn   vss   vss   sg13_hv_nmos w=4u   l=2u    ng=1 m=32 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u

* ---- trim switches, equal drop in every segment ----
XSB   nbase vdda  nsum  vss   sg13_hv_nmos w=1u   l=0.45u ng=1 m=218 as=0.34p ad=0.34p ps=2.68u  pd=2.68u  $ dummy, matches the bit switches
XS0   nb0   t0    nsum  vss   sg13_hv_nmos w=1u   l=0.45u ng=1 m=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XS1   nb1   t1    nsum  vss   sg13_hv_nmos w=1u   l=0.45u ng=1 m=2  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XS2   nb2   t2    nsum  vss   sg13_hv_nmos w=1u   l=0.45u ng=1 m=4  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XS3   nb3   t3    nsum  vss   sg13_hv_nmos w=1u   l=0.45u ng=1 m=8  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XS4   nb4   t4    nsum  vss   sg13_hv_nmos w=1u   l=0.45u ng=1 m=16 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XS5   nb5   t5    nsum  vss   sg13_hv_nmos w=1u   l=0.45u ng=1 m=32 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* ---- cascode ----
XMC   ncs   vcn   nsum  vss   sg13_hv_nmos w=4u   l=0.5u  ng=1 m=250 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  $ unit density at 2.5 mA

* ---- steering ----
* The level shifter's complementary outputs drive the switch gates directly.
* Its latch raises one output before the other falls, so both switches
* overlap briefly on either edge and ncs never floats.
XMON  out   on    ncs   vss   sg13_hv_nmos w=240u l=0.45u ng=8 m=1 as=48p    ad=48p    ps=260u   pd=260u   $ saturated 0.55 V below vdda
XMDP  vdda  onb   ncs   vss   sg13_hv_nmos w=240u l=0.45u ng=8 m=1 as=48p    ad=48p    ps=260u   pd=260u   $ same as the output switch

* ---- wire to the pad ----
XCW1  out   vss   cparasitic c=100f

.ends drive_sink
