* ============================================================================
* comparator.spice    StrongARM latch, NOR latch, level-down to vcore
* ============================================================================

.subckt comparator vdda vss vcore pd strobe inp inn dout

* ---- clock gating ----
XG1   stb   strobe vdda  vdda  sg13_hv_pmos w=1u   l=0.4u  ng=1 m=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XG2   stb   strobe vss   vss   sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XG3   nc1   stb    vdda  vdda  sg13_hv_pmos w=4u   l=0.4u  ng=1 m=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u  $ series pair drives the tail and four precharge gates
XG4   clk   pd     nc1   vdda  sg13_hv_pmos w=4u   l=0.4u  ng=1 m=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XG5   clk   stb    vss   vss   sg13_hv_nmos w=1u   l=0.45u ng=1 m=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XG6   clk   pd     vss   vss   sg13_hv_nmos w=1u   l=0.45u ng=1 m=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* ---- StrongARM latch ----
XT    tail  clk   vss   vss   sg13_hv_nmos w=4u   l=0.45u ng=1 m=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u  $ slow integration, more gain before the latch
XI1   d1    inp   tail  vss   sg13_hv_nmos w=60u  l=2.5u  ng=6 m=1 as=11p    ad=11p    ps=64u    pd=64u    $ 150 um2, pair sigma 0.8 mV
XI2   d2    inn   tail  vss   sg13_hv_nmos w=60u  l=2.5u  ng=6 m=1 as=11p    ad=11p    ps=64u    pd=64u    $ 150 um2, pair sigma 0.8 mV
XN1   xa    xb    d1    vss   sg13_hv_nmos w=12u  l=2u    ng=2 m=1 as=3p     ad=3p     ps=16u    pd=16u    $ long L, latch offset seen through the pair gain
XN2   xb    xa    d2    vss   sg13_hv_nmos w=12u  l=2u    ng=2 m=1 as=3p     ad=3p     ps=16u    pd=16u    $ long L, latch offset seen through the pair gain
XP1   xa    xb    vdda  vdda  sg13_hv_pmos w=12u  l=2u    ng=2 m=1 as=3p     ad=3p     ps=16u    pd=16u
XP2   xb    xa    vdda  vdda  sg13_hv_pmos w=12u  l=2u    ng=2 m=1 as=3p     ad=3p     ps=16u    pd=16u

* ---- precharge ----
XR1   xa    clk   vdda  vdda  sg13_hv_pmos w=2u   l=0.4u  ng=1 m=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XR2   xb    clk   vdda  vdda  sg13_hv_pmos w=2u   l=0.4u  ng=1 m=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XR3   d1    clk   vdda  vdda  sg13_hv_pmos w=2u   l=0.4u  ng=1 m=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  $ clears the pair's drains, no memory of the last decision
XR4   d2    clk   vdda  vdda  sg13_hv_pmos w=2u   l=0.4u  ng=1 m=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* ---- output buffers, equal load on both sides ----
XB1   sa    xa    vdda  vdda  sg13_hv_pmos w=0.5u l=0.8u  ng=1 m=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ low threshold, ignores the common dip
XB2   sa    xa    vss   vss   sg13_hv_nmos w=2u   l=0.45u ng=1 m=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XB3   sb    xb    vdda  vdda  sg13_hv_pmos w=0.5u l=0.8u  ng=1 m=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ low threshold, ignores the common dip
XB4   sb    xb    vss   vss   sg13_hv_nmos w=2u   l=0.45u ng=1 m=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* ---- NOR latch, cleared by pd ----
XS1   ns1   sa    vdda  vdda  sg13_hv_pmos w=2u   l=0.4u  ng=1 m=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XS2   qb    q     ns1   vdda  sg13_hv_pmos w=2u   l=0.4u  ng=1 m=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XS3   qb    sa    vss   vss   sg13_hv_nmos w=1u   l=0.45u ng=1 m=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XS4   qb    q     vss   vss   sg13_hv_nmos w=1u   l=0.45u ng=1 m=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XS5   ns2   sb    vdda  vdda  sg13_hv_pmos w=2u   l=0.4u  ng=1 m=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XS6   ns3   pd    ns2   vdda  sg13_hv_pmos w=2u   l=0.4u  ng=1 m=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XS7   q     qb    ns3   vdda  sg13_hv_pmos w=2u   l=0.4u  ng=1 m=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XS8   q     sb    vss   vss   sg13_hv_nmos w=1u   l=0.45u ng=1 m=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XS9   q     pd    vss   vss   sg13_hv_nmos w=1u   l=0.45u ng=1 m=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XS10  q     qb    vss   vss   sg13_hv_nmos w=1u   l=0.45u ng=1 m=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* ---- level-down on vcore ----
XD1   dout  qb    vcore vcore sg13_hv_pmos w=4u   l=0.4u  ng=1 m=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u  $ hv pMOS at 1.08 V gate drive
XD2   dout  qb    vss   vss   sg13_hv_nmos w=1u   l=0.45u ng=1 m=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

.ends comparator
