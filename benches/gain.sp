Noosig gain-stage gain at 50, 100 and 500 kHz with the rectifier as load

* supplies, reference and bias
VDD vdd 0 PWL(0 0 10u {vdd})
VDRV vdrv 0 PWL(0 0 10u {vdd})
VREFS vref_src 0 PWL(0 0 10u 0.4)
RREFS vref_src vref 1k
IBA ibg 0 PWL(0 0 10u 10u)
IBR ibr 0 PWL(0 0 10u 10u)
IBD ibd 0 PWL(0 0 10u 0.77u)

* rectifier controls through kit buffers: code 32, HALF = 1, CAL = 0
VONE one 0 PWL(0 0 12u 0 12.005u {vdd})
XBD0 0 0 0 vdrv vdrv d0 sky130_fd_sc_hd__buf_1
XBD1 0 0 0 vdrv vdrv d1 sky130_fd_sc_hd__buf_1
XBD2 0 0 0 vdrv vdrv d2 sky130_fd_sc_hd__buf_1
XBD3 0 0 0 vdrv vdrv d3 sky130_fd_sc_hd__buf_1
XBD4 0 0 0 vdrv vdrv d4 sky130_fd_sc_hd__buf_1
XBD5 one 0 0 vdrv vdrv d5 sky130_fd_sc_hd__buf_1
XBH one 0 0 vdrv vdrv half sky130_fd_sc_hd__buf_1
XBC 0 0 0 vdrv vdrv cal sky130_fd_sc_hd__buf_1
XBCN one 0 0 vdrv vdrv cal_n sky130_fd_sc_hd__buf_1

* 3 mV tone through 200 ohm and 1 pF, from 20 us
.param freq=100k
VTONE tone 0 SIN(0.4 3m {freq} 20u)
RTONE tone in 200
CTONE in 0 1p

XGAIN in gout gout vref ibg vdd 0 gain_stage

* Cin starts with no charge, as after a long run, so the 22 us input coupling adds no
* drift to the correlation window
.ic v(xgain.a)=0.4

* load: the rectifier and its smoothing filter
XRECT gout out out vref aout aout cal cal_n d0 d1 d2 d3 d4 d5 half ibr ibd vdd 0 rectifier
XFILT out level 0 smoothing_filter

* Amplitudes are the fundamental by correlation over whole periods from 200 us, after
* the input coupling (22 us) and the filter (40 us) have settled. The DC is taken off both
* signals first. Left in, 0.4 V leaks into the correlation on the uneven time grid, and
* that forced steps of 1/1000 of a period. Without it, 1/100 gives the same gains to 0.0003 dB.
.control
foreach f 50k 100k 500k
  alterparam freq=$f
  reset
  let fr = $f
  let per = 1/fr
  let tstop = 200u + 10*per
  let tmax = per/100
  tran 5n $&tstop 0 $&tmax
  let ws = sin(2*pi*fr*time)
  let wc = cos(2*pi*fr*time)
  let gs = (v(gout) - v(vref))*ws
  let gc = (v(gout) - v(vref))*wc
  let is = (v(in) - 0.4)*ws
  let ic = (v(in) - 0.4)*wc
  meas tran ags avg gs from=200u to=$&tstop
  meas tran agc avg gc from=200u to=$&tstop
  meas tran ais avg is from=200u to=$&tstop
  meas tran aic avg ic from=200u to=$&tstop
  let g = 10*log10((ags^2 + agc^2)/(ais^2 + aic^2))
  set g_$f = $&g
  destroy all
end
echo "gain_50k_db = $g_50k"
echo "gain_100k_db = $g_100k"
echo "gain_500k_db = $g_500k"
.endc
.end
