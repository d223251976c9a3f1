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
 VTH ---->|  threshold   |------------------------------------>|  comparator  |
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

RESULTS_TABLE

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
and prints the level error, the trim codes chosen and the LOS checks. `make test` is what CI runs:
a lint of the RTL and then `signoff run signoff/noosig.toml`.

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
| signoff/ | the locked limits, the project's configuration and the open items |
| doc/ | the design review table and the design failures met |
