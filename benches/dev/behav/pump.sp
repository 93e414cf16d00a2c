* behavioural stand-in: an ideal current Icp = 40 uA x (0.6 + code/7), gated by en
.subckt pump vdd vss vctrl up upb dn dnb nb_cp en gain0 gain1 gain2
.func sw(x) {0.5*(1+tanh((x-0.35)/0.02))}
Bcp vss vctrl I={40u*(0.6+(sw(v(gain0))+2*sw(v(gain1))+4*sw(v(gain2)))/7)*sw(v(en))*(sw(v(up))-sw(v(dn)))}
.ends pump
