* counter: programmable divide-by-N, N = n4..n0 = 10..20, of TSPC flip-flops on vdd.
* Ports (architecture order): vdd vss clk_int n0 n1 n2 n3 n4 rst tc fbdiv
*   clk_int : the count clock (vdd swing, from out_buffer); counted on its rising edges
*   n0..n4  : N in binary (n0 = LSB), 10..20; held by a latch that is open only while rst is high
*   rst     : active high, asynchronous and static: all flops cleared, tc = fbdiv = 0, the latch open
*   tc      : high for clk_int cycle N-1 of every N (rises after the edge that starts cycle N-1,
*             falls after the next one)
*   fbdiv   : rises after the edge that starts cycle 1, falls after the one that starts cycle
*             ceil(N/2)+1: clk/N, high for ceil(N/2) cycles
* After rst falls, the first clk_int rising edge starts cycle 1 (the cycle in which rst falls acts
* as cycle 0): fbdiv rises after the 1st edge, tc after the (N-1)th. An edge too close to rst's fall
* may not count; only F9 changes at the first edge, so either way the state stays a legal one.
*
* Circuit: a twisted-ring (Johnson) counter of TSPC flops with a programmable injection point.
* Stage values L1..L11. Stages Sj..S10 (N even) or Sj..S11 (N odd), j = 11 - floor(N/2), form the
* ring; the feedback fb = not(L10 & (L11 | even)) enters Sj, every other ring stage copies the one
* before it. Each ring stage is high ceil(N/2) cycles of N, and S_i rises in cycle i - 8 (mod N) for
* every N, so fbdiv = L9 and tc = the flop of (L6 & not L7) are fixed taps. The stages before Sj
* also take fb (the select is a thermometer t1..t6, t1 = 1) and never feed the ring.
* Why this and not a binary down-counter or a 2/3-cell chain: every flop-to-flop path is a wire or a
* pass gate and the only logic (fb) is two gates, so it counts far above 6 GHz at ss (it was right
* at 10 GHz, ss, N = 10 and 20); tc and fbdiv come straight out of flops on clk_int (latency = one
* flop); fbdiv's mid-count fall is a ring tap, with no compare logic; each stage toggles twice a
* frame. The price is 12 flops for N <= 20.
* Polarity: F1..F8 store q = not L, F9..F11 store q = L. The reset clears every flop (q = 0), which
* is then L1..L8 = 1, L9..L11 = 0: the ring's state in cycle 0 for every N, with no set devices.
*   F1..F6 : d = fbp = not fb (F1 always; F2..F6 through a pass-gate mux, fbp when t_i is high,
*            else q of the stage before)
*   F7, F8 : d = q6, q7;  F9: d = qb8 (the polarity turns here);  F10: d = fbdiv;  F11: d = q10
*   Ft     : d = nor(q6, qb7) = L6 & not L7 (true in cycle N-2), q = tc
* Decode (from the latched code; floor(N/2) = n4..n1): t2 = N <= 19, t3 = N <= 17, t4 = N <= 15
* (= not n4), t5 = N <= 13, t6 = N <= 11; even = not n0. Codes outside 10..20 are not supported
* (the logic refuses them).
* Clocks: F9, F10, F11 and Ft run on clk_int itself (latency); F1..F8 on ck, a two-inverter buffer
* of clk_int, ~19 ps later at ss, which keeps clk_int's load at 1.7-2.3 fF. Paths from the clk_int
* flops to the ck flops pass the two fb gates and a pass gate (hold margin); paths back have a
* whole cycle (setup).
* Flip-flop: the positive-edge TSPC (stage 1 clocked PMOS, stage 2 precharged, stage 3), plus
*   - nb = not n1 as a third device in stage 3's pull-down: when d was low at the edge, qb is not
*     pulled down while n2 is still falling, so q, tc and fbdiv have no glitch;
*   - reset: a PMOS in series with the precharge and an NMOS holding n2 low: qb high, q low, static.
* TSPC holds its state on node capacitance: clk_int must run while rst is low (the count was
* right at 1 GHz at ss, 105 C, N = 10; lower was not run); stop the clock only with rst high.
* The ring does not correct itself: an illegal state (an upset) stays until rst; the logic's
* loss-of-lock restart clears it.
* Figures (transistors, schematic, pre-layout): benches/dev/counter_tb.py.
* 302 devices. Every internal net carries its wire load, 0.15 fF x wire x cscale (listed last).
.subckt counter vdd vss clk_int n0 n1 n2 n3 n4 rst tc fbdiv
Nrip rstb rst vdd vdd pmos_lvt nfin=1 $ rstb for the code latches only: minimum, a static net
Nrin rstb rst vss vss nmos_lvt nfin=1 $ minimum, as above
Nck1p ckm clk_int vdd vdd pmos_lvt nfin=2 $ ck buffer, stage 1: small, so clk_int sees little load
Nck1n ckm clk_int vss vss nmos_lvt nfin=2 $ as its PMOS (fan-out ~4 to stage 2)
Nck2p ck  ckm vdd vdd pmos_lvt nfin=4 nf=2 $ ck buffer, stage 2: 8 fins drive the 64 clock fins of F1..F8 (15 ps edges at ss)
Nck2n ck  ckm vss vss nmos_lvt nfin=4 nf=2 $ as its PMOS
* latch of n0: transparent while rst is high; a0 = n0, b0 = not n0
Nl0tn a0 rst  n0 vss nmos_lvt nfin=1 $ pass gate, open while rst is high: minimum, a static code
Nl0tp a0 rstb n0 vdd pmos_lvt nfin=1 $ pass gate, PMOS side: minimum
Nl0ip b0 a0 vdd vdd pmos_lvt nfin=1 $ b = not a: minimum, drives static gates
Nl0in b0 a0 vss vss nmos_lvt nfin=1 $ minimum
Nl0kp1 l0p b0 vdd vdd pmos_lvt nfin=1 $ keeper, on only while rst is low (no fight with the pass gate): min.
Nl0kp2 a0 rst l0p vdd pmos_lvt nfin=1 $ keeper enable: minimum
Nl0kn2 a0 rstb l0n vss nmos_lvt nfin=1 $ keeper enable: minimum
Nl0kn1 l0n b0 vss vss nmos_lvt nfin=1 $ keeper: minimum
* latch of n1: transparent while rst is high; a1 = n1, b1 = not n1
Nl1tn a1 rst  n1 vss nmos_lvt nfin=1 $ pass gate, open while rst is high: minimum, a static code
Nl1tp a1 rstb n1 vdd pmos_lvt nfin=1 $ pass gate, PMOS side: minimum
Nl1ip b1 a1 vdd vdd pmos_lvt nfin=1 $ b = not a: minimum, drives static gates
Nl1in b1 a1 vss vss nmos_lvt nfin=1 $ minimum
Nl1kp1 l1p b1 vdd vdd pmos_lvt nfin=1 $ keeper, on only while rst is low (no fight with the pass gate): min.
Nl1kp2 a1 rst l1p vdd pmos_lvt nfin=1 $ keeper enable: minimum
Nl1kn2 a1 rstb l1n vss nmos_lvt nfin=1 $ keeper enable: minimum
Nl1kn1 l1n b1 vss vss nmos_lvt nfin=1 $ keeper: minimum
* latch of n2: transparent while rst is high; a2 = n2, b2 = not n2
Nl2tn a2 rst  n2 vss nmos_lvt nfin=1 $ pass gate, open while rst is high: minimum, a static code
Nl2tp a2 rstb n2 vdd pmos_lvt nfin=1 $ pass gate, PMOS side: minimum
Nl2ip b2 a2 vdd vdd pmos_lvt nfin=1 $ b = not a: minimum, drives static gates
Nl2in b2 a2 vss vss nmos_lvt nfin=1 $ minimum
Nl2kp1 l2p b2 vdd vdd pmos_lvt nfin=1 $ keeper, on only while rst is low (no fight with the pass gate): min.
Nl2kp2 a2 rst l2p vdd pmos_lvt nfin=1 $ keeper enable: minimum
Nl2kn2 a2 rstb l2n vss nmos_lvt nfin=1 $ keeper enable: minimum
Nl2kn1 l2n b2 vss vss nmos_lvt nfin=1 $ keeper: minimum
* latch of n3: transparent while rst is high; a3 = n3, b3 = not n3
Nl3tn a3 rst  n3 vss nmos_lvt nfin=1 $ pass gate, open while rst is high: minimum, a static code
Nl3tp a3 rstb n3 vdd pmos_lvt nfin=1 $ pass gate, PMOS side: minimum
Nl3ip b3 a3 vdd vdd pmos_lvt nfin=1 $ b = not a: minimum, drives static gates
Nl3in b3 a3 vss vss nmos_lvt nfin=1 $ minimum
Nl3kp1 l3p b3 vdd vdd pmos_lvt nfin=1 $ keeper, on only while rst is low (no fight with the pass gate): min.
Nl3kp2 a3 rst l3p vdd pmos_lvt nfin=1 $ keeper enable: minimum
Nl3kn2 a3 rstb l3n vss nmos_lvt nfin=1 $ keeper enable: minimum
Nl3kn1 l3n b3 vss vss nmos_lvt nfin=1 $ keeper: minimum
* latch of n4: transparent while rst is high; a4 = n4, b4 = not n4
Nl4tn a4 rst  n4 vss nmos_lvt nfin=1 $ pass gate, open while rst is high: minimum, a static code
Nl4tp a4 rstb n4 vdd pmos_lvt nfin=1 $ pass gate, PMOS side: minimum
Nl4ip b4 a4 vdd vdd pmos_lvt nfin=1 $ b = not a: minimum, drives static gates
Nl4in b4 a4 vss vss nmos_lvt nfin=1 $ minimum
Nl4kp1 l4p b4 vdd vdd pmos_lvt nfin=1 $ keeper, on only while rst is low (no fight with the pass gate): min.
Nl4kp2 a4 rst l4p vdd pmos_lvt nfin=1 $ keeper enable: minimum
Nl4kn2 a4 rstb l4n vss nmos_lvt nfin=1 $ keeper enable: minimum
Nl4kn1 l4n b4 vss vss nmos_lvt nfin=1 $ keeper: minimum
* decoder: t_i high puts fbp into F_i (a thermometer: F1..Fj take fbp, j = 11 - floor(N/2))
Nd2p1 t2 a4 vdd vdd pmos_lvt nfin=1 $ t2 = nand(n4, n2) = (N <= 19): minimum, static once rst falls
Nd2p2 t2 a2 vdd vdd pmos_lvt nfin=1 $ minimum: static once rst falls
Nd2n1 t2 a4 d2s vss nmos_lvt nfin=1 $ minimum: static once rst falls
Nd2n2 d2s a2 vss vss nmos_lvt nfin=1 $ minimum: static once rst falls
Nd3p1 t3 a4 vdd vdd pmos_lvt nfin=1 $ t3 = not(n4 & (n2 | n1)) = (N <= 17): minimum
Nd3p2 d3p a2 vdd vdd pmos_lvt nfin=1 $ minimum: static once rst falls
Nd3p3 t3 a1 d3p vdd pmos_lvt nfin=1 $ minimum: static once rst falls
Nd3n1 t3 a4 d3s vss nmos_lvt nfin=1 $ minimum: static once rst falls
Nd3n2 d3s a2 vss vss nmos_lvt nfin=1 $ minimum: static once rst falls
Nd3n3 d3s a1 vss vss nmos_lvt nfin=1 $ minimum: static once rst falls
Nd5p1 d5p a4 vdd vdd pmos_lvt nfin=1 $ t5 = not(n4 | n3 & n2 & n1) = (N <= 13): minimum
Nd5p2 t5 a3 d5p vdd pmos_lvt nfin=1 $ minimum: static once rst falls
Nd5p3 t5 a2 d5p vdd pmos_lvt nfin=1 $ minimum: static once rst falls
Nd5p4 t5 a1 d5p vdd pmos_lvt nfin=1 $ minimum: static once rst falls
Nd5n1 t5 a4 vss vss nmos_lvt nfin=1 $ minimum: static once rst falls
Nd5n2 t5 a3 d5s vss nmos_lvt nfin=1 $ minimum: static once rst falls
Nd5n3 d5s a2 d5u vss nmos_lvt nfin=1 $ minimum: static once rst falls
Nd5n4 d5u a1 vss vss nmos_lvt nfin=1 $ minimum: static once rst falls
Nd6p1 d6p a4 vdd vdd pmos_lvt nfin=1 $ t6 = not(n4 | n3 & n2) = (N <= 11): minimum
Nd6p2 t6 a3 d6p vdd pmos_lvt nfin=1 $ minimum: static once rst falls
Nd6p3 t6 a2 d6p vdd pmos_lvt nfin=1 $ minimum: static once rst falls
Nd6n1 t6 a4 vss vss nmos_lvt nfin=1 $ minimum: static once rst falls
Nd6n2 t6 a3 d6s vss nmos_lvt nfin=1 $ minimum: static once rst falls
Nd6n3 d6s a2 vss vss nmos_lvt nfin=1 $ minimum: static once rst falls
Nu2p u2 t2 vdd vdd pmos_lvt nfin=1 $ u2 = not t2, for the mux: minimum
Nu2n u2 t2 vss vss nmos_lvt nfin=1 $ minimum: static once rst falls
Nu3p u3 t3 vdd vdd pmos_lvt nfin=1 $ u3 = not t3, for the mux: minimum
Nu3n u3 t3 vss vss nmos_lvt nfin=1 $ minimum: static once rst falls
Nu5p u5 t5 vdd vdd pmos_lvt nfin=1 $ u5 = not t5, for the mux: minimum
Nu5n u5 t5 vss vss nmos_lvt nfin=1 $ minimum: static once rst falls
Nu6p u6 t6 vdd vdd pmos_lvt nfin=1 $ u6 = not t6, for the mux: minimum
Nu6n u6 t6 vss vss nmos_lvt nfin=1 $ minimum: static once rst falls
* feedback: fbp = not fb = q10 & (q11 | even), into F1 and the muxes of F2..F6
Nfp1 fbn q10 vdd vdd pmos_lvt nfin=2 $ fbn = not(q10 & (q11 | even)): 2 fins, the ring's only logic path
Nfp2 fbx q11 vdd vdd pmos_lvt nfin=2 $ 2 fins: one of the 2 gates in the ring's only logic path
Nfp3 fbn b0  fbx vdd pmos_lvt nfin=2 $ 2 fins: one of the 2 gates in the ring's only logic path
Nfn1 fbn q10 fby vss nmos_lvt nfin=2 $ 2 fins: one of the 2 gates in the ring's only logic path
Nfn2 fby q11 vss vss nmos_lvt nfin=2 $ 2 fins: one of the 2 gates in the ring's only logic path
Nfn3 fby b0  vss vss nmos_lvt nfin=2 $ 2 fins: one of the 2 gates in the ring's only logic path
Nfip fbp fbn vdd vdd pmos_lvt nfin=3 $ fbp: 3 fins drive up to six flop inputs (N = 10, 11); at ss it settles ~50 ps after clk_int (T = 167 ps at 6 GHz)
Nfin fbp fbn vss vss nmos_lvt nfin=3 $ as its PMOS
Nm2an d2 t2 fbp vss nmos_lvt nfin=1 $ mux pass gate: fbp when t2 is high; minimum (static select)
Nm2ap d2 u2 fbp vdd pmos_lvt nfin=1 $ minimum: the other side of the same pass gate
Nm2bn d2 u2 q1 vss nmos_lvt nfin=1 $ mux pass gate: q1 when t2 is low; minimum
Nm2bp d2 t2 q1 vdd pmos_lvt nfin=1 $ minimum: the other side of the same pass gate
Nm3an d3 t3 fbp vss nmos_lvt nfin=1 $ mux pass gate: fbp when t3 is high; minimum (static select)
Nm3ap d3 u3 fbp vdd pmos_lvt nfin=1 $ minimum: the other side of the same pass gate
Nm3bn d3 u3 q2 vss nmos_lvt nfin=1 $ mux pass gate: q2 when t3 is low; minimum
Nm3bp d3 t3 q2 vdd pmos_lvt nfin=1 $ minimum: the other side of the same pass gate
Nm4an d4 b4 fbp vss nmos_lvt nfin=1 $ mux pass gate: fbp when t4 is high; minimum (static select)
Nm4ap d4 a4 fbp vdd pmos_lvt nfin=1 $ minimum: the other side of the same pass gate
Nm4bn d4 a4 q3 vss nmos_lvt nfin=1 $ mux pass gate: q3 when t4 is low; minimum
Nm4bp d4 b4 q3 vdd pmos_lvt nfin=1 $ minimum: the other side of the same pass gate
Nm5an d5 t5 fbp vss nmos_lvt nfin=1 $ mux pass gate: fbp when t5 is high; minimum (static select)
Nm5ap d5 u5 fbp vdd pmos_lvt nfin=1 $ minimum: the other side of the same pass gate
Nm5bn d5 u5 q4 vss nmos_lvt nfin=1 $ mux pass gate: q4 when t5 is low; minimum
Nm5bp d5 t5 q4 vdd pmos_lvt nfin=1 $ minimum: the other side of the same pass gate
Nm6an d6 t6 fbp vss nmos_lvt nfin=1 $ mux pass gate: fbp when t6 is high; minimum (static select)
Nm6ap d6 u6 fbp vdd pmos_lvt nfin=1 $ minimum: the other side of the same pass gate
Nm6bn d6 u6 q5 vss nmos_lvt nfin=1 $ mux pass gate: q5 when t6 is low; minimum
Nm6bp d6 t6 q5 vdd pmos_lvt nfin=1 $ minimum: the other side of the same pass gate
* tc decode
Ntp1 tcx q6  vdd vdd pmos_lvt nfin=1 $ dtc = nor(q6, qb7) = L6 & not L7: minimum, a whole cycle to settle
Ntp2 dtc qb7 tcx vdd pmos_lvt nfin=1 $ minimum: a whole cycle to settle, one flop input
Ntn1 dtc q6  vss vss nmos_lvt nfin=1 $ minimum: a whole cycle to settle, one flop input
Ntn2 dtc qb7 vss vss nmos_lvt nfin=1 $ minimum: a whole cycle to settle, one flop input
* F1: ring stage 1 (q = not L1), d = fbp; on ck
Nf1p1  f1x  fbp   vdd  vdd pmos_lvt nfin=2 $ stage 1 (d): 2 fins, 2-stack; n1 rises within clk's low half
Nf1p2  f1n1 ck    f1x  vdd pmos_lvt nfin=2 $ stage 1 clock: n1 rises only while clk is low; as p1
Nf1n1  f1n1 fbp   vss  vss nmos_lvt nfin=1 $ stage 1 (d): 1 fin, n1 drives two small gates
Nf1ip  f1nb f1n1  vdd  vdd pmos_lvt nfin=1 $ nb = not n1 for stage 3 (no qb dip when d is low): minimum
Nf1in  f1nb f1n1  vss  vss nmos_lvt nfin=1 $ minimum: one gate load, a whole half period to settle
Nf1pr  f1r  rst   vdd  vdd pmos_lvt nfin=2 $ reset: no precharge while rst is high; 2 fins, in series with p3
Nf1p3  f1n2 ck    f1r  vdd pmos_lvt nfin=2 $ stage 2 precharge while clk is low: 2 fins, within a half period
Nf1n2  f1n2 f1n1  f1m  vss nmos_lvt nfin=2 $ stage 2 evaluate: 2 fins, n2 falls before stage 3 acts
Nf1n3  f1m  ck    vss  vss nmos_lvt nfin=2 $ stage 2 clock: as n2
Nf1nr  f1n2 rst   vss  vss nmos_lvt nfin=1 $ reset: holds n2 low (qb high, q low); minimum, nothing fights it
Nf1p4  qb1   f1n2  vdd  vdd pmos_lvt nfin=2 $ stage 3 pull-up (q falls): 2 fins for the next stage
Nf1n4  qb1   f1nb  f1s vss nmos_lvt nfin=2 $ stage 3 gate nb: 2 fins, 3-stack pulls qb down (q rises)
Nf1n5  f1s  ck    f1t  vss nmos_lvt nfin=2 $ stage 3 clock: as n4
Nf1n6  f1t  f1n2  vss  vss nmos_lvt nfin=2 $ stage 3 evaluate (n2 still high: d was high): as n4
Nf1po  q1    qb1   vdd  vdd pmos_lvt nfin=1 $ output inverter: one or two gate loads
Nf1no  q1    qb1   vss  vss nmos_lvt nfin=1 $ output inverter: as its PMOS
* F2: stage 2 (q = not L2), d = mux(t2: fbp, q1); on ck
Nf2p1  f2x  d2    vdd  vdd pmos_lvt nfin=2 $ stage 1 (d): 2 fins, 2-stack; n1 rises within clk's low half
Nf2p2  f2n1 ck    f2x  vdd pmos_lvt nfin=2 $ stage 1 clock: n1 rises only while clk is low; as p1
Nf2n1  f2n1 d2    vss  vss nmos_lvt nfin=1 $ stage 1 (d): 1 fin, n1 drives two small gates
Nf2ip  f2nb f2n1  vdd  vdd pmos_lvt nfin=1 $ nb = not n1 for stage 3 (no qb dip when d is low): minimum
Nf2in  f2nb f2n1  vss  vss nmos_lvt nfin=1 $ minimum: one gate load, a whole half period to settle
Nf2pr  f2r  rst   vdd  vdd pmos_lvt nfin=2 $ reset: no precharge while rst is high; 2 fins, in series with p3
Nf2p3  f2n2 ck    f2r  vdd pmos_lvt nfin=2 $ stage 2 precharge while clk is low: 2 fins, within a half period
Nf2n2  f2n2 f2n1  f2m  vss nmos_lvt nfin=2 $ stage 2 evaluate: 2 fins, n2 falls before stage 3 acts
Nf2n3  f2m  ck    vss  vss nmos_lvt nfin=2 $ stage 2 clock: as n2
Nf2nr  f2n2 rst   vss  vss nmos_lvt nfin=1 $ reset: holds n2 low (qb high, q low); minimum, nothing fights it
Nf2p4  qb2   f2n2  vdd  vdd pmos_lvt nfin=2 $ stage 3 pull-up (q falls): 2 fins for the next stage
Nf2n4  qb2   f2nb  f2s vss nmos_lvt nfin=2 $ stage 3 gate nb: 2 fins, 3-stack pulls qb down (q rises)
Nf2n5  f2s  ck    f2t  vss nmos_lvt nfin=2 $ stage 3 clock: as n4
Nf2n6  f2t  f2n2  vss  vss nmos_lvt nfin=2 $ stage 3 evaluate (n2 still high: d was high): as n4
Nf2po  q2    qb2   vdd  vdd pmos_lvt nfin=1 $ output inverter: one or two gate loads
Nf2no  q2    qb2   vss  vss nmos_lvt nfin=1 $ output inverter: as its PMOS
* F3: stage 3 (q = not L3), d = mux(t3: fbp, q2); on ck
Nf3p1  f3x  d3    vdd  vdd pmos_lvt nfin=2 $ stage 1 (d): 2 fins, 2-stack; n1 rises within clk's low half
Nf3p2  f3n1 ck    f3x  vdd pmos_lvt nfin=2 $ stage 1 clock: n1 rises only while clk is low; as p1
Nf3n1  f3n1 d3    vss  vss nmos_lvt nfin=1 $ stage 1 (d): 1 fin, n1 drives two small gates
Nf3ip  f3nb f3n1  vdd  vdd pmos_lvt nfin=1 $ nb = not n1 for stage 3 (no qb dip when d is low): minimum
Nf3in  f3nb f3n1  vss  vss nmos_lvt nfin=1 $ minimum: one gate load, a whole half period to settle
Nf3pr  f3r  rst   vdd  vdd pmos_lvt nfin=2 $ reset: no precharge while rst is high; 2 fins, in series with p3
Nf3p3  f3n2 ck    f3r  vdd pmos_lvt nfin=2 $ stage 2 precharge while clk is low: 2 fins, within a half period
Nf3n2  f3n2 f3n1  f3m  vss nmos_lvt nfin=2 $ stage 2 evaluate: 2 fins, n2 falls before stage 3 acts
Nf3n3  f3m  ck    vss  vss nmos_lvt nfin=2 $ stage 2 clock: as n2
Nf3nr  f3n2 rst   vss  vss nmos_lvt nfin=1 $ reset: holds n2 low (qb high, q low); minimum, nothing fights it
Nf3p4  qb3   f3n2  vdd  vdd pmos_lvt nfin=2 $ stage 3 pull-up (q falls): 2 fins for the next stage
Nf3n4  qb3   f3nb  f3s vss nmos_lvt nfin=2 $ stage 3 gate nb: 2 fins, 3-stack pulls qb down (q rises)
Nf3n5  f3s  ck    f3t  vss nmos_lvt nfin=2 $ stage 3 clock: as n4
Nf3n6  f3t  f3n2  vss  vss nmos_lvt nfin=2 $ stage 3 evaluate (n2 still high: d was high): as n4
Nf3po  q3    qb3   vdd  vdd pmos_lvt nfin=1 $ output inverter: one or two gate loads
Nf3no  q3    qb3   vss  vss nmos_lvt nfin=1 $ output inverter: as its PMOS
* F4: stage 4 (q = not L4), d = mux(t4: fbp, q3); on ck
Nf4p1  f4x  d4    vdd  vdd pmos_lvt nfin=2 $ stage 1 (d): 2 fins, 2-stack; n1 rises within clk's low half
Nf4p2  f4n1 ck    f4x  vdd pmos_lvt nfin=2 $ stage 1 clock: n1 rises only while clk is low; as p1
Nf4n1  f4n1 d4    vss  vss nmos_lvt nfin=1 $ stage 1 (d): 1 fin, n1 drives two small gates
Nf4ip  f4nb f4n1  vdd  vdd pmos_lvt nfin=1 $ nb = not n1 for stage 3 (no qb dip when d is low): minimum
Nf4in  f4nb f4n1  vss  vss nmos_lvt nfin=1 $ minimum: one gate load, a whole half period to settle
Nf4pr  f4r  rst   vdd  vdd pmos_lvt nfin=2 $ reset: no precharge while rst is high; 2 fins, in series with p3
Nf4p3  f4n2 ck    f4r  vdd pmos_lvt nfin=2 $ stage 2 precharge while clk is low: 2 fins, within a half period
Nf4n2  f4n2 f4n1  f4m  vss nmos_lvt nfin=2 $ stage 2 evaluate: 2 fins, n2 falls before stage 3 acts
Nf4n3  f4m  ck    vss  vss nmos_lvt nfin=2 $ stage 2 clock: as n2
Nf4nr  f4n2 rst   vss  vss nmos_lvt nfin=1 $ reset: holds n2 low (qb high, q low); minimum, nothing fights it
Nf4p4  qb4   f4n2  vdd  vdd pmos_lvt nfin=2 $ stage 3 pull-up (q falls): 2 fins for the next stage
Nf4n4  qb4   f4nb  f4s vss nmos_lvt nfin=2 $ stage 3 gate nb: 2 fins, 3-stack pulls qb down (q rises)
Nf4n5  f4s  ck    f4t  vss nmos_lvt nfin=2 $ stage 3 clock: as n4
Nf4n6  f4t  f4n2  vss  vss nmos_lvt nfin=2 $ stage 3 evaluate (n2 still high: d was high): as n4
Nf4po  q4    qb4   vdd  vdd pmos_lvt nfin=1 $ output inverter: one or two gate loads
Nf4no  q4    qb4   vss  vss nmos_lvt nfin=1 $ output inverter: as its PMOS
* F5: stage 5 (q = not L5), d = mux(t5: fbp, q4); on ck
Nf5p1  f5x  d5    vdd  vdd pmos_lvt nfin=2 $ stage 1 (d): 2 fins, 2-stack; n1 rises within clk's low half
Nf5p2  f5n1 ck    f5x  vdd pmos_lvt nfin=2 $ stage 1 clock: n1 rises only while clk is low; as p1
Nf5n1  f5n1 d5    vss  vss nmos_lvt nfin=1 $ stage 1 (d): 1 fin, n1 drives two small gates
Nf5ip  f5nb f5n1  vdd  vdd pmos_lvt nfin=1 $ nb = not n1 for stage 3 (no qb dip when d is low): minimum
Nf5in  f5nb f5n1  vss  vss nmos_lvt nfin=1 $ minimum: one gate load, a whole half period to settle
Nf5pr  f5r  rst   vdd  vdd pmos_lvt nfin=2 $ reset: no precharge while rst is high; 2 fins, in series with p3
Nf5p3  f5n2 ck    f5r  vdd pmos_lvt nfin=2 $ stage 2 precharge while clk is low: 2 fins, within a half period
Nf5n2  f5n2 f5n1  f5m  vss nmos_lvt nfin=2 $ stage 2 evaluate: 2 fins, n2 falls before stage 3 acts
Nf5n3  f5m  ck    vss  vss nmos_lvt nfin=2 $ stage 2 clock: as n2
Nf5nr  f5n2 rst   vss  vss nmos_lvt nfin=1 $ reset: holds n2 low (qb high, q low); minimum, nothing fights it
Nf5p4  qb5   f5n2  vdd  vdd pmos_lvt nfin=2 $ stage 3 pull-up (q falls): 2 fins for the next stage
Nf5n4  qb5   f5nb  f5s vss nmos_lvt nfin=2 $ stage 3 gate nb: 2 fins, 3-stack pulls qb down (q rises)
Nf5n5  f5s  ck    f5t  vss nmos_lvt nfin=2 $ stage 3 clock: as n4
Nf5n6  f5t  f5n2  vss  vss nmos_lvt nfin=2 $ stage 3 evaluate (n2 still high: d was high): as n4
Nf5po  q5    qb5   vdd  vdd pmos_lvt nfin=1 $ output inverter: one or two gate loads
Nf5no  q5    qb5   vss  vss nmos_lvt nfin=1 $ output inverter: as its PMOS
* F6: stage 6 (q = not L6), d = mux(t6: fbp, q5); on ck
Nf6p1  f6x  d6    vdd  vdd pmos_lvt nfin=2 $ stage 1 (d): 2 fins, 2-stack; n1 rises within clk's low half
Nf6p2  f6n1 ck    f6x  vdd pmos_lvt nfin=2 $ stage 1 clock: n1 rises only while clk is low; as p1
Nf6n1  f6n1 d6    vss  vss nmos_lvt nfin=1 $ stage 1 (d): 1 fin, n1 drives two small gates
Nf6ip  f6nb f6n1  vdd  vdd pmos_lvt nfin=1 $ nb = not n1 for stage 3 (no qb dip when d is low): minimum
Nf6in  f6nb f6n1  vss  vss nmos_lvt nfin=1 $ minimum: one gate load, a whole half period to settle
Nf6pr  f6r  rst   vdd  vdd pmos_lvt nfin=2 $ reset: no precharge while rst is high; 2 fins, in series with p3
Nf6p3  f6n2 ck    f6r  vdd pmos_lvt nfin=2 $ stage 2 precharge while clk is low: 2 fins, within a half period
Nf6n2  f6n2 f6n1  f6m  vss nmos_lvt nfin=2 $ stage 2 evaluate: 2 fins, n2 falls before stage 3 acts
Nf6n3  f6m  ck    vss  vss nmos_lvt nfin=2 $ stage 2 clock: as n2
Nf6nr  f6n2 rst   vss  vss nmos_lvt nfin=1 $ reset: holds n2 low (qb high, q low); minimum, nothing fights it
Nf6p4  qb6   f6n2  vdd  vdd pmos_lvt nfin=2 $ stage 3 pull-up (q falls): 2 fins for the next stage
Nf6n4  qb6   f6nb  f6s vss nmos_lvt nfin=2 $ stage 3 gate nb: 2 fins, 3-stack pulls qb down (q rises)
Nf6n5  f6s  ck    f6t  vss nmos_lvt nfin=2 $ stage 3 clock: as n4
Nf6n6  f6t  f6n2  vss  vss nmos_lvt nfin=2 $ stage 3 evaluate (n2 still high: d was high): as n4
Nf6po  q6    qb6   vdd  vdd pmos_lvt nfin=1 $ output inverter: one or two gate loads
Nf6no  q6    qb6   vss  vss nmos_lvt nfin=1 $ output inverter: as its PMOS
* F7: stage 7 (q = not L7), d = q6; on ck
Nf7p1  f7x  q6    vdd  vdd pmos_lvt nfin=2 $ stage 1 (d): 2 fins, 2-stack; n1 rises within clk's low half
Nf7p2  f7n1 ck    f7x  vdd pmos_lvt nfin=2 $ stage 1 clock: n1 rises only while clk is low; as p1
Nf7n1  f7n1 q6    vss  vss nmos_lvt nfin=1 $ stage 1 (d): 1 fin, n1 drives two small gates
Nf7ip  f7nb f7n1  vdd  vdd pmos_lvt nfin=1 $ nb = not n1 for stage 3 (no qb dip when d is low): minimum
Nf7in  f7nb f7n1  vss  vss nmos_lvt nfin=1 $ minimum: one gate load, a whole half period to settle
Nf7pr  f7r  rst   vdd  vdd pmos_lvt nfin=2 $ reset: no precharge while rst is high; 2 fins, in series with p3
Nf7p3  f7n2 ck    f7r  vdd pmos_lvt nfin=2 $ stage 2 precharge while clk is low: 2 fins, within a half period
Nf7n2  f7n2 f7n1  f7m  vss nmos_lvt nfin=2 $ stage 2 evaluate: 2 fins, n2 falls before stage 3 acts
Nf7n3  f7m  ck    vss  vss nmos_lvt nfin=2 $ stage 2 clock: as n2
Nf7nr  f7n2 rst   vss  vss nmos_lvt nfin=1 $ reset: holds n2 low (qb high, q low); minimum, nothing fights it
Nf7p4  qb7   f7n2  vdd  vdd pmos_lvt nfin=2 $ stage 3 pull-up (q falls): 2 fins for the next stage
Nf7n4  qb7   f7nb  f7s vss nmos_lvt nfin=2 $ stage 3 gate nb: 2 fins, 3-stack pulls qb down (q rises)
Nf7n5  f7s  ck    f7t  vss nmos_lvt nfin=2 $ stage 3 clock: as n4
Nf7n6  f7t  f7n2  vss  vss nmos_lvt nfin=2 $ stage 3 evaluate (n2 still high: d was high): as n4
Nf7po  q7    qb7   vdd  vdd pmos_lvt nfin=1 $ output inverter: one or two gate loads
Nf7no  q7    qb7   vss  vss nmos_lvt nfin=1 $ output inverter: as its PMOS
* F8: stage 8 (q = not L8), d = q7; on ck
Nf8p1  f8x  q7    vdd  vdd pmos_lvt nfin=2 $ stage 1 (d): 2 fins, 2-stack; n1 rises within clk's low half
Nf8p2  f8n1 ck    f8x  vdd pmos_lvt nfin=2 $ stage 1 clock: n1 rises only while clk is low; as p1
Nf8n1  f8n1 q7    vss  vss nmos_lvt nfin=1 $ stage 1 (d): 1 fin, n1 drives two small gates
Nf8ip  f8nb f8n1  vdd  vdd pmos_lvt nfin=1 $ nb = not n1 for stage 3 (no qb dip when d is low): minimum
Nf8in  f8nb f8n1  vss  vss nmos_lvt nfin=1 $ minimum: one gate load, a whole half period to settle
Nf8pr  f8r  rst   vdd  vdd pmos_lvt nfin=2 $ reset: no precharge while rst is high; 2 fins, in series with p3
Nf8p3  f8n2 ck    f8r  vdd pmos_lvt nfin=2 $ stage 2 precharge while clk is low: 2 fins, within a half period
Nf8n2  f8n2 f8n1  f8m  vss nmos_lvt nfin=2 $ stage 2 evaluate: 2 fins, n2 falls before stage 3 acts
Nf8n3  f8m  ck    vss  vss nmos_lvt nfin=2 $ stage 2 clock: as n2
Nf8nr  f8n2 rst   vss  vss nmos_lvt nfin=1 $ reset: holds n2 low (qb high, q low); minimum, nothing fights it
Nf8p4  qb8   f8n2  vdd  vdd pmos_lvt nfin=2 $ stage 3 pull-up (q falls): 2 fins for the next stage
Nf8n4  qb8   f8nb  f8s vss nmos_lvt nfin=2 $ stage 3 gate nb: 2 fins, 3-stack pulls qb down (q rises)
Nf8n5  f8s  ck    f8t  vss nmos_lvt nfin=2 $ stage 3 clock: as n4
Nf8n6  f8t  f8n2  vss  vss nmos_lvt nfin=2 $ stage 3 evaluate (n2 still high: d was high): as n4
Nf8po  q8    qb8   vdd  vdd pmos_lvt nfin=1 $ output inverter: one or two gate loads
Nf8no  q8    qb8   vss  vss nmos_lvt nfin=1 $ output inverter: as its PMOS
* F9: stage 9 (q = L9 = fbdiv), d = qb8; on clk_int, drives the fbdiv port
Nf9p1  f9x  qb8   vdd  vdd pmos_lvt nfin=2 $ stage 1 (d): 2 fins, 2-stack; n1 rises within clk's low half
Nf9p2  f9n1 clk_int f9x  vdd pmos_lvt nfin=2 $ stage 1 clock: n1 rises only while clk is low; as p1
Nf9n1  f9n1 qb8   vss  vss nmos_lvt nfin=1 $ stage 1 (d): 1 fin, n1 drives two small gates
Nf9ip  f9nb f9n1  vdd  vdd pmos_lvt nfin=1 $ nb = not n1 for stage 3 (no qb dip when d is low): minimum
Nf9in  f9nb f9n1  vss  vss nmos_lvt nfin=1 $ minimum: one gate load, a whole half period to settle
Nf9pr  f9r  rst   vdd  vdd pmos_lvt nfin=2 $ reset: no precharge while rst is high; 2 fins, in series with p3
Nf9p3  f9n2 clk_int f9r  vdd pmos_lvt nfin=2 $ stage 2 precharge while clk is low: 2 fins, within a half period
Nf9n2  f9n2 f9n1  f9m  vss nmos_lvt nfin=2 $ stage 2 evaluate: 2 fins, n2 falls before stage 3 acts
Nf9n3  f9m  clk_int vss  vss nmos_lvt nfin=2 $ stage 2 clock: as n2
Nf9nr  f9n2 rst   vss  vss nmos_lvt nfin=1 $ reset: holds n2 low (qb high, q low); minimum, nothing fights it
Nf9p4  qb9   f9n2  vdd  vdd pmos_lvt nfin=3 $ stage 3 pull-up (q falls): 3 fins for the port latency
Nf9n4  qb9   f9nb  f9s vss nmos_lvt nfin=4 $ stage 3 gate nb: 4 fins, 3-stack pulls qb down (q rises)
Nf9n5  f9s  clk_int f9t  vss nmos_lvt nfin=4 $ stage 3 clock: as n4
Nf9n6  f9t  f9n2  vss  vss nmos_lvt nfin=4 $ stage 3 evaluate (n2 still high: d was high): as n4
Nf9po  fbdiv qb9   vdd  vdd pmos_lvt nfin=3 nf=2 $ output inverter: port latency: 3 fF with ~25 ps edges at ss
Nf9no  fbdiv qb9   vss  vss nmos_lvt nfin=3 nf=2 $ output inverter: as its PMOS
* F10: stage 10 (q = L10), d = fbdiv; on clk_int
Nf10p1  f10x  fbdiv vdd  vdd pmos_lvt nfin=2 $ stage 1 (d): 2 fins, 2-stack; n1 rises within clk's low half
Nf10p2  f10n1 clk_int f10x  vdd pmos_lvt nfin=2 $ stage 1 clock: n1 rises only while clk is low; as p1
Nf10n1  f10n1 fbdiv vss  vss nmos_lvt nfin=1 $ stage 1 (d): 1 fin, n1 drives two small gates
Nf10ip  f10nb f10n1  vdd  vdd pmos_lvt nfin=1 $ nb = not n1 for stage 3 (no qb dip when d is low): minimum
Nf10in  f10nb f10n1  vss  vss nmos_lvt nfin=1 $ minimum: one gate load, a whole half period to settle
Nf10pr  f10r  rst   vdd  vdd pmos_lvt nfin=2 $ reset: no precharge while rst is high; 2 fins, in series with p3
Nf10p3  f10n2 clk_int f10r  vdd pmos_lvt nfin=2 $ stage 2 precharge while clk is low: 2 fins, within a half period
Nf10n2  f10n2 f10n1  f10m  vss nmos_lvt nfin=2 $ stage 2 evaluate: 2 fins, n2 falls before stage 3 acts
Nf10n3  f10m  clk_int vss  vss nmos_lvt nfin=2 $ stage 2 clock: as n2
Nf10nr  f10n2 rst   vss  vss nmos_lvt nfin=1 $ reset: holds n2 low (qb high, q low); minimum, nothing fights it
Nf10p4  qb10  f10n2  vdd  vdd pmos_lvt nfin=2 $ stage 3 pull-up (q falls): 2 fins for the next stage
Nf10n4  qb10  f10nb  f10s vss nmos_lvt nfin=2 $ stage 3 gate nb: 2 fins, 3-stack pulls qb down (q rises)
Nf10n5  f10s  clk_int f10t  vss nmos_lvt nfin=2 $ stage 3 clock: as n4
Nf10n6  f10t  f10n2  vss  vss nmos_lvt nfin=2 $ stage 3 evaluate (n2 still high: d was high): as n4
Nf10po  q10   qb10  vdd  vdd pmos_lvt nfin=1 $ output inverter: one or two gate loads
Nf10no  q10   qb10  vss  vss nmos_lvt nfin=1 $ output inverter: as its PMOS
* F11: stage 11 (q = L11, in the ring for odd N), d = q10; on clk_int
Nf11p1  f11x  q10   vdd  vdd pmos_lvt nfin=2 $ stage 1 (d): 2 fins, 2-stack; n1 rises within clk's low half
Nf11p2  f11n1 clk_int f11x  vdd pmos_lvt nfin=2 $ stage 1 clock: n1 rises only while clk is low; as p1
Nf11n1  f11n1 q10   vss  vss nmos_lvt nfin=1 $ stage 1 (d): 1 fin, n1 drives two small gates
Nf11ip  f11nb f11n1  vdd  vdd pmos_lvt nfin=1 $ nb = not n1 for stage 3 (no qb dip when d is low): minimum
Nf11in  f11nb f11n1  vss  vss nmos_lvt nfin=1 $ minimum: one gate load, a whole half period to settle
Nf11pr  f11r  rst   vdd  vdd pmos_lvt nfin=2 $ reset: no precharge while rst is high; 2 fins, in series with p3
Nf11p3  f11n2 clk_int f11r  vdd pmos_lvt nfin=2 $ stage 2 precharge while clk is low: 2 fins, within a half period
Nf11n2  f11n2 f11n1  f11m  vss nmos_lvt nfin=2 $ stage 2 evaluate: 2 fins, n2 falls before stage 3 acts
Nf11n3  f11m  clk_int vss  vss nmos_lvt nfin=2 $ stage 2 clock: as n2
Nf11nr  f11n2 rst   vss  vss nmos_lvt nfin=1 $ reset: holds n2 low (qb high, q low); minimum, nothing fights it
Nf11p4  qb11  f11n2  vdd  vdd pmos_lvt nfin=2 $ stage 3 pull-up (q falls): 2 fins for the next stage
Nf11n4  qb11  f11nb  f11s vss nmos_lvt nfin=2 $ stage 3 gate nb: 2 fins, 3-stack pulls qb down (q rises)
Nf11n5  f11s  clk_int f11t  vss nmos_lvt nfin=2 $ stage 3 clock: as n4
Nf11n6  f11t  f11n2  vss  vss nmos_lvt nfin=2 $ stage 3 evaluate (n2 still high: d was high): as n4
Nf11po  q11   qb11  vdd  vdd pmos_lvt nfin=1 $ output inverter: one or two gate loads
Nf11no  q11   qb11  vss  vss nmos_lvt nfin=1 $ output inverter: as its PMOS
* FT: tc = L6 & not L7 one cycle later; on clk_int, drives the tc port
Nftp1  ftx  dtc   vdd  vdd pmos_lvt nfin=2 $ stage 1 (d): 2 fins, 2-stack; n1 rises within clk's low half
Nftp2  ftn1 clk_int ftx  vdd pmos_lvt nfin=2 $ stage 1 clock: n1 rises only while clk is low; as p1
Nftn1  ftn1 dtc   vss  vss nmos_lvt nfin=1 $ stage 1 (d): 1 fin, n1 drives two small gates
Nftip  ftnb ftn1  vdd  vdd pmos_lvt nfin=1 $ nb = not n1 for stage 3 (no qb dip when d is low): minimum
Nftin  ftnb ftn1  vss  vss nmos_lvt nfin=1 $ minimum: one gate load, a whole half period to settle
Nftpr  ftr  rst   vdd  vdd pmos_lvt nfin=2 $ reset: no precharge while rst is high; 2 fins, in series with p3
Nftp3  ftn2 clk_int ftr  vdd pmos_lvt nfin=2 $ stage 2 precharge while clk is low: 2 fins, within a half period
Nftn2  ftn2 ftn1  ftm  vss nmos_lvt nfin=2 $ stage 2 evaluate: 2 fins, n2 falls before stage 3 acts
Nftn3  ftm  clk_int vss  vss nmos_lvt nfin=2 $ stage 2 clock: as n2
Nftnr  ftn2 rst   vss  vss nmos_lvt nfin=1 $ reset: holds n2 low (qb high, q low); minimum, nothing fights it
Nftp4  qbt   ftn2  vdd  vdd pmos_lvt nfin=3 $ stage 3 pull-up (q falls): 3 fins for the port latency
Nftn4  qbt   ftnb  fts vss nmos_lvt nfin=4 $ stage 3 gate nb: 4 fins, 3-stack pulls qb down (q rises)
Nftn5  fts  clk_int ftt  vss nmos_lvt nfin=4 $ stage 3 clock: as n4
Nftn6  ftt  ftn2  vss  vss nmos_lvt nfin=4 $ stage 3 evaluate (n2 still high: d was high): as n4
Nftpo  tc    qbt   vdd  vdd pmos_lvt nfin=3 nf=2 $ output inverter: port latency: 3 fF with ~25 ps edges at ss
Nftno  tc    qbt   vss  vss nmos_lvt nfin=3 nf=2 $ output inverter: as its PMOS
* wire loads: every internal net, 0.15 fF x wire x cscale
Cw_rstb    rstb    vss {0.15f*wire*cscale}
Cw_ckm     ckm     vss {0.15f*wire*cscale}
Cw_ck      ck      vss {0.15f*wire*cscale}
Cw_a0      a0      vss {0.15f*wire*cscale}
Cw_b0      b0      vss {0.15f*wire*cscale}
Cw_l0p     l0p     vss {0.15f*wire*cscale}
Cw_l0n     l0n     vss {0.15f*wire*cscale}
Cw_a1      a1      vss {0.15f*wire*cscale}
Cw_b1      b1      vss {0.15f*wire*cscale}
Cw_l1p     l1p     vss {0.15f*wire*cscale}
Cw_l1n     l1n     vss {0.15f*wire*cscale}
Cw_a2      a2      vss {0.15f*wire*cscale}
Cw_b2      b2      vss {0.15f*wire*cscale}
Cw_l2p     l2p     vss {0.15f*wire*cscale}
Cw_l2n     l2n     vss {0.15f*wire*cscale}
Cw_a3      a3      vss {0.15f*wire*cscale}
Cw_b3      b3      vss {0.15f*wire*cscale}
Cw_l3p     l3p     vss {0.15f*wire*cscale}
Cw_l3n     l3n     vss {0.15f*wire*cscale}
Cw_a4      a4      vss {0.15f*wire*cscale}
Cw_b4      b4      vss {0.15f*wire*cscale}
Cw_l4p     l4p     vss {0.15f*wire*cscale}
Cw_l4n     l4n     vss {0.15f*wire*cscale}
Cw_t2      t2      vss {0.15f*wire*cscale}
Cw_d2s     d2s     vss {0.15f*wire*cscale}
Cw_t3      t3      vss {0.15f*wire*cscale}
Cw_d3p     d3p     vss {0.15f*wire*cscale}
Cw_d3s     d3s     vss {0.15f*wire*cscale}
Cw_t5      t5      vss {0.15f*wire*cscale}
Cw_d5p     d5p     vss {0.15f*wire*cscale}
Cw_d5s     d5s     vss {0.15f*wire*cscale}
Cw_d5u     d5u     vss {0.15f*wire*cscale}
Cw_t6      t6      vss {0.15f*wire*cscale}
Cw_d6p     d6p     vss {0.15f*wire*cscale}
Cw_d6s     d6s     vss {0.15f*wire*cscale}
Cw_u2      u2      vss {0.15f*wire*cscale}
Cw_u3      u3      vss {0.15f*wire*cscale}
Cw_u5      u5      vss {0.15f*wire*cscale}
Cw_u6      u6      vss {0.15f*wire*cscale}
Cw_fbn     fbn     vss {0.15f*wire*cscale}
Cw_fbx     fbx     vss {0.15f*wire*cscale}
Cw_fby     fby     vss {0.15f*wire*cscale}
Cw_fbp     fbp     vss {0.15f*wire*cscale}
Cw_d2      d2      vss {0.15f*wire*cscale}
Cw_d3      d3      vss {0.15f*wire*cscale}
Cw_d4      d4      vss {0.15f*wire*cscale}
Cw_d5      d5      vss {0.15f*wire*cscale}
Cw_d6      d6      vss {0.15f*wire*cscale}
Cw_tcx     tcx     vss {0.15f*wire*cscale}
Cw_dtc     dtc     vss {0.15f*wire*cscale}
Cw_f1x     f1x     vss {0.15f*wire*cscale}
Cw_f1n1    f1n1    vss {0.15f*wire*cscale}
Cw_f1nb    f1nb    vss {0.15f*wire*cscale}
Cw_f1r     f1r     vss {0.15f*wire*cscale}
Cw_f1n2    f1n2    vss {0.15f*wire*cscale}
Cw_f1m     f1m     vss {0.15f*wire*cscale}
Cw_f1s     f1s     vss {0.15f*wire*cscale}
Cw_f1t     f1t     vss {0.15f*wire*cscale}
Cw_qb1     qb1     vss {0.15f*wire*cscale}
Cw_q1      q1      vss {0.15f*wire*cscale}
Cw_f2x     f2x     vss {0.15f*wire*cscale}
Cw_f2n1    f2n1    vss {0.15f*wire*cscale}
Cw_f2nb    f2nb    vss {0.15f*wire*cscale}
Cw_f2r     f2r     vss {0.15f*wire*cscale}
Cw_f2n2    f2n2    vss {0.15f*wire*cscale}
Cw_f2m     f2m     vss {0.15f*wire*cscale}
Cw_f2s     f2s     vss {0.15f*wire*cscale}
Cw_f2t     f2t     vss {0.15f*wire*cscale}
Cw_qb2     qb2     vss {0.15f*wire*cscale}
Cw_q2      q2      vss {0.15f*wire*cscale}
Cw_f3x     f3x     vss {0.15f*wire*cscale}
Cw_f3n1    f3n1    vss {0.15f*wire*cscale}
Cw_f3nb    f3nb    vss {0.15f*wire*cscale}
Cw_f3r     f3r     vss {0.15f*wire*cscale}
Cw_f3n2    f3n2    vss {0.15f*wire*cscale}
Cw_f3m     f3m     vss {0.15f*wire*cscale}
Cw_f3s     f3s     vss {0.15f*wire*cscale}
Cw_f3t     f3t     vss {0.15f*wire*cscale}
Cw_qb3     qb3     vss {0.15f*wire*cscale}
Cw_q3      q3      vss {0.15f*wire*cscale}
Cw_f4x     f4x     vss {0.15f*wire*cscale}
Cw_f4n1    f4n1    vss {0.15f*wire*cscale}
Cw_f4nb    f4nb    vss {0.15f*wire*cscale}
Cw_f4r     f4r     vss {0.15f*wire*cscale}
Cw_f4n2    f4n2    vss {0.15f*wire*cscale}
Cw_f4m     f4m     vss {0.15f*wire*cscale}
Cw_f4s     f4s     vss {0.15f*wire*cscale}
Cw_f4t     f4t     vss {0.15f*wire*cscale}
Cw_qb4     qb4     vss {0.15f*wire*cscale}
Cw_q4      q4      vss {0.15f*wire*cscale}
Cw_f5x     f5x     vss {0.15f*wire*cscale}
Cw_f5n1    f5n1    vss {0.15f*wire*cscale}
Cw_f5nb    f5nb    vss {0.15f*wire*cscale}
Cw_f5r     f5r     vss {0.15f*wire*cscale}
Cw_f5n2    f5n2    vss {0.15f*wire*cscale}
Cw_f5m     f5m     vss {0.15f*wire*cscale}
Cw_f5s     f5s     vss {0.15f*wire*cscale}
Cw_f5t     f5t     vss {0.15f*wire*cscale}
Cw_qb5     qb5     vss {0.15f*wire*cscale}
Cw_q5      q5      vss {0.15f*wire*cscale}
Cw_f6x     f6x     vss {0.15f*wire*cscale}
Cw_f6n1    f6n1    vss {0.15f*wire*cscale}
Cw_f6nb    f6nb    vss {0.15f*wire*cscale}
Cw_f6r     f6r     vss {0.15f*wire*cscale}
Cw_f6n2    f6n2    vss {0.15f*wire*cscale}
Cw_f6m     f6m     vss {0.15f*wire*cscale}
Cw_f6s     f6s     vss {0.15f*wire*cscale}
Cw_f6t     f6t     vss {0.15f*wire*cscale}
Cw_qb6     qb6     vss {0.15f*wire*cscale}
Cw_q6      q6      vss {0.15f*wire*cscale}
Cw_f7x     f7x     vss {0.15f*wire*cscale}
Cw_f7n1    f7n1    vss {0.15f*wire*cscale}
Cw_f7nb    f7nb    vss {0.15f*wire*cscale}
Cw_f7r     f7r     vss {0.15f*wire*cscale}
Cw_f7n2    f7n2    vss {0.15f*wire*cscale}
Cw_f7m     f7m     vss {0.15f*wire*cscale}
Cw_f7s     f7s     vss {0.15f*wire*cscale}
Cw_f7t     f7t     vss {0.15f*wire*cscale}
Cw_qb7     qb7     vss {0.15f*wire*cscale}
Cw_q7      q7      vss {0.15f*wire*cscale}
Cw_f8x     f8x     vss {0.15f*wire*cscale}
Cw_f8n1    f8n1    vss {0.15f*wire*cscale}
Cw_f8nb    f8nb    vss {0.15f*wire*cscale}
Cw_f8r     f8r     vss {0.15f*wire*cscale}
Cw_f8n2    f8n2    vss {0.15f*wire*cscale}
Cw_f8m     f8m     vss {0.15f*wire*cscale}
Cw_f8s     f8s     vss {0.15f*wire*cscale}
Cw_f8t     f8t     vss {0.15f*wire*cscale}
Cw_qb8     qb8     vss {0.15f*wire*cscale}
Cw_q8      q8      vss {0.15f*wire*cscale}
Cw_f9x     f9x     vss {0.15f*wire*cscale}
Cw_f9n1    f9n1    vss {0.15f*wire*cscale}
Cw_f9nb    f9nb    vss {0.15f*wire*cscale}
Cw_f9r     f9r     vss {0.15f*wire*cscale}
Cw_f9n2    f9n2    vss {0.15f*wire*cscale}
Cw_f9m     f9m     vss {0.15f*wire*cscale}
Cw_f9s     f9s     vss {0.15f*wire*cscale}
Cw_f9t     f9t     vss {0.15f*wire*cscale}
Cw_qb9     qb9     vss {0.15f*wire*cscale}
Cw_f10x    f10x    vss {0.15f*wire*cscale}
Cw_f10n1   f10n1   vss {0.15f*wire*cscale}
Cw_f10nb   f10nb   vss {0.15f*wire*cscale}
Cw_f10r    f10r    vss {0.15f*wire*cscale}
Cw_f10n2   f10n2   vss {0.15f*wire*cscale}
Cw_f10m    f10m    vss {0.15f*wire*cscale}
Cw_f10s    f10s    vss {0.15f*wire*cscale}
Cw_f10t    f10t    vss {0.15f*wire*cscale}
Cw_qb10    qb10    vss {0.15f*wire*cscale}
Cw_q10     q10     vss {0.15f*wire*cscale}
Cw_f11x    f11x    vss {0.15f*wire*cscale}
Cw_f11n1   f11n1   vss {0.15f*wire*cscale}
Cw_f11nb   f11nb   vss {0.15f*wire*cscale}
Cw_f11r    f11r    vss {0.15f*wire*cscale}
Cw_f11n2   f11n2   vss {0.15f*wire*cscale}
Cw_f11m    f11m    vss {0.15f*wire*cscale}
Cw_f11s    f11s    vss {0.15f*wire*cscale}
Cw_f11t    f11t    vss {0.15f*wire*cscale}
Cw_qb11    qb11    vss {0.15f*wire*cscale}
Cw_q11     q11     vss {0.15f*wire*cscale}
Cw_ftx     ftx     vss {0.15f*wire*cscale}
Cw_ftn1    ftn1    vss {0.15f*wire*cscale}
Cw_ftnb    ftnb    vss {0.15f*wire*cscale}
Cw_ftr     ftr     vss {0.15f*wire*cscale}
Cw_ftn2    ftn2    vss {0.15f*wire*cscale}
Cw_ftm     ftm     vss {0.15f*wire*cscale}
Cw_fts     fts     vss {0.15f*wire*cscale}
Cw_ftt     ftt     vss {0.15f*wire*cscale}
Cw_qbt     qbt     vss {0.15f*wire*cscale}
.ends counter
