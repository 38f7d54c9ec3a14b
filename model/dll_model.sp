* DETECTOR MODELS
.model pfd_flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model pfd_high d_pullup(load=0)
.model pfd_low d_pulldown(load=0)
.model pfd_or d_or(rise_delay=1p fall_delay=1p)
.model pfd_inverter d_inverter(rise_delay=1p fall_delay=1p)
.model pfd_reset_gate d_and(rise_delay={dll_model_reset} fall_delay=1p)
.model pfd_level dac_bridge(out_low=0 out_high={dll_model_vdd} out_undef={dll_model_vdd/2} t_rise=4p t_fall=4p)

.subckt dll_model ref speed c0 c1 c2 c3 icp0 icp1 icp2 icp3 preset pfd_en ph0 ph1 ph2 ph3 ph4 ph5 fb vctl clk_logic lo hi q1 q2 q3 q4 q5 vdd vss

* BRIDGES
* Every XSPICE delay is set here in ps, since the default is 1 ns. The bridges drive their
* analog outputs against ground, so vss must be the ground node.
.model half adc_bridge(in_low={dll_model_vdd/2} in_high={dll_model_vdd/2} rise_delay=1p fall_delay=1p)
.model window_low adc_bridge(in_low={dll_model_low*dll_model_vdd} in_high={dll_model_low*dll_model_vdd} rise_delay=1p fall_delay=1p)
.model window_high adc_bridge(in_low={dll_model_high*dll_model_vdd} in_high={dll_model_high*dll_model_vdd} rise_delay=1p fall_delay=1p)
.model control_level dac_bridge(out_low=0 out_high={dll_model_vdd} out_undef={dll_model_vdd/2} t_rise=10p t_fall=10p)

* GATES
.model flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model flop_set d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=1)
.model tie_high d_pullup(load=0)
.model tie_low d_pulldown(load=0)
.model gate_and d_and(rise_delay=1p fall_delay=1p)
.model data_delay d_buffer(rise_delay={dll_model_data_delay} fall_delay={dll_model_data_delay})
.model early_clock d_buffer(rise_delay={dll_model_early_clock} fall_delay={dll_model_early_clock})
.model late_clock d_buffer(rise_delay={dll_model_late_clock} fall_delay={dll_model_late_clock})
.model decide_clock d_buffer(rise_delay=5p fall_delay=5p)
.model decide d_srff(clk_delay={dll_model_decide_delay} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)

* CONTROL INPUTS
Acontrol [c0 c1 c2 c3 icp0 icp1 icp2 icp3 preset] [ac0 ac1 ac2 ac3 aicp0 aicp1 aicp2 aicp3 apreset] control_level
Aone one tie_high
Azero zero tie_low

* LINE
Nlag vctl vlag vss dll_model_lag
Nstage0 ref ph0 vlag ac0 ac1 ac2 ac3 speed vdd vss dll_model_cell_timed
Nstage1 ph0 ph1 vlag ac0 ac1 ac2 ac3 speed vdd vss dll_model_cell
Nstage2 ph1 ph2 vlag ac0 ac1 ac2 ac3 speed vdd vss dll_model_cell
Nstage3 ph2 ph3 vlag ac0 ac1 ac2 ac3 speed vdd vss dll_model_cell
Nstage4 ph3 ph4 vlag ac0 ac1 ac2 ac3 speed vdd vss dll_model_cell
Nstage5 ph4 ph5 vlag ac0 ac1 ac2 ac3 speed vdd vss dll_model_cell_timed

* PFD
* fb is ph5 as the detector sees it. A bench joins the two through a source that can step
* the detector's threshold, which delays ph5 into the detector alone.
Aphase [ref ph0 fb] [dclk dref dfb] half
Xpfd dref dfb pfd_en up dn dll_model_pfd

* PUMP AND CAPACITOR
Npump up dn aicp0 aicp1 aicp2 aicp3 apreset vctl vdd vss dll_model_pump
Nloop vctl vss dll_model_capacitor

* DIVIDER
Adiv1 div1_b dclk zero zero div1 div1_b flop
Adiv2 div2_b div1_b zero zero div2 div2_b flop
Adiv3 div3_b div2_b zero zero clk_logic div3_b flop

* WINDOW COMPARATOR
Awindow [vctl] [above_low] window_low
Awindow_h [vctl] [above_high] window_high
Alo above_low clk_logic zero zero lo_b lo flop_set
Ahi above_high clk_logic zero zero hi hi_b flop

* TAP SAMPLER
* Each tap is sampled twice, at ph0 - setup and at ph0 + hold, by delaying the data and two
* copies of the clock. The output takes the sample only when both agree, and otherwise keeps
* its old value, so a data edge inside the setup and hold window is never taken cleanly.
Ataps [ph1 ph2 ph3 ph4 ph5] [d1 d2 d3 d4 d5] half
Aearly_clock dref early early_clock
Alate_clock dref late late_clock
Adecide_clock late decide decide_clock

Adata1 d1 dd1 data_delay
Aearly1 dd1 early zero zero e1 e1_b flop
Alate1 dd1 late zero zero l1 l1_b flop
Aset1 [e1 l1] s1 gate_and
Aclear1 [e1_b l1_b] r1 gate_and
Aq1 s1 r1 decide zero zero q1 q1_b decide

Adata2 d2 dd2 data_delay
Aearly2 dd2 early zero zero e2 e2_b flop
Alate2 dd2 late zero zero l2 l2_b flop
Aset2 [e2 l2] s2 gate_and
Aclear2 [e2_b l2_b] r2 gate_and
Aq2 s2 r2 decide zero zero q2 q2_b decide

Adata3 d3 dd3 data_delay
Aearly3 dd3 early zero zero e3 e3_b flop
Alate3 dd3 late zero zero l3 l3_b flop
Aset3 [e3 l3] s3 gate_and
Aclear3 [e3_b l3_b] r3 gate_and
Aq3 s3 r3 decide zero zero q3 q3_b decide

Adata4 d4 dd4 data_delay
Aearly4 dd4 early zero zero e4 e4_b flop
Alate4 dd4 late zero zero l4 l4_b flop
Aset4 [e4 l4] s4 gate_and
Aclear4 [e4_b l4_b] r4 gate_and
Aq4 s4 r4 decide zero zero q4 q4_b decide

Adata5 d5 dd5 data_delay
Aearly5 dd5 early zero zero e5 e5_b flop
Alate5 dd5 late zero zero l5 l5_b flop
Aset5 [e5 l5] s5 gate_and
Aclear5 [e5_b l5_b] r5 gate_and
Aq5 s5 r5 decide zero zero q5 q5_b decide
.ends

.subckt dll_model_pfd dref dfb pfd_en up dn
* DETECTOR
* The detector is its own subcircuit, so that its charge can be checked on its own. The up flop
* is held in reset until the first fb edge after pfd_en rises. Its clock is never gated. The
* reset gate's rising delay sets the overlap at zero phase error.
Aone one pfd_high
Azero zero pfd_low
Aoff pfd_en off pfd_inverter
Aseen one dfb zero off seen seen_b pfd_flop
Aup one dref zero reset_up dup dup_b pfd_flop
Adn one dfb zero reset_dn ddn ddn_b pfd_flop
Aboth [dup ddn] both pfd_reset_gate
Areset_up [both off seen_b] reset_up pfd_or
Areset_dn [both off] reset_dn pfd_or
Apump_in [dup ddn] [up dn] pfd_level
.ends
