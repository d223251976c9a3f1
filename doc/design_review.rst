Design review
=============

The plan was read against the specification before any circuit was drawn, by readers who had no
part in it. They worked concrete cases by hand (headroom, range, stability at the worst corner, the
logic's sequences, run times) and reported only faults they could show. Nothing was simulated at
that stage. The table keeps each finding with the change it caused and the bench that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With a clamp on A2's output alone, the Miller node runs to its rail in every positive half.
       At the next negative crossing it must come back 0.5 to 0.9 V before the output moves, so the
       dead time costs 0.9 to 1.4 mV of mean at 3 mV and 25 MHz (-0.4 to -0.7 dB).
     - blocks level_3mv
     - The clamp steers current into the Miller node from a local loop against a replica of MF's
       turn-on, so both nodes stay within about 0.25 V of where the loop needs them.
     - rect bench (dead_shift_mv, project row rect_dead_shift) and the level rows
   * - 2
     - An input corner of 100 kohm and 100 pF lies at 15.9 kHz at tt and 20.6 kHz at ff_hot, which
       costs 0.11 to 0.18 dB at 100 kHz and up to 0.68 dB at 50 kHz.
     - blocks level_3mv at ff_hot
     - R1 = 200 kohm with Cin = 100 pF keeps the corner at or below 10 kHz at ff_hot. R1 and R2 share
       one width, and R2/R1 is centred for 20.0 dB at 100 kHz at tt. Cin's bottom plate is on IN.
     - gain bench (project row gain_100k) and the level rows
   * - 3
     - When the tap select followed the raw comparator output, a 5 mV tone present from power-up
       left the comparator on the tap at READY, and LOS deasserted 1.6 dB below its threshold.
     - functional fault
     - The tap select follows LOS, which is high from reset until READY, so every operation starts on VTH.
     - los bench, whose tone stays under the deassert point until 264 us after READY (project row handover)
   * - 4
     - At ss_cold the pair's gm and A2's GBW are highest. With the inverting-node pole and a slow OUT
       pole at small MF currents the loop keeps only 50 to 52 degrees.
     - risks rect_phase_margin
     - A lead capacitor across the OUT-side resistor cancels the inverting-node pole. The bench
       sweeps MF from 0.1 to 4 uA.
     - pm_rect bench, worst over the sweep
   * - 5
     - A DAC current into a pair in weak inversion gives a step of 0.39 mV at -40 C and a range of
       12.2 mV against the 12 mV row.
     - risks the trim range rows at ss_cold
     - The pair runs in moderate inversion, which keeps the step within 0.42 to 0.62 mV.
     - trim bench (ranges and steps)
   * - 6
     - Reading the trim range with A2's input 5 mV below VREF turns MF off at code 0, so the bench
       would read 10.4 mV for a good DAC.
     - false failure of rect_trim_range
     - Codes 0 and 63 are read with the input 40 mV below VREF. The 5 mV read stays for the
       residual after calibration.
     - trim bench
   * - 7
     - A clamp replica on VREF draws current through its 1 kohm source, and each uA there moves both
       thresholds by 0.23 dB.
     - risks los_deassert and the level rows
     - The replica sees VREF only through a gate and takes its current from the bias mirror.
     - chain bench (project row vref_current)
   * - 8
     - A 64-cycle trial resolves only 0.15 to 0.22 mV when A2's output starts from a rail.
     - eats the rect_offset margin
     - A2's trials last 128 cycles and the comparator's 64.
     - offset bench at every corner with 6 seeds
   * - 9
     - The residual budget had no term for the step at mid-code, where small offsets land. Units in
       weak inversion spread that step by 0.27 to 0.55 LSB.
     - risks the offset rows
     - DAC units run in strong inversion with at most 2 % current mismatch each.
     - offset bench, and the trim bench prints the step between codes 31 and 32
   * - 10
     - The kit's res_high_po mismatch gives 0.88 % per resistor of the 50 kohm pair at 0.35 um, or
       0.16 dB at 3 sigma.
     - the product claim (CI's level rows run without mismatch)
     - The pair is 1.41 um wide and R1's area is sized for 0.1 dB at 3 sigma.
     - the model's spread, and a mismatch run of the level bench outside CI (not yet built)

Second review
-------------

A second reading of the plan, again without simulation, raised three more cases. The first two
are still open and stand in the list of open items. The second now has its bench, which confirms
it. The third is fixed.

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - Calibration runs once at power-up, but the die then moves over the whole temperature range.
       If the DAC step follows the pair's gm, a code found at -40 C with 0.42 mV steps gives
       0.62 mV steps at 85 C, and a 6 mV offset comes back as a 3 mV residual (1.3 to 1.5 dB at
       3 mV peak). Every bench calibrates and measures at one temperature, so nothing shows it.
     - risks the level rows in use
     - Both trimmed pairs now carry source degeneration, which holds the step within 0.45 to
       0.56 mV across the corners, but the step of one die over temperature has not been
       measured, and no bench applies codes found at one end of the range at the other.
     - open: a drift bench with mismatch, and the model's residual over temperature
   * - 12
     - While MF is off the clamp closes its own loop through A2's second stage, with no division
       by the resistor pair. It can oscillate while the main loop shows 55 degrees, and pm_rect
       never sees it because MF then conducts.
     - risks the level rows, and the requirement that every feedback loop is shown stable
     - The replica's gate is now a pin (CSENSE) that the top joins to AOUT, so the pm_clamp bench
       breaks the clamp loop there. It reads 46.4 degrees at tt (40.9 at ff_hot) with the input
       30 mV above VREF. Not fixed yet.
     - pm_clamp bench, project row clamp_phase_margin, open
   * - 13
     - If LOS were registered, a system that stops CLK after READY would leave LOS and the tap
       select frozen, so a lost tone would never raise LOS.
     - functional fault
     - LOS is the combinational !(READY and not CAL_FAULT and CMP), so it needs no clock after
       READY. The tap select follows LOS.
     - step bench, which stops CLK before the steps (assert_time, deassert_time)

Review of the first landing
---------------------------

The landed netlists and benches were read as a design review, and a few cases that no CI bench
covered were simulated at tt on the landed schematic (the whole chain under mismatch at 3 and
2 mV, and the chain at crossings of the ranges). The table keeps each finding with what was done
about it and the run or row that now shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A2's native offset had a sigma of 8.2 mV over 12 seeds, wider than its 14 mV trim range
       at ss_cold allows, and one of 18 CI samples ended at a code limit (4.08 mV). The pair's
       source degeneration lowers its Gm and so raises the weight of the sinks and the mirror.
     - rect_offset missed
     - A2's folding sinks carry 24 uA on 10.4 kohm source resistors (0.25 V), which cuts their
       weight at the input by about three, the PMOS mirror is at L = 2, and the pair at W = 48,
       L = 1. The sigma over 20 seeds at tt fell from 7.1 to 2.7 mV. The compensation was retuned
       (0.42 pF and 12 kohm).
     - project row rect_native_sigma (a2_offset bench, sigma of 20 samples at tt, at most
       3.5 mV), and the locked rect_offset row with 6 samples at every corner
   * - R2
     - A1 is a unity follower at DC, so its offset d puts GOUT at VREF + d, and the level reads
       the mean of abs(x + d). Over 15 seeds at tt A1's offset reached -9.9 to +11.7 mV (sigma
       5.75 mV), and the level at 3 mV +0.44 dB (at 2 mV +1.11 dB).
     - level rows under mismatch
     - A1 was sized rather than trimmed: a pair of W = 128, L = 1, sinks of W = 20, L = 4 on a
       reference of their own, and a mirror of W = 40, L = 4, with a 34 fF lead. Its output
       offset sigma is 1.8 mV over 100 seeds at tt (scratch DC runs), and the six CI samples
       read within -0.17 and +0.11 dB at 3 mV.
     - project row level_3mv_mismatch (6 samples at tt, each within 0.5 dB, with A1's offset
       printed beside it), and `make level-mismatch` for 20 seeds outside CI
   * - R3
     - The trim is found once at power-up, but the step followed the pair's gm, so a code found
       at one end of the temperature range left another residual at the other.
     - level rows in use
     - The suggested fix holds for A2: its DAC current enters at the pair's sources, where the step
       is 2 Iu Rs whatever the pair's gm, and a small loop holds VREF across a 400 kohm
       res_high_po so that Iu follows a resistor of the same kind. The comparator now has the
       same arrangement: its DAC enters at its pair's sources across 5 kohm, with Iu from a
       VREF-over-resistor loop of its own, so its step is a resistor ratio times VREF (0.510 to
       0.525 mV from -40 to 85 C at tt). Both drift rows are met, and what remains of the
       comparator's drift is its native offset's own.
     - project rows rect_drift and comp_drift (trim_drift bench: trim at -40 C, read at 85 C,
       and the reverse, 6 samples at every corner, at most 0.75 mV)
   * - R4
     - The clamp loop kept 46.4 degrees at tt and 40.9 at ff_hot, and at ff_hot with 200 mV the
       clamp let go.
     - clamp_phase_margin missed
     - The clamp's sink is 3.5 times its diode, both low-Vt, with a 2 uA dead zone, the offset
       current is VREF over the reference resistor, and the op-amp's zero resistor is 12 kohm.
       The loop keeps at least 62.3 degrees at 30 and 200 mV at every corner, and the clamp holds
       at 200 mV at every corner and crossing.
     - project row clamp_phase_margin (pm_clamp bench, 30 and 200 mV, every corner)
   * - R5
     - A2's self-biased cascodes dropped about 0.19 V on XRLV at ff, 85 C with high resistors,
       where the low-Vt cascodes run out of room, so the gain falls and the offset at the
       calibration's decision point differs from the one in use.
     - rect_offset and the level rows at a crossing
     - The mirror's current fell with the sinks', and XRLV drops 65 to 124 mV at the crossings,
       which leaves at least 69 mV of Vsd above Vdsat on the cascodes.
     - a2_offset, pm_rect, pm_clamp and trim at the crossings of benches/crossings.toml,
       recorded in doc/verification.md
   * - R6
     - No block had been run at the crossings of the ranges.
     - every row at the crossings
     - benches/crossings.toml adds five crossings to the lock's corners (ss at -40 C with low
       passives, ff at 1.62 V and 85 C with low and high passives, ss at 85 C with high passives,
       ff at 1.98 V and 85 C with high passives), and `make crossings` runs each block's shortest
       bench there.
     - doc/verification.md, Crossings
   * - R7
     - rect_dead_shift kept the signed worse value and had only a max, so an error that raises
       OUT passed at any size, and the 500 kHz figure was printed but not judged.
     - a measurement that could not fail
     - The row is judged both ways (-0.35 to 0.35 mV). A new row judges the 500 kHz figure
       (-0.35 to 1.75 mV), since the dead time's loss grows with frequency and the 100 kHz bound
       of the level budget becomes five times larger there.
     - project rows rect_dead_shift and rect_dead_shift_500k (rect bench)
   * - R8
     - Cin (223 by 223 um) and the four Cf units (69 by 69 um) exceeded the 30 um limit of the
       kit's MIM device, so they could not be drawn or matched as written.
     - layout and LVS
     - Cin is 55 units of 30 by 30 um (100 pF) with a 1 pF estimate for the bottom plates on IN,
       and Cf is 21 such units (38.2 pF). The input corner is 9.0 kHz at ff_hot and tau 38.3 us
       at tt.
     - gain bench (gain_100k) and the level rows
   * - R9
     - RST_N was released without regard to CLK, so a release within the reset tree's skew of a
       clock edge could let the phase and the timer leave reset on different edges. A2's first
       trial then ends at once, bit 5 is decided blind, and CAL_FAULT does not flag the result.
     - rect_offset in the field
     - A two-flop synchroniser asserts the reset at once and releases it on the second clock edge,
       so every other flop leaves reset on one edge. The sequencer starts three edges after the
       release. The flow times rst_n like the signs, with a 5 ns bound into the synchroniser.
     - logic bench (schedule checked from the third edge, and releases 1 ps either side of a
       rising edge), reset test, flow rows

