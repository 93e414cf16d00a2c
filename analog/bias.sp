.subckt bias vdd vss ref en step nb_cp nb_reg vc_preset
* iunit sets the pump's unit current; the switched capacitor CB scales with it
.param iunit=40u vb_nom=0.296 fref_nom=250meg
.param cb_sc={iunit/14/(vb_nom*fref_nom)}

* enable
NENI_P enb en vdd vdd pmos_lvt nfin=1 nf=1      $ minimum: en is static
NENI_N enb en vss vss nmos_lvt nfin=1 nf=1      $ minimum: en is static

* beta multiplier, needs no ref
N1 nbm nbm vss vss nmos_lvt nfin=2 nf=1         $ diode, 1.25 uA per fin: weak to moderate inversion
N2 pb nbm s1 vss nmos_lvt nfin=2 nf=8           $ 8 times N1: dVgs = n VT ln 8, about 75 mV across R1
R1 s1 vss {30k*rscale}                          $ I0 = dVgs/R1, about 2.5 uA
N3 nbm pb vdd vdd pmos_lvt nfin=4 nf=1          $ 0.62 uA per fin: |Vgs| near 0.24 V leaves headroom at ss
N4 pb pb vdd vdd pmos_lvt nfin=4 nf=1           $ mirror diode, as N3: the unit for every copy of I0
NSTE sth enb vdd vdd pmos_lvt nfin=1 nf=1       $ minimum: cuts Rsu's current while en is low
Rsu sth st {2meg*rscale}                        $ about 0.3 uA, well below NST2's 1.25 uA
NST2 st nbm vss vss nmos_lvt nfin=1 nf=1        $ one fin of N1's density, I0/2: holds st low once I0 runs
NST1 vdd st nbm vss nmos_lvt nfin=1 nf=1        $ minimum: a start current into nbm while st is high
NSTD st enb vss vss nmos_lvt nfin=1 nf=1        $ minimum: no start-up while en is low
NOFF1 pb en vdd vdd pmos_lvt nfin=1 nf=1        $ minimum: holds the PMOS mirror line off while en is low
NOFF2 nbm enb vss vss nmos_lvt nfin=1 nf=1      $ minimum: holds the NMOS line off while en is low

* nb_reg, 5 uA from vg/RREG
NRA1 ra1d r rtl vss nmos_lvt nfin=4 nf=2        $ 8 fins at 0.08 uA each: low Vgs keeps the tail saturated with r near 0.29 V
NRA2 pr vg rtl vss nmos_lvt nfin=4 nf=2         $ as NRA1, the input at vg
NRA3 rtl nbm vss vss nmos_lvt nfin=1 nf=1       $ tail, one fin of N1's density: I0/2 = 1.25 uA
NRA4 ra1d ra1d vdd vdd pmos_lvt nfin=2 nf=1     $ mirror load, 0.31 uA per fin: high gain at 0.62 uA a side
NRA5 pr ra1d vdd vdd pmos_lvt nfin=2 nf=1       $ as NRA4, the output side
NRP r pr vdd vdd pmos_lvt nfin=4 nf=1           $ 2.5 uA into RREG at 0.62 uA per fin, as N4
RREG r vss {116k*rscale}                        $ vg/RREG = 2.5 uA
CCR pr vdd {0.5p*cscale}                        $ dominant pole of this loop; r's own pole is near a GHz
NOFF7 pr en vdd vdd pmos_lvt nfin=1 nf=1        $ minimum: holds NRP and NREGP off while en is low
NREGP nb_reg pr vdd vdd pmos_lvt nfin=4 nf=2    $ twice NRP: 5 uA, drain near 0.30 V like r
NREGD nb_reg nb_reg vss vss nmos_lvt nfin=2 nf=1 $ the diode that the regulator mirrors: 2 fins, 5 uA, fixed by the block contract
NOFF3 nb_reg enb vss vss nmos_lvt nfin=1 nf=1   $ minimum: holds the regulator's bias off while en is low

* vc_preset, gate-voltage multiplier
NVP vc_preset pb vdd vdd pmos_lvt nfin=4 nf=3   $ 3 times N4: about 7.5 uA into vc_preset
NVM vc_preset vg vss vss nmos_lvt nfin=3 nf=1   $ 3 fins at about 2.2 uA each, the density where Vgs is equal at tt, ss and ff
RT1 vc_preset ta {160.0k*rscale}                $ chain of 470k, about 1 uA; the ratios set the two levels
RT2 ta tb {22.2k*rscale}                        $ sets the step from 0.44 to 0.47 V
RT3 tb vss {287.8k*rscale}                      $ vg/vc_preset = 287.8k/470k with step high, 310.0k/470k with step low
NSA_N ta stepb vg vss nmos_lvt nfin=1 nf=1      $ tap ta while step is low: minimum, it carries only gate current
NSA_P ta step vg vdd pmos_lvt nfin=1 nf=1       $ the other side of the same pass gate: minimum
NSB_N tb step vg vss nmos_lvt nfin=1 nf=1       $ tap tb while step is high: minimum, it carries only gate current
NSB_P tb stepb vg vdd pmos_lvt nfin=1 nf=1      $ the other side of the same pass gate: minimum
NSTI_P stepb step vdd vdd pmos_lvt nfin=1 nf=1  $ minimum: step is static
NSTI_N stepb step vss vss nmos_lvt nfin=1 nf=1  $ minimum: step is static
Cvp vc_preset vss {0.2p*cscale}                 $ dominant pole of the multiplier loop while the preset switch is open

