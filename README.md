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

The AGC loop of the specification's later work is being built block by block. The VREFB buffer
(cells/vref_buffer.spice) and the AGC amplifier with its knee, release, attack and enable
(cells/agc_amp.spice) exist with their own benches and rows, but they are not yet part of the IP,
and the IP has no AGC_EN pin yet.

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

The tables are `table.md` of the two sign-off runs of a clean-clone `.ci/run` on commit 457dd23
(23 December 2026, 39 minutes and 290 CPU minutes on 8 cores, with HOME empty). Both runs ended in
SIGNOFF PASS, with 45 of 45 rows and 3 of 3 faults in the chain's, and the only open item is the
AGC loop, which is later work. The rectifier core is drawn, passes DRC (Magic and the kit's
KLayout deck) and LVS, and every bench that holds the rectifier simulates its extracted netlist
(capacitance only). The other blocks are schematics with estimated wire loads. The sign-off
command labels a row "on the schematic" whenever any block in its bench is a schematic, so every
analog row below reads so, although the rectifier in it is extracted. The model_agreement row
compares the model with that mixed netlist. The logic rows come from RTL simulation and the routed
OpenROAD flow. The AGC rows are the two AGC blocks on their own benches, outside the IP.

The run is still over the 30 minutes and 12,000 CPU seconds that CI aims at (see the run time in
doc/verification.md).

Drawn rectifier (`signoff/rectifier.toml`), extracted layout:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Shift of the rectified mean at 100 kHz from the dead time at the negative crossing, a loss positive | at least -0.35, at most 0.35 | 0.2586 | mV | ff_hot | 0.0684 | 0.2586 | met |
| Shift of the rectified mean at 500 kHz from the dead time at the negative crossing, a loss positive | at least -0.35, at most 1.75 | 0.29879 | mV | ss_cold | 0.29879 | 0.815 | met |

