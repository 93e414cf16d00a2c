* TSPC flip-flop, s = not d at the rising edge
* p and the precharge supply pre are brought out so that the counter can reset the flop.
.subckt counter_tspc vdd vss clk d s p pre n3=2 p3=2

* stage 1, transparent while clk is low
Nd1 x d vdd vdd pmos_lvt nfin=2 $ 2 fins in a 2-stack: n1 rises well within clk's low half at 6 GHz, ss
Nc1 n1 clk x vdd pmos_lvt nfin=2 $ as Nd1, its series partner
Nd2 n1 d vss vss nmos_lvt nfin=1 $ 1 fin: n1 drives only two 2-fin gates

* stage 2, precharged while clk is low
Nc2 p clk pre vdd pmos_lvt nfin=2 $ 2 fins: p recharges within half a period, with the next stage's gates on it
Ne2 p n1 m vss nmos_lvt nfin=2 $ 2 fins in a 2-stack: p falls to half within 10 ps of the edge at ss
Nc3 m clk vss vss nmos_lvt nfin=2 $ as Ne2, its series partner

* stage 3
* The top device is gated by d: when d was low at the edge, s is not pulled down while p is still
* falling, which would otherwise dip s (and tc or fbdiv) after every such edge.
Np3 s p vdd vdd pmos_lvt nfin={p3} $ 2 fins drive one flop input; more where s also drives an output gate
Nd3 s d u vss nmos_lvt nfin={n3} $ 2 fins in a 3-stack drive one flop input; more where s also drives an output gate
Nc4 u clk w vss nmos_lvt nfin={n3} $ as Nd3, in the same stack
Np4 w p vss vss nmos_lvt nfin={n3} $ as Nd3, in the same stack

Cw_x x vss {0.15f*wire*cscale}
Cw_n1 n1 vss {0.15f*wire*cscale}
Cw_m m vss {0.15f*wire*cscale}
Cw_u u vss {0.15f*wire*cscale}
Cw_w w vss {0.15f*wire*cscale}
.ends counter_tspc

.subckt counter vdd vss clk_int n0 n1 n2 n3 n4 rst tc fbdiv

* reset and clock buffers
Nrstb_p rstb rst vdd vdd pmos_lvt nfin=2 $ 2 fins: rstb drives 22 gates of one or two fins, static after release
Nrstb_n rstb rst vss vss nmos_lvt nfin=2 $ as Nrstb_p
Nckm_p ckm clk_int vdd vdd pmos_lvt nfin=2 $ 2 fins: the first buffer stage is most of clk_int's load from here
Nckm_n ckm clk_int vss vss nmos_lvt nfin=2 $ as Nckm_p
Nck_p ck ckm vdd vdd pmos_lvt nfin=4 nf=2 $ 8 fins drive the 48 clock fins of s1..s6 with 13 ps edges at ss
Nck_n ck ckm vss vss nmos_lvt nfin=4 nf=2 $ as Nck_p

