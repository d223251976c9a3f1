* Noosig hysteresis ladder and threshold select
.subckt threshold_ladder VTH VREF THR SEL SEL_N VDD VSS

* 24 equal units, tap 17 units above VREF (17/24 = 0.708, 3.0 dB)
XR01 VREF N1 VSS sky130_fd_pr__res_high_po w=0.35 l=41   $ one of 24 equal units, 41.8 kohm, 1 Mohm in all
XR02 N1 N2 VSS sky130_fd_pr__res_high_po w=0.35 l=41   $ same unit
XR03 N2 N3 VSS sky130_fd_pr__res_high_po w=0.35 l=41   $ same unit
XR04 N3 N4 VSS sky130_fd_pr__res_high_po w=0.35 l=41   $ same unit
XR05 N4 N5 VSS sky130_fd_pr__res_high_po w=0.35 l=41   $ same unit
XR06 N5 N6 VSS sky130_fd_pr__res_high_po w=0.35 l=41   $ same unit
XR07 N6 N7 VSS sky130_fd_pr__res_high_po w=0.35 l=41   $ same unit
XR08 N7 N8 VSS sky130_fd_pr__res_high_po w=0.35 l=41   $ same unit
XR09 N8 N9 VSS sky130_fd_pr__res_high_po w=0.35 l=41   $ same unit
XR10 N9 N10 VSS sky130_fd_pr__res_high_po w=0.35 l=41   $ same unit
XR11 N10 N11 VSS sky130_fd_pr__res_high_po w=0.35 l=41   $ same unit
XR12 N11 N12 VSS sky130_fd_pr__res_high_po w=0.35 l=41   $ same unit
XR13 N12 N13 VSS sky130_fd_pr__res_high_po w=0.35 l=41   $ same unit
XR14 N13 N14 VSS sky130_fd_pr__res_high_po w=0.35 l=41   $ same unit
XR15 N14 N15 VSS sky130_fd_pr__res_high_po w=0.35 l=41   $ same unit
XR16 N15 N16 VSS sky130_fd_pr__res_high_po w=0.35 l=41   $ same unit
XR17 N16 TAP VSS sky130_fd_pr__res_high_po w=0.35 l=41   $ same unit
XR18 TAP N18 VSS sky130_fd_pr__res_high_po w=0.35 l=41   $ same unit
XR19 N18 N19 VSS sky130_fd_pr__res_high_po w=0.35 l=41   $ same unit
XR20 N19 N20 VSS sky130_fd_pr__res_high_po w=0.35 l=41   $ same unit
XR21 N20 N21 VSS sky130_fd_pr__res_high_po w=0.35 l=41   $ same unit
XR22 N21 N22 VSS sky130_fd_pr__res_high_po w=0.35 l=41   $ same unit
XR23 N22 N23 VSS sky130_fd_pr__res_high_po w=0.35 l=41   $ same unit
XR24 N23 VTH VSS sky130_fd_pr__res_high_po w=0.35 l=41   $ same unit

* select, VTH while SEL = 1, the tap while SEL = 0
XSN1 VTH SEL THR VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ drives a gate only, L=0.5 cuts leakage into the tap
XSP1 VTH SEL_N THR VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches the NMOS
XSN2 TAP SEL_N THR VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ same as the VTH gate
XSP2 TAP SEL THR VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ same as the VTH gate

* THR hold capacitor
* The select switches kick THR by about 16 mV for a few ns as they change over, against the
* comparator's decision. Two pF cut the kick to about 1 mV and settle the new tap within 0.5 us.
XCT1 THR VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22   $ 1 pF, a unit of at most 30 um
XCT2 THR VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22   $ second unit

* wire loads
CwVTH VTH VSS 10f    $ pin to the top of the string
CwTAP TAP VSS 5f     $ tap to the select
CwTHR THR VSS 20f    $ run to the comparator
.ends threshold_ladder
