* bias: pump current reference, regulator bias and preset voltage for Meetrix.
*
* Ports: vdd vss ref en step nb_cp nb_reg vc_preset
*
* 1. Start-up branch (needs no ref): a weak-inversion beta multiplier (N1/N2/R1, PMOS mirror N3/N4)
*    gives I0 = n*VT*ln(8)/R1 ~ 2.5 uA. Its temperature rise (T) and the resistor spread (rscale)
*    cancel at the three corners (ss: hot and R x1.2; ff: cold and R x0.8). A resistor start-up
*    (Rsu, Nst1, Nst2) turns on only while nbm is low. Outputs of this branch:
*      nb_reg    : diode NREGD (nmos_lvt nfin=2 nf=1) fed 5 uA = 2 vg/RREG by NREGP (see below).
*      vc_preset : a gate-voltage multiplier. NVM carries ~2.2 uA per fin, near the density where the
*                  nmos_lvt gate-source voltage is the same at tt/25 C, ss/105 C and ff/-40 C
*                  (~0.30 V: the slow corner's higher threshold is offset by its heat, the fast
*                  corner's lower threshold by its cold). Its gate hangs on a tap of the chain
*                  RT1..RT3 across vc_preset, so vc_preset = Vgs(NVM) x (chain / part below tap):
*                  0.44 V with the gate on tap ta (step low), 0.47 V on tap tb (step high).
*                  Trim against corners: the fin count of NVM sets its density onto the point where
*                  Vgs is equal at tt/ss/ff; the tap ratios (resistor ratios, so rscale cancels)
*                  then set the two levels. Nothing depends on vdd except through the mirror.
* 2. Pump reference (needs ref): a switched-capacitor resistor CB, clocked by non-overlapping phases
*    ph1/ph2 made from ref, is held at vb = Vgs(NVM) by the OTA NA1..NA5 driving NPSC; so
*    I_sc = vb * CB * fref (CB is x cscale, so Icp/C_lf holds over the passive spread). NPCP copies
*    I_sc into the diode NCPD (nmos_lvt nfin=5 nf=1, Iunit/7 = 5.71 uA, 1.14 uA per fin); RF/CF filter
*    the 250 MHz ripple before nb_cp. If ref stops, I_sc decays to zero (the pump is off then);
*    from en rising (ref running) it settled in ~0.5 us at tt in the bias bench; a restart after ref
*    returns was not simulated.
* en (active high) turns everything on; en low pulls nb_cp, nb_reg and the mirror lines off.
* Budget at tt: I0 x 2 (5) + OTA tails 2.5 + nb_reg 2.5 + 5 + vc_preset 7.5 + SC 2.9 + 5.7 + clock ~ 32 uA.
*
* The lead may retune the pump's unit current: Iunit is set by the parameter iunit below (CB scales
* with it; vb_nom is the nominal vb, fref_nom the reference).

.subckt bias vdd vss ref en step nb_cp nb_reg vc_preset
.param iunit=40u vb_nom=0.296 fref_nom=250meg
.param cb_sc={iunit/14/(vb_nom*fref_nom)}

* ---- enable ----
NENI_P enb en vdd vdd pmos_lvt nfin=1 nf=1      $ minimum inverter: static control
NENI_N enb en vss vss nmos_lvt nfin=1 nf=1      $ en inverter, n side: minimum, static control

