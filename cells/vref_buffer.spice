* Noosig VREFB buffer: unity follower of VREF that returns the AGC shunt's current

.subckt vref_buffer VREF VREFB IB VDD VSS

* bias from the IB pin (10 uA)
XMB0 IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ pin diode, ten units of 1 uA
XMT TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=56 l=4 nf=4 ad=16.24 as=16.24 pd=112.58 ps=112.58   $ tail 14 uA, Zout falls with gm1 times gm_out and this split is the best at 53 uA
XMPS PG IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ 2 uA through the class-AB pair, long for matching
XMPN BN IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 1 uA into the NMOS stack

* input pair and mirror
* The pair's bodies go to VDD. At ff_hot the low-Vt PMOS needs only 0.3 V, and with bodies on
* TAIL the pair was left with 0.1 V across it above the mirror.
XM1 NG VREF TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=2 nf=8 ad=34.8 as=34.8 pd=240.58 ps=240.58   $ 240 um2 for about 1 mV of pair sigma
XM2 D2 VREFB TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=2 nf=8 ad=34.8 as=34.8 pd=240.58 ps=240.58   $ matched to XM1
XMN1 D2 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=4 nf=2 ad=8.7 as=8.7 pd=60.58 ps=60.58   $ width puts the diode near NG at every corner, so both pair drains match
XMN2 NG D2 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=4 nf=2 ad=8.7 as=8.7 pd=60.58 ps=60.58   $ matched to XMN1

* class-AB control
XMFN PG BN NG VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ floating NMOS, 1 uA
XMFP NG BP PG PG sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ floating PMOS, 1 uA, low resistance from NG to PG
XMNS NG NGR VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ takes back the 2 uA of XMPS, twice XMNSR

* The 2 uA that XMPS pushes through the floating pair must leave NG exactly, or the difference
* becomes offset. XMNS therefore copies a half-size replica branch whose PMOS source sits at PG's voltage.
XMPSR PGR IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ one finger of XMPS, 1 uA
XMFPR NGR BP PGR PGR sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ XMDP2 at its current, so PGR sits at BPM
XMNSR NGR NGR VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ one finger of XMNS

* bias of the floating pair
* Each replica is one finger of the device it copies, at the same length, which takes the kit's
* width dependence of Vt out of both translinear loops. The NMOS loop then holds within 10 % over
* corners. The PMOS loop still follows VDD, because XMOP sees 1.2 to 1.6 V and its replica 0.4 V.
* XMNP takes its gate from the NMOS stack, which always conducts. Copied from NGR it let the
* replica branch and the PMOS stack hold each other off after a slow supply ramp at ss_cold.
XMDN2 BN BN BNM VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ replica of XMFN
XMDN1 BNM BNM VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.02 as=1.02 pd=7.58 ps=7.58   $ one finger of XMON, sets the rest current
XMDP2 BP BP BPM BPM sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ replica of XMFP
XMDP1 BPM BPM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ one finger of XMOP, sets the rest current
XMNP BP BNM VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.02 as=1.02 pd=7.58 ps=7.58   $ copies XMDN1, the PMOS stack current and so the rest current

* output stage
* Short channels keep the gate capacitance at NG and PG small, which sets the output
* impedance at 500 kHz as much as the rest current does.
XMOP VREFB PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=8 ad=23.2 as=23.2 pd=160.58 ps=160.58   $ 24 uA at rest at tt, 16 at ss_cold, 36 at ff_hot
XMON VREFB NG VSS VSS sky130_fd_pr__nfet_01v8 w=70 l=0.35 nf=20 ad=20.3 as=20.3 pd=140.58 ps=140.58   $ matched in current to XMOP, weak inversion for gm

* Each output gate has its own Miller capacitor, so the loop stays compensated when the load
* turns one side of the output stage nearly off.
XCCP PG CZP sky130_fd_pr__cap_mim_m3_1 w=12 l=12   $ 0.29 pF
XRZP CZP VREFB VSS sky130_fd_pr__res_high_po w=1.41 l=50   $ 12.5 k
XCCN NG CZN sky130_fd_pr__cap_mim_m3_1 w=15 l=15   $ 0.45 pF
XRZN CZN VREFB VSS sky130_fd_pr__res_high_po w=1.41 l=60   $ 15 k

* wire loads
CwNG NG VSS 10f         $ high-impedance node across pair, mirror and output
CwPG PG VSS 10f         $ output gate line
CwVREFB VREFB VSS 10f   $ output strap and the pair gate
CwTAIL TAIL VSS 10f     $ tail node across both pair halves
.ends vref_buffer
