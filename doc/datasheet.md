# Noosig datasheet

Noosig is a trimmed pilot-tone signal-detect IP for SKY130. It takes a 50 to 500 kHz tone of a few
millivolts and gives an analog level, proportional to the tone's mean rectified amplitude, and a
loss-of-signal flag (LOS). After its power-up trim the level is accurate to 0.5 dB from 3 to 20 mV
peak. Bias current, references and clock come from the system.

```
          +--------------+    +----------------+    +-----------+
 IN ----->|  gain stage  |--->|   rectifier    |--->| smoothing |----+------------> LEVEL
          |  x10, AC in  |GOUT|  |x|, trim DAC | OUT|  Rf Cf    |    |
          +--------------+    +----------------+    +-----------+    |
                                      ^ cal                          v
          +--------------+            |                      +--------------+
 VTH ---->|  threshold   |----------------------------------->|  comparator  |
          |  ladder, tap |<-------------- tap select (LOS) ---|  trim DAC    |
          +--------------+                                   +--------------+
          +--------------+       trims, cal controls, signs          |
 CLK ---->| calibration  |<------------------------------------------+
 RST_N -->| logic (SAR)  |--------------------------------------------------> LOS, READY
          +--------------+
```

The gain stage amplifies the tone by 10 through an on-chip 100 pF input capacitor, so the tone's DC
level does not matter. The precision full-wave rectifier (one op-amp, two matched resistors and a
follower) folds the signal about VREF, and an RC filter of about 38 us takes its mean. LEVEL − VREF
is therefore 6.366 times the tone's peak amplitude. A comparator with a switched tap of a resistor
ladder compares LEVEL with the threshold and gives LOS with 3 dB of hysteresis. At power-up a
sequencer trims the offsets of the rectifier op-amp and the comparator with 6-bit DACs. Each DAC
enters at its pair's sources, and its unit current is VREF over an on-chip resistor, so the trim
step is a ratio of resistors times VREF and holds over temperature.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IN | input | tone, 50 to 500 kHz, 2 to 20 mV peak, AC coupled on chip |
| VREF | input | 0.4 V reference, gates and the ladder's foot, at most 0.2 uA drawn |
| VTH | input | deassert threshold, VREF + 6.366 x Vpk, from 19.1 to 127.3 mV above VREF (3 to 20 mV peak) |
| IBIAS | input | 10 uA into the IP |
| CLK | input | 1 MHz calibration clock, needed only until READY; it feeds only the logic |
| RST_N | input | power-on reset, active low, asynchronous assertion |
| LEVEL | output | VREF + 6.366 x Vpk, output resistance about 1 Mohm, load a gate and 2 pF |
| LOS | output | high while the tone is lost, from reset until READY, and while CAL_FAULT is high |
| READY | output | calibration ended and blanking over |
| CAL_FAULT | output | a trim ended at code 0 or 63 |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| VREF (source up to 1 kohm) | | 0.4 | | V |
| IBIAS | | 10 | | uA |
| Tone amplitude, peak | 2 | | 20 | mV |
| Tone frequency | 50 | | 500 | kHz |
| Tone source impedance | | 200 | | ohm |
| CLK frequency during calibration | | 1 | | MHz |
| Load on LEVEL, LOS, READY, CAL_FAULT | | 2 pF and a gate | | |

Every figure below was simulated with this source impedance and load.

## Calibration

RST_N low resets the sequencer at once. Its release is synchronised to CLK by two flip-flops.
The sequencer then trims A2, the rectifier op-amp, with its loop opened and its input on VREF:
six trials of 64 clock cycles, one a bit from the MSB. The comparator follows with both inputs on
VTH, six trials of 32 cycles. After a blanking time of 128 cycles, during which LEVEL recovers
from A2's trim, READY rises and LOS starts to follow the tone.

| Step | Cycles | Time at 1 MHz |
|---|---|---|
| reset synchroniser | 2 | 2 us |
| A2 search | 384 | 384 us |
| comparator search | 192 | 192 us |
| blanking | 128 | 128 us |
| total from the release of RST_N | 706 | about 0.71 ms |

