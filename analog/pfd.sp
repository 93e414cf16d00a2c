* pfd: reference buffer, select slot, phase-frequency detector, delay trim, arbiters, ref_ok
.subckt pfd vdd vss vreg ref_in tc clk_int fbdiv fb_p fb_n pre_p pre_n t1p t1n en_inj wide
+ band0 band1 band2 band3 band4 trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ ref_p ref_n sel_p sel_n up upb dn dnb bb early late ref_ok

* Logic gates are n 2 fins / p 3 fins unless a comment says why (a p-fin carries about 3/4 of an
* n-fin's current at 0.7 V). clk_int is not used: the slot is timed from the line's own edges and
* ref_ok is self-timed.

* reference buffer
* ref_p must have fb_p's edge at every band code. fb_p is stage 4 of the ring, driven by stage 3
* (pre_p/pre_n); both carry the band bank, and fb_p is loaded by the mux, the fb restorer and its
* route. The reference is therefore brought down to vreg and passed through a copy of stage 3 and
* a copy of stage 4, each with the same bank switched by the same code, and the same loads.
Nr1n r1 ref_in vss vss nmos_lvt nfin=2 nf=1 $ first inverter: small load on the 5 fF ref route
Nr1p r1 ref_in vdd vdd pmos_lvt nfin=3 nf=1 $ 2:3 for equal edges
Nr2n r2 r1 vss vss nmos_lvt nfin=2 nf=2 $ r2 = ref, drives the 12+16-fin level stage: 4 n-fins
Nr2p r2 r1 vdd vdd pmos_lvt nfin=3 nf=2 $ 6 p-fins, 2:3
Nr2tn r2t vdd r1 vss nmos_lvt nfin=2 nf=2 $ transmission gate: r2t = not ref, one gate delay like r2
Nr2tp r2t vss r1 vdd pmos_lvt nfin=3 nf=2 $ transmission gate, p half
Nlvpn lvl_p r2 vss vss nmos_lvt nfin=3 nf=4 $ level stage on vreg (lvl_p = not ref), half-size
Nlvpp lvl_p r2 vreg vreg pmos_lvt nfin=4 nf=4 $ so the copy of stage 3 sees a ring-like edge
Nlvnn lvl_n r2t vss vss nmos_lvt nfin=3 nf=4 $ lvl_n = ref, same
Nlvnp lvl_n r2t vreg vreg pmos_lvt nfin=4 nf=4 $ same
Nrep1 rep_p lvl_p vss vss nmos_lvt nfin=3 nf=8 $ copy of stage 3 (rep_p as pre_p): 24 n-fins
Nrep2 rep_p lvl_p vreg vreg pmos_lvt nfin=4 nf=8 $ 32 p-fins as the ring
Nrep3 rep_n lvl_n vss vss nmos_lvt nfin=3 nf=8 $ rep_n as pre_n
Nrep4 rep_n lvl_n vreg vreg pmos_lvt nfin=4 nf=8 $ as the ring
Nrep5 rep_n rep_p vreg vreg pmos_lvt nfin=4 nf=4 $ stage 3's cross-coupled pair, same size
Nrep6 rep_n rep_p vss vss nmos_lvt nfin=3 nf=4 $ pair
Nrep7 rep_p rep_n vreg vreg pmos_lvt nfin=4 nf=4 $ pair, other side
Nrep8 rep_p rep_n vss vss nmos_lvt nfin=3 nf=4 $ pair, other side
Nrpn ref_p rep_n vss vss nmos_lvt nfin=3 nf=8 $ copy of stage 4: ref_p as fb_p, 24 n-fins
Nrpp ref_p rep_n vreg vreg pmos_lvt nfin=4 nf=8 $ 32 p-fins
Nrnn ref_n rep_p vss vss nmos_lvt nfin=3 nf=8 $ ref_n as fb_n
Nrnp ref_n rep_p vreg vreg pmos_lvt nfin=4 nf=8 $ same
Nrxpp ref_n ref_p vreg vreg pmos_lvt nfin=4 nf=4 $ stage 4's cross-coupled pair
Nrxpn ref_n ref_p vss vss nmos_lvt nfin=3 nf=4 $ pair
Nrxnp ref_p ref_n vreg vreg pmos_lvt nfin=4 nf=4 $ pair, other side
Nrxnn ref_p ref_n vss vss nmos_lvt nfin=3 nf=4 $ pair, other side

* band bank copies on rep_p and rep_n (as on pre_p and pre_n in the ring) and on ref_p and ref_n
* (as on fb_p and fb_n)
Cb0_rep_p rep_p b0_rep_p {1*2.13f*cscale}
Cb1_rep_p rep_p b1_rep_p {2*2.13f*cscale}
Cb2_rep_p rep_p b2_rep_p {4*2.13f*cscale}
Cb3_rep_p rep_p b3_rep_p {8*2.13f*cscale}
Cb4_rep_p rep_p b4_rep_p {16*2.13f*cscale}
Nsw0_rep_p b0_rep_p band0 vss vss nmos_lvt nfin=2 nf=1 $ as the ring's bit 0 switch
Nsw1_rep_p b1_rep_p band1 vss vss nmos_lvt nfin=2 nf=2 $ bit 1
Nsw2_rep_p b2_rep_p band2 vss vss nmos_lvt nfin=2 nf=4 $ bit 2
Nsw3_rep_p b3_rep_p band3 vss vss nmos_lvt nfin=2 nf=8 $ bit 3
Nsw4_rep_p b4_rep_p band4 vss vss nmos_lvt nfin=2 nf=16 $ bit 4
Cb0_rep_n rep_n b0_rep_n {1*2.13f*cscale}
Cb1_rep_n rep_n b1_rep_n {2*2.13f*cscale}
Cb2_rep_n rep_n b2_rep_n {4*2.13f*cscale}
Cb3_rep_n rep_n b3_rep_n {8*2.13f*cscale}
Cb4_rep_n rep_n b4_rep_n {16*2.13f*cscale}
Nsw0_rep_n b0_rep_n band0 vss vss nmos_lvt nfin=2 nf=1 $ as the ring's bit 0 switch
Nsw1_rep_n b1_rep_n band1 vss vss nmos_lvt nfin=2 nf=2 $ bit 1
Nsw2_rep_n b2_rep_n band2 vss vss nmos_lvt nfin=2 nf=4 $ bit 2
Nsw3_rep_n b3_rep_n band3 vss vss nmos_lvt nfin=2 nf=8 $ bit 3
Nsw4_rep_n b4_rep_n band4 vss vss nmos_lvt nfin=2 nf=16 $ bit 4
Cb0_ref_p ref_p b0_ref_p {1*2.13f*cscale}
Cb1_ref_p ref_p b1_ref_p {2*2.13f*cscale}
Cb2_ref_p ref_p b2_ref_p {4*2.13f*cscale}
Cb3_ref_p ref_p b3_ref_p {8*2.13f*cscale}
Cb4_ref_p ref_p b4_ref_p {16*2.13f*cscale}
Nsw0_ref_p b0_ref_p band0 vss vss nmos_lvt nfin=2 nf=1 $ as the ring's bit 0 switch on fb
Nsw1_ref_p b1_ref_p band1 vss vss nmos_lvt nfin=2 nf=2 $ as the ring's bit 1 switch on fb
Nsw2_ref_p b2_ref_p band2 vss vss nmos_lvt nfin=2 nf=4 $ as the ring's bit 2 switch on fb
Nsw3_ref_p b3_ref_p band3 vss vss nmos_lvt nfin=2 nf=8 $ as the ring's bit 3 switch on fb
Nsw4_ref_p b4_ref_p band4 vss vss nmos_lvt nfin=2 nf=16 $ as the ring's bit 4 switch on fb
Cb0_ref_n ref_n b0_ref_n {1*2.13f*cscale}
Cb1_ref_n ref_n b1_ref_n {2*2.13f*cscale}
Cb2_ref_n ref_n b2_ref_n {4*2.13f*cscale}
Cb3_ref_n ref_n b3_ref_n {8*2.13f*cscale}
Cb4_ref_n ref_n b4_ref_n {16*2.13f*cscale}
Nsw0_ref_n b0_ref_n band0 vss vss nmos_lvt nfin=2 nf=1 $ as the ring's bit 0 switch on fb
Nsw1_ref_n b1_ref_n band1 vss vss nmos_lvt nfin=2 nf=2 $ as the ring's bit 1 switch on fb
Nsw2_ref_n b2_ref_n band2 vss vss nmos_lvt nfin=2 nf=4 $ as the ring's bit 2 switch on fb
Nsw3_ref_n b3_ref_n band3 vss vss nmos_lvt nfin=2 nf=8 $ as the ring's bit 3 switch on fb
Nsw4_ref_n b4_ref_n band4 vss vss nmos_lvt nfin=2 nf=16 $ as the ring's bit 4 switch on fb
* pre_p and pre_n reach this block over a 1 fF x wire route; rep_p and rep_n carry the same
Crt_rep_p rep_p vss {0.85f*wire*cscale}
Crt_rep_n rep_n vss {0.85f*wire*cscale}

* restorers
* Identical restorers bring a vreg-swing pair to vdd logic: ref and fb here, the select lines in
* the slot (for the fb window). The n-pair is driven by only 0.40-0.47 V, so it is 6x the
* cross-coupled p loads to win the fight. At 20 fins (12 before) the fb restorer also reads the short
* fb pulse of a reference about 40 ps early at N = 20 (fb_p then peaks at about 84% of vreg) within
* about 1 ps of its half-swing crossing; at 12 fins it read it 7.6 ps late (window bench, +40 ps).
Nqa1 qrn ref_p vss vss nmos_lvt nfin=4 nf=5 $ ref restorer pull-down, 20 fins: quick on a part swing (below)
Nqa2 qrp ref_n vss vss nmos_lvt nfin=4 nf=5 $ ref restorer pull-down, 20 fins
Nqa3 qrn qrp vdd vdd pmos_lvt nfin=2 nf=1 $ cross-coupled load, 2 fins: weak so the n-pair wins
Nqa4 qrp qrn vdd vdd pmos_lvt nfin=2 nf=1 $ cross-coupled load
Nqa5n ref_r qrn vss vss nmos_lvt nfin=3 nf=1 $ ref_r = ref restored, fans out to two gates
Nqa5p ref_r qrn vdd vdd pmos_lvt nfin=4 nf=1 $ 3:4
Nqa6n ref_nr qrp vss vss nmos_lvt nfin=3 nf=1 $ ref_nr: the same inverter as fb_nr, for symmetry
Nqa6p ref_nr qrp vdd vdd pmos_lvt nfin=4 nf=1 $ 3:4
Ndmn dmo ref_nr vss vss nmos_lvt nfin=2 nf=1 $ dummy load: the window-set NAND's gate on fb_nr
Ndmp dmo ref_nr vdd vdd pmos_lvt nfin=2 nf=1 $ dummy load (an inverter, so it has a DC path)
Nqb1 qfn fb_p vss vss nmos_lvt nfin=4 nf=5 $ fb restorer: identical to the ref restorer
Nqb2 qfp fb_n vss vss nmos_lvt nfin=4 nf=5 $ fb restorer
Nqb3 qfn qfp vdd vdd pmos_lvt nfin=2 nf=1 $ fb restorer load
Nqb4 qfp qfn vdd vdd pmos_lvt nfin=2 nf=1 $ fb restorer load
Nqb5n fb_r qfn vss vss nmos_lvt nfin=3 nf=1 $ fb_r = fb_p restored
Nqb5p fb_r qfn vdd vdd pmos_lvt nfin=4 nf=1 $ 3:4
Nqb6n fb_nr qfp vss vss nmos_lvt nfin=3 nf=1 $ fb_nr = fb_n restored (rises when fb_p falls): the window's set
Nqb6p fb_nr qfp vdd vdd pmos_lvt nfin=4 nf=1 $ 3:4

* delay trim (ref path) and its twin (fb path)
* ref_t = g_ref through two inverters; the inner node tr carries 127 equal units. A unit is a
* NAND2 of tr and its code line, two fingers of one fin a device (a single finger has twice the
* shared diffusion a finger and weighed 40% less at ss), whose output goes nowhere. Enabled, its
* output swings and the Miller charge loads tr; disabled, its output stays high. The charge comes
* from the rails, never from a code line, so a line's driver does not weigh its bit. Bit k is 2^k
* units (fingers of one NAND, each output stub with its own wire); the sign bit's 64 units are
* enabled while trim6 is low. Gate loads do not follow cscale, and the step stays within about 10%
* from ss to ff. The twin carries 64 units enabled and 63 disabled, as code 0 does.
* The trim and its twin are driven from the arbiters' latched edges (g_ref, g_fb): one edge a
* reference cycle, held until the clear. Driven from fb_r at the line rate, the twin's slow node
* never settled (9 ps ahead at 5 GHz) and, with the reference early, lost the line's short last
* pulse.
Nt1n tr g_ref vss vss nmos_lvt nfin=5 nf=1 $ driver, 5 fins: sets the step (about 0.2 ps) with the units
Nt1p tr g_ref vdd vdd pmos_lvt nfin=4 nf=2 $ 8 fins, about 2:3
Nt2n ref_t tr vss vss nmos_lvt nfin=2 nf=1 $ second inverter: ref_t = ref_r delayed
Nt2p ref_t tr vdd vdd pmos_lvt nfin=3 nf=1 $ 2:3
Ntu0a tu0 tr tx0 vss nmos_lvt nfin=1 nf=2 $ bit 0: 1 unit, two fingers of one fin each
Ntu0b tx0 trim0 vss vss nmos_lvt nfin=1 nf=2 $ NAND2 series n, gated by the code
Ntu0c tu0 tr vdd vdd pmos_lvt nfin=1 nf=2 $ NAND2 p on tr
Ntu0d tu0 trim0 vdd vdd pmos_lvt nfin=1 nf=2 $ NAND2 p on the code: holds the output high
Ntu1a tu1 tr tx1 vss nmos_lvt nfin=1 nf=4 $ bit 1: 2 units, two fingers of one fin each
Ntu1b tx1 trim1 vss vss nmos_lvt nfin=1 nf=4 $ NAND2 series n, gated by the code
Ntu1c tu1 tr vdd vdd pmos_lvt nfin=1 nf=4 $ NAND2 p on tr
Ntu1d tu1 trim1 vdd vdd pmos_lvt nfin=1 nf=4 $ NAND2 p on the code: holds the output high
Ntu2a tu2 tr tx2 vss nmos_lvt nfin=1 nf=8 $ bit 2: 4 units, two fingers of one fin each
Ntu2b tx2 trim2 vss vss nmos_lvt nfin=1 nf=8 $ NAND2 series n, gated by the code
Ntu2c tu2 tr vdd vdd pmos_lvt nfin=1 nf=8 $ NAND2 p on tr
Ntu2d tu2 trim2 vdd vdd pmos_lvt nfin=1 nf=8 $ NAND2 p on the code: holds the output high
Ntu3a tu3 tr tx3 vss nmos_lvt nfin=1 nf=16 $ bit 3: 8 units, two fingers of one fin each
Ntu3b tx3 trim3 vss vss nmos_lvt nfin=1 nf=16 $ NAND2 series n, gated by the code
Ntu3c tu3 tr vdd vdd pmos_lvt nfin=1 nf=16 $ NAND2 p on tr
Ntu3d tu3 trim3 vdd vdd pmos_lvt nfin=1 nf=16 $ NAND2 p on the code: holds the output high
Ntu4a tu4 tr tx4 vss nmos_lvt nfin=1 nf=32 $ bit 4: 16 units, two fingers of one fin each
Ntu4b tx4 trim4 vss vss nmos_lvt nfin=1 nf=32 $ NAND2 series n, gated by the code
Ntu4c tu4 tr vdd vdd pmos_lvt nfin=1 nf=32 $ NAND2 p on tr
Ntu4d tu4 trim4 vdd vdd pmos_lvt nfin=1 nf=32 $ NAND2 p on the code: holds the output high
Ntu5a tu5 tr tx5 vss nmos_lvt nfin=1 nf=64 $ bit 5: 32 units, two fingers of one fin each
Ntu5b tx5 trim5 vss vss nmos_lvt nfin=1 nf=64 $ NAND2 series n, gated by the code
Ntu5c tu5 tr vdd vdd pmos_lvt nfin=1 nf=64 $ NAND2 p on tr
Ntu5d tu5 trim5 vdd vdd pmos_lvt nfin=1 nf=64 $ NAND2 p on the code: holds the output high
Ntu6a tu6 tr tx6 vss nmos_lvt nfin=1 nf=128 $ sign: 64 units, enabled while trim6 is low
Ntu6b tx6 trim6b vss vss nmos_lvt nfin=1 nf=128 $ NAND2 series n, gated by the code
Ntu6c tu6 tr vdd vdd pmos_lvt nfin=1 nf=128 $ NAND2 p on tr
Ntu6d tu6 trim6b vdd vdd pmos_lvt nfin=1 nf=128 $ NAND2 p on the code: holds the output high
Nt6n trim6b trim6 vss vss nmos_lvt nfin=2 nf=2 $ trim6 inverter, 4 fins: drives 128 gates
Nt6p trim6b trim6 vdd vdd pmos_lvt nfin=3 nf=2 $ trim6 inverter, 6 fins
Nf1n fr g_fb vss vss nmos_lvt nfin=5 nf=1 $ fb twin of the trim driver
Nf1p fr g_fb vdd vdd pmos_lvt nfin=4 nf=2 $ fb twin
Nf2n fb_t fr vss vss nmos_lvt nfin=2 nf=1 $ fb twin
Nf2p fb_t fr vdd vdd pmos_lvt nfin=3 nf=1 $ fb twin
Nfu1a fu1 fr fx1 vss nmos_lvt nfin=1 nf=128 $ twin: 64 units enabled
Nfu1b fx1 vdd vss vss nmos_lvt nfin=1 nf=128 $ twin
Nfu1c fu1 fr vdd vdd pmos_lvt nfin=1 nf=128 $ twin
Nfu1d fu1 vdd vdd vdd pmos_lvt nfin=1 nf=128 $ twin (off)
Nfu0a fu0 fr fx0 vss nmos_lvt nfin=1 nf=126 $ twin: 63 units disabled
Nfu0b fx0 vss vss vss nmos_lvt nfin=1 nf=126 $ twin (off)
Nfu0c fu0 fr vdd vdd pmos_lvt nfin=1 nf=126 $ twin
Nfu0d fu0 vss vdd vdd pmos_lvt nfin=1 nf=126 $ twin

* enable and clear
* enok = en_inj and ref_ok; clr = fbdiv or not enok (holds the detector and the fb window clear);
* tc and enok arm the slot (the arming latch in the select slot)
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

* the arming latch's gates on pre_p (24 p-fins, 3 n-fins) and pre_n (18 n-fins, 8 p-fins), copied on
* rep_p and rep_n
Nrdp1 vreg rep_p vreg vreg pmos_lvt nfin=4 nf=6 $ gate load copy, 24 p-fins
Nrdp2 vss rep_p vss vss nmos_lvt nfin=3 nf=1 $ gate load copy, 3 n-fins
Nrdn1 vss rep_n vss vss nmos_lvt nfin=3 nf=6 $ gate load copy, 18 n-fins
Nrdn2 vreg rep_n vreg vreg pmos_lvt nfin=4 nf=2 $ gate load copy, 8 p-fins
* fb taps for the slot: fa_p = not fb_p, fa_n = not fb_n, inverters on vreg, each with its close
* edge (fb_p rising) through the larger device, so the slot closes sooner after the line's own edge
* than it opens after the falling one; the same inverters on ref_p and ref_n keep the two mux inputs'
* loads equal
Nfapn fa_p fb_p vss vss nmos_lvt nfin=3 nf=8 $ 24 n-fins: fa_p falls quickly as fb_p rises (the close)
Nfapp fa_p fb_p vreg vreg pmos_lvt nfin=4 nf=4 $ 16 p-fins: fa_p rises as fb_p falls (the open), about a stage delay into 72 gate fins
Nfann fa_n fb_n vss vss nmos_lvt nfin=3 nf=4 $ 12 n-fins: fa_n falls as fb_p falls (the open)
Nfanp fa_n fb_n vreg vreg pmos_lvt nfin=4 nf=8 $ 32 p-fins: fa_n rises quickly as fb_p rises (the close)
Nrapn ra_p ref_p vss vss nmos_lvt nfin=3 nf=8 $ load copy on ref_p, as Nfapn
Nrapp ra_p ref_p vreg vreg pmos_lvt nfin=4 nf=4 $ as Nfapp
Nrann ra_n ref_n vss vss nmos_lvt nfin=3 nf=4 $ load copy on ref_n, as Nfann
Nranp ra_n ref_n vreg vreg pmos_lvt nfin=4 nf=8 $ as Nfanp
* ra_p and ra_n carry the gates that fa_p and fa_n drive in the slot driver, so that each copy's
* input sees the same Miller charge as its fb tap
Nrlpn vss ra_p vss vss nmos_lvt nfin=3 nf=8 $ as Nsnd_1's gate on fa_p, 24 n-fins
Nrlpp vreg ra_p vreg vreg pmos_lvt nfin=4 nf=12 $ as Nsnu_1's gate on fa_p, 48 p-fins
Nrlnn vss ra_n vss vss nmos_lvt nfin=3 nf=8 $ as Nspd_1's gate on fa_n, 24 n-fins
Nrlnp vreg ra_n vreg vreg pmos_lvt nfin=4 nf=12 $ as Nspu_1's gate on fa_n, 48 p-fins
* select slot, timed by the line (R20, R21, R22, R32)
* sel_p = wq and (s1p or not fb_p) = wq and (t1n or fa_p), sel_n its complement: one complex gate
* each on vreg, every switching input an inverter tap of the line (fa on fb here, t1 on stage 1 in
* the ring) and every series pair two deep, so sel_p and sel_n switch together and their delay
* follows the line's stage delay. In the armed cycle the slot opens a tap and a driver delay after
* fb_p falls (about 20 ps after that edge has left stage 1 at N = 20) and closes after the later of
* s1p's fall (the injected edge has left stage 1) and fb_p's own rise (the line's own edge has
* reached the mux), so the mux goes back to fb with both inputs high: a reference that comes early
* is taken whole, a late one stalls the line in the slot, one earlier than the open injects at the
* open. The driver carries a share of the band bank on both select lines, so that the open moves
* later with the stage delay at N = 10 (half a stage after stage 1's exit needs 25 ps there). wq
* arms one slot and changes only while the slot's shape is low (the arming latch below). The select
* lines carry the mux's 8 enable gates (72 n-fins, 96 p-fins), their route and the band share; the
* series devices that are static at an edge are twice the switching ones.
Nsnd_1 sel_n fa_p ysn vss nmos_lvt nfin=3 nf=8 $ sel_n pull-down, open: fa_p rises as fb_p falls; 24 fins as a line stage
Nsnd_2 sel_n t1n ysn vss nmos_lvt nfin=3 nf=8 $ hold: t1n high (s1p high), 24 fins
Nsnd_w ysn wq vss vss nmos_lvt nfin=3 nf=16 $ in series: wq, static in the slot (gate at vreg), 48 fins
Nsnu_1 sel_n fa_p xsn vreg pmos_lvt nfin=4 nf=12 $ sel_n pull-up, close: fb_p has risen (fa_p falls), 48 fins
Nsnu_2 xsn t1n vreg vreg pmos_lvt nfin=4 nf=16 $ and s1p has fallen (t1n falls), 64 fins
Nsnu_w sel_n wq vreg vreg pmos_lvt nfin=4 nf=4 $ or disarmed (a reference so early that the injected pulse dies), 16 fins
Nspu_1 sel_p fa_n xsp vreg pmos_lvt nfin=4 nf=12 $ sel_p pull-up, open: fa_n falls as fb_p falls; 48 fins
Nspu_2 sel_p t1p xsp vreg pmos_lvt nfin=4 nf=10 $ hold: t1p low (s1p high), 40 fins (t1p's load as t1n's)
Nspu_w xsp wq_b vreg vreg pmos_lvt nfin=4 nf=16 $ in series: wq_b, static in the slot, 64 fins
Nspd_1 sel_p fa_n ysp vss nmos_lvt nfin=3 nf=8 $ sel_p pull-down, close: fb_p has risen (fa_n rises), 24 fins
Nspd_2 ysp t1p vss vss nmos_lvt nfin=3 nf=16 $ and s1p has fallen (t1p rises), 48 fins
Nspd_w sel_p wq_b vss vss nmos_lvt nfin=3 nf=4 $ or disarmed, 12 fins
Nsxpn sel_n sel_p vss vss nmos_lvt nfin=3 nf=1 $ cross-coupled pair: sel_p and sel_n cross together
Nsxpp sel_n sel_p vreg vreg pmos_lvt nfin=4 nf=1 $ pair, small against the driver
Nsxnn sel_p sel_n vss vss nmos_lvt nfin=3 nf=1 $ pair, other side
Nsxnp sel_p sel_n vreg vreg pmos_lvt nfin=4 nf=1 $ pair, other side
* band share: 1.5 fF a code unit on each select line, switched as the ring's bank: at N = 10 (codes
* 12-30) it keeps the open at least 25 ps after stage 1's exit, at N = 20 (codes 3-10) open-before
* stays over 52.5 ps (window and loop benches)
Cbs0_p sel_p bs0_p {1*1.5f*cscale}
Cbs1_p sel_p bs1_p {2*1.5f*cscale}
Cbs2_p sel_p bs2_p {4*1.5f*cscale}
Cbs3_p sel_p bs3_p {8*1.5f*cscale}
Cbs4_p sel_p bs4_p {16*1.5f*cscale}
Nbs0_p bs0_p band0 vss vss nmos_lvt nfin=1 nf=1 $ band share switch, bit 0
Nbs1_p bs1_p band1 vss vss nmos_lvt nfin=1 nf=2 $ bit 1
Nbs2_p bs2_p band2 vss vss nmos_lvt nfin=1 nf=4 $ bit 2
Nbs3_p bs3_p band3 vss vss nmos_lvt nfin=1 nf=8 $ bit 3
Nbs4_p bs4_p band4 vss vss nmos_lvt nfin=1 nf=16 $ bit 4
Cbs0_n sel_n bs0_n {1*1.5f*cscale}
Cbs1_n sel_n bs1_n {2*1.5f*cscale}
Cbs2_n sel_n bs2_n {4*1.5f*cscale}
Cbs3_n sel_n bs3_n {8*1.5f*cscale}
Cbs4_n sel_n bs4_n {16*1.5f*cscale}
Nbs0_n bs0_n band0 vss vss nmos_lvt nfin=1 nf=1 $ band share switch, bit 0
Nbs1_n bs1_n band1 vss vss nmos_lvt nfin=1 nf=2 $ bit 1
Nbs2_n bs2_n band2 vss vss nmos_lvt nfin=1 nf=4 $ bit 2
Nbs3_n bs3_n band3 vss vss nmos_lvt nfin=1 nf=8 $ bit 3
Nbs4_n bs4_n band4 vss vss nmos_lvt nfin=1 nf=16 $ bit 4
* arming latch on vreg, clocked by stage 3: wq follows d = tc and enok and not od while pre_p is
* low, from two stage delays after the previous cycle's stage-1 exit (that cycle's slot shape has
* closed) to two stage delays after the armed cycle's (this slot has opened), so it changes only
* while the shape is low and is timed by the line as the driver is. tc rises about half a line
* period before that window and falls within the slot. Clocked inverters, one for wq and one for
* wq_b, with a weak pair; wq on vreg levels drives the driver's series devices.
Ntcb1 tcb tc tcb1 vss nmos_lvt nfin=2 nf=1 $ tcb = NAND2(tc, enok) on vdd
Ntcb2 tcb1 enok vss vss nmos_lvt nfin=2 nf=1 $ NAND2
Ntcb3 tcb tc vdd vdd pmos_lvt nfin=2 nf=1 $ NAND2 p
Ntcb4 tcb enok vdd vdd pmos_lvt nfin=2 nf=1 $ NAND2 p
Ntcen tce tcb vss vss nmos_lvt nfin=2 nf=1 $ tce = tc and enok
Ntcep tce tcb vdd vdd pmos_lvt nfin=3 nf=1 $ 2:3
* one slot an arming: od (opened, taken while pre_p is high) disarms the latch once the slot has
* opened, so a reference early enough to inject at the open (which brings the next pre_p low
* phase forward by up to 60 ps, before tc has fallen) cannot arm a second slot; opened clears while
* fbdiv is high, and od with it at the next pre_p high phase
Nodp1 od1 pre_n vreg vreg pmos_lvt nfin=4 nf=2 $ od_b = not opened while pre_p is high (pre_n low); 8 fins in series overpower the 1-fin keeper
Nodp2 od_b opened od1 vreg pmos_lvt nfin=4 nf=2 $ clocked inverter, 8 fins
Nodn1 od_b opened od2 vss nmos_lvt nfin=3 nf=1 $ 3 fins in series against the keeper
Nodn2 od2 pre_p vss vss nmos_lvt nfin=3 nf=1 $ same
Nodkp od_b odk vreg vreg pmos_lvt nfin=1 nf=1 $ weak keeper: odk = not od_b feeds back
Nodkn od_b odk vss vss nmos_lvt nfin=1 nf=1 $ weak keeper
Nodin odk od_b vss vss nmos_lvt nfin=1 nf=1 $ keeper's inverter
Nodip odk od_b vreg vreg pmos_lvt nfin=1 nf=1 $ keeper's inverter
Nddb1 d_b tce dd1 vss nmos_lvt nfin=3 nf=1 $ d_b = NAND2(tce, od_b) on vreg: the latch's data
Nddb2 dd1 od_b vss vss nmos_lvt nfin=3 nf=1 $ NAND2
Nddb3 d_b tce vreg vreg pmos_lvt nfin=2 nf=1 $ NAND2 p (tce on vdd turns it fully off)
Nddb4 d_b od_b vreg vreg pmos_lvt nfin=2 nf=1 $ NAND2 p
Nddn d d_b vss vss nmos_lvt nfin=2 nf=1 $ d = tc and enok and not od
Nddp d d_b vreg vreg pmos_lvt nfin=3 nf=1 $ 2:3
Nlwp1 lw1 pre_p vreg vreg pmos_lvt nfin=4 nf=2 $ wq pull-up while pre_p is low and d_b low, 8 fins in series
Nlwp2 wq d_b lw1 vreg pmos_lvt nfin=4 nf=2 $ 8 fins
Nlwn1 wq d_b lw2 vss nmos_lvt nfin=3 nf=4 $ wq pull-down (the disarm) while pre_n is high and d_b high, 12 fins:
* the disarm must land before fb_p falls again; a reference 40 ps early shortens fb_p's high pulse to about
* 45 ps, and at 6 fins wq fell 34 ps after fb_p at ss and the slot opened a second time (window bench)
Nlwn2 lw2 pre_n vss vss nmos_lvt nfin=3 nf=4 $ 12 fins
Nlbp1 lb1 pre_p vreg vreg pmos_lvt nfin=4 nf=4 $ wq_b: the same clocked inverter on d; its disarm side (wq_b up) 16 fins
Nlbp2 wq_b d lb1 vreg pmos_lvt nfin=4 nf=4 $ 16 fins, as Nlbp1
Nlbn1 wq_b d lb2 vss nmos_lvt nfin=3 nf=2 $ same
Nlbn2 lb2 pre_n vss vss nmos_lvt nfin=3 nf=2 $ same
Nlkp1 wq wq_b vreg vreg pmos_lvt nfin=1 nf=1 $ weak pair: holds wq and wq_b while pre_p is high
Nlkn1 wq wq_b vss vss nmos_lvt nfin=1 nf=1 $ weak pair
Nlkp2 wq_b wq vreg vreg pmos_lvt nfin=1 nf=1 $ weak pair, other side
Nlkn2 wq_b wq vss vss nmos_lvt nfin=1 nf=1 $ weak pair, other side
* the fb window's set: the arming restored to vdd, and fb_p low (set_b low while both hold). The
* window opens half a line period before the line's own edge, so a reference that comes before the
* slot opens still reaches the arbiters and the detector at its own time
Nqs1 qsn wq vss vss nmos_lvt nfin=4 nf=3 $ restorer pull-down, 12 fins as the others
Nqs2 qsp wq_b vss vss nmos_lvt nfin=4 nf=3 $ restorer pull-down
Nqs3 qsn qsp vdd vdd pmos_lvt nfin=2 nf=1 $ cross-coupled load, weak
Nqs4 qsp qsn vdd vdd pmos_lvt nfin=2 nf=1 $ cross-coupled load
Nqs5n sel_r qsn vss vss nmos_lvt nfin=2 nf=1 $ sel_r = armed, restored
Nqs5p sel_r qsn vdd vdd pmos_lvt nfin=3 nf=1 $ 2:3
Nqs6n set_b sel_r qs6 vss nmos_lvt nfin=2 nf=1 $ set_b = NAND2(sel_r, fb_nr): armed and fb_p low, so
Nqs6m qs6 fb_nr vss vss nmos_lvt nfin=2 nf=1 $ the window never opens on fb_p's high level
Nqs6p set_b sel_r vdd vdd pmos_lvt nfin=2 nf=1 $ NAND2 p
Nqs6q set_b fb_nr vdd vdd pmos_lvt nfin=2 nf=1 $ NAND2 p

