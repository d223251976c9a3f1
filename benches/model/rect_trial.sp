Noosig model bench: one trial of A2's trim search, loop open and inputs on VREF
.include benches/model/blocks.inc

VG gsrc 0 DC 0.4
RG gsrc gout 100
XRECT gout out out vref aout aout cal cal_n d0 d1 d2 d3 d4 d5 half ibr ibrd vdd 0 rectifier
XFILT out level 0 smoothing_filter
CLEV level 0 2p

* The logic reads A2's output through the NAND gated by CAL, so a high AOUT is sign 1.
.control
set num_threads=1
op
let sign_v = v(aout)
print sign_v
.endc
.end
