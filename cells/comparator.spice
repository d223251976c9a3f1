* Noosig LOS comparator
.subckt comparator INP INN CMP CAL CAL_N VTH VREF D0 D1 D2 D3 D4 D5 HALF IB IBD VDD VSS

* bias, 10 uA taken out of IB
XMB IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58      $ low Vt holds IB 0.7 V up at ss_cold for the sink, 40 um2 for matching
XMT1 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ tail, two units for 20 uA
XMT2 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ second tail unit
XMS1 OUT2 IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ second-stage load, one unit for one mirror unit

* input select, INP in use and VTH during trim
XTN1 INP CAL_N INPI VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ a few kohm at 0.4 to 0.6 V is plenty for a gate
XTP1 INP CAL INPI VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ same size as its twin
XTN2 VTH CAL INPI VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ same as the INP gate
XTP2 VTH CAL_N INPI VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ same as the INP gate

* input pair
* Low-Vt devices keep the tail in saturation at 0.6 V input and 1.62 V, -40 C (66 mV above
* its Vdsat). The trim current enters at the sources, so the input-referred step is 2 Iu Rs and
* does not depend on the pair's gm. The pair's well sits on TAIL.
XRS1 TAIL S1 VSS sky130_fd_pr__res_high_po w=2.85 l=35   $ the size of A2's, a 0.52 mV step with Iu = 50 nA, 100 um2 for matching
XRS2 TAIL S2 VSS sky130_fd_pr__res_high_po w=2.85 l=35   $ matches XRS1
XM1 MO INPI S1 TAIL sky130_fd_pr__pfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58   $ 160 um2 for 1.2 mV Vt sigma, L = 2 halves gds, which scaled the step with temperature
XM2 MD INN S2 TAIL sky130_fd_pr__pfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58    $ matches XM1

* mirror load
* The mirror's Vt mismatch reaches the input times its Gm over the pair's. Both are degenerated
* with about the same gm R, so the ratio is close to Rs/Rm (1.3) and holds from -40 to 85 C.
* Undegenerated, the weight was 2.5 at -40 C and 2.27 at 85 C. Low-Vt devices give back the
* drop across Rm, so the pair stays 150 mV above its Vdsat at ff, 85 C with 0.4 V at its inputs.
XM3 MD MD M3S VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58   $ W/L 12 in moderate inversion, L = 4 for matching
XM4 MO MD M4S VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58   $ matches XM3
XRM3 M3S VSS VSS sky130_fd_pr__res_high_po w=2.85 l=27   $ about 4 k, gm R near the pair's, the width of XRS1 so the ratio holds over the resistor corners
XRM4 M4S VSS VSS sky130_fd_pr__res_high_po w=2.85 l=27   $ matches XRM3

* trim DAC, a code step moves 2 Iu from S1 to S2
XDAC D0 D1 D2 D3 D4 D5 HALF S2 S1 IDAC VDD VSS trim_dac

* DAC reference, VREF across a res_high_po
* The loop holds VREF across XRREF, so Iu = VREF / (20 XRREF) and the step is a ratio of
* resistors that holds over temperature and the resistor corner.
XMVB IBD IBD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ diode for the 0.5 uA of IBD
XMVT VTAIL IBD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ 1.5 uA tail
XMV1 VMD VREF VTAIL VTAIL sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ narrow, so VTAIL sits well above VG at ff_hot, VREF sees only this gate
XMV2 VG VX VTAIL VTAIL sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XMV1
XMV3 VMD VMD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ long, so VMD sits near VG and VX holds within 1 % of VREF
XMV4 VG VMD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ matches XMV3
XCV VG VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ 0.2 pF, dominant pole of the loop
XMV5 VPD VG VX VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16   $ wide low-Vt follower keeps VG inside the pair range at ff_hot
XRREF VX VSS VSS sky130_fd_pr__res_high_po w=0.35 l=400   $ 400 k, 1 uA at VREF, so Iu = 50 nA
XMV6 VPD VPD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ turns the reference current round, L = 4 so the copy holds at low drain voltage
XMV7 VND VPD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 1:1 with XMV6
XMV8 VND VND VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ NMOS diode
XMV9 IDAC VND VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ sinks the DAC reference, works down to 0.2 V at ss_cold

* second stage
* XM51 and its resistor copy the mirror unit, so MO sits at MD at the trip when the stage carries
* one branch current. Each pair branch also carries half of the DAC's 63 Iu, so XMU adds about
* that to the IB copy. Without it MO sat 7 to 12 mV below MD at the trip and the offset drifted by
* 0.17 mV at tt and 0.4 mV at ff_hot.
XM51 OUT2 MO M51S VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58   $ one mirror unit, half the gate load of two, for a 0.1 mV decision within 9 us at ss_cold
XRM51 M51S VSS VSS sky130_fd_pr__res_high_po w=2.85 l=27   $ matches XRM3
XMU OUT2 IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ 1.5 uA, the DAC's share at tt, holds MO within 7 mV of MD at the trip over the corners

* output Schmitt trigger
* OUT2 crosses slowly when LEVEL creeps past THR, and the ladder's tap switch then kicks THR by
* about 10 mV against the decision for a few ns. A plain inverter toggled back on that kick and
* LOS chattered. The trigger's 0.29 V of hysteresis at OUT2 reaches the input divided by the
* comparator's gain.
XHN1 SXN OUT2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ small gate load on OUT2
XHN2 OUT3 OUT2 SXN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ same as XHN1
XHN3 VDD OUT3 SXN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ feedback, sets the rising threshold near 1.05 V at tt
XHP1 SXP OUT2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ twice the NMOS for a centred trigger
XHP2 OUT3 OUT2 SXP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as XHP1
XHP3 VSS OUT3 SXP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ feedback, sets the falling threshold near 0.77 V at tt

* output buffer
XI2 OUT3 VSS VSS VDD VDD CMP sky130_fd_sc_hd__inv_2    $ drives the logic input and its route

* wire loads
CwINPI INPI VSS 10f   $ switches to the pair gate
CwTAIL TAIL VSS 10f   $ tail, resistors and well
CwMD MD VSS 15f       $ mirror gates
CwMO MO VSS 15f       $ second-stage gate
CwM3S M3S VSS 5f      $ mirror source to its resistor
CwM4S M4S VSS 5f      $ mirror source to its resistor
CwM51S M51S VSS 5f    $ second-stage source to its resistor
CwS1 S1 VSS 30f       $ pair source, the DAC run and its switch drains
CwS2 S2 VSS 30f       $ pair source, the DAC run and its switch drains
CwOUT2 OUT2 VSS 5f    $ short hop to the trigger
CwIB IB VSS 10f       $ mirror gate line
CwCMP CMP VSS 15f     $ route to the logic
CwIDAC IDAC VSS 60f   $ DAC reference gate line along 85 units
CwIBD IBD VSS 10f     $ bias run from the pin
CwVX VX VSS 10f       $ reference resistor
* the DAC's source nets S0 to S5 and SH (2 to 10 fF) went with the drawn DAC cell
.ends comparator
