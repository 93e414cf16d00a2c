* behavioural stand-in: vreg follows vctrl through 20 ohm and 50 pF (160 MHz)
.subckt regulator vdd vss vctrl vreg nb_reg en
Ereg vx vss vctrl vss 1
Rreg vx vreg 20
Creg vreg vss 50p
.ends regulator
