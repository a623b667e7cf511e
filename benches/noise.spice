noise: gm input-referred noise at 138.9 kHz, loaded by the chopper
* ============================================================================
* noise.spice    gm input-referred noise from .noise at 138.9 kHz
* ============================================================================

* ---- supplies and bias -----------------------------------------------------

Vdda  vdda 0    {vdd}
Vpd   pd   0    0
Iib   vdda ib   10u

* ---- inputs at the wire common mode ----------------------------------------

* 250 ohm a side stands for a wire and its rsil baseline resistor. They are
* noiseless here, so the figure holds the gm's own noise only.
Vcm   cm   0    {vdd - 0.15}
Ep    sp   cm   dif 0  0.5
En    sn   cm   dif 0  -0.5
Vdif  dif  0    dc 0 ac 1
Rp    sp   inp  250  noisy=0
Rn    sn   inn  250  noisy=0

XDUT  vdda 0 ib pd inp inn gp gn gm

* ---- chopper, static in chop = 1 -------------------------------------------

Rc1   vdda chop   1k
Rc2   0    chopb  1k
Rc3   0    blank  1k
Rc4   vdda blankb 1k
XCH   vdda 0 chop chopb 0 vdda gp gn vgp vgn chopper

* ---- integrator virtual grounds (stand-in) ---------------------------------

* A differential virtual ground whose common mode is left to the gm's CMFB.
* Each side sees 250 pF to the OTA output, held as an AC ground here.
Vsp   vgp  vc   0
Vsn   vgn  vc   0
Cint  vc   0    500p
Hp    op   0    Vsp 1
Hn    on   0    Vsn 1
XCW1  vgp  0    cparasitic c=50f
XCW2  vgn  0    cparasitic c=50f

* ---- rsil noise check ------------------------------------------------------

Ichk  0    rchk dc 1u ac 1
XRCK  rchk 0    0    rsil w=2u l=315u
Iref  0    rref dc 0 ac 1
Rref  rref 0    1k

.control
  op
  let rchk_ohm = v(rchk)/1u
  let gm_out_cm_v = v(vc)
  let vcm_on = v(vdda) - 0.5
  set vcmon = $&vcm_on
  let rval = rchk_ohm
  set rohm = $&rval
  print gm_out_cm_v

  * An operating point with the gm outputs far from vdda - 1.05 V is one of
  * the gm's other solutions, and its noise is no figure of the circuit.
  let cm_ok = abs(gm_out_cm_v - v(vdda) + 1.05) lt 0.3
  set cmok = $&cm_ok

  * drive off (noise1), then drive on (noise3)
  noise v(op,on) Vdif lin 3 138.8k 139.0k
  alter Vcm dc = $vcmon
  noise v(op,on) Vdif lin 3 138.8k 139.0k

  setplot noise3
  let noise_off_nv = noise1.inoise_spectrum[1]*1e9
  let noise_on_nv  = inoise_spectrum[1]*1e9
  let gm_noise_nv  = max(noise_off_nv, noise_on_nv)
  let gm_ms        = noise1.onoise_spectrum[1]/noise1.inoise_spectrum[1]/2*1e3
  if $cmok > 0
    print noise_off_nv noise_on_nv gm_noise_nv gm_ms
  else
    echo "gm output common mode off its design level, no noise figure"
  end

  * rsil against an ideal resistor of the same value
  alter Rref = $rohm
  noise v(rchk) Ichk lin 3 138.8k 139.0k
  noise v(rref) Iref lin 3 138.8k 139.0k
  setplot noise7
  let rsil_noise_ratio = noise5.onoise_spectrum[1]^2/onoise_spectrum[1]^2
  print rsil_noise_ratio
.endc
.end
