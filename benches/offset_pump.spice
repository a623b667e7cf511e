offset_pump: OTA offset pumped through the gm output at blank
* ============================================================================
* offset_pump.spice    OTA offset charge moved by blanking
* ============================================================================

.param base   = 10m
.param vos    = 5m
.param tick   = 75n

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

* The supply ramps from zero in power-down, because the SC CMFB's control
* node has no DC path and leaves no operating point.
Vdda  vdda 0    pwl(0 0 1u {vdd})
* pd through 100 ohm, about the output resistance of a buffer. Through 1 kohm
* the gates' coupling at the blank edges stopped the tt run with "timestep
* too small" at node pd.
Vpd   pdsrc 0   pwl(0 0 1u {vdd} 2u {vdd} 2.005u 0)
Rpd   pdsrc pd  100

* bench reference currents with a 20 Mohm source resistance
Iibg1 vdda ibg1 pwl(0 0 1u 10u)
Iibg2 vdda ibg2 pwl(0 0 1u 10u)
Iibo1 vdda ibo1 pwl(0 0 1u 10u)
Iibo2 vdda ibo2 pwl(0 0 1u 10u)
Rbg1  vdda ibg1 20Meg
Rbg2  vdda ibg2 20Meg
Rbo1  vdda ibo1 20Meg
Rbo2  vdda ibo2 20Meg

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------

