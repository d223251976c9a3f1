# Design failures

Each entry is a fault we met while building Noosig, with its cause and the fix that stands.

## Calibration logic and its co-simulation

**The Verilator library came out as a hidden file.** ngspice's vlnggen names the library after
the first source that ends in `.v`. With only `.sv` sources it wrote `build/.so` and
`build/_obj_dir`. The Makefile now links the wrapper as `build/noosig_cal_cosim.v` and passes it
first.

**A failed library build looked like a success.** vlnggen ends with `quit`, so it exits 0 even
when Verilator fails. The Makefile checks that the library exists after the build.

**The codes were 0, not 32, during the supply ramp.** Verilator starts every signal at 0, so an
RST_N that is low from time zero has no falling edge, and the asynchronous reset only took effect
at the first clock edge. Building with `--x-initial-edge` applies the reset values at the first
evaluation.

**ngspice warned of an impossible output delay.** With `delay=1n` on the d_cosim model the
reset outputs were scheduled before the first time step. A delay of 10 ns removes the warning
without changing the results.

**A comparison in the control language wrote a file.** In a `let`, `>` is an output redirect,
so `let x = a > b` created a file and left x unset. Benches use `gt` and `lt`.

**LOS reported a tone when the IP was unbiased.** With 10 nA on IBIAS in place of 10 uA both
searches ran to a code limit and CAL_FAULT rose, and LEVEL - VREF then sat at 315 mV at tt and
153 mV at ss_cold in silence (7.8 mV at ff_hot), so LOS fell at READY and stayed low with or
without a tone (benches/cases/bias.sp, `--at ibias_ua=0.01`). LOS is now held high while
CAL_FAULT is high, and the same case keeps LOS high from READY on at all three corners. The
logic bench checks LOS in its cases whose offsets lie beyond the trim range.

## Op-amps, gain stage and rectifier

**A standard PMOS pair could not sit at 0.4 V.** pfet_01v8 has a threshold of about 1.0 V
(1.15 V at ss_cold) at the lengths we use, so the pair had no headroom at VREF. Every PMOS in the
op-amp is pfet_01v8_lvt.

**The trim step moved with the pair's gm.** Moderate inversion alone gave a gm ratio of about 1.2
between ss_cold and tt, which would have put A2's step near 0.41 mV at ss_cold. A 1.2 kohm
res_high_po degeneration on each side of the pair holds the step within 0.455 to 0.531 mV.

**A2's PMOS cascode mirror fell into triode at ff_hot.** There the low-Vt PMOS has only 0.33 V of
Vsg, and a separately biased cascode left no room. A2's gain fell to 41 dB and its offset grew to
8 mV, which first looked like a 2 mV dead-time shift in the rect bench. The cascode gates are now
self-biased on a 7.5 kohm resistor, and the mirror and the output device share one density.

**A2 kept 0.25 mV of systematic offset at ss_cold.** The two NMOS cascode drains sat at different
voltages. A matched resistor in the output branch brings it to about 0.1 mV at every corner.

**The clamp replica starved its own sink.** At 40 times MF's turn-on density the replica's source
sat at 0.07 V, its sink collapsed and AOUT fell to 0 V. The replica now runs at twice MF's density
(W = 20 at 1 uA, against MF at W = 4), which keeps its source at 0.15 V or more.

**A clamp too close to turn-on let MF leak.** With a 0.23 V offset MF carried 3 to 8 nA while it
should have been off, and the output mean read 0.19 to 0.29 mV high at 30 mV and 100 kHz. The
offset is now 0.3 V (300 kohm at 1 uA), and the leakage about 0.1 nA.

**A1 lost 0.125 dB into the rectifier's input at ff_hot.** Its DC gain of about 60 dB against the
50 kohm load left an in-phase gain error. A1 now uses its own op-amp variant (opamp_gain), without
degeneration and with a doubled output stage.

**The gain bench drifted.** Charge left on Cin after the supply ramp moved through the measurement
window by up to 0.1 dB, and a step of T/200 biased the result by 0.02 dB. The bench sets Cin's
top plate with `.ic` and uses a step of T/1000.

**A2's folding sinks and mirror outweighed its pair.** With the pair degenerated for the trim
step, the sinks and the mirror set most of a 7.1 mV sigma. Sinks on 10.4 kohm source resistors
(0.25 V), 24 uA in place of 40, a mirror at L = 2 and a pair of W = 48, L = 1 bring it to 2.7 mV
over 20 seeds, without adding gate capacitance on the fast nodes.

