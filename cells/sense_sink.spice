* ============================================================================
* sense_sink.spice    cascoded 0.5 mA sink, trim DAC, two-way steering
* ============================================================================

.subckt sense_sink vdda vss ib off sel selb out1 out0 t0 t1 t2 t3 t4 t5

* ---- reference, stacked diodes ----
XMS   vcn   off   ib    vdda  sg13_hv_pmos w=2u   l=0.4u  ng=1 m=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  $ no ib drawn when off
XMRC  vcn   vcn   vbn   vss   sg13_hv_nmos w=1u   l=0.5u  ng=1 m=5 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ five cascode units
XMR   vbn   vbn   vss   vss   sg13_hv_nmos w=1u   l=2u    ng=1 m=5 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ five mirror units of 2 uA
XMD1  vcn   off   vss   vss   sg13_hv_nmos w=1u   l=0.45u ng=1 m=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMD2  vbn   off   vss   vss   sg13_hv_nmos w=1u   l=0.45u ng=1 m=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* ---- mirror segments, 2 uA a unit ----
XMB   nbase vbn   vss   vss   sg13_hv_nmos w=1u   l=2u    ng=1 m=218 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ 0.872 of nominal
XM0   nb0   vbn   vss   vss   sg13_hv_nmos w=1u   l=2u    ng=1 m=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ LSB 2 uA, 0.4 %
XM1   nb1   vbn   vss   vss   sg13_hv_nmos w=1u   l=2u    ng=1 m=2  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XM2   nb2   vbn   vss   vss   sg13_hv_nmos w=1u   l=2u    ng=1 m=4  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XM3   nb3   vbn   vss   vss   sg13_hv_nmos w=1u   l=2u    ng=1 m=8  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XM4   nb4   vbn   vss   vss   sg13_hv_nmos w=1u   l=2u    ng=1 m=16 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XM5   nb5   vbn   vss   vss   sg13_hv_nmos w=1u   l=2u    ng=1 m=32 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* ---- trim switches, equal drop in every segment ----
XSB   nbase vdda  nsum  vss   sg13_hv_nmos w=0.5u l=0.45u ng=1 m=218 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ dummy, matches the bit switches
XS0   nb0   t0    nsum  vss   sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XS1   nb1   t1    nsum  vss   sg13_hv_nmos w=0.5u l=0.45u ng=1 m=2  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XS2   nb2   t2    nsum  vss   sg13_hv_nmos w=0.5u l=0.45u ng=1 m=4  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XS3   nb3   t3    nsum  vss   sg13_hv_nmos w=0.5u l=0.45u ng=1 m=8  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XS4   nb4   t4    nsum  vss   sg13_hv_nmos w=0.5u l=0.45u ng=1 m=16 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XS5   nb5   t5    nsum  vss   sg13_hv_nmos w=0.5u l=0.45u ng=1 m=32 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

* ---- cascode ----
XMC   ncs   vcn   nsum  vss   sg13_hv_nmos w=1u   l=0.5u  ng=1 m=250 as=0.34p ad=0.34p ps=2.68u  pd=2.68u  $ unit density at 0.5 mA

* ---- steering ----
* The level shifter's complementary outputs drive the switch gates directly.
* Its latch raises one output before the other falls, so both switches
* overlap briefly on either edge and ncs never floats.
XMO1  out1  sel   ncs   vss   sg13_hv_nmos w=48u  l=0.45u ng=4 m=1 as=9.6p   ad=9.6p   ps=56u    pd=56u    $ saturated 0.55 V below vdda
XMO0  out0  selb  ncs   vss   sg13_hv_nmos w=48u  l=0.45u ng=4 m=1 as=9.6p   ad=9.6p   ps=56u    pd=56u    $ same as the other side

* ---- wires to the pads ----
XCW1  out1  vss   cparasitic c=100f
XCW0  out0  vss   cparasitic c=100f

.ends sense_sink