* Two periods of the 30-slot pattern, the second with the other polarity,
* written out twice and into a fifth period. With the sources repeated by
* r=0 the tt run stopped with "timestep too small" at 216 us, where the
* repeat begins.
* Each sense and chop edge lags its blank edge by 3 ns.
Vsense sense 0 pwl(
+ 0u 0  0.003u 0  0.006u {vdd}  3.603u {vdd}  3.606u 0  7.203u 0
+ 7.206u {vdd}  10.803u {vdd}  10.806u 0  14.403u 0  14.406u {vdd}  18.003u {vdd}
+ 18.006u 0  21.603u 0  21.606u {vdd}  25.203u {vdd}  25.206u 0  28.803u 0
+ 28.806u {vdd}  32.403u {vdd}  32.406u 0  36.003u 0  36.006u {vdd}  39.603u {vdd}
+ 39.606u 0  43.203u 0  43.206u {vdd}  46.803u {vdd}  46.806u 0  50.403u 0
+ 50.406u {vdd}  57.603u {vdd}  57.606u 0  61.203u 0  61.206u {vdd}  64.803u {vdd}
+ 64.806u 0  68.403u 0  68.406u {vdd}  72.003u {vdd}  72.006u 0  75.603u 0
+ 75.606u {vdd}  79.203u {vdd}  79.206u 0  82.803u 0  82.806u {vdd}  86.403u {vdd}
+ 86.406u 0  90.003u 0  90.006u {vdd}  93.603u {vdd}  93.606u 0  97.203u 0
+ 97.206u {vdd}  100.803u {vdd}  100.806u 0  104.403u 0  104.406u {vdd}  108.003u {vdd}
+ 108.006u 0  111.603u 0  111.606u {vdd}  115.203u {vdd}  115.206u 0  118.803u 0
+ 118.806u {vdd}  122.403u {vdd}  122.406u 0  126.003u 0  126.006u {vdd}  129.603u {vdd}
+ 129.606u 0  133.203u 0  133.206u {vdd}  136.803u {vdd}  136.806u 0  140.403u 0
+ 140.406u {vdd}  144.003u {vdd}  144.006u 0  147.603u 0  147.606u {vdd}  151.203u {vdd}
+ 151.206u 0  154.803u 0  154.806u {vdd}  158.403u {vdd}  158.406u 0  165.603u 0
+ 165.606u {vdd}  169.203u {vdd}  169.206u 0  172.803u 0  172.806u {vdd}  176.403u {vdd}
+ 176.406u 0  180.003u 0  180.006u {vdd}  183.603u {vdd}  183.606u 0  187.203u 0
+ 187.206u {vdd}  190.803u {vdd}  190.806u 0  194.403u 0  194.406u {vdd}  198.003u {vdd}
+ 198.006u 0  201.603u 0  201.606u {vdd}  205.203u {vdd}  205.206u 0  208.803u 0
+ 208.806u {vdd}  212.403u {vdd}  212.406u 0  216u 0  216.003u 0  216.006u {vdd}
+ 219.603u {vdd}  219.606u 0  223.203u 0  223.206u {vdd}  226.803u {vdd}  226.806u 0
+ 230.403u 0  230.406u {vdd}  234.003u {vdd}  234.006u 0  237.603u 0  237.606u {vdd}
+ 241.203u {vdd}  241.206u 0  244.803u 0  244.806u {vdd}  248.403u {vdd}  248.406u 0
+ 252.003u 0  252.006u {vdd}  255.603u {vdd}  255.606u 0  259.203u 0  259.206u {vdd}
+ 262.803u {vdd}  262.806u 0  266.403u 0  266.406u {vdd}  273.603u {vdd}  273.606u 0
+ 277.203u 0  277.206u {vdd}  280.803u {vdd}  280.806u 0  284.403u 0  284.406u {vdd}
+ 288.003u {vdd}  288.006u 0  291.603u 0  291.606u {vdd}  295.203u {vdd}  295.206u 0
+ 298.803u 0  298.806u {vdd}  302.403u {vdd}  302.406u 0  306.003u 0  306.006u {vdd}
+ 309.603u {vdd}  309.606u 0  313.203u 0  313.206u {vdd}  316.803u {vdd}  316.806u 0
+ 320.403u 0  320.406u {vdd}  324.003u {vdd}  324.006u 0  327.603u 0  327.606u {vdd}
+ 331.203u {vdd}  331.206u 0  334.803u 0  334.806u {vdd}  338.403u {vdd}  338.406u 0
+ 342.003u 0  342.006u {vdd}  345.603u {vdd}  345.606u 0  349.203u 0  349.206u {vdd}
+ 352.803u {vdd}  352.806u 0  356.403u 0  356.406u {vdd}  360.003u {vdd}  360.006u 0
+ 363.603u 0  363.606u {vdd}  367.203u {vdd}  367.206u 0  370.803u 0  370.806u {vdd}
+ 374.403u {vdd}  374.406u 0  381.603u 0  381.606u {vdd}  385.203u {vdd}  385.206u 0
+ 388.803u 0  388.806u {vdd}  392.403u {vdd}  392.406u 0  396.003u 0  396.006u {vdd}
+ 399.603u {vdd}  399.606u 0  403.203u 0  403.206u {vdd}  406.803u {vdd}  406.806u 0
+ 410.403u 0  410.406u {vdd}  414.003u {vdd}  414.006u 0  417.603u 0  417.606u {vdd}
+ 421.203u {vdd}  421.206u 0  424.803u 0  424.806u {vdd}  428.403u {vdd}  428.406u 0
+ 432u 0  432.003u 0  432.006u {vdd}  435.603u {vdd}  435.606u 0
+ )
Vchop  chopsrc 0 pwl(
+ 0u 0  0.003u 0  0.006u {vdd}  3.603u {vdd}  3.606u 0  7.203u 0
+ 7.206u {vdd}  10.803u {vdd}  10.806u 0  14.403u 0  14.406u {vdd}  18.003u {vdd}
+ 18.006u 0  21.603u 0  21.606u {vdd}  25.203u {vdd}  25.206u 0  28.803u 0
+ 28.806u {vdd}  32.403u {vdd}  32.406u 0  36.003u 0  36.006u {vdd}  39.603u {vdd}
+ 39.606u 0  40.578u 0  40.581u {vdd}  43.203u {vdd}  43.206u 0  46.803u 0
+ 46.806u {vdd}  50.403u {vdd}  50.406u 0  57.603u 0  57.606u {vdd}  61.203u {vdd}
+ 61.206u 0  64.803u 0  64.806u {vdd}  68.403u {vdd}  68.406u 0  72.003u 0
+ 72.006u {vdd}  75.603u {vdd}  75.606u 0  79.203u 0  79.206u {vdd}  82.803u {vdd}
+ 82.806u 0  86.403u 0  86.406u {vdd}  90.003u {vdd}  90.006u 0  93.603u 0
+ 93.606u {vdd}  94.578u {vdd}  94.581u 0  97.203u 0  97.206u {vdd}  100.803u {vdd}
+ 100.806u 0  104.403u 0  104.406u {vdd}  108.003u {vdd}  108.006u 0  111.603u 0
+ 111.606u {vdd}  115.203u {vdd}  115.206u 0  118.803u 0  118.806u {vdd}  122.403u {vdd}
+ 122.406u 0  126.003u 0  126.006u {vdd}  129.603u {vdd}  129.606u 0  133.203u 0
+ 133.206u {vdd}  136.803u {vdd}  136.806u 0  140.403u 0  140.406u {vdd}  144.003u {vdd}
+ 144.006u 0  147.603u 0  147.606u {vdd}  148.578u {vdd}  148.581u 0  151.203u 0
+ 151.206u {vdd}  154.803u {vdd}  154.806u 0  158.403u 0  158.406u {vdd}  165.603u {vdd}
+ 165.606u 0  169.203u 0  169.206u {vdd}  172.803u {vdd}  172.806u 0  176.403u 0
+ 176.406u {vdd}  180.003u {vdd}  180.006u 0  183.603u 0  183.606u {vdd}  187.203u {vdd}
+ 187.206u 0  190.803u 0  190.806u {vdd}  194.403u {vdd}  194.406u 0  198.003u 0
+ 198.006u {vdd}  201.603u {vdd}  201.606u 0  202.578u 0  202.581u {vdd}  205.203u {vdd}
+ 205.206u 0  208.803u 0  208.806u {vdd}  212.403u {vdd}  212.406u 0  216u 0
+ 216.003u 0  216.006u {vdd}  219.603u {vdd}  219.606u 0  223.203u 0  223.206u {vdd}
+ 226.803u {vdd}  226.806u 0  230.403u 0  230.406u {vdd}  234.003u {vdd}  234.006u 0
+ 237.603u 0  237.606u {vdd}  241.203u {vdd}  241.206u 0  244.803u 0  244.806u {vdd}
+ 248.403u {vdd}  248.406u 0  252.003u 0  252.006u {vdd}  255.603u {vdd}  255.606u 0
+ 256.578u 0  256.581u {vdd}  259.203u {vdd}  259.206u 0  262.803u 0  262.806u {vdd}
+ 266.403u {vdd}  266.406u 0  273.603u 0  273.606u {vdd}  277.203u {vdd}  277.206u 0
+ 280.803u 0  280.806u {vdd}  284.403u {vdd}  284.406u 0  288.003u 0  288.006u {vdd}
+ 291.603u {vdd}  291.606u 0  295.203u 0  295.206u {vdd}  298.803u {vdd}  298.806u 0
+ 302.403u 0  302.406u {vdd}  306.003u {vdd}  306.006u 0  309.603u 0  309.606u {vdd}
+ 310.578u {vdd}  310.581u 0  313.203u 0  313.206u {vdd}  316.803u {vdd}  316.806u 0
+ 320.403u 0  320.406u {vdd}  324.003u {vdd}  324.006u 0  327.603u 0  327.606u {vdd}
+ 331.203u {vdd}  331.206u 0  334.803u 0  334.806u {vdd}  338.403u {vdd}  338.406u 0
+ 342.003u 0  342.006u {vdd}  345.603u {vdd}  345.606u 0  349.203u 0  349.206u {vdd}
+ 352.803u {vdd}  352.806u 0  356.403u 0  356.406u {vdd}  360.003u {vdd}  360.006u 0
+ 363.603u 0  363.606u {vdd}  364.578u {vdd}  364.581u 0  367.203u 0  367.206u {vdd}
+ 370.803u {vdd}  370.806u 0  374.403u 0  374.406u {vdd}  381.603u {vdd}  381.606u 0
+ 385.203u 0  385.206u {vdd}  388.803u {vdd}  388.806u 0  392.403u 0  392.406u {vdd}
+ 396.003u {vdd}  396.006u 0  399.603u 0  399.606u {vdd}  403.203u {vdd}  403.206u 0
+ 406.803u 0  406.806u {vdd}  410.403u {vdd}  410.406u 0  414.003u 0  414.006u {vdd}
+ 417.603u {vdd}  417.606u 0  418.578u 0  418.581u {vdd}  421.203u {vdd}  421.206u 0
+ 424.803u 0  424.806u {vdd}  428.403u {vdd}  428.406u 0  432u 0  432.003u 0
+ 432.006u {vdd}  435.603u {vdd}  435.606u 0
+ )
Vblank blanksrc 0 pulse(0 {vdd} 0 3n 3n 147n {48 * tick})
Bchopb  chopbsrc  0 V = {vdd} - v(chopsrc)
Bblankb blankbsrc 0 V = {vdd} - v(blanksrc)
Vrst   rstsrc 0 pwl(0 {vdd} 21.65u {vdd} 21.655u 0)

