* Two inverters in a buffer, for the switched-charge tests
.subckt inverter in out vdd vss
X1 out in vss vss sg13_lv_nmos w=1u l=0.13u
X2 out in vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends inverter

.subckt buffer a y vdd vss
Xfirst a mid vdd vss inverter
Xsecond mid y vdd vss inverter
C1 mid 0 1f
.ends buffer
