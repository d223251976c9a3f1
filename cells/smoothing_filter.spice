* Noosig smoothing filter
.subckt smoothing_filter OUT LEVEL VSS

* Rf 1 Mohm at 0.35 um, tau 38 us at tt
XRF OUT LEVEL VSS sky130_fd_pr__res_high_po w=0.35 l=1004   $ narrowest res_high_po keeps 1 Mohm short; only tau depends on it

* Cf, 21 units of 30 um make 38.2 pF, bottom plates on VSS
XCF01 LEVEL VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 1 of 21
XCF02 LEVEL VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 2 of 21
XCF03 LEVEL VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 3 of 21
XCF04 LEVEL VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 4 of 21
XCF05 LEVEL VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 5 of 21
XCF06 LEVEL VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 6 of 21
XCF07 LEVEL VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 7 of 21
XCF08 LEVEL VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 8 of 21
XCF09 LEVEL VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 9 of 21
XCF10 LEVEL VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 10 of 21
XCF11 LEVEL VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 11 of 21
XCF12 LEVEL VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 12 of 21
XCF13 LEVEL VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 13 of 21
XCF14 LEVEL VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 14 of 21
XCF15 LEVEL VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 15 of 21
XCF16 LEVEL VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 16 of 21
XCF17 LEVEL VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 17 of 21
XCF18 LEVEL VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 18 of 21
XCF19 LEVEL VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 19 of 21
XCF20 LEVEL VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 20 of 21
XCF21 LEVEL VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 21 of 21

* wire loads
CwOUT OUT VSS 15f     $ strap from the rectifier
CwLEVEL LEVEL VSS 30f $ route to the comparator and the LEVEL pin
CwCF LEVEL VSS 100f   $ top-plate straps over the grounded bottom plates
.ends smoothing_filter
