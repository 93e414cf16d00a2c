* behavioural stand-in: the slot, detector and clear logic of analog/pfd.sp in XSPICE gates
* It has no trim, arbiters or missing-edge detector: bb, early and late stay low, ref_ok high.
.subckt pfd vdd vss vreg ref_in tc clk_int fbdiv fb_p fb_n en_inj trim0 trim1 trim2 trim3 trim4
+ trim5 trim6 ref_p ref_n sel_p sel_n up upb dn dnb bb early late ref_ok
.func sw(x, th) {0.5*(1+tanh((x-th)/0.01))}
* reference buffer: vreg swing, 8 ps edges
Brp xrp vss V={v(vreg)*sw(v(ref_in), 0.35)}
Rrp xrp ref_p 400
Crp ref_p vss 20f
Brn xrn vss V={v(vreg)*(1-sw(v(ref_in), 0.35))}
Rrn xrn ref_n 400
Crn ref_n vss 20f
Ain [tc fbdiv en_inj] [dtc dfbdiv den] adcv
.model adcv adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1e-12 fall_delay=1e-12)
Aline [ref_p fb_p fb_n] [dref dfb dfbn] adcl
.model adcl adc_bridge(in_low=0.21 in_high=0.23 rise_delay=1e-12 fall_delay=1e-12)
.model g_and d_and(rise_delay=5e-12 fall_delay=5e-12)
.model g_or d_or(rise_delay=5e-12 fall_delay=5e-12)
.model g_nor d_nor(rise_delay=5e-12 fall_delay=5e-12)
.model g_inv d_inverter(rise_delay=5e-12 fall_delay=5e-12)
.model g_buf d_buffer(rise_delay=25e-12 fall_delay=5e-12)
.model g_dff d_dff(clk_delay=10e-12 set_delay=5e-12 reset_delay=5e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
Aone [den den] one g_or
* slot: set on fb_p's falling edge (a 15 ps pulse from fb_n rising) in the tc cycle; reset when ref
* and fb are both high, or injection is off
Afbd dfbn dfbnd_b g_dly
.model g_dly d_inverter(rise_delay=15e-12 fall_delay=15e-12)
Aset [dfbn dfbnd_b dtc den] dset g_and
Aboth [dref dfb] dboth g_and
Aneni den nden g_inv
Arst [dboth nden] dsrst g_or
Ask1 [dset qs_b] qs g_nor
Ask2 [dsrst qs] qs_b g_nor
* NOR latches: the second gate's output is the latch state (1 once set): qs_b = slot,
* op_b = opened, done_b = done.
* clr = fbdiv or not en
Aclr [dfbdiv nden] dclr g_or
Aop1 [dset op_b] opened_x g_nor
Aop2 [dclr opened_x] op_b g_nor
* detector flops
Aupf one dref null rstup qup qupb g_dff
Adnf one dfb null rstdn qdn qdnb g_dff
Aud [qup qdn] dud g_and
Audl dud dudl g_buf
Ado1 [dudl done_b] done_x g_nor
Ado2 [dclr done_x] done_b g_nor
Aru [done_b dclr] rstup g_or
Anop op_b op_n g_inv
Ard [rstup op_n] rstdn g_or
Aout [qs_b qs_b_inv qup qupb qdn qdnb] [sel_p sel_n up upb dn dnb] dacv
Aqsi qs_b qs_b_inv g_inv
.model dacv dac_bridge(out_low=0 out_high=0.7 t_rise=8e-12 t_fall=8e-12)
Vbb bb vss 0
Vea early vss 0
Vla late vss 0
Vok ref_ok vss {vdd}
.ends pfd
