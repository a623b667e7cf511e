* ============================================================================
* ota.spice    folded-cascode OTA, nMOS input, for the integrator
* ============================================================================

.subckt ota vdda vss ib pd pdb inp inn outp outn cmfb

* ---- input pair and tail ----------------------------------------------------
XM1  foldn inp   tail  vss   sg13_hv_nmos w=40u  l=2.5u  ng=4 m=1 as=10.6p  ad=7.6p   ps=62.1u pd=41.5u $ 100 um2, pair sigma 1 mV
XM2  foldp inn   tail  vss   sg13_hv_nmos w=40u  l=2.5u  ng=4 m=1 as=10.6p  ad=7.6p   ps=62.1u pd=41.5u $ 100 um2, pair sigma 1 mV
XM3  tail  ib    vss   vss   sg13_hv_nmos w=4u   l=4u    ng=1 m=4 as=1.36p  ad=1.36p  ps=8.68u pd=8.68u $ 40 uA

* ---- folded cascode ---------------------------------------------------------
XM5  foldp pbias vdda  vdda  sg13_hv_pmos w=8u   l=4u    ng=1 m=3 as=2.72p  ad=2.72p  ps=16.7u pd=16.7u $ 30 uA, long for offset
XM6  foldn pbias vdda  vdda  sg13_hv_pmos w=8u   l=4u    ng=1 m=3 as=2.72p  ad=2.72p  ps=16.7u pd=16.7u $ 30 uA, long for offset
XM7  outp  pcasc foldp vdda  sg13_hv_pmos w=8u   l=1u    ng=1 m=1 as=2.72p  ad=2.72p  ps=16.7u pd=16.7u $ low Vdsat for swing
XM8  outn  pcasc foldn vdda  sg13_hv_pmos w=8u   l=1u    ng=1 m=1 as=2.72p  ad=2.72p  ps=16.7u pd=16.7u $ low Vdsat for swing
XM9  outp  ncasc sinkp vss   sg13_hv_nmos w=4u   l=1u    ng=1 m=1 as=1.36p  ad=1.36p  ps=8.68u pd=8.68u $ low Vdsat for swing
XM10 outn  ncasc sinkn vss   sg13_hv_nmos w=4u   l=1u    ng=1 m=1 as=1.36p  ad=1.36p  ps=8.68u pd=8.68u $ low Vdsat for swing
XM11 sinkp cmfb  vss   vss   sg13_hv_nmos w=4u   l=4u    ng=1 m=1 as=1.36p  ad=1.36p  ps=8.68u pd=8.68u $ 10 uA, matches ib diode
XM12 sinkn cmfb  vss   vss   sg13_hv_nmos w=4u   l=4u    ng=1 m=1 as=1.36p  ad=1.36p  ps=8.68u pd=8.68u $ 10 uA, matches ib diode

* ---- bias -------------------------------------------------------------------
XM4  ib    ib    vss   vss   sg13_hv_nmos w=4u   l=4u    ng=1 m=1 as=1.36p  ad=1.36p  ps=8.68u pd=8.68u $ 10 uA unit
XM13 pbias ib    vss   vss   sg13_hv_nmos w=4u   l=4u    ng=1 m=1 as=1.36p  ad=1.36p  ps=8.68u pd=8.68u
XM14 pbias pbias vdda  vdda  sg13_hv_pmos w=8u   l=4u    ng=1 m=1 as=2.72p  ad=2.72p  ps=16.7u pd=16.7u $ 10 uA unit
XM15 pcasc ib    vss   vss   sg13_hv_nmos w=4u   l=4u    ng=1 m=1 as=1.36p  ad=1.36p  ps=8.68u pd=8.68u
XM16 pcasc pcasc vdda  vdda  sg13_hv_pmos w=2u   l=4u    ng=1 m=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ W/L a quarter of unit
XM17 ncasc pbias vdda  vdda  sg13_hv_pmos w=8u   l=4u    ng=1 m=1 as=2.72p  ad=2.72p  ps=16.7u pd=16.7u
XM18 ncasc ncasc vss   vss   sg13_hv_nmos w=1u   l=4u    ng=1 m=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ W/L a quarter of unit

* ---- power-down -------------------------------------------------------------
XM19 ib    pd    vss   vss   sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM20 ncasc pd    vss   vss   sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM21 pbias pdb   vdda  vdda  sg13_hv_pmos w=1.2u l=0.4u  ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM22 pcasc pdb   vdda  vdda  sg13_hv_pmos w=1.2u l=0.4u  ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM23 foldp pdb   vdda  vdda  sg13_hv_pmos w=1.2u l=0.4u  ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM24 foldn pdb   vdda  vdda  sg13_hv_pmos w=1.2u l=0.4u  ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM25 outp  pd    vss   vss   sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM26 outn  pd    vss   vss   sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM27 sinkp pd    vss   vss   sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM28 sinkn pd    vss   vss   sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

.ends ota
