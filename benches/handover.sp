Noosig handover: 5 mV tone from power-up, LOS must stay high after READY
.param nclk=750
.include benches/inc/ip_bench.inc

BTONE tone 0 V = 5m*sin(2*3.14159265359*100k*time)

.tran 100n 1.22m
.save v(vdd) v(los) v(ready)

.control
run
meas tran vsup find v(vdd) at=1m
let vhalf = vsup/2
meas tran tready when v(ready)=vhalf rise=1
meas tran los_min min v(los) from=$&tready to=1.22m
let los_after_ready = los_min gt vhalf
print los_after_ready
.endc
.end
