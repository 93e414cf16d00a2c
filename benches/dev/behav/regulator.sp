* regulator, behavioural stand-in: vreg = vctrl through a 20 ohm source and a 50 pF decap (160 MHz).
* Same ports.
.subckt regulator vdd vss vctrl vreg nb_reg en
Ereg vx vss vctrl vss 1
Rreg vx vreg 20
Creg vreg vss 50p
.ends regulator
