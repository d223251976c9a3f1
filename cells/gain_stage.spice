* Noosig gain stage: inverting x10 with an AC-coupled input

.subckt gain_stage IN GOUT FB VREF IB VDD VSS

* input coupling
XCIN A IN sky130_fd_pr__cap_mim_m3_1 w=223 l=223   $ 100 pF, corner 7 kHz at tt and 9.3 kHz at ff_hot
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
XC2 INN FB sky130_fd_pr__cap_mim_m3_1 w=3 l=3   $ 20 fF lead, cancels the summing-node pole (200 k against 0.1 pF)

* amplifier
XA1 VREF INN GOUT MILLER TRIMP TRIMN IB VDD VSS opamp_gain

* wire loads
CwA A VSS 20f        $ Cin top plate to R1
CwINN INN VSS 10f    $ summing node
CwGOUT GOUT VSS 20f  $ output run to the rectifier
CwFB FB VSS 5f       $ feedback return
.ends gain_stage
