* ============================================================================
* bias.spice    iref mirrors with cascoded pMOS outputs, power-down
* ============================================================================

.subckt bias vdda vss iref pd pdb ib_d1 ib_d2 ib_a ib_b ib_c ib_gm ib_ota

* ---- reference input ----
* No start-up circuit: every bias here follows iref, and no loop is self-biased.
XMS   iref  pdb   nref  vss   sg13_hv_nmos w=2u   l=0.45u ng=1 m=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  $ opens iref in power-down
XMN0  nref  nref  vss   vss   sg13_hv_nmos w=8u   l=4u    ng=1 m=1 as=2.72p  ad=2.72p  ps=16.68u pd=16.68u $ long L against vds mismatch
XMN1  pg    nref  vss   vss   sg13_hv_nmos w=8u   l=4u    ng=1 m=1 as=2.72p  ad=2.72p  ps=16.68u pd=16.68u $ 10 uA into the pMOS diode
XMN2  pc    nref  vss   vss   sg13_hv_nmos w=4u   l=4u    ng=1 m=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u  $ 5 uA for the cascode bias

* ---- pMOS diode, low-voltage cascode ----
XMP0  pm0   pg    vdda  vdda  sg13_hv_pmos w=8u   l=2u    ng=1 m=1 as=2.72p  ad=2.72p  ps=16.68u pd=16.68u
XMP0C pg    pc    pm0   vdda  sg13_hv_pmos w=8u   l=0.5u  ng=1 m=1 as=2.72p  ad=2.72p  ps=16.68u pd=16.68u
XMPB  pc    pc    vdda  vdda  sg13_hv_pmos w=0.5u l=2u    ng=1 m=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ 0.6 to 0.8 V across the mirror pMOS

* ---- cascoded outputs, 10 uA each ----
XMP1  pm1   pg    vdda  vdda  sg13_hv_pmos w=8u   l=2u    ng=1 m=1 as=2.72p  ad=2.72p  ps=16.68u pd=16.68u
XMP1C ib_d1 pc    pm1   vdda  sg13_hv_pmos w=8u   l=0.5u  ng=1 m=1 as=2.72p  ad=2.72p  ps=16.68u pd=16.68u
XMP2  pm2   pg    vdda  vdda  sg13_hv_pmos w=8u   l=2u    ng=1 m=1 as=2.72p  ad=2.72p  ps=16.68u pd=16.68u
XMP2C ib_d2 pc    pm2   vdda  sg13_hv_pmos w=8u   l=0.5u  ng=1 m=1 as=2.72p  ad=2.72p  ps=16.68u pd=16.68u
XMP3  pm3   pg    vdda  vdda  sg13_hv_pmos w=8u   l=2u    ng=1 m=1 as=2.72p  ad=2.72p  ps=16.68u pd=16.68u
XMP3C ib_a  pc    pm3   vdda  sg13_hv_pmos w=8u   l=0.5u  ng=1 m=1 as=2.72p  ad=2.72p  ps=16.68u pd=16.68u
XMP4  pm4   pg    vdda  vdda  sg13_hv_pmos w=8u   l=2u    ng=1 m=1 as=2.72p  ad=2.72p  ps=16.68u pd=16.68u
XMP4C ib_b  pc    pm4   vdda  sg13_hv_pmos w=8u   l=0.5u  ng=1 m=1 as=2.72p  ad=2.72p  ps=16.68u pd=16.68u
XMP5  pm5   pg    vdda  vdda  sg13_hv_pmos w=8u   l=2u    ng=1 m=1 as=2.72p  ad=2.72p  ps=16.68u pd=16.68u
XMP5C ib_c  pc    pm5   vdda  sg13_hv_pmos w=8u   l=0.5u  ng=1 m=1 as=2.72p  ad=2.72p  ps=16.68u pd=16.68u
XMP6  pm6   pg    vdda  vdda  sg13_hv_pmos w=8u   l=2u    ng=1 m=1 as=2.72p  ad=2.72p  ps=16.68u pd=16.68u
XMP6C ib_gm pc    pm6   vdda  sg13_hv_pmos w=8u   l=0.5u  ng=1 m=1 as=2.72p  ad=2.72p  ps=16.68u pd=16.68u
XMP7  pm7   pg    vdda  vdda  sg13_hv_pmos w=8u   l=2u    ng=1 m=1 as=2.72p  ad=2.72p  ps=16.68u pd=16.68u
XMP7C ib_ota pc   pm7   vdda  sg13_hv_pmos w=8u   l=0.5u  ng=1 m=1 as=2.72p  ad=2.72p  ps=16.68u pd=16.68u

* ---- power-down clamps ----
XMD0  nref  pd    vss   vss   sg13_hv_nmos w=1u   l=0.45u ng=1 m=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMD1  pg    pdb   vdda  vdda  sg13_hv_pmos w=1u   l=0.4u  ng=1 m=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMD2  pc    pdb   vdda  vdda  sg13_hv_pmos w=1u   l=0.4u  ng=1 m=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* ---- gate lines across the macro ----
XCW1  pg    vss   cparasitic c=30f
XCW2  pc    vss   cparasitic c=30f

.ends bias
