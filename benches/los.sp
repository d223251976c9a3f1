Noosig LOS thresholds: amplitude ramps at 1.5 dB/ms across each threshold, 100 kHz
.param nclk=1500
.include benches/inc/ip_bench.inc

* level re 6 mV: -1.2 dB until 1.6 ms, up to +1.2 dB at 3.2 ms, down to -5.2 dB at 7.467 ms.
* The ramps reach just past the deassert window (+-1 dB) and the lowest assert point the rows
* allow (-5 dB), so a threshold outside them shows up as a missing crossing.
BTONE tone 0 V = 6m*pow(10, pwl(time, 0,-1.2, 1.6m,-1.2, 3.2m,1.2, 7.4667m,-5.2)/20)
+ * sin(2*3.14159265359*100k*time)

.tran 100n 7.4667m
.save v(vdd) v(los) v(ready)

.control
run
meas tran vsup find v(vdd) at=1m
let vhalf = vsup/2
meas tran ready_late find v(ready) at=1.6m
if ready_late lt vhalf
  echo "calibration did not end by 1.6 ms"
end

* the level lags the amplitude by the filter, about 0.06 dB at this rate, which we leave in
meas tran t_deassert when v(los)=vhalf fall=1 from=1.6m
meas tran t_assert when v(los)=vhalf rise=1 from=3.2m
let deassert_db = -1.2 + 1.5*(t_deassert - 1.6m)*1e3
let assert_db = 1.2 - 1.5*(t_assert - 3.2m)*1e3
let hysteresis_db = deassert_db - assert_db
print deassert_db assert_db hysteresis_db
.endc
.end
