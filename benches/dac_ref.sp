Noosig DAC reference loops of the rectifier and the comparator, phase margin and start-up from the supply ramp
.include benches/inc/supplies.inc

* The tone source is grounded because a floating tone node makes the operating point singular.
VTONE tone 0 0

* controls through kit buffers, as the logic holds them until the first trial: code 32, HALF = 0, CAL = 0
XBD0 0 0 0 vdrv vdrv d0 sky130_fd_sc_hd__buf_1
XBD1 0 0 0 vdrv vdrv d1 sky130_fd_sc_hd__buf_1
XBD2 0 0 0 vdrv vdrv d2 sky130_fd_sc_hd__buf_1
XBD3 0 0 0 vdrv vdrv d3 sky130_fd_sc_hd__buf_1
XBD4 0 0 0 vdrv vdrv d4 sky130_fd_sc_hd__buf_1
XBD5 vdrv 0 0 vdrv vdrv d5 sky130_fd_sc_hd__buf_1
XBH 0 0 0 vdrv vdrv half sky130_fd_sc_hd__buf_1
XBC 0 0 0 vdrv vdrv cal sky130_fd_sc_hd__buf_1
XIC cal 0 0 vdrv vdrv cal_n sky130_fd_sc_hd__inv_1

XBIAS ibias iba1 ibr ibrd ibc ibcd vdd 0 bias

* rectifier closed loop, input 5 mV below VREF so the follower conducts
VGS gout_src 0 PWL(0 0 10u 0.395)
RGS gout_src gout 2k
XRECT gout out out vref aout aout cal cal_n d0 d1 d2 d3 d4 d5 half ibr ibrd vdd 0 rectifier
XFILT out level 0 smoothing_filter

* comparator with both inputs at VTH, as in its first trial
XCOMP vth vth cmp cal cal_n vth vref d0 d1 d2 d3 d4 d5 half ibc ibcd vdd 0 comparator

.save v(vdd) v(vref) v(xrect.vx) v(xcomp.vx)

.control
* start-up: supply, references and bias ramp from 0 in 10 us. The loop's current is
* V(VX) over XRREF, read as a voltage because device names are lost in the extracted netlist.
tran 20n 150u 0 50n
meas tran vsup find v(vdd) at=150u
meas tran tsupply when v(vdd)=0.9*vsup rise=1
meas tran vxfinal avg v(xrect.vx) from=140u to=150u
let settle = abs(v(xrect.vx)/vxfinal - 1)
meas tran tsettled when settle=0.05 cross=last
let startup_us = (tsettled - tsupply)*1e6
let vx_mv = vxfinal*1000
meas tran cvxfinal avg v(xcomp.vx) from=140u to=150u
let csettle = abs(v(xcomp.vx)/cvxfinal - 1)
meas tran ctsettled when csettle=0.05 cross=last
let comp_startup_us = (ctsettled - tsupply)*1e6
let comp_vx_mv = cvxfinal*1000
print startup_us vx_mv comp_startup_us comp_vx_mv

* loop gain T = H/(1 - H) from the closed-loop H = VX/VREF, since the loop has no pin to break and both pair gates see one gain
let vsupply = vsup
alter vdd dc=$&vsupply
alter vdrv dc=$&vsupply
alter vrefs dc=0.4
alter vgs dc=0.395
alter ibias dc=10u
alter vrefs ac=1
ac dec 40 10k 2g
let h = v(xrect.vx)/v(vref)
let t = h/(1 - h)
let mag = db(t)
let ph = 180/pi*cph(t)
meas ac crossover_hz when mag=0
meas ac phase_at_crossover_deg find ph when mag=0
let phase_margin_deg = 180 + phase_at_crossover_deg
let crossover_mhz = crossover_hz/1e6
let hc = v(xcomp.vx)/v(vref)
let tc = hc/(1 - hc)
let magc = db(tc)
let phc = 180/pi*cph(tc)
meas ac comp_crossover_hz when magc=0
meas ac comp_phase_at_crossover_deg find phc when magc=0
let comp_phase_margin_deg = 180 + comp_phase_at_crossover_deg
let comp_crossover_mhz = comp_crossover_hz/1e6

print phase_margin_deg crossover_mhz comp_phase_margin_deg comp_crossover_mhz
.endc
.end