Review of the second landing
----------------------------

The netlists and benches of the second landing were read again as a design review, and the cases
that CI does not run were simulated: a fresh clone's `make sim`, the comparator at a static trip
against the offset bench's ramp, and the IP with its bias current missing. A clean-clone CI run
of that landing took 27 minutes and 11,343 CPU seconds. The table keeps each finding with what
was done about it and the run or row that now shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - CI took 27 minutes and 11,343 CPU seconds on 8 cores, which leaves no room for new rows
       within 30 minutes and 12,000 CPU seconds, or for a machine with 2 cores within CI's
       120 minutes.
     - CI time
     - Not met. The trim and gain benches take longer steps, the rect bench runs once, in the
       rectifier's configuration, and the handover row reads the los bench. Most of all, each
       clock edge through a kit buffer cost ngspice about 20 Newton iterations, so CLK is now a
       digital node straight into the logic. The clean-clone CI run of 457dd23 took 39 minutes
       and 17,400 CPU seconds, against 73 minutes and 31,800 for e2a48c9. The tone benches and
       trim_drift are most of what is left.
     - the run time of the clean-clone CI run in doc/verification.md
   * - S2
     - comp_drift read 0.704 mV against 0.75 mV (tt, sample 4), the thinnest margin in the design.
     - margin
     - The comparator's mirror and second stage are degenerated to match the pair, the pair is
       four times larger, and a top-up from IB carries the DAC's share. The row now runs at every
       corner, where the old comparator read 0.997 mV at ff_hot. Helper runs read 0.177, 0.191
       and 0.263 mV (six samples each, schematic).
     - project row comp_drift (trim_drift bench, 6 samples at every corner)
   * - S3
     - The offset and trim benches reached their operating point only through ngspice's
       transient fallback, which can leave a latch or the Schmitt output half set. Neither drives
       a tone, so the tone network of the bench supplies floated.
     - a figure that may rest on an unsettled state
     - Both benches ground the tone source, and the operating point converges at once at every
       corner. rect_mv moved by at most 0.1 uV, and the trim figures not at all.
     - offset and trim benches, whose logs show no stepping
   * - S4
     - The level and step benches only echoed "calibration did not end" when READY was late, and
       still printed figures that could pass.
     - a check that could pass without running
     - Every chain bench with such a check (level, step, los, idd, offset) sets its figures outside
       its rows when READY is late.
     - a recorded step bench with the clock stopped at 400 cycles (tt): both times 9999 us, both
       rows not measured
   * - S5
     - In a fresh clone `make sim` stopped on the missing GDS of the drawn rectifier.
     - the README's main command fails
     - sim, cases, crossings and level-mismatch depend on the layout target.
     - `make sim` in a fresh clone (doc/verification.md)
   * - S6
     - The offset bench read the comparator's trip at the first rise of CMP on a 20 mV/ms ramp,
       where its delay adds a one-sided shift (+0.331 mV on the ramp against +0.231 mV static at
       tt, code 32). A residual of -0.85 mV would have read about 0.72 mV and passed.
     - a measurement biased towards passing
     - The bench ramps LEVEL up across VTH and then down across the tap, and comp_mv is the mean
       of the two trips. In six samples at tt the two differ by 0.142 to 0.155 mV, the delay and
       hysteresis that the mean removes. trim_drift already bisects a static trip.
     - locked row comp_offset, project rows comp_single_edge and comp_single_edge_fall
   * - S7
     - The level rows run at 100 kHz only, and nothing bounds the level at the 500 kHz band edge,
       where the dead shift at ss_cold (1.42 mV) alone costs -0.67 dB at 3 mV.
     - a band edge without a row
     - A new project row. Before the A2 change it read -0.201, -0.373 and -0.019 dB at tt,
       ss_cold and ff_hot (level bench runs of this landing). A recovery boost on A2's Miller node
       brought the extracted 500 kHz dead shift at ss_cold from 1.42 to 0.32 mV.
     - project row level_3mv_500k (level bench, every corner), and `make band` for 50 and
       500 kHz at 3 and 10 mV outside CI
   * - S8
     - The verification notes said that the comparator's search and the blanking give LEVEL more
       than 8 time constants to recover after A2's last trial. At ss_cold tau is near 50 us, so
       the 320 us are about 6.4 tau.
     - a false statement
     - The sentence now gives 8.4 tau at tt and 6.4 at ss_cold, which still bring LEVEL within
       about 1 mV of rest at READY. The blanking stays at 128 cycles.
     - doc/verification.md, Clock and calibration
   * - S9
     - With IBIAS at 10 nA the calibration ended with CAL_FAULT high, and LOS then fell at READY,
       because LEVEL - VREF sat at 315 mV at tt and 153 mV at ss_cold in silence.
     - a tone reported by a detector that cannot be trusted
     - LOS is held high while CAL_FAULT is high (rtl/noosig_cal.sv), and the datasheet says so.
     - logic bench (LOS checked in its out-of-range cases), benches/cases/bias.sp at three
       corners, recorded in the datasheet
   * - S10
     - The R3 row above still said that the comparator trims into its mirror and that comp_drift
       stays open.
     - stale text
     - The R3 row is rewritten for the present comparator.
     - this table
   * - S11
     - Once rect_drift ran at every corner, the extracted rectifier read 1.149 mV at ss_cold and
       0.90 mV at tt (sample 5, code 44) against 0.75 mV. Gate-offset sensitivities at -40 and
       85 C showed A2's PMOS mirror as the largest drift term, about 0.17 mV for each sigma of
       its Vt, because its weight at the input follows gm7 (Rs + 1/gm1).
     - a missed row
     - The mirror sits on 9 k res_high_po source resistors, so its weight is a resistor ratio
       with the pair's. Drawn, LVS and DRC clean. The trim step still drifts by about 4 %.
     - project row rect_drift (trim_drift bench, 6 samples at every corner, extracted)

