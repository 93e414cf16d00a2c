* out_buffer: level restorer (vreg swing -> vdd swing) and tapered inverter chain on vdd.
* Ports: vdd vss vreg in_p in_n out clk_int
*   in_p, in_n : the ring's stage-2 outputs, complementary, 0..vreg (0.40-0.47 V), 2.5-5.5 GHz
*   out        : rises with in_p, full vdd swing, drives the 25 fF clock-tree root (4 gates from in_p)
*   clk_int    : rises when in_p falls (in_n rises), full vdd swing, 2 gates from in_n, for the counter
*   vreg       : not used inside: every stage runs from vdd and the inputs only drive gates, so the
*                block draws no current from the line supply (the port stays for the block contract)
* 16 devices. Wire loads on the internal nets a, b, a2, a3 (ports carry theirs in the level above).
.subckt out_buffer vdd vss vreg in_p in_n out clk_int
* Restorer: an inverter on vdd from each input, and a cross-coupled latch across their outputs a, b.
* With vreg on its gate the input NMOS is only moderately on, so it is wider than its PMOS; with vreg
* on the gate the input PMOS stays weakly on (~2 uA a fin), and the latch pulls that side fully low.
* Without the latch, a falls (NMOS, vreg on the gate) much more slowly than it rises (PMOS, full
* drive) and out's duty cycle fell to 45-47% at ss, vreg 0.40 V, 5.5 GHz (doc/design-notes.md);
* the latch makes a and b switch together, at their differential crossing.
Nrna  a    in_p vss vss nmos_lvt nfin=4 nf=3   $ 12 fins: pulls a low with only vreg on its gate
Nrpa  a    in_p vdd vdd pmos_lvt nfin=4 nf=1   $ 4 fins: full-drive rise of a; weak (leaks) at vreg
Nrnb  b    in_n vss vss nmos_lvt nfin=4 nf=3   $ mirror of Nrna
Nrpb  b    in_n vdd vdd pmos_lvt nfin=4 nf=1   $ mirror of Nrpa
Nlna  a    b    vss vss nmos_lvt nfin=2 nf=1   $ latch: completes a's fall once b is high
Nlpa  a    b    vdd vdd pmos_lvt nfin=2 nf=1   $ latch: small so that Nrna overpowers it at vreg 0.40 V
Nlnb  b    a    vss vss nmos_lvt nfin=2 nf=1   $ mirror of Nlna
Nlpb  b    a    vdd vdd pmos_lvt nfin=2 nf=1   $ mirror of Nlpa
* Second stage, one inverter a side with equal loads: a2 drives a3's gate (~2.8 fF), clk_int drives
* the counter's clock input (3 fF + 1 fF wire). clk_int is taken here for a short latency.
Nsna  a2   a    vss vss nmos_lvt nfin=3 nf=2   $ 6 fins: drives a3 (~2.8 fF) as Nsnb drives clk_int
Nspa  a2   a    vdd vdd pmos_lvt nfin=4 nf=2   $ 8 fins: PMOS weaker than NMOS at ss
Nsnb  clk_int b vss vss nmos_lvt nfin=3 nf=2   $ mirror of Nsna (clk_int: 4 fF + wire, similar load)
Nspb  clk_int b vdd vdd pmos_lvt nfin=4 nf=2   $ mirror of Nspa
* Taper to the 25 fF load: a2 -> a3 -> out, fan-out about 4 to 5 a stage.
Nt3n  a3   a2   vss vss nmos_lvt nfin=4 nf=5   $ 20 fins: drives the output stage's gate (~5.5 fF)
Nt3p  a3   a2   vdd vdd pmos_lvt nfin=4 nf=6   $ 24 fins: PMOS weaker at ss
Nton  out  a3   vss vss nmos_lvt nfin=4 nf=10  $ 40 fins: 25 fF with 23 ps (10-90%) edges at ss
Ntop  out  a3   vdd vdd pmos_lvt nfin=4 nf=12  $ 48 fins: PMOS weaker at ss
* Wire loads of the internal nets
Cw_a   a   vss {0.15f*wire*cscale}
Cw_b   b   vss {0.15f*wire*cscale}
Cw_a2  a2  vss {0.15f*wire*cscale}
Cw_a3  a3  vss {0.15f*wire*cscale}
.ends out_buffer
