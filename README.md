# Noosig

Noosig is a trimmed pilot-tone signal-detect IP for SKY130. It takes a 50 to 500 kHz tone of a
few millivolts on the supervisory channel of an optical-link transceiver and gives an analog level,
proportional to the tone's mean rectified amplitude, and a loss-of-signal flag (LOS). After its
power-up trim the level is meant to be accurate to 0.5 dB from 3 to 20 mV peak. It runs from 1.62
to 1.98 V and -40 to 85 C, and the bias current, the two references and the clock come from the
system.

The chain is the classic carrier detector: an AC-coupled gain stage of x10, a precision full-wave
rectifier with one op-amp, two matched resistors and an nfet_01v8_lvt follower, an RC smoothing
filter of about 38 us, and a comparator whose hysteresis is a switched tap of a resistor ladder.
A SystemVerilog sequencer trims the rectifier op-amp and the comparator at power-up with 6-bit
offset DACs.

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

LEVEL − VREF is 6.366 times the tone's peak amplitude (2/pi times the gain of 10), so 3, 6, 10 and
20 mV peak give 19.1, 38.2, 63.7 and 127.3 mV. VTH − VREF sets the deassert threshold (38.2 mV for
6 mV peak), and the ladder's tap at 0.708 of it sets the assert threshold 3 dB lower.

## Results

The table is `spec/table.md` of a clean-clone run of `.ci/run` on commit 76e0b49 (22 December
2026, 32 minutes on 8 cores). Every analog figure comes from the schematic, with estimated wire
loads. The rectifier core is drawn (`make layout`) but not yet for the present A2, so no figure
here comes from an extracted layout. The logic rows come from RTL simulation and from the routed
OpenROAD flow. That run ended in SIGNOFF FAIL only because the open comparator-drift row had been
met (a pending row under which nothing fails must go), and the row was then removed. The model is
not built yet, so model_agreement stands in `signoff/pending`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Main function at typical: calibration done, LOS right with a 10 mV tone and in silence, level within 1 dB | at most 0 | 0 | count | tt | 0 | 0 | met on the schematic |
| Main function at every corner: calibration done, LOS right with a 10 mV tone and in silence, level within 1 dB | at most 0 | 0 | count | tt | 0 | 0 | met on the schematic |
| Level error after trim, 3 mV peak, 100 kHz | at least -0.5, at most 0.5 | 0.10654 | dB | tt | -0.07344 | 0.10654 | met on the schematic |
| Level error after trim, 6 mV peak, 100 kHz | at least -0.5, at most 0.5 | -0.062279 | dB | ff_hot | -0.062279 | 0.046831 | met on the schematic |
| Level error after trim, 10 mV peak, 100 kHz | at least -0.5, at most 0.5 | -0.051357 | dB | ff_hot | -0.051357 | 0.025381 | met on the schematic |
| Level error after trim, 20 mV peak, 100 kHz | at least -0.5, at most 0.5 | -0.041755 | dB | ff_hot | -0.041755 | 0.0097089 | met on the schematic |
| Level error after trim, 2 mV peak, 100 kHz | at least -0.5, at most 0.5 | 0.17124 | dB | tt | -0.070138 | 0.17124 | met on the schematic (stretch) |
| Level error with the trims at mid-scale and no calibration, 3 mV peak, 100 kHz, mismatch samples | at least -0.5, at most 0.5 | -0.94407 | dB | tt sample 1 | -0.94407 | 0.28286 | missed on the schematic (stretch) |
| Tone amplitude at which LOS deasserts, relative to 6 mV peak | at least -1, at most 1 | -0.098493 | dB | tt | -0.098493 | 0.028386 | met on the schematic |
| Deassert over assert amplitude | at least 2, at most 4 | 2.7449 | dB | ff_hot | 2.7449 | 3.0536 | met on the schematic |
| LOS assertion after a step from 20 to 2 mV peak, 100 kHz | at most 150 | 107.16 | us | ss_cold | 70.53 | 107.16 | met on the schematic |
| LOS deassertion after a step from 2 to 20 mV peak, 100 kHz | at most 50 | 13.171 | us | ss_cold | 8.596 | 13.171 | met on the schematic |
| Residual offset magnitude at the rectifier op-amp input after calibration, mismatch samples | at most 0.75 | 0.30565 | mV | ss_cold sample 2 | 0.00165 | 0.30565 | met on the schematic |
| Residual offset magnitude at the comparator input after calibration, mismatch samples | at most 0.75 | 0.2381 | mV | ff_hot sample 2 | 0.0126 | 0.2381 | met on the schematic |
| Rectifier trim range, half the span from code 0 to code 63 | at least 12 | 15.947 | mV | ss_cold | 15.947 | 16.332 | met on the schematic |
| Comparator trim range, half the span from code 0 to code 63 | at least 12 | 14.07 | mV | ss_cold | 14.07 | 18.272 | met on the schematic |
| Rectifier op-amp phase margin with its feedback and load, worst over follower operating points | at least 55 | 62.352 | deg | ff_hot | 62.352 | 74.331 | met on the schematic |
| Gain stage op-amp phase margin with its feedback and load | at least 55 | 80.552 | deg | ff_hot | 80.552 | 103.56 | met on the schematic |
| Supply current with bias current, after calibration, 20 mV tone | at most 800 | 337.82 | uA | tt | 337.82 | 337.82 | met on the schematic |
| Model level minus transistor level, 10 mV peak, 100 kHz | at least -0.3, at most 0.3 |  | dB |  |  |  | not measured |
| Self-checking calibration-logic bench failures | at most 0 | 0 | count | tt | 0 | 0 | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 | count | tt | 0 | 0 | met |
| Worst slack of the routed logic at the slow corner, 5% derate | at least 0 | 0.278 | ns | tt | 0.278 | 0.278 | met |
| Worst slack of the routed logic at the fast corner, 5% derate | at least 0 | 0.139 | ns | tt | 0.139 | 0.139 | met |
| Routing and design-rule violations of the routed logic | at most 0 | 0 | count | tt | 0 | 0 | met |
| LOS still high after READY with a 5 mV tone present from power-up | at least 1 | 1 | flag | tt | 1 | 1 | met on the schematic |
| Gain stage at 100 kHz with the rectifier as load | at least 19.9, at most 20.1 | 19.984 | dB | ff_hot | 19.984 | 20.003 | met on the schematic |
| Shift of the rectified mean at 100 kHz from the dead time at the negative crossing, a loss positive | at least -0.35, at most 0.35 | 0.2745 | mV | ss_cold | -0.13767 | 0.2745 | met on the schematic |
| Shift of the rectified mean at 500 kHz from the dead time at the negative crossing, a loss positive | at least -0.35, at most 1.75 | 1.1001 | mV | ss_cold | 0.4845 | 1.1001 | met on the schematic |
| Phase margin of A2's clamp loop with MF off, input 30 and 200 mV above VREF | at least 55 | 62.298 | deg | ff_hot | 62.298 | 81.898 | met on the schematic |
| Level error after trim, 3 mV peak, 100 kHz, mismatch samples of the whole chain | at least -0.5, at most 0.5 | -0.15287 | dB | tt sample 5 | -0.15287 | 0.073907 | met on the schematic |
| Sigma of the rectifier op-amp's input offset before trim | at most 3.5 | 2.7037 | mV | tt, sigma of 20 samples | 2.7037 | 2.7037 | met on the schematic |
| Rectifier op-amp residual after a trim at one end of the temperature range, read at the other, worse direction | at most 0.75 | 0.37403 | mV | tt sample 3 | 0.11281 | 0.37403 | met on the schematic |
| Comparator residual after a trim at one end of the temperature range, read at the other, worse direction | at most 0.75 | 0.59967 | mV | tt sample 1 | 0.21393 | 0.59967 | met on the schematic |
| Mean current into or out of VREF, with the tone and in silence | at most 0.2 | 0.0417 | uA | ff_hot | 0.0355 | 0.0417 | met on the schematic |

