stability: OTA, gm CMFB and gm booster loop gains, SC CMFB kick
* ============================================================================
* stability.spice    OTA, gm CMFB and booster loop margins, CM kick
* ============================================================================

* ---- supplies and controls --------------------------------------------------
Vdd    vdda   0 {vdd}
Iib    vdda   ib 10u
Vpd    pdsrc  0 PWL(0 {vdd} 2u {vdd} 2.005u 0)
Vrst   rstsrc 0 PWL(0 {vdd} 30u {vdd} 30.005u 0)
Vphi   phisrc 0 PULSE(0 {vdd} 1u 3n 3n 150n 3.6u)
Rpd    pdsrc  pd  1k
Rrst   rstsrc rst 1k
Rphi   phisrc phi 1k

* ---- transconductor stand-in ------------------------------------------------
* The gm outputs are ideal current sources with 200 Mohm across them and
* 0.3 pF each for the gm drains and chopper. A 1 mS transconductance that sees
* only the common mode holds the virtual grounds at vdda - 1.0 V.
Rgm    vgp    vgn 200Meg
Cgmp   vgp    0   0.3p
Cgmn   vgn    0   0.3p
Bcmp   vgp    0   I = 1m*((v(vgp)+v(vgn))/2 - v(vdda) + 1.0)
Bcmn   vgn    0   I = 1m*((v(vgp)+v(vgn))/2 - v(vdda) + 1.0)

* ---- integrator and comparator load ----------------------------------------
Xdut   vdda 0 ib pd rst phi vgp vgn outp outn integrator
XCbop  outp   0   cparasitic c=2.5p
XCbon  outn   0   cparasitic c=2.5p
XCbgp  vgp    0   cparasitic c=50f
XCbgn  vgn    0   cparasitic c=50f
Cinp   outp   0   50f
Cinn   outn   0   50f

* ---- common-mode kick -------------------------------------------------------
* 0.48 pC onto the CMFB control node lifts the output common mode by 0.2 V at
* its peak. Settled means back within 2 mV (1 % of the kick).
Vkick  kick   0   PULSE(0 2 122u 10n 10n 1 2)
Ckick  kick   xdut.cmfb 0.24p

* ---- loop replica -----------------------------------------------------------
* The integrator's ota with the same C_int, Cc, parasitics and loads (sample
* phase), opened at the OTA gates, whose load is 500 times smaller than C_int.
* The CMFB loop is opened at the sink gates.
Iibr   vdda   ibr 10u
Xotar  vdda 0 ibr 0 vdda rgpin rgnin routp routn rctlin ota
XCrp   rgp    routn cap_cmim w=408.2u l=408.2u
XCrn   rgn    routp cap_cmim w=408.2u l=408.2u
XCcp   rctl   routp cap_cmim w=18.3u l=18.3u
XCcn   rctl   routn cap_cmim w=18.3u l=18.3u
XCWrp  routp  0   cparasitic c=2.5p
XCWrn  routn  0   cparasitic c=2.5p
XCWgp  rgp    0   cparasitic c=50f
XCWgn  rgn    0   cparasitic c=50f
Crlp   routp  0   50f
Crln   routn  0   50f
Crgp   rgp    0   0.3p
Crgn   rgn    0   0.3p
Rrgm   rgp    rgn 200Meg
Brcp   rgp    0   I = 1m*((v(rgp)+v(rgn))/2 - v(vdda) + 1.0)
Brcn   rgn    0   I = 1m*((v(rgp)+v(rgn))/2 - v(vdda) + 1.0)

* C_int holds no DC. 1 Gohm across each keeps the replica in range under
* mismatch, and the gate difference then reads the OTA offset.
Rrdp   rgp    routn 1G
Rrdn   rgn    routp 1G

* The control node has no DC path either. Its settled level is applied
* through 1 TH, a short at DC so the operating point converges without the
* transient fallback, and above 6e15 ohm from 1 kHz up.
Bctl   ctlset 0   V = v(ibr) + (v(routp)+v(routn))/2 - v(vdda)/2
Lctl   rctl   ctlset 1e12

