* pump: current-steering charge pump for Meetrix.
*
* Ports: vdd vss vctrl up upb dn dnb nb_cp en gain0 gain1 gain2
*
* Icp = Iunit x (0.6 + code/7), code = gain2..gain0. Unit: one nmos_lvt fin at the density of the
* bias cell's nb_cp diode (nfin=5 nf=1 carrying Iunit/7), i.e. Iunit/35 = 1.14 uA per fin at
* Iunit = 40 uA. Cells: base 21 fins (0.6 Iunit), gain0 5, gain1 10, gain2 20 fins (1/7, 2/7, 4/7).
* The up cells are pmos_lvt at two fins per unit. Iunit itself is set in the bias cell (parameter
* iunit there scales its switched capacitor); nothing here needs to change to retune it.
*
* Both sources stay on. up (upb) steers the up current from su to vctrl or to the dump node; dn (dnb)
* steers the down current from vctrl or from dump to sd. The dump buffer A1 (5-transistor OTA as a
* unity-gain follower) holds dump at vctrl, so su and sd see the same voltage either way.
* Matching: a replica (up cell, down cell, each with an always-on dummy switch) meets at rep; the
* OTA A2 drives the up cells' gate line pb so that rep = vctrl, i.e. the up current equals the down
* current at the actual vctrl. This holds the match over vctrl 0.35-0.50 V although the up source has
* only ~0.15 V at ss with vctrl = 0.50 V.
* Code and en switch the cells' gates (transmission gates to nb_cp/pb, pull-offs to vss/vdd), so no
* switch sits in the up path's headroom. en low turns every cell off; the replica, A1 and A2 keep
* running on nb_cp (~7 uA) so the pump restarts at once when en rises.

.subckt pump vdd vss vctrl up upb dn dnb nb_cp en gain0 gain1 gain2

* ---- enables: e_k = gain_k and en (base cell: en) ----
NEI_P enb en vdd vdd pmos_lvt nfin=1 nf=1       $ minimum gates: static controls
NEI_N enb en vss vss nmos_lvt nfin=1 nf=1       $ en inverter, n side: minimum, static control
NG0A e0b gain0 vdd vdd pmos_lvt nfin=1 nf=1     $ NAND(gain0, en)
NG0B e0b en vdd vdd pmos_lvt nfin=1 nf=1        $ NAND(gain0, en) p (en): minimum, static control
NG0C e0b gain0 m0 vss nmos_lvt nfin=1 nf=1      $ NAND(gain0, en) n (gain0), series: minimum
NG0D m0 en vss vss nmos_lvt nfin=1 nf=1         $ NAND(gain0, en) n (en), series: minimum
NG0E e0 e0b vdd vdd pmos_lvt nfin=1 nf=1        $ e0 = not e0b, p: minimum
NG0F e0 e0b vss vss nmos_lvt nfin=1 nf=1        $ e0 = not e0b, n: minimum
NG1A e1b gain1 vdd vdd pmos_lvt nfin=1 nf=1     $ NAND(gain1, en)
NG1B e1b en vdd vdd pmos_lvt nfin=1 nf=1        $ NAND(gain1, en) p (en): minimum, static control
NG1C e1b gain1 m1 vss nmos_lvt nfin=1 nf=1      $ NAND(gain1, en) n (gain1), series: minimum
NG1D m1 en vss vss nmos_lvt nfin=1 nf=1         $ NAND(gain1, en) n (en), series: minimum
NG1E e1 e1b vdd vdd pmos_lvt nfin=1 nf=1        $ e1 = not e1b, p: minimum
NG1F e1 e1b vss vss nmos_lvt nfin=1 nf=1        $ e1 = not e1b, n: minimum
NG2A e2b gain2 vdd vdd pmos_lvt nfin=1 nf=1     $ NAND(gain2, en)
NG2B e2b en vdd vdd pmos_lvt nfin=1 nf=1        $ NAND(gain2, en) p (en): minimum, static control
NG2C e2b gain2 m2 vss nmos_lvt nfin=1 nf=1      $ NAND(gain2, en) n (gain2), series: minimum
NG2D m2 en vss vss nmos_lvt nfin=1 nf=1         $ NAND(gain2, en) n (en), series: minimum
NG2E e2 e2b vdd vdd pmos_lvt nfin=1 nf=1        $ e2 = not e2b, p: minimum
NG2F e2 e2b vss vss nmos_lvt nfin=1 nf=1        $ e2 = not e2b, n: minimum

