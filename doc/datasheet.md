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
sequencer trims the offsets of the rectifier op-amp and the comparator with 6-bit DACs.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IN | input | tone, 50 to 500 kHz, 2 to 20 mV peak, AC coupled on chip |
| VREF | input | 0.4 V reference, gates only, at most 0.2 uA drawn |
| VTH | input | deassert threshold, VREF + 6.366 x Vpk |
| IBIAS | input | 10 uA into the IP |
| CLK | input | 1 MHz calibration clock, needed only until READY |
| RST_N | input | power-on reset, active low, asynchronous assertion |
| LEVEL | output | VREF + 6.366 x Vpk, output resistance about 1 Mohm, load a gate and 2 pF |
| LOS | output | high while the tone is lost, and from reset until READY |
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
lie outside the trim range. The codes are held until the next reset.

## Setting the threshold

The deassert threshold is set by VTH:

VTH − VREF = 6.366 × Vdeassert

where Vdeassert is the tone's peak amplitude at IN. While LOS is low the comparator sees a tap
at 0.708 of VTH − VREF, so LOS asserts 3 dB lower. For example, to clear LOS above 6 mV peak,
set VTH = 0.4 + 0.0382 = 0.4382 V. LOS then asserts when the tone falls below 4.25 mV peak. The
specification's threshold of 6 mV is the one that the benches run. VTH drives a 1 Mohm ladder,
so its source must carry about 40 nA.

## Cases outside the specification

These ran with `make cases` (benches/cases/) on commit 80e6f6e, on the schematic with estimated
wire loads, before the rectifier was drawn and before the comparator's mirror was widened. No row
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

**Missing clock.** With no CLK edge after RST_N is released, the sequencer never leaves reset:
READY stays low, LOS stays high and CAL_FAULT stays low (tt). The DACs sit at mid-scale, and
LEVEL still follows the tone untrimmed (63.85 mV for a 10 mV tone, 0.02 dB from ideal in this
nominal run without mismatch). The system must treat READY low as "no valid LOS".

RESULTS

## Layout

LAYOUT
