Noosig gain-stage loop phase margin, loop broken at FB, rectifier as load

* supply, reference and bias; an operating-point bench, so the sources are DC
VDD vdd 0 {vdd}
VREFS vref_src 0 0.4
RREFS vref_src vref 1k
IBA ibg 0 10u
IBR ibr 0 10u
IBD ibd 0 0.77u

* rectifier controls through kit buffers: code 32, HALF = 1, CAL = 0
VONE one 0 {vdd}
XBD0 0 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_1
XBD1 0 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_1
XBD2 0 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_1
XBD3 0 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_1
XBD4 0 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_1
XBD5 one 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_1
XBH one 0 0 vdd vdd half sky130_fd_sc_hd__buf_1
XBC 0 0 0 vdd vdd cal sky130_fd_sc_hd__buf_1
XBCN one 0 0 vdd vdd cal_n sky130_fd_sc_hd__buf_1

* input through 200 ohm and 1 pF
VTONE tone 0 0.4
RTONE tone in 200
CTONE in 0 1p

XGAIN in gout fb vref ibg vdd 0 gain_stage

* load: the rectifier and its smoothing filter
XRECT gout out out vref aout aout cal cal_n d0 d1 d2 d3 d4 d5 half ibr ibd vdd 0 rectifier
XFILT out level 0 smoothing_filter

* loop break: series voltage and shunt current injection (Tian), run one after the other
VZ fb gout DC 0 AC 0
IZ 0 fb DC 0 AC 0

.control
op
alter vz ac=1
ac dec 40 1k 1g
set vinj = $curplot
alter vz ac=0
alter iz ac=1
ac dec 40 1k 1g
let tv = -{$vinj}.v(gout)/{$vinj}.v(fb)
let ti = i(vz)/(1 - i(vz))
let t = (tv*ti - 1)/(tv + ti + 2)
let mag = db(t)
let ph = 180/pi*cph(t)
meas ac crossover_hz when mag=0
meas ac phase_at_crossover_deg find ph when mag=0
let phase_margin_deg = 180 + phase_at_crossover_deg
print phase_margin_deg
.endc
.end
