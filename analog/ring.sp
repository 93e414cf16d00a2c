* ring: the line. Four pseudo-differential stages on vreg; stage 1 is the injection mux.
* Ports (architecture order): vreg vss ref_p ref_n sel_p sel_n band0..band4 rst out_p out_n fb_p fb_n
*
* Stage k: sKp = not(input p), sKn = not(input n), with a cross-coupled inverter pair between sKp and
* sKn that holds the two sides complementary. Stage 1 passes fb (sel_p low) or ref (sel_p high).
* fb_p = s4n and fb_n = s4p: the crossing makes the differential loop odd. An edge at the mux input
* returns inverted four stage delays (T/2) later. out_p = s2p rises two stage delays after a rising
* edge at the mux input, so the injected edge is a rising edge of out_p (analog/README.md).
*
* Sizes, first cut (measured by benches/dev/ring_tb.py): main inverters 24 n-fins / 32 p-fins set the
* line's speed and power (the p side is 4/3 wider because a p-fin carries about 3/4 of an n-fin's
* current at 0.44 V); the cross-coupled pairs are half the main inverters, strong enough to hold the
* sides complementary and weak enough not to slow the stage much; single-fin-length devices because
* the range at ss needs the speed (fmax >= 5.5 GHz at ss, 0.47 V, code 0, wire = 2).
.subckt ring vreg vss ref_p ref_n sel_p sel_n band0 band1 band2 band3 band4 rst out_p out_n fb_p fb_n

* ---- stage 1: symmetric 2:1 mux, the same four tri-state branches both ways ----
* A branch is input device at the rail, enable device at the output. fb branches are enabled by
* sel_p low / sel_n high; ref branches by sel_p high / sel_n low. Two devices in series, so each is
* 1.5x the main inverter's fins to keep stage 1 close to the others' delay.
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
* differential reset: s1p pulled down, s1n pulled up while rst is high; the ring then rests in a
* differential state and starts differentially when rst falls (design review R9)
Nrstn s1p rst vss vss nmos_lvt nfin=3 nf=12 $ overpowers the 48 p-fins of the fb branch (gate at vdd)
Nrstbp rstb rst vreg vreg pmos_lvt nfin=2 nf=1 $ rst inverter on vreg for the pull-up's gate
Nrstbn rstb rst vss vss nmos_lvt nfin=2 nf=1 $ rst inverter, minimum
Nrstp s1n rstb vreg vreg pmos_lvt nfin=4 nf=16 $ overpowers the 36 n-fins pulling s1n down

* ---- stages 2 to 4 ----
Nm2pp out_p s1p vreg vreg pmos_lvt nfin=4 nf=8 $ main inverter p, 32 fins (speed and power)
Nm2pn out_p s1p vss vss nmos_lvt nfin=3 nf=8 $ main inverter n, 24 fins
Nm2np out_n s1n vreg vreg pmos_lvt nfin=4 nf=8 $ main inverter, n side
Nm2nn out_n s1n vss vss nmos_lvt nfin=3 nf=8 $ main inverter, n side
Nx2pp out_n out_p vreg vreg pmos_lvt nfin=4 nf=4 $ latch, half the main inverter
Nx2pn out_n out_p vss vss nmos_lvt nfin=3 nf=4 $ latch
Nx2np out_p out_n vreg vreg pmos_lvt nfin=4 nf=4 $ latch
Nx2nn out_p out_n vss vss nmos_lvt nfin=3 nf=4 $ latch
Nm3pp s3p out_p vreg vreg pmos_lvt nfin=4 nf=8 $ main inverter p
Nm3pn s3p out_p vss vss nmos_lvt nfin=3 nf=8 $ main inverter n
Nm3np s3n out_n vreg vreg pmos_lvt nfin=4 nf=8 $ main inverter, n side
Nm3nn s3n out_n vss vss nmos_lvt nfin=3 nf=8 $ main inverter, n side
Nx3pp s3n s3p vreg vreg pmos_lvt nfin=4 nf=4 $ latch
Nx3pn s3n s3p vss vss nmos_lvt nfin=3 nf=4 $ latch
Nx3np s3p s3n vreg vreg pmos_lvt nfin=4 nf=4 $ latch
Nx3nn s3p s3n vss vss nmos_lvt nfin=3 nf=4 $ latch
Nm4pp fb_n s3p vreg vreg pmos_lvt nfin=4 nf=8 $ main inverter p
Nm4pn fb_n s3p vss vss nmos_lvt nfin=3 nf=8 $ main inverter n
Nm4np fb_p s3n vreg vreg pmos_lvt nfin=4 nf=8 $ main inverter, n side
Nm4nn fb_p s3n vss vss nmos_lvt nfin=3 nf=8 $ main inverter, n side
Nx4pp fb_p fb_n vreg vreg pmos_lvt nfin=4 nf=4 $ latch
Nx4pn fb_p fb_n vss vss nmos_lvt nfin=3 nf=4 $ latch
Nx4np fb_n fb_p vreg vreg pmos_lvt nfin=4 nf=4 $ latch
Nx4nn fb_n fb_p vss vss nmos_lvt nfin=3 nf=4 $ latch

