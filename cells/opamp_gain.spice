* Noosig gain-stage op-amp: the rectifier op-amp without degeneration, doubled output stage

.subckt opamp_gain INP INN OUT MILLER TRIMP TRIMN IB VDD VSS

* bias from the IB pin (10 uA)
XMB0 IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ pin diode, keeps IB above 0.6 V at ss_cold for the bias mirror
XMB1 VBN IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.43 as=0.43 pd=3.58 ps=3.58   $ 3.6 uA into the NMOS reference
XMN0 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=1 ad=0.35 as=0.35 pd=2.98 ps=2.98   $ NMOS reference, same density as the sinks
XMB2 VCN IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.43 as=0.43 pd=3.58 ps=3.58   $ 3.6 uA for the NMOS cascode bias
XMNC VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ long diode puts the folding nodes near 0.25 V

* input pair, without degeneration since nothing trims this amplifier
XMT TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ tail 32 uA, 0.45 V of headroom at ss_cold
XMI1 TRIMN INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58   $ moderate inversion at 16 uA, full gm for the loaded DC gain
XMI2 TRIMP INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58   $ matched to XMI1

* folding sinks and NMOS cascodes
XMN3 TRIMN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ 40 uA, 22 uA left for the cascode
XMN4 TRIMP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ matched to XMN3
XMN5 MILLERN VCN TRIMN VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ cascode, 0.1 V Vdsat
XMN6 PXB VCN TRIMP VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ matched to XMN5

* PMOS cascode mirror
* The cascode gates hang 0.15 V below the mirror gate on XRLV. A separate cascode bias
* left the diode-side cascode in triode at ff_hot, where the low-Vt PMOS needs only 0.33 V.
* XRLV2 repeats the drop in the output branch, which keeps the systematic offset near 0.1 mV.
XMP7 PB PX VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ dense, so its Vsg covers both drain-source drops at ff_hot
XMP8 PA PX VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ matched to XMP7
XMP9 PX PXB PB VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=4 ad=13.92 as=13.92 pd=96.58 ps=96.58   $ wide cascode, 0.1 V Vdsat
XMP10 MILLER PXB PA VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=4 ad=13.92 as=13.92 pd=96.58 ps=96.58   $ matched to XMP9
XRLV PX PXB VSS sky130_fd_pr__res_high_po w=1.41 l=31.3   $ 7.5 k, 0.15 V at 20 uA, below the cascode Vt at every corner
XRLV2 MILLER MILLERN VSS sky130_fd_pr__res_high_po w=1.41 l=31.3   $ matched to XRLV, so both NMOS cascodes see the same drain voltage

* output stage
XMP11 OUT MILLER VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58   $ twice the rectifier stage, same density
XMN12 OUT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ 64 uA sink
XCC MILLER CZ sky130_fd_pr__cap_mim_m3_1 w=17 l=17   $ 0.6 pF, 55 MHz GBW without degeneration
XRZ CZ OUT VSS sky130_fd_pr__res_high_po w=1.41 l=25   $ 6 k, above 1/gm of XMP11 so the zero is in the left half plane

* wire loads
CwMILLER MILLER VSS 5f   $ first-stage output and the clamp tap
CwOUT OUT VSS 5f         $ output strap
CwTRIMP TRIMP VSS 5f     $ folding node and the trim input
CwTRIMN TRIMN VSS 5f     $ folding node and the trim input
CwPX PX VSS 3f           $ mirror gate line
CwTAIL TAIL VSS 3f       $ tail node
.ends opamp_gain
