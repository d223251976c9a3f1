Noosig level at the band edges: 3 and 10 mV at 50 and 500 kHz
.param nclk=750
.include benches/inc/ip_bench.inc

* 3 mV at 50 kHz until 1.12 ms, at 500 kHz until 1.42 ms, then 10 mV at 500 kHz until 1.82 ms and
* at 50 kHz until 2.12 ms. Each window is the last 100 us of its step (50 us at 500 kHz and
* 10 mV). Every frequency crosses zero at each 20 us, so the changes are phase clean.
BTONE tone 0 V = pwl(time, 0,3m, 1.42m,3m, 1.42m,10m, 2.12m,10m)
+ * (((time >= 1.12m)*(time < 1.82m))*sin(2*3.14159265359*500k*time)
+ + (1 - (time >= 1.12m)*(time < 1.82m))*sin(2*3.14159265359*50k*time))

.tran 100n 2.12m
.save v(vdd) v(vref) v(level) v(ready)

.control
run
meas tran l3a avg v(level) from=1.02m to=1.12m
meas tran r3a avg v(vref) from=1.02m to=1.12m
meas tran l3b avg v(level) from=1.32m to=1.42m
meas tran r3b avg v(vref) from=1.32m to=1.42m
meas tran l10b avg v(level) from=1.77m to=1.82m
meas tran r10b avg v(vref) from=1.77m to=1.82m
meas tran l10a avg v(level) from=2.02m to=2.12m
meas tran r10a avg v(vref) from=2.02m to=2.12m
let err_3mv_50k_db = 20*log10((l3a - r3a)/(6.3662*3m))
let err_3mv_500k_db = 20*log10((l3b - r3b)/(6.3662*3m))
let err_10mv_500k_db = 20*log10((l10b - r10b)/(6.3662*10m))
let err_10mv_50k_db = 20*log10((l10a - r10a)/(6.3662*10m))
print err_3mv_50k_db err_3mv_500k_db err_10mv_50k_db err_10mv_500k_db
.endc
.end
