* Noosig op-amp: PMOS-input folded cascode, Miller-compensated common-source output

.subckt opamp INP INN OUT MILLER TRIMP TRIMN IB VDD VSS

* bias from the IB pin (10 uA)
XMB0 IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ pin diode, keeps IB above 0.6 V at ss_cold for the bias mirror
XMB1 VBN IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1 ad=0.35 as=0.35 pd=2.98 ps=2.98   $ 2.4 uA into the sink reference
XMN0 VBN VBN NBR VSS sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.43 as=0.43 pd=3.58 ps=3.58   $ one eighth of a sink, same density
XRN0 NBR VSS VSS sky130_fd_pr__res_high_po w=0.35 l=83   $ 83 k, eight times the sink resistor
XMB2 VCN IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.43 as=0.43 pd=3.58 ps=3.58   $ 3 uA for the NMOS cascode bias
XMNC VCN VCN NCR VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58   $ long diode, puts the folding nodes near 0.5 V
XRNC NCR VSS VSS sky130_fd_pr__res_high_po w=0.35 l=83   $ repeats the sink resistor drop under the cascode bias

* input pair
* The trim current enters at the sources (TRIMP, TRIMN), so the input-referred step is
* 2 Iu Rs and does not depend on the pair's gm. Both bodies sit on TAIL in one well.
XMT TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58   $ 28 uA tail, the DAC adds 3.2 uA, 0.39 V of headroom at ss_cold
XRS1 TAIL TRIMN VSS sky130_fd_pr__res_high_po w=2.85 l=35   $ 4.1 k, sets the 0.52 mV step with Iu = 50 nA, 100 um2 for 0.2 % match
XRS2 TAIL TRIMP VSS sky130_fd_pr__res_high_po w=2.85 l=35   $ matched to XRS1
XMI1 FOLDN INP TRIMN TAIL sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=4 ad=13.92 as=13.92 pd=96.58 ps=96.58   $ 48 um2 for 2 mV of offset sigma, low Vt for a 0.4 V input
XMI2 FOLDP INN TRIMP TAIL sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=4 ad=13.92 as=13.92 pd=96.58 ps=96.58   $ matched to XMI1

* folding sinks and NMOS cascodes
* Each sink drops 0.25 V on its source resistor, which cuts its weight at the input by three
* at no cost in gate capacitance. The output sink XMN12 shares the reference.
XMN3 FOLDN VBN SN3 VSS sky130_fd_pr__nfet_01v8 w=12 l=2 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ 24 uA, 9 uA left for the cascode, L = 2 for matching
XMN4 FOLDP VBN SN4 VSS sky130_fd_pr__nfet_01v8 w=12 l=2 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ matched to XMN3
XRN3 SN3 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=89   $ 10.4 k, 0.25 V, 256 um2 for 0.13 % match
XRN4 SN4 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=89   $ matched to XRN3
XMN5 MILLERN VCN FOLDN VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ cascode, 0.1 V Vdsat at 9 uA
XMN6 PXB VCN FOLDP VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ matched to XMN5

* PMOS cascode mirror
* The cascode gates hang about 90 mV below the mirror gate on XRLV. A separate cascode bias
* left the diode-side cascode in triode at ff_hot, where the low-Vt PMOS needs only 0.33 V.
* XRLV2 repeats the drop in the output branch, which keeps the systematic offset near 0.1 mV.
* XRP7 and XRP8 degenerate the mirror. Its weight at the input is then close to the ratio of
* XRS1 to XRP7, which holds over temperature, so its mismatch no longer drifts the trimmed
* offset (0.17 mV per sigma of XMP7 from -40 to 85 C without them, about 0.04 mV at most with them).
XMP7 PB PX SP7 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ short and a little wider, so Vsg plus the XRP7 drop stays near the old Vsg at ss_cold
XMP8 PA PX SP8 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ matched to XMP7
XRP7 VDD SP7 VSS sky130_fd_pr__res_high_po w=1.41 l=40   $ 9 k, 80 mV, weights the mirror at the input by a resistor ratio with XRS1
XRP8 VDD SP8 VSS sky130_fd_pr__res_high_po w=1.41 l=40   $ matched to XRP7
XMP9 PX PXB PB VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=4 ad=13.92 as=13.92 pd=96.58 ps=96.58   $ wide cascode, 0.1 V Vdsat
XMP10 MILLER PXB PA VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=4 ad=13.92 as=13.92 pd=96.58 ps=96.58   $ matched to XMP9
XRLV PX PXB VSS sky130_fd_pr__res_high_po w=1.41 l=42.2   $ 10 k, 90 mV at 9 uA, splits the room between mirror and cascode at every crossing
XRLV2 MILLER MILLERN VSS sky130_fd_pr__res_high_po w=1.41 l=42.2   $ matched to XRLV, so both NMOS cascodes see the same drain voltage

* output stage
XMP11 OUT MILLER VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ Vsg close to that of XMP7, so MILLER rests near PX and the mirror stays balanced
XMN12 OUT VBN SN12 VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ 32 uA sink, the reference's density
XRN12 SN12 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=67.2   $ 7.8 k, the reference's drop at 32 uA
XCC MILLER CZ sky130_fd_pr__cap_mim_m3_1 w=16 l=16   $ 0.53 pF, up from 0.42 pF for the drawn wiring's poles at the cascode and folding nodes
XRZ CZ OUT VSS sky130_fd_pr__res_high_po w=1.41 l=85   $ 20 k, a lower zero for lead in both loops, larger RZ makes the clamp loop ring at ss_cold
.ends opamp