* fb window: opened = set with the arming, cleared by clr; held through the slot's close
Nop1 opened set_b op1 vss nmos_lvt nfin=2 nf=2 $ NAND2 set_b, opened_h: 4 fins, opened starts an early g_ref
Nop2 op1 opened_h vss vss nmos_lvt nfin=2 nf=2 $ NAND2
Nop3 opened set_b vdd vdd pmos_lvt nfin=3 nf=2 $ NAND2 p, 6 fins
Nop4 opened opened_h vdd vdd pmos_lvt nfin=3 nf=2 $ NAND2 p
Noh1 opened_h opened oh1 vss nmos_lvt nfin=2 nf=1 $ NAND2 opened, clr_b
Noh2 oh1 clr_b vss vss nmos_lvt nfin=2 nf=1 $ NAND2
Noh3 opened_h opened vdd vdd pmos_lvt nfin=3 nf=1 $ NAND2 p
Noh4 opened_h clr_b vdd vdd pmos_lvt nfin=3 nf=1 $ NAND2 p

* phase-frequency detector
* Each side is an edge-triggered set flip-flop (D = 1): y is precharged while the clock is low and
* reset is off; the clock's rising edge then pulls q_b low. Reset pulls y low and holds q_b high; the
* flop needs a clock-low phase after reset before it can set, so it takes edges, never levels.
* Weak keepers hold y low after reset and q_b either way, through the ns that they may float
* (leakage at 105 C); the strong paths overpower them.
Nuy1 uy1 ref_t vdd vdd pmos_lvt nfin=4 nf=1 $ precharge (clock low), 4 fins: at 2 the pair hardly beat the keeper at ss
Nuy2 uy rst_up uy1 vdd pmos_lvt nfin=4 nf=1 $ precharge blocked during reset, 4 fins as Nuy1
Nuy3 uy rst_up vss vss nmos_lvt nfin=2 nf=1 $ reset pulls y low
Nuyk uy uyb vss vss nmos_lvt nfin=1 nf=1 $ keeper: holds y low after reset (the precharge overpowers it)
Nuyin uyb uy vss vss nmos_lvt nfin=1 nf=1 $ y's sense inverter for the keeper, minimum
Nuyip uyb uy vdd vdd pmos_lvt nfin=1 nf=1 $ y's sense inverter
Nuq1 uq_b uy vdd vdd pmos_lvt nfin=2 nf=1 $ q_b pulled up while y is low
Nuq2 uq_b ref_t uq2 vss nmos_lvt nfin=3 nf=1 $ clock's rising edge pulls q_b low (y high)
Nuq3 uq2 uy vss vss nmos_lvt nfin=3 nf=1 $ series with the clock device
Nuqk uq_b ua vdd vdd pmos_lvt nfin=1 nf=1 $ keeper: holds q_b high while up is low (weak)
Nuqkn uq_b ua vss vss nmos_lvt nfin=1 nf=1 $ keeper: holds q_b low while up is high (weak)
* output stage: up = not q_b through a pass gate and an inverter, upb = q_b through two inverters,
* so up and upb (dn and dnb) are complements of equal delay, both from the flop's own q_b; the
* pump's own inverters set where each pair's gates cross. The reset gates and the keepers take ua and
* da, a gate before up and dn, so up and dn carry only the pump's pins (6 fins each) and their wire.
Nuan ua uq_b vss vss nmos_lvt nfin=3 nf=1 $ ua = not q_b: the reset gates, the keepers and upb's driver; 3:4, as at 2:3 upb came 3 ps after up
Nuap ua uq_b vdd vdd pmos_lvt nfin=4 nf=1 $ 3:4
Nutn ut vdd uq_b vss nmos_lvt nfin=2 nf=1 $ ut = q_b through a pass gate, about one gate delay
Nutp ut vss uq_b vdd pmos_lvt nfin=3 nf=1 $ pass gate, p half
Nudmn udm ut vss vss nmos_lvt nfin=3 nf=1 $ dummy load on ut: about the reset gates' and keepers' fins on ua
Nudmp udm ut vdd vdd pmos_lvt nfin=5 nf=1 $ dummy load (an inverter, so it has a DC path)
Nuon up ut vss vss nmos_lvt nfin=3 nf=1 $ up = not ut; drives one 6-fin inverter in the pump
Nuop up ut vdd vdd pmos_lvt nfin=4 nf=1 $ 3:4
Nubn upb ua vss vss nmos_lvt nfin=3 nf=1 $ upb = not ua: the same inverter as up's, so up and upb are
Nubp upb ua vdd vdd pmos_lvt nfin=4 nf=1 $ complements of equal delay from the flop's q_b
Ndy1 dy1 fb_t vdd vdd pmos_lvt nfin=4 nf=1 $ dn side: same flop, clocked by fb_t
Ndy2 dy rst_dn dy1 vdd pmos_lvt nfin=4 nf=1 $ same
Ndy3 dy rst_dn vss vss nmos_lvt nfin=2 nf=1 $ same
Ndyk dy dyb vss vss nmos_lvt nfin=1 nf=1 $ same keeper
Ndyin dyb dy vss vss nmos_lvt nfin=1 nf=1 $ same sense inverter
Ndyip dyb dy vdd vdd pmos_lvt nfin=1 nf=1 $ same sense inverter
Ndq1 dq_b dy vdd vdd pmos_lvt nfin=2 nf=1 $ same
Ndq2 dq_b fb_t dq2 vss nmos_lvt nfin=3 nf=1 $ same
Ndq3 dq2 dy vss vss nmos_lvt nfin=3 nf=1 $ same
Ndqk dq_b da vdd vdd pmos_lvt nfin=1 nf=1 $ same keeper
Ndqkn dq_b da vss vss nmos_lvt nfin=1 nf=1 $ same keeper
Ndan da dq_b vss vss nmos_lvt nfin=3 nf=1 $ da = not q_b, as ua
Ndap da dq_b vdd vdd pmos_lvt nfin=4 nf=1 $ as Nuap
Ndtn dt vdd dq_b vss nmos_lvt nfin=2 nf=1 $ dt = q_b through a pass gate, as ut
Ndtp dt vss dq_b vdd pmos_lvt nfin=3 nf=1 $ as Nutp
Nddmn ddm dt vss vss nmos_lvt nfin=3 nf=1 $ dummy load on dt, as on ut
Nddmp ddm dt vdd vdd pmos_lvt nfin=5 nf=1 $ dummy load
Ndon dn dt vss vss nmos_lvt nfin=3 nf=1 $ dn = not dt, as up
Ndop dn dt vdd vdd pmos_lvt nfin=4 nf=1 $ 3:4
Ndbn dnb da vss vss nmos_lvt nfin=3 nf=1 $ dnb = not da, as upb
Ndbp dnb da vdd vdd pmos_lvt nfin=4 nf=1 $ 3:4

