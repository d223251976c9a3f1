Noosig rectifier dead-time shift with the smoothing filter as load, 30 and 200 mV, 100 and 500 kHz

* supplies, reference and bias
VDD vdd 0 PWL(0 0 5u {vdd})
VDRV vdrv 0 PWL(0 0 5u {vdd})
VREFS vref_src 0 PWL(0 0 5u 0.4)
RREFS vref_src vref 1k
IB ib 0 PWL(0 0 5u 10u)
IBD ibd 0 PWL(0 0 5u 0.77u)

* controls through kit buffers: code 32, HALF = 1, CAL = 0
VONE one 0 PWL(0 0 6u 0 6.005u {vdd})
XBD0 0 0 0 vdrv vdrv d0 sky130_fd_sc_hd__buf_1
XBD1 0 0 0 vdrv vdrv d1 sky130_fd_sc_hd__buf_1
XBD2 0 0 0 vdrv vdrv d2 sky130_fd_sc_hd__buf_1
XBD3 0 0 0 vdrv vdrv d3 sky130_fd_sc_hd__buf_1
XBD4 0 0 0 vdrv vdrv d4 sky130_fd_sc_hd__buf_1
XBD5 one 0 0 vdrv vdrv d5 sky130_fd_sc_hd__buf_1
XBH one 0 0 vdrv vdrv half sky130_fd_sc_hd__buf_1
XBC 0 0 0 vdrv vdrv cal sky130_fd_sc_hd__buf_1
XBCN one 0 0 vdrv vdrv cal_n sky130_fd_sc_hd__buf_1

* tone at the rectifier input from a 2 k source, from 8 us
.param amp=30m freq=100k
VSIG sig 0 SIN(0.4 {amp} {freq} 8u)
RSIG sig gout 2k

XDUT gout out out vref aout aout cal cal_n d0 d1 d2 d3 d4 d5 half ib ibd vdd 0 rectifier

* smoothing filter load
XFILT out level 0 smoothing_filter

* Cf is precharged to the ideal level to shorten the run, so the 100 us before the
* measured window leave under 0.01 mV of its settling.
.ic v(level)={0.4 + 0.63662*amp}

* The reference mean is |GOUT - VREF| of the simulated input, which is (2/pi) A for a
* clean sine. The 2 k source sags by a few per cent while MF conducts, and that sag is
* not a rectifier error.
.control
set w100 = 0
set w500 = 0
foreach f 100k 500k
  foreach a 30m 200m
    alterparam amp=$a
    alterparam freq=$f
    reset
    let fr = $f
    * A step of 1/500 of a period at 100 kHz, where the shift lies close to its row. At 500 kHz
    * 1/250 moved the shift by less than 0.007 mV and halves the run.
    let tmax = 1/fr/250
    if fr < 200k
      let tmax = 1/fr/500
    end
    tran 2n 210u 0 $&tmax
    let vo = v(out) - v(vref)
    let vg = abs(v(gout) - v(vref))
    meas tran mean_out avg vo from=110u to=210u
    meas tran mean_ideal avg vg from=110u to=210u
    let shift = (mean_ideal - mean_out)*1e3
    set s = $&shift
    echo "case $f $a: ideal $&mean_ideal V, out $&mean_out V, shift $s mV"
    if fr < 200k
      if abs(shift) > abs($w100)
        set w100 = $s
      end
    else
      if abs(shift) > abs($w500)
        set w500 = $s
      end
    end
    destroy all
  end
end
echo "dead_shift_mv = $w100"
echo "dead_shift_500k_mv = $w500"
.endc
.end
