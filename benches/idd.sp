Noosig supply current after calibration, 20 mV tone
.param nclk=750
.include benches/inc/ip_bench.inc

BTONE tone 0 V = 20m*sin(2*3.14159265359*100k*time)

.tran 100n 1.02m
.save v(vdd) v(ready) i(vdd)

.control
run
meas tran vsup find v(vdd) at=1m
meas tran ready_late find v(ready) at=0.92m
* IBIAS comes from the bench driver supply, so add it back
meas tran i_vdd avg i(vdd) from=0.92m to=1.02m
let total_ua = -i_vdd*1e6 + 10

* the current after a calibration that has not ended is not the current in use, so it fails its row
if ready_late lt vsup/2
  echo "calibration did not end by 0.92 ms, so the figure is set to fail its row"
  let total_ua = 9999
end
print total_ua
.endc
.end
