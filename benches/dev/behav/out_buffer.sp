* behavioural stand-in: a comparator on in_p - in_n
.subckt out_buffer vdd vss vreg in_p in_n out clk_int
.func sw(x) {0.5*(1+tanh(x/0.01))}
Bo xo vss V={v(vdd)*sw(v(in_p)-v(in_n))}
Ro xo out 500
Co out vss 10f
Bc xc vss V={v(vdd)*sw(v(in_n)-v(in_p))}
Rc xc clk_int 500
Cc clk_int vss 10f
.ends out_buffer
