* Noosig AGC amplifier: knee transconductor, release and attack comparators, floor and enable on VG

.subckt agc_amp LEVEL VREF VREST VG ON IB VDD VSS

* bias from the IB pin (10 uA)
XMB0 IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ pin diode
XMB1 VBN IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 1 uA into the NMOS reference
XMNB VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ NMOS reference diode, 1 uA
XMNP VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 1 uA into the PMOS reference
XMPB VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ PMOS reference diode, W/L = 1 per uA
XMPH VBH VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 110 nA for the hysteresis line
XMNH VBH VBH VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ hysteresis reference diode

* knee current, VREF across XRK
* The loop holds VX at VREF, so the follower's drain sinks exactly VREF / XRK from the knee
* pair. XRK and the pair's resistors are one unit, which makes the knee 4/11 of VREF.
XMAT ATAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 110 nA tail
XMA1 AD VREF ATAIL ATAIL sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ regular Vt keeps G in range at ff_hot, 400 um2, offset to the knee times 0.36
XMA2 G VX ATAIL ATAIL sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ matched to XMA1
XMA3 AD AD VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ mirror load
XMA4 G AD VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ matched to XMA3
XCG G VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF, dominant pole of the loop
XMFK S2 G VX VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=2 nf=4 ad=23.2 as=23.2 pd=160.58 ps=160.58   $ wide, so G stays below the pair's reach at ss_cold
XRK1 VX RK1 VSS sky130_fd_pr__res_high_po w=0.35 l=1270   $ 11 units, 14 M, 29 nA
XRK2 RK1 RK2 VSS sky130_fd_pr__res_high_po w=0.35 l=1270   $ unit
XRK3 RK2 RK3 VSS sky130_fd_pr__res_high_po w=0.35 l=1270   $ unit
XRK4 RK3 RK4 VSS sky130_fd_pr__res_high_po w=0.35 l=1270   $ unit
XRK5 RK4 RK5 VSS sky130_fd_pr__res_high_po w=0.35 l=1270   $ unit
XRK6 RK5 RK6 VSS sky130_fd_pr__res_high_po w=0.35 l=1270   $ unit
XRK7 RK6 RK7 VSS sky130_fd_pr__res_high_po w=0.35 l=1270   $ unit
XRK8 RK7 RK8 VSS sky130_fd_pr__res_high_po w=0.35 l=1270   $ unit
XRK9 RK8 RK9 VSS sky130_fd_pr__res_high_po w=0.35 l=1270   $ unit
XRK10 RK9 RK10 VSS sky130_fd_pr__res_high_po w=0.35 l=1270   $ unit
XRK11 RK10 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1270   $ unit

* knee pair
* Each device sits in its own well on its source, so the 146 mV between S1 and S2 moves no
* threshold. The degeneration bootstraps the gate, which keeps LEVEL's load near 0.15 pF.
XMT TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38   $ 130 nA, about 50 nA a side at the knee
XRS1_1 TAIL RS1_1 VSS sky130_fd_pr__res_high_po w=0.35 l=1270   $ 4 units, 5 M, with 1/gm sets Gm near 160 nS
XRS1_2 RS1_1 RS1_2 VSS sky130_fd_pr__res_high_po w=0.35 l=1270   $ unit
XRS1_3 RS1_2 RS1_3 VSS sky130_fd_pr__res_high_po w=0.35 l=1270   $ unit
XRS1_4 RS1_3 S1 VSS sky130_fd_pr__res_high_po w=0.35 l=1270   $ unit
XRS2_1 TAIL RS2_1 VSS sky130_fd_pr__res_high_po w=0.35 l=1270   $ 4 units, matched to XRS1_
XRS2_2 RS2_1 RS2_2 VSS sky130_fd_pr__res_high_po w=0.35 l=1270   $ unit
XRS2_3 RS2_2 RS2_3 VSS sky130_fd_pr__res_high_po w=0.35 l=1270   $ unit
XRS2_4 RS2_3 S2 VSS sky130_fd_pr__res_high_po w=0.35 l=1270   $ unit
XM1 D1 LEVEL S1 S1 sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ 400 um2 for 1 mV of pair sigma
XM2 D2 VREF S2 S2 sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ matched to XM1

