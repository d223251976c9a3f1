* Noosig model bench fixture: supplies, references, the bias block and the trim codes
* Needs .param b0 to b5, half and cal (0 or 1), set by the model bench for each run. The sources
* are DC, so every analysis starts from the operating point.
VDD vdd 0 DC {vdd}
VDRV vdrv 0 DC {vdd}
VREFS vref_src 0 DC 0.4
RREFS vref_src vref 1k
IBIAS vdrv ibias DC 10u
XBIAS ibias iba1 ibr ibrd ibc ibcd vdd 0 bias

* trim code, half cell and calibration through kit buffers
VC0 c0 0 DC {vdd*b0}
VC1 c1 0 DC {vdd*b1}
VC2 c2 0 DC {vdd*b2}
VC3 c3 0 DC {vdd*b3}
VC4 c4 0 DC {vdd*b4}
VC5 c5 0 DC {vdd*b5}
VCH ch 0 DC {vdd*half}
VCC cc 0 DC {vdd*cal}
XB0 c0 0 0 vdrv vdrv d0 sky130_fd_sc_hd__buf_1
XB1 c1 0 0 vdrv vdrv d1 sky130_fd_sc_hd__buf_1
XB2 c2 0 0 vdrv vdrv d2 sky130_fd_sc_hd__buf_1
XB3 c3 0 0 vdrv vdrv d3 sky130_fd_sc_hd__buf_1
XB4 c4 0 0 vdrv vdrv d4 sky130_fd_sc_hd__buf_1
XB5 c5 0 0 vdrv vdrv d5 sky130_fd_sc_hd__buf_1
XBH ch 0 0 vdrv vdrv half sky130_fd_sc_hd__buf_1
XBC cc 0 0 vdrv vdrv cal sky130_fd_sc_hd__buf_1
XIC cal 0 0 vdrv vdrv cal_n sky130_fd_sc_hd__inv_1
