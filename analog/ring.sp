* ring: the line, four pseudo-differential stages on vreg; stage 1 is the injection mux
.subckt ring vreg vss ref_p ref_n sel_p sel_n band0 band1 band2 band3 band4 rst out_p out_n fb_p fb_n
+ pre_p pre_n t1p t1n

* stage k: sKp = not(input p), sKn = not(input n), a cross-coupled pair between them. fb_p = s4n and
* fb_n = s4p (the crossing makes the differential loop odd); pre_p/pre_n are stage 3's outputs.
* Main inverters are 24 n-fins / 32 p-fins (a p-fin carries about 3/4 of an n-fin's current at
* 0.44 V); pairs are half that; single-length devices because fmax at ss needs the speed.

* mux (stage 1)
* A branch is an input device at the rail and an enable device at the output; two in series, so
* each is 1.5x a main inverter. Stage 1 carries no band capacitor, so its delay is the same at
* every band code and the slot timed from fb_p's falling edge tracks it.
Nm1fpp x1fp fb_p vreg vreg pmos_lvt nfin=4 nf=12 $ fb p-branch input, 48 fins: series stack, 1.5x main
Nm1fpe s1p sel_p x1fp vreg pmos_lvt nfin=4 nf=12 $ fb p-branch enable, on while sel_p low
Nm1fne s1p sel_n y1fp vss nmos_lvt nfin=3 nf=12 $ fb n-branch enable, on while sel_n high
Nm1fnn y1fp fb_p vss vss nmos_lvt nfin=3 nf=12 $ fb n-branch input, 36 fins: 1.5x main
Nm1rpp x1rp ref_p vreg vreg pmos_lvt nfin=4 nf=12 $ ref p-branch input, same as the fb branch
Nm1rpe s1p sel_n x1rp vreg pmos_lvt nfin=4 nf=12 $ ref p-branch enable, on while sel_n low
Nm1rne s1p sel_p y1rp vss nmos_lvt nfin=3 nf=12 $ ref n-branch enable, on while sel_p high
Nm1rnn y1rp ref_p vss vss nmos_lvt nfin=3 nf=12 $ ref n-branch input, same as the fb branch
Nm1fpp_n x1fn fb_n vreg vreg pmos_lvt nfin=4 nf=12 $ n side: mirror of the p side
Nm1fpe_n s1n sel_p x1fn vreg pmos_lvt nfin=4 nf=12 $ n side fb enable
Nm1fne_n s1n sel_n y1fn vss nmos_lvt nfin=3 nf=12 $ n side fb enable
Nm1fnn_n y1fn fb_n vss vss nmos_lvt nfin=3 nf=12 $ n side fb input
Nm1rpp_n x1rn ref_n vreg vreg pmos_lvt nfin=4 nf=12 $ n side ref input
Nm1rpe_n s1n sel_n x1rn vreg pmos_lvt nfin=4 nf=12 $ n side ref enable
Nm1rne_n s1n sel_p y1rn vss nmos_lvt nfin=3 nf=12 $ n side ref enable
Nm1rnn_n y1rn ref_n vss vss nmos_lvt nfin=3 nf=12 $ n side ref input
Nx1pp s1n s1p vreg vreg pmos_lvt nfin=4 nf=4 $ stage-1 latch, half the main inverter (16 p-fins)
Nx1pn s1n s1p vss vss nmos_lvt nfin=3 nf=4 $ stage-1 latch, 12 n-fins
Nx1np s1p s1n vreg vreg pmos_lvt nfin=4 nf=4 $ stage-1 latch, other side
Nx1nn s1p s1n vss vss nmos_lvt nfin=3 nf=4 $ stage-1 latch, other side
* differential reset (R9): s1p pulled down and s1n up while rst is high, so the ring starts
* differentially when rst falls
Nrstn s1p rst vss vss nmos_lvt nfin=3 nf=12 $ overpowers the 48 p-fins of the fb branch (gate at vdd)
Nrstbp rstb rst vreg vreg pmos_lvt nfin=2 nf=1 $ rst inverter on vreg for the pull-up's gate
Nrstbn rstb rst vss vss nmos_lvt nfin=2 nf=1 $ rst inverter, minimum
Nrstp s1n rstb vreg vreg pmos_lvt nfin=4 nf=16 $ overpowers the 36 n-fins pulling s1n down

