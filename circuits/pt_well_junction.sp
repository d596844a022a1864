* polethrow well junction card

* The arms use the kit's noresistor card for the p-well to deep n-well junction, because the
* combined library's card carries a 1e-9 ohm series resistor that pumps charge into a floating
* p-well in ngspice. The two factors follow the corner's own junction parameter, so that the card
* gives the same area and sidewall capacitance as the combined library's junction.
.param sky130_fd_pr__model__parasitic__diode_pw2dn__ajunction_mult = {sw_pw_dnw_cj / 0.00038945}
.param sky130_fd_pr__model__parasitic__diode_pw2dn__pjunction_mult = {sw_pw_dnw_cj / 3.824e-4}

* subcircuit form of the card, as the kit gives its other diodes
.subckt sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor a c area=1 pj=1
D1 a c sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area={area} pj={pj}
.ends sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor
