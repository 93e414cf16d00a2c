.subckt pump vdd vss vctrl up upb dn dnb nb_cp en gain0 gain1 gain2

* cell enables: e_k = gain_k and en
NEI_P enb en vdd vdd pmos_lvt nfin=1 nf=1       $ minimum: en is static
NEI_N enb en vss vss nmos_lvt nfin=1 nf=1       $ minimum: en is static
NG0A e0b gain0 vdd vdd pmos_lvt nfin=1 nf=1     $ e0b = nand(gain0, en): minimum, static controls
NG0B e0b en vdd vdd pmos_lvt nfin=1 nf=1        $ minimum, as NG0A
NG0C e0b gain0 m0 vss nmos_lvt nfin=1 nf=1      $ minimum, as NG0A
NG0D m0 en vss vss nmos_lvt nfin=1 nf=1         $ minimum, as NG0A
NG0E e0 e0b vdd vdd pmos_lvt nfin=1 nf=1        $ e0 = not e0b: minimum, static
NG0F e0 e0b vss vss nmos_lvt nfin=1 nf=1        $ minimum, as NG0E
NG1A e1b gain1 vdd vdd pmos_lvt nfin=1 nf=1     $ e1b = nand(gain1, en): minimum, static controls
NG1B e1b en vdd vdd pmos_lvt nfin=1 nf=1        $ minimum, as NG1A
NG1C e1b gain1 m1 vss nmos_lvt nfin=1 nf=1      $ minimum, as NG1A
NG1D m1 en vss vss nmos_lvt nfin=1 nf=1         $ minimum, as NG1A
NG1E e1 e1b vdd vdd pmos_lvt nfin=1 nf=1        $ e1 = not e1b: minimum, static
NG1F e1 e1b vss vss nmos_lvt nfin=1 nf=1        $ minimum, as NG1E
NG2A e2b gain2 vdd vdd pmos_lvt nfin=1 nf=1     $ e2b = nand(gain2, en): minimum, static controls
NG2B e2b en vdd vdd pmos_lvt nfin=1 nf=1        $ minimum, as NG2A
NG2C e2b gain2 m2 vss nmos_lvt nfin=1 nf=1      $ minimum, as NG2A
NG2D m2 en vss vss nmos_lvt nfin=1 nf=1         $ minimum, as NG2A
NG2E e2 e2b vdd vdd pmos_lvt nfin=1 nf=1        $ e2 = not e2b: minimum, static
NG2F e2 e2b vss vss nmos_lvt nfin=1 nf=1        $ minimum, as NG2E

* gate switches
* A cell is switched at its gate (to nb_cp or pb, or off to a rail), so that no switch sits in
* the up path's headroom.
NTBN_N nb_cp en gnb vss nmos_lvt nfin=1 nf=1    $ passes nb_cp to the base down cell: minimum, a gate line
NTBN_P nb_cp enb gnb vdd pmos_lvt nfin=1 nf=1   $ the other side of the same pass gate: minimum
NOBN gnb enb vss vss nmos_lvt nfin=1 nf=1       $ holds the base down cell off while en is low: minimum
NTBP_N pb en gpb vss nmos_lvt nfin=1 nf=1       $ passes pb to the base up cell: minimum, a gate line
NTBP_P pb enb gpb vdd pmos_lvt nfin=1 nf=1      $ the other side of the same pass gate: minimum
NOBP gpb en vdd vdd pmos_lvt nfin=1 nf=1        $ holds the base up cell off while en is low: minimum
NT0N_N nb_cp e0 gn0 vss nmos_lvt nfin=1 nf=1    $ passes nb_cp to the gain0 down cell: minimum, a gate line
NT0N_P nb_cp e0b gn0 vdd pmos_lvt nfin=1 nf=1   $ the other side of the same pass gate: minimum
NO0N gn0 e0b vss vss nmos_lvt nfin=1 nf=1       $ holds the gain0 down cell off while e0 is low: minimum
NT0P_N pb e0 gp0 vss nmos_lvt nfin=1 nf=1       $ passes pb to the gain0 up cell: minimum, a gate line
NT0P_P pb e0b gp0 vdd pmos_lvt nfin=1 nf=1      $ the other side of the same pass gate: minimum
NO0P gp0 e0 vdd vdd pmos_lvt nfin=1 nf=1        $ holds the gain0 up cell off while e0 is low: minimum
NT1N_N nb_cp e1 gn1 vss nmos_lvt nfin=1 nf=1    $ passes nb_cp to the gain1 down cell: minimum, a gate line
NT1N_P nb_cp e1b gn1 vdd pmos_lvt nfin=1 nf=1   $ the other side of the same pass gate: minimum
NO1N gn1 e1b vss vss nmos_lvt nfin=1 nf=1       $ holds the gain1 down cell off while e1 is low: minimum
NT1P_N pb e1 gp1 vss nmos_lvt nfin=1 nf=1       $ passes pb to the gain1 up cell: minimum, a gate line
NT1P_P pb e1b gp1 vdd pmos_lvt nfin=1 nf=1      $ the other side of the same pass gate: minimum
NO1P gp1 e1 vdd vdd pmos_lvt nfin=1 nf=1        $ holds the gain1 up cell off while e1 is low: minimum
NT2N_N nb_cp e2 gn2 vss nmos_lvt nfin=1 nf=1    $ passes nb_cp to the gain2 down cell: minimum, a gate line
NT2N_P nb_cp e2b gn2 vdd pmos_lvt nfin=1 nf=1   $ the other side of the same pass gate: minimum
NO2N gn2 e2b vss vss nmos_lvt nfin=1 nf=1       $ holds the gain2 down cell off while e2 is low: minimum
NT2P_N pb e2 gp2 vss nmos_lvt nfin=1 nf=1       $ passes pb to the gain2 up cell: minimum, a gate line
NT2P_P pb e2b gp2 vdd pmos_lvt nfin=1 nf=1      $ the other side of the same pass gate: minimum
NO2P gp2 e2 vdd vdd pmos_lvt nfin=1 nf=1        $ holds the gain2 up cell off while e2 is low: minimum