* degenerated mirrors to VG
* Each mirror's mismatch reaches the knee times its Gm over the pair's, 1.3 to 1.7.
XMN1 D1 D1 N1S VSS sky130_fd_pr__nfet_01v8 w=80 l=5 nf=4 ad=23.2 as=23.2 pd=160.58 ps=160.58   $ LEVEL side diode, 400 um2, wide for a low Vgs
XMN1O C1 D1 N1O VSS sky130_fd_pr__nfet_01v8 w=80 l=5 nf=4 ad=23.2 as=23.2 pd=160.58 ps=160.58   $ sinks the LEVEL side from VG
XMC1 VG D1 C1 VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=2 ad=23.2 as=23.2 pd=160.58 ps=160.58   $ cascode on the diode's gate, its low Vt leaves XMN1O at least 0.1 V
XMN2 D2 D2 N2S VSS sky130_fd_pr__nfet_01v8 w=80 l=5 nf=4 ad=23.2 as=23.2 pd=160.58 ps=160.58   $ VREF side diode
XMN2O C2 D2 N2O VSS sky130_fd_pr__nfet_01v8 w=80 l=5 nf=4 ad=23.2 as=23.2 pd=160.58 ps=160.58   $ to the PMOS turn-round
XMC2 PD D2 C2 VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=2 ad=23.2 as=23.2 pd=160.58 ps=160.58   $ matched to XMC1, so both copies see one drain voltage
* The PMOS mirror has no room for a cascode below VDD - 0.3 V, so each side is two L = 20
* devices in series. That keeps the knee within 2 mV as VG runs over its range.
XMP PM PD PS VDD sky130_fd_pr__pfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ 800 um2 a device, regular Vt for low leakage on VG
XMPC PD PD PM VDD sky130_fd_pr__pfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ second half of the diode
XMPO POM PD PO VDD sky130_fd_pr__pfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ sources the VREF side into VG
XMPOC VG PD POM VDD sky130_fd_pr__pfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ second half of the copy
XRMN1_1 N1S RMN1_1 VSS sky130_fd_pr__res_high_po w=0.35 l=1270   $ 3 units, 0.15 V
XRMN1_2 RMN1_1 RMN1_2 VSS sky130_fd_pr__res_high_po w=0.35 l=1270   $ unit
XRMN1_3 RMN1_2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1270   $ unit
XRMN1O_1 N1O RMN1O_1 VSS sky130_fd_pr__res_high_po w=0.35 l=1270   $ 3 units, 0.15 V
XRMN1O_2 RMN1O_1 RMN1O_2 VSS sky130_fd_pr__res_high_po w=0.35 l=1270   $ unit
XRMN1O_3 RMN1O_2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1270   $ unit
XRMN2_1 N2S RMN2_1 VSS sky130_fd_pr__res_high_po w=0.35 l=1270   $ 3 units, 0.15 V
XRMN2_2 RMN2_1 RMN2_2 VSS sky130_fd_pr__res_high_po w=0.35 l=1270   $ unit
XRMN2_3 RMN2_2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1270   $ unit
XRMN2O_1 N2O RMN2O_1 VSS sky130_fd_pr__res_high_po w=0.35 l=1270   $ 3 units, 0.15 V
XRMN2O_2 RMN2O_1 RMN2O_2 VSS sky130_fd_pr__res_high_po w=0.35 l=1270   $ unit
XRMN2O_3 RMN2O_2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1270   $ unit
XRMP_1 VDD RMP_1 VSS sky130_fd_pr__res_high_po w=0.35 l=1270   $ 2 units, 0.1 V
XRMP_2 RMP_1 PS VSS sky130_fd_pr__res_high_po w=0.35 l=1270   $ unit
XRMPO_1 VDD RMPO_1 VSS sky130_fd_pr__res_high_po w=0.35 l=1270   $ 2 units, 0.1 V
XRMPO_2 RMPO_1 PO VSS sky130_fd_pr__res_high_po w=0.35 l=1270   $ unit

