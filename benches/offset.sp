Noosig residual offsets of the rectifier op-amp and the comparator after calibration
.param nclk=750
.include benches/inc/supplies.inc
.include cells/noosig_analog.spice
.include cells/noosig.spice

.include benches/inc/clock.inc

* detector and logic, with the rectifier input driven by the bench in place of the gain stage
XBIAS ibias iba1 ibr ibrd ibc ibcd vdd 0 bias
XCORE gout vref vth level rsign csign
+ rcode0 rcode1 rcode2 rcode3 rcode4 rcode5 rhalf rcal
+ ccode0 ccode1 ccode2 ccode3 ccode4 ccode5 chalf ccal losi
+ ibr ibrd ibc ibcd vdd 0 noosig_core
XLOGIC clk rst_n rsign csign
+ rcode0 rcode1 rcode2 rcode3 rcode4 rcode5 rhalf rcal
+ ccode0 ccode1 ccode2 ccode3 ccode4 ccode5 chalf ccal losi readyi faulti vdd 0 noosig_logic

* no tone; without a source the tone network of supplies.inc floats and the operating point fails
VTONE tone 0 0

* 5 mV below VREF to read A2 after READY. Then a ramp of 20 mV/ms carries LEVEL up across VTH,
* and once LOS has moved THR to the tap, a second ramp of -20 mV/ms carries it down across the
* tap. The comparator's delay shifts the two trips in opposite directions, so their mean is the
* static offset. The falling ramp starts about 5 mV above the tap, so LEVEL has followed it for
* five time constants at ss_cold when it gets there. A2's read waits 9 filter
* time constants after its search, because a trial that drives MF charges Cf towards 1 V and
* LEVEL then lifts OUT through Rf until it has decayed.
VGS gout_src 0 PWL(0 0 10u 0.395 0.92m 0.395 0.9201m 0.3658 0.97m 0.3658 1.37m 0.3578
+ 1.3701m 0.3688 1.67m 0.3748)
RGS gout_src gout 2k

* No tone, so the step may reach 250 ns. Against 125 ns it moved comp_mv by 2 uV and rect_mv
* not at all (tt, sample 1).
.tran 100n 1.67m 0 250n
.save v(vdd) v(vref) v(xcore.out) v(level) v(xcore.thr) v(csign) v(readyi) v(gout)

.control
run
meas tran vsup find v(vdd) at=1m
let vhalf = vsup/2
meas tran ready_late find v(readyi) at=0.8m

* A2 in its loop: OUT - VREF = (VREF - GOUT) + 2 Vos
meas tran o avg v(xcore.out) from=0.82m to=0.92m
meas tran f avg v(vref) from=0.82m to=0.92m
meas tran g avg v(gout) from=0.82m to=0.92m
let rect_mv = abs((o - f) - (f - g))/2*1000

* comparator: Vos = THR - LEVEL at each trip, the mean of the rising trip at VTH and the
* falling trip at the tap. THR is read over the 10 us before each edge, because the edge's
* kickback lifts the ladder tap by several mV at the instant of the trip.
meas tran t_rise when v(csign)=vhalf rise=1 from=0.97m to=1.37m
let rise_from = t_rise - 12u
let rise_to = t_rise - 2u
meas tran lev_rise find v(level) at=$&t_rise
meas tran thr_rise avg v(xcore.thr) from=$&rise_from to=$&rise_to
meas tran t_fall when v(csign)=vhalf fall=1 from=1.3701m
let fall_from = t_fall - 12u
let fall_to = t_fall - 2u
meas tran lev_fall find v(level) at=$&t_fall
meas tran thr_fall avg v(xcore.thr) from=$&fall_from to=$&fall_to
let comp_rise_mv = (thr_rise - lev_rise)*1000
let comp_fall_mv = (thr_fall - lev_fall)*1000
let comp_mv = abs(comp_rise_mv + comp_fall_mv)/2

* edges of the comparator's output on each ramp, which must cross exactly once
let high = v(csign) gt vhalf
let npoints = length(high)
let change = abs(high[1,npoints-1] - high[0,npoints-2])
let after = time[1,npoints-1]
let on_rise = (after gt 0.97m)*(after le 1.37m)
let on_fall = after gt 1.37m
let comp_edges = floor(mean(change*on_rise)*length(change) + 0.5)
let comp_edges_fall = floor(mean(change*on_fall)*length(change) + 0.5)

* a calibration that has not ended leaves nothing to read, so every figure fails its row
if ready_late lt vhalf
  echo "calibration did not end by 0.8 ms, so every figure is set to fail its row"
  let rect_mv = 99
  let comp_mv = 99
  let comp_edges = -1
  let comp_edges_fall = -1
end
print comp_rise_mv comp_fall_mv
print rect_mv comp_mv comp_edges comp_edges_fall
.endc
.end
