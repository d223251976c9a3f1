Noosig overload: 10 mV, 200 mV for 300 us, 10 mV again, then silence
.param nclk=820
.include benches/inc/ip_bench.inc

BTONE tone 0 V = (10m + 190m*(time >= 1.0m)*(time < 1.3m))*sin(2*3.14159265359*100k*time)*(time < 1.8m)

.tran 100n 2.2m
.save v(vdd) v(vref) v(level) v(los) v(ready) v(xip.xana.gout)

.control
run
meas tran vsup find v(vdd) at=1m
let vhalf = vsup/2

* level before, during and after the overload
meas tran lev_before avg v(level) from=0.9m to=1.0m
meas tran ref avg v(vref) from=0.9m to=1.0m
meas tran lev_over avg v(level) from=1.2m to=1.3m
meas tran gout_max max v(xip.xana.gout) from=1.2m to=1.3m
meas tran gout_min min v(xip.xana.gout) from=1.2m to=1.3m
meas tran lev_after avg v(level) from=1.7m to=1.8m
let before_mv = (lev_before - ref)*1000
let over_mv = (lev_over - ref)*1000
let after_mv = (lev_after - ref)*1000
let after_shift_db = 20*log10(after_mv/before_mv)
let gout_swing_v = gout_max - gout_min

* recovery: the last fall of LEVEL through 0.5 dB above its level before the overload
let lev_band = ref + (lev_before - ref)*1.0593
meas tran t_band when v(level)=lev_band fall=last from=1.3m to=1.8m
let recovery_us = (t_band - 1.3m)*1e6

* LOS must stay low while a tone is present, overload included
meas tran los_tone_max max v(los) from=0.9m to=1.8m
let los_false = los_tone_max gt vhalf

* silence after 1.8 ms
meas tran lev_quiet avg v(level) from=2.1m to=2.2m
meas tran los_quiet find v(los) at=2.2m
let quiet_mv = (lev_quiet - ref)*1000
meas tran t_los when v(los)=vhalf rise=1 from=1.8m
let silence_assert_us = (t_los - 1.8m)*1e6

print before_mv over_mv after_mv after_shift_db gout_swing_v recovery_us los_false
print quiet_mv silence_assert_us
.endc
.end
