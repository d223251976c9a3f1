Noosig rectifier op-amp input offset before trim, code 32 with the half cell off

* supply, reference and bias; an operating-point bench, so the sources are DC
VDD vdd 0 {vdd}
VREFS vref_src 0 0.4
RREFS vref_src vref 1k
IB ib 0 10u
IBD ibd 0 0.77u

* controls through kit buffers: code 32, HALF = 0, CAL = 0
VONE one 0 {vdd}
XBD0 0 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_1
XBD1 0 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_1
XBD2 0 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_1
XBD3 0 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_1
XBD4 0 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_1
XBD5 one 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_1
XBH 0 0 0 vdd vdd half sky130_fd_sc_hd__buf_1
XBC 0 0 0 vdd vdd cal sky130_fd_sc_hd__buf_1
XBCN one 0 0 vdd vdd cal_n sky130_fd_sc_hd__buf_1

* The input sits 40 mV below VREF, so MF conducts and OUT - VREF = 40 mV + 2 Vos for any
* offset above -20 mV. At 5 mV, as in the residual bench, MF would turn off below -2.5 mV.
VGS gsrc 0 0.36
RGS gsrc gout 2k
XDUT gout out out vref aout aout cal cal_n d0 d1 d2 d3 d4 d5 half ib ibd vdd 0 rectifier
XFILT out level 0 smoothing_filter

.control
op
let offset_mv = ((v(out) - v(vref)) - (v(vref) - v(gout)))/2*1000
echo "offset_mv = $&offset_mv"
.endc
.end
