Noosig level with the trims at mid-scale and no calibration, 3 mV at 100 kHz
.include benches/inc/supplies.inc
.include cells/noosig_analog.spice

* logic pins held by the bench: codes 32, half cells off, no cal, tap on VTH
VHI hi 0 PWL(0 0 10u {vdd})
XANA in vref vth ibias level los ready cal_fault
+ 0 0 0 0 0 hi 0 0
+ 0 0 0 0 0 hi 0 0
+ hi 0 0 rsign csign vdd 0 noosig_analog

CLLEV level 0 2p
XLLEV level 0 0 vdrv vdrv level_inv sky130_fd_sc_hd__inv_1

BTONE tone 0 V = 3m*sin(2*3.14159265359*100k*time)

.tran 100n 0.6m
.save v(level) v(vref)

.control
run
meas tran l3 avg v(level) from=0.5m to=0.6m
meas tran r3 avg v(vref) from=0.5m to=0.6m
let err_3mv_db = 20*log10((l3 - r3)/(6.3662*3m))
print err_3mv_db
.endc
.end
