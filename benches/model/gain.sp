Noosig model bench: gain stage gain, input corner, output impedance, offset and noise
.include benches/model/blocks.inc

* tone source: 200 ohm and 1 pF, DC at VREF
VTONE tone 0 DC 0.4 AC 1
RTONE tone in 200
CTONE in 0 1p

XGAIN in gout gout vref iba1 vdd 0 gain_stage

* load: the rectifier and its smoothing filter, trims at the given code
XRECT gout out out vref aout aout cal cal_n d0 d1 d2 d3 d4 d5 half ibr ibrd vdd 0 rectifier
XFILT out level 0 smoothing_filter
CLEV level 0 2p

* test current for the output impedance, off for the gain
IZ 0 gout DC 0 AC 0

* KLU breaks .noise, so this deck runs on the Sparse solver
.options sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
print v(gout)-v(vref)
let a1_offset_v = v(gout) - v(vref)
print a1_offset_v
ac dec 40 100 20Meg
let gain_mag = mag(v(gout))
wrdata gain_ac.txt gain_mag
alter @vtone[acmag] = 0
alter @iz[acmag] = 1
ac dec 40 100 20Meg
let zout_mag = mag(v(gout))
wrdata gain_zout.txt zout_mag
alter @iz[acmag] = 0
alter @vtone[acmag] = 1
noise v(gout) vtone dec 40 100 20Meg
setplot previous
wrdata gain_noise.txt onoise_spectrum
.endc
.end
