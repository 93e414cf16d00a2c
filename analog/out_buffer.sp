.subckt out_buffer vdd vss vreg in_p in_n out clk_int
* vreg is not used: every stage runs from vdd and the inputs only drive gates

* restorer, a latch across a and b
* The latch makes a and b switch together at their differential crossing; without it a falls
* (only vreg on its n device) much more slowly than it rises, and out's duty drifts.
Nrna  a    in_p vss vss nmos_lvt nfin=4 nf=3   $ 12 fins: pulls a low with only vreg on its gate
Nrpa  a    in_p vdd vdd pmos_lvt nfin=4 nf=1   $ 4 fins: full-drive rise of a; weak (leaks) at vreg
Nrnb  b    in_n vss vss nmos_lvt nfin=4 nf=3   $ mirror of Nrna
Nrpb  b    in_n vdd vdd pmos_lvt nfin=4 nf=1   $ mirror of Nrpa
Nlna  a    b    vss vss nmos_lvt nfin=2 nf=1   $ 2 fins: completes a's fall once b is high
Nlpa  a    b    vdd vdd pmos_lvt nfin=2 nf=1   $ 2 fins: small so that Nrna overpowers it at vreg 0.40 V
Nlnb  b    a    vss vss nmos_lvt nfin=2 nf=1   $ mirror of Nlna
Nlpb  b    a    vdd vdd pmos_lvt nfin=2 nf=1   $ mirror of Nlpa

* second stage, equal loads on both sides
Nsna  a2   a    vss vss nmos_lvt nfin=3 nf=2   $ 6 fins: drives a3 (~2.8 fF) as Nsnb drives clk_int
Nspa  a2   a    vdd vdd pmos_lvt nfin=4 nf=2   $ 8 fins: PMOS weaker than NMOS at ss
Nsnb  clk_int b vss vss nmos_lvt nfin=3 nf=2   $ mirror of Nsna; clk_int (the counter's 3 fF + wire) is taken here for a short latency
Nspb  clk_int b vdd vdd pmos_lvt nfin=4 nf=2   $ mirror of Nspa

* taper to the 25 fF load, fan-out 4 to 5
Nt3n  a3   a2   vss vss nmos_lvt nfin=4 nf=5   $ 20 fins: drives the output stage's gate (~5.5 fF)
Nt3p  a3   a2   vdd vdd pmos_lvt nfin=4 nf=6   $ 24 fins: PMOS weaker at ss
Nton  out  a3   vss vss nmos_lvt nfin=4 nf=10  $ 40 fins: 25 fF with 23 ps (10-90%) edges at ss
Ntop  out  a3   vdd vdd pmos_lvt nfin=4 nf=12  $ 48 fins: PMOS weaker at ss

Cw_a   a   vss {0.15f*wire*cscale}
Cw_b   b   vss {0.15f*wire*cscale}
Cw_a2  a2  vss {0.15f*wire*cscale}
Cw_a3  a3  vss {0.15f*wire*cscale}
.ends out_buffer
