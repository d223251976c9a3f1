Noosig model bench: the whole chain at 10 mV peak, 100 kHz, after calibration
.param nclk=750
.include benches/inc/ip_bench.inc

* The tone runs from power-up, which the trims do not see because both blocks are cut off
* their inputs while they search.
BTONE tone 0 V = 10m*sin(2*3.14159265359*100k*time)

.tran 100n 1.002m
.save v(vref) v(level) v(ready) v(xip.xana.gout)
+ v(xip.rcode0) v(xip.rcode1) v(xip.rcode2) v(xip.rcode3) v(xip.rcode4) v(xip.rcode5)
+ v(xip.ccode0) v(xip.ccode1) v(xip.ccode2) v(xip.ccode3) v(xip.ccode4) v(xip.ccode5)

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata chain.txt v(level) v(vref) v(xip.xana.gout) v(ready) v(xip.rcode0) v(xip.rcode1) v(xip.rcode2) v(xip.rcode3) v(xip.rcode4) v(xip.rcode5) v(xip.ccode0) v(xip.ccode1) v(xip.ccode2) v(xip.ccode3) v(xip.ccode4) v(xip.ccode5)
.endc
.end
