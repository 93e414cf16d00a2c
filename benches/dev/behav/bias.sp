* behavioural stand-in: ideal vc_preset and ideal currents into the two diodes
.subckt bias vdd vss ref en step nb_cp nb_reg vc_preset
.func sw(x) {0.5*(1+tanh((x-0.35)/0.02))}
Bvp vc_preset vss V={0.44+0.03*sw(v(step))}
Icp vdd nb_cp 5u
Ncpd nb_cp nb_cp vss vss nmos_lvt nfin=2 nf=1
Ireg vdd nb_reg 5u
Nregd nb_reg nb_reg vss vss nmos_lvt nfin=2 nf=1
.ends bias
