Noosig AGC amplifier: the knee alone, for mismatch samples

VDD vdd 0 {vdd}
VDRV vdrv 0 {vdd}
VREFS vref_src 0 0.4
RREFS vref_src vref 1k
VRS vrest_src 0 {0.85 - (vdd - 1.8)*0.5556}
RRS vrest_src vrest 20k
IB ib 0 10u
VONS on_src 0 {vdd}
XBON on_src 0 0 vdrv vdrv on sky130_fd_sc_hd__buf_1
VLV lev_src 0 0.546
RLV lev_src level 1meg
VHOLD vg 0 1.1
CMA vg 0 0.3p

XDUT level vref vrest vg on ib vdd 0 agc_amp

.option reltol=1e-4 vntol=1e-7

.control
dc vlv 0.5 0.6 0.5m
let x = v(level) - v(vref)
let iout = i(vhold)
meas dc knee_v find x when iout=0
let knee_mv = knee_v*1000
let vx_mv = v(xdut.vx)[0]*1000
print knee_mv vx_mv
.endc
.end
