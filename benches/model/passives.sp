Noosig model bench: smoothing filter resistance, time constant and noise, ladder taps
.include benches/model/blocks.inc

* filter with LEVEL held, for Rf
VOH outh 0 DC 0.5
XFH outh levh 0 smoothing_filter
VLH levh 0 DC 0.4

* filter driven from OUT with the chain's LEVEL load, for the corner and the noise
VOA outa 0 DC 0.4 AC 1
XFA outa leva 0 smoothing_filter
CLA leva 0 2p

* ladder with VTH at the 6 mV threshold; SEL high puts THR on VTH, low on the tap
VTHS vth_src 0 DC {0.4 + 6.3662*6m}
RTHS vth_src vth 1k
VSL sl_src 0 DC {vdd}
XBSL sl_src 0 0 vdrv vdrv sel sky130_fd_sc_hd__buf_1
XISL sel 0 0 vdrv vdrv sel_n sky130_fd_sc_hd__inv_2
XLAD vth vref thr sel sel_n vdd 0 threshold_ladder
CTHR thr 0 20f

* KLU breaks .noise, so this deck runs on the Sparse solver
.options sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let rf_current_a = i(vlh)
let thr_high_v = v(thr) - v(vref)
let vth_v = v(vth) - v(vref)
print rf_current_a thr_high_v vth_v
alter vsl dc = 0
op
let thr_low_v = v(thr) - v(vref)
print thr_low_v
ac dec 40 10 10Meg
let filter_mag = mag(v(leva))
wrdata filter_ac.txt filter_mag
noise v(leva) voa dec 40 1 10Meg
print onoise_total
.endc
.end