* ---- band bank: binary capacitors from every stage output to vss through an n-switch ----
* Unit 1.6 fF (x cscale): 31 units on a node take the line from its code-0 speed to about 1/3 of it,
* which covers fmin <= 2.25 GHz at ff, 0.40 V, code 31 (measured by the band bench). Switch fins scale
* with the capacitor, so each bit has the same RC (about 1 ps, far below a 25 ps stage delay): bit k
* has 2 fins x 2^k fingers. Band code 0 (all switches off) is the fastest.
* bank on s1p
Cb0_s1p s1p b0_s1p {1*1.6f*cscale}
Cb1_s1p s1p b1_s1p {2*1.6f*cscale}
Cb2_s1p s1p b2_s1p {4*1.6f*cscale}
Cb3_s1p s1p b3_s1p {8*1.6f*cscale}
Cb4_s1p s1p b4_s1p {16*1.6f*cscale}
Nsw0_s1p b0_s1p band0 vss vss nmos_lvt nfin=2 nf=1 $ bit 0 switch, 2 fins for one unit
Nsw1_s1p b1_s1p band1 vss vss nmos_lvt nfin=2 nf=2 $ bit 1 switch, 2x bit 0
Nsw2_s1p b2_s1p band2 vss vss nmos_lvt nfin=2 nf=4 $ bit 2 switch, 4x bit 0
Nsw3_s1p b3_s1p band3 vss vss nmos_lvt nfin=2 nf=8 $ bit 3 switch, 8x bit 0
Nsw4_s1p b4_s1p band4 vss vss nmos_lvt nfin=2 nf=16 $ bit 4 switch, 16x bit 0
Cw_b0_s1p b0_s1p vss {0.15f*wire*cscale}
Cw_b1_s1p b1_s1p vss {0.15f*wire*cscale}
Cw_b2_s1p b2_s1p vss {0.15f*wire*cscale}
Cw_b3_s1p b3_s1p vss {0.15f*wire*cscale}
Cw_b4_s1p b4_s1p vss {0.15f*wire*cscale}
* bank on s1n
Cb0_s1n s1n b0_s1n {1*1.6f*cscale}
Cb1_s1n s1n b1_s1n {2*1.6f*cscale}
Cb2_s1n s1n b2_s1n {4*1.6f*cscale}
Cb3_s1n s1n b3_s1n {8*1.6f*cscale}
Cb4_s1n s1n b4_s1n {16*1.6f*cscale}
Nsw0_s1n b0_s1n band0 vss vss nmos_lvt nfin=2 nf=1 $ bit 0 switch, 2 fins for one unit
Nsw1_s1n b1_s1n band1 vss vss nmos_lvt nfin=2 nf=2 $ bit 1 switch, 2x bit 0
Nsw2_s1n b2_s1n band2 vss vss nmos_lvt nfin=2 nf=4 $ bit 2 switch, 4x bit 0
Nsw3_s1n b3_s1n band3 vss vss nmos_lvt nfin=2 nf=8 $ bit 3 switch, 8x bit 0
Nsw4_s1n b4_s1n band4 vss vss nmos_lvt nfin=2 nf=16 $ bit 4 switch, 16x bit 0
Cw_b0_s1n b0_s1n vss {0.15f*wire*cscale}
Cw_b1_s1n b1_s1n vss {0.15f*wire*cscale}
Cw_b2_s1n b2_s1n vss {0.15f*wire*cscale}
Cw_b3_s1n b3_s1n vss {0.15f*wire*cscale}
Cw_b4_s1n b4_s1n vss {0.15f*wire*cscale}
* bank on out_p
Cb0_out_p out_p b0_out_p {1*1.6f*cscale}
Cb1_out_p out_p b1_out_p {2*1.6f*cscale}
Cb2_out_p out_p b2_out_p {4*1.6f*cscale}
Cb3_out_p out_p b3_out_p {8*1.6f*cscale}
Cb4_out_p out_p b4_out_p {16*1.6f*cscale}
Nsw0_out_p b0_out_p band0 vss vss nmos_lvt nfin=2 nf=1 $ bit 0 switch, 2 fins for one unit
Nsw1_out_p b1_out_p band1 vss vss nmos_lvt nfin=2 nf=2 $ bit 1 switch, 2x bit 0
Nsw2_out_p b2_out_p band2 vss vss nmos_lvt nfin=2 nf=4 $ bit 2 switch, 4x bit 0
Nsw3_out_p b3_out_p band3 vss vss nmos_lvt nfin=2 nf=8 $ bit 3 switch, 8x bit 0
Nsw4_out_p b4_out_p band4 vss vss nmos_lvt nfin=2 nf=16 $ bit 4 switch, 16x bit 0
Cw_b0_out_p b0_out_p vss {0.15f*wire*cscale}
Cw_b1_out_p b1_out_p vss {0.15f*wire*cscale}
Cw_b2_out_p b2_out_p vss {0.15f*wire*cscale}
Cw_b3_out_p b3_out_p vss {0.15f*wire*cscale}
Cw_b4_out_p b4_out_p vss {0.15f*wire*cscale}
* bank on out_n
Cb0_out_n out_n b0_out_n {1*1.6f*cscale}
Cb1_out_n out_n b1_out_n {2*1.6f*cscale}
Cb2_out_n out_n b2_out_n {4*1.6f*cscale}
Cb3_out_n out_n b3_out_n {8*1.6f*cscale}
Cb4_out_n out_n b4_out_n {16*1.6f*cscale}
Nsw0_out_n b0_out_n band0 vss vss nmos_lvt nfin=2 nf=1 $ bit 0 switch, 2 fins for one unit
Nsw1_out_n b1_out_n band1 vss vss nmos_lvt nfin=2 nf=2 $ bit 1 switch, 2x bit 0
Nsw2_out_n b2_out_n band2 vss vss nmos_lvt nfin=2 nf=4 $ bit 2 switch, 4x bit 0
Nsw3_out_n b3_out_n band3 vss vss nmos_lvt nfin=2 nf=8 $ bit 3 switch, 8x bit 0
Nsw4_out_n b4_out_n band4 vss vss nmos_lvt nfin=2 nf=16 $ bit 4 switch, 16x bit 0
Cw_b0_out_n b0_out_n vss {0.15f*wire*cscale}
Cw_b1_out_n b1_out_n vss {0.15f*wire*cscale}
Cw_b2_out_n b2_out_n vss {0.15f*wire*cscale}
Cw_b3_out_n b3_out_n vss {0.15f*wire*cscale}
Cw_b4_out_n b4_out_n vss {0.15f*wire*cscale}
* bank on s3p
Cb0_s3p s3p b0_s3p {1*1.6f*cscale}
Cb1_s3p s3p b1_s3p {2*1.6f*cscale}
Cb2_s3p s3p b2_s3p {4*1.6f*cscale}
Cb3_s3p s3p b3_s3p {8*1.6f*cscale}
Cb4_s3p s3p b4_s3p {16*1.6f*cscale}
Nsw0_s3p b0_s3p band0 vss vss nmos_lvt nfin=2 nf=1 $ bit 0 switch, 2 fins for one unit
Nsw1_s3p b1_s3p band1 vss vss nmos_lvt nfin=2 nf=2 $ bit 1 switch, 2x bit 0
Nsw2_s3p b2_s3p band2 vss vss nmos_lvt nfin=2 nf=4 $ bit 2 switch, 4x bit 0
Nsw3_s3p b3_s3p band3 vss vss nmos_lvt nfin=2 nf=8 $ bit 3 switch, 8x bit 0
Nsw4_s3p b4_s3p band4 vss vss nmos_lvt nfin=2 nf=16 $ bit 4 switch, 16x bit 0
Cw_b0_s3p b0_s3p vss {0.15f*wire*cscale}
Cw_b1_s3p b1_s3p vss {0.15f*wire*cscale}
Cw_b2_s3p b2_s3p vss {0.15f*wire*cscale}
Cw_b3_s3p b3_s3p vss {0.15f*wire*cscale}
Cw_b4_s3p b4_s3p vss {0.15f*wire*cscale}
* bank on s3n
Cb0_s3n s3n b0_s3n {1*1.6f*cscale}
Cb1_s3n s3n b1_s3n {2*1.6f*cscale}
Cb2_s3n s3n b2_s3n {4*1.6f*cscale}
Cb3_s3n s3n b3_s3n {8*1.6f*cscale}
Cb4_s3n s3n b4_s3n {16*1.6f*cscale}
Nsw0_s3n b0_s3n band0 vss vss nmos_lvt nfin=2 nf=1 $ bit 0 switch, 2 fins for one unit
Nsw1_s3n b1_s3n band1 vss vss nmos_lvt nfin=2 nf=2 $ bit 1 switch, 2x bit 0
Nsw2_s3n b2_s3n band2 vss vss nmos_lvt nfin=2 nf=4 $ bit 2 switch, 4x bit 0
Nsw3_s3n b3_s3n band3 vss vss nmos_lvt nfin=2 nf=8 $ bit 3 switch, 8x bit 0
Nsw4_s3n b4_s3n band4 vss vss nmos_lvt nfin=2 nf=16 $ bit 4 switch, 16x bit 0
Cw_b0_s3n b0_s3n vss {0.15f*wire*cscale}
Cw_b1_s3n b1_s3n vss {0.15f*wire*cscale}
Cw_b2_s3n b2_s3n vss {0.15f*wire*cscale}
Cw_b3_s3n b3_s3n vss {0.15f*wire*cscale}
Cw_b4_s3n b4_s3n vss {0.15f*wire*cscale}
* bank on fb_n
Cb0_fb_n fb_n b0_fb_n {1*1.6f*cscale}
Cb1_fb_n fb_n b1_fb_n {2*1.6f*cscale}
Cb2_fb_n fb_n b2_fb_n {4*1.6f*cscale}
Cb3_fb_n fb_n b3_fb_n {8*1.6f*cscale}
Cb4_fb_n fb_n b4_fb_n {16*1.6f*cscale}
Nsw0_fb_n b0_fb_n band0 vss vss nmos_lvt nfin=2 nf=1 $ bit 0 switch, 2 fins for one unit
Nsw1_fb_n b1_fb_n band1 vss vss nmos_lvt nfin=2 nf=2 $ bit 1 switch, 2x bit 0
Nsw2_fb_n b2_fb_n band2 vss vss nmos_lvt nfin=2 nf=4 $ bit 2 switch, 4x bit 0
Nsw3_fb_n b3_fb_n band3 vss vss nmos_lvt nfin=2 nf=8 $ bit 3 switch, 8x bit 0
Nsw4_fb_n b4_fb_n band4 vss vss nmos_lvt nfin=2 nf=16 $ bit 4 switch, 16x bit 0
Cw_b0_fb_n b0_fb_n vss {0.15f*wire*cscale}
Cw_b1_fb_n b1_fb_n vss {0.15f*wire*cscale}
Cw_b2_fb_n b2_fb_n vss {0.15f*wire*cscale}
Cw_b3_fb_n b3_fb_n vss {0.15f*wire*cscale}
Cw_b4_fb_n b4_fb_n vss {0.15f*wire*cscale}
* bank on fb_p
Cb0_fb_p fb_p b0_fb_p {1*1.6f*cscale}
Cb1_fb_p fb_p b1_fb_p {2*1.6f*cscale}
Cb2_fb_p fb_p b2_fb_p {4*1.6f*cscale}
Cb3_fb_p fb_p b3_fb_p {8*1.6f*cscale}
Cb4_fb_p fb_p b4_fb_p {16*1.6f*cscale}
Nsw0_fb_p b0_fb_p band0 vss vss nmos_lvt nfin=2 nf=1 $ bit 0 switch, 2 fins for one unit
Nsw1_fb_p b1_fb_p band1 vss vss nmos_lvt nfin=2 nf=2 $ bit 1 switch, 2x bit 0
Nsw2_fb_p b2_fb_p band2 vss vss nmos_lvt nfin=2 nf=4 $ bit 2 switch, 4x bit 0
Nsw3_fb_p b3_fb_p band3 vss vss nmos_lvt nfin=2 nf=8 $ bit 3 switch, 8x bit 0
Nsw4_fb_p b4_fb_p band4 vss vss nmos_lvt nfin=2 nf=16 $ bit 4 switch, 16x bit 0
Cw_b0_fb_p b0_fb_p vss {0.15f*wire*cscale}
Cw_b1_fb_p b1_fb_p vss {0.15f*wire*cscale}
Cw_b2_fb_p b2_fb_p vss {0.15f*wire*cscale}
Cw_b3_fb_p b3_fb_p vss {0.15f*wire*cscale}
Cw_b4_fb_p b4_fb_p vss {0.15f*wire*cscale}

* ---- wire loads of the block's inner nets ----
Cw_s1p s1p vss {0.15f*wire*cscale}
Cw_s1n s1n vss {0.15f*wire*cscale}
Cw_s3p s3p vss {0.15f*wire*cscale}
Cw_s3n s3n vss {0.15f*wire*cscale}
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
