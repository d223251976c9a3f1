* Noosig smoothing filter
.subckt smoothing_filter OUT LEVEL VSS

* Rf 1 Mohm at 0.35 um, tau 38 us at tt
XRF OUT LEVEL VSS sky130_fd_pr__res_high_po w=0.35 l=1004   $ narrowest res_high_po keeps 1 Mohm short; only tau depends on it

* Cf 38 pF, bottom plates on VSS
XCF1 LEVEL VSS sky130_fd_pr__cap_mim_m3_1 w=69 l=69   $ four 9.5 pF units make 38 pF
XCF2 LEVEL VSS sky130_fd_pr__cap_mim_m3_1 w=69 l=69   $ second unit
XCF3 LEVEL VSS sky130_fd_pr__cap_mim_m3_1 w=69 l=69   $ third unit
XCF4 LEVEL VSS sky130_fd_pr__cap_mim_m3_1 w=69 l=69   $ fourth unit

* wire loads
CwOUT OUT VSS 15f     $ strap from the rectifier
CwLEVEL LEVEL VSS 30f $ route to the comparator and the LEVEL pin
.ends smoothing_filter