* entry decode from the pins
* dec_i is high when stage i takes the feedback: dec2 N <= 19, dec3 N <= 17, dec5 N <= 13,
* dec6 N <= 11 (and not n4 for N <= 15); codes outside 10..20 are refused by the logic.
Ndec2_pa dec2 n4 vdd vdd pmos_lvt nfin=1 $ minimum: static once rst falls
Ndec2_pb dec2 n2 vdd vdd pmos_lvt nfin=1 $ minimum: static once rst falls
Ndec2_na dec2 n4 dec2_s vss nmos_lvt nfin=1 $ minimum: static once rst falls
Ndec2_nb dec2_s n2 vss vss nmos_lvt nfin=1 $ minimum: static once rst falls
Ndec3_pa dec3 n4 vdd vdd pmos_lvt nfin=1 $ minimum: static once rst falls
Ndec3_pb dec3_s n2 vdd vdd pmos_lvt nfin=1 $ minimum: static once rst falls
Ndec3_pc dec3 n1 dec3_s vdd pmos_lvt nfin=1 $ minimum: static once rst falls
Ndec3_na dec3 n4 dec3_t vss nmos_lvt nfin=1 $ minimum: static once rst falls
Ndec3_nb dec3_t n2 vss vss nmos_lvt nfin=1 $ minimum: static once rst falls
Ndec3_nc dec3_t n1 vss vss nmos_lvt nfin=1 $ minimum: static once rst falls
Ndec5_pa dec5_s n4 vdd vdd pmos_lvt nfin=1 $ minimum: static once rst falls
Ndec5_pb dec5 n3 dec5_s vdd pmos_lvt nfin=1 $ minimum: static once rst falls
Ndec5_pc dec5 n2 dec5_s vdd pmos_lvt nfin=1 $ minimum: static once rst falls
Ndec5_pd dec5 n1 dec5_s vdd pmos_lvt nfin=1 $ minimum: static once rst falls
Ndec5_na dec5 n4 vss vss nmos_lvt nfin=1 $ minimum: static once rst falls
Ndec5_nb dec5 n3 dec5_t vss nmos_lvt nfin=1 $ minimum: static once rst falls
Ndec5_nc dec5_t n2 dec5_u vss nmos_lvt nfin=1 $ minimum: static once rst falls
Ndec5_nd dec5_u n1 vss vss nmos_lvt nfin=1 $ minimum: static once rst falls
Ndec6_pa dec6_s n4 vdd vdd pmos_lvt nfin=1 $ minimum: static once rst falls
Ndec6_pb dec6 n3 dec6_s vdd pmos_lvt nfin=1 $ minimum: static once rst falls
Ndec6_pc dec6 n2 dec6_s vdd pmos_lvt nfin=1 $ minimum: static once rst falls
Ndec6_na dec6 n4 vss vss nmos_lvt nfin=1 $ minimum: static once rst falls
Ndec6_nb dec6 n3 dec6_t vss nmos_lvt nfin=1 $ minimum: static once rst falls
Ndec6_nc dec6_t n2 vss vss nmos_lvt nfin=1 $ minimum: static once rst falls

