Noosig LOS thresholds: amplitude ramps at 1.5 dB/ms across each threshold, 100 kHz
.param nclk=750
.include benches/inc/ip_bench.inc

* level re 6 mV: -1.2 dB until 1.02 ms, up to +1.2 dB at 2.62 ms, down to -0.5 dB at 2.9033 ms
* at 6 dB/ms, then down to -5.2 dB at 6.0367 ms. The ramps reach just past the deassert window
* (+-1 dB) and the lowest assert point the rows allow (-5 dB), so a threshold outside them shows
* up as a missing crossing. An assert above -0.5 dB, where the ramp is fast, leaves at most 1.5 dB
* of hysteresis plus the filter's lag there (0.25 dB), which still fails the row, so only the
* stretch where a passing assert can lie is held at 1.5 dB/ms.
BTONE tone 0 V = 6m*pow(10, pwl(time, 0,-1.2, 1.02m,-1.2, 2.62m,1.2, 2.9033m,-0.5, 6.0367m,-5.2)/20)
+ * sin(2*3.14159265359*100k*time)

.tran 100n 6.0367m
.save v(vdd) v(los) v(ready)

.control
* Nothing after the assert is measured, so the run stops there. 1.4 V lies above VDD/2 at
* every corner, so the crossing at VDD/2 is already recorded when it stops.
stop when time > 2.62m when v(los) > 1.4
run
meas tran vsup find v(vdd) at=1m
let vhalf = vsup/2
meas tran ready_late find v(ready) at=0.92m

* the level lags the amplitude by the filter, about 0.06 dB at this rate, which we leave in
meas tran t_deassert when v(los)=vhalf fall=1 from=1.02m
meas tran t_assert when v(los)=vhalf rise=1 from=2.62m
let deassert_db = -1.2 + 1.5*(t_deassert - 1.02m)*1e3
if t_assert lt 2.9033m
  let assert_db = 1.2 - 6*(t_assert - 2.62m)*1e3
else
  let assert_db = -0.5 - 1.5*(t_assert - 2.9033m)*1e3
end
let hysteresis_db = deassert_db - assert_db

* handover: with the tone held below the deassert point from power-up, LOS must stay high from
* READY until the ramp starts, 264 us later (more than five filter time constants at ss_cold)
meas tran tready when v(ready)=vhalf rise=1
meas tran los_min min v(los) from=$&tready to=1.02m
let los_after_ready = los_min gt vhalf

* a calibration that has not ended leaves no thresholds to read, so every figure fails its row
if ready_late lt vhalf
  echo "calibration did not end by 0.92 ms, so every figure is set to fail its row"
  let deassert_db = 99
  let assert_db = 99
  let hysteresis_db = 99
  let los_after_ready = 0
end
print deassert_db assert_db hysteresis_db los_after_ready
.endc
.end
