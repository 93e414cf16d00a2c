* pfd: reference buffer, restorers, select slot, phase-frequency detector, delay trim, arbiters,
* missing-edge detector. Transistors only; logic on vdd, the reference buffer's last stage on vreg.
* Ports: vdd vss vreg ref_in tc clk_int fbdiv fb_p fb_n en_inj trim0..trim6 ref_p ref_n sel_p sel_n
*        up upb dn dnb bb early late ref_ok
* fbdiv is an input added to the architecture's list (doc/design-notes.md): the PFD is cleared while
* fbdiv is high and takes ref from mid-count (fbdiv falling), which needs the counter's mid-count.
* clk_int is not used: the slot is timed from the line's own fb edge (tc only enables it) and ref_ok
* is self-timed, so neither needs the line's clock.
*
* Sizes: logic gates are n 2 fins / p 3 fins unless a comment says why (a p-fin carries about 3/4 of an
* n-fin's current at 0.7 V, so 2:3 gives about equal edges). Signal names: *_b is active low.
.subckt pfd vdd vss vreg ref_in tc clk_int fbdiv fb_p fb_n en_inj trim0 trim1 trim2 trim3 trim4
+ trim5 trim6 ref_p ref_n sel_p sel_n up upb dn dnb bb early late ref_ok

* ==== reference buffer: ref_in (vdd) -> ref_p/ref_n (vreg swing), both through equal delays ====
Nr1n r1 ref_in vss vss nmos_lvt nfin=2 nf=1 $ first inverter: small load on the 5 fF ref route
Nr1p r1 ref_in vdd vdd pmos_lvt nfin=3 nf=1 $ 2:3 for equal edges
Nr2n r2 r1 vss vss nmos_lvt nfin=4 nf=2 $ r2 = ref, drives the 24+32+16-fin vreg stage: 8 n-fins
Nr2p r2 r1 vdd vdd pmos_lvt nfin=4 nf=3 $ 12 p-fins, 2:3
Nr2tn r2t vdd r1 vss nmos_lvt nfin=4 nf=2 $ transmission gate: r2t = not ref, one gate delay like r2
Nr2tp r2t vss r1 vdd pmos_lvt nfin=4 nf=3 $ transmission gate, p half
Nrpn ref_p r2t vss vss nmos_lvt nfin=3 nf=8 $ last stage on vreg, as a ring main inverter (24 n-fins)
Nrpp ref_p r2t vreg vreg pmos_lvt nfin=4 nf=8 $ so ref_p's rising edge matches fb_p's (32 p-fins)
Nrnn ref_n r2 vss vss nmos_lvt nfin=3 nf=8 $ n side, same
Nrnp ref_n r2 vreg vreg pmos_lvt nfin=4 nf=8 $ n side, same
Nrxpp ref_n ref_p vreg vreg pmos_lvt nfin=4 nf=4 $ cross-coupled pair as in a ring stage (half size)
Nrxpn ref_n ref_p vss vss nmos_lvt nfin=3 nf=4 $ keeps ref_p/ref_n complementary
Nrxnp ref_p ref_n vreg vreg pmos_lvt nfin=4 nf=4 $ pair, other side
Nrxnn ref_p ref_n vss vss nmos_lvt nfin=3 nf=4 $ pair, other side

* ==== restorers (two identical): vreg-swing pair -> vdd logic; the rising input is the fast edge ====
* The n-pair is driven by only 0.40-0.47 V, so it is 6x the cross-coupled p loads to win the fight.
Nqa1 qrn ref_p vss vss nmos_lvt nfin=4 nf=3 $ ref restorer pull-down, 12 fins
Nqa2 qrp ref_n vss vss nmos_lvt nfin=4 nf=3 $ ref restorer pull-down, 12 fins
Nqa3 qrn qrp vdd vdd pmos_lvt nfin=2 nf=1 $ cross-coupled load, 2 fins: weak so the n-pair wins
Nqa4 qrp qrn vdd vdd pmos_lvt nfin=2 nf=1 $ cross-coupled load
Nqa5n ref_r qrn vss vss nmos_lvt nfin=3 nf=1 $ ref_r = ref restored, fans out to three gates
Nqa5p ref_r qrn vdd vdd pmos_lvt nfin=4 nf=1 $ 3:4
Nqa6n ref_nr qrp vss vss nmos_lvt nfin=3 nf=1 $ ref_nr: same inverter as fb_nr, for symmetry
Nqa6p ref_nr qrp vdd vdd pmos_lvt nfin=4 nf=1 $ 3:4
Nqb1 qfn fb_p vss vss nmos_lvt nfin=4 nf=3 $ fb restorer: identical to the ref restorer
Nqb2 qfp fb_n vss vss nmos_lvt nfin=4 nf=3 $ fb restorer
Nqb3 qfn qfp vdd vdd pmos_lvt nfin=2 nf=1 $ fb restorer load
Nqb4 qfp qfn vdd vdd pmos_lvt nfin=2 nf=1 $ fb restorer load
Nqb5n fb_r qfn vss vss nmos_lvt nfin=3 nf=1 $ fb_r = fb_p restored
Nqb5p fb_r qfn vdd vdd pmos_lvt nfin=4 nf=1 $ 3:4
Nqb6n fb_nr qfp vss vss nmos_lvt nfin=3 nf=1 $ fb_nr = fb_n restored (rises when fb_p falls)
Nqb6p fb_nr qfp vdd vdd pmos_lvt nfin=4 nf=1 $ 3:4
* ref_nr carries a dummy gate load equal to the slot gate and pulse inverter that fb_nr drives: an
* inverter whose output goes nowhere (a device with drain and source tied has no DC path inside)
Ndmn dmo ref_nr vss vss nmos_lvt nfin=5 nf=1 $ dummy load, as the NAND4 input and the pulse inverter
Ndmp dmo ref_nr vdd vdd pmos_lvt nfin=3 nf=1 $ dummy load

* ==== delay trim (ref path) and its fixed twin (fb path) ====
* ref_t = ref_r delayed by a 2-inverter stage whose inner node tr carries a binary capacitor bank.
* Signed code (two's complement, trim6 the sign): bits 0-5 add 1..32 units, bit 6 removes 64 units
* (the 64-unit capacitor is on while trim6 is low), and the fb twin carries a fixed 64 units, so code 0
* has equal delays. A unit is 0.04 fF: about 0.15 ps at tt on the 2-fin inverter (range about +-10 ps).
Nt1n tr ref_r vss vss nmos_lvt nfin=2 nf=1 $ weak driver so a small capacitor moves the delay
Nt1p tr ref_r vdd vdd pmos_lvt nfin=3 nf=1 $ 2:3
Nt2n ref_t tr vss vss nmos_lvt nfin=2 nf=1 $ second inverter: ref_t = ref_r delayed
Nt2p ref_t tr vdd vdd pmos_lvt nfin=3 nf=1 $ 2:3
Ct0 tr tc0 {0.04f*cscale}
Ct1 tr tc1 {0.08f*cscale}
Ct2 tr tc2 {0.16f*cscale}
Ct3 tr tc3 {0.32f*cscale}
Ct4 tr tc4 {0.64f*cscale}
Ct5 tr tc5 {1.28f*cscale}
Ct6 tr tc6 {2.56f*cscale}
Nts0 tc0 trim0 vss vss nmos_lvt nfin=1 nf=1 $ bit 0 switch, minimum
Nts1 tc1 trim1 vss vss nmos_lvt nfin=1 nf=1 $ bit 1, minimum
Nts2 tc2 trim2 vss vss nmos_lvt nfin=1 nf=1 $ bit 2, minimum
Nts3 tc3 trim3 vss vss nmos_lvt nfin=1 nf=1 $ bit 3, minimum (RC < 0.1 ps)
Nts4 tc4 trim4 vss vss nmos_lvt nfin=2 nf=1 $ bit 4, 2 fins for its larger capacitor
Nts5 tc5 trim5 vss vss nmos_lvt nfin=2 nf=2 $ bit 5, 4 fins
Nts6 tc6 trim6b vss vss nmos_lvt nfin=2 nf=4 $ sign bit's 64 units, on while trim6 is low, 8 fins
Nt6n trim6b trim6 vss vss nmos_lvt nfin=2 nf=1 $ trim6 inverter, minimum (static)
Nt6p trim6b trim6 vdd vdd pmos_lvt nfin=3 nf=1 $ trim6 inverter
Nf1n fr fb_r vss vss nmos_lvt nfin=2 nf=1 $ fb twin of the trim stage
Nf1p fr fb_r vdd vdd pmos_lvt nfin=3 nf=1 $ fb twin
Nf2n fb_t fr vss vss nmos_lvt nfin=2 nf=1 $ fb twin
Nf2p fb_t fr vdd vdd pmos_lvt nfin=3 nf=1 $ fb twin
Cf6 fr fc6 {2.56f*cscale}
Nfs6 fc6 vdd vss vss nmos_lvt nfin=2 nf=4 $ always-on twin of the sign switch (64 units)

* ==== enable and clear ====
* enok = en_inj and ref_ok; clr = fbdiv or not enok (holds the detector and the fb window clear)
Nek1 enok_b en_inj ek1 vss nmos_lvt nfin=2 nf=1 $ NAND2 en_inj, ref_ok
Nek2 ek1 ref_ok vss vss nmos_lvt nfin=2 nf=1 $ NAND2
Nek3 enok_b en_inj vdd vdd pmos_lvt nfin=2 nf=1 $ NAND2 p, 2 fins (static path)
Nek4 enok_b ref_ok vdd vdd pmos_lvt nfin=2 nf=1 $ NAND2 p
Nek5 enok enok_b vss vss nmos_lvt nfin=2 nf=1 $ inverter
Nek6 enok enok_b vdd vdd pmos_lvt nfin=3 nf=1 $ inverter
Ncl1 clr_b fbdiv vss vss nmos_lvt nfin=2 nf=1 $ NOR2 fbdiv, enok_b -> clr_b
Ncl2 clr_b enok_b vss vss nmos_lvt nfin=2 nf=1 $ NOR2
Ncl3 cl1 fbdiv vdd vdd pmos_lvt nfin=3 nf=2 $ NOR2 series p, 6 fins
Ncl4 clr_b enok_b cl1 vdd pmos_lvt nfin=3 nf=2 $ NOR2 series p
Ncl5 clr clr_b vss vss nmos_lvt nfin=2 nf=1 $ clr inverter
Ncl6 clr clr_b vdd vdd pmos_lvt nfin=3 nf=1 $ clr inverter

* ==== select slot ====
* set: a pulse on fb_p's falling edge (fb_nr rising, while its delayed inverse fbd_b is still high),
* in the cycle that tc marks, injection enabled and ref present. The edge, not the level, opens the
* slot: tc may rise while fb_p is low, and a level would then open the slot late, on the wrong edge
* (doc/design-notes.md). tc only enables. reset (C-element): ref_r and fb_r both high, or enok low.
* slot = NAND(set_b, hold_b), hold_b = NAND3(slot, c_b, enok), c_b = NAND(ref_r, fb_r).
Nfd1n fbd1 fb_nr vss vss nmos_lvt nfin=1 nf=1 $ pulse delay: three minimum inverters, ~20 ps
Nfd1p fbd1 fb_nr vdd vdd pmos_lvt nfin=1 nf=1 $ pulse delay
Nfd2n fbd2 fbd1 vss vss nmos_lvt nfin=1 nf=1 $ pulse delay
Nfd2p fbd2 fbd1 vdd vdd pmos_lvt nfin=1 nf=1 $ pulse delay
Cfd2 fbd2 vss {0.3f*cscale}
Nfd3n fbd_b fbd2 vss vss nmos_lvt nfin=1 nf=1 $ pulse delay
Nfd3p fbd_b fbd2 vdd vdd pmos_lvt nfin=1 nf=1 $ pulse delay
Nss1 set_b fb_nr ss1 vss nmos_lvt nfin=4 nf=1 $ NAND4 fb_nr, fbd_b, tc, enok: 4 series n, 4 fins
Nss2 ss1 tc ss2 vss nmos_lvt nfin=4 nf=1 $ NAND4
Nss3 ss2 enok ss3 vss nmos_lvt nfin=4 nf=1 $ NAND4
Nss3b ss3 fbd_b vss vss nmos_lvt nfin=4 nf=1 $ NAND4
Nss4 set_b fb_nr vdd vdd pmos_lvt nfin=2 nf=1 $ NAND4 p
Nss5 set_b tc vdd vdd pmos_lvt nfin=2 nf=1 $ NAND4 p
Nss6 set_b enok vdd vdd pmos_lvt nfin=2 nf=1 $ NAND4 p
Nss7 set_b fbd_b vdd vdd pmos_lvt nfin=2 nf=1 $ NAND4 p
Ncc1 c_b ref_r cc1 vss nmos_lvt nfin=3 nf=1 $ NAND2 ref_r, fb_r: the slot's C-element condition
Ncc2 cc1 fb_r vss vss nmos_lvt nfin=3 nf=1 $ NAND2 (ref_r and fb_r see the same gate)
Ncc3 c_b ref_r vdd vdd pmos_lvt nfin=3 nf=1 $ NAND2 p
Ncc4 c_b fb_r vdd vdd pmos_lvt nfin=3 nf=1 $ NAND2 p
Nsl1 slot set_b sl1 vss nmos_lvt nfin=3 nf=1 $ NAND2 set_b, hold_b
Nsl2 sl1 hold_b vss vss nmos_lvt nfin=3 nf=1 $ NAND2
Nsl3 slot set_b vdd vdd pmos_lvt nfin=3 nf=1 $ NAND2 p
Nsl4 slot hold_b vdd vdd pmos_lvt nfin=3 nf=1 $ NAND2 p
Nsh1 hold_b slot sh1 vss nmos_lvt nfin=3 nf=1 $ NAND3 slot, c_b, enok
Nsh2 sh1 c_b sh2 vss nmos_lvt nfin=3 nf=1 $ NAND3
Nsh3 sh2 enok vss vss nmos_lvt nfin=3 nf=1 $ NAND3
Nsh4 hold_b slot vdd vdd pmos_lvt nfin=2 nf=1 $ NAND3 p
Nsh5 hold_b c_b vdd vdd pmos_lvt nfin=2 nf=1 $ NAND3 p
Nsh6 hold_b enok vdd vdd pmos_lvt nfin=2 nf=1 $ NAND3 p
* drivers: sel_p = slot, sel_n = hold_b (its complement one gate later); each drives 8 enable gates
* of the mux (84 n-fins, 96 p-fins): a 2-stage taper, 4 then 16 fins.
Nsd1n sd1 slot vss vss nmos_lvt nfin=2 nf=2 $ taper stage 1, 4 n-fins
Nsd1p sd1 slot vdd vdd pmos_lvt nfin=3 nf=2 $ 6 p-fins
Nsd2n sel_p sd1 vss vss nmos_lvt nfin=4 nf=4 $ taper stage 2, 16 n-fins
Nsd2p sel_p sd1 vdd vdd pmos_lvt nfin=4 nf=6 $ 24 p-fins
Nsd3n sd3 hold_b vss vss nmos_lvt nfin=2 nf=2 $ sel_n taper, same sizes
Nsd3p sd3 hold_b vdd vdd pmos_lvt nfin=3 nf=2 $ sel_n taper
Nsd4n sel_n sd3 vss vss nmos_lvt nfin=4 nf=4 $ sel_n taper stage 2
Nsd4p sel_n sd3 vdd vdd pmos_lvt nfin=4 nf=6 $ sel_n taper stage 2

* ==== fb window: opened = set with the slot, cleared by clr; held through the slot's close ====
Nop1 opened set_b op1 vss nmos_lvt nfin=2 nf=1 $ NAND2 set_b, opened_h
Nop2 op1 opened_h vss vss nmos_lvt nfin=2 nf=1 $ NAND2
Nop3 opened set_b vdd vdd pmos_lvt nfin=3 nf=1 $ NAND2 p
Nop4 opened opened_h vdd vdd pmos_lvt nfin=3 nf=1 $ NAND2 p
Noh1 opened_h opened oh1 vss nmos_lvt nfin=2 nf=1 $ NAND2 opened, clr_b
Noh2 oh1 clr_b vss vss nmos_lvt nfin=2 nf=1 $ NAND2
Noh3 opened_h opened vdd vdd pmos_lvt nfin=3 nf=1 $ NAND2 p
Noh4 opened_h clr_b vdd vdd pmos_lvt nfin=3 nf=1 $ NAND2 p

* ==== phase-frequency detector ====
* Each side is an edge-triggered set flip-flop (D = 1): y is precharged while the clock is low and
* reset is off; the clock's rising edge then pulls q_b low. Reset pulls y low and holds q_b high; the
* flop needs a clock-low phase after reset before it can set, so it takes edges, never levels.
* Weak keepers hold y low after reset and q_b either way, through the ns that they may float
* (leakage at 105 C); the strong paths overpower them.
Nuy1 uy1 ref_t vdd vdd pmos_lvt nfin=2 nf=1 $ precharge (clock low), 2 fins
Nuy2 uy rst_up uy1 vdd pmos_lvt nfin=2 nf=1 $ precharge blocked during reset
Nuy3 uy rst_up vss vss nmos_lvt nfin=2 nf=1 $ reset pulls y low
Nuyk uy uyb vss vss nmos_lvt nfin=1 nf=1 $ keeper: holds y low after reset (the precharge overpowers it)
Nuyin uyb uy vss vss nmos_lvt nfin=1 nf=1 $ y's sense inverter for the keeper, minimum
Nuyip uyb uy vdd vdd pmos_lvt nfin=1 nf=1 $ y's sense inverter
Nuq1 uq_b uy vdd vdd pmos_lvt nfin=2 nf=1 $ q_b pulled up while y is low
Nuq2 uq_b ref_t uq2 vss nmos_lvt nfin=3 nf=1 $ clock's rising edge pulls q_b low (y high)
Nuq3 uq2 uy vss vss nmos_lvt nfin=3 nf=1 $ series with the clock device
Nuqk uq_b up vdd vdd pmos_lvt nfin=1 nf=1 $ keeper: holds q_b high while up is low (weak)
Nuqkn uq_b up vss vss nmos_lvt nfin=1 nf=1 $ keeper: holds q_b low while up is high (weak)
Nuon up uq_b vss vss nmos_lvt nfin=3 nf=1 $ up = not q_b; drives the pump's steering gate
Nuop up uq_b vdd vdd pmos_lvt nfin=4 nf=1 $ 3:4
Nubn upb up vss vss nmos_lvt nfin=2 nf=1 $ upb = not up
Nubp upb up vdd vdd pmos_lvt nfin=3 nf=1 $ 2:3
Ndy1 dy1 fb_t vdd vdd pmos_lvt nfin=2 nf=1 $ dn side: same flop, clocked by fb_t
Ndy2 dy rst_dn dy1 vdd pmos_lvt nfin=2 nf=1 $ same
Ndy3 dy rst_dn vss vss nmos_lvt nfin=2 nf=1 $ same
Ndyk dy dyb vss vss nmos_lvt nfin=1 nf=1 $ same keeper
Ndyin dyb dy vss vss nmos_lvt nfin=1 nf=1 $ same sense inverter
Ndyip dyb dy vdd vdd pmos_lvt nfin=1 nf=1 $ same sense inverter
Ndq1 dq_b dy vdd vdd pmos_lvt nfin=2 nf=1 $ same
Ndq2 dq_b fb_t dq2 vss nmos_lvt nfin=3 nf=1 $ same
Ndq3 dq2 dy vss vss nmos_lvt nfin=3 nf=1 $ same
Ndqk dq_b dn vdd vdd pmos_lvt nfin=1 nf=1 $ same keeper
Ndqkn dq_b dn vss vss nmos_lvt nfin=1 nf=1 $ same keeper
Ndon dn dq_b vss vss nmos_lvt nfin=3 nf=1 $ dn = not q_b
Ndop dn dq_b vdd vdd pmos_lvt nfin=4 nf=1 $ 3:4
Ndbn dnb dn vss vss nmos_lvt nfin=2 nf=1 $ dnb = not dn
Ndbp dnb dn vdd vdd pmos_lvt nfin=3 nf=1 $ 2:3
* reset: done is set by (up and dn) after a few gate delays (an overlap of at least 25 ps keeps the
* pump out of its dead zone) and held until clr; rst_up = done or clr; rst_dn = rst_up or not opened.
Nad1 ud_b up ad1 vss nmos_lvt nfin=2 nf=1 $ NAND2 up, dn
Nad2 ad1 dn vss vss nmos_lvt nfin=2 nf=1 $ NAND2
Nad3 ud_b up vdd vdd pmos_lvt nfin=2 nf=1 $ NAND2 p
Nad4 ud_b dn vdd vdd pmos_lvt nfin=2 nf=1 $ NAND2 p
Nde1n de1 ud_b vss vss nmos_lvt nfin=1 nf=1 $ reset delay: two minimum inverters (the latch and
* the reset gates add the rest of the >= 25 ps overlap)
Nde1p de1 ud_b vdd vdd pmos_lvt nfin=1 nf=1 $ reset delay
Nde2n de2_b de1 vss vss nmos_lvt nfin=1 nf=1 $ reset delay
Nde2p de2_b de1 vdd vdd pmos_lvt nfin=1 nf=1 $ reset delay
Ndo1 done de2_b dq1 vss nmos_lvt nfin=2 nf=1 $ done = NAND(de2_b, done_h): set latch
Ndo2 dq1 done_h vss vss nmos_lvt nfin=2 nf=1 $ NAND2
Ndo3 done de2_b vdd vdd pmos_lvt nfin=3 nf=1 $ NAND2 p
Ndo4 done done_h vdd vdd pmos_lvt nfin=3 nf=1 $ NAND2 p
Ndh1 done_h done dh1 vss nmos_lvt nfin=2 nf=1 $ NAND2 done, clr_b
Ndh2 dh1 clr_b vss vss nmos_lvt nfin=2 nf=1 $ NAND2
Ndh3 done_h done vdd vdd pmos_lvt nfin=3 nf=1 $ NAND2 p
Ndh4 done_h clr_b vdd vdd pmos_lvt nfin=3 nf=1 $ NAND2 p
Nru1 rst_up_b done vss vss nmos_lvt nfin=2 nf=1 $ NOR2 done, clr
Nru2 rst_up_b clr vss vss nmos_lvt nfin=2 nf=1 $ NOR2
Nru3 ru1 done vdd vdd pmos_lvt nfin=3 nf=2 $ NOR2 series p, 6 fins
Nru4 rst_up_b clr ru1 vdd pmos_lvt nfin=3 nf=2 $ NOR2 series p
Nru5 rst_up rst_up_b vss vss nmos_lvt nfin=2 nf=1 $ inverter
Nru6 rst_up rst_up_b vdd vdd pmos_lvt nfin=3 nf=1 $ inverter
Nrd1 rst_dn rst_up_b rd1 vss nmos_lvt nfin=2 nf=1 $ rst_dn = NAND(rst_up_b, opened)
Nrd2 rd1 opened vss vss nmos_lvt nfin=2 nf=1 $ NAND2
Nrd3 rst_dn rst_up_b vdd vdd pmos_lvt nfin=3 nf=1 $ NAND2 p
Nrd4 rst_dn opened vdd vdd pmos_lvt nfin=3 nf=1 $ NAND2 p

* ==== arbiters on the restored mux-input edges (before the trim) ====
* g_ref = opened and (ref_r or g_ref), g_fb the same with fb_r: each goes high on its edge once the
* slot has opened and holds until the window clears, so the decision stands after fb_p falls again.
* Each is an OAI21 (g_b = not(opened and (x or g))) and an inverter.
* Each arbiter is a mutual-exclusion pair of NAND2 (symmetric, not a flip-flop).
* bb = 1: ref first (fb - ref > 0). early = 1: fb + 20 ps before ref. late = 1: ref + 20 ps before fb.
Nga1 gr_b opened ga1 vss nmos_lvt nfin=2 nf=1 $ OAI21: opened in series with (ref_r or g_ref)
Nga2 ga1 ref_r vss vss nmos_lvt nfin=2 nf=1 $ OAI21
Nga2h ga1 g_ref vss vss nmos_lvt nfin=2 nf=1 $ OAI21 hold path
Nga3 gr_b opened vdd vdd pmos_lvt nfin=2 nf=1 $ OAI21 p
Nga4 gr_b ref_r ga4 vdd pmos_lvt nfin=3 nf=1 $ OAI21 p, series pair 3 fins
Nga4h ga4 g_ref vdd vdd pmos_lvt nfin=3 nf=1 $ OAI21 p, series pair
Nga5 g_ref gr_b vss vss nmos_lvt nfin=2 nf=1 $ inverter
Nga6 g_ref gr_b vdd vdd pmos_lvt nfin=3 nf=1 $ inverter
Ngb1 gf_b opened gb1 vss nmos_lvt nfin=2 nf=1 $ the same on the fb side
Ngb2 gb1 fb_r vss vss nmos_lvt nfin=2 nf=1 $ OAI21
Ngb2h gb1 g_fb vss vss nmos_lvt nfin=2 nf=1 $ OAI21 hold path
Ngb3 gf_b opened vdd vdd pmos_lvt nfin=2 nf=1 $ OAI21 p
Ngb4 gf_b fb_r gb4 vdd pmos_lvt nfin=3 nf=1 $ OAI21 p
Ngb4h gb4 g_fb vdd vdd pmos_lvt nfin=3 nf=1 $ OAI21 p
Ngb5 g_fb gf_b vss vss nmos_lvt nfin=2 nf=1 $ inverter
Ngb6 g_fb gf_b vdd vdd pmos_lvt nfin=3 nf=1 $ inverter
* 20 ps delays: two minimum inverters with 0.8 fF each
Ndr1n dr1 g_ref vss vss nmos_lvt nfin=1 nf=1 $ 20 ps delay, minimum inverter
Ndr1p dr1 g_ref vdd vdd pmos_lvt nfin=1 nf=1 $ 20 ps delay
Cdr1 dr1 vss {0.8f*cscale}
Ndr2n g_ref_d dr1 vss vss nmos_lvt nfin=1 nf=1 $ 20 ps delay
Ndr2p g_ref_d dr1 vdd vdd pmos_lvt nfin=1 nf=1 $ 20 ps delay
Cdr2 g_ref_d vss {0.8f*cscale}
Ndf1n df1 g_fb vss vss nmos_lvt nfin=1 nf=1 $ same delay on the fb side
Ndf1p df1 g_fb vdd vdd pmos_lvt nfin=1 nf=1 $ same
Cdf1 df1 vss {0.8f*cscale}
Ndf2n g_fb_d df1 vss vss nmos_lvt nfin=1 nf=1 $ same
Ndf2p g_fb_d df1 vdd vdd pmos_lvt nfin=1 nf=1 $ same
Cdf2 g_fb_d vss {0.8f*cscale}
* bb: mutex(g_ref, g_fb); a1 low when g_ref came first
Nab1 a1 g_ref ab1 vss nmos_lvt nfin=2 nf=1 $ mutex NAND2 a1 = NAND(g_ref, a2)
Nab2 ab1 a2 vss vss nmos_lvt nfin=2 nf=1 $ mutex
Nab3 a1 g_ref vdd vdd pmos_lvt nfin=2 nf=1 $ mutex p
Nab4 a1 a2 vdd vdd pmos_lvt nfin=2 nf=1 $ mutex p
Nab5 a2 g_fb ab2 vss nmos_lvt nfin=2 nf=1 $ mutex NAND2 a2 = NAND(g_fb, a1)
Nab6 ab2 a1 vss vss nmos_lvt nfin=2 nf=1 $ mutex
Nab7 a2 g_fb vdd vdd pmos_lvt nfin=2 nf=1 $ mutex p
Nab8 a2 a1 vdd vdd pmos_lvt nfin=2 nf=1 $ mutex p
Nabo1 bb a1 vss vss nmos_lvt nfin=2 nf=1 $ bb = NOR(a1, opened_h): the decision, forced low as the
Nabo3 bb opened_h vss vss nmos_lvt nfin=2 nf=1 $ window clears (opened_h rises before the inputs fall)
Nabo2 abo a1 vdd vdd pmos_lvt nfin=3 nf=2 $ NOR2 series p, 6 fins
Nabo4 bb opened_h abo vdd pmos_lvt nfin=3 nf=2 $ NOR2 series p
* early: mutex(g_fb_d, g_ref); e1 low when g_fb_d came first
Nae1 e1 g_fb_d ae1 vss nmos_lvt nfin=2 nf=1 $ mutex
Nae2 ae1 e2 vss vss nmos_lvt nfin=2 nf=1 $ mutex
Nae3 e1 g_fb_d vdd vdd pmos_lvt nfin=2 nf=1 $ mutex p
Nae4 e1 e2 vdd vdd pmos_lvt nfin=2 nf=1 $ mutex p
Nae5 e2 g_ref ae2 vss nmos_lvt nfin=2 nf=1 $ mutex
Nae6 ae2 e1 vss vss nmos_lvt nfin=2 nf=1 $ mutex
Nae7 e2 g_ref vdd vdd pmos_lvt nfin=2 nf=1 $ mutex p
Nae8 e2 e1 vdd vdd pmos_lvt nfin=2 nf=1 $ mutex p
Naeo1 early e1 vss vss nmos_lvt nfin=2 nf=1 $ early = NOR(e1, opened_h)
Naeo3 early opened_h vss vss nmos_lvt nfin=2 nf=1 $ NOR2
Naeo2 aeo e1 vdd vdd pmos_lvt nfin=3 nf=2 $ NOR2 series p
Naeo4 early opened_h aeo vdd pmos_lvt nfin=3 nf=2 $ NOR2 series p
* late: mutex(g_ref_d, g_fb); k1 low when g_ref_d came first
Nal1 k1 g_ref_d al1 vss nmos_lvt nfin=2 nf=1 $ mutex
Nal2 al1 k2 vss vss nmos_lvt nfin=2 nf=1 $ mutex
Nal3 k1 g_ref_d vdd vdd pmos_lvt nfin=2 nf=1 $ mutex p
Nal4 k1 k2 vdd vdd pmos_lvt nfin=2 nf=1 $ mutex p
Nal5 k2 g_fb al2 vss nmos_lvt nfin=2 nf=1 $ mutex
Nal6 al2 k1 vss vss nmos_lvt nfin=2 nf=1 $ mutex
Nal7 k2 g_fb vdd vdd pmos_lvt nfin=2 nf=1 $ mutex p
Nal8 k2 k1 vdd vdd pmos_lvt nfin=2 nf=1 $ mutex p
Nalo1 late k1 vss vss nmos_lvt nfin=2 nf=1 $ late = NOR(k1, opened_h)
Nalo3 late opened_h vss vss nmos_lvt nfin=2 nf=1 $ NOR2
Nalo2 alo k1 vdd vdd pmos_lvt nfin=3 nf=2 $ NOR2 series p
Nalo4 late opened_h alo vdd pmos_lvt nfin=3 nf=2 $ NOR2 series p

* ==== missing-edge detector: ref_ok, self-timed (no clock) ====
* Every edge of ref (both ways) recharges x_ok to vdd through one of two p-stacks for about 50 ps;
* R_ok discharges it. ref_ok = x_ok above the inverter threshold. R_ok*C_ok*ln2 = 4 ns nominal:
* 2.6 ns at ff (passives -20%) stays above the 2 ns half-period, 5.8 ns at ss (+20%) stays within
* the two reference periods that the architecture allows.
Nok1n ok1 r2 vss vss nmos_lvt nfin=1 nf=1 $ edge delay: minimum inverters loaded to ~50 ps
Nok1p ok1 r2 vdd vdd pmos_lvt nfin=1 nf=1 $ edge delay
Cok1 ok1 vss {1.5f*cscale}
Nok2n ok2 ok1 vss vss nmos_lvt nfin=1 nf=1 $ edge delay
Nok2p ok2 ok1 vdd vdd pmos_lvt nfin=1 nf=1 $ edge delay
Cok2 ok2 vss {1.5f*cscale}
Nok3n ok3 ok2 vss vss nmos_lvt nfin=1 nf=1 $ ok3 = not ref, about 50 ps late
Nok3p ok3 ok2 vdd vdd pmos_lvt nfin=1 nf=1 $ edge delay
Nokr1 okr r1 vdd vdd pmos_lvt nfin=4 nf=2 $ rising edge: r1 low (ref high) and ok3 still low
Nokr2 x_ok ok2 okr vdd pmos_lvt nfin=4 nf=2 $ 8 fins each: charges 10 fF to vdd in ~50 ps
Nokf1 okf r2 vdd vdd pmos_lvt nfin=4 nf=2 $ falling edge: r2 low (ref low) and ok2 still low
Nokf2 x_ok ok3 okf vdd pmos_lvt nfin=4 nf=2 $ 8 fins
Rok x_ok vss {577k*rscale}
Cok x_ok vss {10f*cscale}
Noo1n ok_b x_ok vss vss nmos_lvt nfin=1 nf=1 $ threshold inverter, minimum
Noo1p ok_b x_ok vdd vdd pmos_lvt nfin=1 nf=1 $ threshold inverter
Noo2n ref_ok ok_b vss vss nmos_lvt nfin=2 nf=1 $ output inverter
Noo2p ref_ok ok_b vdd vdd pmos_lvt nfin=3 nf=1 $ output inverter

* ==== wire loads of the block's inner nets ====
Cw_r1 r1 vss {0.15f*wire*cscale}
Cw_r2 r2 vss {0.15f*wire*cscale}
Cw_r2t r2t vss {0.15f*wire*cscale}
Cw_qrn qrn vss {0.15f*wire*cscale}
Cw_qrp qrp vss {0.15f*wire*cscale}
Cw_qfn qfn vss {0.15f*wire*cscale}
Cw_qfp qfp vss {0.15f*wire*cscale}
Cw_ref_r ref_r vss {0.15f*wire*cscale}
Cw_ref_nr ref_nr vss {0.15f*wire*cscale}
Cw_dmo dmo vss {0.15f*wire*cscale}
Cw_fb_r fb_r vss {0.15f*wire*cscale}
Cw_fb_nr fb_nr vss {0.15f*wire*cscale}
Cw_tr tr vss {0.15f*wire*cscale}
Cw_fr fr vss {0.15f*wire*cscale}
Cw_ref_t ref_t vss {0.15f*wire*cscale}
Cw_fb_t fb_t vss {0.15f*wire*cscale}
Cw_tc0 tc0 vss {0.15f*wire*cscale}
Cw_tc1 tc1 vss {0.15f*wire*cscale}
Cw_tc2 tc2 vss {0.15f*wire*cscale}
Cw_tc3 tc3 vss {0.15f*wire*cscale}
Cw_tc4 tc4 vss {0.15f*wire*cscale}
Cw_tc5 tc5 vss {0.15f*wire*cscale}
Cw_tc6 tc6 vss {0.15f*wire*cscale}
Cw_fc6 fc6 vss {0.15f*wire*cscale}
Cw_trim6b trim6b vss {0.15f*wire*cscale}
Cw_enok enok vss {0.15f*wire*cscale}
Cw_enok_b enok_b vss {0.15f*wire*cscale}
Cw_clr clr vss {0.15f*wire*cscale}
Cw_clr_b clr_b vss {0.15f*wire*cscale}
Cw_set_b set_b vss {0.15f*wire*cscale}
Cw_fbd1 fbd1 vss {0.15f*wire*cscale}
Cw_fbd2 fbd2 vss {0.15f*wire*cscale}
Cw_fbd_b fbd_b vss {0.15f*wire*cscale}
Cw_ss1 ss1 vss {0.15f*wire*cscale}
Cw_ss2 ss2 vss {0.15f*wire*cscale}
Cw_ss3 ss3 vss {0.15f*wire*cscale}
Cw_c_b c_b vss {0.15f*wire*cscale}
Cw_slot slot vss {0.15f*wire*cscale}
Cw_hold_b hold_b vss {0.15f*wire*cscale}
Cw_sd1 sd1 vss {0.15f*wire*cscale}
Cw_sd3 sd3 vss {0.15f*wire*cscale}
Cw_opened opened vss {0.15f*wire*cscale}
Cw_opened_h opened_h vss {0.15f*wire*cscale}
Cw_uy uy vss {0.15f*wire*cscale}
Cw_uyb uyb vss {0.15f*wire*cscale}
Cw_uq_b uq_b vss {0.15f*wire*cscale}
Cw_dy dy vss {0.15f*wire*cscale}
Cw_dyb dyb vss {0.15f*wire*cscale}
Cw_dq_b dq_b vss {0.15f*wire*cscale}
Cw_ud_b ud_b vss {0.15f*wire*cscale}
Cw_de1 de1 vss {0.15f*wire*cscale}
Cw_de2_b de2_b vss {0.15f*wire*cscale}
Cw_done done vss {0.15f*wire*cscale}
Cw_done_h done_h vss {0.15f*wire*cscale}
Cw_rst_up rst_up vss {0.15f*wire*cscale}
Cw_rst_up_b rst_up_b vss {0.15f*wire*cscale}
Cw_rst_dn rst_dn vss {0.15f*wire*cscale}
Cw_g_ref g_ref vss {0.15f*wire*cscale}
Cw_g_fb g_fb vss {0.15f*wire*cscale}
Cw_gr_b gr_b vss {0.15f*wire*cscale}
Cw_gf_b gf_b vss {0.15f*wire*cscale}
Cw_ga1 ga1 vss {0.15f*wire*cscale}
Cw_gb1 gb1 vss {0.15f*wire*cscale}
Cw_dr1 dr1 vss {0.15f*wire*cscale}
Cw_df1 df1 vss {0.15f*wire*cscale}
Cw_g_ref_d g_ref_d vss {0.15f*wire*cscale}
Cw_g_fb_d g_fb_d vss {0.15f*wire*cscale}
Cw_a1 a1 vss {0.15f*wire*cscale}
Cw_a2 a2 vss {0.15f*wire*cscale}
Cw_e1 e1 vss {0.15f*wire*cscale}
Cw_e2 e2 vss {0.15f*wire*cscale}
Cw_k1 k1 vss {0.15f*wire*cscale}
Cw_k2 k2 vss {0.15f*wire*cscale}
Cw_abo abo vss {0.15f*wire*cscale}
Cw_aeo aeo vss {0.15f*wire*cscale}
Cw_alo alo vss {0.15f*wire*cscale}
Cw_ok1 ok1 vss {0.15f*wire*cscale}
Cw_ok2 ok2 vss {0.15f*wire*cscale}
Cw_ok3 ok3 vss {0.15f*wire*cscale}
Cw_x_ok x_ok vss {0.15f*wire*cscale}
Cw_ok_b ok_b vss {0.15f*wire*cscale}
.ends pfd