Rchop   chopsrc   chop   1k
Rchopb  chopbsrc  chopb  1k
Rblank  blanksrc  blank  1k
Rblankb blankbsrc blankb 1k
Rrst    rstsrc    rst    1k

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------

* Baseline of 10 mV after demodulation by sense, at the mid common mode, through
* 250 ohm of wire and rsil a side.
Vcm   cm    0   {vdd - 0.35}
Bdif  dif   0   V = {base} * (2 * v(sense) / {vdd} - 1)
Ep    sp    cm  dif 0  0.5
En    sn    cm  dif 0 -0.5
Rp1   sp    inp1 250
Rn1   sn    inn1 250
Rp2   sp    inp2 250
Rn2   sn    inn2 250

* ----------------------------------------------------------------------------
* Two chains, OTA offset of +vos and -vos
* ----------------------------------------------------------------------------

Xgm1  vdda 0 ibg1 pd inp1 inn1 gp1 gn1  gm
Xch1  vdda 0 chop chopb blank blankb gp1 gn1 cp1 cn1  chopper
Vosp1 cp1  vgp1  {vos / 2}
Vosn1 vgn1 cn1   {vos / 2}
Xint1 vdda 0 ibo1 pd rst blank vgp1 vgn1 op1 on1  integrator
XCb1op op1    0   cparasitic c=2.5p
XCb1on on1    0   cparasitic c=2.5p
XCb1gp vgp1   0   cparasitic c=50f
XCb1gn vgn1   0   cparasitic c=50f