* injection
Vinjp  rgpin  rgp    DC 0 AC 0.5
Vinjn  rgn    rgnin  DC 0 AC 0.5
Vinjc  rctlin rctl   DC 0 AC 0

* ---- gm CMFB loop, opened with replicas ------------------------------------

* The gm closes its CMFB inside the cell, so the loop is opened with
* replicas. XgA holds the operating point; XgB and XgC share it through
* large inductors and take a common-mode test voltage through large
* capacitors; XgC has its CMFB output frozen by a large capacitor. Then
*   T = (iB - iC) / (iL + iC)
* with iC the gm's own output admittance and iL the load's. The replicas
* have their own supply, which is turned off for the transient below.

Vgdd  g_vdda  0  {vdd}
Vgpd  g_pd  0  0
Igiba  g_vdda  g_iba  10u
Igibb  g_vdda  g_ibb  10u
Igibc  g_vdda  g_ibc  10u
Vgcm  g_cm  0  {vdd - 0.15}
Rgp  g_cm  g_inp  250
Rgn  g_cm  g_inn  250

XgA  g_vdda  0  g_iba  g_pd  g_inp  g_inn  g_ap  g_an  gm
XgB  g_vdda  0  g_ibb  g_pd  g_inp  g_inn  g_bp  g_bn  gm
XgC  g_vdda  0  g_ibc  g_pd  g_inp  g_inn  g_cp  g_cn  gm
Cgfrz  xgc.sg  0  1

* ---- chopper controls ------------------------------------------------------

Rgc1  g_vdda  g_chop  1k
Rgc2  0  g_chopb  1k
Rgc3  0  g_blank  1k
Rgc4  g_vdda  g_blankb  1k
Rgc5  g_vdda  g_blank1  1k
Rgc6  0  g_blankb1  1k

* ---- load: chopper into integrator virtual grounds -------------------------

* Each virtual ground sees C_int of 250 pF to its OTA output, an AC ground
* for common mode while the integrator's SC CMFB holds that output, plus
* 0.3 pF of OTA input and 50 fF of wire.
.subckt vgload vdda chop chopb blank blankb gp gn
XCH   vdda 0 chop chopb blank blankb gp gn vgp vgn chopper
Cip   vgp  0    250p
Cin   vgn  0    250p
XCW1  vgp  0    cparasitic c=0.35p
XCW2  vgn  0    cparasitic c=0.35p
.ends vgload

XgLA  g_vdda  g_chop  g_chopb  g_blank  g_blankb  g_ap  g_an  vgload

* ---- test injection --------------------------------------------------------

Vgt  g_t  0  dc  0  ac  1
LgBp  g_ap  g_bp  1e15
LgBn  g_an  g_bn  1e15
LgCp  g_ap  g_cp  1e15
LgCn  g_an  g_cn  1e15
LgLp  g_ap  g_lp  1e15
LgLn  g_an  g_ln  1e15
LgKp  g_ap  g_kp  1e15
LgKn  g_an  g_kn  1e15
VgmB  g_t  g_tb  0
VgmC  g_t  g_tc  0
VgmL  g_t  g_tl  0
VgmK  g_t  g_tk  0
CgBp  g_tb  g_bp  1
CgBn  g_tb  g_bn  1
CgCp  g_tc  g_cp  1
CgCn  g_tc  g_cn  1
CgLp  g_tl  g_lp  1
CgLn  g_tl  g_ln  1
CgKp  g_tk  g_kp  1
CgKn  g_tk  g_kn  1

* integrator-connected load and blanked load
XgLL  g_vdda  g_chop  g_chopb  g_blank  g_blankb  g_lp  g_ln  vgload
XgLK  g_vdda  g_chop  g_chopb  g_blank1  g_blankb1  g_kp  g_kn  vgload

* ---- gm booster loops, opened at the booster output ------------------------