* select latches, open while rst is high
Nl2_tn t2 rst dec2 vss nmos_lvt nfin=1 $ pass gate: minimum, a static code
Nl2_tp t2 rstb dec2 vdd pmos_lvt nfin=1 $ minimum, the other side of the pass gate
Nl2_ip u2 t2 vdd vdd pmos_lvt nfin=1 $ minimum: drives two static mux gates
Nl2_in u2 t2 vss vss nmos_lvt nfin=1 $ minimum: drives two static mux gates
Nl2_kp t2 u2 l2_p vdd pmos_lvt nfin=1 $ keeper: minimum, it only holds a static level
Nl2_ep l2_p rst vdd vdd pmos_lvt nfin=1 $ keeper enable: minimum, off while the pass gate is open
Nl2_kn t2 u2 l2_n vss nmos_lvt nfin=1 $ keeper: minimum, it only holds a static level
Nl2_en l2_n rstb vss vss nmos_lvt nfin=1 $ keeper enable: minimum, off while the pass gate is open
Nl3_tn t3 rst dec3 vss nmos_lvt nfin=1 $ pass gate: minimum, a static code
Nl3_tp t3 rstb dec3 vdd pmos_lvt nfin=1 $ minimum, the other side of the pass gate
Nl3_ip u3 t3 vdd vdd pmos_lvt nfin=1 $ minimum: drives two static mux gates
Nl3_in u3 t3 vss vss nmos_lvt nfin=1 $ minimum: drives two static mux gates
Nl3_kp t3 u3 l3_p vdd pmos_lvt nfin=1 $ keeper: minimum, it only holds a static level
Nl3_ep l3_p rst vdd vdd pmos_lvt nfin=1 $ keeper enable: minimum, off while the pass gate is open
Nl3_kn t3 u3 l3_n vss nmos_lvt nfin=1 $ keeper: minimum, it only holds a static level
Nl3_en l3_n rstb vss vss nmos_lvt nfin=1 $ keeper enable: minimum, off while the pass gate is open
Nl4_tn u4 rst n4 vss nmos_lvt nfin=1 $ pass gate: minimum, a static code
Nl4_tp u4 rstb n4 vdd pmos_lvt nfin=1 $ minimum, the other side of the pass gate
Nl4_ip t4 u4 vdd vdd pmos_lvt nfin=1 $ minimum: drives two static mux gates
Nl4_in t4 u4 vss vss nmos_lvt nfin=1 $ minimum: drives two static mux gates
Nl4_kp u4 t4 l4_p vdd pmos_lvt nfin=1 $ keeper: minimum, it only holds a static level
Nl4_ep l4_p rst vdd vdd pmos_lvt nfin=1 $ keeper enable: minimum, off while the pass gate is open
Nl4_kn u4 t4 l4_n vss nmos_lvt nfin=1 $ keeper: minimum, it only holds a static level
Nl4_en l4_n rstb vss vss nmos_lvt nfin=1 $ keeper enable: minimum, off while the pass gate is open
Nl5_tn t5 rst dec5 vss nmos_lvt nfin=1 $ pass gate: minimum, a static code
Nl5_tp t5 rstb dec5 vdd pmos_lvt nfin=1 $ minimum, the other side of the pass gate
Nl5_ip u5 t5 vdd vdd pmos_lvt nfin=1 $ minimum: drives two static mux gates
Nl5_in u5 t5 vss vss nmos_lvt nfin=1 $ minimum: drives two static mux gates
Nl5_kp t5 u5 l5_p vdd pmos_lvt nfin=1 $ keeper: minimum, it only holds a static level
Nl5_ep l5_p rst vdd vdd pmos_lvt nfin=1 $ keeper enable: minimum, off while the pass gate is open
Nl5_kn t5 u5 l5_n vss nmos_lvt nfin=1 $ keeper: minimum, it only holds a static level
Nl5_en l5_n rstb vss vss nmos_lvt nfin=1 $ keeper enable: minimum, off while the pass gate is open
Nl6_tn t6 rst dec6 vss nmos_lvt nfin=1 $ pass gate: minimum, a static code
Nl6_tp t6 rstb dec6 vdd pmos_lvt nfin=1 $ minimum, the other side of the pass gate
Nl6_ip u6 t6 vdd vdd pmos_lvt nfin=1 $ minimum: drives two static mux gates
Nl6_in u6 t6 vss vss nmos_lvt nfin=1 $ minimum: drives two static mux gates
Nl6_kp t6 u6 l6_p vdd pmos_lvt nfin=1 $ keeper: minimum, it only holds a static level
Nl6_ep l6_p rst vdd vdd pmos_lvt nfin=1 $ keeper enable: minimum, off while the pass gate is open
Nl6_kn t6 u6 l6_n vss nmos_lvt nfin=1 $ keeper: minimum, it only holds a static level
Nl6_en l6_n rstb vss vss nmos_lvt nfin=1 $ keeper enable: minimum, off while the pass gate is open
Nl0_tn odd rst n0 vss nmos_lvt nfin=1 $ pass gate: minimum, a static code
Nl0_tp odd rstb n0 vdd pmos_lvt nfin=1 $ minimum, the other side of the pass gate
Nl0_ip even odd vdd vdd pmos_lvt nfin=1 $ minimum: drives one static gate
Nl0_in even odd vss vss nmos_lvt nfin=1 $ minimum: drives one static gate
Nl0_kp odd even l0_p vdd pmos_lvt nfin=1 $ keeper: minimum, it only holds a static level
Nl0_ep l0_p rst vdd vdd pmos_lvt nfin=1 $ keeper enable: minimum, off while the pass gate is open
Nl0_kn odd even l0_n vss nmos_lvt nfin=1 $ keeper: minimum, it only holds a static level
Nl0_en l0_n rstb vss vss nmos_lvt nfin=1 $ keeper enable: minimum, off while the pass gate is open

* feedback
* The ring stores its stages in alternating polarity: s1, s3, s5, s7, s9, s10 and s11 hold the
* inverse of their stage, s2, s4, s6 and s8 the stage itself. Odd stages take fb, even ones fbp.
Nq10_p q10 s10 vdd vdd pmos_lvt nfin=1 $ minimum: drives s11's input and one gate, a whole period to settle
Nq10_n q10 s10 vss vss nmos_lvt nfin=1 $ minimum, as Nq10_p
Ny_pa y s11 vdd vdd pmos_lvt nfin=1 $ y = not s11 or even: minimum, a whole period to settle
Ny_pb y odd vdd vdd pmos_lvt nfin=1 $ minimum, static input
Ny_na y s11 y_s vss nmos_lvt nfin=1 $ minimum, a whole period to settle
Ny_nb y_s odd vss vss nmos_lvt nfin=1 $ minimum, static input
Nfb_pa fb q10 vdd vdd pmos_lvt nfin=2 $ fb = nand(q10, y): 2 fins drive s1 and up to two mux inputs
Nfb_pb fb y vdd vdd pmos_lvt nfin=2 $ as Nfb_pa
Nfb_na fb q10 fb_s vss nmos_lvt nfin=2 $ 2 fins in a 2-stack, as Nfb_pa
Nfb_nb fb_s y vss vss nmos_lvt nfin=2 $ as Nfb_na
Nfbp_p fbp fb vdd vdd pmos_lvt nfin=2 $ 2 fins drive up to three mux inputs
Nfbp_n fbp fb vss vss nmos_lvt nfin=2 $ as Nfbp_p

