* cell on a device of another kit
.subckt other_kit A B VSS
xm1 A B VSS VSS nokit_nfet w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends other_kit
