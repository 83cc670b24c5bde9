Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it,
working by hand from the requirements, the plan and the kit's model files. Each row
is one fault that they could show with a failing case. The fix is already part of
the design, and the last column names the test or run that covers it today.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 650 ohm rppd pad into the 25 ohm at rfin made the injected level follow
       absolute sheet resistance (-0.8 dB at 286 ohm/sq, +0.9 dB at 234 ohm/sq) and
       Re Zin. The threshold landed near 17.2 dB at ss and 14.7 dB at ff, so the
       17.5 dB row failed and the 14.5 dB row passed.
     - serious
     - The attenuator ends in a shunt leg of about 5 ohm and the series switch is at
       most 2.5 ohm, so rfin is driven from about 7 ohm and the level follows an rppd
       ratio. The switch's off capacitance is part of the input match.
     - ``make threshold`` (no mismatch, held to 16.0 +- 0.4 dB), then the rows
       selftest_design_gain, selftest_gain_17p5 and selftest_gain_14p5 with 8
       samples at 5 corners.
   * - R2
     - ngspice holds the source resistor at the corner temperature. At 85 C a true
       3.5 dB reads 3.0 dB, and at -40 C it reads high.
     - serious
     - The source resistor is noiseless and its share is formed at 290 K in the
       measurement, whatever the corner.
     - ``tests/test_noise_figure.py``: a matched 4:1 pad reads 6.73, 6.13 and
       5.33 dB at 85, 27 and -40 C through the path of bench lna_noise.
   * - R3
     - The CPU budget costed a self-test run at a quarter of the identical
       whole-circuit run, so CI would have run to about 46 minutes.
     - serious
     - Both transients start from a settled operating point with about 300 ns of
       RF, tmax a fortieth of a period and only measured nodes saved. Circuit faults
       aim at short benches.
     - Measured CPU time of one top and one selftest run, and the wall time of a
       whole CI run, in the datasheet.
   * - R4
     - The model's gain was copied from the transistor AC gain and then compared
       with it, so the agreement row read 0.0 dB for any slip.
     - moderate
     - a1 and a3 are fitted together from a three-level transient sweep, and the
       row compares the model's AC gain with the transistors' AC gain.
     - Not built yet: the model bench and its planted fault are on the pending list.
   * - R5
     - A fast supply ramp starts the bias loop through junction displacement current
       alone, so a cut start-up branch still passes a 200 ns ramp.
     - moderate
     - The start-up figure is the worse of a 200 ns and a 1 ms ramp, timed from vdd
       reaching its final value, and the bench prints the start-up branch current.
     - Bench startup at tt, ss_cold and ff_cold, and the planted fault that cuts
       the start-up branch.
   * - R6
     - No corner held the worst case of the must-fail row (least compression and
       largest offset, ff at 1.32 V and 85 C).
     - moderate
     - Corner ff_hot was added, and every self-test row runs at all five corners.
     - selftest_gain_14p5 at ff_hot with 8 samples.
   * - R7
     - A second 8'hA5 on a failing part left a stale done and pass, and a one-cycle
       glitch on idle sdi became a start bit that cleared an unread verdict.
     - moderate
     - An accepted 8'hA5 clears done and pass first, other opcodes are ignored,
       sdi is ignored during a test, and rst_n returns to idle at any time.
     - The sequencer RTL carries the rules. Its self-checking bench is not built
       yet and is on the pending list.
   * - R8
     - A square-law detector at 100 mV overdrive turns 1 mV of offset into 0.43 dB,
       so a small detector gives 2 dB sigma.
     - moderate
     - Detectors run in weak inversion with devices of at least 20 um2, the
       comparator offset is at most 4 mV sigma, and each shunted sample finds its own
       shunt by an AC search.
     - The self-test rows with 8 samples at 5 corners. The 300-sample make target
       is not run yet.