* integrating capacitor, 22 units of 1.8 pF
XCA00 VG VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 40 pF with the others, Gm/C near 4200 per second
XCA01 VG VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 2 of 22
XCA02 VG VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 3 of 22
XCA03 VG VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 4 of 22
XCA04 VG VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 5 of 22
XCA05 VG VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 6 of 22
XCA06 VG VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 7 of 22
XCA07 VG VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 8 of 22
XCA08 VG VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 9 of 22
XCA09 VG VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 10 of 22
XCA10 VG VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 11 of 22
XCA11 VG VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 12 of 22
XCA12 VG VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 13 of 22
XCA13 VG VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 14 of 22
XCA14 VG VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 15 of 22
XCA15 VG VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 16 of 22
XCA16 VG VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 17 of 22
XCA17 VG VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 18 of 22
XCA18 VG VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 19 of 22
XCA19 VG VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 20 of 22
XCA20 VG VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 21 of 22
XCA21 VG VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit 22 of 22

* release comparator, falls near 106 mV and rises near 111 mV
* The threshold is XRC.. over the replica's resistor times VREF, as for the knee. In the state
* below, XMH.. adds a few nA to the VREF side, which raises the rising threshold.
XMTREL TREL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4.8 l=8 ad=1.392 as=1.392 pd=10.18 ps=10.18   $ 0.9 uA tail
XRCREL1 TREL S1REL VSS sky130_fd_pr__res_high_po w=0.35 l=572   $ 572 k, 105 mV over XRKREL with the replica's 11 % shortfall
XRCREL2 TREL S2REL VSS sky130_fd_pr__res_high_po w=0.35 l=572   $ matched to XRCREL1
XMREL1 D1REL LEVEL S1REL S1REL sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ 100 um2, small gate on LEVEL
XMREL2 OREL VREF S2REL S2REL sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ matched to XMREL1
XMREL3 D1REL D1REL VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ long for matching
XMREL4 OREL D1REL VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ matched to XMREL3
XMFREL S2REL G YREL VSS sky130_fd_pr__nfet_01v8_lvt w=140 l=2 nf=7 ad=40.6 as=40.6 pd=280.58 ps=280.58   $ XMFK's copy at 4 times its density, small drain on S2 for speed
XRKREL YREL VSS VSS sky130_fd_pr__res_high_po w=0.35 l=2000   $ 2 M, 200 nA
XMHREL HREL VBH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=5.35 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ hysteresis current
XMSREL S2REL BREL HREL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ on while LEVEL is below
XMREL5 BREL OREL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ the mirror's W/L, small for a light O node
XMREL6 BREL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 300 nA, one branch
XIREL BREL VSS VSS VDD VDD ABOVEREL sky130_fd_sc_hd__inv_1   $ squares the comparator output, one gate load

