Noosig LOS timing: 20 mV to 2 mV and back at 100 kHz, clock stopped after READY
* CLK stops at 0.77 ms, after READY, so LOS must follow the comparator without it.
.param nclk=750
.include benches/inc/ip_bench.inc

BTONE tone 0 V = (20m - 18m*(time >= 1.12m)*(time < 1.42m))*sin(2*3.14159265359*100k*time)

.tran 100n 1.57m
.save v(vdd) v(los) v(ready) v(level) v(vref)

.control
run
meas tran vsup find v(vdd) at=1m
let vhalf = vsup/2
meas tran ready_late find v(ready) at=0.92m
meas tran los_before find v(los) at=1.11m
if los_before gt vhalf
  echo "LOS was not low before the step down"
end
meas tran t_assert when v(los)=vhalf rise=1 from=1.12m
meas tran t_deassert when v(los)=vhalf fall=1 from=1.42m
let assert_us = (t_assert - 1.12m)*1e6
let deassert_us = (t_deassert - 1.42m)*1e6

* a calibration that has not ended leaves no LOS to time, so both figures fail their rows
if ready_late lt vhalf
  echo "calibration did not end by 0.92 ms, so every figure is set to fail its row"
  let assert_us = 9999
  let deassert_us = 9999
end
print assert_us deassert_us

* waveform for the datasheet's step plot, on the 100 ns grid of .tran
linearize v(level) v(vref) v(los)
wrdata step_wave.txt v(level)-v(vref) v(los)
.endc
.end