Whole chain (`signoff/noosig.toml`):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Main function at typical: calibration done, LOS right with a 10 mV tone and in silence, level within 1 dB | at most 0 | 0 | count | tt | 0 | 0 | met on the schematic |
| Main function at every corner: calibration done, LOS right with a 10 mV tone and in silence, level within 1 dB | at most 0 | 0 | count | tt | 0 | 0 | met on the schematic |
| Level error after trim, 3 mV peak, 100 kHz | at least -0.5, at most 0.5 | 0.09377 | dB | ff_hot | 0.082155 | 0.09377 | met on the schematic |
| Level error after trim, 6 mV peak, 100 kHz | at least -0.5, at most 0.5 | 0.044456 | dB | ss_cold | 0.019489 | 0.044456 | met on the schematic |
| Level error after trim, 10 mV peak, 100 kHz | at least -0.5, at most 0.5 | 0.036516 | dB | ss_cold | -0.0024835 | 0.036516 | met on the schematic |
| Level error after trim, 20 mV peak, 100 kHz | at least -0.5, at most 0.5 | -0.017181 | dB | ff_hot | -0.017181 | 0.014621 | met on the schematic |
| Level error after trim, 2 mV peak, 100 kHz | at least -0.5, at most 0.5 | 0.18454 | dB | ff_hot | 0.13867 | 0.18454 | met on the schematic (stretch) |
| Level error with the trims at mid-scale and no calibration, 3 mV peak, 100 kHz, mismatch samples | at least -0.5, at most 0.5 | 3.4515 | dB | tt sample 3 | -2.9096 | 3.4515 | missed on the schematic (stretch) |
| Tone amplitude at which LOS deasserts, relative to 6 mV peak | at least -1, at most 1 | 0.044104 | dB | tt | 0.01473 | 0.044104 | met on the schematic |
| Deassert over assert amplitude | at least 2, at most 4 | 3.092 | dB | ss_cold | 2.9714 | 3.092 | met on the schematic |
| LOS assertion after a step from 20 to 2 mV peak, 100 kHz | at most 150 | 107.43 | us | ss_cold | 74.582 | 107.43 | met on the schematic |
| LOS deassertion after a step from 2 to 20 mV peak, 100 kHz | at most 50 | 14.009 | us | ss_cold | 9.104 | 14.009 | met on the schematic |
| Residual offset magnitude at the rectifier op-amp input after calibration, mismatch samples | at most 0.75 | 0.30295 | mV | ff_hot sample 6 | 0.00625 | 0.30295 | met on the schematic |
| Residual offset magnitude at the comparator input after calibration, mismatch samples | at most 0.75 | 0.24725 | mV | ss_cold sample 1 | 0.0082 | 0.24725 | met on the schematic |
| Rectifier trim range, half the span from code 0 to code 63 | at least 12 | 16.381 | mV | ss_cold | 16.381 | 16.809 | met on the schematic |
| Comparator trim range, half the span from code 0 to code 63 | at least 12 | 16.168 | mV | ss_cold | 16.168 | 16.335 | met on the schematic |
| Rectifier op-amp phase margin with its feedback and load, worst over follower operating points | at least 55 | 68.527 | deg | ff_hot | 68.527 | 84.03 | met on the schematic |
| Gain stage op-amp phase margin with its feedback and load | at least 55 | 79.619 | deg | ff_hot | 79.619 | 103.16 | met on the schematic |
| Supply current with bias current, after calibration, 20 mV tone | at most 800 | 352.23 | uA | tt | 352.23 | 352.23 | met on the schematic |
| Model level minus transistor level, 10 mV peak, 100 kHz | at least -0.3, at most 0.3 | -0.16662 | dB | ss_cold | -0.16662 | 0.0042686 | met on the schematic |
| Self-checking calibration-logic bench failures | at most 0 | 0 | count | tt | 0 | 0 | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 | count | tt | 0 | 0 | met |
| Worst slack of the routed logic at the slow corner, 5% derate | at least 0 | 0.277 | ns | tt | 0.277 | 0.277 | met |
| Worst slack of the routed logic at the fast corner, 5% derate | at least 0 | 0.146 | ns | tt | 0.146 | 0.146 | met |
| Routing and design-rule violations of the routed logic | at most 0 | 0 | count | tt | 0 | 0 | met |
| LOS still high for 264 us after READY with a 5.2 mV tone present from power-up | at least 1 | 1 | flag | tt | 1 | 1 | met on the schematic |
| Edges of the comparator output while LEVEL ramps slowly up across VTH | at least 1, at most 1 | 1 | count | tt sample 1 | 1 | 1 | met on the schematic |
| Edges of the comparator output while LEVEL ramps slowly down across the tap | at least 1, at most 1 | 1 | count | tt sample 1 | 1 | 1 | met on the schematic |
| Level error after trim, 3 mV peak, 500 kHz | at least -0.5, at most 0.5 | -0.33435 | dB | ss_cold | -0.33435 | -0.068076 | met on the schematic |
| Gain stage at 100 kHz with the rectifier as load | at least 19.9, at most 20.1 | 19.984 | dB | ff_hot | 19.984 | 20.004 | met on the schematic |
| Phase margin of A2's clamp loop with MF off, input 30 and 200 mV above VREF | at least 55 | 55.613 | deg | ff_hot | 55.613 | 69.945 | met on the schematic |
| Level error after trim, 3 mV peak, 100 kHz, mismatch samples of the whole chain | at least -0.5, at most 0.5 | 0.12906 | dB | tt sample 6 | -0.061157 | 0.12906 | met on the schematic |
| Sigma of the rectifier op-amp's input offset before trim | at most 3.5 | 2.6817 | mV | tt, sigma of 20 samples | 2.6817 | 2.6817 | met on the schematic |
| Rectifier op-amp residual after a trim at one end of the temperature range, read at the other, worse direction | at most 0.75 | 0.53436 | mV | ss_cold sample 4 | 0.037263 | 0.53436 | met on the schematic |
| Comparator residual after a trim at one end of the temperature range, read at the other, worse direction | at most 0.75 | 0.33112 | mV | ff_hot sample 1 | 0.021057 | 0.33112 | met on the schematic |
| Mean current into or out of VREF, with the tone and in silence | at most 0.2 | 0.0417 | uA | ff_hot | 0.0355 | 0.0417 | met on the schematic |
| Phase margin of the loop that holds VREF across the DAC reference resistor | at least 55 | 96.278 | deg | ss_cold | 96.278 | 126.04 | met on the schematic |
| DAC reference loop within 5 % of its final value, after the supply reaches 90 % | at most 44 | 0.56928 | us | ss_cold | 0.46627 | 0.56928 | met on the schematic |
| Phase margin of the comparator's loop that holds VREF across its DAC reference resistor | at least 55 | 88.335 | deg | ss_cold | 88.335 | 107.09 | met on the schematic |
| Comparator DAC reference loop within 5 % of its final value, after the supply reaches 90 % | at most 44 | 0.55607 | us | ss_cold | 0.45731 | 0.55607 | met on the schematic |
| AGC knee, LEVEL - VREF where the amplifier's output current is zero | at least 137.8, at most 154.6 | 148.32 | mV | ss_cold | 147.08 | 148.32 | met on the schematic |
| AGC knee, mismatch samples | at least 137.8, at most 154.6 | 148.93 | mV | tt sample 17 | 145.22 | 148.93 | met on the schematic |
| VG back within 20 mV of its rest point after LEVEL falls below the release threshold | at most 25 | 14.982 | us | ss_cold | 12.088 | 14.982 | met on the schematic |
| VG below 10 mV after the enable falls | at most 1 | 0.1548 | us | ss_cold | 0.1429 | 0.1548 | met on the schematic |
| VREFB - VREF, no mismatch | at least -0.5, at most 0.5 | 0.131 | mV | ff_hot | -0.1155 | 0.131 | met on the schematic |
| VREFB output impedance, largest from DC to 500 kHz | at most 50 | 42.042 | ohm | ss_cold | 38.33 | 42.042 | met on the schematic |
| VREFB buffer phase margin, worst of no load, 2 pF and 750 ohm | at least 55 | 59.163 | deg | ss_cold | 59.163 | 61.854 | met on the schematic |

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IN | input | tone, 50 to 500 kHz, 2 to 20 mV peak, AC coupled on chip |
| VREF | input | 0.4 V reference, gates only |
| VTH | input | deassert threshold, VREF + 6.366 x Vpk, 19.1 to 127.3 mV above VREF |
| IBIAS | input | 10 uA into the IP |
| CLK | input | 1 MHz calibration clock, needed only until READY; it feeds only the logic |
| RST_N | input | power-on reset, active low |
| LEVEL | output | VREF + 6.366 x Vpk, output resistance about 1 Mohm, load a gate |
| LOS | output | high while the tone is lost, from reset until READY, and while CAL_FAULT is high |
| READY | output | calibration ended and blanking over |
| CAL_FAULT | output | a trim ended at code 0 or 63 |

