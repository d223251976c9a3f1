Noosig comparator and ladder on a slow LEVEL ramp up through VTH and back down through the tap
* The filter is driven from a source in place of the rectifier, and LOS returns to the ladder
* through the same kit cells as in the logic's interface. The 2 ns step limit resolves the
* select switches' kick on THR.
VDD vdd 0 {vdd}
VREFS vref_src 0 0.4
RREFS vref_src vref 1k
VTHS vth_src 0 {0.4 + 6.3662*6m}
RTHS vth_src vth 1k
IBIAS vdd ibias 10u
XBIAS ibias iba1 ibr ibrd ibc ibcd vdd 0 bias

* comparator at code 32, calibration off
VC5 c5 0 {vdd}
XB5 c5 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_1
XB0 0 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_1
XBH 0 0 0 vdd vdd half sky130_fd_sc_hd__buf_1
XBC 0 0 0 vdd vdd cal sky130_fd_sc_hd__buf_1
XICN cal 0 0 vdd vdd cal_n sky130_fd_sc_hd__inv_2

* LEVEL at 20 mV/ms, 5 mV past VTH and past the tap, so an untrimmed offset still crosses
VOUT out 0 PWL(0 0.425 20u 0.425 50u 0.4335 550u 0.4435 580u 0.4325 1130u 0.4215)
XFILT out level 0 smoothing_filter
XLAD vth vref thr losi seln vdd 0 threshold_ladder
XCOMP level thr csign cal cal_n vth vref d0 d0 d0 d0 d0 d5 half ibc ibcd vdd 0 comparator

* LOS = not CSIGN after READY, through the logic's input and output cells
XBSC csign 0 0 vdd vdd cs_a sky130_fd_sc_hd__buf_1
XINV cs_a 0 0 vdd vdd los_a sky130_fd_sc_hd__inv_1
XO16 los_a 0 0 vdd vdd losi sky130_fd_sc_hd__buf_1
XISL losi 0 0 vdd vdd seln sky130_fd_sc_hd__inv_2
CwLOSI losi 0 10f
CwSELN seln 0 10f

.tran 1n 1130u 0 2n
.save v(vdd) v(vth) v(thr) v(level) v(losi)

.control
run
meas tran vsup find v(vdd) at=10u
let vhalf = vsup/2
let high = v(losi) gt vhalf
let npoints = length(high)
let change = abs(high[1,npoints-1] - high[0,npoints-2])
let rising = time[1,npoints-1] lt 565u
let falling = time[1,npoints-1] gt 565u
let edges_up = floor(mean(change*rising)*length(change) + 0.5)
let edges_down = floor(mean(change*falling)*length(change) + 0.5)
meas tran thr_max max v(thr) from=60u to=1130u
meas tran vth_v avg v(vth) from=60u to=1130u
let thr_kick_mv = (thr_max - vth_v)*1000
print edges_up edges_down thr_kick_mv
.endc
.end