* Each folding cascode is regulated by a booster (XMG1 and XMG3, level shift
* XMH1 onto XMC1, and XMG2, XMG4, XMH2 onto XMC2). Its loop is opened at the
* booster output with two more replicas, which take the test voltage on bp
* (or bn) through 1 F and keep their own operating point. In XbC the
* booster's gate, the pair drain xp (or xn), is held by 1 F, so XbC draws
* only the admittance of the booster output node, and XbB draws that plus
* the current that the loop returns. Then
*   T = (iB - iC) / iC
* Both replicas carry the macro's load on their outputs: 30 fF of wire and
* the chopper, either chopping into the integrator's virtual grounds or
* blanked, open with its short across the outputs. The caps of the side not
* under test are set to 1e-18 F.

.param boosters = 1
.if (boosters == 1)

Vbdd     b_vdda  0  {vdd}
Vbpd     b_pd    0  0
Ibib     b_vdda  b_ibb  10u
Ibic     b_vdda  b_ibc  10u
Vbcm     b_cm    0  {vdd - 0.15}
Rbbp     b_cm    b_binp  250
Rbbn     b_cm    b_binn  250
Rbcp     b_cm    b_cinp  250
Rbcn     b_cm    b_cinn  250

XbB  b_vdda  0  b_ibb  b_pd  b_binp  b_binn  b_bp  b_bn  gm
XbC  b_vdda  0  b_ibc  b_pd  b_cinp  b_cinn  b_cp  b_cn  gm

Vbchop    b_chop_s    0  {vdd}
Vbchopb   b_chopb_s   0  0
Vbblank   b_blank_s   0  0
Vbblankb  b_blankb_s  0  {vdd}
Rbc1  b_chop_s    b_chop    1k
Rbc2  b_chopb_s   b_chopb   1k
Rbc3  b_blank_s   b_blank   1k
Rbc4  b_blankb_s  b_blankb  1k

XbLB  b_vdda  b_chop  b_chopb  b_blank  b_blankb  b_bp  b_bn  vgload
XbLC  b_vdda  b_chop  b_chopb  b_blank  b_blankb  b_cp  b_cn  vgload
XCbBp  b_bp   0   cparasitic c=30f
XCbBn  b_bn   0   cparasitic c=30f
XCbCp  b_cp   0   cparasitic c=30f
XCbCn  b_cn   0   cparasitic c=30f

Vbt   b_t  0  dc  0  ac  1
VbmB  b_t  b_tb  0
VbmC  b_t  b_tc  0
CbBp  b_tb  xbb.bp  1
CbCp  b_tc  xbc.bp  1
CbHp  xbc.xp  0  1
CbBn  b_tb  xbb.bn  1e-18
CbCn  b_tc  xbc.bn  1e-18
CbHn  xbc.xn  0  1e-18

.nodeset v(b_bp)={vdd-1.15} v(b_bn)={vdd-1.15} v(b_cp)={vdd-1.15} v(b_cn)={vdd-1.15}
+        v(xbb.sg)=1 v(xbc.sg)=1
.endif

* The static chopper copies leave NAND stack nodes with no DC path but through
* off devices and the pMOS gates that load them. Without 1 Tohm from every
* node to ground the operating point at ss_cold fell back to the transient
* one and found the gm replicas in another state (a CMFB margin of 414 deg).
.options rshunt=1e12

.nodeset v(g_ap)={vdd-1.15} v(g_an)={vdd-1.15} v(g_bp)={vdd-1.15} v(g_bn)={vdd-1.15}
+        v(g_cp)={vdd-1.15} v(g_cn)={vdd-1.15} v(g_lp)={vdd-1.15} v(g_ln)={vdd-1.15}
+        v(g_kp)={vdd-1.15} v(g_kn)={vdd-1.15} v(xga.sg)=1 v(xgb.sg)=1 v(xgc.sg)=1

.control
save i(vgmb) i(vgmc) i(vgml) i(vgmk) v(g_vdda) v(vdda) v(outp) v(outn) v(rgp) v(rgn) v(rgpin) v(rgnin) v(rctl) v(rctlin) v(routp) v(routn) v(xotar.foldp) v(xotar.sinkp)

