* a device of no kit and no subcircuit
.subckt top A VSS
XM1 A A VSS VSS nokit_nmos w=4u l=4u
.ends top
