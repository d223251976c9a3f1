# Verification notes

The benches and their figures are judged by `signoff run signoff/noosig.toml`. This page keeps the
facts about the benches themselves that a reader of their results needs.

## Solver settings

Every simulation runs with KLU and reltol = 3e-3 (`[spice]` in `signoff/noosig.toml`). We checked
the effect once on the level bench at tt, schematic, against ngspice's defaults (Sparse 1.3 and
reltol = 1e-3):

| Figure | defaults | KLU, reltol 3e-3 |
|---|---|---|
| err_2mv_db | -0.2212 | -0.2210 |
| err_3mv_db | -0.1537 | -0.1533 |
| err_6mv_db | -0.0836 | -0.0831 |
| err_10mv_db | -0.0550 | -0.0542 |
| err_20mv_db | -0.0338 | -0.0328 |

The largest difference is 0.001 dB. On a 200 us stretch of the chain with the clock running the
looser settings took 37 s against 65 s.

ngspice also cuts trtol from 7 to 1 in any deck that holds XSPICE devices, which here are only the
logic's bridges, d_cosim and the bench clock, and `.option trtol` cannot undo it. `set xtrtol=7` in
`[spice]` puts it back. On its own it took the offset bench at tt from 410 to 169 CPU seconds, and
it moved the level at tt by less than 0.0004 dB and the offsets by less than 0.3 uV (decks and
circuits of 2ee0195).

Other deck changes of the same runs, each compared with the old deck at tt and ss_cold (ff_hot
for offset, level, los and rect): the clock stops at 0.77 ms, the level bench holds each amplitude
for 300 us before its window, the los bench stops once LOS has risen on its falling ramp, the
offset bench took steps of up to 250 ns once its inputs are DC or a slow ramp (125 ns since the
clock became a raised cosine, see the design failures), the gain bench
removes the DC before its correlation (which lets it use 1/200 of a period as its step, now 1/100), and the
rect bench uses 1/250 of a period at 500 kHz. The largest shifts were 0.0035 dB in the level (6 mV,
ss_cold), 0.0004 dB in the LOS thresholds, 0.04 us in the LOS times, 2 uV in the offsets, 0.004 dB
in the gain at 500 kHz (the old figure was low because of the DC), and 0.0065 mV in the 500 kHz
dead shift. Over 38 old and new run pairs the CPU time fell from 15,481 s to 5,834 s.

## Time steps at the band edge and in the trim bench

The level bench holds its 3 mV tone at 500 kHz for 250 us with the same 100 ns step limit as the
rest of the run, which is 20 points a period. Rerun up to the end of that window with a 20 ns
limit (tt, schematic with the extracted rectifier), err_3mv_500k_db moved from -0.2014 to
-0.1979 dB and the 100 kHz figures by less than 0.001 dB.

