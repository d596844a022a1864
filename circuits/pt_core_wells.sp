* polethrow core well junctions

* p-well to deep n-well on each body, deep n-well to substrate
.subckt pt_core_wells BS1 BS2 BS3 BS4 BH1 BH2 BH3 BH4 VDD VSS

* Sized from the drawn wells, less what the extraction already holds. Magic extracts a linear
* 130 aF/um2 of p-well to deep n-well (26.2 fF on a series body, 13.1 fF on a shunt body), so each
* card's area is cut by that share and card plus extraction gives the junction's own capacitance.
* series p-well 20.53 x 9.68 um, 199 um2, perimeter 60 um; area less 26.2 fF / 0.389 fF/um2
XJS1 BS1 VDD sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=132 pj=60
XJS2 BS2 VDD sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=132 pj=60
XJS3 BS3 VDD sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=132 pj=60
XJS4 BS4 VDD sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=132 pj=60
* shunt p-well 9.97 x 9.68 um, 97 um2, perimeter 39 um; area less 13.1 fF / 0.389 fF/um2
XJH1 BH1 VDD sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=63 pj=39
XJH2 BH2 VDD sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=63 pj=39
XJH3 BH3 VDD sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=63 pj=39
XJH4 BH4 VDD sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=63 pj=39
* deep n-wells 1626 um2, perimeter 465 um, about 507 fF; the extraction holds 248 fF from VDD
* to VSS, more than the area share, so the card keeps only the rest as sidewall
XJW VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=1 perim=317

.ends pt_core_wells
