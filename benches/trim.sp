Noosig trim range and steps of the rectifier op-amp and the comparator at codes 0, 31, 32 and 63
.include benches/inc/supplies.inc

* both DACs get the same bench code: 0 until 350 us, then 31, 32 and 63 for 300 us each, 5 ns edges
VC0 c0 0 PWL(0 0 350u 0 350.005u {vdd} 650u {vdd} 650.005u 0 950u 0 950.005u {vdd})
VC1 c1 0 PWL(0 0 350u 0 350.005u {vdd} 650u {vdd} 650.005u 0 950u 0 950.005u {vdd})
VC2 c2 0 PWL(0 0 350u 0 350.005u {vdd} 650u {vdd} 650.005u 0 950u 0 950.005u {vdd})
VC3 c3 0 PWL(0 0 350u 0 350.005u {vdd} 650u {vdd} 650.005u 0 950u 0 950.005u {vdd})
VC4 c4 0 PWL(0 0 350u 0 350.005u {vdd} 650u {vdd} 650.005u 0 950u 0 950.005u {vdd})
VC5 c5 0 PWL(0 0 650u 0 650.005u {vdd})
XB0 c0 0 0 vdrv vdrv d0 sky130_fd_sc_hd__buf_1
XB1 c1 0 0 vdrv vdrv d1 sky130_fd_sc_hd__buf_1
XB2 c2 0 0 vdrv vdrv d2 sky130_fd_sc_hd__buf_1
XB3 c3 0 0 vdrv vdrv d3 sky130_fd_sc_hd__buf_1
XB4 c4 0 0 vdrv vdrv d4 sky130_fd_sc_hd__buf_1
XB5 c5 0 0 vdrv vdrv d5 sky130_fd_sc_hd__buf_1
XBH 0 0 0 vdrv vdrv half sky130_fd_sc_hd__buf_1
XBC 0 0 0 vdrv vdrv cal sky130_fd_sc_hd__buf_1
XIC cal 0 0 vdrv vdrv cal_n sky130_fd_sc_hd__inv_1

XBIAS ibias iba1 ibr ibrd ibc ibcd vdd 0 bias

* no tone; without a source the tone network of supplies.inc floats and the operating point fails
VTONE tone 0 0

* rectifier closed loop with its input 40 mV below VREF, so MF conducts at both ends
VGS gout_src 0 PWL(0 0 10u 0.36)
RGS gout_src gout 2k
XRECT gout out out vref aout aout cal cal_n d0 d1 d2 d3 d4 d5 half ibr ibrd vdd 0 rectifier
XFILT out level 0 smoothing_filter

* comparator against VTH, input ramped up and down through 1 kohm in every code, at 0.3 mV/us
* from 20 mV below to 20 mV above VTH. Codes 0 and 63 trip about 16 mV from VTH, so the ramps
* leave about 4 mV for a shifted trip. The periods start at 50 us, after the supply ramp.
BCMP cin_src 0 V = 0.4 + 6.3662*6m
+ + pwl(time - 50u - floor((time - 50u)/300u)*300u, 0,-20m, 20u,-20m, 153.33u,20m, 286.67u,-20m, 300u,-20m)
RCMP cin_src cin 1k
XCOMP cin vth cmp cal cal_n vth vref d0 d1 d2 d3 d4 d5 half ibc ibcd vdd 0 comparator
XLCMP cmp 0 0 vdrv vdrv cmp_n sky130_fd_sc_hd__inv_1

.tran 100n 1.25m 0 100n
.save v(vdd) v(out) v(vref) v(cin) v(vth) v(cmp)

.control
run
meas tran vsup find v(vdd) at=300u
let vhalf = vsup/2

* rectifier: OUT - VREF = 40 mV + 2 Vos
meas tran o0 avg v(out) from=290u to=340u
meas tran f0 avg v(vref) from=290u to=340u
meas tran o31 avg v(out) from=590u to=640u
meas tran f31 avg v(vref) from=590u to=640u
meas tran o32 avg v(out) from=890u to=940u
meas tran f32 avg v(vref) from=890u to=940u
meas tran o63 avg v(out) from=1190u to=1240u
meas tran f63 avg v(vref) from=1190u to=1240u
let rv0 = (o0 - f0 - 40m)/2
let rv31 = (o31 - f31 - 40m)/2
let rv32 = (o32 - f32 - 40m)/2
let rv63 = (o63 - f63 - 40m)/2
let rect_range_mv = (rv63 - rv0)/2*1000
let rect_step_mv = (rv32 - rv31)*1000

* comparator: offset = VTH - INP at the trip, mean of the rising and falling trips
meas tran tu0 when v(cmp)=vhalf rise=1 from=70u to=250u
meas tran td0 when v(cmp)=vhalf fall=1 from=203.33u to=350u
meas tran tu31 when v(cmp)=vhalf rise=1 from=370u to=550u
meas tran td31 when v(cmp)=vhalf fall=1 from=503.33u to=650u
meas tran tu32 when v(cmp)=vhalf rise=1 from=670u to=850u
meas tran td32 when v(cmp)=vhalf fall=1 from=803.33u to=950u
meas tran tu63 when v(cmp)=vhalf rise=1 from=970u to=1150u
meas tran td63 when v(cmp)=vhalf fall=1 from=1103.33u to=1250u
meas tran iu0 find v(cin) at=$&tu0
meas tran id0 find v(cin) at=$&td0
meas tran iu31 find v(cin) at=$&tu31
meas tran id31 find v(cin) at=$&td31
meas tran iu32 find v(cin) at=$&tu32
meas tran id32 find v(cin) at=$&td32
meas tran iu63 find v(cin) at=$&tu63
meas tran id63 find v(cin) at=$&td63
meas tran vt avg v(vth) from=50u to=1250u
let cv0 = vt - (iu0 + id0)/2
let cv31 = vt - (iu31 + id31)/2
let cv32 = vt - (iu32 + id32)/2
let cv63 = vt - (iu63 + id63)/2
let comp_range_mv = (cv63 - cv0)/2*1000
let comp_step_mv = (cv32 - cv31)*1000

print rect_range_mv rect_step_mv comp_range_mv comp_step_mv
.endc
.end
