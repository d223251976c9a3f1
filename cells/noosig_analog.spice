* Noosig analog top
* Kit cell pins: A [B] VGND VNB VPB VPWR X|Y

* Detector: rectifier, filter, ladder and comparator with the logic interface cells
.subckt noosig_core GOUT VREF VTH LEVEL RSIGN CSIGN
+ RCODE0 RCODE1 RCODE2 RCODE3 RCODE4 RCODE5 RHALF RCAL
+ CCODE0 CCODE1 CCODE2 CCODE3 CCODE4 CCODE5 CHALF CCAL LOSI
+ IBR IBRD IBC IBCD VDD VSS

* The trim and cal pins come straight from kit cells in the logic's interface, so only the
* complements are made here.
XIRC RCAL VSS VSS VDD VDD RCN sky130_fd_sc_hd__inv_2   $ drives the cal switches of one block
XICC CCAL VSS VSS VDD VDD CCN sky130_fd_sc_hd__inv_2   $ drives the cal switches of one block

* tap select follows LOS
XISL LOSI VSS VSS VDD VDD SELN sky130_fd_sc_hd__inv_2   $ drives the ladder select gates

* signal path
XRECT GOUT OUT OUT VREF AOUT AOUT RCAL RCN RCODE0 RCODE1 RCODE2 RCODE3 RCODE4 RCODE5 RHALF IBR IBRD VDD VSS rectifier
XFILT OUT LEVEL VSS smoothing_filter
XLAD VTH VREF THR LOSI SELN VDD VSS threshold_ladder
XCOMP LEVEL THR CSIGN CCAL CCN VTH VREF CCODE0 CCODE1 CCODE2 CCODE3 CCODE4 CCODE5 CHALF IBC IBCD VDD VSS comparator

* signs back to the logic (CSIGN is the comparator's own kit inverter)
* A2's output is analog in use, so it reaches a gate only while CAL gates the NAND. That
* keeps the crowbar current of a half-on inverter out of the supply.
XNRS AOUT RCAL VSS VSS VDD VDD RSN sky130_fd_sc_hd__nand2_1   $ gated by CAL, so a half-on AOUT draws no current in use
XIRS RSN VSS VSS VDD VDD RSIGN sky130_fd_sc_hd__inv_1   $ one gate load

* wire loads
CwOUT OUT VSS 20f      $ rectifier to filter
CwTHR THR VSS 15f      $ ladder to comparator
CwAOUT AOUT VSS 5f     $ A2 output to the sign gate
CwLOSI LOSI VSS 10f    $ select to the ladder gates
CwSELN SELN VSS 10f    $ select to the ladder gates
.ends noosig_core

* Whole analog macro
.subckt noosig_analog IN VREF VTH IBIAS LEVEL LOS READY CAL_FAULT
+ RCODE0 RCODE1 RCODE2 RCODE3 RCODE4 RCODE5 RHALF RCAL
+ CCODE0 CCODE1 CCODE2 CCODE3 CCODE4 CCODE5 CHALF CCAL
+ LOSI READYI FAULTI RSIGN CSIGN VDD VSS

XBIAS IBIAS IBA1 IBR IBRD IBC IBCD VDD VSS bias
XGAIN IN GOUT GOUT VREF IBA1 VDD VSS gain_stage
XCORE GOUT VREF VTH LEVEL RSIGN CSIGN
+ RCODE0 RCODE1 RCODE2 RCODE3 RCODE4 RCODE5 RHALF RCAL
+ CCODE0 CCODE1 CCODE2 CCODE3 CCODE4 CCODE5 CHALF CCAL LOSI
+ IBR IBRD IBC IBCD VDD VSS noosig_core

* output drivers
XBLOS LOSI VSS VSS VDD VDD LOS sky130_fd_sc_hd__buf_2   $ output pin, 2 pF and a gate
XBRDY READYI VSS VSS VDD VDD READY sky130_fd_sc_hd__buf_2   $ output pin, 2 pF and a gate
XBFLT FAULTI VSS VSS VDD VDD CAL_FAULT sky130_fd_sc_hd__buf_2   $ output pin, 2 pF and a gate

* wire loads
CwGOUT GOUT VSS 20f    $ gain stage to rectifier
CwVREF VREF VSS 60f    $ reference spine to every block
CwVTH VTH VSS 30f      $ threshold pin to ladder and comparator
.ends noosig_analog
