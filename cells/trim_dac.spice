* Noosig 6-bit offset trim DAC, PMOS current steering

.subckt trim_dac D0 D1 D2 D3 D4 D5 HALF OUTP OUTN IREF VDD VSS

* Every unit is one 0.42/20 um PMOS at 50 nA, in strong inversion (about 1.5 % current match
* from 8.4 um2). Units are separate instances because the kit's ss and ff corners scale a
* multi-finger device differently from its single fingers, which put 10 % of DNL at mid-code.

* reference, 20 units so Iu = IREF/20
XMRU00 IREF IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ reference unit, diode
XMRU01 IREF IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ reference unit, diode
XMRU02 IREF IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ reference unit, diode
XMRU03 IREF IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ reference unit, diode
XMRU04 IREF IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ reference unit, diode
XMRU05 IREF IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ reference unit, diode
XMRU06 IREF IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ reference unit, diode
XMRU07 IREF IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ reference unit, diode
XMRU08 IREF IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ reference unit, diode
XMRU09 IREF IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ reference unit, diode
XMRU10 IREF IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ reference unit, diode
XMRU11 IREF IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ reference unit, diode
XMRU12 IREF IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ reference unit, diode
XMRU13 IREF IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ reference unit, diode
XMRU14 IREF IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ reference unit, diode
XMRU15 IREF IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ reference unit, diode
XMRU16 IREF IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ reference unit, diode
XMRU17 IREF IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ reference unit, diode
XMRU18 IREF IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ reference unit, diode
XMRU19 IREF IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ reference unit, diode

* bit complements
XINV0 D0 VSS VSS VDD VDD D0_N sky130_fd_sc_hd__inv_1   $ minimum cell, drives two switch gates
XINV1 D1 VSS VSS VDD VDD D1_N sky130_fd_sc_hd__inv_1   $ minimum cell, drives two switch gates
XINV2 D2 VSS VSS VDD VDD D2_N sky130_fd_sc_hd__inv_1   $ minimum cell, drives two switch gates
XINV3 D3 VSS VSS VDD VDD D3_N sky130_fd_sc_hd__inv_1   $ minimum cell, drives two switch gates
XINV4 D4 VSS VSS VDD VDD D4_N sky130_fd_sc_hd__inv_1   $ minimum cell, drives two switch gates
XINV5 D5 VSS VSS VDD VDD D5_N sky130_fd_sc_hd__inv_1   $ minimum cell, drives two switch gates
XINVH HALF VSS VSS VDD VDD HALF_N sky130_fd_sc_hd__inv_1   $ minimum cell, drives two switch gates

* bit 0, 1 unit
XM0U00 S0 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ one 50 nA unit
XSP0 OUTP D0_N S0 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ steers to OUTP when D0 = 1, width follows the bit's current so every source sits at one voltage
XSN0 OUTN D0 S0 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58     $ steers to OUTN when D0 = 0, same as its twin

* bit 1, 2 units
XM1U00 S1 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ one 50 nA unit
XM1U01 S1 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ one 50 nA unit
XSP1 OUTP D1_N S1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ steers to OUTP when D1 = 1, width follows the bit's current
XSN1 OUTN D1 S1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ steers to OUTN when D1 = 0, same as its twin

* bit 2, 4 units
XM2U00 S2 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ one 50 nA unit
XM2U01 S2 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ one 50 nA unit
XM2U02 S2 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ one 50 nA unit
XM2U03 S2 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ one 50 nA unit
XSP2 OUTP D2_N S2 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ steers to OUTP when D2 = 1, width follows the bit's current
XSN2 OUTN D2 S2 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ steers to OUTN when D2 = 0, same as its twin

* bit 3, 8 units
XM3U00 S3 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ one 50 nA unit
XM3U01 S3 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ one 50 nA unit
XM3U02 S3 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ one 50 nA unit
XM3U03 S3 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ one 50 nA unit
XM3U04 S3 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ one 50 nA unit
XM3U05 S3 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ one 50 nA unit
XM3U06 S3 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ one 50 nA unit
XM3U07 S3 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ one 50 nA unit
XSP3 OUTP D3_N S3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ steers to OUTP when D3 = 1, width follows the bit's current
XSN3 OUTN D3 S3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ steers to OUTN when D3 = 0, same as its twin

* bit 4, 16 units
XM4U00 S4 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ one 50 nA unit
XM4U01 S4 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ one 50 nA unit
XM4U02 S4 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ one 50 nA unit
XM4U03 S4 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ one 50 nA unit
XM4U04 S4 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ one 50 nA unit
XM4U05 S4 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ one 50 nA unit
XM4U06 S4 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ one 50 nA unit
XM4U07 S4 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ one 50 nA unit
XM4U08 S4 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ one 50 nA unit
XM4U09 S4 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ one 50 nA unit
XM4U10 S4 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ one 50 nA unit
XM4U11 S4 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ one 50 nA unit
XM4U12 S4 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ one 50 nA unit
XM4U13 S4 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ one 50 nA unit
XM4U14 S4 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ one 50 nA unit
XM4U15 S4 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ one 50 nA unit
XSP4 OUTP D4_N S4 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ steers to OUTP when D4 = 1, width follows the bit's current
XSN4 OUTN D4 S4 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58     $ steers to OUTN when D4 = 0, same as its twin

* bit 5, 32 units
XM5U00 S5 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ one 50 nA unit
XM5U01 S5 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ one 50 nA unit
XM5U02 S5 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ one 50 nA unit
XM5U03 S5 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ one 50 nA unit
XM5U04 S5 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ one 50 nA unit
XM5U05 S5 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ one 50 nA unit
XM5U06 S5 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ one 50 nA unit
XM5U07 S5 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ one 50 nA unit
XM5U08 S5 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ one 50 nA unit
XM5U09 S5 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ one 50 nA unit
XM5U10 S5 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ one 50 nA unit
XM5U11 S5 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ one 50 nA unit
XM5U12 S5 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ one 50 nA unit
XM5U13 S5 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ one 50 nA unit
XM5U14 S5 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ one 50 nA unit
XM5U15 S5 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ one 50 nA unit
XM5U16 S5 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ one 50 nA unit
XM5U17 S5 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ one 50 nA unit
XM5U18 S5 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ one 50 nA unit
XM5U19 S5 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ one 50 nA unit
XM5U20 S5 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ one 50 nA unit
XM5U21 S5 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ one 50 nA unit
XM5U22 S5 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ one 50 nA unit
XM5U23 S5 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ one 50 nA unit
XM5U24 S5 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ one 50 nA unit
XM5U25 S5 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ one 50 nA unit
XM5U26 S5 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ one 50 nA unit
XM5U27 S5 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ one 50 nA unit
XM5U28 S5 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ one 50 nA unit
XM5U29 S5 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ one 50 nA unit
XM5U30 S5 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ one 50 nA unit
XM5U31 S5 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ one 50 nA unit
XSP5 OUTP D5_N S5 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ steers to OUTP when D5 = 1, width follows the bit's current
XSN5 OUTN D5 S5 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58     $ steers to OUTN when D5 = 0, same as its twin

* half cell, to OUTN when HALF = 1, else dumped to VSS
XMHU00 SH IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ one 50 nA unit
XSPH OUTN HALF_N SH VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ same density as bit 0
XSNH VSS HALF SH VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58    $ dump keeps the source running when HALF = 0
.ends trim_dac
