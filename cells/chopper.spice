* ============================================================================
* chopper.spice    merged chopper at the gm output, blank short
* ============================================================================

.subckt chopper vdda vss chop chopb blank blankb inp inn outp outn

* ---- local drivers ---------------------------------------------------------

* Both switch pairs are driven by identical NAND gates, one from chop and one
* from chopb, so the direct and crossed paths see the same delay.
*
* The short and the chopping switches never conduct together: the short's
* gate waits for both chopping gates to be high, and each chopping gate
* waits for the short's gate. An overlap of even 1 ns joins the two virtual
* grounds and moves OTA offset charge with the same sign at every blank.
XND1  pa     chop   vdda   vdda   sg13_hv_pmos w=1u    l=0.4u  ng=1  m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XND2  pa     blankb vdda   vdda   sg13_hv_pmos w=1u    l=0.4u  ng=1  m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XND9  pa     ps     vdda   vdda   sg13_hv_pmos w=1u    l=0.4u  ng=1  m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XND3  pa     chop   na     vss    sg13_hv_nmos w=1u    l=0.45u ng=1  m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XND4  na     blankb na2    vss    sg13_hv_nmos w=1u    l=0.45u ng=1  m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XND10 na2    ps     vss    vss    sg13_hv_nmos w=1u    l=0.45u ng=1  m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u

XND5  pc     chopb  vdda   vdda   sg13_hv_pmos w=1u    l=0.4u  ng=1  m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XND6  pc     blankb vdda   vdda   sg13_hv_pmos w=1u    l=0.4u  ng=1  m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XND11 pc     ps     vdda   vdda   sg13_hv_pmos w=1u    l=0.4u  ng=1  m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XND7  pc     chopb  nc     vss    sg13_hv_nmos w=1u    l=0.45u ng=1  m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XND8  nc     blankb nc2    vss    sg13_hv_nmos w=1u    l=0.45u ng=1  m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XND12 nc2    ps     vss    vss    sg13_hv_nmos w=1u    l=0.45u ng=1  m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ps = nand(blank, pa, pc)
XNI1  ps     blank  vdda   vdda   sg13_hv_pmos w=1u    l=0.4u  ng=1  m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNI3  ps     pa     vdda   vdda   sg13_hv_pmos w=1u    l=0.4u  ng=1  m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNI4  ps     pc     vdda   vdda   sg13_hv_pmos w=1u    l=0.4u  ng=1  m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNI2  ps     blank  ns     vss    sg13_hv_nmos w=1u    l=0.45u ng=1  m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNI5  ns     pa     ns2    vss    sg13_hv_nmos w=1u    l=0.45u ng=1  m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNI6  ns2    pc     vss    vss    sg13_hv_nmos w=1u    l=0.45u ng=1  m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- stack node loads --------------------------------------------------------

* A stack node cut off on both sides takes the channel charge of the device
* that turns off, and the 1u gates left it at -0.7 V at a lone chop edge. A
* pMOS gate of about 40 fF on each holds that kick to about 0.1 V, and adds no
* node to the stack as a MIM capacitor's series resistance would.
XCS1  vdda   na     vdda   vdda   sg13_hv_pmos w=4u    l=4u    ng=1  m=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCS2  vdda   na2    vdda   vdda   sg13_hv_pmos w=4u    l=4u    ng=1  m=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCS3  vdda   nc     vdda   vdda   sg13_hv_pmos w=4u    l=4u    ng=1  m=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCS4  vdda   nc2    vdda   vdda   sg13_hv_pmos w=4u    l=4u    ng=1  m=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCS5  vdda   ns     vdda   vdda   sg13_hv_pmos w=4u    l=4u    ng=1  m=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCS6  vdda   ns2    vdda   vdda   sg13_hv_pmos w=4u    l=4u    ng=1  m=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---- switches --------------------------------------------------------------

* pMOS only: the signal sits 1.0 to 1.2 V below vdda, where an nMOS would
* barely conduct.
XSW1  inp    pa     outp   vdda   sg13_hv_pmos w=2u    l=0.4u  ng=1  m=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ chop = 1
XSW2  inn    pa     outn   vdda   sg13_hv_pmos w=2u    l=0.4u  ng=1  m=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSW3  inp    pc     outn   vdda   sg13_hv_pmos w=2u    l=0.4u  ng=1  m=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ chop = 0
XSW4  inn    pc     outp   vdda   sg13_hv_pmos w=2u    l=0.4u  ng=1  m=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSW5  inp    ps     inn    vdda   sg13_hv_pmos w=4u    l=0.4u  ng=1  m=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ blank short

.ends chopper