* ---- gate switches: cell gates follow nb_cp / pb when enabled, else held off (no DC current) ----
NTBN_N nb_cp en gnb vss nmos_lvt nfin=1 nf=1    $ base, down side
NTBN_P nb_cp enb gnb vdd pmos_lvt nfin=1 nf=1   $ TG p side passing nb_cp to the base down cells: minimum (a gate line)
NOBN gnb enb vss vss nmos_lvt nfin=1 nf=1       $ holds the base down cells off (gates at vss) while en is low: minimum
NTBP_N pb en gpb vss nmos_lvt nfin=1 nf=1       $ base, up side
NTBP_P pb enb gpb vdd pmos_lvt nfin=1 nf=1      $ TG p side passing pb to the base up cells: minimum (a gate line)
NOBP gpb en vdd vdd pmos_lvt nfin=1 nf=1        $ holds the base up cells off (gates at vdd) while en is low: minimum
NT0N_N nb_cp e0 gn0 vss nmos_lvt nfin=1 nf=1    $ gain0
NT0N_P nb_cp e0b gn0 vdd pmos_lvt nfin=1 nf=1   $ TG p side passing nb_cp to the gain0 down cells: minimum (a gate line)
NO0N gn0 e0b vss vss nmos_lvt nfin=1 nf=1       $ holds the gain0 down cells off (gates at vss) while e0 is low: minimum
NT0P_N pb e0 gp0 vss nmos_lvt nfin=1 nf=1       $ TG n side passing pb to the gain0 up cells: minimum (a gate line)
NT0P_P pb e0b gp0 vdd pmos_lvt nfin=1 nf=1      $ TG p side passing pb to the gain0 up cells: minimum
NO0P gp0 e0 vdd vdd pmos_lvt nfin=1 nf=1        $ holds the gain0 up cells off (gates at vdd) while e0 is low: minimum
NT1N_N nb_cp e1 gn1 vss nmos_lvt nfin=1 nf=1    $ gain1
NT1N_P nb_cp e1b gn1 vdd pmos_lvt nfin=1 nf=1   $ TG p side passing nb_cp to the gain1 down cells: minimum (a gate line)
NO1N gn1 e1b vss vss nmos_lvt nfin=1 nf=1       $ holds the gain1 down cells off (gates at vss) while e1 is low: minimum
NT1P_N pb e1 gp1 vss nmos_lvt nfin=1 nf=1       $ TG n side passing pb to the gain1 up cells: minimum (a gate line)
NT1P_P pb e1b gp1 vdd pmos_lvt nfin=1 nf=1      $ TG p side passing pb to the gain1 up cells: minimum
NO1P gp1 e1 vdd vdd pmos_lvt nfin=1 nf=1        $ holds the gain1 up cells off (gates at vdd) while e1 is low: minimum
NT2N_N nb_cp e2 gn2 vss nmos_lvt nfin=1 nf=1    $ gain2
NT2N_P nb_cp e2b gn2 vdd pmos_lvt nfin=1 nf=1   $ TG p side passing nb_cp to the gain2 down cells: minimum (a gate line)
NO2N gn2 e2b vss vss nmos_lvt nfin=1 nf=1       $ holds the gain2 down cells off (gates at vss) while e2 is low: minimum
NT2P_N pb e2 gp2 vss nmos_lvt nfin=1 nf=1       $ TG n side passing pb to the gain2 up cells: minimum (a gate line)
NT2P_P pb e2b gp2 vdd pmos_lvt nfin=1 nf=1      $ TG p side passing pb to the gain2 up cells: minimum
NO2P gp2 e2 vdd vdd pmos_lvt nfin=1 nf=1        $ holds the gain2 up cells off (gates at vdd) while e2 is low: minimum