* ---- beta multiplier (start-up branch) ----
N1 nbm nbm vss vss nmos_lvt nfin=2 nf=1         $ diode, 1.25 uA per fin: weak/moderate inversion
N2 pb nbm s1 vss nmos_lvt nfin=2 nf=8           $ K = 8 times N1: dVgs = n VT ln 8 ~ 75 mV across R1
R1 s1 vss {30k*rscale}                          $ I0 = dVgs/R1 ~ 2.5 uA
N3 nbm pb vdd vdd pmos_lvt nfin=4 nf=1          $ mirror, 0.62 uA per fin: |Vgs| ~ 0.24 V leaves headroom at ss
N4 pb pb vdd vdd pmos_lvt nfin=4 nf=1           $ diode of the PMOS mirror (unit for every copy of I0)
* start-up: Rsu pulls st high while no current flows; Nst1 then feeds nbm; once I0 runs, Nst2 pulls st low
NSTE sth enb vdd vdd pmos_lvt nfin=1 nf=1       $ cuts Rsu's current when en is low
Rsu sth st {2meg*rscale}                        $ ~0.3 uA, well below Nst2's 1.25 uA
NST2 st nbm vss vss nmos_lvt nfin=1 nf=1        $ copy of I0/2: holds st near vss while running
NST1 vdd st nbm vss nmos_lvt nfin=1 nf=1        $ injects start current into nbm while st is high
NSTD st enb vss vss nmos_lvt nfin=1 nf=1        $ no start-up while en is low
NOFF1 pb en vdd vdd pmos_lvt nfin=1 nf=1        $ en low: PMOS mirror line off
NOFF2 nbm enb vss vss nmos_lvt nfin=1 nf=1      $ en low: NMOS line off

