* Noosig LOS comparator
.subckt comparator INP INN CMP CAL CAL_N VTH D0 D1 D2 D3 D4 D5 HALF IB IBD VDD VSS

* bias, 10 uA taken out of IB
XMB IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58      $ low Vt holds IB 0.7 V up at ss_cold for the sink, 40 um2 for matching
XMT1 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ tail, two units for 20 uA
XMT2 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ second tail unit
XMS1 OUT2 IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ second-stage load, two units for 20 uA
XMS2 OUT2 IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ second load unit

* input select, INP in use and VTH during trim
XTN1 INP CAL_N INPI VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ a few kohm at 0.4 to 0.6 V is plenty for a gate
XTP1 INP CAL INPI VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ same size as its twin
XTN2 VTH CAL INPI VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ same as the INP gate
XTP2 VTH CAL_N INPI VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ same as the INP gate

* input pair
* Low-Vt devices keep the tail in saturation at 0.6 V input and 1.62 V, -40 C. The source
* resistors flatten the pair's gm over temperature, so the trim step stays within
* 0.42 to 0.62 mV at every corner. The pair's well sits on TAIL.
XRS1 TAIL S1 VSS sky130_fd_pr__res_high_po w=1.41 l=9     $ 2.35 kohm, sets the trim step to 0.5 mV with Iu = 25 nA
XRS2 TAIL S2 VSS sky130_fd_pr__res_high_po w=1.41 l=9     $ matches XRS1
XM1 MO INPI S1 TAIL sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ moderate inversion, 40 um2 for 1.7 mV Vt sigma
XM2 MD INN S2 TAIL sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58    $ matches XM1

* mirror load, trim current enters here
XM3 MD MD VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58   $ W/L 12 holds Vgs low enough that the pair keeps 110 mV above triode at ff, 85 C, L=4 for matching
XM4 MO MD VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58   $ matches XM3
XDAC D0 D1 D2 D3 D4 D5 HALF MD MO IBD VDD VSS trim_dac

* second stage
XM51 OUT2 MO VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58   $ two mirror units at twice the branch current, no systematic offset, sized with XM3
XM52 OUT2 MO VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58   $ second unit, same size as XM51

* output buffer
XI1 OUT2 VSS VSS VDD VDD OUT3 sky130_fd_sc_hd__inv_1   $ smallest load on OUT2
XI2 OUT3 VSS VSS VDD VDD CMP sky130_fd_sc_hd__inv_2    $ drives the logic input and its route

* wire loads
CwINPI INPI VSS 10f   $ switches to the pair gate
CwTAIL TAIL VSS 10f   $ tail, resistors and well
CwMD MD VSS 45f       $ mirror gates, the DAC OUTP run and the DAC's switch drains
CwMO MO VSS 45f       $ second-stage gates, the DAC OUTN run and the DAC's switch drains
CwOUT2 OUT2 VSS 5f    $ short hop to the inverter
CwIB IB VSS 10f       $ mirror gate line
CwCMP CMP VSS 15f     $ route to the logic
CwIBD IBD VSS 60f     $ DAC reference gate line along 85 units
* the DAC's source nets S0 to S5 and SH (2 to 10 fF) went with the drawn DAC cell
.ends comparator
