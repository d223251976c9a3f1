Noosig model bench: rectifier dead area, a tone at its input with the filter as load
.include benches/model/blocks.inc

* tone at the rectifier input from 100 ohm, amplitude, frequency and times set by the model bench
VG gsrc 0 DC 0.4 SIN(0.4 {amp} {freq} 0)
RG gsrc gout 100
XRECT gout out out vref aout aout cal cal_n d0 d1 d2 d3 d4 d5 half ibr ibrd vdd 0 rectifier
XFILT out level 0 smoothing_filter
CLEV level 0 2p

* Cf starts at the ideal level, so the passive half loads OUT as it will in the chain.
.ic v(level)={0.4 + 0.63662*amp}

.tran {tmax} {tstop} 0 {tmax}
.save v(gout) v(out) v(level) v(vref)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata rect_tran.txt v(gout) v(out) v(level) v(vref)
.endc
.end