* entry muxes, feedback while t_i is high
Nm2_fn d2 t2 fbp vss nmos_lvt nfin=1 $ mux pass gate: minimum, its select is static
Nm2_fp d2 u2 fbp vdd pmos_lvt nfin=1 $ minimum, the other side of the same pass gate
Nm2_sn d2 u2 s1 vss nmos_lvt nfin=1 $ mux pass gate from the stage before: minimum
Nm2_sp d2 t2 s1 vdd pmos_lvt nfin=1 $ minimum, the other side of the same pass gate
Nm3_fn d3 t3 fb vss nmos_lvt nfin=1 $ mux pass gate: minimum, its select is static
Nm3_fp d3 u3 fb vdd pmos_lvt nfin=1 $ minimum, the other side of the same pass gate
Nm3_sn d3 u3 s2 vss nmos_lvt nfin=1 $ mux pass gate from the stage before: minimum
Nm3_sp d3 t3 s2 vdd pmos_lvt nfin=1 $ minimum, the other side of the same pass gate
Nm4_fn d4 t4 fbp vss nmos_lvt nfin=1 $ mux pass gate: minimum, its select is static
Nm4_fp d4 u4 fbp vdd pmos_lvt nfin=1 $ minimum, the other side of the same pass gate
Nm4_sn d4 u4 s3 vss nmos_lvt nfin=1 $ mux pass gate from the stage before: minimum
Nm4_sp d4 t4 s3 vdd pmos_lvt nfin=1 $ minimum, the other side of the same pass gate
Nm5_fn d5 t5 fb vss nmos_lvt nfin=1 $ mux pass gate: minimum, its select is static
Nm5_fp d5 u5 fb vdd pmos_lvt nfin=1 $ minimum, the other side of the same pass gate
Nm5_sn d5 u5 s4 vss nmos_lvt nfin=1 $ mux pass gate from the stage before: minimum
Nm5_sp d5 t5 s4 vdd pmos_lvt nfin=1 $ minimum, the other side of the same pass gate
Nm6_fn d6 t6 fbp vss nmos_lvt nfin=1 $ mux pass gate: minimum, its select is static
Nm6_fp d6 u6 fbp vdd pmos_lvt nfin=1 $ minimum, the other side of the same pass gate
Nm6_sn d6 u6 s5 vss nmos_lvt nfin=1 $ mux pass gate from the stage before: minimum
Nm6_sp d6 t6 s5 vdd pmos_lvt nfin=1 $ minimum, the other side of the same pass gate

* ring stages
* s1..s6 run on ck, 11-19 ps after clk_int, so that fb and fbp, launched from clk_int, keep a
* hold margin there; s7..s11 run on clk_int for the outputs' latency.
Xs1 vdd vss ck fb s1 p1 vdd counter_tspc
Xs2 vdd vss ck d2 s2 p2 vdd counter_tspc
Xs3 vdd vss ck d3 s3 p3 vdd counter_tspc
Xs4 vdd vss ck d4 s4 p4 vdd counter_tspc
Xs5 vdd vss ck d5 s5 p5 vdd counter_tspc
Xs6 vdd vss ck d6 s6 p6 vdd counter_tspc
Xs7 vdd vss clk_int s6 s7 p7 vdd counter_tspc n3=4 $ s7 falling starts tc: 4-fin pull-down for the nor's gates
Xs8 vdd vss clk_int s7 s8 p8 vdd counter_tspc p3=4 $ s8 rising ends tc: 4-fin pull-up for the nor's gates
Xs9 vdd vss clk_int s8 s9 p9 pre9 counter_tspc n3=4 p3=3 $ both edges of s9 time fbdiv: 4 and 3 fins for its 12-fin driver
Xs10 vdd vss clk_int fbdiv s10 p10 vdd counter_tspc
Xs11 vdd vss clk_int q10 s11 p11 vdd counter_tspc

