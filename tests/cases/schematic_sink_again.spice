* a unit-sized sink under the name that schematic_hierarchy.spice also uses
.subckt sink DRAIN TAIL VSS
XM1 DRAIN TAIL VSS VSS sg13_lv_nmos w=4u l=4u ng=1
.ends sink