* non-overlapping clock from ref
NRG1 rgn ref vdd vdd pmos_lvt nfin=1 nf=1       $ rgn = nand(ref, en): minimum, a 250 MHz clock into minimum gates
NRG2 rgn en vdd vdd pmos_lvt nfin=1 nf=1        $ minimum, as NRG1
NRG3 rgn ref rgm vss nmos_lvt nfin=1 nf=1       $ minimum, as NRG1
NRG4 rgm en vss vss nmos_lvt nfin=1 nf=1        $ minimum, as NRG1
NRI_P rg rgn vdd vdd pmos_lvt nfin=1 nf=1       $ rg = ref and en: minimum, as NRG1
NRI_N rg rgn vss vss nmos_lvt nfin=1 nf=1       $ minimum, as NRG1
* ph1 = nor(rgn, ph2d) puts CB on x while ref is high; ph2 = nor(rg, ph1d) empties it while ref is low
NP1A p1m rgn vdd vdd pmos_lvt nfin=1 nf=1       $ minimum: the phases drive two 2-fin switches
NP1B ph1 ph2d p1m vdd pmos_lvt nfin=1 nf=1      $ minimum, as NP1A
NP1C ph1 rgn vss vss nmos_lvt nfin=1 nf=1       $ minimum, as NP1A
NP1D ph1 ph2d vss vss nmos_lvt nfin=1 nf=1      $ minimum, as NP1A
NP2A p2m rg vdd vdd pmos_lvt nfin=1 nf=1        $ minimum, as NP1A
NP2B ph2 ph1d p2m vdd pmos_lvt nfin=1 nf=1      $ minimum, as NP1A
NP2C ph2 rg vss vss nmos_lvt nfin=1 nf=1        $ minimum, as NP1A
NP2D ph2 ph1d vss vss nmos_lvt nfin=1 nf=1      $ minimum, as NP1A
ND1A p1i ph1 vdd vdd pmos_lvt nfin=1 nf=1       $ minimum: two inverters' delay is the non-overlap gap
ND1B p1i ph1 vss vss nmos_lvt nfin=1 nf=1       $ minimum, as ND1A
ND1C ph1d p1i vdd vdd pmos_lvt nfin=1 nf=1      $ minimum, as ND1A
ND1D ph1d p1i vss vss nmos_lvt nfin=1 nf=1      $ minimum, as ND1A
ND2A p2i ph2 vdd vdd pmos_lvt nfin=1 nf=1       $ minimum, as ND1A
ND2B p2i ph2 vss vss nmos_lvt nfin=1 nf=1       $ minimum, as ND1A
ND2C ph2d p2i vdd vdd pmos_lvt nfin=1 nf=1      $ minimum, as ND1A
ND2D ph2d p2i vss vss nmos_lvt nfin=1 nf=1      $ minimum, as ND1A

* switched-capacitor resistor and its loop
NS1 x ph1 cbt vss nmos_lvt nfin=2 nf=1          $ CB to x: Ron CB near 0.5 ps, far below the 2 ns half period
NS2 cbt ph2 vss vss nmos_lvt nfin=2 nf=1        $ empties CB, as NS1
CB cbt vss {cb_sc*cscale}                       $ I_sc = vb CB fref = iunit/14: 39 fF
CH x vss {1p*cscale}                            $ holds x: ripple vb CB/(CH + CC) near 10 mV
NA1 a1d x atl vss nmos_lvt nfin=4 nf=2          $ 8 fins at 0.16 uA each: low Vgs keeps the tail saturated at vb 0.3 V
NA2 pg vg atl vss nmos_lvt nfin=4 nf=2          $ as NA1, the input at vg
NA3 atl nbm vss vss nmos_lvt nfin=1 nf=1        $ tail, one fin of N1's density: I0/2 = 1.25 uA
NA4 a1d a1d vdd vdd pmos_lvt nfin=2 nf=1        $ mirror load, 0.31 uA per fin: high gain at 0.62 uA a side
NA5 pg a1d vdd vdd pmos_lvt nfin=2 nf=1         $ as NA4, the output side
NPSC x pg vdd vdd pmos_lvt nfin=2 nf=2          $ supplies I_sc = iunit/14 into x at 0.7 uA per fin
NPCP ncpd pg vdd vdd pmos_lvt nfin=4 nf=2       $ twice NPSC: iunit/7 into NCPD, both drains near 0.3 V
CC pg ccz {1p*cscale}                           $ Miller compensation across NPSC
RZ ccz x {8k*rscale}                            $ near 1/gm of NPSC: cancels the right-half-plane zero
NOFF4 pg en vdd vdd pmos_lvt nfin=1 nf=1        $ minimum: holds NPSC and NPCP off while en is low
NCPD ncpd ncpd vss vss nmos_lvt nfin=5 nf=1     $ the pump's mirror diode: iunit/7 at 1.14 uA per fin, the pump's unit density
RF ncpd nb_cp {50k*rscale}                      $ ripple filter: pole near 3 MHz, -38 dB at 250 MHz
CF nb_cp vss {1p*cscale}                        $ the filter's capacitor, with RF
NOFF5 ncpd enb vss vss nmos_lvt nfin=1 nf=1     $ minimum: holds the pump's bias off while en is low
NOFF6 nb_cp enb vss vss nmos_lvt nfin=1 nf=1    $ minimum: holds nb_cp at vss while en is low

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