In every chain bench RST_N is released at 50 us and READY rises at 0.756 ms. LOS is high from
reset until READY. The clock may stop once READY is high, since the logic is then idle and LOS
needs no clock. CAL_FAULT rises if either final code is 0 or 63, which means that the offset may
lie outside the trim range. The codes are held until the next reset. While CAL_FAULT is high LOS
stays high whatever the tone, because a trim at a code limit means that the detector may not be
working at all. A missing bias current is the common cause: with 10 nA in place of 10 uA on IBIAS
both searches run to a limit, and LEVEL then reads a 3 mV tone as 150 to 310 mV (see Cases). A
part whose own offset lies beyond a trim range reads as lost in the same way, which the
supervisory channel treats as a fault rather than as a false tone.

## Setting the threshold

The deassert threshold is set by VTH:

VTH − VREF = 6.366 × Vdeassert

where Vdeassert is the tone's peak amplitude at IN. While LOS is low the comparator sees a tap
at 0.708 of VTH − VREF, so LOS asserts 3 dB lower. For example, to clear LOS above 6 mV peak,
set VTH = 0.4 + 0.0382 = 0.4382 V. LOS then asserts when the tone falls below 4.25 mV peak. The
specification's threshold of 6 mV is the one that the benches run.

VTH drives a 1 Mohm ladder whose foot is VREF, so about 38 nA at the 6 mV setting flows from the
VTH source through the ladder into the VREF source. Both source resistances therefore subtract
from the threshold: the error is (R_VTH + R_VREF) / 1 Mohm of the setting, so 5 kohm in all
moves both thresholds by 0.04 dB (0.05 dB at the low resistor corner), and a 100 kohm divider on
VTH would move them by 10 %, about -0.9 dB. The benches drive both pins through 1 kohm. VTH − VREF
must stay between 19.1 and 127.3 mV, the settings for 3 and 20 mV peak. Below that the assert
threshold comes down towards the level in silence, which is set by A1's and A2's offsets, and
with VTH equal to VREF, LOS stays low in silence and with a tone alike.

## Performance

The figures come from the clean-clone CI run of commit 457dd23, where the rectifier core is its
extracted layout (capacitance only) and every other block a schematic with estimated wire loads.
The model's figures are marked. The README carries the whole table of both sign-off runs.

| Parameter | Condition | Worst over tt, ss_cold, ff_hot | Limit |
|---|---|---|---|
| Level error after trim | 3 mV peak, 100 kHz | +0.094 dB (ff_hot) | ±0.5 dB |
| Level error after trim | 6 / 10 / 20 mV peak | +0.044 / +0.037 / -0.017 dB | ±0.5 dB |
| Level error after trim | 3 mV peak, 500 kHz | -0.334 dB (ss_cold) | ±0.5 dB |
| Level error after trim | 2 mV peak | +0.185 dB (ff_hot) | ±0.5 dB, not binding |
| Level error under mismatch | 3 mV, 6 samples at tt | +0.129 dB | ±0.5 dB |
| Level error, no trim | 3 mV, 6 samples at tt | +3.45 dB | ±0.5 dB, not binding, missed |
| LOS deassert threshold | re 6 mV peak, 1.5 dB/ms ramp | +0.044 dB (tt) | ±1 dB |
| Hysteresis | | 2.97 to 3.09 dB | 2 to 4 dB |
| LOS assert time | 20 to 2 mV step | 107.4 us (ss_cold) | 150 us |
| LOS deassert time | 2 to 20 mV step | 14.0 us (ss_cold) | 50 us |
| A2 residual offset after trim | 6 samples a corner | 0.303 mV (ff_hot sample 6) | 0.75 mV |
| Comparator residual offset after trim | 6 samples a corner | 0.247 mV (ss_cold sample 1) | 0.75 mV |
| A2 residual, trim at one end of -40 to 85 C, read at the other | 6 samples a corner | 0.534 mV (ss_cold sample 4) | 0.75 mV |
| Comparator residual, the same | 6 samples a corner | 0.331 mV (ff_hot sample 1) | 0.75 mV |
| Supply current | tt, 20 mV tone, IBIAS included | 352 uA | 800 uA |
| Current drawn from VREF | | 0.042 uA | 0.2 uA |
| Model minus transistor level | 10 mV, 100 kHz (model) | -0.167 dB (ss_cold) | ±0.3 dB |

