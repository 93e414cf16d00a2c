.subckt regulator vdd vss vctrl vreg nb_reg en

* error amplifier
Ntail td nb_reg vss vss nmos_lvt nfin=2 nf=30 $ 30 units of the 5 uA bias diode (nfin=2 each): 150 uA tail, 75 uA a side, <= 200 uA budget
Nen cs en td vss nmos_lvt nfin=4 nf=16 $ tail switch for en; 64 fins keep its drop near 20 mV so the tail stays saturated at vctrl = 0.40 V, ss
Nfb md vreg cs vss nmos_lvt nfin=4 nf=32 $ non-inverting input (vreg); 128 fins put 75 uA in weak inversion (gm/I near 25/V) and keep Vgs low, so the tail node stays above 0.15 V at 0.40 V, ss
Nin pg vctrl cs vss nmos_lvt nfin=4 nf=32 $ inverting input (vctrl), matched to Nfb
Nld md md vdd vdd pmos_lvt nfin=4 nf=32 $ mirror diode; 128 fins put 75 uA in weak inversion: Vdsat near 0.12 V at ss, so the output device stays saturated when the pass gate is 0.15 V below vdd (light line at ss)
Nlo pg md vdd vdd pmos_lvt nfin=4 nf=32 $ mirror output, matched to Nld; drives the pass gate and makes it track vdd

* pass device
Npass vreg pg vdd vdd pmos_lvt nfin=4 nf=700 $ 2800 fins: 1.75 mA (line + bleed) at ss, 0.47 V is 0.63 uA a fin, deep enough in weak inversion that |Vds|-|Vdsat| stays near 65 mV (>= 50 mV)
Noff pg en vdd vdd pmos_lvt nfin=2 nf=1 $ pulls the pass gate to vdd while en is low (the tail is off then); 2 fins, it fights nothing
Nbleed vreg nb_reg vss vss nmos_lvt nfin=2 nf=50 $ 50 units of the 5 uA bias diode: 250 uA minimum load. At a light line (0.2 mA) it keeps the pass device's Vsg above the mirror output's Vdsat (ss), so the amplifier keeps its gain; with en low it discharges vreg

* decoupling and compensation on vreg
* Rz puts a zero near the pass gate's pole, so that above both the loop gain falls as an integrator
* and crosses unity between 0.4 and 1.9 GHz over load and corner.
Cdec esr vss {100p*cscale} $ holds vreg against line-current steps; sets the loop gain's slope below the zero, 100 pF keeps the light-line crossover (0.44 GHz at ss, 0.2 mA) near the zero
Rz vreg esr {12*rscale} $ zero at 1/(2 pi Rz Cdec) = 133 MHz; above it the loop gain is (amp gm / pass-gate C) * gm_pass * Rz: 12 ohm puts the crossover at 0.4-1.9 GHz over load and corner (15 ohm left 68 deg at 1.5 mA, 10 ohm cut the light-load bandwidth at ss to 260 MHz)
Chf vreg vss {3p*cscale} $ takes the line's current pulses (5-11 GHz); its pole with Rz (4.4 GHz) stays above the highest crossover

Cw_td td vss {0.15f*wire*cscale}
Cw_cs cs vss {0.15f*wire*cscale}
Cw_md md vss {0.15f*wire*cscale}
Cw_pg pg vss {0.15f*wire*cscale}
Cw_esr esr vss {0.15f*wire*cscale}
.ends regulator