Review of the AGC plan
----------------------

The AGC section of the plan was read before any of it was built, without simulation, and five
cases were found. The plan carries each fix. The AGC is built block by block, so the last column
says what runs today and what is still open (the `agc` item in signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - A degenerated amplifier's current is at most Gm times the error, and the error during a
       release is at most the knee. With Gm set for a 2 kHz crossover the gain comes back at
       about 0.13 dB/us, so 27 dB take some 200 us, while LEVEL reaches the tap 65 us after a
       step from 560 to 5 mV. LOS would then assert on a tone above the assert point.
     - the AGC's purpose
     - A release comparator about 3 dB under the knee connects VG to its rest point through
       70 kohm. On its own bench VG is back within 20 mV of the rest point 12 to 15 us after
       LEVEL falls below about 106 mV.
     - project row agc_release_time (agc_amp_tran bench, three corners). The chain row, no LOS
       edge after a step from 560 to 5 mV, is open.
   * - G2
     - VG rested at VSS and MA conducts only near 0.85 V, so the linear amplifier needed about
       350 us to cross the dead zone and a 300 us burst of 200 mV ended before MA conducted.
     - the attack and the burst case
     - VG rests where a replica of MA sets it, with MA at 12.3 Mohm or more there, and an attack
       comparator about 3 dB over the knee charges CAGC with 0.6 uA. Two decades of MA's
       resistance take 132 to 201 mV of VG in weak inversion, so the attack still crosses that.
     - the replica is designed but not in the chain; the burst row is open
   * - G3
     - With MA on, A1's offset reaches GOUT with a gain of about 12, and LEVEL decays towards
       12 times it until MA opens. At ss_cold a 1 sigma A1 crosses the tap after 158 us.
     - LOS after a strong tone, in a third of parts
     - MA opens within 25 us of the tone stopping, through the release path of G1.
     - agc_release_time; the chain row with mismatch samples at ss_cold is open
   * - G4
     - 560/25 mV is 27 dB, and Rsh of 1.1 kohm gave 24.9 dB. At ss_cold LEVEL then rested 2.1 dB
       over the knee, GOUT reached 0.08 V and A2's output needed 1.46 V.
     - the knee, A1 and A2 headroom
     - The knee is 4/11 of VREF on one resistor unit (146 mV), MA is 32/1 for 513 ohm at ss_cold
       with VG at VDD - 0.3 V (31 dB), and VREFB adds at most 42 ohm.
     - project rows agc_knee, agc_knee_mismatch (20 samples) and agc_vrefb_impedance; the range
       and headroom rows wait for the attenuator in the chain
   * - G5
     - MA returned the tone's current, 26 uA peak at 560 mV, to VREF, whose 1 kohm source would
       carry 26 mV of tone to every block.
     - VREF at its pin, thresholds during a strong tone
     - MA returns to VREFB, a class-AB unity buffer of VREF (53.5 uA at tt) that holds 1.4 mV of
       ripple or less with 30 uA at 500 kHz.
     - project rows agc_vrefb_offset, agc_vrefb_impedance and agc_vrefb_phase_margin; the VREF
       current row at 560 mV is open
