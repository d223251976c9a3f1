* Noosig gain-stage op-amp: the rectifier op-amp without degeneration, sized for a low untrimmed offset

.subckt opamp_gain INP INN OUT MILLER TRIMP TRIMN IB VDD VSS

* bias from the IB pin (10 uA)
XMB0 IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ pin diode, keeps IB above 0.6 V at ss_cold for the bias mirror
XMB1 VBN IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.43 as=0.43 pd=3.58 ps=3.58   $ 3.6 uA into the output-sink reference
XMN0 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=1 ad=0.35 as=0.35 pd=2.98 ps=2.98   $ same length and density as XMN12
XMB3 VBS IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.43 as=0.43 pd=3.58 ps=3.58   $ 3.6 uA into the folding-sink reference
XMNR VBS VBS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same length as the sinks, sets them to 40 uA
XMB2 VCN IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.43 as=0.43 pd=3.58 ps=3.58   $ 3.6 uA for the NMOS cascode bias
XMNC VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ long diode puts the folding nodes near 0.35 V for the L = 4 sinks

* input pair
* Nothing trims A1 and it follows at DC, so its offset reaches GOUT as it is. The pair, sinks
* and mirror are sized for about 1.7 mV of output sigma from the kit's Vt mismatch: 1.36 mV from
* the pair, 0.77 mV from the mirror and 0.67 mV from the sinks, whose weights are 0.63 and 1.26.
XMT TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ tail 32 uA, 0.45 V of headroom at ss_cold
XMI1 TRIMN INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=128 l=1 nf=8 ad=37.12 as=37.12 pd=256.58 ps=256.58   $ 128 um2 for 1.36 mV of pair sigma, weak inversion at 16 uA
XMI2 TRIMP INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=128 l=1 nf=8 ad=37.12 as=37.12 pd=256.58 ps=256.58   $ matched to XMI1

* folding sinks and NMOS cascodes
XMN3 TRIMN VBS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ 40 uA, 80 um2 at L = 4 for a third less gm and 60 % less Vt spread
XMN4 TRIMP VBS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ matched to XMN3
XMN5 MILLERN VCN TRIMN VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ cascode, 0.1 V Vdsat
XMN6 PXB VCN TRIMP VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ matched to XMN5

* PMOS cascode mirror
* The cascode gates hang 0.19 V below the mirror gate on XRLV. A separate cascode bias
* left the diode-side cascode in triode at ff_hot, where the low-Vt PMOS needs only 0.33 V.
* XRLV2 repeats the drop in the output branch, which keeps the systematic offset near 0.1 mV.
XMP7 PB PX VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=2 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ 160 um2 at the old density, offset weight 0.63
XMP8 PA PX VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=2 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ matched to XMP7
XMP9 PX PXB PB VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=4 ad=13.92 as=13.92 pd=96.58 ps=96.58   $ wide cascode, 0.1 V Vdsat
XMP10 MILLER PXB PA VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=4 ad=13.92 as=13.92 pd=96.58 ps=96.58   $ matched to XMP9
XRLV PX PXB VSS sky130_fd_pr__res_high_po w=1.41 l=31.3   $ 7.5 k, 0.19 V at 25 uA, below the cascode Vt at every corner
XRLV2 MILLER MILLERN VSS sky130_fd_pr__res_high_po w=1.41 l=31.3   $ matched to XRLV, so both NMOS cascodes see the same drain voltage

* output stage
XMP11 OUT MILLER VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ Vsg equal to the L = 4 mirror's, which keeps XMP10 saturated at ff_hot
XMN12 OUT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ 64 uA sink
XCC MILLER CZ sky130_fd_pr__cap_mim_m3_1 w=17 l=17   $ 0.6 pF, 64 MHz GBW without degeneration
XRZ CZ OUT VSS sky130_fd_pr__res_high_po w=1.41 l=25   $ 6 k, above 1/gm of XMP11 so the zero is in the left half plane

* wire loads
CwMILLER MILLER VSS 5f   $ first-stage output and the clamp tap
CwOUT OUT VSS 5f         $ output strap
CwTRIMP TRIMP VSS 10f    $ folding node across the pair and sink
CwTRIMN TRIMN VSS 10f    $ folding node across the pair and sink
CwPX PX VSS 8f           $ mirror gate line
CwTAIL TAIL VSS 10f      $ tail node across both pair halves
.ends opamp_gain