**The trim step followed the pair's gm over temperature.** A code found at one end of the range
left up to 1.75 mV at the other. The DAC current now enters at the pair's sources, where the step
is 2 Iu Rs, and Iu comes from a loop that holds VREF across 400 kohm of res_high_po, so the step
is a resistor ratio. A2's residual after a trim at the other end is at most 0.60 mV.

**The clamp could settle with AOUT at VSS.** With the replica off, WREF rests on the offset drop,
and a drop near VREF let the operating point hold with AOUT low at 200 mV. The offset current is
now VREF over the reference resistor (a drop of 0.675 VREF at every corner), XMPO is long, and
XMD and XMJ are low-Vt so that XMC1 stays saturated at ff_hot.

**The clamp loop was short of phase margin.** XMJ at 3.5 times XMD, a 2 uA dead zone and a 12 kohm
zero resistor bring it to at least 62 degrees at 30 and 200 mV.

**A1's untrimmed offset reached GOUT.** A1 follows at DC, and its first cut had A2's sizes without
degeneration. Injecting 1 mV at each gate showed the sinks at 2.31 times the pair's weight and the
mirror at 0.83, for a sigma of 5.85 mV over 100 seeds. A pair of W = 128, L = 1, sinks of W = 20,
L = 4 on their own reference and a mirror of W = 40, L = 4 give 1.79 mV.

**The long mirror pushed A1's XMP10 to the edge of triode at ff_hot.** XMP11 at W = 20 now has the
mirror's Vsg at every corner, which leaves 0.069 V of margin.

**Raising A1's folding nodes starved its NMOS cascodes at ss_cold.** The cascode-bias diode at
L = 5 put XMN5 into triode. L = 4 leaves 0.068 V on the cascodes and 0.115 V on the sinks.

**The larger A1 pair cost phase margin.** Its gates load the summing node with about 0.35 pF, and
with the old 20 fF lead the margin fell to 56.7 degrees at ff_hot. A 34 fF lead restores 80.9.

**Mismatch samples move when the netlist changes.** Adding the MIM arrays, which draw their own
mismatch, changed which draw each transistor gets for a seed. The same A1 read 1.24 and 1.79 mV of
sigma over seeds 1 to 100 in the two netlists, so offsets are judged over at least 100 seeds and
against the kit's coefficients.

**The dead time cost too much at 500 kHz.** The extracted rectifier's shift at 500 kHz was
1.42 mV at ss_cold, -0.67 dB against the 19.1 mV mean at 3 mV. A smaller Miller capacitor
(0.53 to 0.41 pF) with a tighter clamp (XROFF 220 k) cut it to 0.74 mV, but the extracted pm_rect
fell to 55.5 deg and pm_clamp to 48.7 deg at ff_hot, and MF leaked 3.7 nA in the positive half, which
took the 100 kHz shift to -0.47 mV. Both were reverted. A2 now carries a recovery boost that pulls
the Miller node down while GOUT is below VREF and MF is still off, and a gate on the clamp
replica's source empties it before MF conducts, so the boost never acts inside the closed loop.
The first cuts failed in four ways. With the boost on INN and a fixed sink as its dead zone it
never turned on, because the threshold came to more than 25 mV in moderate inversion. A gate
tapped from the middle of XROFF sat only 50 to 70 mV below VREF at rest and leaked. A low-Vt
diode on the boost node let its 1.1x mirror fall into triode at ff_hot, so the boost ran in the
positive half (-0.77 mV at 100 kHz, schematic). A strong boost (8 uA tail, 12x mirror) looked
right on the schematic but overshot on the extracted netlist, where the wiring slows the gate
(-4.9 mV at ss_cold with 200 mV). The boost kept is a 4 uA pair with a 10x mirror and a gate
pair at 3.6x, and the extracted shift at 500 kHz reads 0.78, 0.32 and 0.56 mV at tt, ss_cold and
ff_hot (rect bench of the helper runs). The boost's load on WREP and the Miller node took
pm_clamp at ff_hot from 60.5 to 54.7 deg, and a smaller XMQ1 with XMBJ drawn next to XMJ brought
it back to 55.6 deg, which leaves almost no margin.

