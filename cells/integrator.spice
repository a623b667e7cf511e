* ============================================================================
* integrator.spice    fully differential integrator with SC CMFB and reset
* ============================================================================

.include ota.spice

.subckt integrator vdda vss ib pd rst phi vgp vgn outp outn

Xota vdda vss ib pd pdb vgp vgn outp outn cmfb ota

* ---- integrating capacitors -------------------------------------------------
* Top plates face the virtual grounds, so the bottom plate's substrate load
* sits on the low-impedance OTA outputs.
XC1  vgp    outn   cap_cmim   w=408.2u l=408.2u $ 250 pF, 174 pC is 0.77 V at ff_hot and bcs
XC2  vgn    outp   cap_cmim   w=408.2u l=408.2u $ 250 pF

* ---- control inverters ------------------------------------------------------
XM1  pdb    pd     vss    vss    sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM2  pdb    pd     vdda   vdda   sg13_hv_pmos w=1.2u l=0.4u  ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM3  rstb   rst    vss    vss    sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM4  rstb   rst    vdda   vdda   sg13_hv_pmos w=1.2u l=0.4u  ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* ---- non-overlapping phases -------------------------------------------------
* Each phase is gated by a slow copy of the other. The slow input of each
* stack sits at the output, so no stack node is left alone at a rail when its
* gate turns off. The nMOS of p1 and the pMOS of p2 open first, which keeps
* the CMFB's charge injection low. pd holds blankb high, so nothing toggles
* in power-down.
XM5  blankb   phi      blankm   vss      sg13_hv_nmos w=1.2u l=0.45u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM6  blankm   pdb      vss      vss      sg13_hv_nmos w=1.2u l=0.45u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM7  blankb   phi      vdda     vdda     sg13_hv_pmos w=1.2u l=0.4u  ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM8  blankb   pdb      vdda     vdda     sg13_hv_pmos w=1.2u l=0.4u  ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM9  blank    blankb   vss      vss      sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM10 blank    blankb   vdda     vdda     sg13_hv_pmos w=1.2u l=0.4u  ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* sample phase p1 = nor(blank, p2delay)
XM11 p1       blank    vss      vss      sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM12 p1       p2delay  vss      vss      sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM13 p1m      blank    vdda     vdda     sg13_hv_pmos w=1.2u l=0.4u  ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM14 p1       p2delay  p1m      vdda     sg13_hv_pmos w=1.2u l=0.4u  ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM15 p1b      p1       vss      vss      sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM16 p1b      p1       vdda     vdda     sg13_hv_pmos w=1.2u l=0.4u  ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* share phase p2 = and(blank, p1bdelay)
XM17 p2b      p1bdelay p2m      vss      sg13_hv_nmos w=1.2u l=0.45u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM18 p2m      blank    vss      vss      sg13_hv_nmos w=1.2u l=0.45u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM19 p2b      blank    vdda     vdda     sg13_hv_pmos w=1.2u l=0.4u  ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM20 p2b      p1bdelay vdda     vdda     sg13_hv_pmos w=1.2u l=0.4u  ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM21 p2       p2b      vss      vss      sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM22 p2       p2b      vdda     vdda     sg13_hv_pmos w=1.2u l=0.4u  ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* gap delays
XM23 p1bdelay p1       vss      vss      sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak, sets the gap
XM24 p1bdelay p1       vdda     vdda     sg13_hv_pmos w=0.6u l=0.4u  ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ weak, sets the gap
XM25 p2delay  p2b      vss      vss      sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak, sets the gap
XM26 p2delay  p2b      vdda     vdda     sg13_hv_pmos w=0.6u l=0.4u  ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ weak, sets the gap
XC8  p1bdelay vss      cap_cmim   w=10u    l=10u    $ 150 fF, about 2 ns
XC9  p2delay  vss      cap_cmim   w=10u    l=10u    $ 150 fF, about 2 ns

* ---- common-mode reference --------------------------------------------------
* Two equal pMOS diodes, each with its bulk on its source, split vdda in half.
XM27 divtop pd     vdda   vdda   sg13_hv_pmos w=2u   l=0.4u  ng=1 m=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XM28 vcm    vcm    divtop divtop sg13_hv_pmos w=0.5u l=20u   ng=1 m=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ under 1 uA
XM29 vss    vss    vcm    vcm    sg13_hv_pmos w=0.5u l=20u   ng=1 m=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ under 1 uA
XM30 vcm    pd     vss    vss    sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XC3  vcm    vss    cap_cmim   w=36.5u  l=36.5u  $ 2 pF, holds vcm while Cs recharges

* ---- switched-capacitor CMFB ------------------------------------------------
XC4  cmfb   outp   cap_cmim   w=18.3u  l=18.3u  $ Cc 0.5 pF
XC5  cmfb   outn   cap_cmim   w=18.3u  l=18.3u  $ Cc 0.5 pF
XC6  csctlp csoutp cap_cmim   w=18.3u  l=18.3u  $ Cs = Cc, halves the error each slot
XC7  csctln csoutn cap_cmim   w=18.3u  l=18.3u  $ Cs = Cc

* sample: Cs across vcm and the sink bias
XM31 csoutp p1     vcm    vss    sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM32 csoutp p1b    vcm    vdda   sg13_hv_pmos w=1.2u l=0.4u  ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM33 csoutn p1     vcm    vss    sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM34 csoutn p1b    vcm    vdda   sg13_hv_pmos w=1.2u l=0.4u  ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM35 csctlp p1     ib     vss    sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM36 csctln p1     ib     vss    sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* share: Cs across the output and the control node
XM37 csoutp p2     outp   vss    sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM38 csoutp p2b    outp   vdda   sg13_hv_pmos w=1.2u l=0.4u  ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM39 csoutn p2     outn   vss    sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM40 csoutn p2b    outn   vdda   sg13_hv_pmos w=1.2u l=0.4u  ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM41 csctlp p2     cmfb   vss    sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, little injection
XM42 csctln p2     cmfb   vss    sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, little injection
XM43 cmfb   pd     vss    vss    sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* ---- reset ------------------------------------------------------------------
* The virtual grounds sit near vdda - 1.0 V, too high for an nMOS switch.
XM44 vgp    rstb   vgn    vdda   sg13_hv_pmos w=2u   l=0.4u  ng=1 m=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XM45 outp   rst    outn   vss    sg13_hv_nmos w=2u   l=0.45u ng=1 m=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XM46 outp   rstb   outn   vdda   sg13_hv_pmos w=4u   l=0.4u  ng=1 m=1 as=1.36p  ad=1.36p  ps=8.68u pd=8.68u

.ends integrator
