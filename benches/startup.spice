startup bench: bias currents after a supply ramp from zero
* ============================================================================
* startup.spice    bias settling after the supply ramp
* ============================================================================

* ---- supply ramp, then power-down from 150 to 200 us ----
Vdda  vdda  0 pwl(0 0 10u {vdd})
Vpd   pds   0 pwl(0 0 150u 0 150.01u {vdd} 200u {vdd} 200.01u 0)
Vpdb  pdbs  0 pwl(0 0 10u {vdd} 150u {vdd} 150.01u 0 200u 0 200.01u {vdd})
Rpd   pd    pds  1k
Rpdb  pdb   pdbs 1k

* ---- reference source on vdda ----
XMR1  rg    rg    vdda  vdda  sg13_hv_pmos w=8u l=2u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMR2  iref  rg    vdda  vdda  sg13_hv_pmos w=8u l=2u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
Rref  rg    0     {(vdd-1.0)/10u}

* ---- bias under test ----
Xdut  vdda 0 iref pd pdb sd1 sd2 sa sb sc sgm sota bias

* ---- sink reference stand-ins: enable switch, stacked diodes ----
Vm1   sd1 d1 0
Vm2   sd2 d2 0
Vm3   sa  a  0
Vm4   sb  b  0
Vm5   sc  c  0
XL1S  d1x 0 d1 vdda sg13_hv_pmos w=2u l=0.4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL1C  d1x d1x d1m 0 sg13_hv_nmos w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XL1   d1m d1m 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XL2S  d2x 0 d2 vdda sg13_hv_pmos w=2u l=0.4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL2C  d2x d2x d2m 0 sg13_hv_nmos w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XL2   d2m d2m 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XL3C  a a am 0 sg13_hv_nmos w=1u l=0.5u ng=1 m=5 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL3   am am 0 0 sg13_hv_nmos w=1u l=2u ng=1 m=5 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL4C  b b bm 0 sg13_hv_nmos w=1u l=0.5u ng=1 m=5 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL4   bm bm 0 0 sg13_hv_nmos w=1u l=2u ng=1 m=5 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL5C  c c cm 0 sg13_hv_nmos w=1u l=0.5u ng=1 m=5 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL5   cm cm 0 0 sg13_hv_nmos w=1u l=2u ng=1 m=5 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- gm and OTA stand-ins: single diodes ----
Vm6   sgm  gm  0
Vm7   sota ota 0
XL6   gm  gm  0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XL7   ota ota 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.tran 0.1u 300u 0 0.1u

.control
save i(Vm1) i(Vm2) i(Vm3) i(Vm4) i(Vm5) i(Vm6) i(Vm7) i(Vdda) v(rg) v(vdda)
run
let rref = (v(vdda)[length(time)-1] - 1.0)/10u
let ramp = time lt 150u
let wake = time gt 200u
let tstart = 0
let twake = 0
let iout = 0
foreach k 1 2 3 4 5 6 7
  let cur = i(Vm$k)
  meas tran fin find i(Vm$k) at=149u
  meas tran fin2 find i(Vm$k) at=299u
  meas tran iavg avg i(Vm$k) from=140u to=149u
  let iout = iout + iavg
  let off = (abs(cur - fin) gt 0.01*abs(fin))*ramp
  let off2 = (abs(cur - fin2) gt 0.01*abs(fin2))*wake
  let tk = vecmax(time*off)
  let tw = vecmax(time*off2) - 200u
  if tk > tstart
    let tstart = tk
  end
  if tw > twake
    let twake = tw
  end
  let fin_ua = fin*1e6
  echo "bias_ua_$k = $&fin_ua"
end
meas tran itot avg i(Vdda) from=140u to=149u
meas tran vrg  avg v(rg)   from=140u to=149u
meas tran ipd  avg i(Vdda) from=190u to=199u
meas tran vrgpd avg v(rg) from=190u to=199u
let own = (abs(itot) - abs(iout) - vrg/rref)*1e6
let pd_na = (abs(ipd) - vrgpd/rref)*1e9
let bias_start = tstart*1e6
let bias_wake = twake*1e6
echo "bias_start_us = $&bias_start"
echo "bias_wake_us = $&bias_wake"
echo "bias_own_ua = $&own"
echo "bias_pd_na = $&pd_na"
.endc
.end