Xgm2  vdda 0 ibg2 pd inp2 inn2 gp2 gn2  gm
Xch2  vdda 0 chop chopb blank blankb gp2 gn2 cp2 cn2  chopper
Vosp2 cp2  vgp2  {-vos / 2}
Vosn2 vgn2 cn2   {-vos / 2}
Xint2 vdda 0 ibo2 pd rst blank vgp2 vgn2 op2 on2  integrator
XCb2op op2    0   cparasitic c=2.5p
XCb2on on2    0   cparasitic c=2.5p
XCb2gp vgp2   0   cparasitic c=50f
XCb2gn vgn2   0   cparasitic c=50f

* wire loads as in the macro, comparator inputs
XCs1  inp1 0 cparasitic c=60f
XCs2  inn1 0 cparasitic c=60f
XCs3  inp2 0 cparasitic c=60f
XCs4  inn2 0 cparasitic c=60f
XCg1  gp1  0 cparasitic c=30f
XCg2  gn1  0 cparasitic c=30f
XCg3  gp2  0 cparasitic c=30f
XCg4  gn2  0 cparasitic c=30f
XCv1  vgp1 0 cparasitic c=40f
XCv2  vgn1 0 cparasitic c=40f
XCv3  vgp2 0 cparasitic c=40f
XCv4  vgn2 0 cparasitic c=40f
XCo1  op1  0 cparasitic c=60f
XCo2  on1  0 cparasitic c=60f
XCo3  op2  0 cparasitic c=60f
XCo4  on2  0 cparasitic c=60f
Ccmp1 op1  0 50f
Ccmp2 on1  0 50f
Ccmp3 op2  0 50f
Ccmp4 on2  0 50f
XCc1  chop   0 cparasitic c=30f
XCc2  chopb  0 cparasitic c=30f
XCc3  blank  0 cparasitic c=80f
XCc4  blankb 0 cparasitic c=80f
XCpd  pd     0 cparasitic c=150f

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------

* The integrator is sampled mid-slot at the start of the fourth and fifth
* periods. Both common-mode loops settle within the first three periods at
* every corner; with 250 pF of C_int the gm's settles too slowly at ss_cold
* for a window one period after reset. Its slope over slot 15 of the fourth
* period, where the baseline is integrated with one sign, gives
* Gm / C_int. One degree of tracked phase is taken as 9 uV of demodulated
* mean at the gm input, the smallest phase slope of the three corners, so the
* figure is an upper bound at each of them. The difference between the two
* chains holds the charge moved at blank and the leak through the gm output
* resistance.
.control
  save v(op1) v(on1) v(op2) v(on2) i(vosp1) i(vosn1) i(vosp2) i(vosn2)
  tran 50n 435u uic

  let vd1 = v(op1) - v(on1)
  let vd2 = v(op2) - v(on2)
  let id1 = (i(vosp1) + i(vosn1)) / 2
  let id2 = (i(vosp2) + i(vosn2)) / 2
  meas tran vd1_start find vd1 at=325.8u
  meas tran vd1_end   find vd1 at=433.8u
  meas tran vd2_start find vd2 at=325.8u
  meas tran vd2_end   find vd2 at=433.8u
  meas tran ramp1_a   find vd1 at=378.5u
  meas tran ramp1_b   find vd1 at=381.5u
  meas tran ramp2_a   find vd2 at=378.5u
  meas tran ramp2_b   find vd2 at=381.5u
  meas tran iout1     avg  id1 from=378.5u to=381.5u
  meas tran iout2     avg  id2 from=378.5u to=381.5u

  let drift1 = vd1_end - vd1_start
  let drift2 = vd2_end - vd2_start
  let ramp = abs(ramp1_b - ramp1_a + ramp2_b - ramp2_a) / 2 / 3u
  let gain = ramp / 10m
  let gm_ms = abs(iout1 + iout2) / 2 / 10m * 1e3
  let drift_per_mv = abs(drift1 - drift2) / 10
  let drift_per_deg = gain * 9u * 1440 * 75n
  let pump_mdeg_per_mv = drift_per_mv / drift_per_deg * 1e3
  let drift1_mv = drift1 * 1e3
  let drift2_mv = drift2 * 1e3
  print gm_ms drift1_mv drift2_mv pump_mdeg_per_mv
.endc
.end
