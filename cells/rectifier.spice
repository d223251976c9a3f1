* Noosig precision full-wave rectifier: A2, matched resistor pair, follower, trim DAC and clamp

.subckt rectifier GOUT OUT FB VREF AOUT CSENSE CAL CAL_N D0 D1 D2 D3 D4 D5 HALF IB IBD VDD VSS

* matched resistor pair, two interleaved pieces each
XRA1 GOUT RA VSS sky130_fd_pr__res_high_po w=1.41 l=107.2   $ input R, first half of 50 k, 1.41 um wide for 0.05 dB matching
XRA2 RA MID VSS sky130_fd_pr__res_high_po w=1.41 l=107.2    $ input R, second half
XRB1 MID RB VSS sky130_fd_pr__res_high_po w=1.41 l=107.2    $ feedback R, first half
XRB2 RB FB VSS sky130_fd_pr__res_high_po w=1.41 l=107.2     $ feedback R, second half
XCL MID FB sky130_fd_pr__cap_mim_m3_1 w=5 l=5   $ 53 fF lead, about the midpoint capacitance so the feedback divider stays flat

* calibration switches
XS1 MID CAL_N INN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 1 k at 0.4 V, small against R/2
XS2 INN CAL VREF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ shorts the input to VREF during trim, no DC current

* amplifier and trim
XA2 VREF INN AOUT MILLER TRIMP TRIMN IB VDD VSS opamp
XDAC D0 D1 D2 D3 D4 D5 HALF TRIMP TRIMN IDAC VDD VSS trim_dac

* DAC reference, VREF across a res_high_po
* A2's DAC enters at the pair's sources, where the step is 2 Iu Rs. The loop below holds VREF
* across XRREF, so Iu = VREF / (20 XRREF) and the step is a resistor ratio that holds over
* temperature and the resistor corner.
XMVB IBD IBD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ diode for the 0.77 uA of IBD
XMVT VTAIL IBD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 1.5 uA tail
XMV1 VMD VREF VTAIL VTAIL sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ narrow, so VTAIL sits well above VG at ff_hot, VREF sees only this gate
XMV2 VG VX VTAIL VTAIL sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matched to XMV1
XMV3 VMD VMD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ mirror load, long so VMD sits near VG and VX holds within 1 % of VREF
XMV4 VG VMD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ matched to XMV3
XCV VG VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ 0.2 pF, dominant pole of the loop
XMV5 VPD VG VX VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16   $ wide low-Vt follower keeps VG inside the pair range at ff_hot
XRREF VX VSS VSS sky130_fd_pr__res_high_po w=0.35 l=400   $ 400 k, 1 uA at VREF, so Iu = 50 nA
XMV6 VPD VPD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ turns the reference current round, L = 4 so the copies hold at low drain voltage
XMV7 VND VPD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 1:1 with XMV6, to the DAC
XMV8 VND VND VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ NMOS diode
XMV9 IDAC VND VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ sinks the DAC reference, works down to 0.2 V at ss_cold

* follower
XMF VDD AOUT OUT VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 4 uA at 0.6 V out with AOUT below 1.3 V at ss_cold

* clamp bias, mirrored from the op-amp pin diode
XMPT CTAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ 12 uA tail, splits evenly at full clamp current
XMPO WREF VPD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ VREF / XRREF through the offset resistor, so the offset is a resistor ratio
XMPN CBN IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 2 uA into the NMOS reference
XMNR CBN CBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ low density for a 0.1 V Vdsat on the sinks
XMNS1 WREP CBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 2 uA, replica plus offset current, works down to 0.15 V
XMNS2 GATE CBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 2 uA dead zone, so the clamp acts near WREF = VREF

* replica of the follower, shifted up by the offset resistor
* While MF is off the clamp holds AOUT where WREF meets VREF, 0.2 to 0.3 V below the
* level at which MF carries 0.1 uA. The replica runs at twice the follower's density
* there, so its source never falls below about 0.15 V for the sink. Its gate is a pin (CSENSE)
* that the level above joins to AOUT, so a bench can break the clamp loop there as FB does for
* the main loop. Keep the offset drop well below VREF. With AOUT at VSS the replica is off and
* WREF rests on that drop, and a drop near VREF lets the clamp settle there with AOUT low. The
* offset current is therefore VREF over XRREF, which makes the drop 0.675 VREF at every corner.
XMR VDD CSENSE WREP VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ 1 uA, same length as MF
XROFF WREF WREP VSS sky130_fd_pr__res_high_po w=0.35 l=270   $ 270 k, 0.27 V at every corner
XCOFF WREF WREP sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ 0.2 pF bypass keeps the offset resistor out of the clamp loop

* clamp pair and dead zone
* GATE stays near VSS until the pair's left current exceeds the 2 uA sink, so XMJ draws
* nothing from the Miller node while MF conducts. XS3 releases the clamp during trim.
XMC1 GATE WREF CTAIL CTAIL sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ conducts as AOUT falls to the clamp level
XMC2 VSS VREF CTAIL CTAIL sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ matched to XMC1, VREF sees only this gate
XMD GATE GATE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ low-Vt diode above the dead zone, keeps GATE low so XMC1 stays saturated at ff_hot
XMJ MILLER GATE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58   $ 3.5x XMD, sinks up to 35 uA against the 24 uA the first stage can push
XS3 GATE CAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58   $ minimum switch, only has to hold GATE down

* recovery boost
* While MF is off the main loop is open, so current drawn from the Miller node costs no phase
* margin. Once GOUT falls below VREF, XMBJ pulls the Miller node down and AOUT climbs from the
* clamp to MF's turn-on several times faster than the first stage alone would move it. XMQS ends
* the boost as WREP nears VREF, before MF conducts, so the boost never acts in the closed loop.
XMBT BTAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 4 uA tail, small enough that XMQS ends the boost in time at 200 mV
XMBI1 BG GOUT BTAIL VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ senses GOUT and leaves INN unloaded, wide for weak inversion
XMBI2 BM VREF BTAIL VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ matched to XMBI1
XMBM BM BM VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ diode of the VREF side
XMBN BG BM VSS VSS sky130_fd_pr__nfet_01v8 w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98   $ 1.1x, a dead zone of a few mV so the boost stays off above VREF
XMBD BG BG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ standard Vt, so BG starts high enough to keep XMBN saturated
XMBJ MILLER BG VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ 10x XMBD, up to 40 uA, more lets AOUT overshoot at 200 mV in the drawn core
XS4 BG CAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58   $ boost off during trim

* boost gate, the replica's source against VREF
XMQT QTAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 4 uA tail
XMQ1 VSS WREP QTAIL VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.5 ad=0.73 as=0.73 pd=5.58 ps=5.58   $ conducts while MF is off, small to keep WREP light for the clamp loop
XMQ2 QD VREF QTAIL VDD sky130_fd_pr__pfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58   $ 3.6x XMQ1, so the boost ends before MF conducts, 3x lets AOUT overshoot at ss_cold
XMQD QD QD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58   $ short diode, so the gate acts within a few ns
XMQZ QD CBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 0.5 uA dead zone keeps XMQS off while the clamp holds
XMQS BG QD VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ 6x XMQD, up to 21 uA, empties BG quickly and holds the boost off while MF conducts
.ends rectifier
