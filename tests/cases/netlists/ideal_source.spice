* cell with an ideal transconductor
.subckt ideal_source A B VSS
g1 A VSS B VSS 1u
.ends ideal_source
