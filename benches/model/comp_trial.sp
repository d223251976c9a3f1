Noosig model bench: one trial of the comparator's trim search, both inputs on VTH
.include benches/model/blocks.inc

VTHS vth_src 0 DC {0.4 + 6.3662*6m}
RTHS vth_src vth 1k
VINP inp 0 DC {0.4 + 6.3662*6m}
XCOMP inp vth cmp cal cal_n vth vref d0 d1 d2 d3 d4 d5 half ibc ibcd vdd 0 comparator
XLCMP cmp 0 0 vdrv vdrv cmp_n sky130_fd_sc_hd__inv_1

.control
set num_threads=1
op
let sign_v = v(cmp)
print sign_v
.endc
.end
