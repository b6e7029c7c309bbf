* The kit's pw2dn model without series resistance takes its junction multipliers as parameters,
* which the combined library names differently. These carry the corner's values over.
.param sky130_fd_pr__model__parasitic__diode_pw2dn__ajunction_mult = {sw_pw_dnw_cj/0.00038945}
.param sky130_fd_pr__model__parasitic__diode_pw2dn__pjunction_mult = {sw_func_pw_dnw_cj}