The trim bench holds each code for 300 us instead of 500 us and ramps the comparator over
+-20 mV instead of +-30 mV, at the same 0.3 mV/us and 50 ns step limit, which cut its CPU time by
about 45 %. The ranges moved by at most 0.002 mV at the three corners. The comparator's step at
one code moved by up to 0.03 mV (0.504 to 0.534 mV at ss_cold), and a run of the new bench with a
10 ns limit read 0.516 mV there, so the step carries about 0.02 mV of time-step error at 50 ns.
The ranges, which the rows judge, are differences of trips 16 mV apart and do not show it. The
step limit is now 100 ns. At tt the comparator's range moved by 12 uV, its step by 16 uV and the
rectifier's figures not at all. The gain bench at 1/100 of a period moved the gain at 500 kHz by
0.0003 dB and the others not at all (tt, from the CI run of d5566b8's decks).

## Clock and calibration

The calibration takes 704 cycles of the 1 MHz clock after the reset synchroniser has released
(two cycles). A2 gets six trials of 64 cycles, the comparator six of 32 and the blanking 128, so
READY rises at about 0.76 ms in every chain bench (RST_N is released at 50 us). The chain benches
stop CLK after 750 cycles (0.77 ms), about 14 us after READY. The logic is idle from then on, and
LOS and the tap select need no clock, so the analog behaviour is unchanged. CLK is a digital node
(an XSPICE d_osc gated by a d_and) that reaches the logic's d_cosim directly, because each clock
edge through a kit buffer cost ngspice about 20 Newton iterations (see the design failures). In about
one run in six d_cosim prints "XSPICE time is behind vtime". ngspice then rejected a step that
ended on a clock edge after the logic had taken it, and backed up some 35 ns. Verilator cannot step
back, so the logic stays that far ahead until ngspice catches up. The signs it samples are settled
for microseconds around every edge, so it reads the same values either way. We did not look
further into it.

A2's trial was 128 cycles in the first landing. A scratch transient of the present A2 in its cal
state, stepped from 20 mV beyond the decision point to 0.1 mV on the other side, took at most
41.4 us to cross (tt, high to low; 39.8 us at ss_cold, 34.7 us at ff_hot), and the synchroniser
adds two cycles, so 64 cycles leave about 20 us. The comparator settles in a few microseconds and
keeps 29 of its 32 cycles before the synchronised sign is taken. The blanking only has to cover
LEVEL's decay after A2's last trial, which may have charged Cf towards 1 V through MF, and the
comparator's search and the blanking together give it 320 us. That is 8.4 time constants at tt
but only about 6.4 at ss_cold, where the assert times put tau near 50 us. From the 0.6 V that a
trial can leave on Cf, 6.4 time constants still bring LEVEL - VREF to about 1 mV at READY, far
below the 27 mV assert threshold, and the level bench's first window opens 264 us after READY.

## Crossings

`make crossings` runs each block's shortest bench at the five crossings of
`benches/crossings.toml`, on the schematic without mismatch. A1's and A2's block benches ran
there first, one at a time with `signoff sim`:

| Crossing | gain at 50 / 100 / 500 kHz (dB) | pm_gain (deg) | pm_rect (deg) | pm_clamp (deg) | A2 step / range (mV) | a2_offset sigma, 20 samples (mV) |
|---|---|---|---|---|---|---|
| ss_cold_low | 19.852 / 19.981 / 19.987 | 90.95 | 65.0 | 67.5 | 0.503 / 15.83 | 2.72 |
| ff_lowv_hot_low | 19.882 / 19.983 / 19.971 | 80.68 | 61.8 | 64.5 | 0.499 / 15.71 | 2.59 |
| ff_lowv_hot_high | 19.968 / 19.998 / 19.85 | 98.09 | 72.2 | 80.0 | 0.516 / 16.27 | 2.76 |
| ss_hot_high | 19.967 / 20.004 / 19.895 | 101.13 | 71.1 | 75.4 | 0.526 / 16.57 | 2.74 |
| ff_hot_high | 19.97 / 20.00 / 19.854 | 98.10 | 72.9 | 76.8 | 0.560 / 17.67 | 2.84 |

The a2_offset sigmas were run just before the last change of XRLV and the clamp. The clamp holds
at 200 mV at every crossing. The comparator's step reads 0.413 mV at ss_cold_low and 0.627 mV at
the two ff crossings with high passives, just outside the 0.42 to 0.62 mV of the trim budget.

The level, offset and trim_drift benches ran at the crossings on a clean clone of commit 80e6f6e
(`make crossings CROSSING_BENCHES="level offset trim_drift" JOBS=2`), schematic with estimated
wire loads, one nominal run each:

| Crossing | level error at 2 / 3 / 6 / 10 / 20 mV (dB) | residual rect / comp (mV) | drift rect / comp (mV) |
|---|---|---|---|
| ss_cold_low | +0.085 / +0.046 / +0.008 / -0.007 / -0.018 | 0.273 / 0.142 | 0.241 / 0.157 |
| ff_lowv_hot_low | -0.091 / -0.087 / -0.068 / -0.055 / -0.045 | 0.189 / 0.120 | 0.208 / 0.696 |
| ff_lowv_hot_high | -0.013 / -0.041 / -0.046 / -0.038 / -0.029 | 0.167 / 0.021 | 0.203 / 0.642 |
| ss_hot_high | +0.222 / +0.129 / +0.048 / +0.024 / +0.007 | 0.247 / 0.081 | 0.247 / 0.177 |
| ff_hot_high | +0.024 / -0.017 / -0.036 / -0.031 / -0.026 | 0.134 / 0.168 | 0.208 / 0.790 |

Every level and residual holds its row's limit. The comparator's drift at ff_hot_high, 0.790 mV,
missed the 0.75 mV of comp_drift, and the two ff crossings at 1.62 V came close. Its mirror was
then widened (doc/failures.md), and trim_drift and trim ran again at the five crossings
(schematic, nominal):

| Crossing | comp drift (mV) | comp step (mV) | comp range (mV) |
|---|---|---|---|
| ss_cold_low | 0.164 | 0.404 | 12.86 |
| ff_lowv_hot_low | 0.147 | 0.553 | 17.46 |
| ff_lowv_hot_high | 0.166 | 0.599 | 18.88 |
| ss_hot_high | 0.183 | 0.548 | 17.36 |
| ff_hot_high | 0.141 | 0.594 | 18.89 |

The rectifier's figures did not move. The comparator's step at ss_cold_low, 0.404 mV, lies just
under the 0.42 mV of the trim budget, while its range still holds comp_trim_range's 12 mV. Longer
source resistors lift it there but push ff_hot_high over 0.62 mV, because res_high_po's
resistance rises with temperature, so no single length fits both ends. The level, offset and
LOS benches were not rerun at the crossings after this change, nor on the extracted rectifier.

## Level under mismatch

`make level-mismatch` ran the level bench at 3 mV over 20 mismatch seeds at tt on a clean clone of
80e6f6e (schematic). The error ranged from -0.153 to +0.125 dB (sigma 0.092 dB), and A1's output
offset from -2.84 to +2.07 mV (sigma 1.63 mV). Every seed lies inside 0.5 dB. The first landing's
15 seeds, before A1 was resized, spread from -0.18 to +0.44 dB with A1's offset at 5.75 mV sigma.

## Run time

A clean-clone run of `.ci/run` on commit 457dd23 (HOME empty, 8 cores) took 38 minutes 37 s and
290 CPU minutes (17,400 CPU seconds), rc 0, with SIGNOFF PASS on both configurations: 45 of 45
rows and 3 of 3 faults in the chain's. The digital bench clock took the offset bench at tt
(sample 1) from 71,530 to 19,398 Newton iterations, and its 18 runs summed 1921 s against 7009 s.
The benches' summed run times were los 2625 s, level 2191, offset 1921, trim_drift 1799, step
1157, chain 1053 and level_mismatch 925. The tone benches now cost most, at about 10 time points
and 3 iterations a microsecond of tone, and trim_drift's operating points did not change. An
earlier run of d5566b8 took 318 CPU minutes while other simulations shared the machine.

A clean-clone run of `.ci/run` on commit e2a48c9 (HOME empty, 8 cores) took 73 minutes and
530 CPU minutes, rc 0, with SIGNOFF PASS on both configurations: 38 of 38 rows and 3 of 3 faults
in the chain's, 3 rows, DRC, LVS, extraction and 1 fault in the rectifier's. The chain's benches
took 28,563 s summed over their runs (time from each deck's start to its log's end, 8 runs side by
side), of which offset 7009 (18 runs), los 4028, level 3775, chain 2412, level_mismatch 2260,
step 1861 and trim_drift 1785. The raised-cosine clock cut the offset bench's time points from
20,275 to 13,681 a run and the level bench's from 41,835 to 30,164, but the time a run took did
not fall: the benches that did not change (trim, gain, untrimmed, trim_drift) took 25 to 45 %
longer a run than in the run of 0b05932 below, so the machine was slower or busier, and the time a
point costs with eight runs side by side is about 40 % higher than with three. The aim of
30 minutes and 12,000 CPU seconds is not met. The calibration is still most of every chain run,
and 43 runs carry one.

A clean-clone run of `.ci/run` on commit 0b05932 (HOME empty, 8 cores) took 71 minutes and
533 CPU minutes, with rc 2: the rectifier's configuration ended SIGNOFF PASS, and the chain's
SIGNOFF FAIL on rect_drift alone (1.149 mV at ss_cold sample 5, now listed in signoff/pending).
Its other 39 rows and all 3 faults passed, among them level_3mv_500k (worst -0.293 dB),
clamp_phase_margin (55.6 deg at ff_hot) and comp_drift (0.408 mV). Every chain bench took about
twice its time of the run below (offset 7579 s against 2774 s), which has not been diagnosed.


A clean-clone run of `.ci/run` on commit bd83c38 took 1914 s (32 minutes) on 8 cores. The drawn
rectifier's configuration runs beside the whole chain's and took 352 s for its rect bench at
three corners. The chain's benches took 1655 s, or 12,623 CPU seconds, of which offset 2774
(18 runs), los 1450, level 1306, chain 1146, level_mismatch 1070 and model 1066. The run of
92863c9, before the bench changes under Solver settings, took 51 minutes. The los bench still
carries `minutes = 45` and comes first in the configuration.

## A fresh clone

`git clone` of commit 3a4a51d into an empty folder, then `make sim` alone, built the logic's
library, drew the rectifier and ran the chain at tt in 7 min 51 s: errors = 0, the function rows
and vref_current (0.038 uA) met.

## Definitions

| Figure | Definition |
|---|---|
| level err_Nmv_db | 20 log of the mean of LEVEL - VREF over 10 periods, after at least 300 us at that amplitude, over 6.3662 x Vpk |
| level err_3mv_500k_db | the same at 3 mV and 500 kHz, over 25 periods after 200 us at 500 kHz, which follow 400 us at 3 mV and 100 kHz |
| deassert_db, hysteresis_db | tone amplitude in dB re 6 mV peak where LOS falls on a 1.5 dB/ms rising ramp, and its difference from where LOS rises on the falling ramp. The filter's lag of about 0.06 dB each way is left in. |
| assert_us, deassert_us | time from the amplitude step to the LOS edge at VDD/2 |
| rect_mv | A2's residual, (OUT - VREF - (VREF - GOUT)) / 2 with GOUT 5 mV below VREF, read before READY once A2's search is over |
| comp_mv | the mean of THR - LEVEL where CMP rises on a 20 mV/ms ramp of LEVEL up across VTH and where it falls on a -20 mV/ms ramp down across the tap, in magnitude |
| rect_range_mv, comp_range_mv | half the offset span from code 0 to code 63, with HALF = 0 |
| comp_edges, comp_edges_fall | edges of CMP on the offset bench's rising ramp across VTH and on its falling ramp across the tap |
| phase_margin_deg (pm_clamp) | the clamp loop broken at CSENSE (Tian), MF off, input 30 and 200 mV above VREF, the worse point |
| dead_shift_mv | mean of abs(GOUT - VREF) less the mean of OUT - VREF, 100 kHz, the worse of 30 and 200 mV |
| total_ua | mean current from VDD over 100 us after READY, plus the 10 uA of IBIAS |
| vref_current_ua | the larger magnitude of the mean current through VREF's 1 kohm source, with the tone and in silence |
