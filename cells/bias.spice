* Noosig bias mirrors
.subckt bias IBIAS IBA1 IBR IBRD IBC IBCD VDD VSS

* Every branch is made of the same 2 um finger at L = 8 (0.5 uA each), so the DAC references
* keep the finger's density and the DAC steps follow IBIAS.

* reference diode, 10 uA from IBIAS
XMD IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=8 nf=20 ad=6.38 as=6.38 pd=28.4 ps=28.4   $ 20 fingers, moderate inversion, 0.66 V at tt

* op-amps and comparator, 10 uA each
XMA1 IBA1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=8 nf=20 ad=6.38 as=6.38 pd=28.4 ps=28.4   $ gain stage, 1:1
XMR IBR IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=8 nf=20 ad=6.38 as=6.38 pd=28.4 ps=28.4     $ rectifier op-amp, 1:1
XMC IBC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=8 nf=20 ad=6.38 as=6.38 pd=28.4 ps=28.4     $ comparator, 1:1

* rectifier DAC reference, 0.77 uA for Iu = 38.5 nA (0.5 mV against A2's degenerated pair)
XMRD1 IBRD IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ one finger, 0.5 uA
XMRD2 IBRD IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ a finger at 8/14 of its current, 0.28 uA

* bias of the comparator DAC reference loop, 0.5 uA
XMCD IBCD IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ one finger, 1:20, the loop tail takes three times this

* wire loads
CwIBIAS IBIAS VSS 20f  $ pin to the diode
CwIBA1 IBA1 VSS 20f    $ run to the gain stage
CwIBR IBR VSS 10f      $ run to the rectifier
CwIBRD IBRD VSS 10f    $ run to the rectifier DAC
CwIBC IBC VSS 15f      $ run to the comparator
CwIBCD IBCD VSS 15f    $ run to the comparator DAC
.ends bias