## Using it

`make` builds the calibration logic into a Verilator library for ngspice's d_cosim model.
`make sim` runs the whole chain at the typical corner (calibration, a 10 mV tone, then silence)
and prints the level error, the trim codes chosen and the LOS checks. `make logic-bench` runs the
self-checking Verilator bench of the calibration logic, `make reset-test` its Icarus reset test,
and `make flow` takes it through the stock OpenROAD flow for sky130hd and prints its slack at the
slow and fast corners. `make layout` draws the rectifier core into build/layout and its plot into
doc/rectifier_layout.png, and `make model-test` runs the pytest tests of the behavioural model in
model/. `make test` is what CI runs: a lint of the RTL, the model's tests, the layout, then
`signoff run signoff/rectifier.toml` (DRC, LVS and extraction of the drawn rectifier, with its own
row) and `signoff run signoff/noosig.toml`, which runs all of the above on the whole chain with
the extracted rectifier. The two runs share the cores. The rectifier's report is printed whole
when it ends, and the chain's verdict is the last line. Outside CI, `make crossings` runs each block's shortest bench at the
crossings of `benches/crossings.toml`, `make level-mismatch` the level at 3 mV over 20 mismatch
seeds, `make cases` the overload, silence, missing-clock, missing-bias and threshold-setting cases and the AGC amplifier's comparator ramps,
`make band` the level at 50 and 500 kHz at every corner, and `make datasheet` draws the
datasheet's plots from the last `make test`. Their results are in doc/verification.md and
doc/datasheet.md.

The project needs ngspice 45 with XSPICE and d_cosim, Verilator, Icarus, Magic, netgen, KLayout
with its Python module, OpenROAD, Python 3 with numpy, pytest and matplotlib, the sky130A PDK
under `$PDK_ROOT`, and the sign-off command `signoff`, which runs every bench at the corners and
mismatch samples of `signoff/noosig.limits.toml` and judges each figure. Its last line is the
verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss is on the list of
open items in `signoff/pending`, which CI prints.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the tops `noosig_analog.spice` and `noosig.spice` |
| rtl/ | the calibration sequencer and its d_cosim wrapper |
| benches/ | plain ngspice testbenches, one a figure group |
| tests/ | the logic's testbenches, the model's pytest tests and their records in tests/cases, the planted faults |
| model/ | the behavioural model of the chain and its command bench |
| layout/ | the script that draws the rectifier core |
| flow/ | the OpenROAD flow of the calibration logic |
| signoff/ | the locked limits, the project's configuration and the open items |
| doc/ | the datasheet and its plots, the design review table, the design failures met and the verification notes |
