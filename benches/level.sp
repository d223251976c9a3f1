Noosig level accuracy after trim at 2, 3, 6, 10 and 20 mV, 100 kHz
.param nclk=750
.include benches/inc/ip_bench.inc

* Amplitude steps at zero crossings, each held 400 us: 300 us to settle, then 100 us measured.
* The first window starts 1.02 ms in, because LEVEL decays from A2's last trial until then.
BTONE tone 0 V = pwl(time, 0,2m, 1.12m,2m, 1.12m,3m, 1.52m,3m, 1.52m,6m, 1.92m,6m, 1.92m,10m, 2.32m,10m, 2.32m,20m, 2.92m,20m)
+ * sin(2*3.14159265359*100k*time)

.tran 100n 2.72m
.save v(vdd) v(vref) v(level) v(ready)

.control
run
meas tran vsup find v(vdd) at=1m
meas tran ready_late find v(ready) at=0.92m
if ready_late lt vsup/2
  echo "calibration did not end by 0.92 ms"
end

meas tran l2 avg v(level) from=1.02m to=1.12m
meas tran r2 avg v(vref) from=1.02m to=1.12m
meas tran l3 avg v(level) from=1.42m to=1.52m
meas tran r3 avg v(vref) from=1.42m to=1.52m
meas tran l6 avg v(level) from=1.82m to=1.92m
meas tran r6 avg v(vref) from=1.82m to=1.92m
meas tran l10 avg v(level) from=2.22m to=2.32m
meas tran r10 avg v(vref) from=2.22m to=2.32m
meas tran l20 avg v(level) from=2.62m to=2.72m
meas tran r20 avg v(vref) from=2.62m to=2.72m

* error against the ideal 2/pi x 10 x Vpk
let err_2mv_db = 20*log10((l2 - r2)/(6.3662*2m))
let err_3mv_db = 20*log10((l3 - r3)/(6.3662*3m))
let err_6mv_db = 20*log10((l6 - r6)/(6.3662*6m))
let err_10mv_db = 20*log10((l10 - r10)/(6.3662*10m))
let err_20mv_db = 20*log10((l20 - r20)/(6.3662*20m))
print err_2mv_db err_3mv_db err_6mv_db err_10mv_db err_20mv_db
.endc
.end
