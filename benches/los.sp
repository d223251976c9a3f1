Noosig LOS thresholds: amplitude ramps at 1.5 dB/ms across each threshold, 100 kHz
.param nclk=750
.include benches/inc/ip_bench.inc

* level re 6 mV: -1.2 dB until 0.92 ms, up to +1.2 dB at 2.52 ms, down to -0.5 dB at 2.8033 ms
* at 6 dB/ms, then down to -5.2 dB at 5.9367 ms. The ramps reach just past the deassert window
* (+-1 dB) and the lowest assert point the rows allow (-5 dB), so a threshold outside them shows
* up as a missing crossing. An assert above -0.5 dB, where the ramp is fast, leaves at most 1.5 dB
* of hysteresis plus the filter's lag there (0.25 dB), which still fails the row, so only the
* stretch where a passing assert can lie is held at 1.5 dB/ms.
BTONE tone 0 V = 6m*pow(10, pwl(time, 0,-1.2, 0.92m,-1.2, 2.52m,1.2, 2.8033m,-0.5, 5.9367m,-5.2)/20)
+ * sin(2*3.14159265359*100k*time)

.tran 100n 5.9367m
.save v(vdd) v(los) v(ready)

.control
* Nothing after the assert is measured, so the run stops there. 1.4 V lies above VDD/2 at
* every corner, so the crossing at VDD/2 is already recorded when it stops.
stop when time > 2.52m when v(los) > 1.4
run
meas tran vsup find v(vdd) at=1m
let vhalf = vsup/2
meas tran ready_late find v(ready) at=0.92m

* the level lags the amplitude by the filter, about 0.06 dB at this rate, which we leave in
meas tran t_deassert when v(los)=vhalf fall=1 from=0.92m
meas tran t_assert when v(los)=vhalf rise=1 from=2.52m
let deassert_db = -1.2 + 1.5*(t_deassert - 0.92m)*1e3
if t_assert lt 2.8033m
  let assert_db = 1.2 - 6*(t_assert - 2.52m)*1e3
else
  let assert_db = -0.5 - 1.5*(t_assert - 2.8033m)*1e3
end
let hysteresis_db = deassert_db - assert_db

* a calibration that has not ended leaves no thresholds to read, so every figure fails its row
if ready_late lt vhalf
  echo "calibration did not end by 0.92 ms, so every figure is set to fail its row"
  let deassert_db = 99
  let assert_db = 99
  let hysteresis_db = 99
end
print deassert_db assert_db hysteresis_db
.endc
.end
