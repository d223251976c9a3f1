Noosig VREFB buffer: start-up, offset, input current, supply current, output impedance and load current

* supplies, reference and bias ramp from 0 in 10 us; the DC values serve the AC runs
VDD vdd 0 DC {vdd} PWL(0 0 10u {vdd})
VREFS vref_src 0 DC 0.4 PWL(0 0 10u 0.4)
RREFS vref_src vref 1k
IB ib 0 DC 10u PWL(0 0 10u 10u)

XBUF vref vrefb ib vdd 0 vref_buffer

* load current out of VREFB: a sine, a step or a DC level, set from the control block
.param iamp=0 freq=100k istep=0
ILOAD vrefb 0 DC 0 AC 0 SIN(0 {iamp} {freq} 40u)
ISTEP vrefb 0 PWL(0 0 40u 0 40.01u {istep})

.save v(vref) v(vrefb) v(vref_src) i(vdd)

.control
* start-up, then offset, input current and supply current with no load
tran 10n 40u 0 20n
let err = abs(v(vrefb) - v(vref))
meas tran startup_err find err at=20u
let startup_err_mv = startup_err*1000
meas tran offset avg v(vrefb) from=30u to=40u
meas tran vref_avg avg v(vref) from=30u to=40u
meas tran vsrc_avg avg v(vref_src) from=30u to=40u
meas tran idd avg i(vdd) from=30u to=40u
let offset_mv = (offset - vref_avg)*1000
let vref_input_na = (vsrc_avg - vref_avg)/1k*1e9
let supply_ua = -idd*1e6
print startup_err_mv offset_mv vref_input_na supply_ua
destroy all

* 30 uA sine load; ripple is the peak excursion and shift the mean move, over whole periods
foreach f 50k 100k 500k
  alterparam iamp=30u
  alterparam freq=$f
  reset
  let fr = $f
  let per = 1/fr
  let tstart = 40u + 2*per
  let tstop = 40u + 6*per
  let tmax = per/200
  tran 10n $&tstop 0 $&tmax
  let dv = v(vrefb) - v(vref)
  meas tran base avg dv from=30u to=40u
  meas tran mean avg dv from=$&tstart to=$&tstop
  meas tran hi max dv from=$&tstart to=$&tstop
  meas tran lo min dv from=$&tstart to=$&tstop
  let ripple = max(abs(hi - mean), abs(mean - lo))*1000
  let shift = (mean - base)*1000
  set ripple_$f = "$&ripple"
  set shift_$f = "$&shift"
  destroy all
end
echo "ripple_50k_mv = $ripple_50k"
echo "ripple_100k_mv = $ripple_100k"
echo "ripple_500k_mv = $ripple_500k"
echo "shift_50k_mv = $shift_50k"
echo "shift_100k_mv = $shift_100k"
echo "shift_500k_mv = $shift_500k"

* 30 uA load steps in 10 ns, either way. Ringing is the largest swing back past the settled
* value after the step, as a share of the first peak.
alterparam iamp=0
foreach s 30u -30u
  alterparam istep=$s
  reset
  tran 1n 60u 0 2n
  let dv = v(vrefb) - v(vref)
  meas tran settled avg dv from=55u to=60u
  let dev = dv - settled
  if $s = 30u
    meas tran first min dev from=40.01u to=45u
    meas tran back max dev from=40.01u to=45u
  else
    meas tran first max dev from=40.01u to=45u
    meas tran back min dev from=40.01u to=45u
  end
  let peak = abs(first)*1000
  let ring = abs(back)/abs(first)*100
  set peak_$s = "$&peak"
  set ring_$s = "$&ring"
  destroy all
end
echo "step_source_peak_mv = $peak_30u"
echo "step_source_ringback_pct = $ring_30u"
echo "step_sink_peak_mv = $peak_-30u"
echo "step_sink_ringback_pct = $ring_-30u"

* output impedance with no load and with 30 uA DC either way, largest from 10 Hz to 500 kHz
alterparam istep=0
reset
alter vrefs ac=0
alter iload ac=1
foreach il 0 30u -30u
  alter iload dc=$il
  ac dec 20 10 500k
  meas ac zmax max vm(vrefb)
  let z500 = vm(vrefb)[length(vm(vrefb)) - 1]
  set zmax_$il = "$&zmax"
  set z500_$il = "$&z500"
  destroy all
end
echo "zout_max_ohm = $zmax_0"
echo "zout_max_source_ohm = $zmax_30u"
echo "zout_max_sink_ohm = $zmax_-30u"
echo "zout_500k_ohm = $z500_0"
.endc
.end
