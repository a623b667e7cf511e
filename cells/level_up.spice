* ============================================================================
* level_up.spice    vcore to vdda level shifter, complementary outputs
* ============================================================================

.subckt level_up vdda vss vcore in out outb

* ---- input inverter on vcore ----
XM1  inb  in   vcore vcore sg13_hv_pmos w=2u   l=0.4u  ng=1 m=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  $ hv pMOS at 1.08 V gate drive
XM2  inb  in   vss   vss   sg13_hv_nmos w=1u   l=0.45u ng=1 m=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* ---- cross-coupled stage ----
XM3  xb   in   vss   vss   sg13_hv_nmos w=6u   l=0.45u ng=1 m=1 as=2.04p  ad=2.04p  ps=12.68u pd=12.68u $ 4x the pMOS at 1.08 V, ss, -20 C
XM4  x    inb  vss   vss   sg13_hv_nmos w=6u   l=0.45u ng=1 m=1 as=2.04p  ad=2.04p  ps=12.68u pd=12.68u $ 4x the pMOS at 1.08 V, ss, -20 C
XM5  xb   x    vdda  vdda  sg13_hv_pmos w=0.5u l=1u    ng=1 m=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ weak, loses to the pull-down
XM6  x    xb   vdda  vdda  sg13_hv_pmos w=0.5u l=1u    ng=1 m=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ weak, loses to the pull-down

* ---- output buffers ----
XM7  out  xb   vdda  vdda  sg13_hv_pmos w=4u   l=0.4u  ng=1 m=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u  $ few hundred fF in a few ns
XM8  out  xb   vss   vss   sg13_hv_nmos w=2u   l=0.45u ng=1 m=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XM9  outb x    vdda  vdda  sg13_hv_pmos w=4u   l=0.4u  ng=1 m=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u  $ few hundred fF in a few ns
XM10 outb x    vss   vss   sg13_hv_nmos w=2u   l=0.45u ng=1 m=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

.ends level_up
