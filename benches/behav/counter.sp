* counter, behavioural: the divider of the loop bench's settling run, with the latencies that
* benches/loop.py measures on the transistor counter at its corner. It divides by 20 only (the bench
* runs N = 20; n0..n4 are not read): a Johnson counter of ten master-slave stages, fbdiv = q0 (high in
* cycles 1 to 10), tc = q9 and not q8 (cycle 19), as the transistor counter's cycles. Each latch node
* follows its input with a 1 ps time constant while open and is held towards its rail while closed.
* An output's latency is the latch's own delay plus half its output edge (count_tc_edge,
* count_fbdiv_edge), which the bench sets.
.subckt counter vdd vss clk_int n0 n1 n2 n3 n4 rst tc fbdiv

* switching functions
* th() is tanh with its argument held within +-20: a wild Newton step otherwise gives inf/inf
.func th(x) {tanh(min(max(x, -20), 20))}
.func hi(x) {0.5*(1+th(x/0.02))}
.func follow(target, x, open) {1f*cscale/1p*(open*(target-x)+(1-open)*0.05*(vdd*hi((x-vdd/2)/vdd)-x))}

Bck ck vss V={hi((v(clk_int)-vdd/2)/vdd)}
Brs rs vss V={hi((v(rst)-vdd/2)/vdd)}

* ten stages: masters open while clk_int is low, slaves while it is high; rst clears every node
Bm0 vss m0 I={follow((vdd-v(s9))*(1-v(rs)), v(m0), max(1-v(ck), v(rs)))}
Bs0 vss s0 I={follow(v(m0)*(1-v(rs)), v(s0), max(v(ck), v(rs)))}
Bm1 vss m1 I={follow(v(s0)*(1-v(rs)), v(m1), max(1-v(ck), v(rs)))}
Bs1 vss s1 I={follow(v(m1)*(1-v(rs)), v(s1), max(v(ck), v(rs)))}
Bm2 vss m2 I={follow(v(s1)*(1-v(rs)), v(m2), max(1-v(ck), v(rs)))}
Bs2 vss s2 I={follow(v(m2)*(1-v(rs)), v(s2), max(v(ck), v(rs)))}
Bm3 vss m3 I={follow(v(s2)*(1-v(rs)), v(m3), max(1-v(ck), v(rs)))}
Bs3 vss s3 I={follow(v(m3)*(1-v(rs)), v(s3), max(v(ck), v(rs)))}
Bm4 vss m4 I={follow(v(s3)*(1-v(rs)), v(m4), max(1-v(ck), v(rs)))}
Bs4 vss s4 I={follow(v(m4)*(1-v(rs)), v(s4), max(v(ck), v(rs)))}
Bm5 vss m5 I={follow(v(s4)*(1-v(rs)), v(m5), max(1-v(ck), v(rs)))}
Bs5 vss s5 I={follow(v(m5)*(1-v(rs)), v(s5), max(v(ck), v(rs)))}
Bm6 vss m6 I={follow(v(s5)*(1-v(rs)), v(m6), max(1-v(ck), v(rs)))}
Bs6 vss s6 I={follow(v(m6)*(1-v(rs)), v(s6), max(v(ck), v(rs)))}
Bm7 vss m7 I={follow(v(s6)*(1-v(rs)), v(m7), max(1-v(ck), v(rs)))}
Bs7 vss s7 I={follow(v(m7)*(1-v(rs)), v(s7), max(v(ck), v(rs)))}
Bm8 vss m8 I={follow(v(s7)*(1-v(rs)), v(m8), max(1-v(ck), v(rs)))}
Bs8 vss s8 I={follow(v(m8)*(1-v(rs)), v(s8), max(v(ck), v(rs)))}
Bm9 vss m9 I={follow(v(s8)*(1-v(rs)), v(m9), max(1-v(ck), v(rs)))}
Bs9 vss s9 I={follow(v(m9)*(1-v(rs)), v(s9), max(v(ck), v(rs)))}
Cm0 m0 vss {1f*cscale}
Cs0 s0 vss {1f*cscale}
Cm1 m1 vss {1f*cscale}
Cs1 s1 vss {1f*cscale}
Cm2 m2 vss {1f*cscale}
Cs2 s2 vss {1f*cscale}
Cm3 m3 vss {1f*cscale}
Cs3 s3 vss {1f*cscale}
Cm4 m4 vss {1f*cscale}
Cs4 s4 vss {1f*cscale}
Cm5 m5 vss {1f*cscale}
Cs5 s5 vss {1f*cscale}
Cm6 m6 vss {1f*cscale}
Cs6 s6 vss {1f*cscale}
Cm7 m7 vss {1f*cscale}
Cs7 s7 vss {1f*cscale}
Cm8 m8 vss {1f*cscale}
Cs8 s8 vss {1f*cscale}
Cm9 m9 vss {1f*cscale}
Cs9 s9 vss {1f*cscale}

* 1 Gohm from each state node: a DC path for the operating point
Rlm0 m0 vss 1g
Rls0 s0 vss 1g
Rlm1 m1 vss 1g
Rls1 s1 vss 1g
Rlm2 m2 vss 1g
Rls2 s2 vss 1g
Rlm3 m3 vss 1g
Rls3 s3 vss 1g
Rlm4 m4 vss 1g
Rls4 s4 vss 1g
Rlm5 m5 vss 1g
Rls5 s5 vss 1g
Rlm6 m6 vss 1g
Rls6 s6 vss 1g
Rlm7 m7 vss 1g
Rls7 s7 vss 1g
Rlm8 m8 vss 1g
Rls8 s8 vss 1g
Rlm9 m9 vss 1g
Rls9 s9 vss 1g
Rltcr tcr vss 1g
Rlfdr fdr vss 1g

* outputs: a ramp of the set edge, then a sharp restore, so the latency follows the edge
Btcr vss tcr I={1f*cscale*vdd/count_tc_edge*th((vdd*hi((v(s9)-vdd/2)/vdd)*(1-hi((v(s8)-vdd/2)/vdd))-v(tcr))/(0.05*vdd))}
Ctcr tcr vss {1f*cscale}
Btc tc vss V={vdd*hi((v(tcr)-vdd/2)/vdd)}
Bfdr vss fdr I={1f*cscale*vdd/count_fbdiv_edge*th((v(s0)-v(fdr))/(0.05*vdd))}
Cfdr fdr vss {1f*cscale}
Bfd fbdiv vss V={vdd*hi((v(fdr)-vdd/2)/vdd)}
.ends counter