* attack comparator, rises near 205 mV and falls near 198 mV
XMTATK TATK VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4.8 l=8 ad=1.392 as=1.392 pd=10.18 ps=10.18   $ 0.9 uA tail
XRCATK1 TATK S1ATK VSS sky130_fd_pr__res_high_po w=0.35 l=1075   $ 1.08 M, 200 mV over XRKATK with the replica's shortfall
XRCATK2 TATK S2ATK VSS sky130_fd_pr__res_high_po w=0.35 l=1075   $ matched to XRCATK1
XMATK1 D1ATK LEVEL S1ATK S1ATK sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ 100 um2, small gate on LEVEL
XMATK2 OATK VREF S2ATK S2ATK sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ matched to XMATK1
XMATK3 D1ATK D1ATK VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ long for matching
XMATK4 OATK D1ATK VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ matched to XMATK3
XMFATK S2ATK G YATK VSS sky130_fd_pr__nfet_01v8_lvt w=140 l=2 nf=7 ad=40.6 as=40.6 pd=280.58 ps=280.58   $ XMFK's copy at 4 times its density, small drain on S2 for speed
XRKATK YATK VSS VSS sky130_fd_pr__res_high_po w=0.35 l=2000   $ 2 M, 200 nA
XMHATK HATK VBH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ hysteresis current
XMSATK S2ATK BATK HATK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ on while LEVEL is below
XMATK5 BATK OATK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ the mirror's W/L, small for a light O node
XMATK6 BATK VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 300 nA, one branch
XIATK BATK VSS VSS VDD VDD ABOVEATK sky130_fd_sc_hd__inv_1   $ squares the comparator output, one gate load

* floor comparator, VG against VREST
* The VG side is wider, so the comparator trips at VREST less nVt ln 1.45 (12 mV at tt) and
* lets go at VREST less nVt ln 1.15, once XMGB2 is switched out.
XMGT1 GTAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=20 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ tail, two units for 0.8 uA
XMGT2 GTAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=20 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ second tail unit
XMGA GO VREST GTAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ VREST sees a gate only
XMGB GD VG GTAIL VSS sky130_fd_pr__nfet_01v8 w=9.2 l=8 ad=2.668 as=2.668 pd=18.98 ps=18.98   $ 1.15 times XMGA
XMGB2 GX VG GTAIL VSS sky130_fd_pr__nfet_01v8 w=2.4 l=8 ad=0.696 as=0.696 pd=5.38 ps=5.38   $ 0.3 more while VG is above the floor
XMGS GD VGOK GX VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ hysteresis switch
XMGP1 GD GD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ 256 um2, the floor's offset sigma near 1.4 mV
XMGP2 GO GD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ matched to XMGP1
XMGP3 BG GO VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ copies the mirror
XMGN BG VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=20 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ one tail unit, one branch
XIG BG VSS VSS VDD VDD VGOK sky130_fd_sc_hd__inv_1   $ squares the floor comparator, one gate load

* control
XLR ABOVEREL VGOK VSS VSS VDD VDD RELN sky130_fd_sc_hd__nand2_1   $ high when LEVEL or VG is low
XLT ON RELN VSS VSS VDD VDD TGP sky130_fd_sc_hd__nand2_1   $ drives one small PMOS switch gate
XLTN TGP VSS VSS VDD VDD TGN sky130_fd_sc_hd__inv_1   $ drives one small NMOS switch gate
XLA ON ABOVEATK VSS VSS VDD VDD ATTN sky130_fd_sc_hd__nand2_1   $ drives the attack switch gate
XLON ON VSS VSS VDD VDD ONN sky130_fd_sc_hd__inv_1   $ drives the clamp gate

* release to VREST
* XRREL limits the current into VREST and sets a 4 us time constant with CAGC.
XMRN VG TGN RR VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ switch
XMRP VG TGP RR VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ low Vt to pass 0.95 V at ss_cold, L = 2 against leakage at ff_hot
XRREL RR VREST VSS sky130_fd_pr__res_high_po w=1 l=220   $ 70 k

* attack source
XMAS AS VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=8 ad=1.218 as=1.218 pd=8.98 ps=8.98   $ 0.6 uA, VREST to VDD - 0.3 V in 24 to 54 us
XMASW VG ATTN AS VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ switch

* enable clamp
XMCL VG ONN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 1 k at ss_cold, 20 pA off at ff_hot

* wire loads
CwLEVEL LEVEL VSS 20f   $ input run to three gates
CwVREF VREF VSS 20f     $ reference run to four gates
CwVG VG VSS 30f         $ top plates and output strap
CwG G VSS 10f           $ follower gates
.ends agc_amp