* ---- gm CMFB loop gain ------------------------------------------------------
* The integrator side is unpowered for this sweep: its operating point has
* no DC path on the CMFB node and would take the replicas' with it.
alter @vdd[dc] = 0
alter @iib[dc] = 0
alter @iibr[dc] = 0
op
let vsupply = v(g_vdda)
set supply_volts = "$&vsupply"
ac dec 40 100 1G
let ib = i(VgmB)
let ic = i(VgmC)
let il = i(VgmL)
let ik = i(VgmK)
let tl = (ib - ic) / (il + ic)
let tk = (ib - ic) / (ik + ic)
let tl_mag = mag(tl)
let tl_ph  = 180 / pi * cph(tl)
let tk_mag = mag(tk)
let tk_ph  = 180 / pi * cph(tk)
meas ac cmfb_ugf       when tl_mag=1 fall=1
meas ac ph_cross       find tl_ph when tl_mag=1 fall=1
meas ac blank_ugf      when tk_mag=1 fall=1
meas ac ph_cross_blank find tk_ph when tk_mag=1 fall=1
let cmfb_pm_deg        = 180 + ph_cross
let cmfb_pm_blank_deg  = 180 + ph_cross_blank
let cmfb_ugf_khz       = cmfb_ugf / 1e3
let cmfb_blank_ugf_mhz = blank_ugf / 1e6
print cmfb_ugf_khz cmfb_pm_deg cmfb_blank_ugf_mhz cmfb_pm_blank_deg

* ---- booster loop gains ----------------------------------------------------
* Each margin is printed once a side under one name, so that both sides are
* judged. Every measure has its own name, since a failed one keeps its old
* value.
save i(vbmb) i(vbmc)
ac dec 40 100 1G
let tb = (i(VbmB) - i(VbmC)) / i(VbmC)
let tb_mag = mag(tb)
let tb_ph = 180 / pi * cph(tb)
meas ac bp_int_gain  find tb_mag at=1k
meas ac bp_int_ugf   when tb_mag=1 fall=1
meas ac bp_int_ph    find tb_ph when tb_mag=1 fall=1
let booster_gain_1k_db  = db(bp_int_gain)
let booster_ugf_int_mhz = bp_int_ugf / 1e6
let booster_pm_int_deg  = 180 + bp_int_ph
echo "booster XMG1 on XMC1, integrating"
print booster_gain_1k_db booster_ugf_int_mhz booster_pm_int_deg

alter cbbp capacitance = 1e-18
alter cbcp capacitance = 1e-18
alter cbhp capacitance = 1e-18
alter cbbn capacitance = 1
alter cbcn capacitance = 1
alter cbhn capacitance = 1
ac dec 40 100 1G
let tb = (i(VbmB) - i(VbmC)) / i(VbmC)
let tb_mag = mag(tb)
let tb_ph = 180 / pi * cph(tb)
meas ac bn_int_gain  find tb_mag at=1k
meas ac bn_int_ugf   when tb_mag=1 fall=1
meas ac bn_int_ph    find tb_ph when tb_mag=1 fall=1
let booster_gain_1k_db  = db(bn_int_gain)
let booster_ugf_int_mhz = bn_int_ugf / 1e6
let booster_pm_int_deg  = 180 + bn_int_ph
echo "booster XMG2 on XMC2, integrating"
print booster_gain_1k_db booster_ugf_int_mhz booster_pm_int_deg

alter vbblank dc = $supply_volts
alter vbblankb dc = 0
ac dec 40 100 1G
let tb = (i(VbmB) - i(VbmC)) / i(VbmC)
let tb_mag = mag(tb)
let tb_ph = 180 / pi * cph(tb)
meas ac bn_blank_ugf when tb_mag=1 fall=1
meas ac bn_blank_ph  find tb_ph when tb_mag=1 fall=1
let booster_ugf_blank_mhz = bn_blank_ugf / 1e6
let booster_pm_blank_deg  = 180 + bn_blank_ph
echo "booster XMG2 on XMC2, blanked"
print booster_ugf_blank_mhz booster_pm_blank_deg

