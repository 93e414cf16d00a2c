* ring, behavioural: the line of the loop bench's settling run, fitted by benches/loop.py at its
* corner and band code. The band inputs are not read (the fit holds the run's code).
* Each stage's p side slews towards the inverse of its input at vreg/t_r, and 1/t_r = ring_k f(vreg),
* where f is the transistor ring's free-running frequency as a quadratic in vreg (ring_f0, ring_f1,
* ring_f2 about ring_v0) and ring_k the stand-in's own period per t_r. Each n side is vreg minus its
* p side, so the stand-in cannot latch in common mode. The line's supply current is a quadratic in
* vreg too (ring_i0 .. ring_i2), drawn from vreg.
.subckt ring vreg vss ref_p ref_n sel_p sel_n band0 band1 band2 band3 band4 rst out_p out_n fb_p fb_n
+ pre_p pre_n t1p t1n

* switching functions
* th() is tanh with its argument held within +-20: a wild Newton step otherwise gives inf/inf
.func th(x) {tanh(min(max(x, -20), 20))}
* vr() is vreg held within 0.1-1 V, so that no expression overflows or divides by zero while the
* operating point is sought (a NaN there spreads through the whole matrix)
.func vr() {min(max(v(vreg), 0.1), 1)}
.func hi(x) {0.5*(1+th(x/0.04))}
.func rate() {ring_k*max(ring_f0+ring_f1*(vr()-ring_v0)+ring_f2*(vr()-ring_v0)*(vr()-ring_v0), 1e8)}
.func slew(target, x) {1f*cscale*vr()*rate()*th((target-x)/(0.1*vr()))}

* stage 1: the mux (ref while sel_p is high; sel_p swings on vreg), held low by rst
Bsel sel vss V={hi((v(sel_p)-vr()/2)/vr())}
Brst rsth vss V={hi((v(rst)-vdd/2)/vdd)}
Bin1 in1 vss V={v(sel)*hi(v(ref_p)/vr()-0.5)+(1-v(sel))*hi(v(fb_p)/vr()-0.5)}
B1 vss a1 I={slew(vr()*(1-v(in1))*(1-v(rsth)), v(a1))}
C1 a1 vss {1f*cscale}

* stages 2 to 4
B2 vss a2 I={slew(vr()*(1-hi(v(a1)/vr()-0.5)), v(a2))}
C2 a2 vss {1f*cscale}
B3 vss a3 I={slew(vr()*(1-hi(v(a2)/vr()-0.5)), v(a3))}
C3 a3 vss {1f*cscale}
B4 vss a4 I={slew(vr()*(1-hi(v(a3)/vr()-0.5)), v(a4))}
C4 a4 vss {1f*cscale}

* 1 Gohm from each state node: a DC path for the operating point (0.4 nA against microamps)
Rl1 a1 vss 1g
Rl2 a2 vss 1g
Rl3 a3 vss 1g
Rl4 a4 vss 1g

* outputs: out = stage 2, pre = stage 3, fb = stage 4 crossed
Bop out_p vss V={v(a2)}
Bon out_n vss V={v(vreg)-v(a2)}
Bpp pre_p vss V={v(a3)}
Bpn pre_n vss V={v(vreg)-v(a3)}
Bfp fb_p vss V={v(vreg)-v(a4)}
Bfn fb_n vss V={v(a4)}

* the slot taps: t1p = not s1p (a1) and t1n its complement, through a first-order lag of time
* constant ring_tap that the bench fits to the transistor taps' delay
Bt1a t1a vss V={vr()-v(a1)}
Rt1 t1a t1l {ring_tap/1f}
Ct1 t1l vss 1f
Bt1p t1p vss V={v(t1l)}
Bt1n t1n vss V={v(vreg)-v(t1l)}

* supply current (taken to zero below 0.3 V, far outside the fit, for the operating point's search)
Bline vreg vss I={max(ring_i0+ring_i1*(vr()-ring_v0)+ring_i2*(vr()-ring_v0)*(vr()-ring_v0), 0)*min(1, max(v(vreg), 0)/0.3)}
.ends ring