Every binding row is met. The level at 3 mV and 500 kHz at ss_cold is the row with the least
margin (0.166 dB left in this run, 0.116 dB in the run of e2a48c9), from A2's dead time at the
negative crossing. It also moves with A2's last trim decision at ss_cold, which is marginal: a
run that ended one code lower read -0.563 dB (see the design failures). The trimmed offsets still
drift by a few tenths of a millivolt over temperature, mostly from the trim step, which grows by
about 4 % from -40 to 85 C. The untrimmed level, a stretch row, read +3.45 dB against +1.19 dB in the run
of bd83c38, and the model's agreement -0.167 against -0.070 dB. Neither change has been analysed,
and the untrimmed bench's LEVEL is still settling in its window.
The mirror's new source resistors gave the drawn rectifier new mismatch draws and a new untrimmed
offset, which calibration takes out.

### Band edges

`make band` runs the whole chain after calibration with 3 and 10 mV peak at 50 and 500 kHz, one
run a corner, the rectifier extracted and the other blocks schematics (commit e7e84fc with the
raised-cosine bench clock). It is not part of CI. The error is the level's against (2/pi) of the
tone times the gain of 10.

| Tone | tt | ss_cold | ff_hot |
|---|---|---|---|
| 3 mV, 50 kHz | +0.054 dB | +0.062 dB | +0.068 dB |
| 3 mV, 500 kHz | -0.196 dB | -0.300 dB | -0.010 dB |
| 10 mV, 50 kHz | -0.035 dB | -0.015 dB | -0.079 dB |
| 10 mV, 500 kHz | -0.077 dB | -0.153 dB | -0.036 dB |

The loss at 500 kHz is A2's dead time at the negative crossing, which is longest at ss_cold and
counts most at the smallest tone.

![Level and level error against amplitude](level_vs_amplitude.png)

![Level error against frequency](level_vs_frequency.png)

![LOS on amplitude ramps](los_hysteresis.png)

![Step response of LEVEL and LOS](step_response.png)

The level and LOS plots are drawn by `make datasheet` from the figures of that run. The frequency
plot is the model's (parameters of the tt run). The step plot is the step bench's waveform at tt.

## Threshold and level spread (model)

The model in model/ takes its parameters from block simulations at each corner, inside the model
bench of the CI run of bd83c38, and draws 1000 sets of offsets, mismatch and noise with seed 130
(`python3 model/predict.py build/signoff/noosig/spec/model/CORNER/model_params.json`). Noise comes
from .noise of the blocks and is an estimate, because ngspice's devices are silent in transient.

| Figure (model) | tt | ss_cold | ff_hot |
|---|---|---|---|
| level at 3 mV, mean / sigma (dB) | -0.021 / 0.100 | -0.107 / 0.101 | -0.007 / 0.099 |
| level at 3 mV, min / max (dB) | -0.289 / +0.266 | -0.381 / +0.184 | -0.295 / +0.303 |
| level at 6 mV, sigma (dB) | 0.054 | 0.054 | 0.053 |
| level at 10 mV, sigma (dB) | 0.037 | 0.037 | 0.037 |
| deassert threshold, mean / sigma (dB re 6 mV) | +0.008 / 0.066 | +0.063 / 0.066 | +0.001 / 0.066 |
| assert threshold, mean / sigma (mV peak) | 4.256 / 0.044 | 4.288 / 0.045 | 4.248 / 0.043 |
| hysteresis, mean / sigma (dB) | 2.99 / 0.026 | 2.98 / 0.026 | 3.00 / 0.024 |
| false-LOS margin at the threshold (dB) | 0.78 | 0.73 | 0.79 |
| missed-LOS margin (dB) | 6.19 | 6.27 | 6.15 |

The false-LOS margin is the room between the worst draw's deassert threshold, plus three sigma of
noise, and 1 dB above 6 mV. The missed-LOS margin is the room between the worst assert threshold
and 2 mV.

Beside the transistor runs the model agrees on the level. At 3 mV and tt it gives a sigma of
0.100 dB, and the 20-seed transistor run of the level gave 0.092 dB (-0.153 to +0.125 dB, schematic
of 80e6f6e). The model draws A1's offset, A2's native offset and the trim residual from the
sigmas that those runs record, so this agreement is expected. On the thresholds the two differ.
The model assumes that every trim ends within half a step plus the decision error, and its
deassert sigma of 0.066 dB stands for a comparator residual of about 0.25 mV. The transistor
runs of the comparator's offset agree (at most 0.33 mV over 18 samples in the CI run of bd83c38).
The drift over temperature, up to 0.70 mV or about 0.15 dB at the threshold, is not in the model,
so its threshold spread holds for a trim at the operating temperature.

## Layout

