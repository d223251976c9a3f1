Noosig LOS thresholds: amplitude ramps at 1.5 dB/ms across each threshold, 100 kHz
.param nclk=1500
.include benches/inc/ip_bench.inc

* level re 6 mV: -1.5 dB until 1.6 ms, up to +1.5 dB at 3.6 ms, down to -5.5 dB at 8.267 ms
BTONE tone 0 V = 6m*pow(10, pwl(time, 0,-1.5, 1.6m,-1.5, 3.6m,1.5, 8.2667m,-5.5)/20)
+ * sin(2*3.14159265359*100k*time)

.tran 100n 8.2667m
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
meas tran t_assert when v(los)=vhalf rise=1 from=3.6m
let deassert_db = -1.5 + 1.5*(t_deassert - 1.6m)*1e3
let assert_db = 1.5 - 1.5*(t_assert - 3.6m)*1e3
let hysteresis_db = deassert_db - assert_db
print deassert_db assert_db hysteresis_db
.endc
.end
