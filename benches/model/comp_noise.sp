Noosig model bench: comparator input noise with LEVEL at its trip point
.include benches/model/blocks.inc

* trip is set by the model bench from the sweep of comp_dc.sp
VTHS vth_src 0 DC {0.4 + 6.3662*6m}
RTHS vth_src vth 1k
VTHR thr 0 DC {0.4 + 6.3662*6m}
VINP inp 0 DC {trip} AC 1
XCOMP inp thr cmp cal cal_n vth vref d0 d1 d2 d3 d4 d5 half ibc ibcd vdd 0 comparator
XLCMP cmp 0 0 vdrv vdrv cmp_n sky130_fd_sc_hd__inv_1

* The first stage's output stays linear within a few mV of the trip, and the second stage adds
* little input noise, so the noise is read there.
* KLU breaks .noise, so this deck runs on the Sparse solver
.options sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(xcomp.mo) vinp dec 40 10 100Meg
setplot previous
wrdata comp_noise.txt onoise_spectrum inoise_spectrum
.endc
.end