* reset
* done is set by up and dn together after a few gate delays (an overlap of at least 25 ps keeps the
* pump out of its dead zone), or by either one alone for longer than any pulse of the capture
* range (about 0.25 ns at tt), and held until clr; rst_up = done or clr; rst_dn = rst_up or not opened.
* The timeout ends the lone dn pulse that a lost reference leaves (fb came, ref never will).
Nad1 ud_b ua ad1 vss nmos_lvt nfin=2 nf=1 $ NAND2 ua, da (up and dn a gate early)
Nad2 ad1 da vss vss nmos_lvt nfin=2 nf=1 $ NAND2
Nad3 ud_b ua vdd vdd pmos_lvt nfin=2 nf=1 $ NAND2 p
Nad4 ud_b da vdd vdd pmos_lvt nfin=2 nf=1 $ NAND2 p
Nde1n de1 ud_b vss vss nmos_lvt nfin=1 nf=1 $ reset delay: two minimum inverters (the latch and
* the reset gates add the rest of the overlap)
Nde1p de1 ud_b vdd vdd pmos_lvt nfin=1 nf=1 $ reset delay
Nde2n de2_b de1 vss vss nmos_lvt nfin=1 nf=1 $ reset delay
Nde2p de2_b de1 vdd vdd pmos_lvt nfin=1 nf=1 $ reset delay
Nto1 any_b ua vss vss nmos_lvt nfin=1 nf=1 $ NOR2 ua, da: any_b low while either is on, minimum
Nto2 any_b da vss vss nmos_lvt nfin=1 nf=1 $ NOR2
Nto3 to1 ua vdd vdd pmos_lvt nfin=2 nf=1 $ NOR2 series p
Nto4 any_b da to1 vdd pmos_lvt nfin=2 nf=1 $ NOR2 series p
Nto5 tz1 any_b vdd vdd pmos_lvt nfin=1 nf=1 $ timeout: two series single fins charge Cto slowly
Nto6 tz any_b tz1 vdd pmos_lvt nfin=1 nf=1 $ timeout, second series fin
Nto7 tz any_b vss vss nmos_lvt nfin=2 nf=1 $ timeout reset: empties Cto at once when both are off
Cto tz vss {8f*cscale}
Nto8 to_b tz vss vss nmos_lvt nfin=1 nf=1 $ to_b falls when tz passes its threshold, minimum
Nto9 to_b tz vdd vdd pmos_lvt nfin=1 nf=1 $ timeout inverter
Ndo1 done de2_b dq1 vss nmos_lvt nfin=2 nf=1 $ done = NAND3(de2_b, to_b, done_h): set latch
Ndo1t dq1 to_b dq1t vss nmos_lvt nfin=2 nf=1 $ NAND3
Ndo2 dq1t done_h vss vss nmos_lvt nfin=2 nf=1 $ NAND3
Ndo3 done de2_b vdd vdd pmos_lvt nfin=3 nf=1 $ NAND3 p
Ndo3t done to_b vdd vdd pmos_lvt nfin=3 nf=1 $ NAND3 p
Ndo4 done done_h vdd vdd pmos_lvt nfin=3 nf=1 $ NAND3 p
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