* ---- current cells (unit = 1 nmos fin = 2 pmos fins = Iunit/35) ----
NDB sd gnb vss vss nmos_lvt nfin=3 nf=7         $ base 21 units = 0.6 Iunit
ND0 sd gn0 vss vss nmos_lvt nfin=5 nf=1         $ 5 units = Iunit/7
ND1 sd gn1 vss vss nmos_lvt nfin=5 nf=2         $ 10 units = 2 Iunit/7
ND2 sd gn2 vss vss nmos_lvt nfin=5 nf=4         $ 20 units = 4 Iunit/7
NUB su gpb vdd vdd pmos_lvt nfin=6 nf=7         $ base, 2 fins a unit: 0.57 uA per fin keeps |Vdsat| ~0.1 V
NU0 su gp0 vdd vdd pmos_lvt nfin=5 nf=2         $ gain0 up cell: 5 units at 2 p-fins a unit (10 fins)
NU1 su gp1 vdd vdd pmos_lvt nfin=5 nf=4         $ gain1 up cell: 10 units (20 fins)
NU2 su gp2 vdd vdd pmos_lvt nfin=5 nf=8         $ gain2 up cell: 20 units (40 fins)

* ---- steering switches ----
NSU_ON vctrl upb su vdd pmos_lvt nfin=4 nf=4    $ 16 fins: ~10-20 mV drop at 64 uA leaves the up source its headroom
NSU_OFF dump up su vdd pmos_lvt nfin=4 nf=4     $ same as NSU_ON: su sees the same load either way
NSD_ON vctrl dn sd vss nmos_lvt nfin=4 nf=3     $ 12 fins: works as a cascode of the down cells (sd ~0.3 V)
NSD_OFF dump dnb sd vss nmos_lvt nfin=4 nf=3    $ same as NSD_ON

* ---- replica and matching loop A2 ----
NRN sdr nb_cp vss vss nmos_lvt nfin=2 nf=1      $ replica down cell, 2 units (2.3 uA)
NRSN rep vdd sdr vss nmos_lvt nfin=1 nf=1       $ always-on dummy of NSD_ON (about the same fin density at mid code)
NRP sur pb vdd vdd pmos_lvt nfin=4 nf=1         $ replica up cell, 2 units
NRSP rep vss sur vdd pmos_lvt nfin=1 nf=1       $ always-on dummy of NSU_ON
NA2T t2 nb_cp vss vss nmos_lvt nfin=2 nf=1      $ A2 tail 2.3 uA
NA2P a2d rep t2 vss nmos_lvt nfin=4 nf=2        $ A2 + input (rep), 0.14 uA per fin: tail stays saturated at vctrl 0.35 V
NA2M pb vctrl t2 vss nmos_lvt nfin=4 nf=2       $ A2 - input (vctrl); output pb
NA2L1 a2d a2d vdd vdd pmos_lvt nfin=2 nf=1      $ mirror load
NA2L2 pb a2d vdd vdd pmos_lvt nfin=2 nf=1       $ mirror load, output side (pb): same as NA2L1
CC2 pb vdd {1p*cscale}                          $ dominant pole of the matching loop; holds pb against switching kicks

* ---- dump buffer A1: unity-gain follower, dump = vctrl ----
NA1T t1 nb_cp vss vss nmos_lvt nfin=2 nf=1      $ tail 2.3 uA: absorbs the small up/down difference at dump
NA1P a1d vctrl t1 vss nmos_lvt nfin=4 nf=2      $ + input (vctrl)
NA1M dump dump t1 vss nmos_lvt nfin=4 nf=2      $ - input tied to the output
NA1L1 a1d a1d vdd vdd pmos_lvt nfin=2 nf=1      $ mirror load
NA1L2 dump a1d vdd vdd pmos_lvt nfin=2 nf=1     $ mirror load, output side (dump): same as NA1L1
CDUMP dump vss {100f*cscale}                    $ holds dump through a net up or down pulse (40 ps x 64 uA -> 26 mV)

* ---- wire loads on internal nets ----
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
