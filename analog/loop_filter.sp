.subckt loop_filter vdd vss vctrl vc_preset preset
* c_lf sets the loop gain beta = Icp kv/(c_lf fref)
.param c_lf=4p
C_LF vctrl vss {c_lf*cscale}                    $ 4 pF: beta 0.25 at kv 6.1/V and gain code 3; the first closed loop showed beta 0.5 with 2 pF

* preset switch to vc_preset
NPS_N vctrl preset vc_preset vss nmos_lvt nfin=4 nf=2   $ 8 fins: at 0.44-0.47 V it has only vdd - 0.47 V of drive
NPS_P vctrl presetb vc_preset vdd pmos_lvt nfin=4 nf=2  $ 8 fins: carries most of the on-conductance at 0.44-0.47 V
NPI_P presetb preset vdd vdd pmos_lvt nfin=1 nf=1       $ minimum: preset is static
NPI_N presetb preset vss vss nmos_lvt nfin=1 nf=1       $ minimum: preset is static

Cw_presetb presetb vss {0.15f*wire*cscale}
.ends loop_filter
