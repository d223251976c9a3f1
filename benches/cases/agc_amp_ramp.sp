Noosig AGC amplifier: comparator trip points and edges while LEVEL ramps at 20 mV/ms

.param vrest = {0.85 - (vdd - 1.8)*0.5556}

VDD vdd 0 PWL(0 0 10u {vdd})
VDRV vdrv 0 PWL(0 0 10u {vdd})
VREFS vref_src 0 PWL(0 0 10u 0.4)
RREFS vref_src vref 1k
VRS vrest_src 0 PWL(0 0 10u {vrest})
RRS vrest_src vrest 20k
IB ib 0 PWL(0 0 10u 10u)
VONS on_src 0 PWL(0 0 12u 0 12.01u {vdd})
XBON on_src 0 0 vdrv vdrv on sky130_fd_sc_hd__buf_1

* LEVEL - VREF from 90 to 120 mV and back, then from 190 to 225 mV and back, all at 20 mV/ms
VLV lev_src 0 PWL(0 0 10u 0.49 50u 0.49 1.55m 0.52 3.05m 0.49 3.1m 0.59 4.85m 0.625 6.6m 0.59)
RLV lev_src level 1meg

* VG held 0.3 V above VREST, so the comparators alone are under test
VHOLD vg 0 PWL(0 0 10u {vrest + 0.3})
CMA vg 0 0.3p

XDUT level vref vrest vg on ib vdd 0 agc_amp

.option reltol=1e-4
.save v(level) v(vref) v(vdd) v(xdut.aboverel) v(xdut.aboveatk)

.control
tran 1u 6.6m 0 2u
let half = v(vdd)[length(v(vdd)) - 1]/2
let x = (v(level) - v(vref))*1000
let rel = v(xdut.aboverel) gt half
let atk = v(xdut.aboveatk) gt half
let n = length(rel)
* edges counted after the start-up: the release comparator sees three (up, down, and the jump to 190 mV), the attack comparator two
let after = time gt 300u
let rel_edges = mean(abs(rel[1,n-1] - rel[0,n-2])*after[1,n-1])*(n - 1)
let atk_edges = mean(abs(atk[1,n-1] - atk[0,n-2])*after[1,n-1])*(n - 1)
let h = half
meas tran release_rise_mv find x when v(xdut.aboverel)=h rise=1 from=300u
meas tran release_fall_mv find x when v(xdut.aboverel)=h fall=1 from=300u
meas tran attack_rise_mv find x when v(xdut.aboveatk)=h rise=1 from=300u
meas tran attack_fall_mv find x when v(xdut.aboveatk)=h fall=1 from=300u
let release_hyst_mv = release_rise_mv - release_fall_mv
let attack_hyst_mv = attack_rise_mv - attack_fall_mv
print rel_edges atk_edges release_hyst_mv attack_hyst_mv
.endc
.end
