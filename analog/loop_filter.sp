* loop_filter: the loop capacitor and the preset switch for Meetrix.
*
* Ports: vdd vss vctrl vc_preset preset
*
* C_LF from vctrl to vss is the whole loop filter (the tracking loop is first order: injection resets
* the phase each reference cycle). Its value c_lf is the one number the lead may change to set the
* loop gain beta = Icp*kv/(C_lf*fref); it is ideal and x cscale, like the switched capacitor that sets
* Icp, so Icp/C_lf holds over the passive spread.
* While preset is high a transmission gate ties vctrl to vc_preset (the bias cell's 0.44/0.47 V).
* presetb is made here from preset.

.subckt loop_filter vdd vss vctrl vc_preset preset
.param c_lf=4p
C_LF vctrl vss {c_lf*cscale}                    $ loop capacitor 4 pF: beta = Icp kv/(C_lf fref) = 0.25 at kv 6.1/V, gain 1.03 (the first closed loop showed beta 0.5 with 2 pF)
NPS_N vctrl preset vc_preset vss nmos_lvt nfin=4 nf=2   $ TG n side: at 0.44-0.47 V it has only vdd-0.47 of drive
NPS_P vctrl presetb vc_preset vdd pmos_lvt nfin=4 nf=2  $ TG p side: carries most of the on-conductance at 0.44-0.47 V
NPI_P presetb preset vdd vdd pmos_lvt nfin=1 nf=1  $ minimum inverter for the p-side gate; preset is static
NPI_N presetb preset vss vss nmos_lvt nfin=1 nf=1$ minimum inverter n side for presetb; preset is static
Cw_presetb presetb vss {0.15f*wire*cscale}
.ends loop_filter
