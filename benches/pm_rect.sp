Noosig rectifier loop phase margin, loop broken at FB, follower from 0.1 to 4 uA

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

* input below VREF by VOFS sets the follower current, about VOFS / 50 k
.param vofs=5m
VGS gsrc 0 {0.4 - vofs}
RGS gsrc gout 2k

XDUT gout out fb vref aout aout cal cal_n d0 d1 d2 d3 d4 d5 half ib ibd vdd 0 rectifier

* smoothing filter load
XFILT out level 0 smoothing_filter

* loop break: series voltage and shunt current injection (Tian), run one after the other
VZ fb out DC 0 AC 0
IZ 0 fb DC 0 AC 0

.control
set pmin = 1000
set imin = 1
set imax = 0
foreach v 4m 5m 10m 20m 50m 100m 200m 240m
  alterparam vofs=$v
  reset
  op
  * the follower's whole current returns through VZ, and its device name is lost in extraction
  let imf = -i(vz)*1e6
  set imfs = $&imf
  alter vz ac=1
  alter iz ac=0
  ac dec 40 10k 2g
  set vinj = $curplot
  alter vz ac=0
  alter iz ac=1
  ac dec 40 10k 2g
  let tv = -{$vinj}.v(out)/{$vinj}.v(fb)
  let ti = i(vz)/(1 - i(vz))
  let t = (tv*ti - 1)/(tv + ti + 2)
  let mag = db(t)
  let ph = 180/pi*cph(t)
  meas ac crossover_hz when mag=0
  meas ac phase_at_crossover_deg find ph when mag=0
  let pm = 180 + phase_at_crossover_deg
  echo "point vofs=$v imf_ua = $imfs fc = $&crossover_hz pm = $&pm"
  if pm < $pmin
    set pmin = $&pm
  end
  if $imfs < $imin
    set imin = $imfs
  end
  if $imfs > $imax
    set imax = $imfs
  end
  destroy all
end
echo "phase_margin_deg = $pmin"
echo "mf_min_ua = $imin"
echo "mf_max_ua = $imax"
.endc
.end
