* p-well to deep n-well junction without series resistance

* tie the kit model's corner factors to the combined library
.param sky130_fd_pr__model__parasitic__diode_pw2dn__ajunction_mult = {sw_pw_dnw_cj/0.00038945}
.param sky130_fd_pr__model__parasitic__diode_pw2dn__pjunction_mult = {sw_func_pw_dnw_cj}

* signoff calls kit diodes as subcircuits, so wrap the kit model in one
.subckt sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor a c area=1 pj=1
d1 a c sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area={area} pj={pj}
.ends sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor
