* Noosig gain stage: inverting x10 with an AC-coupled input

.subckt gain_stage IN GOUT FB VREF IB VDD VSS

* input coupling
* Cin, 55 units of 30 um (the kit's largest MIM) make 100 pF, a corner of 7.2 kHz at tt and
* 9.0 kHz at ff_hot
XCIN01 A IN sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 1 of 55
XCIN02 A IN sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 2 of 55
XCIN03 A IN sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 3 of 55
XCIN04 A IN sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 4 of 55
XCIN05 A IN sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 5 of 55
XCIN06 A IN sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 6 of 55
XCIN07 A IN sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 7 of 55
XCIN08 A IN sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 8 of 55
XCIN09 A IN sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 9 of 55
XCIN10 A IN sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 10 of 55
XCIN11 A IN sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 11 of 55
XCIN12 A IN sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 12 of 55
XCIN13 A IN sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 13 of 55
XCIN14 A IN sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 14 of 55
XCIN15 A IN sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 15 of 55
XCIN16 A IN sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 16 of 55
XCIN17 A IN sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 17 of 55
XCIN18 A IN sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 18 of 55
XCIN19 A IN sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 19 of 55
XCIN20 A IN sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 20 of 55
XCIN21 A IN sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 21 of 55
XCIN22 A IN sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 22 of 55
XCIN23 A IN sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 23 of 55
XCIN24 A IN sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 24 of 55
XCIN25 A IN sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 25 of 55
XCIN26 A IN sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 26 of 55
XCIN27 A IN sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 27 of 55
XCIN28 A IN sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 28 of 55
XCIN29 A IN sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 29 of 55
XCIN30 A IN sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 30 of 55
XCIN31 A IN sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 31 of 55
XCIN32 A IN sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 32 of 55
XCIN33 A IN sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 33 of 55
XCIN34 A IN sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 34 of 55
XCIN35 A IN sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 35 of 55
XCIN36 A IN sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 36 of 55
XCIN37 A IN sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 37 of 55
XCIN38 A IN sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 38 of 55
XCIN39 A IN sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 39 of 55
XCIN40 A IN sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 40 of 55
XCIN41 A IN sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 41 of 55
XCIN42 A IN sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 42 of 55
XCIN43 A IN sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 43 of 55
XCIN44 A IN sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 44 of 55
XCIN45 A IN sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 45 of 55
XCIN46 A IN sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 46 of 55
XCIN47 A IN sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 47 of 55
XCIN48 A IN sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 48 of 55
XCIN49 A IN sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 49 of 55
XCIN50 A IN sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 50 of 55
XCIN51 A IN sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 51 of 55
XCIN52 A IN sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 52 of 55
XCIN53 A IN sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 53 of 55
XCIN54 A IN sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 54 of 55
XCIN55 A IN sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 55 of 55
XR1 A INN VSS sky130_fd_pr__res_high_po w=0.35 l=219.9   $ 220 k unit, 75 um2 keeps the R2/R1 3 sigma within 0.07 dB

* feedback, ten R1 units and a trim piece
XR2A INN F1 VSS sky130_fd_pr__res_high_po w=0.35 l=219.9   $ unit 1 of 10
XR2B F1 F2 VSS sky130_fd_pr__res_high_po w=0.35 l=219.9    $ unit 2 of 10
XR2C F2 F3 VSS sky130_fd_pr__res_high_po w=0.35 l=219.9    $ unit 3 of 10
XR2D F3 F4 VSS sky130_fd_pr__res_high_po w=0.35 l=219.9    $ unit 4 of 10
XR2E F4 F5 VSS sky130_fd_pr__res_high_po w=0.35 l=219.9    $ unit 5 of 10
XR2F F5 F6 VSS sky130_fd_pr__res_high_po w=0.35 l=219.9    $ unit 6 of 10
XR2G F6 F7 VSS sky130_fd_pr__res_high_po w=0.35 l=219.9    $ unit 7 of 10
XR2H F7 F8 VSS sky130_fd_pr__res_high_po w=0.35 l=219.9    $ unit 8 of 10
XR2I F8 F9 VSS sky130_fd_pr__res_high_po w=0.35 l=219.9    $ unit 9 of 10
XR2J F9 F10 VSS sky130_fd_pr__res_high_po w=0.35 l=219.9   $ unit 10 of 10
XR2T F10 FB VSS sky130_fd_pr__res_high_po w=0.35 l=6.5    $ 7 k trim piece, puts the gain at 100 kHz on 20.0 dB at tt
XC2 INN FB sky130_fd_pr__cap_mim_m3_1 w=4 l=4   $ 34 fF lead, cancels the summing-node pole (200 k against the pair's 0.35 pF)

* amplifier
XA1 VREF INN GOUT MILLER TRIMP TRIMN IB VDD VSS opamp_gain

* wire loads
CwA A VSS 40f        $ top-plate strap of the Cin array to R1
CbIN IN VSS 1p       $ Cin bottom plates, 55 met3 plates of about 31 um
CwINN INN VSS 10f    $ summing node
CwGOUT GOUT VSS 20f  $ output run to the rectifier
CwFB FB VSS 5f       $ feedback return
.ends gain_stage
