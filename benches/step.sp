Noosig LOS timing: 20 mV to 2 mV and back at 100 kHz, clock stopped after READY
* CLK stops at 1.22 ms, after READY, so LOS must follow the comparator without it.
.param nclk=1200
.include benches/inc/ip_bench.inc

BTONE tone 0 V = (20m - 18m*(time >= 1.5m)*(time < 1.8m))*sin(2*3.14159265359*100k*time)

.tran 100n 1.95m
.save v(vdd) v(los) v(ready)

.control
run
meas tran vsup find v(vdd) at=1m
let vhalf = vsup/2
meas tran ready_late find v(ready) at=1.3m
if ready_late lt vhalf
  echo "calibration did not end by 1.3 ms"
end
meas tran los_before find v(los) at=1.49m
if los_before gt vhalf
  echo "LOS was not low before the step down"
end
meas tran t_assert when v(los)=vhalf rise=1 from=1.5m
meas tran t_deassert when v(los)=vhalf fall=1 from=1.8m
let assert_us = (t_assert - 1.5m)*1e6
let deassert_us = (t_deassert - 1.8m)*1e6
print assert_us deassert_us
.endc
.end