* reset
* With rst high every flop but s9 already has d at the value that keeps its reset state, so one
* device (s high) or two (p high, s low) hold it with nothing to fight. s9 takes the stage before,
* which differs, so its precharge is cut and p9 held low.
Nr1_p p1 rstb vdd vdd pmos_lvt nfin=2 $ holds p1 high: 2 fins outpull the 2-stack if rst rises mid-count
Nr1_n s1 rst vss vss nmos_lvt nfin=1 $ holds s1 low: minimum, p1 is high so nothing fights it
Nr2 s2 rstb vdd vdd pmos_lvt nfin=2 $ holds s2 high: 2 fins outpull the 3-stack if rst rises mid-count
Nr3_p p3 rstb vdd vdd pmos_lvt nfin=2 $ holds p3 high, as Nr1_p
Nr3_n s3 rst vss vss nmos_lvt nfin=1 $ holds s3 low, as Nr1_n
Nr4 s4 rstb vdd vdd pmos_lvt nfin=2 $ holds s4 high, as Nr2
Nr5_p p5 rstb vdd vdd pmos_lvt nfin=2 $ holds p5 high, as Nr1_p
Nr5_n s5 rst vss vss nmos_lvt nfin=1 $ holds s5 low, as Nr1_n
Nr6 s6 rstb vdd vdd pmos_lvt nfin=2 $ holds s6 high, as Nr2
Nr7_p p7 rstb vdd vdd pmos_lvt nfin=2 $ holds p7 high, as Nr1_p
Nr7_n s7 rst vss vss nmos_lvt nfin=1 $ holds s7 low, as Nr1_n
Nr8 s8 rstb vdd vdd pmos_lvt nfin=2 $ holds s8 high, as Nr2
Nr9_p pre9 rst vdd vdd pmos_lvt nfin=4 $ cuts s9's precharge: 4 fins, in series with its 2-fin precharge device
Nr9_n p9 rst vss vss nmos_lvt nfin=1 $ holds p9 low: minimum, the precharge is cut
Nr10 s10 rstb vdd vdd pmos_lvt nfin=2 $ holds s10 high, as Nr2
Nr11 s11 rstb vdd vdd pmos_lvt nfin=2 $ holds s11 high, as Nr2

* outputs
Ntc_pa tc_s s8 vdd vdd pmos_lvt nfin=4 nf=2 $ tc = nor(s7, s8): 8 fins in a 2-stack give 35 ps edges into 4 fF at ss
Ntc_pb tc s7 tc_s vdd pmos_lvt nfin=4 nf=2 $ as Ntc_pa; s7 switches last, so it sits next to the output
Ntc_na tc s7 vss vss nmos_lvt nfin=4 $ 4 fins: tc falls into 4 fF within 36 ps of clk_int at ss
Ntc_nb tc s8 vss vss nmos_lvt nfin=4 $ as Ntc_na; s8 rising ends tc, so this one sets its latency
Nfd_p fbdiv s9 vdd vdd pmos_lvt nfin=3 nf=2 $ 6 fins drive the pfd, the logic and s10 with about 25 ps edges at ss
Nfd_n fbdiv s9 vss vss nmos_lvt nfin=3 nf=2 $ as Nfd_p

