Noosig level accuracy after trim at 2, 3, 6, 10 and 20 mV, 100 kHz, and at 3 mV, 500 kHz
.param nclk=750
.include benches/inc/ip_bench.inc

* Amplitude steps at zero crossings, each held 400 us: 300 us to settle, then 100 us measured.
* The first window starts 1.02 ms in, because LEVEL decays from A2's last trial until then.
* The 3 mV tone moves to 500 kHz from 1.52 to 1.77 ms, where LEVEL moves by about 1 mV, so 200 us
* settle it at ss_cold. Both frequencies cross zero at every 10 us, so the change is phase clean.
BTONE tone 0 V = pwl(time, 0,2m, 1.12m,2m, 1.12m,3m, 1.77m,3m, 1.77m,6m, 2.17m,6m, 2.17m,10m,
+ 2.57m,10m, 2.57m,20m, 2.97m,20m)
+ * (((time >= 1.52m)*(time < 1.77m))*sin(2*3.14159265359*500k*time)
+ + (1 - (time >= 1.52m)*(time < 1.77m))*sin(2*3.14159265359*100k*time))

.tran 100n 2.97m
.save v(vdd) v(vref) v(level) v(ready)

.control
run
meas tran vsup find v(vdd) at=1m
meas tran ready_late find v(ready) at=0.92m

meas tran l2 avg v(level) from=1.02m to=1.12m
meas tran r2 avg v(vref) from=1.02m to=1.12m
meas tran l3 avg v(level) from=1.42m to=1.52m
meas tran r3 avg v(vref) from=1.42m to=1.52m
meas tran l3b avg v(level) from=1.72m to=1.77m
meas tran r3b avg v(vref) from=1.72m to=1.77m
meas tran l6 avg v(level) from=2.07m to=2.17m
meas tran r6 avg v(vref) from=2.07m to=2.17m
meas tran l10 avg v(level) from=2.47m to=2.57m
meas tran r10 avg v(vref) from=2.47m to=2.57m
meas tran l20 avg v(level) from=2.87m to=2.97m
meas tran r20 avg v(vref) from=2.87m to=2.97m

* error against the ideal 2/pi x 10 x Vpk
let err_2mv_db = 20*log10((l2 - r2)/(6.3662*2m))
let err_3mv_db = 20*log10((l3 - r3)/(6.3662*3m))
let err_3mv_500k_db = 20*log10((l3b - r3b)/(6.3662*3m))
let err_6mv_db = 20*log10((l6 - r6)/(6.3662*6m))
let err_10mv_db = 20*log10((l10 - r10)/(6.3662*10m))
let err_20mv_db = 20*log10((l20 - r20)/(6.3662*20m))

* a calibration that has not ended leaves no trimmed level to read, so every figure fails its row
if ready_late lt vsup/2
  echo "calibration did not end by 0.92 ms, so every figure is set to fail its row"
  let err_2mv_db = 99
  let err_3mv_db = 99
  let err_3mv_500k_db = 99
  let err_6mv_db = 99
  let err_10mv_db = 99
  let err_20mv_db = 99
end
print err_2mv_db err_3mv_db err_3mv_500k_db err_6mv_db err_10mv_db err_20mv_db
.endc
.end