* ---- nb_reg: 5 uA diode for the regulator, from vg/RREG (flat in temperature, x 1/rscale) ----
* The OTA NRA1..NRA5 holds r at vg (~0.29 V, the flat-temperature gate voltage of NVM), so NRP
* carries vg/RREG = 2.5 uA and NREGP twice that. A copy of I0 (PTAT) would move +31% at tt/105 C and
* +59% at ff/105 C (I0 ~ T/R); this current moves only with rscale (0.83x at ss, 1.25x at ff).
NRA1 ra1d r rtl vss nmos_lvt nfin=4 nf=2        $ OTA + input (diode side), low density like the SC OTA
NRA2 pr vg rtl vss nmos_lvt nfin=4 nf=2         $ OTA - input at vg
NRA3 rtl nbm vss vss nmos_lvt nfin=1 nf=1       $ tail: half of I0 (1.25 uA)
NRA4 ra1d ra1d vdd vdd pmos_lvt nfin=2 nf=1     $ mirror load
NRA5 pr ra1d vdd vdd pmos_lvt nfin=2 nf=1       $ mirror load, output side (pr): same as NRA4
NRP r pr vdd vdd pmos_lvt nfin=4 nf=1           $ 2.5 uA into RREG, 0.62 uA per fin (as N4)
RREG r vss {116k*rscale}                        $ vg/RREG = 2.5 uA
CCR pr vdd {0.5p*cscale}                        $ dominant pole of this loop (r's pole is ~GHz)
NOFF7 pr en vdd vdd pmos_lvt nfin=1 nf=1        $ en low: NRP/NREGP off
NREGP nb_reg pr vdd vdd pmos_lvt nfin=4 nf=2    $ 2 x NRP: 5 uA; drain ~0.30 V like r
NREGD nb_reg nb_reg vss vss nmos_lvt nfin=2 nf=1 $ the diode the regulator mirrors (contract: nfin=2 nf=1, 5 uA)
NOFF3 nb_reg enb vss vss nmos_lvt nfin=1 nf=1   $ en low: regulator bias off

* ---- vc_preset: gate-voltage multiplier on the zero-temperature-coefficient density ----
NVP vc_preset pb vdd vdd pmos_lvt nfin=4 nf=3   $ 3 x N4: ~7.5 uA into vc_preset
NVM vc_preset vg vss vss nmos_lvt nfin=3 nf=1   $ 3 fins at ~2.2 uA each: Vgs equal at tt/ss/ff
RT1 vc_preset ta {160.0k*rscale}                $ chain ~0.47/470k = 1 uA; ratios set the two levels
RT2 ta tb {22.2k*rscale}                          $ vc_preset(0.47) - vc_preset(0.44) step
RT3 tb vss {287.8k*rscale}                        $ vg/vc_preset = 287.8k/470k (step high), 310.0k/470k (step low)
NSA_N ta stepb vg vss nmos_lvt nfin=1 nf=1      $ tap select (no DC current: gate only): step low -> ta
NSA_P ta step vg vdd pmos_lvt nfin=1 nf=1       $ tap select TG p side (step low: ta): minimum, gate current only
NSB_N tb step vg vss nmos_lvt nfin=1 nf=1       $ step high -> tb
NSB_P tb stepb vg vdd pmos_lvt nfin=1 nf=1      $ tap select TG p side (step high: tb): minimum, gate current only
NSTI_P stepb step vdd vdd pmos_lvt nfin=1 nf=1  $ step inverter
NSTI_N stepb step vss vss nmos_lvt nfin=1 nf=1  $ step inverter, n side: minimum, static control
Cvp vc_preset vss {0.2p*cscale}                 $ dominant pole of the multiplier loop when the preset switch is open

* ---- non-overlapping clock from ref (gated by en) ----
NRG1 rgn ref vdd vdd pmos_lvt nfin=1 nf=1       $ NAND(ref, en)
NRG2 rgn en vdd vdd pmos_lvt nfin=1 nf=1        $ NAND(ref, en) p (en): minimum, a 250 MHz clock into minimum gates
NRG3 rgn ref rgm vss nmos_lvt nfin=1 nf=1       $ NAND(ref, en) n (ref), series: minimum
NRG4 rgm en vss vss nmos_lvt nfin=1 nf=1        $ NAND(ref, en) n (en), series: minimum
NRI_P rg rgn vdd vdd pmos_lvt nfin=1 nf=1       $ rg = ref and en
NRI_N rg rgn vss vss nmos_lvt nfin=1 nf=1       $ rg = ref and en, inverter n side: minimum
* ph1 = NOR(rgn, ph2d): CB on x while ref high; ph2 = NOR(rg, ph1d): CB shorted while ref low
NP1A p1m rgn vdd vdd pmos_lvt nfin=1 nf=1       $ ph1 = NOR(rgn, ph2d), p series (rgn): minimum
NP1B ph1 ph2d p1m vdd pmos_lvt nfin=1 nf=1      $ ph1 NOR, p series (ph2d): minimum
NP1C ph1 rgn vss vss nmos_lvt nfin=1 nf=1       $ ph1 NOR, n (rgn): minimum
NP1D ph1 ph2d vss vss nmos_lvt nfin=1 nf=1      $ ph1 NOR, n (ph2d): minimum
NP2A p2m rg vdd vdd pmos_lvt nfin=1 nf=1        $ ph2 = NOR(rg, ph1d), p series (rg): minimum
NP2B ph2 ph1d p2m vdd pmos_lvt nfin=1 nf=1      $ ph2 NOR, p series (ph1d): minimum
NP2C ph2 rg vss vss nmos_lvt nfin=1 nf=1        $ ph2 NOR, n (rg): minimum
NP2D ph2 ph1d vss vss nmos_lvt nfin=1 nf=1      $ ph2 NOR, n (ph1d): minimum
ND1A p1i ph1 vdd vdd pmos_lvt nfin=1 nf=1       $ two inverters: the non-overlap delay
ND1B p1i ph1 vss vss nmos_lvt nfin=1 nf=1       $ non-overlap delay inverter, n: minimum (its delay is the gap)
ND1C ph1d p1i vdd vdd pmos_lvt nfin=1 nf=1      $ non-overlap delay, second inverter p: minimum
ND1D ph1d p1i vss vss nmos_lvt nfin=1 nf=1      $ non-overlap delay, second inverter n: minimum
ND2A p2i ph2 vdd vdd pmos_lvt nfin=1 nf=1       $ non-overlap delay of ph2, inverter p: minimum (its delay is the gap)
ND2B p2i ph2 vss vss nmos_lvt nfin=1 nf=1       $ non-overlap delay of ph2, inverter n: minimum
ND2C ph2d p2i vdd vdd pmos_lvt nfin=1 nf=1      $ non-overlap delay of ph2, second inverter p: minimum
ND2D ph2d p2i vss vss nmos_lvt nfin=1 nf=1      $ non-overlap delay of ph2, second inverter n: minimum

* ---- switched-capacitor resistor and its regulation loop ----
NS1 x ph1 cbt vss nmos_lvt nfin=2 nf=1          $ CB to x: Ron*CB ~ 0.5 ps << 2 ns half period
NS2 cbt ph2 vss vss nmos_lvt nfin=2 nf=1        $ CB discharge
CB cbt vss {cb_sc*cscale}                       $ R_sc = 1/(CB fref); I_sc = vb CB fref = Iunit/14 (39 fF)
CH x vss {1p*cscale}                            $ holds x: ripple vb CB/(CH+CC) ~ 10 mV
NA1 a1d x atl vss nmos_lvt nfin=4 nf=2          $ OTA + input (diode side), 0.16 uA per fin: low Vgs keeps the tail saturated at vb 0.3 V
NA2 pg vg atl vss nmos_lvt nfin=4 nf=2          $ OTA - input at vb
NA3 atl nbm vss vss nmos_lvt nfin=1 nf=1        $ tail: half of I0 (1.25 uA)
NA4 a1d a1d vdd vdd pmos_lvt nfin=2 nf=1        $ mirror load
NA5 pg a1d vdd vdd pmos_lvt nfin=2 nf=1         $ mirror load, output side (pg): same as NA4
NPSC x pg vdd vdd pmos_lvt nfin=2 nf=2          $ supplies I_sc = Iunit/14 into x, 0.7 uA per fin
NPCP ncpd pg vdd vdd pmos_lvt nfin=4 nf=2       $ 2 x NPSC: Iunit/7 into NCPD (x and ncpd both ~0.3 V)
CC pg ccz {1p*cscale}                           $ Miller compensation across NPSC
RZ ccz x {8k*rscale}                            $ cancels the right-half-plane zero (~1/gm of NPSC)
NOFF4 pg en vdd vdd pmos_lvt nfin=1 nf=1        $ en low: NPSC/NPCP off
NCPD ncpd ncpd vss vss nmos_lvt nfin=5 nf=1     $ the pump's mirror diode: Iunit/7, 1.14 uA per fin
RF ncpd nb_cp {50k*rscale}                      $ ripple filter: pole ~3 MHz, -38 dB at 250 MHz
CF nb_cp vss {1p*cscale}
NOFF5 ncpd enb vss vss nmos_lvt nfin=1 nf=1     $ en low: pump bias off
NOFF6 nb_cp enb vss vss nmos_lvt nfin=1 nf=1    $ en low: holds nb_cp at vss: minimum

* ---- wire loads on internal nets ----
Cw_enb enb vss {0.15f*wire*cscale}
Cw_nbm nbm vss {0.15f*wire*cscale}
Cw_pb pb vss {0.15f*wire*cscale}
Cw_s1 s1 vss {0.15f*wire*cscale}
Cw_sth sth vss {0.15f*wire*cscale}
Cw_st st vss {0.15f*wire*cscale}
Cw_vg vg vss {0.15f*wire*cscale}
Cw_ta ta vss {0.15f*wire*cscale}
Cw_tb tb vss {0.15f*wire*cscale}
Cw_stepb stepb vss {0.15f*wire*cscale}
Cw_rgn rgn vss {0.15f*wire*cscale}
Cw_rgm rgm vss {0.15f*wire*cscale}
Cw_rg rg vss {0.15f*wire*cscale}
Cw_p1m p1m vss {0.15f*wire*cscale}
Cw_p2m p2m vss {0.15f*wire*cscale}
Cw_ph1 ph1 vss {0.15f*wire*cscale}
Cw_ph2 ph2 vss {0.15f*wire*cscale}
Cw_p1i p1i vss {0.15f*wire*cscale}
Cw_p2i p2i vss {0.15f*wire*cscale}
Cw_ph1d ph1d vss {0.15f*wire*cscale}
Cw_ph2d ph2d vss {0.15f*wire*cscale}
Cw_x x vss {0.15f*wire*cscale}
Cw_cbt cbt vss {0.15f*wire*cscale}
Cw_a1d a1d vss {0.15f*wire*cscale}
Cw_atl atl vss {0.15f*wire*cscale}
Cw_pg pg vss {0.15f*wire*cscale}
Cw_ccz ccz vss {0.15f*wire*cscale}
Cw_ncpd ncpd vss {0.15f*wire*cscale}
Cw_ra1d ra1d vss {0.15f*wire*cscale}
Cw_rtl rtl vss {0.15f*wire*cscale}
Cw_pr pr vss {0.15f*wire*cscale}
Cw_r r vss {0.15f*wire*cscale}
.ends bias
