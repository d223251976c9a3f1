Noosig model bench: comparator trip point against THR, and its input noise there
.include benches/model/blocks.inc

* THR at the deassert threshold for 6 mV peak, LEVEL swept across it
VTHS vth_src 0 DC {0.4 + 6.3662*6m}
RTHS vth_src vth 1k
VTHR thr 0 DC {0.4 + 6.3662*6m}
VINP inp 0 DC {0.4 + 6.3662*6m}
XCOMP inp thr cmp cal cal_n vth vref d0 d1 d2 d3 d4 d5 half ibc ibcd vdd 0 comparator
XLCMP cmp 0 0 vdrv vdrv cmp_n sky130_fd_sc_hd__inv_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* THR is 0.4 + 6.3662 x 6 mV; the control language reads no .param, so the numbers are typed
let thr_v = 0.4381972
print thr_v
dc vinp 0.4181972 0.4581972 10u
wrdata comp_sweep.txt v(cmp) v(thr)
.endc
.end
