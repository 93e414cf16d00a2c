* behavioural stand-in, a Johnson counter of XSPICE flip-flops
* It divides by 20 only: n0..n4 are ignored.
.subckt counter vdd vss clk_int n0 n1 n2 n3 n4 rst tc fbdiv
Aad [clk_int rst] [dclk drst] adcb
.model adcb adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1e-12 fall_delay=1e-12)
Ainv q9 nq9 dinv
.model dinv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
A0 nq9 dclk null drst q0 nq0 dff
A1 q0 dclk null drst q1 nq1 dff
A2 q1 dclk null drst q2 nq2 dff
A3 q2 dclk null drst q3 nq3 dff
A4 q3 dclk null drst q4 nq4 dff
A5 q4 dclk null drst q5 nq5 dff
A6 q5 dclk null drst q6 nq6 dff
A7 q6 dclk null drst q7 nq7 dff
A8 q7 dclk null drst q8 nq8 dff
A9 q8 dclk null drst q9 nq9x dff
.model dff d_dff(clk_delay=20e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
Atc [q9 nq8] dtc dand
.model dand d_and(rise_delay=5e-12 fall_delay=5e-12)
Ada [dtc q0] [tc fbdiv] dacb
.model dacb dac_bridge(out_low=0 out_high=0.7 t_rise=10e-12 t_fall=10e-12)
.ends counter
