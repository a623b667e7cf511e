latency: decision latency of the co-simulated controller, comparator forced high

* ============================================================================
* latency.spice    decision latency through the co-simulated controller
* ============================================================================

.param osr     = 32
.param period  = {1440 / 13.3344e6}
.param t_wake  = 2.1u

* done reaches the pins about 40 ns after t_wake + 34 periods + 2 us, so the
* count is read 1 us after that.
.param t_end   = {t_wake + 34 * period + 3u}

* ----------------------------------------------------------------------------
* Controller in co-simulation, as in the loop benches
* ----------------------------------------------------------------------------

.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/heiss_cosim.vvp" "+start_ns=2000"] delay=2u

Adout    [dout]  [dout_d]  core_in
.model core_in adc_bridge in_low={0.3 * vcore} in_high={0.7 * vcore} rise_delay=1p fall_delay=1p

Actl     [dout_d]
+        [awake_d drive_d sense_d chop_d blank_d strobe_d rst_d done_d over_d
+         n47_0d n47_1d n47_2d n47_3d n47_4d n47_5d]  controller

Acore    [strobe_d]  [strobe_o]  core_out
.model core_out dac_bridge out_low=0 out_high={vcore} out_undef={vcore / 2} t_rise=1n t_fall=1n

* core output driver, routing and pin loads
Rstrobe  strobe_o  strobe  1k
Cstrobe  strobe    0       20f
Cdout    dout      0       5f

* status, read as 0 or 1 V
Astatus  [done_d over_d n47_0d n47_1d n47_2d n47_3d n47_4d n47_5d]
+        [done over n47_0 n47_1 n47_2 n47_3 n47_4 n47_5]  status_out
.model status_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n

* ----------------------------------------------------------------------------
* Comparator stand-in
* ----------------------------------------------------------------------------

* The first strobe at the pin sets dout for good after 0.5 us, the
* comparator's longest decision, so every decision the controller sees is 1.
Astrobe  [strobe]  [strobe_l]  core_in
Aone     one  high
.model high d_pullup load=1f
Alatch   one strobe_l NULL NULL dout_l NULL  decision
.model decision d_dff clk_delay=0.5u rise_delay=1p fall_delay=1p ic=0
Adecide  [dout_l]  [dout]  core_out

* ----------------------------------------------------------------------------
* Run and count
* ----------------------------------------------------------------------------

.save v(strobe) v(dout) v(done) v(over) v(n47_0) v(n47_1) v(n47_2) v(n47_3) v(n47_4) v(n47_5)
.tran 1u {t_end + 1u} 0 1u uic

.meas tran t_strobe  when v(strobe)={0.5 * vcore} rise=1
.meas tran t_dout    when v(dout)={0.5 * vcore} rise=1
.meas tran decision_us param='(t_dout - t_strobe) * 1e6'

.meas tran bit0  find v(n47_0) at={t_end}
.meas tran bit1  find v(n47_1) at={t_end}
.meas tran bit2  find v(n47_2) at={t_end}
.meas tran bit3  find v(n47_3) at={t_end}
.meas tran bit4  find v(n47_4) at={t_end}
.meas tran bit5  find v(n47_5) at={t_end}
.meas tran converted find v(done) at={t_end}
.meas tran n47 param='bit0 + 2 * bit1 + 4 * bit2 + 8 * bit3 + 16 * bit4 + 32 * bit5'

* The first counted period takes the 43-degree reference whatever dout is,
* so a dout held high from the first strobe counts osr - 1. An unfinished
* conversion reads a whole osr off.
.meas tran n47_error param='abs(n47 - (osr - 1)) + osr * (1 - converted)'

.end
