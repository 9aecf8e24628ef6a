* four units as four devices, written in lower case
.subckt legal_m vdd vss vbn out
xm1 out vbn vss vss sg13_lv_nmos w=4e-6 l=4.0u ng=1 m=4
.ends legal_m