* arbiters on the restored mux-input edges (before the trim)
* g_ref = opened and (ref_r or g_ref), g_fb the same with fb_r: each goes high on its edge once the
* slot has opened and holds until the window clears, so the decision stands after fb_p falls again.
* Each is an OAI21 (g_b = not(opened and (x or g))) and an inverter.
* Each arbiter is a mutual-exclusion pair of NAND2 (symmetric, not a flip-flop).
* bb = 1: ref first (fb - ref > 0). early = 1: fb + w before ref. late = 1: ref + w before fb.
Nga1 gr_b opened ga1 vss nmos_lvt nfin=2 nf=1 $ OAI21: opened in series with (ref_r or g_ref)
Nga2 ga1 ref_r vss vss nmos_lvt nfin=2 nf=1 $ OAI21
Nga2h ga1 g_ref vss vss nmos_lvt nfin=2 nf=1 $ OAI21 hold path
Nga3 gr_b opened vdd vdd pmos_lvt nfin=2 nf=1 $ OAI21 p
Nga4 gr_b ref_r ga4 vdd pmos_lvt nfin=3 nf=1 $ OAI21 p, series pair 3 fins
Nga4h ga4 g_ref vdd vdd pmos_lvt nfin=3 nf=1 $ OAI21 p, series pair
Nga5 g_ref gr_b vss vss nmos_lvt nfin=2 nf=2 $ inverter, 4 fins: drives the trim and the arbiters
Nga6 g_ref gr_b vdd vdd pmos_lvt nfin=3 nf=2 $ inverter, 6 fins
Ngb1 gf_b opened gb1 vss nmos_lvt nfin=2 nf=1 $ the same on the fb side
Ngb2 gb1 fb_r vss vss nmos_lvt nfin=2 nf=1 $ OAI21
Ngb2h gb1 g_fb vss vss nmos_lvt nfin=2 nf=1 $ OAI21 hold path
Ngb3 gf_b opened vdd vdd pmos_lvt nfin=2 nf=1 $ OAI21 p
Ngb4 gf_b fb_r gb4 vdd pmos_lvt nfin=3 nf=1 $ OAI21 p
Ngb4h gb4 g_fb vdd vdd pmos_lvt nfin=3 nf=1 $ OAI21 p
Ngb5 g_fb gf_b vss vss nmos_lvt nfin=2 nf=2 $ inverter, 4 fins: drives the twin and the arbiters
Ngb6 g_fb gf_b vdd vdd pmos_lvt nfin=3 nf=2 $ inverter, 6 fins
* window delays w: two minimum inverters, each output loaded by the gates of a dummy inverter
* (whose output goes nowhere) and by a capacitor that an n-switch grounds while wide is high
* (w about 20 ps, and about 40 ps with wide)
Ndr1n dr1 g_ref vss vss nmos_lvt nfin=1 nf=1 $ window delay, minimum inverter
Ndr1p dr1 g_ref vdd vdd pmos_lvt nfin=1 nf=1 $ window delay
Nwr1n wlr1 dr1 vss vss nmos_lvt nfin=2 nf=1 $ gate load, sets w narrow
Nwr1p wlr1 dr1 vdd vdd pmos_lvt nfin=2 nf=1 $ gate load
Cwr1 dr1 wsr1 {1.8f*cscale}
Nwsr1 wsr1 wide vss vss nmos_lvt nfin=2 nf=1 $ wide switch, RC far below w
Ndr2n g_ref_d dr1 vss vss nmos_lvt nfin=1 nf=1 $ window delay, minimum inverter
Ndr2p g_ref_d dr1 vdd vdd pmos_lvt nfin=1 nf=1 $ window delay
Nwr2n wlr2 g_ref_d vss vss nmos_lvt nfin=2 nf=1 $ gate load, sets w narrow
Nwr2p wlr2 g_ref_d vdd vdd pmos_lvt nfin=2 nf=1 $ gate load
Cwr2 g_ref_d wsr2 {1.8f*cscale}
Nwsr2 wsr2 wide vss vss nmos_lvt nfin=2 nf=1 $ wide switch, RC far below w
Ndf1n df1 g_fb vss vss nmos_lvt nfin=1 nf=1 $ window delay, minimum inverter
Ndf1p df1 g_fb vdd vdd pmos_lvt nfin=1 nf=1 $ window delay
Nwf1n wlf1 df1 vss vss nmos_lvt nfin=2 nf=1 $ gate load, sets w narrow
Nwf1p wlf1 df1 vdd vdd pmos_lvt nfin=2 nf=1 $ gate load
Cwf1 df1 wsf1 {1.8f*cscale}
Nwsf1 wsf1 wide vss vss nmos_lvt nfin=2 nf=1 $ wide switch, RC far below w
Ndf2n g_fb_d df1 vss vss nmos_lvt nfin=1 nf=1 $ window delay, minimum inverter
Ndf2p g_fb_d df1 vdd vdd pmos_lvt nfin=1 nf=1 $ window delay
Nwf2n wlf2 g_fb_d vss vss nmos_lvt nfin=2 nf=1 $ gate load, sets w narrow
Nwf2p wlf2 g_fb_d vdd vdd pmos_lvt nfin=2 nf=1 $ gate load
Cwf2 g_fb_d wsf2 {1.8f*cscale}
Nwsf2 wsf2 wide vss vss nmos_lvt nfin=2 nf=1 $ wide switch, RC far below w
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

