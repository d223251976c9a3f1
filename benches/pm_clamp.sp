Noosig rectifier clamp loop phase margin, loop broken at CSENSE with MF off

* supply, reference and bias; an operating-point bench, so the sources are DC
VDD vdd 0 {vdd}
VREFS vref_src 0 0.4
RREFS vref_src vref 1k
IB ib 0 10u
IBD ibd 0 0.77u

* controls through kit buffers: code 32, HALF = 1, CAL = 0
VONE one 0 {vdd}
XBD0 0 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_1
XBD1 0 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_1
XBD2 0 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_1
XBD3 0 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_1
XBD4 0 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_1
XBD5 one 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_1
XBH one 0 0 vdd vdd half sky130_fd_sc_hd__buf_1
XBC 0 0 0 vdd vdd cal sky130_fd_sc_hd__buf_1
XBCN one 0 0 vdd vdd cal_n sky130_fd_sc_hd__buf_1

* input above VREF by VPOS keeps MF off, so the clamp holds AOUT
.param vpos=30m
VGS gsrc 0 {0.4 + vpos}
RGS gsrc gout 2k

XDUT gout out out vref aout csense cal cal_n d0 d1 d2 d3 d4 d5 half ib ibd vdd 0 rectifier

* loads: the smoothing filter, and the sign gate of the top on AOUT
XFILT out level 0 smoothing_filter
XLN aout cal 0 0 vdd vdd rsn sky130_fd_sc_hd__nand2_1

* loop break at the replica's gate (Tian), run one after the other
VZ csense aout DC 0 AC 0
IZ 0 csense DC 0 AC 0

.control
set pmin = 1000
set imax = 0
foreach v 30m 200m
  alterparam vpos=$v
  reset
  op
  * MF's leakage lifts OUT above GOUT through the resistor pair, about 100 k, with FB on OUT
  let imf = (v(out) - v(gout))/100k*1e9
  set imfs = $&imf
  alter vz ac=1
  alter iz ac=0
  ac dec 40 1k 2g
  set vinj = $curplot
  alter vz ac=0
  alter iz ac=1
  ac dec 40 1k 2g
  let tv = -{$vinj}.v(aout)/{$vinj}.v(csense)
  let ti = i(vz)/(1 - i(vz))
  let t = (tv*ti - 1)/(tv + ti + 2)
  let mag = db(t)
  let ph = 180/pi*cph(t)
  meas ac crossover_hz when mag=0
  meas ac phase_at_crossover_deg find ph when mag=0
  let pm = 180 + phase_at_crossover_deg
  let tmax = vecmax(mag)
  echo "point vpos=$v imf_na = $imfs tmax_db = $&tmax fc = $&crossover_hz pm = $&pm"
  if pm lt $pmin
    set pmin = $&pm
  end
  if $imfs gt $imax
    set imax = $imfs
  end
  destroy all
end
echo "phase_margin_deg = $pmin"
echo "mf_off_max_na = $imax"
.endc
.end
