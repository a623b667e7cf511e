noise_spectrum: gm input-referred noise from 100 Hz to 10 MHz, loaded by the chopper
* ============================================================================
* noise_spectrum.spice    gm input noise spectrum from a .noise sweep
* ============================================================================

* The circuit is that of noise.spice, swept instead of taken at 138.9 kHz.
* The spectrum is written to noise_spectrum.txt in the run folder for
* doc/plot_datasheet.py.

* ---- supplies and bias -----------------------------------------------------

Vdda  vdda 0    {vdd}
Vpd   pd   0    0
Iib   vdda ib   10u

* ---- inputs at the wire common mode ----------------------------------------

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

  * Same guard as noise.spice: another solution of the gm gives no spectrum.
  let cm_ok = abs(gm_out_cm_v - v(vdda) + 1.05) lt 0.3
  set cmok = $&cm_ok

  * drive off (noise1), then drive on (noise3)
  noise v(op,on) Vdif dec 20 100 10meg
  alter Vcm dc = $vcmon
  noise v(op,on) Vdif dec 20 100 10meg

  setplot noise3
  let drive_off_nv = noise1.inoise_spectrum*1e9
  let drive_on_nv  = inoise_spectrum*1e9
  let spectrum_points = length(drive_on_nv)
  print spectrum_points
  if $cmok > 0
    set wr_singlescale
    set wr_vecnames
    wrdata noise_spectrum.txt drive_off_nv drive_on_nv
  else
    echo "gm output common mode off its design level, no noise spectrum"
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