* missing-edge detector
* Every edge of ref (both ways) recharges x_ok to vdd through one of two p-stacks for about 50 ps;
* R_ok discharges it. ref_ok = x_ok above the inverter threshold. R_ok*C_ok*ln2 = 4 ns nominal:
* 2.6 ns at ff (passives -20%) stays above the 2 ns half-period, 5.8 ns at ss (+20%) stays within
* two reference periods.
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

* wire loads of the inner nets
Cw_r1 r1 vss {0.15f*wire*cscale}
Cw_r2 r2 vss {0.15f*wire*cscale}
Cw_r2t r2t vss {0.15f*wire*cscale}
Cw_lvl_p lvl_p vss {0.15f*wire*cscale}
Cw_lvl_n lvl_n vss {0.15f*wire*cscale}
Cw_rep_p rep_p vss {0.15f*wire*cscale}
Cw_rep_n rep_n vss {0.15f*wire*cscale}
Cw_b0_ref_p b0_ref_p vss {0.15f*wire*cscale}
Cw_b1_ref_p b1_ref_p vss {0.15f*wire*cscale}
Cw_b2_ref_p b2_ref_p vss {0.15f*wire*cscale}
Cw_b3_ref_p b3_ref_p vss {0.15f*wire*cscale}
Cw_b4_ref_p b4_ref_p vss {0.15f*wire*cscale}
Cw_b0_ref_n b0_ref_n vss {0.15f*wire*cscale}
Cw_b1_ref_n b1_ref_n vss {0.15f*wire*cscale}
Cw_b2_ref_n b2_ref_n vss {0.15f*wire*cscale}
Cw_b3_ref_n b3_ref_n vss {0.15f*wire*cscale}
Cw_b4_ref_n b4_ref_n vss {0.15f*wire*cscale}
Cw_b0_rep_p b0_rep_p vss {0.15f*wire*cscale}
Cw_b1_rep_p b1_rep_p vss {0.15f*wire*cscale}
Cw_b2_rep_p b2_rep_p vss {0.15f*wire*cscale}
Cw_b3_rep_p b3_rep_p vss {0.15f*wire*cscale}
Cw_b4_rep_p b4_rep_p vss {0.15f*wire*cscale}
Cw_b0_rep_n b0_rep_n vss {0.15f*wire*cscale}
Cw_b1_rep_n b1_rep_n vss {0.15f*wire*cscale}
Cw_b2_rep_n b2_rep_n vss {0.15f*wire*cscale}
Cw_b3_rep_n b3_rep_n vss {0.15f*wire*cscale}
Cw_b4_rep_n b4_rep_n vss {0.15f*wire*cscale}
Cw_qrn qrn vss {0.15f*wire*cscale}
Cw_qrp qrp vss {0.15f*wire*cscale}
Cw_qfn qfn vss {0.15f*wire*cscale}
Cw_qfp qfp vss {0.15f*wire*cscale}
Cw_ref_r ref_r vss {0.15f*wire*cscale}
Cw_fb_r fb_r vss {0.15f*wire*cscale}
Cw_tr tr vss {0.15f*wire*cscale}
Cw_fr fr vss {0.15f*wire*cscale}
Cw_ref_t ref_t vss {0.15f*wire*cscale}
Cw_fb_t fb_t vss {0.15f*wire*cscale}
Cw_trim6b trim6b vss {0.15f*wire*cscale}
Cw_tu0 tu0 vss {1*0.15f*wire*cscale}
Cw_tu1 tu1 vss {2*0.15f*wire*cscale}
Cw_tu2 tu2 vss {4*0.15f*wire*cscale}
Cw_tu3 tu3 vss {8*0.15f*wire*cscale}
Cw_tu4 tu4 vss {16*0.15f*wire*cscale}
Cw_tu5 tu5 vss {32*0.15f*wire*cscale}
Cw_tu6 tu6 vss {64*0.15f*wire*cscale}
Cw_fu1 fu1 vss {64*0.15f*wire*cscale}
Cw_tx0 tx0 vss {1*0.15f*wire*cscale}
Cw_tx1 tx1 vss {2*0.15f*wire*cscale}
Cw_tx2 tx2 vss {4*0.15f*wire*cscale}
Cw_tx3 tx3 vss {8*0.15f*wire*cscale}
Cw_tx4 tx4 vss {16*0.15f*wire*cscale}
Cw_tx5 tx5 vss {32*0.15f*wire*cscale}
Cw_tx6 tx6 vss {64*0.15f*wire*cscale}
Cw_fx1 fx1 vss {64*0.15f*wire*cscale}
Cw_fx0 fx0 vss {63*0.15f*wire*cscale}
Cw_fu0 fu0 vss {63*0.15f*wire*cscale}
Cw_enok enok vss {0.15f*wire*cscale}
Cw_enok_b enok_b vss {0.15f*wire*cscale}
Cw_clr clr vss {0.15f*wire*cscale}
Cw_clr_b clr_b vss {0.15f*wire*cscale}
Cw_set_b set_b vss {0.15f*wire*cscale}
Cw_opened opened vss {0.15f*wire*cscale}
Cw_opened_h opened_h vss {0.15f*wire*cscale}
Cw_uy uy vss {0.15f*wire*cscale}
Cw_uyb uyb vss {0.15f*wire*cscale}
Cw_uq_b uq_b vss {0.15f*wire*cscale}
Cw_dy dy vss {0.15f*wire*cscale}
Cw_dyb dyb vss {0.15f*wire*cscale}
Cw_dq_b dq_b vss {0.15f*wire*cscale}
Cw_ua ua vss {0.15f*wire*cscale}
Cw_ut ut vss {0.15f*wire*cscale}
Cw_da da vss {0.15f*wire*cscale}
Cw_dt dt vss {0.15f*wire*cscale}
Cw_udm udm vss {0.15f*wire*cscale}
Cw_ddm ddm vss {0.15f*wire*cscale}
Cw_ud_b ud_b vss {0.15f*wire*cscale}
Cw_de1 de1 vss {0.15f*wire*cscale}
Cw_de2_b de2_b vss {0.15f*wire*cscale}
Cw_any_b any_b vss {0.15f*wire*cscale}
Cw_tz tz vss {0.15f*wire*cscale}
Cw_to_b to_b vss {0.15f*wire*cscale}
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
Cw_wlr1 wlr1 vss {0.15f*wire*cscale}
Cw_wlr2 wlr2 vss {0.15f*wire*cscale}
Cw_wlf1 wlf1 vss {0.15f*wire*cscale}
Cw_wlf2 wlf2 vss {0.15f*wire*cscale}
Cw_wsr1 wsr1 vss {0.15f*wire*cscale}
Cw_wsr2 wsr2 vss {0.15f*wire*cscale}
Cw_wsf1 wsf1 vss {0.15f*wire*cscale}
Cw_wsf2 wsf2 vss {0.15f*wire*cscale}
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
* series-stack nodes
Cw_ab1 ab1 vss {0.15f*wire*cscale}
Cw_ab2 ab2 vss {0.15f*wire*cscale}
Cw_ad1 ad1 vss {0.15f*wire*cscale}
Cw_ae1 ae1 vss {0.15f*wire*cscale}
Cw_ae2 ae2 vss {0.15f*wire*cscale}
Cw_al1 al1 vss {0.15f*wire*cscale}
Cw_al2 al2 vss {0.15f*wire*cscale}
Cw_cl1 cl1 vss {0.15f*wire*cscale}
Cw_dh1 dh1 vss {0.15f*wire*cscale}
Cw_dq1 dq1 vss {0.15f*wire*cscale}
Cw_dq1t dq1t vss {0.15f*wire*cscale}
Cw_dq2 dq2 vss {0.15f*wire*cscale}
Cw_dy1 dy1 vss {0.15f*wire*cscale}
Cw_ek1 ek1 vss {0.15f*wire*cscale}
Cw_ga4 ga4 vss {0.15f*wire*cscale}
Cw_gb4 gb4 vss {0.15f*wire*cscale}
Cw_oh1 oh1 vss {0.15f*wire*cscale}
Cw_okf okf vss {0.15f*wire*cscale}
Cw_okr okr vss {0.15f*wire*cscale}
Cw_op1 op1 vss {0.15f*wire*cscale}
Cw_rd1 rd1 vss {0.15f*wire*cscale}
Cw_ru1 ru1 vss {0.15f*wire*cscale}
Cw_to1 to1 vss {0.15f*wire*cscale}
Cw_tz1 tz1 vss {0.15f*wire*cscale}
Cw_uq2 uq2 vss {0.15f*wire*cscale}
Cw_uy1 uy1 vss {0.15f*wire*cscale}
* wire loads of the select slot's nets
* wire loads of the select slot's nets
Cw_bs0_n bs0_n vss {0.15f*wire*cscale}
Cw_bs0_p bs0_p vss {0.15f*wire*cscale}
Cw_bs1_n bs1_n vss {0.15f*wire*cscale}
Cw_bs1_p bs1_p vss {0.15f*wire*cscale}
Cw_bs2_n bs2_n vss {0.15f*wire*cscale}
Cw_bs2_p bs2_p vss {0.15f*wire*cscale}
Cw_bs3_n bs3_n vss {0.15f*wire*cscale}
Cw_bs3_p bs3_p vss {0.15f*wire*cscale}
Cw_bs4_n bs4_n vss {0.15f*wire*cscale}
Cw_bs4_p bs4_p vss {0.15f*wire*cscale}
Cw_lb1 lb1 vss {0.15f*wire*cscale}
Cw_tcb tcb vss {0.15f*wire*cscale}
Cw_wq wq vss {0.15f*wire*cscale}
Cw_wq_b wq_b vss {0.15f*wire*cscale}
Cw_xsn xsn vss {0.15f*wire*cscale}
Cw_xsp xsp vss {0.15f*wire*cscale}
Cw_ysn ysn vss {0.15f*wire*cscale}
Cw_ysp ysp vss {0.15f*wire*cscale}
Cw_fa_p fa_p vss {0.15f*wire*cscale}
Cw_fa_n fa_n vss {0.15f*wire*cscale}
Cw_ra_p ra_p vss {0.15f*wire*cscale}
Cw_ra_n ra_n vss {0.15f*wire*cscale}
Cw_qsn qsn vss {0.15f*wire*cscale}
Cw_qsp qsp vss {0.15f*wire*cscale}
Cw_sel_r sel_r vss {0.15f*wire*cscale}
Cw_lb2 lb2 vss {0.15f*wire*cscale}
Cw_lw1 lw1 vss {0.15f*wire*cscale}
Cw_lw2 lw2 vss {0.15f*wire*cscale}
Cw_tcb1 tcb1 vss {0.15f*wire*cscale}
Cw_tce tce vss {0.15f*wire*cscale}
Cw_d d vss {0.15f*wire*cscale}
Cw_d_b d_b vss {0.15f*wire*cscale}
Cw_dd1 dd1 vss {0.15f*wire*cscale}
Cw_od1 od1 vss {0.15f*wire*cscale}
Cw_od2 od2 vss {0.15f*wire*cscale}
Cw_od_b od_b vss {0.15f*wire*cscale}
Cw_odk odk vss {0.15f*wire*cscale}
Cw_qs6 qs6 vss {0.15f*wire*cscale}
Cw_fb_nr fb_nr vss {0.15f*wire*cscale}
Cw_ref_nr ref_nr vss {0.15f*wire*cscale}
Cw_dmo dmo vss {0.15f*wire*cscale}
.ends pfd
