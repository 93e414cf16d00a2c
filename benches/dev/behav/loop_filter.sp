* behavioural stand-in: C_lf and an ideal preset switch
.subckt loop_filter vdd vss vctrl vc_preset preset
Clf vctrl vss {4p*cscale}
Spre vctrl vc_preset preset vss swpre
.model swpre sw(vt=0.35 vh=0.01 ron=200 roff=1e15)
.ends loop_filter