* current cells, a unit being one nmos fin or two pmos fins (iunit/35)
NDB sd gnb vss vss nmos_lvt nfin=3 nf=7         $ base, 21 units: 0.6 iunit
ND0 sd gn0 vss vss nmos_lvt nfin=5 nf=1         $ 5 units: iunit/7
ND1 sd gn1 vss vss nmos_lvt nfin=5 nf=2         $ 10 units: 2 iunit/7
ND2 sd gn2 vss vss nmos_lvt nfin=5 nf=4         $ 20 units: 4 iunit/7
NUB su gpb vdd vdd pmos_lvt nfin=6 nf=7         $ base, 21 units: 0.57 uA per fin keeps |Vdsat| near 0.1 V
NU0 su gp0 vdd vdd pmos_lvt nfin=5 nf=2         $ 5 units, 10 fins: iunit/7
NU1 su gp1 vdd vdd pmos_lvt nfin=5 nf=4         $ 10 units, 20 fins: 2 iunit/7
NU2 su gp2 vdd vdd pmos_lvt nfin=5 nf=8         $ 20 units, 40 fins: 4 iunit/7

* switch drivers
* Each pin drives one inverter whose output is a switch gate, so up, upb, dn and dnb each load the
* pfd with the same 6 fins. The pfd gives each pair a true and a complement of equal delay; these
* inverters set where the pair's gates cross. A p-switch conducts only with its gate below about
* su - |Vtp| (0.2-0.25 V), an n-switch only above sd + Vtn (about 0.5 V), so the up pair's gates fall
* fast and rise slowly (they cross low) and the down pair's rise fast and fall slowly (they cross
* high): each pair makes before it breaks, at both edges.
NIUN_N gun up vss vss nmos_lvt nfin=4 nf=1      $ gun = not up, NSU_ON's gate: 4 n-fins fall fast
NIUN_P gun up vdd vdd pmos_lvt nfin=2 nf=1      $ 2 p-fins rise slowly (1.5 n-fins against 4): crossing low
NIUF_N guf upb vss vss nmos_lvt nfin=4 nf=1     $ guf = not upb, NSU_OFF's gate: as NIUN_N
NIUF_P guf upb vdd vdd pmos_lvt nfin=2 nf=1     $ as NIUN_P
NIDN_P gdn dnb vdd vdd pmos_lvt nfin=5 nf=1     $ gdn = not dnb, NSD_ON's gate: 5 p-fins rise fast
NIDN_N gdn dnb vss vss nmos_lvt nfin=1 nf=1     $ 1 n-fin falls slowly: crossing high, so sd dips less
NIDF_P gdf dn vdd vdd pmos_lvt nfin=5 nf=1      $ gdf = not dn, NSD_OFF's gate: as NIDN_P
NIDF_N gdf dn vss vss nmos_lvt nfin=1 nf=1      $ as NIDN_N

* steering switches
NSU_ON vctrl gun su vdd pmos_lvt nfin=4 nf=4    $ 16 fins: 10-20 mV at 64 uA leaves the up source its headroom
NSU_OFF dump guf su vdd pmos_lvt nfin=4 nf=4    $ as NSU_ON, so su sees the same load either way
NSD_ON vctrl gdn sd vss nmos_lvt nfin=4 nf=3    $ 12 fins: a cascode of the down cells, sd near 0.3 V
NSD_OFF dump gdf sd vss nmos_lvt nfin=4 nf=3    $ as NSD_ON, so sd sees the same load either way