* stages 2 to 4
Nm2pp out_p s1p vreg vreg pmos_lvt nfin=4 nf=8 $ main inverter p, 32 fins (speed and power)
Nm2pn out_p s1p vss vss nmos_lvt nfin=3 nf=8 $ main inverter n, 24 fins
Nm2np out_n s1n vreg vreg pmos_lvt nfin=4 nf=8 $ main inverter, n side
Nm2nn out_n s1n vss vss nmos_lvt nfin=3 nf=8 $ main inverter, n side
Nx2pp out_n out_p vreg vreg pmos_lvt nfin=4 nf=4 $ latch, half the main inverter
Nx2pn out_n out_p vss vss nmos_lvt nfin=3 nf=4 $ latch
Nx2np out_p out_n vreg vreg pmos_lvt nfin=4 nf=4 $ latch
Nx2nn out_p out_n vss vss nmos_lvt nfin=3 nf=4 $ latch
Nm3pp pre_p out_p vreg vreg pmos_lvt nfin=4 nf=8 $ main inverter p
Nm3pn pre_p out_p vss vss nmos_lvt nfin=3 nf=8 $ main inverter n
Nm3np pre_n out_n vreg vreg pmos_lvt nfin=4 nf=8 $ main inverter, n side
Nm3nn pre_n out_n vss vss nmos_lvt nfin=3 nf=8 $ main inverter, n side
Nx3pp pre_n pre_p vreg vreg pmos_lvt nfin=4 nf=4 $ latch
Nx3pn pre_n pre_p vss vss nmos_lvt nfin=3 nf=4 $ latch
Nx3np pre_p pre_n vreg vreg pmos_lvt nfin=4 nf=4 $ latch
Nx3nn pre_p pre_n vss vss nmos_lvt nfin=3 nf=4 $ latch
Nm4pp fb_n pre_p vreg vreg pmos_lvt nfin=4 nf=8 $ main inverter p
Nm4pn fb_n pre_p vss vss nmos_lvt nfin=3 nf=8 $ main inverter n
Nm4np fb_p pre_n vreg vreg pmos_lvt nfin=4 nf=8 $ main inverter, n side
Nm4nn fb_p pre_n vss vss nmos_lvt nfin=3 nf=8 $ main inverter, n side
Nx4pp fb_p fb_n vreg vreg pmos_lvt nfin=4 nf=4 $ latch
Nx4pn fb_p fb_n vss vss nmos_lvt nfin=3 nf=4 $ latch
Nx4np fb_n fb_p vreg vreg pmos_lvt nfin=4 nf=4 $ latch
Nx4nn fb_n fb_p vss vss nmos_lvt nfin=3 nf=4 $ latch

* slot taps (R20): stage 1's edges for the select slot's driver in pfd, one small inverter on vreg
* each, so that the slot is timed by the line's own edges and stage 1 sees only these few fins.
* t1p = not s1p, t1n = not s1n.
Nt1pn t1p s1p vss vss nmos_lvt nfin=3 nf=3 $ 6 n-fins: drives the slot driver's 56 gate fins and its route
Nt1pp t1p s1p vreg vreg pmos_lvt nfin=4 nf=3 $ 8 p-fins, 3:4 as the line
Nt1nn t1n s1n vss vss nmos_lvt nfin=3 nf=3 $ same on stage 1's other output
Nt1np t1n s1n vreg vreg pmos_lvt nfin=4 nf=3 $ same