alter cbbn capacitance = 1e-18
alter cbcn capacitance = 1e-18
alter cbhn capacitance = 1e-18
alter cbbp capacitance = 1
alter cbcp capacitance = 1
alter cbhp capacitance = 1
ac dec 40 100 1G
let tb = (i(VbmB) - i(VbmC)) / i(VbmC)
let tb_mag = mag(tb)
let tb_ph = 180 / pi * cph(tb)
meas ac bp_blank_ugf when tb_mag=1 fall=1
meas ac bp_blank_ph  find tb_ph when tb_mag=1 fall=1
let booster_ugf_blank_mhz = bp_blank_ugf / 1e6
let booster_pm_blank_deg  = 180 + bp_blank_ph
echo "booster XMG1 on XMC1, blanked"
print booster_ugf_blank_mhz booster_pm_blank_deg

* The booster replicas leave the circuit here, so the rest of the deck runs
* as it did without them. Left in, even unpowered, they moved the integrator
* replica's operating point and slowed the transient. reset also clears the
* save list.
alterparam boosters = 0
reset
save i(vgmb) i(vgmc) i(vgml) i(vgmk) v(g_vdda) v(vdda) v(outp) v(outn) v(rgp) v(rgn) v(rgpin) v(rgnin) v(rctl) v(rctlin) v(routp) v(routn) v(xotar.foldp) v(xotar.sinkp)
alter @vdd[dc] = $supply_volts
alter @iib[dc] = 10u
alter @iibr[dc] = 10u

* ---- operating point --------------------------------------------------------
op
let fold_headroom_v = v(vdda) - v(xotar.foldp)
let sink_headroom_v = v(xotar.sinkp)
let ota_offset_mv = abs(v(rgpin) - v(rgnin)) * 1000
let replica_cm_error_mv = abs((v(routp) + v(routn)) / 2 - v(vdda) / 2) * 1000
print fold_headroom_v sink_headroom_v ota_offset_mv replica_cm_error_mv

* ---- differential loop gain -------------------------------------------------
ac dec 40 1k 1G
let loop = -(v(rgp) - v(rgn)) / (v(rgpin) - v(rgnin))
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac ugf_hz when loop_db=0
meas ac loop_phase find loop_deg at=ugf_hz
meas ac loop_gain_1k_db find loop_db at=1k
let ota_pm_deg = 180 + loop_phase
let ota_ugf_mhz = ugf_hz / 1e6
print ota_pm_deg ota_ugf_mhz loop_gain_1k_db

* ---- common-mode loop gain --------------------------------------------------
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @vinjc[acmag] = 1
ac dec 40 1k 1G
let cmloop = -v(rctl) / v(rctlin)
let cmloop_db = db(cmloop)
let cmloop_deg = 180 / pi * cph(cmloop)
meas ac cm_ugf_hz when cmloop_db=0
meas ac cm_phase find cmloop_deg at=cm_ugf_hz
let int_cm_pm_deg = 180 + cm_phase
let int_cm_ugf_khz = cm_ugf_hz / 1e3
print int_cm_pm_deg int_cm_ugf_khz

* ---- common-mode kick -------------------------------------------------------
alter @vgdd[dc] = 0
alter @igiba[dc] = 0
alter @igibb[dc] = 0
alter @igibc[dc] = 0
alter @vgcm[dc] = 0
tran 5n 222u uic
let cm = (v(outp) + v(outn)) / 2
let t = time
meas tran cm_before find cm at=121.9u
let deviation = abs(cm - cm_before)
meas tran cm_kick_v max deviation from=122u to=151.2u
let marks = (t gt 122u) * (deviation gt 2m) * t
let settle = vecmax(marks) - 122u
let cm_settle_us = (settle + abs(settle)) / 2 * 1e6
print cm_kick_v cm_settle_us
.endc
.end