**A2's trimmed offset drifted with its mirror's mismatch.** Once rect_drift ran at every corner,
the extracted rectifier read 0.90 mV at tt and 1.149 mV at ss_cold in sample 5, which trims to
code 44. A gate offset of 5 mV put on one device at a time (schematic, tt models, no mismatch)
moved the offset read at -40 and 85 C by 5.00 mV at both ends for the input pair, but by -3.56 and
-3.20 mV for the PMOS mirror and by 2.94 and 3.13 mV for a folding sink. The mirror's weight at the
input is gm7 (Rs + 1/gm1), which fell by 10 % from -40 to 85 C, and with the low-Vt mirror's
2.4 mV of Vt sigma that was about 0.17 mV of drift for each sigma of XMP7, the largest share. The
clamp, the boost and the DAC reference loop moved the offset by less than 1 uV.

The mirror now sits on source resistors, which turns its weight into a ratio with XRS1. Four
attempts, the last three on the drawn and extracted rectifier (every layout change gives new
mismatch draws, so only the worst figures compare):

| Attempt | rect_drift worst | Other result |
|---|---|---|
| pair bodies tied to their sources (schematic) | not run | the step still drifted 4.2 %, not kept |
| mirror W = 10, L = 1 on 10 k | 0.763 mV (ss_cold sample 6) | XMN6 in triode at -40 C (0.063 V across it) |
| mirror W = 16, L = 1 on 8 k | 0.591 mV (ss_cold sample 3) | rect_dead_shift 0.515 mV at ff_hot, over 0.35 |
| mirror W = 12, L = 1 on 9 k (kept) | 0.534 mV (ss_cold sample 4) | dead shift 0.259 mV, rectifier configuration SIGNOFF PASS |

With the kept sizes the helper's runs also read comp_drift 0.331 mV, rect_native_sigma 2.75 mV at
ss_cold (20 samples), rect_trim_range 16.38 mV, pm_rect 68.5 deg and pm_clamp 55.61 deg at ff_hot
(no worse, still thin), and a 500 kHz dead shift of 0.815, 0.299 and 0.677 mV at tt, ss_cold and
ff_hot. The trim step itself still grows by about 4 % from -40 to 85 C (21 uV a code at tt). About
0.85 % is the VX loop's offset, 1.5 % channel-length modulation in the XMV6 to XMV9 mirrors, whose
drains differ by up to 0.5 V, and the rest is likely in the DAC copy. A sample 14 codes from mid
loses about 0.27 mV to it. Longer or cascoded reference mirrors are the next step.

## Trim DACs, comparator and ladder

**DAC units lost their headroom at ss_cold.** Standard-Vt steering switches with their body at
VDD needed 1.07 to 1.21 V, which left the MSB's units 0.41 V, at the edge of saturation. The
switches are low-Vt.

**Multi-finger DAC bits were wrong at the corners.** Building bit i as one device of 2^i fingers
cut the simulation time, but the kit's ss and ff corners scale a multi-finger device differently
from its single fingers (a 32-finger device carried 35.1 single fingers' current at ss_cold and
30.4 at ff_hot). That gave 10 to 14 % of DNL at mid-code. Every unit is again its own instance.

**The mid-code step was 5 % short.** With one switch size for every bit, the MSB's switch ran at
32 times the LSB's density, its source sat lower, and the units' output conductance did the rest.
Each switch's width now follows its bit's current, and the step at mid-code is within 1 %.

**The comparator pair had no headroom at ss_cold.** A standard-Vt PMOS pair needs 1.2 V of Vsg
there, and 0.6 V plus 1.2 V is more than 1.62 V. The pair is low-Vt with its well on the tail.

**The comparator pair fell into triode at ff_hot.** The low-Vt pair's sources sat at 0.91 V while
a W = 4, L = 4 mirror held the drains at 0.8 to 0.97 V, which gave 10 mV of systematic offset and
a step of 0.81 mV. The mirror and second stage are now W = 16, L = 4.

**The comparator's trim step drifted with temperature.** Without degeneration the pair's gm moved
by a factor of 1.33 to 1.40 from ss_cold to ff_hot. A 2.35 kohm source resistor on each side
holds the step within 0.45 to 0.56 mV.

**The comparator's IB pin sat too low for the bias sink.** A standard-Vt diode held it at 0.35 V at
ss_cold. A low-Vt W = 20, L = 2 diode keeps it at 0.78 V.