* matching amplifier
* The off branch dump carries I_up - I_dn while both pairs are off, and only the amplifier's gate
* besides, so it integrates the difference. A pre-amplifier compares dump with vctrl; its outputs
* steer the tail of a second pair between the dummy diode NPA and NPB, whose gate pb feeds the up
* cells: dump above vctrl takes current from NPB, and the up cells give less. The loop settles
* where the idle currents are equal with dump = vctrl + the pre-amplifier's offset and what its
* gain leaves of the correction, so the match is set on the main cells themselves. pb is a diode
* node and qa, qb diode-loaded (low impedance), so dump's capacitance is the loop's dominant pole.
NQT tq nb_cp tqt vss nmos_lvt nfin=4 nf=2       $ pre-amplifier tail, two 8-fin devices in series: about 4.5 uA
NQT2 tqt nb_cp vss vss nmos_lvt nfin=4 nf=2     $ the stack's lower device
NQP qa dump tq vss nmos_lvt nfin=4 nf=16        $ input pair, 64 fins a side: sigma(dVth) 3.1 mV, the loop's offset; weak inversion keeps the tail's headroom at vctrl 0.35 V
NQM qb vctrl tq vss nmos_lvt nfin=4 nf=16       $ as NQP, the vctrl side
NLA qa qa vdd vdd pmos_lvt nfin=2 nf=2          $ diode load, 4 fins
NLB qb qb vdd vdd pmos_lvt nfin=2 nf=2          $ as NLA
NXA qa qb vdd vdd pmos_lvt nfin=1 nf=1          $ cross-coupled, a quarter of the diode: gain about 3 (at half, ff at -40 C had no operating point)
NXB qb qa vdd vdd pmos_lvt nfin=1 nf=1          $ as NXA
NAT ta nb_cp tat vss nmos_lvt nfin=4 nf=8       $ second tail, two 32-fin devices in series (about 16 units, 18 uA): sigma(dVth) 3.1 mV
NAT2 tat nb_cp vss vss nmos_lvt nfin=4 nf=8     $ the stack's lower device
NAP ad qb ta vss nmos_lvt nfin=4 nf=8           $ second pair, 32 fins a side: qb rises with dump and takes the tail from NPB
NAM pb qa ta vss nmos_lvt nfin=4 nf=8           $ as NAP; its drain is pb
NPA ad ad vdd vdd pmos_lvt nfin=4 nf=3          $ dummy diode, as NPB: the pair's drains sit at equal voltages
NPB pb pb vdd vdd pmos_lvt nfin=4 nf=3          $ diode of 6 up units (12 fins); the up cells mirror it. At balance it takes 3/4 of half the tail, so the correction spans -100 to +167% (at 16 fins, +100% was too little for seed 12 at ff)
CDUMP dump vss {500f*cscale}                    $ the loop's dominant pole; holds dump through a net pulse: 40 ps at 64 uA moves it 5 mV

Cw_gun gun vss {0.15f*wire*cscale}
Cw_guf guf vss {0.15f*wire*cscale}
Cw_gdn gdn vss {0.15f*wire*cscale}
Cw_gdf gdf vss {0.15f*wire*cscale}
Cw_enb enb vss {0.15f*wire*cscale}
Cw_e0b e0b vss {0.15f*wire*cscale}
Cw_e1b e1b vss {0.15f*wire*cscale}
Cw_e2b e2b vss {0.15f*wire*cscale}
Cw_e0 e0 vss {0.15f*wire*cscale}
Cw_e1 e1 vss {0.15f*wire*cscale}
Cw_e2 e2 vss {0.15f*wire*cscale}
Cw_m0 m0 vss {0.15f*wire*cscale}
Cw_m1 m1 vss {0.15f*wire*cscale}
Cw_m2 m2 vss {0.15f*wire*cscale}
Cw_gnb gnb vss {0.15f*wire*cscale}
Cw_gn0 gn0 vss {0.15f*wire*cscale}
Cw_gn1 gn1 vss {0.15f*wire*cscale}
Cw_gn2 gn2 vss {0.15f*wire*cscale}
Cw_gpb gpb vss {0.15f*wire*cscale}
Cw_gp0 gp0 vss {0.15f*wire*cscale}
Cw_gp1 gp1 vss {0.15f*wire*cscale}
Cw_gp2 gp2 vss {0.15f*wire*cscale}
Cw_su su vss {0.15f*wire*cscale}
Cw_sd sd vss {0.15f*wire*cscale}
Cw_dump dump vss {0.15f*wire*cscale}
Cw_pb pb vss {0.15f*wire*cscale}
Cw_ta ta vss {0.15f*wire*cscale}
Cw_tq tq vss {0.15f*wire*cscale}
Cw_tqt tqt vss {0.15f*wire*cscale}
Cw_qa qa vss {0.15f*wire*cscale}
Cw_qb qb vss {0.15f*wire*cscale}
Cw_tat tat vss {0.15f*wire*cscale}
Cw_ad ad vss {0.15f*wire*cscale}
.ends pump
