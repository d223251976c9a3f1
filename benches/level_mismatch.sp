Noosig level after trim at 3 mV, 100 kHz, with the gain stage's DC offset beside it
.param nclk=750
.include benches/inc/ip_bench.inc

* The tone runs from power-up, which the trims do not see because both blocks are cut off
* their inputs while they search.
BTONE tone 0 V = 3m*sin(2*3.14159265359*100k*time)

.tran 100n 0.92m
.save v(vdd) v(vref) v(level) v(ready) v(xip.xana.gout)

.control
run
meas tran vsup find v(vdd) at=0.9m
meas tran tready when v(ready)=vsup/2 rise=1

* ten periods from 50 us after READY
let t_from = tready + 50u
let t_to = t_from + 100u
meas tran lev avg v(level) from=$&t_from to=$&t_to
meas tran ref avg v(vref) from=$&t_from to=$&t_to
meas tran gout avg v(xip.xana.gout) from=$&t_from to=$&t_to
let err_3mv_db = 20*log10((lev - ref)/(6.3662*3m))
let a1_offset_mv = (gout - ref)*1000
print err_3mv_db a1_offset_mv
.endc
.end