The rectifier core (A2, the matched resistor pair, the follower, the trim DAC, the clamp, the
calibration switches and the lead and compensation capacitors) is drawn by layout/rectifier.py
with the kit's devices: 272.7 by 339.2 um (92,498 um2), 176 devices, 6.3 pF of extracted
wiring capacitance. It passes Magic's full rules and the kit's KLayout deck, and LVS with netgen.
The resistor pair is interdigitated with dummies at both ends, the input pair, mirrors and sinks
are interleaved with dummies, and the DAC units sit in an array with a dummy ring. The gain stage,
filter, ladder, comparator and bias are not drawn yet.

![Rectifier core](rectifier_layout.png)

## Cases outside the specification

The overload, silence and missing-clock cases ran with `make cases` (benches/cases/) on commit
80e6f6e, on the schematic with estimated wire loads, before the rectifier was drawn and before the
comparator was redesigned. The slow crossing ran on the present comparator and ladder. No row
judges them.

**Overload.** A 10 mV tone steps to 200 mV peak for 300 us and back. GOUT then swings rail to rail
(1.54 to 1.64 V peak to peak) and LEVEL − VREF reaches about 530 mV. LOS stays low throughout.

| Corner | LEVEL − VREF at 200 mV (mV) | recovery to within 0.5 dB (us) | level after, against before (dB) |
|---|---|---|---|
| tt | 531.3 | 244 | +0.004 |
| ss_cold | 533.3 | 285 | +0.018 |
| ff_hot | 523.1 | 199 | +0.000 |

The recovery is the filter's decay from 530 mV to 1.06 times the 10 mV level, about six time
constants. The input capacitor keeps no lasting shift.

**Silence.** With no tone LEVEL − VREF settles to 0.57 mV at tt (0.58 at ss_cold, 0.69 at ff_hot),
the rectified residual offset and MF's leakage. LOS asserts 39 us after a 10 mV tone stops (46 us
at ss_cold, 30 us at ff_hot).

**Slow crossing.** benches/cases/los_ramp.sp drives the filter from a source so that LEVEL moves
at 20 mV/ms, 5 mV past VTH and back 5 mV past the tap, with the comparator at mid-scale, the
ladder and LOS fed back through the logic's interface cells, and a 2 ns step limit. In three
mismatch samples at each of tt, ss_cold and ff_hot (circuits of 8ec80dc, schematic), LOS
changed exactly once each way, and the select switches lifted THR by at most 0.83, 0.44 and
1.28 mV. Before the comparator's Schmitt trigger and the 2 pF on THR, the same kind of ramp made
LOS toggle some two thousand times at the crossing.

**Missing bias.** benches/cases/bias.sp runs the calibration, 260 us of silence and then a 3 mV
tone with 10 nA on IBIAS in place of 10 uA (`make cases`, circuits of 3a4a51d, rectifier
extracted). The sequencer still runs on the clock and READY rises at 756 us, but both searches
end at a limit, so CAL_FAULT rises and LOS stays high throughout.

| Corner | CAL_FAULT | LOS after READY | LEVEL − VREF in silence (mV) | with 3 mV (mV) |
|---|---|---|---|---|
| tt | high | high | 315.1 | 307.0 |
| ss_cold | high | high | 153.0 | 146.2 |
| ff_hot | high | high | 7.8 | 7.8 |

Before LOS was tied to CAL_FAULT the same runs let LOS fall at READY at tt and ss_cold, in
silence, because LEVEL sat far above the threshold.

**Threshold at the ends of its range.** benches/cases/thresholds.sp sets VTH − VREF for a deassert
point of 3 and of 20 mV peak (`--at deassert_mv=3,20`), then runs silence, a tone 1.6 dB above
the deassert point and one 4.4 dB below it, 1.4 dB under the assert point (circuits of 3a4a51d,
rectifier extracted). At tt, ss_cold and ff_hot, with both settings, LOS stayed high in silence,
fell with the louder tone and rose with the quieter one. LEVEL − VREF in silence read 0.54 mV at
tt and ss_cold and 0.91 mV at ff_hot, far below the 13.5 mV assert threshold of the 3 mV setting.

**Missing clock.** With no CLK edge after RST_N is released, the sequencer never leaves reset:
READY stays low, LOS stays high and CAL_FAULT stays low (tt). The DACs sit at mid-scale, and
LEVEL still follows the tone untrimmed (63.85 mV for a 10 mV tone, 0.02 dB from ideal in this
nominal run without mismatch). The system must treat READY low as "no valid LOS".
