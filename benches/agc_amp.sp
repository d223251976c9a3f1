Noosig AGC amplifier: knee, Gm and CAGC, LEVEL load, supply current

* VREST follows the corner as the MA replica would: 0.85 V at tt, 0.95 V at ss_cold, 0.75 V at ff_hot
.param vrest = {0.85 - (vdd - 1.8)*0.5556}
.param vghold = 1.1

VDD vdd 0 {vdd}
VDRV vdrv 0 {vdd}
VREFS vref_src 0 0.4
RREFS vref_src vref 1k
VRS vrest_src 0 {vrest}
RRS vrest_src vrest 20k
IB ib 0 10u

* ON from a kit gate
VONS on_src 0 {vdd}
XBON on_src 0 0 vdrv vdrv on sky130_fd_sc_hd__buf_1

* LEVEL from the filter's 1 Mohm, with a probe for its current
VLV lev_src 0 0.546 ac 0
RLV lev_src lev_r 1meg
VLM lev_r level 0

* VG held by a source, with MA's gate as load
VHOLD vg 0 {vghold} ac 0
CMA vg 0 0.3p

XDUT level vref vrest vg on ib vdd 0 agc_amp

.option reltol=1e-4 vntol=1e-7

.control
op
let vg_low = v(vrest_src) + 0.1
let vg_high = v(vdd) - 0.3
set vglow = "$&vg_low"
set vghigh = "$&vg_high"

* knee and Gm, VG held mid-range
dc vlv 0.515 0.585 0.25m
let x = v(level) - v(vref)
let iout = i(vhold)
meas dc knee_v find x when iout=0
let knee_mv = knee_v*1000
let gm = deriv(iout)/deriv(x)
meas dc gm_s find gm when iout=0
let gm_ns = gm_s*1e9
set gmvalue = "$&gm_s"
print knee_mv gm_ns

* the knee with VG near its two ends
alter vhold dc = $vglow
dc vlv 0.515 0.585 0.25m
let x = v(level) - v(vref)
let iout = i(vhold)
meas dc knee_lo find x when iout=0
let knee_vg_low_mv = knee_lo*1000
print knee_vg_low_mv
alter vhold dc = $vghigh
dc vlv 0.515 0.585 0.25m
let x = v(level) - v(vref)
let iout = i(vhold)
meas dc knee_hi find x when iout=0
let knee_vg_high_mv = knee_hi*1000
print knee_vg_high_mv

* supply current and the knee loop at the knee
alter vhold dc = 1.1
alter vlv dc = 0.546
op
let idd_ua = -i(vdd)*1e6 - 10
let vx_mv = v(xdut.vx)*1000
print idd_ua vx_mv

* CAGC from VG's admittance at 100 Hz, less the bench's 0.3 pF
alter vhold ac = 1
ac lin 1 100 100
let cagc_pf = -imag(i(vhold))/(2*pi*100)*1e12 - 0.3
let gm_per_c = $gmvalue/(cagc_pf*1e-12)
print cagc_pf gm_per_c

* LEVEL's load at 10 and 100 kHz
alter vhold ac = 0
alter vlv ac = 1
ac lin 2 10k 100k
let c_level = real(imag(i(vlm))/(2*pi*frequency))*1e12
let c_level_pf = vecmax(c_level)
print c_level_pf
.endc
.end