* band bank
* Binary capacitors on the outputs of stages 2, 3 and 4, to vss through n-switches. Stage 1 (the
* mux output) stays free of them, so its delay is the same at every code and the slot timed from
* fb_p tracks it; fb_p carries the bank and the reference path in pfd copies it (copies of stages
* 3 and 4 with the same bank, switched by the same code), so both mux inputs keep equal edges.
* Spread over three stages, no stage is much slower than T/8: with the bank on stages 2 and 3
* alone (3.2 fF unit), a reference 40 ps early at N = 20 left a last pulse that died in stage 3.
* Unit 2.13 fF x cscale: the 3.2 fF of four nodes on six, the same total, so 31 units still reach
* fmin <= 2.25 GHz at ff, 0.40 V. Switch fins scale with the capacitor (bit k: 2 fins x 2^k
* fingers), the same RC in every bit.
Cb0_out_p out_p b0_out_p {1*2.13f*cscale}
Cb1_out_p out_p b1_out_p {2*2.13f*cscale}
Cb2_out_p out_p b2_out_p {4*2.13f*cscale}
Cb3_out_p out_p b3_out_p {8*2.13f*cscale}
Cb4_out_p out_p b4_out_p {16*2.13f*cscale}
Nsw0_out_p b0_out_p band0 vss vss nmos_lvt nfin=2 nf=1 $ bit 0 switch, 2 fins for one unit
Nsw1_out_p b1_out_p band1 vss vss nmos_lvt nfin=2 nf=2 $ bit 1 switch, 2x bit 0
Nsw2_out_p b2_out_p band2 vss vss nmos_lvt nfin=2 nf=4 $ bit 2 switch, 4x bit 0
Nsw3_out_p b3_out_p band3 vss vss nmos_lvt nfin=2 nf=8 $ bit 3 switch, 8x bit 0
Nsw4_out_p b4_out_p band4 vss vss nmos_lvt nfin=2 nf=16 $ bit 4 switch, 16x bit 0
Cb0_out_n out_n b0_out_n {1*2.13f*cscale}
Cb1_out_n out_n b1_out_n {2*2.13f*cscale}
Cb2_out_n out_n b2_out_n {4*2.13f*cscale}
Cb3_out_n out_n b3_out_n {8*2.13f*cscale}
Cb4_out_n out_n b4_out_n {16*2.13f*cscale}
Nsw0_out_n b0_out_n band0 vss vss nmos_lvt nfin=2 nf=1 $ bit 0 switch, 2 fins for one unit
Nsw1_out_n b1_out_n band1 vss vss nmos_lvt nfin=2 nf=2 $ bit 1 switch, 2x bit 0
Nsw2_out_n b2_out_n band2 vss vss nmos_lvt nfin=2 nf=4 $ bit 2 switch, 4x bit 0
Nsw3_out_n b3_out_n band3 vss vss nmos_lvt nfin=2 nf=8 $ bit 3 switch, 8x bit 0
Nsw4_out_n b4_out_n band4 vss vss nmos_lvt nfin=2 nf=16 $ bit 4 switch, 16x bit 0
Cb0_pre_p pre_p b0_pre_p {1*2.13f*cscale}
Cb1_pre_p pre_p b1_pre_p {2*2.13f*cscale}
Cb2_pre_p pre_p b2_pre_p {4*2.13f*cscale}
Cb3_pre_p pre_p b3_pre_p {8*2.13f*cscale}
Cb4_pre_p pre_p b4_pre_p {16*2.13f*cscale}
Nsw0_pre_p b0_pre_p band0 vss vss nmos_lvt nfin=2 nf=1 $ bit 0 switch, 2 fins for one unit
Nsw1_pre_p b1_pre_p band1 vss vss nmos_lvt nfin=2 nf=2 $ bit 1 switch, 2x bit 0
Nsw2_pre_p b2_pre_p band2 vss vss nmos_lvt nfin=2 nf=4 $ bit 2 switch, 4x bit 0
Nsw3_pre_p b3_pre_p band3 vss vss nmos_lvt nfin=2 nf=8 $ bit 3 switch, 8x bit 0
Nsw4_pre_p b4_pre_p band4 vss vss nmos_lvt nfin=2 nf=16 $ bit 4 switch, 16x bit 0
Cb0_pre_n pre_n b0_pre_n {1*2.13f*cscale}
Cb1_pre_n pre_n b1_pre_n {2*2.13f*cscale}
Cb2_pre_n pre_n b2_pre_n {4*2.13f*cscale}
Cb3_pre_n pre_n b3_pre_n {8*2.13f*cscale}
Cb4_pre_n pre_n b4_pre_n {16*2.13f*cscale}
Nsw0_pre_n b0_pre_n band0 vss vss nmos_lvt nfin=2 nf=1 $ bit 0 switch, 2 fins for one unit
Nsw1_pre_n b1_pre_n band1 vss vss nmos_lvt nfin=2 nf=2 $ bit 1 switch, 2x bit 0
Nsw2_pre_n b2_pre_n band2 vss vss nmos_lvt nfin=2 nf=4 $ bit 2 switch, 4x bit 0
Nsw3_pre_n b3_pre_n band3 vss vss nmos_lvt nfin=2 nf=8 $ bit 3 switch, 8x bit 0
Nsw4_pre_n b4_pre_n band4 vss vss nmos_lvt nfin=2 nf=16 $ bit 4 switch, 16x bit 0
Cb0_fb_p fb_p b0_fb_p {1*2.13f*cscale}
Cb1_fb_p fb_p b1_fb_p {2*2.13f*cscale}
Cb2_fb_p fb_p b2_fb_p {4*2.13f*cscale}
Cb3_fb_p fb_p b3_fb_p {8*2.13f*cscale}
Cb4_fb_p fb_p b4_fb_p {16*2.13f*cscale}
Nsw0_fb_p b0_fb_p band0 vss vss nmos_lvt nfin=2 nf=1 $ bit 0 switch, 2 fins for one unit
Nsw1_fb_p b1_fb_p band1 vss vss nmos_lvt nfin=2 nf=2 $ bit 1 switch, 2x bit 0
Nsw2_fb_p b2_fb_p band2 vss vss nmos_lvt nfin=2 nf=4 $ bit 2 switch, 4x bit 0
Nsw3_fb_p b3_fb_p band3 vss vss nmos_lvt nfin=2 nf=8 $ bit 3 switch, 8x bit 0
Nsw4_fb_p b4_fb_p band4 vss vss nmos_lvt nfin=2 nf=16 $ bit 4 switch, 16x bit 0
Cb0_fb_n fb_n b0_fb_n {1*2.13f*cscale}
Cb1_fb_n fb_n b1_fb_n {2*2.13f*cscale}
Cb2_fb_n fb_n b2_fb_n {4*2.13f*cscale}
Cb3_fb_n fb_n b3_fb_n {8*2.13f*cscale}
Cb4_fb_n fb_n b4_fb_n {16*2.13f*cscale}
Nsw0_fb_n b0_fb_n band0 vss vss nmos_lvt nfin=2 nf=1 $ bit 0 switch, 2 fins for one unit
Nsw1_fb_n b1_fb_n band1 vss vss nmos_lvt nfin=2 nf=2 $ bit 1 switch, 2x bit 0
Nsw2_fb_n b2_fb_n band2 vss vss nmos_lvt nfin=2 nf=4 $ bit 2 switch, 4x bit 0
Nsw3_fb_n b3_fb_n band3 vss vss nmos_lvt nfin=2 nf=8 $ bit 3 switch, 8x bit 0
Nsw4_fb_n b4_fb_n band4 vss vss nmos_lvt nfin=2 nf=16 $ bit 4 switch, 16x bit 0
Cw_b0_out_p b0_out_p vss {0.15f*wire*cscale}
Cw_b1_out_p b1_out_p vss {0.15f*wire*cscale}
Cw_b2_out_p b2_out_p vss {0.15f*wire*cscale}
Cw_b3_out_p b3_out_p vss {0.15f*wire*cscale}
Cw_b4_out_p b4_out_p vss {0.15f*wire*cscale}
Cw_b0_out_n b0_out_n vss {0.15f*wire*cscale}
Cw_b1_out_n b1_out_n vss {0.15f*wire*cscale}
Cw_b2_out_n b2_out_n vss {0.15f*wire*cscale}
Cw_b3_out_n b3_out_n vss {0.15f*wire*cscale}
Cw_b4_out_n b4_out_n vss {0.15f*wire*cscale}
Cw_b0_pre_p b0_pre_p vss {0.15f*wire*cscale}
Cw_b1_pre_p b1_pre_p vss {0.15f*wire*cscale}
Cw_b2_pre_p b2_pre_p vss {0.15f*wire*cscale}
Cw_b3_pre_p b3_pre_p vss {0.15f*wire*cscale}
Cw_b4_pre_p b4_pre_p vss {0.15f*wire*cscale}
Cw_b0_pre_n b0_pre_n vss {0.15f*wire*cscale}
Cw_b1_pre_n b1_pre_n vss {0.15f*wire*cscale}
Cw_b2_pre_n b2_pre_n vss {0.15f*wire*cscale}
Cw_b3_pre_n b3_pre_n vss {0.15f*wire*cscale}
Cw_b4_pre_n b4_pre_n vss {0.15f*wire*cscale}