A comparator-drift run before the gain stage's MIM arrays changed the mismatch draws read
1.21 mV in one ff_hot sample, so that row has little margin at ff_hot (see doc/failures.md).

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IN | input | tone, 50 to 500 kHz, 2 to 20 mV peak, AC coupled on chip |
| VREF | input | 0.4 V reference, gates only |
| VTH | input | deassert threshold, VREF + 6.366 x Vpk |
| IBIAS | input | 10 uA into the IP |
| CLK | input | 1 MHz calibration clock, needed only until READY |
| RST_N | input | power-on reset, active low |
| LEVEL | output | VREF + 6.366 x Vpk, output resistance about 1 Mohm, load a gate |
| LOS | output | high while the tone is lost, and from reset until READY |
| READY | output | calibration ended and blanking over |
| CAL_FAULT | output | a trim ended at code 0 or 63 |

## Using it

`make` builds the calibration logic into a Verilator library for ngspice's d_cosim model.
`make sim` runs the whole chain at the typical corner (calibration, a 10 mV tone, then silence)
and prints the level error, the trim codes chosen and the LOS checks. `make logic-bench` runs the
self-checking Verilator bench of the calibration logic, `make reset-test` its Icarus reset test,
and `make flow` takes it through the stock OpenROAD flow for sky130hd and prints its slack at the
slow and fast corners. `make test` is what CI runs: a lint of the RTL and then
`signoff run signoff/noosig.toml`, which runs all of the above. It took 32 minutes on 8 cores
for 76e0b49, against 39 for b5721cc before the calibration was shortened. `make crossings` runs each
block's shortest bench at the crossings of `benches/crossings.toml`, and `make level-mismatch` the
level at 3 mV over 20 mismatch seeds, both outside CI. `make layout` draws the rectifier core into
build/layout and its plot into doc/rectifier_layout.png.

The project needs ngspice 45 with XSPICE and d_cosim, Verilator, the sky130A PDK under
`$PDK_ROOT`, and the sign-off command `signoff`, which runs every bench at the corners and
mismatch samples of `signoff/noosig.limits.toml` and judges each figure. Its last line is the
verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss is on the list of
open items in `signoff/pending`, which CI prints.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the tops `noosig_analog.spice` and `noosig.spice` |
| rtl/ | the calibration sequencer and its d_cosim wrapper |
| benches/ | plain ngspice testbenches, one a figure group |
| tests/ | the logic's testbenches |
| flow/ | the OpenROAD flow of the calibration logic |
| signoff/ | the locked limits, the project's configuration and the open items |
| doc/ | the design review table and the design failures met |
