* ============================================================================
* harness.spice    macro with wires, reference, controller and trims
* ============================================================================

.param thermal_phase = 45
.include ../cells/heiss_phase.spice
.include wire.spice
.include trim.spice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

* The benches start from the operating point in power-down with every supply
* up, as the macro waits in the chip. Several nodes of the powered-down macro
* have no DC path but through off devices and the resistor models' internal
* nodes, so 1 Tohm from every node to ground keeps that operating point
* solvable. It adds about 3 pA per node at vdda.
* The wires hang on their own source at vdda so that the readout current
* can be told apart from the drive and sense currents.
.options rshunt=1e12

* With the default of 10 Newton iterations a time point, some points at the
* controller edges never converged however short the step; 100 lets them.
.options klu itl4=100

Vdda    vdda_src  0  {vdd}
Rdda    vdda_src  vdda  0.2
Vwire   vwire_src 0  {vdd}
Rwire   vwire_src vwire 0.2
Vcore   vcore_src 0  {vcore}
Rcore   vcore_src vcore 0.5

* ----------------------------------------------------------------------------
* Transducers
* ----------------------------------------------------------------------------

Xw1  vwire hw1  hot_wire
Xw2  vwire hw2  hot_wire
Rb1  hw1   pad1 0.5
Rb2  hw2   pad2 0.5

* ----------------------------------------------------------------------------
* Reference current, 10 uA from a pMOS mirror on vdda
* ----------------------------------------------------------------------------

* Only the output device hangs on vdda; its current stops when the macro
* opens iref in power-down. The input side follows vdda without drawing from
* it: on a fixed supply, the 1 mV that the drive sinks' 5 mA pull vdda down
* through Rdda stepped the reference, and every bias, by 0.23 % with the drive.
Eref_sup  ref_sup 0  vdda 0  1
Iref_in   ref_gate 0  10u
XMref_in  ref_gate ref_gate ref_sup ref_sup sg13_hv_pmos w=4u l=4u as=2p ad=2p ps=9u pd=9u
XMref_out iref_pin ref_gate vdda vdda sg13_hv_pmos w=4u l=4u as=2p ad=2p ps=9u pd=9u

* ----------------------------------------------------------------------------
* Controller in co-simulation, 1.2 V core outputs
* ----------------------------------------------------------------------------

Adout    [dout]  [dout_d]  core_in
.model core_in adc_bridge in_low={0.3 * vcore} in_high={0.7 * vcore} rise_delay=1p fall_delay=1p

Actl     [dout_d]
+        [awake_d drive_d sense_d chop_d blank_d strobe_d rst_d done_d over_d
+         n47_0d n47_1d n47_2d n47_3d n47_4d n47_5d]  controller

Acore    [drive_d sense_d chop_d blank_d strobe_d rst_d]
+        [drive_o sense_o chop_o blank_o strobe_o rst_o]  core_out
* 5 ns edges, as a core driver at the end of its route gives them. With 1 ns
* ramps the deck stopped with "timestep too small" at some controller edges.
.model core_out dac_bridge out_low=0 out_high={vcore} out_undef={vcore / 2} t_rise=5n t_fall=5n

* The controller's power-down leaves it inverted, so the bench inverts it back
* behind a plain bridge. A bridge with out_low above out_high jumps its whole
* swing in one step.
Aawake   [awake_d]  [awake_o]  core_out
Bpd      pd_o  0  V = v(vcore) - v(awake_o)

* core output drivers and routing
Rpd      pd_o     pd       1k
Rdrive   drive_o  drive    1k
Rsense   sense_o  sense    1k
Rchop    chop_o   chop     1k
Rblank   blank_o  blank    1k
Rstrobe  strobe_o strobe   1k
Rrst     rst_o    int_rst  1k
Cdout    dout     0        5f

* status, read as 0 or 1 V
Astatus  [done_d over_d n47_0d n47_1d n47_2d n47_3d n47_4d n47_5d]
+        [done over n47_0 n47_1 n47_2 n47_3 n47_4 n47_5]  status_out
.model status_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n

* ----------------------------------------------------------------------------
* Macro
* ----------------------------------------------------------------------------

Xdut  vdda 0 vcore iref_pin pad1 pad2
+     pd drive sense chop blank strobe int_rst dout
+     trim_d1_0 trim_d1_1 trim_d1_2 trim_d1_3 trim_d1_4 trim_d1_5
+     trim_d2_0 trim_d2_1 trim_d2_2 trim_d2_3 trim_d2_4 trim_d2_5
+     trim_a_0  trim_a_1  trim_a_2  trim_a_3  trim_a_4  trim_a_5
+     trim_b_0  trim_b_1  trim_b_2  trim_b_3  trim_b_4  trim_b_5
+     trim_c_0  trim_c_1  trim_c_2  trim_c_3  trim_c_4  trim_c_5
+     en_hi en_hi  heiss_phase
Ven   en_hi 0  {vdd}