Cw_b0_fb_p b0_fb_p vss {0.15f*wire*cscale}
Cw_b1_fb_p b1_fb_p vss {0.15f*wire*cscale}
Cw_b2_fb_p b2_fb_p vss {0.15f*wire*cscale}
Cw_b3_fb_p b3_fb_p vss {0.15f*wire*cscale}
Cw_b4_fb_p b4_fb_p vss {0.15f*wire*cscale}
Cw_b0_fb_n b0_fb_n vss {0.15f*wire*cscale}
Cw_b1_fb_n b1_fb_n vss {0.15f*wire*cscale}
Cw_b2_fb_n b2_fb_n vss {0.15f*wire*cscale}
Cw_b3_fb_n b3_fb_n vss {0.15f*wire*cscale}
Cw_b4_fb_n b4_fb_n vss {0.15f*wire*cscale}
* wire loads of the inner nets
Cw_s1p s1p vss {0.15f*wire*cscale}
Cw_s1n s1n vss {0.15f*wire*cscale}
Cw_x1fp x1fp vss {0.15f*wire*cscale}
Cw_x1rp x1rp vss {0.15f*wire*cscale}
Cw_y1fp y1fp vss {0.15f*wire*cscale}
Cw_y1rp y1rp vss {0.15f*wire*cscale}
Cw_x1fn x1fn vss {0.15f*wire*cscale}
Cw_x1rn x1rn vss {0.15f*wire*cscale}
Cw_y1fn y1fn vss {0.15f*wire*cscale}
Cw_y1rn y1rn vss {0.15f*wire*cscale}
Cw_rstb rstb vss {0.15f*wire*cscale}
.ends ring