**The first bias block gave the DACs 10 uA.** The DACs take Iu = IREF/20, so 10 uA made the steps
20 times too large. IBRD is now 0.77 uA and IBCD 0.5 uA, both made of the bias block's own
finger so that they follow IBIAS.

**A 1:20 mirror of unlike fingers was 17 % short.** A W = 2 output against a W = 10 reference gave
0.41 uA for 0.5 uA at tt and 0.39 uA at ss_cold. Every bias branch is now built from one W = 2,
L = 8 finger.

## Benches

**The first chain run did not finish in 30 minutes.** A free-running 1 MHz clock through kit
cells costs about 50 time steps a microsecond whatever the tone does. The benches now stop CLK
after READY, when the logic is idle, and run with KLU and reltol = 3e-3.

**Trip points came out quantised.** With a 200 ns maximum step the comparator's trip points fell on
a 0.04 mV grid. The trim bench limits the step to 50 ns during its ramps.

**A2's native offset is wider than its trim range.** The offset bench at ss_cold left 4.08 mV in
one of six samples, because the search ended at a code limit. A DC run of the op-amp alone over
12 seeds at tt gave a sigma of 8.2 mV and offsets up to 14 mV, against a trim range of 14.4 mV at
ss_cold. Injecting 1 mV at each gate showed that the folding sinks weigh 2.9 times the input pair
and the PMOS mirror about 1. Lengthening the sinks to L = 4 (with the cascode bias raised to keep
them saturated) only brought the sigma to 6.7 mV, so the rest comes from the pair and the mirror
too. Mismatch runs of single device pairs put the sigma of the gate-source difference at 3.9 mV
for the pair, about 3 mV for the mirror and 1.3 mV for the sinks. Quadrupling the area of all
three (pair W = 48, L = 1; mirror W = 20, L = 2; sinks at L = 4 with the cascode bias raised)
brought the op-amp's sigma to 3.6 mV over the same 12 seeds, but the larger gates cost phase
margin: the main loop fell to 48 degrees at ff_hot and the clamp loop to 29. That sizing was not
kept. The row stays open, and the next step is that sizing with the compensation retuned, or
resistive degeneration of the sinks and the mirror, which costs area but no gate capacitance.

**The clamp loop is short of phase margin.** With MF off the clamp closes its own loop through
A2's second stage. Broken at the replica's gate, it crosses over at 25 to 35 MHz with 46.4
degrees at tt, 56.3 at ss_cold and 40.9 at ff_hot for an input 30 mV above VREF. With 200 mV at
ff_hot the loop gain stays near -37 dB, which means the clamp no longer holds the Miller node
there. Halving the clamp mirror (XMJ at 4 times XMD) raised the margin at 30 mV to 72 to 85
degrees, but the clamp then let go at 200 mV at every corner, so that change was not kept. This
is not fixed yet.

**The comparator's offset drifts with temperature at ff.** Without mismatch its residual at
ff_hot is -0.74 mV after a cold trim and +1.09 mV after a hot one, because at 85 C its pair sits
only 34 mV from triode. Three attempts are recorded. The first landing's comparator read 1.75 mV
at tt from a step that drifted by about 26 %. A temperature-shaped DAC reference gave 0.46, 0.63
and 1.22 mV but moved the step with the resistor corner (a 10.5 mV range at ss_cold_low), so it
was withdrawn. The present design gave 0.60, 0.65 and 1.21 mV in that run. The CI run of 76e0b49, after the
gain stage's MIM arrays had changed which mismatch draw each device gets, read at most 0.60 mV
(tt) over its 18 samples, so the row is met, but the comparator's own drift at ff is still there
and leaves little margin.

**The comparator's drift missed at the ff, 1.98 V, 85 C crossing with high passives.** The
crossing run of 80e6f6e read 0.790 mV without mismatch (0.70 and 0.64 mV at the two 1.62 V ff
crossings). With the codes held, the mid-code offset moved from -0.13 mV at -40 C to -1.10 mV at
85 C while the step stayed near 0.5 mV, so it was systematic offset and not the step. At 85 C the
pair sat 36 mV from triode, its output resistance fell, and the first stage's gain dropped from
about 37 to 7. The second stage needs about 7.6 mV between MO and MD at the trip, and at a gain
of 7 that is 1 mV at the input. The mirror XM3/XM4 (and the second-stage units) went from 16 to
48 um at L = 4, which lowers its Vgs and gives the pair 112 mV of room at 85 C. The crossing now
reads 0.141 mV and every crossing lies under 0.19 mV. The cost is three times the gate capacitance
on MD and MO, which delays the trip by 1 to 2 us on the trim bench's ramp, and the row's worst
mismatch sample went from 0.60 to 0.71 mV (ss_cold sample 4, one code further from mid-scale).

