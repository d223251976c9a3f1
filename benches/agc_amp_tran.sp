Noosig AGC amplifier: release, attack, enable clamp and floor on VG

* VREST follows the corner as the MA replica would: 0.85 V at tt, 0.95 V at ss_cold, 0.75 V at ff_hot
.param vrest = {0.85 - (vdd - 1.8)*0.5556}

* supplies, references and bias ramp up in 10 us
VDD vdd 0 PWL(0 0 10u {vdd})
VDRV vdrv 0 PWL(0 0 10u {vdd})
VREFS vref_src 0 PWL(0 0 10u 0.4)
RREFS vref_src vref 1k
VRS vrest_src 0 PWL(0 0 10u {vrest})
RRS vrest_src vrest 20k
IB ib 0 PWL(0 0 10u 10u)

* ON from a kit gate: high from 12 us, low from 230 us to 270 us
VONS on_src 0 PWL(0 0 12u 0 12.01u {vdd} 230u {vdd} 230.01u 0 270u 0 270.01u {vdd})
XBON on_src 0 0 vdrv vdrv on sky130_fd_sc_hd__buf_1

* LEVEL - VREF: 150 mV, 60 mV from 60 us (release), 300 mV from 130 us (attack and enable),
* 125 mV from 330 us (floor)
VLV lev_src 0 PWL(0 0 10u 0.55 60u 0.55 60.01u 0.46 130u 0.46 130.01u 0.7 330u 0.7 330.01u 0.525)
RLV lev_src level 1meg

* VG held at VDD - 0.3 V until 60 us, and at VREST - 0.1 V from 330 us to 345 us
VHOLD vhold 0 PWL(0 0 10u {vdd - 0.3} 320u {vdd - 0.3} 320.01u {vrest - 0.1})
VHC hold_on 0 PWL(0 1 60u 1 60.01u 0 330u 0 330.01u 1 345u 1 345.01u 0)
SHOLD vg vhold hold_on 0 swhold
.model swhold sw vt=0.5 vh=0.1 ron=100 roff=1e15

* MA's gate
CMA vg 0 0.3p

XDUT level vref vrest vg on ib vdd 0 agc_amp

.option reltol=1e-4
.save v(vg) v(vdd) v(on) v(vrest) v(vrest_src) v(level) v(vref) i(vdd)

.control
tran 20n 450u 0 100n
let vdd_v = v(vdd)[length(v(vdd)) - 1]
let vr = v(vrest_src)[length(v(vrest_src)) - 1]

* release from VDD - 0.3 V, timed from the LEVEL step at 60 us
let vg_end_rel = vr + 0.02
meas tran t_rel when v(vg)=vg_end_rel fall=1 from=60u
let release_us = (t_rel - 60u)*1e6
let irest = (v(vrest) - v(vrest_src))/20k*1e6
meas tran irest_peak_ua max irest from=60u to=130u
meas tran vg_rest avg v(vg) from=120u to=130u
let vg_rest_mv = (vg_rest - vr)*1000
print release_us irest_peak_ua vg_rest_mv

* attack from VREST, timed from the LEVEL step at 130 us
let vg_top = vdd_v - 0.3
meas tran t_att when v(vg)=vg_top rise=1 from=130u
let attack_us = (t_att - 130u)*1e6
let i_vdd = -i(vdd)*1e6 - 10
meas tran idd_attack_ua avg i_vdd from=140u to=150u
print attack_us idd_attack_ua

* enable clamp, timed from ON falling at 230 us, then held with LEVEL at 300 mV
let on_half = vdd_v/2
meas tran t_off when v(on)=on_half fall=1 from=225u
meas tran vg_at_off find v(vg) at=229u
meas tran t_low when v(vg)=0.01 fall=1 from=225u
let enable_off_us = (t_low - t_off)*1e6
meas tran vg_off_max max v(vg) from=232u to=270u
let vg_off_max_mv = vg_off_max*1000
meas tran vg_on_again find v(vg) at=320u
print vg_at_off enable_off_us vg_off_max_mv vg_on_again

* floor, VG let go at VREST - 0.1 V with LEVEL between release and knee
let vgr = v(vg) - vr
meas tran floor_min min vgr from=380u to=450u
let floor_min_mv = floor_min*1000
meas tran floor_end find vgr at=450u
let floor_end_mv = floor_end*1000
print floor_min_mv floor_end_mv
.endc
.end