Cw_rstb rstb vss {0.15f*wire*cscale}
Cw_ckm ckm vss {0.15f*wire*cscale}
Cw_ck ck vss {0.15f*wire*cscale}
Cw_dec2 dec2 vss {0.15f*wire*cscale}
Cw_dec2_s dec2_s vss {0.15f*wire*cscale}
Cw_dec3 dec3 vss {0.15f*wire*cscale}
Cw_dec3_s dec3_s vss {0.15f*wire*cscale}
Cw_dec3_t dec3_t vss {0.15f*wire*cscale}
Cw_dec5 dec5 vss {0.15f*wire*cscale}
Cw_dec5_s dec5_s vss {0.15f*wire*cscale}
Cw_dec5_t dec5_t vss {0.15f*wire*cscale}
Cw_dec5_u dec5_u vss {0.15f*wire*cscale}
Cw_dec6 dec6 vss {0.15f*wire*cscale}
Cw_dec6_s dec6_s vss {0.15f*wire*cscale}
Cw_dec6_t dec6_t vss {0.15f*wire*cscale}
Cw_l2_p l2_p vss {0.15f*wire*cscale}
Cw_l2_n l2_n vss {0.15f*wire*cscale}
Cw_l3_p l3_p vss {0.15f*wire*cscale}
Cw_l3_n l3_n vss {0.15f*wire*cscale}
Cw_l4_p l4_p vss {0.15f*wire*cscale}
Cw_l4_n l4_n vss {0.15f*wire*cscale}
Cw_l5_p l5_p vss {0.15f*wire*cscale}
Cw_l5_n l5_n vss {0.15f*wire*cscale}
Cw_l6_p l6_p vss {0.15f*wire*cscale}
Cw_l6_n l6_n vss {0.15f*wire*cscale}
Cw_l0_p l0_p vss {0.15f*wire*cscale}
Cw_l0_n l0_n vss {0.15f*wire*cscale}
Cw_t2 t2 vss {0.15f*wire*cscale}
Cw_u2 u2 vss {0.15f*wire*cscale}
Cw_t3 t3 vss {0.15f*wire*cscale}
Cw_u3 u3 vss {0.15f*wire*cscale}
Cw_t4 t4 vss {0.15f*wire*cscale}
Cw_u4 u4 vss {0.15f*wire*cscale}
Cw_t5 t5 vss {0.15f*wire*cscale}
Cw_u5 u5 vss {0.15f*wire*cscale}
Cw_t6 t6 vss {0.15f*wire*cscale}
Cw_u6 u6 vss {0.15f*wire*cscale}
Cw_odd odd vss {0.15f*wire*cscale}
Cw_even even vss {0.15f*wire*cscale}
Cw_q10 q10 vss {0.15f*wire*cscale}
Cw_y y vss {0.15f*wire*cscale}
Cw_y_s y_s vss {0.15f*wire*cscale}
Cw_fb fb vss {0.15f*wire*cscale}
Cw_fb_s fb_s vss {0.15f*wire*cscale}
Cw_fbp fbp vss {0.15f*wire*cscale}
Cw_d2 d2 vss {0.15f*wire*cscale}
Cw_d3 d3 vss {0.15f*wire*cscale}
Cw_d4 d4 vss {0.15f*wire*cscale}
Cw_d5 d5 vss {0.15f*wire*cscale}
Cw_d6 d6 vss {0.15f*wire*cscale}
Cw_s1 s1 vss {0.15f*wire*cscale}
Cw_s2 s2 vss {0.15f*wire*cscale}
Cw_s3 s3 vss {0.15f*wire*cscale}
Cw_s4 s4 vss {0.15f*wire*cscale}
Cw_s5 s5 vss {0.15f*wire*cscale}
Cw_s6 s6 vss {0.15f*wire*cscale}
Cw_s7 s7 vss {0.15f*wire*cscale}
Cw_s8 s8 vss {0.15f*wire*cscale}
Cw_s9 s9 vss {0.15f*wire*cscale}
Cw_s10 s10 vss {0.15f*wire*cscale}
Cw_s11 s11 vss {0.15f*wire*cscale}
Cw_p1 p1 vss {0.15f*wire*cscale}
Cw_p2 p2 vss {0.15f*wire*cscale}
Cw_p3 p3 vss {0.15f*wire*cscale}
Cw_p4 p4 vss {0.15f*wire*cscale}
Cw_p5 p5 vss {0.15f*wire*cscale}
Cw_p6 p6 vss {0.15f*wire*cscale}
Cw_p7 p7 vss {0.15f*wire*cscale}
Cw_p8 p8 vss {0.15f*wire*cscale}
Cw_p9 p9 vss {0.15f*wire*cscale}
Cw_p10 p10 vss {0.15f*wire*cscale}
Cw_p11 p11 vss {0.15f*wire*cscale}
Cw_pre9 pre9 vss {0.15f*wire*cscale}
Cw_tc_s tc_s vss {0.15f*wire*cscale}
.ends counter