**A comparator trim ended 5.4 mV off, and its drift returned, once the rectifier was extracted.**
The CI run of 92863c9 read comp_offset 5.43 mV at ff_hot sample 4 and comp_drift 1.39 mV at tt
sample 5. The extracted rectifier changed the order of the devices, and so which mismatch draw each
of the comparator's devices gets, and these draws found two faults. In the drift sample the
comparator trims to code 21, eleven codes from mid-scale, and its step (Iu from IBIAS over the
degenerated pair's gm) moves by about 0.1 mV a code between -40 and 85 C. The widened mirror of the
drift mend made the comparator slower, which may bear on the failed trim; that sample was not
diagnosed. The fix to try next is the one A2 already has: inject the DAC at the pair's sources,
with Iu taken from the VREF-to-resistor loop, so that the step is a resistor ratio times VREF.

**The 5.4 mV trim was a misread, and it hid LOS chatter.** Rerunning the failing deck of 92863c9
with the saved codes showed a correct trim (code 28), with LEVEL within 0.1 mV of THR when CMP
first rose. The offset bench read THR at the instant of the edge, and at that instant the ladder's
select switches had kicked THR up by 5 to 18 mV. The kick was also a real fault. On the 20 mV/ms
ramp OUT2 crawls through the inverter's threshold, the kick pushed it back, and CMP and LOS toggled
about 1500 times in 8 us before LEVEL was clear of THR. A bench of the comparator, ladder and
output cells alone showed it at ff_hot and tt (2039 edges with the redesigned comparator). The
comparator's first inverter is now a Schmitt trigger with 0.29 V of hysteresis at OUT2, and THR
carries 2 pF, which cuts the kick to about 1 mV. The same bench then gave a single edge in both
directions at tt, ss_cold and ff_hot. The offset bench now reads THR over the 10 us before the
edge and counts the comparator's edges on its ramp (row comp_single_edge).

**The comparator's trim step now comes from a resistor ratio.** Its DAC enters at the pair's
sources, across 5 kohm, with Iu = VREF/(20 x 400 kohm) from a loop of its own, as in A2. The step
reads 0.510 mV at -40 C and 0.525 mV at 85 C (tt), and the range 16.27 to 16.62 mV over the three
corners. With six samples at tt the drift row reads 0.70 mV at most (sample 4, trimmed nine codes
from mid-scale). Most of what is left is the native offset's own drift, so the row is met with
little margin.

**The drift rows ran at tt only.** rect_drift and comp_drift gave samples but no corners, and a
row with samples and no corners runs at the typical corner alone, so CI never read the
comparator's drift at ss_cold or ff_hot. Run there with six samples each, the comparator of
c2c84a1 read 0.570 mV at ss_cold and 0.997 mV at ff_hot (sample 4), which misses the 0.75 mV row.
Both rows now run at every corner.

**What was left of the comparator's drift.** Each pair branch carries its 10 uA share of the tail
plus about 1.6 uA of the DAC's current, and the second stage's two IB copies did not, so MO sat 7
to 12 mV below MD at the trip. That offset moved by -0.17 mV at tt and -0.42 mV at ff_hot between
-40 and 85 C, the largest term. The undegenerated mirror's weight at the input (its gm over the
pair's Gm) also moved, from 2.51 at -40 C to 2.27 at 85 C. A top-up current gated from the DAC
reference line did not track (a wide device carried 0.37 to 0.99 uA against 3 uA, and short ones
varied by 30 %), so the top-up (XMU) comes from IB. The mirror and the second stage are now
low-Vt devices on res_high_po source resistors whose gm R matches the pair's, so the weight is
close to Rs/Rm (1.30 at both ends). A second stage of two degenerated units took 15.1 us to
decide 0.1 mV at ss_cold, so it is one unit (8.5 us). The pair went to W = 80, L = 2, which
halves its Vt mismatch and keeps the codes between 26 and 38. The drift row then read 0.177,
0.191 and 0.263 mV at tt, ss_cold and ff_hot (six samples each, schematic comparator). The step
still moves by about 3.7 % from -40 to 85 C, from the reference mirrors, the pair's gds and the
DAC itself, which costs at most about 0.1 mV with codes near mid-scale.

**A fault patch broke on a resized neighbour.** tests/faults/comp_dac_swapped.patch carried the
comparator mirror's old sizes as context, so it no longer applied after the mirror was widened, and
the fault check failed to run. Its context now holds only the lines next to the DAC instance.

**The offset and trim benches had no operating point.** Neither drives a tone, so the tone
network of benches/inc/supplies.inc (200 ohm to IN, 1 pF to ground) was left with a floating
node. ngspice reported a singular matrix at IN, gmin and source stepping failed, and the run went
on from its transient fallback, which can leave a latch or the Schmitt output half set. Both
benches now ground the tone source, and the operating point converges at once at tt, ss_cold and
ff_hot. The figures did not move: rect_mv by at most 0.1 uV in six samples at tt, and the trim
ranges and steps not at all.

**A late calibration still printed passing figures.** The level, step, los, idd and offset
benches echoed "calibration did not end" when READY was low at their check, and then printed
figures measured on an untrimmed chain, which could pass their rows. Each now sets its figures to
values outside its rows (99 dB, 9999 us, 9999 uA, 99 mV and -1 edges) when READY is late. A step
bench with the clock stopped after 400 cycles (`--at nclk=400`, tt) printed 9999 for both times,
and signoff judged both rows not measured, because the LOS edges they time never came.

**The comparator's residual read a one-sided trip.** The offset bench took comp_mv from the first
rise of CMP on a 20 mV/ms ramp. The comparator's delay and its Schmitt output shift that trip one
way, so a positive residual read small and a negative one large. A static trip found by bisection
had been +0.231 mV at tt against +0.331 mV on the ramp (comparator at code 32). The bench now
ramps LEVEL back down across the tap after the rise and takes the mean of the two trips. In six
samples at tt the falling trip read 0.142 to 0.155 mV above the rising one, and the worst
residual moved from 0.235 mV (sample 4, one-sided) to 0.231 mV (sample 5).

**`make sim` failed in a fresh clone.** The chain simulates the drawn rectifier, but the sim target
did not draw it, so signoff stopped on the missing GDS. sim, cases, crossings and level-mismatch
now depend on the layout target.

**CI time doubled and the recovery boost was suspected.** The clean-clone run of 0b05932 took
71 minutes against 27 for c2c84a1. The step bench at tt, three runs side by side, took 387 s with
the current blocks, 378 s with the rectifier before the boost and 402 s with the comparator
before its redesign, so neither block is the cause. Eight runs side by side, c2c84a1 took 483 to
507 s and the current design 537 to 555 s, and the offset bench at tt 352 against 392 s a run.
The designs cost about a tenth more a run. The rest came from longer benches (the offset bench's
falling ramp, the level bench's 500 kHz step, three times the drift runs) and from the machine
itself: the same run takes about 40 % more CPU time when all eight cores run ngspice.

**The chain benches spent most of their time on the clock's corners.** ngspice's statistics for
the step bench at tt gave 27,900 of its 36,700 time points before 0.78 ms, while the clock ran.
The clock source was a PULSE with 50 ns edges. At each of its four corners a period ngspice
restarts from a step near 1 ns and doubles it back to 100 ns, which came to about 37 points a
period. The source is now a raised cosine, which has no corners, squared by the same kit buffer,
and the calibration takes about 11 points a period. Under the same load the step bench at tt fell
from 512 to 369 s of analysis time (27,926 to 16,036 points) with the sawtooth of the first try
below, which has no breakpoints either. With the cosine the level bench at tt fell from 41,835 to
29,974 points, and the CI run of e2a48c9 gave the step bench 16,079 points a run. A first try wrote a triangle as a PULSE with zero pulse width. ngspice reads a zero
width as its default, the stop time, so the source was a sawtooth, and in the offset bench, whose
step could grow to 250 ns, every time point fell where the buffer's output was high and the logic
stopped after three trials. The offset bench now holds its step to 125 ns. The level, los and
offset figures at tt moved by at most 0.0006 dB and 1.3 uV against the old clock.

**The calibration still cost most of every chain run after the cosine clock.** Newton
iterations, not time points, were the cost. The offset bench at tt (sample 1) took 71,530
iterations over 13,642 points, 54,097 of them before 0.78 ms (8.4 a point) against 2.4 a point
afterwards, and 2.0 a point with the clock held. In a deck of two kit buffers alone, any source
edge into the first buffer (the cosine, a PULSE or a steep tanh) cost about 17 more iterations,
spread over the five points that follow it. Neither reltol, abstol, vntol, bypass, itl4, gear nor
a smaller step changed that much. CLK is now a digital node from a gated d_osc that reaches the
logic's d_cosim directly, and the kit buffer at the logic's clock input is gone, since the flow's
clock tree takes that place. The same offset run took 19,398 iterations and 85 s against 229 s,
with its step limit back at 250 ns. The calibration's last A2 decision in that sample went the
other way, so rect_mv read 0.253 against 0.103 mV and comp_mv 0.162 against 0.103 mV. Over the
six samples at tt rect_mv spans 0.009 to 0.253 mV and comp_mv 0.028 to 0.184 mV, and the los
bench at tt gave the same deassert point to 0.0001 dB.

**A longer time step lost the band edge.** A 125 ns step limit in every chain bench would have cut
the tone's stretches by a fifth, but the level at 3 mV and 500 kHz moved from -0.210 to -0.325 dB
at tt, so the chain benches keep the 100 ns limit.

**Other run-time cuts that moved figures.** Each was tried on one CI deck at tt and dropped.
ngspice's device bypass cut the offset bench's load time by a quarter but moved the level rows by
up to 0.03 dB (3 mV at 500 kHz, -0.198 to -0.168 dB). A 250 ns step in the los bench moved the
deassert point from 0.044 to 0.164 dB. Reading the untrimmed bench at 0.3 to 0.4 ms instead of
0.5 to 0.6 ms moved its level from -0.31 to +0.51 dB, so that bench's LEVEL is still settling
when it reads it, and its stretch row should be read with that in mind.

## Layout

**TAIL was shorted to CTAIL in the first layout.** The ties of two rings in one row left at the
same height, so one group's metal 2 ran through the other's via. Each group's tie now leaves at
its own height.

**LU.3 in the DAC array.** A ring around the edge alone left p-diffusion more than 15 um from an
n-tap in the middle of a 190 um array. An n-tap strip now crosses the array between every two
rows of units.

**Smaller DRC faults.** Resistors under 0.84 um apart (rpm.2) got a 1 um gap, contact pitches
that rounded to 0.165 um gaps were made exact, and overlapping via1s of one net from two rows
(via.1a) were replaced by a short metal-1 jog.

**Device probes and the extracted netlist.** pm_rect, pm_clamp and the DAC reference bench read
device currents (@m.xdut.xmf...[id]), and extraction renumbers the devices, so these benches
failed on the extracted rectifier with "no such device". pm_rect now reads the follower's
current as the current through its loop-break source, pm_clamp the leakage from OUT - GOUT across
the resistor pair, and dac_ref the reference loop from V(VX).

**The estimated wire loads were 5 to 40 times too low on A2's inner nets.** The extracted core
carries 110 fF on MILLER (estimate 5), 166 fF on TAIL (3), about 50 fF on each folding node (5) and
120 fF on each trim node (23), and rect_phase_margin fell from 66.0 to 45.6 deg at ff_hot on the
first drawing. Moving the lead and compensation capacitors into the resistor row, ordering the
resistor terminals so that the loop's nets stay local, and giving A2's nets the nearest spines
brought it to 47.5 deg. Removing the extracted capacitance one net group at a time showed the
cost spread over many nets (PX and PXB 4.8 deg, INN and MID 3.1, the folding nodes 2.7, TAIL 2.1),
with no single wire to shorten, and the clamp loop had fallen to 39.7 deg at ff_hot as well. A2's
compensation was retuned instead: XCC from 0.42 to 0.53 pF (16 by 16 um) and XRZ from 12 to 20 k.
On the extracted core this gives 77.5 / 84.6 / 68.0 deg for the main loop and 69.1 / 72.5 / 60.5
deg for the clamp (tt / ss_cold / ff_hot, nominal). A zero resistor of 24 k with the old capacitor
left the clamp at 53.8 deg at ff_hot, and above about 20 k the clamp loop, crossing near 60 MHz
with the clamp fully on, loses its margin at ss_cold (2 deg at 30 k). The larger capacitor slows
A2, so the dead shift at ss_cold rose to 0.330 mV against 0.35 mV, which is now the tightest
figure of the rectifier.

## Logic flow

**The LOS path budget was swamped by the output delay.** `set_max_delay 5 -from comp_sign -to los`
showed -195 ns of slack, because OpenSTA subtracts the port's 200 ns output delay from a max
delay. The bound is now the output delay plus the 5 ns LOS budget.

**An input delay on the asynchronous signs counted against their bound.** rect_sign and
comp_sign get an input delay of 0, and their max delay alone bounds them.

**Clean reports are empty files.** The router's DRC report and the antenna report are empty on a
clean run, so counting their lines proves nothing. The antenna count is read from the routing log,
and the DRC marker count is checked against the router's own last count, so a stale report fails.

**The flow wrote outside the build.** Its image step writes to /tmp/runtime-root when
XDG_RUNTIME_DIR is unset, so the flow script points it inside build/flow.

**Reset removal needed repair at the fast corner.** With a minimum input delay of 0 on rst_n the
flow added two delay cells on it. The removal slack at the fast corner is then 0.39 ns.

**The flow broke under a parallel make.** Once `make test` ran both sign-off runs with -j2, the
jobserver reached the stock flow's Makefile through signoff and flow/run.sh, and it stopped at
"No rule to make target 2_1_floorplan.sdc" (clean-clone CI of b3703f8). run.sh now clears
MAKEFLAGS, so the flow runs as a make of its own.


## AGC

**The VREFB buffer's first cut drew 80 uA at tt and 114 uA at ff_hot.** Its class-AB resting
current was set by replicas that were narrower than one output finger and sat 1 V lower on their
drains, which doubled the PMOS side. Each replica is now one finger of the device it copies, at
the same length, and the output was shortened and the tail given more current for the same output
impedance. It draws 44 to 64 uA over the corners. The PMOS side still follows VDD, because a
cascode that fixed its drain left 0.15 V at ff_hot and raised the impedance to 78 ohm.

**MA cannot go from 10 Mohm to 100 kohm within 150 mV of VG.** That is two decades of current
in weak inversion, which take 132 mV at ss_cold, 167 mV at tt and 201 mV at ff_hot on MA alone.
The rest point sits 12 to 14 mV under the 10 Mohm point, so the attack starts 137 to 215 mV
below the 100 kohm point. The attack comparator covers that distance.

**The first closed loop hunted at 560 mV.** With every block in the chain and AGC_EN high, the
tone stepped from 10 to 560 mV at 0.9 ms and held for 600 us (tt, a chain deck that is
not committed). LEVEL - VREF averaged 195 mV over the last 100 us with 213 mV peak to peak,
VG 1.25 V, and GOUT reached 9 mV, so the loop had not settled at the knee. LOS still asserted
116 us after the tone stopped. The waveform shows a cycle of about 190 us between the two
comparators. Above 206 mV the attack charges CAGC at about 15 mV/us, so VG reaches 1.56 to
1.67 V within some 50 us, faster than the filter's 38 us lets LEVEL follow. LEVEL then falls
through the release threshold (about 106 mV), the release pulls VG down to 0.72 V, below its
rest point, and LEVEL rises to 300 mV again. The attack has to stop where MA starts to conduct,
since it is only meant to cross the dead zone of G2, and the release needs a threshold or a
blanking time that an attack's undershoot cannot reach. That is the fix to try next. With the
attack switched off in the same deck, the loop came down without overshoot: LEVEL - VREF read
511 mV 50 us after the step, 167 mV after 500 us and 154 mV after 550 us, VG settled at 1.20 V,
GOUT's lowest point was 0.133 V, and LOS asserted 80 us after the tone stopped. The linear
amplifier alone took about 500 us to come within 1 dB, against the 300 us of the step row, so an
attack is still needed, only one that stops before the knee.

**With the blocks in the chain, A2's calibration at ss_cold ended one code lower.** The chain
bench at ss_cold chose rectifier code 31 instead of 32 with AGC_EN low. The level bench (which
prints no codes) read -0.563 dB at 3 mV and 500 kHz against -0.334 dB without the blocks, and
0.05 to 0.37 dB lower at 100 kHz, most at 2 mV, which is the pattern of a shifted A2 offset. A2's
last decision at ss_cold is marginal, so the 500 kHz row has no margin for a change of search
result. The blocks stay out of the chain until that margin is restored.
