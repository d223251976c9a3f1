Noosig chain: calibration, 10 mV tone, then silence
.param nclk=750
.include benches/inc/ip_bench.inc

* 10 mV at 100 kHz until 1.22 ms, then silence
BTONE tone 0 V = 10m*sin(2*3.14159265359*100k*time)*(time < 1.22m)

.tran 100n 1.62m
.save v(vdd) v(vref) v(vref_src) v(level) v(los) v(ready) v(cal_fault)
+ v(xip.rcode0) v(xip.rcode1) v(xip.rcode2) v(xip.rcode3) v(xip.rcode4) v(xip.rcode5)
+ v(xip.ccode0) v(xip.ccode1) v(xip.ccode2) v(xip.ccode3) v(xip.ccode4) v(xip.ccode5)

.control
run
meas tran vsup find v(vdd) at=1m
let vhalf = vsup/2

* calibration
meas tran tready when v(ready)=vhalf rise=1
meas tran ready_late find v(ready) at=0.92m
meas tran los_before find v(los) at=0.72m
meas tran fault_end find v(cal_fault) at=1.62m

* tone present
meas tran los_tone find v(los) at=1.17m
meas tran lev_tone avg v(level) from=1.02m to=1.22m
meas tran vref_tone avg v(vref) from=1.02m to=1.22m
meas tran src_tone avg v(vref_src) from=1.02m to=1.22m

* silence
meas tran los_quiet1 find v(los) at=1.52m
meas tran los_quiet2 find v(los) at=1.62m
meas tran vref_quiet avg v(vref) from=1.42m to=1.62m
meas tran src_quiet avg v(vref_src) from=1.42m to=1.62m

let level_mv = (lev_tone - vref_tone)*1000
let level_err_db = 20*log10(level_mv/(6.3662*10))
let errors = 0
if ready_late lt vhalf
  let errors = errors + 1
end
if los_before lt vhalf
  let errors = errors + 1
end
if fault_end gt vhalf
  let errors = errors + 1
end
if los_tone gt vhalf
  let errors = errors + 1
end
if abs(level_err_db) gt 1
  let errors = errors + 1
end
if los_quiet1 lt vhalf
  let errors = errors + 1
end
if los_quiet2 lt vhalf
  let errors = errors + 1
end

* VREF current, the worse of tone and silence
let i_tone = abs(src_tone - vref_tone)/1k
let i_quiet = abs(src_quiet - vref_quiet)/1k
let vref_current_ua = 1e6*max(i_tone, i_quiet)

* trim codes chosen by the logic
meas tran r0 find v(xip.rcode0) at=1.62m
meas tran r1 find v(xip.rcode1) at=1.62m
meas tran r2 find v(xip.rcode2) at=1.62m
meas tran r3 find v(xip.rcode3) at=1.62m
meas tran r4 find v(xip.rcode4) at=1.62m
meas tran r5 find v(xip.rcode5) at=1.62m
meas tran c0 find v(xip.ccode0) at=1.62m
meas tran c1 find v(xip.ccode1) at=1.62m
meas tran c2 find v(xip.ccode2) at=1.62m
meas tran c3 find v(xip.ccode3) at=1.62m
meas tran c4 find v(xip.ccode4) at=1.62m
meas tran c5 find v(xip.ccode5) at=1.62m
let rect_code = (r0 gt vhalf) + 2*(r1 gt vhalf) + 4*(r2 gt vhalf) + 8*(r3 gt vhalf) + 16*(r4 gt vhalf) + 32*(r5 gt vhalf)
let comp_code = (c0 gt vhalf) + 2*(c1 gt vhalf) + 4*(c2 gt vhalf) + 8*(c3 gt vhalf) + 16*(c4 gt vhalf) + 32*(c5 gt vhalf)
let ready_us = tready*1e6

print ready_us rect_code comp_code level_mv level_err_db
print errors vref_current_ua
.endc
.end
