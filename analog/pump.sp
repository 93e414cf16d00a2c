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

* steering switches
NSU_ON vctrl upb su vdd pmos_lvt nfin=4 nf=4    $ 16 fins: 10-20 mV at 64 uA leaves the up source its headroom
NSU_OFF dump up su vdd pmos_lvt nfin=4 nf=4     $ as NSU_ON, so su sees the same load either way
NSD_ON vctrl dn sd vss nmos_lvt nfin=4 nf=3     $ 12 fins: a cascode of the down cells, sd near 0.3 V
NSD_OFF dump dnb sd vss nmos_lvt nfin=4 nf=3    $ as NSD_ON, so sd sees the same load either way

* replica and matching loop A2
* A2 sets pb so that the replica's up current equals its down current at the actual vctrl, which
* holds the match over vctrl 0.35-0.50 V although the up source has only about 0.15 V at ss, 0.50 V.
NRN sdr nb_cp vss vss nmos_lvt nfin=2 nf=1      $ replica down cell, 2 units: 2.3 uA
NRSN rep vdd sdr vss nmos_lvt nfin=1 nf=1       $ always-on copy of NSD_ON: one fin carries about the cells' density at mid code
NRP sur pb vdd vdd pmos_lvt nfin=4 nf=1         $ replica up cell, 2 units
NRSP rep vss sur vdd pmos_lvt nfin=1 nf=1       $ always-on copy of NSU_ON, as NRSN
NA2T t2 nb_cp vss vss nmos_lvt nfin=2 nf=1      $ A2 tail, 2 units: 2.3 uA
NA2P a2d rep t2 vss nmos_lvt nfin=4 nf=2        $ 8 fins at 0.14 uA each: the tail stays saturated at vctrl 0.35 V
NA2M pb vctrl t2 vss nmos_lvt nfin=4 nf=2       $ as NA2P, the input at vctrl; its drain is pb
NA2L1 a2d a2d vdd vdd pmos_lvt nfin=2 nf=1      $ mirror load, 0.6 uA per fin at 1.15 uA a side
NA2L2 pb a2d vdd vdd pmos_lvt nfin=2 nf=1       $ as NA2L1, the output side
CC2 pb vdd {1p*cscale}                          $ dominant pole of the matching loop; holds pb against switching kicks

* dump buffer A1, a follower: dump = vctrl
NA1T t1 nb_cp vss vss nmos_lvt nfin=2 nf=1      $ tail, 2 units: 2.3 uA absorbs the small up and down difference at dump
NA1P a1d vctrl t1 vss nmos_lvt nfin=4 nf=2      $ 8 fins at 0.14 uA each, as NA2P
NA1M dump dump t1 vss nmos_lvt nfin=4 nf=2      $ as NA1P, the input tied to the output
NA1L1 a1d a1d vdd vdd pmos_lvt nfin=2 nf=1      $ mirror load, as NA2L1
NA1L2 dump a1d vdd vdd pmos_lvt nfin=2 nf=1     $ as NA1L1, the output side
CDUMP dump vss {100f*cscale}                    $ holds dump through a net pulse: 40 ps at 64 uA moves it 26 mV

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
Cw_rep rep vss {0.15f*wire*cscale}
Cw_sdr sdr vss {0.15f*wire*cscale}
Cw_sur sur vss {0.15f*wire*cscale}
Cw_t1 t1 vss {0.15f*wire*cscale}
Cw_t2 t2 vss {0.15f*wire*cscale}
Cw_a1d a1d vss {0.15f*wire*cscale}
Cw_a2d a2d vss {0.15f*wire*cscale}
.ends pump
