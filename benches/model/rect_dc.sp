Noosig model bench: rectifier at DC, closed-loop offset, resistor pair and noise
.include benches/model/blocks.inc

* rectifier input from a low impedance, 5 mV below VREF to begin with
VG gsrc 0 DC 0.395 AC 1
RG gsrc gout 100
XRECT gout out out vref aout aout cal cal_n d0 d1 d2 d3 d4 d5 half ibr ibrd vdd 0 rectifier
XFILT out level 0 smoothing_filter
CLEV level 0 2p

* A second rectifier in its passive half, with OUT held at 0.4 V, gives the pair's resistance.
* OUT must not be tied to the VREF node itself, because MF would then lift VREF.
VGP gpsrc 0 DC 0.44
XRP gpsrc outp outp vref aoutp aoutp cal cal_n d0 d1 d2 d3 d4 d5 half ibr ibrd vdd 0 rectifier
VOUTP outp 0 DC 0.4

* KLU breaks .noise, so this deck runs on the Sparse solver
.options sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let pair_current_a = i(voutp)
let out_5mv = v(out) - v(vref)
let in_5mv = v(vref) - v(gout)
print pair_current_a out_5mv in_5mv
alter vg dc = 0.36
op
let out_40mv = v(out) - v(vref)
let in_40mv = v(vref) - v(gout)
print out_40mv in_40mv
noise v(out) vg dec 40 10 20Meg
setplot previous
wrdata rect_noise.txt onoise_spectrum
.endc
.end
