sinks: sink currents at the trim codes, on the loop bench's supply and reference
* ============================================================================
* sinks.spice    sink currents, bias step and drive sink recovery
* ============================================================================

* The model bench sets code_d1 to code_c from benches/trim.spice before this
* deck. Supply and reference are those of benches/harness.spice: vdda through
* 0.2 ohm, and the reference mirror's input device on a copy of vdda.

.param ondrive = 1
.param tick    = {1 / 13.3344e6}

* ---- supplies, reference and bias ------------------------------------------

Vdda_src  vdda_src  0  {vdd}
Rdda      vdda_src  vdda  0.2
Eref_sup  ref_sup   0  vdda 0  1
Iref_in   ref_gate  0  10u
XMref_in  ref_gate ref_gate ref_sup ref_sup sg13_hv_pmos w=4u l=4u as=2p ad=2p ps=9u pd=9u
XMref_out iref     ref_gate vdda    vdda    sg13_hv_pmos w=4u l=4u as=2p ad=2p ps=9u pd=9u

Vpd       pd   0  0
Vpdb      pdb  0  {vdd}
Xbias     vdda 0 iref pd pdb ib_d1 ib_d2 ib_a ib_b ib_c ib_gm ib_ota  bias
Rib_gm    ib_gm   0  100k
Rib_ota   ib_ota  0  100k

* ---- steering: drive on or dumped into vdda, sense on its first output -----

Voff      off  0  0
Von       on   0  {vdd * ondrive}
Vonb      onb  0  {vdd * (1 - ondrive)}
Vsel      sel  0  {vdd}
Vselb     selb 0  0

* ---- trim bits ---------------------------------------------------------------

.subckt trim_bits t0 t1 t2 t3 t4 t5 code=32
Vt0  t0  0  {vdd * (floor(code / 1)  - 2 * floor(code / 2))}
Vt1  t1  0  {vdd * (floor(code / 2)  - 2 * floor(code / 4))}
Vt2  t2  0  {vdd * (floor(code / 4)  - 2 * floor(code / 8))}
Vt3  t3  0  {vdd * (floor(code / 8)  - 2 * floor(code / 16))}
Vt4  t4  0  {vdd * (floor(code / 16) - 2 * floor(code / 32))}
Vt5  t5  0  {vdd * (floor(code / 32) - 2 * floor(code / 64))}
.ends trim_bits

Xtd1  td1_0 td1_1 td1_2 td1_3 td1_4 td1_5  trim_bits code={code_d1}
Xtd2  td2_0 td2_1 td2_2 td2_3 td2_4 td2_5  trim_bits code={code_d2}
Xta   ta_0  ta_1  ta_2  ta_3  ta_4  ta_5   trim_bits code={code_a}
Xtb   tb_0  tb_1  tb_2  tb_3  tb_4  tb_5   trim_bits code={code_b}
Xtc   tc_0  tc_1  tc_2  tc_3  tc_4  tc_5   trim_bits code={code_c}

* ---- sinks, each output held where the wires' lower ends sit ---------------

* The lower ends sit 0.1 to 0.5 V below vdda over the corners and the drive.
* D1's output steps by 56 mV, as sink A's 0.5 mA moves it through a wire,
* every 48 ticks from tick 48 on.
Vout   wire   0  {vdd - 0.4}
Vstep  wire1  0  pulse({vdd - 0.372} {vdd - 0.428} {48 * tick} 3n 3n {48 * tick - 3n} {96 * tick})

Xd1   vdda 0 ib_d1 off on  onb  d1o       td1_0 td1_1 td1_2 td1_3 td1_4 td1_5  drive_sink
Xd2   vdda 0 ib_d2 off on  onb  d2o       td2_0 td2_1 td2_2 td2_3 td2_4 td2_5  drive_sink
Xa    vdda 0 ib_a  off sel selb a1o a0o   ta_0  ta_1  ta_2  ta_3  ta_4  ta_5   sense_sink
Xb    vdda 0 ib_b  off sel selb b1o b0o   tb_0  tb_1  tb_2  tb_3  tb_4  tb_5   sense_sink
Xc    vdda 0 ib_c  off sel selb c1o c0o   tc_0  tc_1  tc_2  tc_3  tc_4  tc_5   sense_sink

Vmd1  wire1 d1o  0
Vmd2  wire  d2o  0
Vma   wire  a1o  0
Vmb   wire  b1o  0
Vmc   wire  c1o  0
Va0   wire  a0o  0
Vb0   wire  b0o  0
Vc0   wire  c0o  0

.options reltol=1e-6 abstol=1e-13

* Currents with the drive on, then the relative change of sense current A
* with both drive sinks dumping into vdda. D1's recovery is read 2 and 4
* ticks after its output falls at tick 144, against its level at tick 190.
.control
  op
  let sink_d1_ma = i(Vmd1) * 1e3
  let sink_d2_ma = i(Vmd2) * 1e3
  let sink_a_ma  = i(Vma) * 1e3
  let sink_b_ma  = i(Vmb) * 1e3
  let sink_c_ma  = i(Vmc) * 1e3
  let on_a = i(Vma)
  print sink_d1_ma sink_d2_ma sink_a_ma sink_b_ma sink_c_ma

  alterparam ondrive = 0
  reset
  op
  let bias_step_ppm = (i(Vma) / op1.on_a - 1) * 1e6
  print bias_step_ppm

  alterparam ondrive = 1
  reset
  tran 2n 14.5u 0 2n
  meas tran i_2 find i(Vmd1) at=10.9491u
  meas tran i_4 find i(Vmd1) at=11.0991u
  meas tran i_end find i(Vmd1) at=14.2488u
  let drive_recovery_ns = 2 * 74.994 / ln((i_2 - i_end) / (i_4 - i_end))
  let drive_step_us = (i_2 - i_end) / -0.056 * exp(2 * 74.994 / drive_recovery_ns) * 1e6
  print drive_recovery_ns drive_step_us
.endc
.end
