* behavioural stand-in: four first-order stages, stage 1 the mux
* Each n node is vreg minus its p node, so the stand-in cannot latch in common mode as the
* transistor ring could.
.subckt ring vreg vss ref_p ref_n sel_p sel_n band0 band1 band2 band3 band4 rst out_p out_n fb_p fb_n
.param kr=1
.func sw(x, th) {0.5*(1+tanh((x-th)/0.01))}
* rate: calibrated for 5.0 GHz at band code 6, vreg 0.44 V; grows with vreg (about 5.8/V like the
* transistors) and falls with the band code
.func rate() {kr*490u*(1+7*(v(vreg)-0.44))/(1+(v(band0)+2*v(band1)+4*v(band2)+8*v(band3)+16*v(band4))/0.7/6)}
B1p vss s1p I={rate()*(v(vreg)*(1-sw(v(sel_p),0.35)*sw(v(ref_p),v(vreg)/2)-(1-sw(v(sel_p),0.35))*sw(v(fb_p),v(vreg)/2))*(1-sw(v(rst),0.35)) - v(s1p))}
B2p vss out_p I={rate()*(v(vreg)*(1-sw(v(s1p),v(vreg)/2)) - v(out_p))}
B3p vss s3p I={rate()*(v(vreg)*(1-sw(v(out_p),v(vreg)/2)) - v(s3p))}
B4p vss s4p I={rate()*(v(vreg)*(1-sw(v(s3p),v(vreg)/2)) - v(s4p))}
C1p s1p vss 10f
C2p out_p vss 10f
C3p s3p vss 10f
C4p s4p vss 10f
Bon out_n vss V={v(vreg)-v(out_p)}
Bfp fb_p vss V={v(vreg)-v(s4p)}
Bfn fb_n vss V={v(s4p)}
* line current: the transistors draw about 0.4 mA
Rld vreg vss 1.1k
.ends ring
