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
     - ``make threshold`` (no mismatch, target 16.0 +- 0.4 dB), then the rows
       selftest_design_gain, selftest_gain_17p5 and selftest_gain_14p5 with 8
       samples at 5 corners, all met. The threshold search gave 16.03 dB at tt,
       16.47 at ss_cold, 16.38 at ss_hot, 15.73 at ff_cold and 15.65 at ff_hot, so
       ss_cold and ff_hot lie outside the target, and the spread is on the
       pending list.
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
     - Measured: one top run took 76 s of CPU at tt and 65 s at ss_hot, one
       selftest run with its shunt search 54 s at both, and a whole ``.ci/run`` in
       a clean clone 1144 s of wall time on 8 cores. The self-test's shunt search
       runs in small decks of its own, because the co-simulated sequencer cannot
       be reset.
   * - R4
     - The model's gain was copied from the transistor AC gain and then compared
       with it, so the agreement row read 0.0 dB for any slip.
     - moderate
     - a1 and a3 are fitted together from a three-level transient sweep, and the
       row compares the model's AC gain with the transistors' AC gain.
     - Bench model, row model_agreement (0.009 to 0.029 dB over the five corners),
       and the planted fault ``model_gain_against_emf``, the sweep reading the
       antenna source node in place of rfin, which reads 6.11 dB at tt.
   * - R5
     - A fast supply ramp starts the bias loop through junction displacement current
       alone, so a cut start-up branch still passes a 200 ns ramp.
     - moderate
     - The start-up figure is the worse of a 200 ns and a 1 ms ramp, timed from vdd
       reaching its final value. The current of every start-up device at the end of
       both ramps is printed by design bench startup_branch on the schematic.
     - Bench startup at tt, ss_cold and ff_cold, and the planted fault
       ``startup_branch_cut``, an injector wired to the wrong gate line in both the
       schematic and the layout, which reads 2.80 us at ss_cold on the extracted
       cell. The bias loop of the present design starts from leakage without its
       injector (1.52 us at ss_cold, extracted), so a plain cut is no longer a fault
       that the row can show.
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
     - Bench logic (``benches/st_sequencer_tb.sv``), row logic_bench: back-to-back
       8'hA5 with done polled every cycle, one-cycle sdi glitches around done, 8'hA5
       and wrong opcodes during the wait, and rst_n in every state, 0 failures. The
       planted fault ``stale_verdict`` (done and pass no longer cleared by 8'hA5) is
       caught.
   * - R8
     - A square-law detector at 100 mV overdrive turns 1 mV of offset into 0.43 dB,
       so a small detector gives 2 dB sigma.
     - moderate
     - Detectors run in weak inversion with devices of at least 20 um2, the
       comparator offset is at most 4 mV sigma, and each shunted sample finds its own
       shunt by an AC search.
     - The self-test rows with 8 samples at 5 corners, and row A4 below. The
       300-sample make target is not run yet.

Second review of the plan
-------------------------

A second reading of the plan and the specification, with nothing simulated, gave two
more cases. Each was run on the circuit as built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At ss_cold with the 1 ms ramp, a bias cell stuck at zero current settles
       within 5% of its own leakage at once, so a start-up figure taken against the
       end of the run reads about 0 us for a dead receiver.
     - serious
     - The 5% band is taken from the conducting operating point, solved separately
       at the same corner, and the run fails if that point carries under 1 mA. A
       current that never stays in the band gives the whole simulated time after the
       supply, a failing lower bound.
     - ``tests/test_startup.py`` (a flat leakage waveform must not pass), and the
       planted fault ``startup_branch_cut``, whose fast ramp at ss_cold misses the
       2 us limit.
   * - S2
     - With the detectors biased from lna_bias, a die whose bias cell is dead, or a
       test without the synthesizer tone, leaves both detector outputs equal, so the
       comparator decides on its own offset and about half of such dice pass.
     - serious
     - The sequencer strobes the comparator twice. The first strobe comes right
       after the command, with the series switch still off, and the reference
       detector must win it. The second, 24 cycles after st_en, is the verdict, and
       pass needs both. A dead bias or a missing tone gives the same decision at both
       strobes, so it fails. The detectors stay biased so that they are settled at
       the first strobe, and the benches start the tone with the start bit.
     - Rows selftest_dead_bias and selftest_no_tone, 4 samples at tt and ff_hot.
       Without mismatch the two strobes can see differences of 0.01 mV, and a die
       whose total offset lies within the comparator's noise could still pass
       without a tone. ngspice has no transient noise, so that share is not
       simulated.

Changes of architecture after the first runs
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - With the real LNA the verdict flipped at 15.52 dB at tt, 0.5 dB under the
       design threshold. The detector outputs carried a few mV of 2.44 GHz ripple,
       and the LNA path's ripple is shifted in phase against the reference path's,
       so their difference at the strobe depended on the LNA's phase.
     - moderate
     - A second filter pole in st_detector (20 kohm, 0.3 pF) after the 30 ns first
       pole. The threshold at tt moved to 15.87 dB.
     - ``make threshold`` at tt, ss_hot and ff_cold, no mismatch.
   * - A2
     - The threshold spread from 15.53 dB at ff_cold to 16.33 dB at ss_hot, and
       selftest_gain_14p5 passed in one sample each at ff_cold and ff_hot. Part of
       it is the series switch's on resistance (1.27 to 2.20 ohm) against the
       25 ohm at rfin.
     - serious
     - The divider's top leg holds an always-on switch of the same type at 7.4
       times the series switch's on resistance, so the reference follows the same
       drift. The switch block's own ratio spread fell from 0.45 to 0.24 dB.
     - ``make threshold`` at three corners, and the self-test rows with 8 samples
       at 5 corners.
   * - A3
     - The first-strobe check of S2 found the detectors still starting up 85 ns
       after an enable, with only 12 mV between them at tt.
     - moderate
     - The detectors are biased whenever the bias cell runs (about 60 uW), and the
       sequencer keeps the plan's ports.
     - Bench top prints the first strobe's difference, and the self-test rows.
   * - A4
     - With 8 samples at 5 corners, selftest_gain_14p5 passed in 7 of 40 samples
       and one ff_hot sample failed its first strobe. The detector pair and the
       comparator together showed about 7 mV sigma against a detector slope of about
       10 mV/dB. Each detector mirrored its own current through three small devices,
       and the comparator's latch devices were of minimum length.
     - serious
     - Both detectors take their gate from one shared line, set by a replica at
       five times their size in lna_bias, through 50 kohm with a 1 pF decap, so no
       mirror of their own adds offset and the whole input swing appears across the
       source. The comparator's input pair grew to 18 um2 and its latch devices to
       L = 0.26 um.
     - At ff_hot with 8 samples the pair's difference fell to 2.6 to 2.9 mV sigma at
       about 11 mV/dB, and every self-test row was met. Then the whole run with 8
       samples at 5 corners.
   * - A5
     - In that whole run, 2 of 8 dead-bias samples and 1 of 8 no-tone samples at tt
       passed. With both detector outputs within 0.05 mV, the comparator decided
       against its previous verdict at each strobe, because the NOR latch loaded
       the two StrongARM outputs unequally according to the state it held.
     - serious
     - Equal inverters buffer both StrongARM outputs into a NAND latch, so the load
       no longer depends on the stored verdict.
     - Rows selftest_dead_bias and selftest_no_tone.

Review of the first whole circuit
---------------------------------

The first whole circuit was read at the netlist and waveform level, with each case
below simulated on it by changing one or two bench lines in a copy. L6 to L9 came
from a second reader who had no part in the design.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - With the antenna port open during the self-test, as a tester with no RF load
       leaves it, the threshold fell from 16.03 to 15.18 dB at tt and from 15.65 to
       14.83 dB at ff_hot, because the injection's source impedance (the 4.6 ohm
       shunt leg and the series switch) is not small against 50 ohm in parallel
       with Zin. The same mechanism moves the threshold with Zin over corners.
     - serious
     - The injection's source is made stiffer within the plan. The attenuator's
       shunt leg is 98 rppd units (3.0 ohm) under a 16-unit series leg, the series
       switch is twice as wide (0.9 ohm on at ss_cold, 0.5 pF off, with Lg
       re-centred to 4.4 nH), its gate is held at RF by its own 2 pF decap, and the
       tracking switch in the divider grows with it. The README and the datasheet
       state that the test is specified with the port terminated in 50 ohm, with
       the measured shift for an open port.
     - The project's row selftest_open_port_14p5 (8 samples at ff_hot, port open,
       gain shunted to 14.5 dB, must fail). ``make threshold ANTENNA=open`` at five
       corners, in the README: the open port lowers the threshold by 0.46 to 0.59 dB.
   * - L2
     - det_lna was still rising by about 0.4 mV/ns at the verdict strobe. With 96
       cycles in place of 24 (what a 25 MHz tester gives) the threshold moved by
       -0.31 dB at ss_cold, -0.21 dB at tt and -0.14 dB at ff_hot, so the verdict
       depended on the tester's clock rate.
     - serious
     - The shared gate line is 10 kohm with 2 pF to vss (20 ns), and the decap
       returns to vss, because a gate that followed vdd took the supply's RF
       ripple, in phase with rfout, onto the detector. The first pole's capacitor
       is 75 fF (about 29 ns with the comparator and filter behind it) and the
       ripple filter 60 kohm with 37 fF. The tester clock is a bench parameter.
     - ``make threshold TESTER_MHZ=25`` at tt and ff_hot against the 100 MHz
       thresholds, in the README: 16.01 against 16.00 dB and 15.90 against
       15.88 dB.
   * - L3
     - Each comparator strobe lifts both detector outputs by 130 to 180 mV. The
       share that comes from mismatch of the pair's capacitances is not in the
       kit's mismatch model and is bounded by no run.
     - moderate
     - Bench selftest prints the differential step of the detector outputs in the
       100 ps after the verdict strobe (cmp_kick_mv). At the threshold it is a
       fraction of a tenth of a dB, so the pair was left as it is.
     - The project's row selftest_kick: 8 samples at tt with the gain set to
       16.0 dB, within +-0.25 mV, a quarter of the detector difference for 0.1 dB
       at ff_hot (9.4 mV/dB). The clean sign-off run read -0.12 to -0.10 mV,
       and single runs at 16.0 dB read 0.02 mV at ff_cold and 0.05 mV at ff_hot.
   * - L4
     - A two-tone transient on the transistors gives lower and upper IM3 products
       3 to 5 dB apart, which a memoryless cubic cannot show, so the model's IIP3
       can read better than the worse product.
     - moderate
     - The model's IIP3 is compared with a two-tone transient on the transistors at
       tt (``make two_tone``), both products, and the difference is stated in the
       datasheet.
     - ``make two_tone`` at tt: the products differ by 0.86 dB at -45 dBm a tone and
       0.71 dB at -35 dBm, and the model (-12.28 dBm) reads 1.60 dB over the worse
       product at -45 dBm and 2.45 dB under it at -35 dBm.
   * - L5
     - Rollett K above 1 proves unconditional stability only with the magnitude of Delta under 1.
     - minor
     - Bench lna_sp prints mu (Edwards and Sinsky) and the largest magnitude of Delta from
       0.1 to 10 GHz beside K, as figures with no row.
     - Bench lna_sp at five corners, figures mu_min and delta_max beside k_min.
   * - L6
     - No capacitor joined vdd to vss, the cascode gate tied straight to vdd, and
       the tank capacitor returned to vss while its inductor returned to vdd. With
       0.5 nH in series with vdd the gain at ss_hot fell to 16.18 dB, and with
       1 nH and 0.2 ohm the gain at tt read 14.08 dB.
     - serious
     - Every bench feeds vdd through one supply model, a bond wire of 1 nH and
       0.2 ohm (``benches/supply.inc``). The tank capacitor sits across the tank
       inductor, the cascode gate is fed from vdd through 2 kohm with 1.9 pF to
       vss, and lna_core carries a 29 pF MIM bank in series with 6.6 ohm of rppd,
       which damps its resonance with the bond wire. An undamped bank of the same
       size left an 8 dB gain peak at 0.9 GHz.
     - Every row, each bench with the supply model. K, mu and the gain from 0.1 to
       10 GHz show no resonance of the bank (bench lna_sp).
   * - L7
     - With no tone or a dead bias cell both strobes see the same small offset,
       while .noise gives about 0.39 mV rms across the detector outputs, so such a
       die could pass in 9 to 25% of tests.
     - moderate
     - While st_en is low, a switch in the comparator loads nodep, so that equal
       inputs read as the LNA ahead by 3.9 to 15.2 mV over corners (design bench
       comparator_offset, 60 kohm inputs). A dead path then loses the reference
       check, and passes only if the noise difference between the two strobes
       exceeds that offset. A live reference still wins the check by 29.7 mV or more
       in every sign-off sample.
     - The project's rows selftest_dead_bias_check and selftest_no_tone_check
       (reference_won, 4 samples at tt and ff_hot) and rows selftest_dead_bias and
       selftest_no_tone. Design bench detector_noise estimates the noise difference
       between the strobes from .noise at 0.60 (ss_cold), 0.75 (tt) and 0.88 mV
       rms (ff_hot), which puts the offset 6.5 to 17.5 of those apart.
   * - L8
     - M1 carried 3.46 mA at ss_cold and 10.96 mA at ff_hot, and its gm spanned
       -29% to +32% about tt, because the replica's Vds was its Vgs while M1's was
       set by the cascode, and the beta multiplier's long devices followed another
       law than M1's short fingers.
     - moderate
     - The beta multiplier is built of M1's kind (3 um fingers at L = 0.13 um, at
       M1's current density) with cascoded halves and a mirror whose three legs
       are cascoded to one Vsd. The replica is cascoded by a finger of M2's kind
       from the cascode gate, and that gate is clamped from vdd by one diode of
       each kind, so M1's Vds and the replica's agree. R1 is made of short rppd
       bars, whose spread is smaller. The detector line keeps its long-channel
       loop.
     - The project's row m1_gm (lna_ac.m1_gm_ms within 15% of its 67.3 mS at tt,
       five corners). The supply power at ff_hot is recorded in the README.
   * - L9
     - The start-up sensing leg stayed on while the loop ran (51 to 467 nA), and
       bench startup printed only the injector's current, so the branch current
       would have read zero whatever the leg drew.
     - minor
     - Each loop's start-up has a sense device copying the loop current, a hold
       device whose source is the loop's own gate node, and a PMOS injector. Once
       the loop runs, sense rises to vdd and the hold device is below threshold,
       so no device of the branch conducts.
     - Design bench startup_branch (``benches/design.toml``, schematic, because an
       extracted cell's devices carry other names) prints the current of every
       start-up device at the end of both ramps.

Extraction
----------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - Magic writes every gate finger and every resistor unit as a device of its
       own. With lna_core extracted so, bench top at tt took 551 s of CPU against
       163 s on the schematic, and a self-test verdict with the extracted st_switch
       took 27 minutes against under 3, because of its floating nets' 1e15 ohm paths
       to ground, so CI could not run the self-test rows. Finger by finger the core also read 21.34 dB of gain and
       -15.4 dB of S11 at tt, against 22.60 dB and -18.7 dB with the same
       extraction's fingers merged, because each one-finger device carries its own
       edge capacitance, which the kit's multi-finger model shares.
     - moderate
     - The whole-circuit configuration simulates each drawn block from its own
       extraction (``maavik/fingers.py``): Magic's netlist with the fingers of each
       device merged into one multi-finger device, equal resistor units into one
       instance with a multiplier, and 1e9 ohm for a floating net's path to
       ground, every capacitance kept. The block's own
       configuration signs it off on Magic's netlist as it is. The finger-by-finger
       figures at tt are stated in the README.
     - ``tests/test_fingers.py``, and the receive rows at tt run both ways.
   * - E2
     - The rows simulate capacitance-only extraction, so no check sees wiring
       resistance. Magic's RC extraction of the drawn st_switch, in a DC ratio
       bench at tt, moves the attenuation from -17.06 to -16.29 dB while the
       divider stays at -7.33 dB. The self-test would then inject about 0.75 dB
       more against its reference and its threshold fall by as much, against a
       systematic budget of 0.4 dB. The rppd array's vss return is the largest
       share.
     - serious
     - Open. The first drawing's long Metal1 feeds were replaced by a strap per
       column, Metal2 doubling, a Metal4 vss plane and a TopMetal2 ground plate,
       which took the error from 1.57 to 0.77 dB. Series and shunt units with
       equal via paths and an RC ratio check are the next step.
     - On the pending list (st_switch_wiring_resistance).

Model and self-test changes
---------------------------

The changes below came with the behavioural model and the comparator work, and were
read against the same questions as the plan: what they move, at which corner, and
which row would show it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The LNA-side detector, always biased for the reference check, returned a
       cubic current into rfout through its 0.4 pF input, so the model's IIP3 read
       -14.47 dBm at tt and -14.67 dBm at ff_cold.
     - serious
     - Both detectors take their input through 0.2 pF. IIP3 is -12.53 dBm at worst
       (ss_cold), and the threshold moved by 0.02 to 0.04 dB.
     - Row iip3 at five corners and ``make two_tone``.
   * - M2
     - Halving the detectors' input lowered the detector slope by about 30%, to
       9.4 mV/dB at ff_hot, so the comparator's own offset weighs more in dB. In
       the mismatch record at ff_hot and 14.5 dB, sample 27 passed with the detector
       pair 9.46 mV on the reference side: the comparator's offset exceeds that in
       this draw, and it still did with the reference-check switch held off.
     - serious
     - Open. The comparator's offset in this draw was not traced to a device.
       Larger latch devices (now 1 and 2 um2), or a detector gain restored by its
       load, are the candidates.
     - The mismatch record at ff_hot and 14.5 dB (150 of 300 samples, 3 pass), in
       the README and the datasheet, and the pending list (mismatch_300). The
       8-sample sign-off rows at 14.5 dB are met at every corner.
   * - M3
     - The reference-check offset must not move the verdict, and a switched input
       device kicked the detector outputs unequally.
     - moderate
     - The offset is a switch behind the pair, on while st_en is low, with an
       always-off copy on the other side. The verdict strobe sees the same load on
       both sides.
     - Design bench comparator_offset: the trip point with the offset off lies
       within 0.23 mV of zero (the ramp's half step) at five corners. Rows
       selftest_design_gain, selftest_gain_17p5 and selftest_gain_14p5.

Review of the finished specification
------------------------------------

With every row met and every planted fault caught, the landed design was read again by
two readers with no part in it, one on the circuits and benches, one on the layouts, who
showed each finding with runs on a copy. They also simulated the drawn blocks extracted
with wire resistance, which the sign-off rows do not. L11, L12, P3 and P5 are built by
later work and are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L10
     - The model's cubic term was fitted from single tones at -45 to -33 dBm, where
       the transistors' IM3 already rose only 2.65:1, so row iip3 read -12.28 dBm at
       tt while a two-tone transient on the transistors gave -14.35 dBm on the upper
       product and -13.47 dBm on the lower, under the specification's -14 dBm.
     - serious
     - The model bench fits a3 from a two-tone transient on the transistors at three
       levels, from the worse product, and refuses a sweep whose products do not rise
       3:1 within 0.3 dB/dB. The LNA-side detector, whose cubic current returned into
       rfout and made almost all of the IM3, is disconnected from rfout outside the
       test (rows D1 to D4).
     - Bench model at five corners, ``make two_tone`` at five corners, and
       ``tests/test_model_fit.py``.
   * - L11
     - The comparator's offset is 7.2 mV sigma (input pair 3.8 mV, cross-coupled PMOS
       3.6 mV, cross-coupled NMOS 4.6 mV), and with the detector slope of 6.5 mV/dB at
       ff_hot, 3 of 150 dice passed with the gain at 14.5 dB.
     - serious
     - Not built yet. An input pair near weak inversion or a preamplifier, latch pairs
       of larger area and L, and the project's own sigma row.
     - On the pending list (mismatch_300).
   * - L12
     - The detector pair alone gives 3.0 mV of output offset sigma, and the detector
       slope spreads from 24.9 mV/dB at ss_cold to 6.5 mV/dB at ff_hot.
     - serious
     - Not built yet. A slope held within 2:1 over corners, or a decision that an
       offset can only make fail, and both detectors drawn as one matched cell.
     - On the pending list (mismatch_300).
   * - L13
     - The drawn st_switch's wiring moved the open-port threshold from 15.32 to
       14.85 dB at ff_hot once its resistance counted (vss return 0.73 ohm, att node
       1.5 ohm).
     - serious
     - The shunt return and the att node drawn as plates with full via arrays up to
       top metal, the series units among the shunt units, the series switch under
       the array's centre. On commit d898bb7 the vss return is 0.051 ohm from the
       units' heads to the pin, 0.032 ohm of it the heads' own contacts, and att 0.005
       ohm beyond the heads. On st_switch alone at 2.44 GHz, RC against
       capacitance-only moves rfin over ref by +0.004 and +0.015 dB at tt and ff_hot
       with 25 ohm at rfin, and by +0.050 and +0.063 dB with 50 ohm (the port open),
       against +0.371 and +0.454 dB before.
     - Bench st_switch_ac under ``benches/st_switch_wiring.toml`` and its
       capacitance-only twin. The threshold search through the whole circuit under RC
       (``make rc_threshold``) is not run, because one RC self-test run took over 30
       minutes; it is on the pending list.
   * - L14
     - M1's gate rails (3.45 ohm average over 138 fingers) raised the noise figure by
       0.27 to 0.30 dB, and the source pin at one end of the plate (0.49 ohm) took
       M1's gm at ss_hot from 60.79 to 57.15 mS, under row m1_gm.
     - serious
     - M1's gate fed along each section from a top-metal bus through rows of
       separate via stacks, the source plate strapped in top metal with its pin at
       the centre, the out pin at the tank capacitor. The core's gate went from 3.45
       to 0.35 ohm and its source from 0.49 to 0.16 ohm, and with only lna_core in RC
       its cost at ss_hot fell from 0.27 to 0.09 dB of noise figure and from 6.3 to
       2.2% of gm.
     - ``make rc_record``, all three drawn blocks in RC: still 0.11 to 0.14 dB of
       noise figure and 6.6 to 7.7% of gm over four corners, most of the gm in
       lna_bias's wiring. On the pending list (wiring_resistance).
   * - L15
     - The replica and the bias cell's matched units were two-finger devices on their
       own active while M1 sits in runs of 46 fingers, a difference that no model
       without stress terms can show.
     - moderate
     - The copies placed in runs of active of the same finger pitch with dummy gates.
     - Layout scripts of lna_core and lna_bias, read with their pictures.
   * - L16
     - Nothing guarded the tone's leakage to the antenna with the test off (-60.3 dBm
       at tt, -59.5 dBm at ss_hot, through 0.11 pF from att to rfin).
     - minor
     - The project's own row tone_leakage, at most -55 dBm at every corner.
     - Bench tone_leakage at five corners.
   * - L17
     - CI ran 44 minutes on 8 cores, mostly 152 self-test verdicts of about 100 s of
       CPU each, and would need about three hours on 2 cores.
     - serious
     - Each verdict made cheaper, never fewer runs. The verdict was measured sample by
       sample, and 36 steps a period with KLU (105 s of CPU) is the cheapest setting
       within 0.02 dB of a finer run. A shorter wait needs faster detectors and is not
       built.
     - The clean ``.ci/run`` of commit 566531c: 69 minutes (1:08:55) and 7.10 CPU hours, so
       still over. On the pending list (ci_time).
   * - P1
     - The plan's sequence had lost the reference check, so a self-test in power-down
       would pass about half of all dice.
     - serious
     - The sequence keeps its reference check and switched offset, and pass needs both
       decisions. The RTL already did.
     - Rows selftest_dead_bias, selftest_no_tone and their check rows. The power-down
       row comes with the modes, not built yet.
   * - P2
     - Switching both detectors on with st_en leaves them unsettled at the reference
       check, and switching only the LNA-side one undoes L7.
     - serious
     - Both detectors stay biased, and the LNA-side detector is disconnected from
       rfout by a PMOS series switch outside the test.
     - Rows selftest_no_tone_check and selftest_dead_bias_check.
   * - P3
     - The self-test budget left out the open port, and the 300-sample criterion asked
       for more room than the budget gives.
     - serious
     - Not built yet. The budget taken at the two tightest cases with the threshold
       re-centred, at most 0.2 dB random sigma, and a room of 4 sigma plus 0.2 dB.
     - On the pending list (mismatch_300).
   * - P4
     - The cost table left out runs already in CI and costed a verdict at 45 s where it
       took about 100 s.
     - serious
     - Every row costed before it is built, and a verdict brought to 45 s of CPU.
     - The wall and CPU time of a clean-clone ``.ci/run``, in the README.
   * - P5
     - Power-down held by pd keeps the start-up injectors drawing about 3 uA each.
     - moderate
     - Not built yet. pd holds the sense nodes and cuts the clamps.
     - Comes with the power-down rows.

Detector disconnect switch
--------------------------

The LNA-side detector's switch was read before it was built by a reviewer who had no
part in it, working by hand from the netlists with single-device runs of the kit's models.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A PMOS switch in front of each detector, with the reference switch's gate at vss,
       has no gate drive on the reference side, because ref sits near 0 V on the
       divider. A resistor to vdd then saturates the switch, the reference detector
       receives 37 to 39 dB less, every good die loses the reference check, and 5 to
       9 uA flow from vdd into the divider.
     - serious
     - Both detectors take their input through a 4 pF DC block, and both sides of each
       switch sit at vdd through 50 kohm, so both channels are at vdd and draw no current.
     - Rows selftest_design_gain, selftest_gain_17p5 and the check rows.
   * - D2
     - With the detector on rfout only during the test, the test sees a gain different
       from the one in use, by 0.35 to 0.53 dB with the switch gate driven through an
       inverter's output resistance. Built so, with the gate decap, the AC gain at
       2.44 GHz moved by -0.8 dB (ss) to +0.7 dB (ff) from receive to test, because the
       detector's input (about 0.1 pF and 3 to 4 kohm) retunes the tank, and the
       threshold moved from 16.14 to 16.31 dB at ss_cold and from 15.44 to 15.30 dB at
       ff_hot with the port open.
     - moderate
     - The gain of the shunt search stays the gain in use (st_en low). Each detector
       carries a stand-in load (a switch like its own into 69 fF) that is on while the
       detector is cut off, so the tank sees about the same load in both modes.
     - The project's row test_gain_shift, within 0.15 dB at five corners, and
       ``make threshold``.
   * - D3
     - A 10 um switch (150 to 280 ohm on) would cost about 15% of detector slope.
     - moderate
     - The switch is 20 um wide (80 to 150 ohm).
     - ``make threshold``, and the slope record with the detector work.
   * - D4
     - One switch gate driven through an inverter and the other tied hard to vss would
       read the two detectors differently at RF.
     - minor
     - Each detector carries its own inverter and gate decap, so both gates are driven
       alike. The reference detector's sense input is tied to vdd.
     - ``make threshold`` at five corners.

The stand-in load was read by a second reviewer before it was kept, working by hand with a
single-device run of the kit's PMOS. It found the stand-in's own distortion (intercept near
+0.4 dBm at ss_hot), noise (about 0.013 dB of noise figure), switching charge (about 5 uV at
the detector source at the verdict strobe), mismatch and crossed-corner spread small, and two
minor points.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D5
     - The admittances first quoted for the stand-in belonged to a 73.5 fF version.
       With 69 fF, the stand-in shows G 147 to 351 uS and C 124 to 135 fF and the
       connected detector G 229 to 358 uS and C 123 to 129 fF. The largest difference,
       +82 uS at ff_cold, is about -0.11 dB.
     - minor
     - The figures of the present netlist are the ones given here and in the datasheet.
     - Row test_gain_shift.
   * - D6
     - The match between receive and test gain lived only in a design bench, so an
       extracted detector with 10 fF more behind its switch than behind the stand-in
       (about 0.09 dB at the bcs corners) would go unseen.
     - minor
     - The project's row test_gain_shift (bench test_gain, within 0.15 dB at five
       corners), which runs on whatever view of the detector the configuration holds.
     - Row test_gain_shift.

The first clean run after the detector switch failed two fixed-seed self-test rows,
because the new devices changed every later mismatch draw. They are kept here as
findings of that run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D7
     - At tt without the tone, sample 3 won the reference check: its detector pair
       favoured the reference by 3.8 mV and its comparator by more than the switched
       offset's 8.1 mV less that.
     - serious
     - The switched offset grew by a quarter (10.2 mV at tt, 18.9 mV at ff_hot), inside
       the 28.2 mV by which a live reference leads the check at ff_hot.
     - Row selftest_no_tone_check, and rows selftest_design_gain and
       selftest_gain_17p5 for the live check.
   * - D8
     - At ff_hot with the port open, sample 1 passed at 14.5 dB, its detector pair
       0.5 dB and its comparator more than 0.7 dB towards the LNA side. No divider trim
       from 10 to 14 units holds both it and sample 3 of the 17.5 dB row.
     - serious
     - Not fixed. The detectors and the comparator must meet the random budget of the
       plan (2.5 and 1.5 mV), which the next work builds.
     - On the pending list (maavik:spec:selftest_open_port_14p5), and mismatch_300.

Width-dependent metal spacing
-----------------------------

The drawn blocks were measured against the kit's rules for the space beside a wide
metal line, which the sign-off DRC does not report where both lines are wide.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - Twelve spaces between two wide lines were under the kit's width-dependent
       rules: M1.e (1) and M2.e to M4.e (3 each) in lna_core, M3.e (1) in lna_bias,
       TM2.bR (1) in st_switch. The kit's deck measures these rules as the
       separation between a metal and its own wide part, which gives no pair where
       both lines are wide, so signoff's drc passed all three blocks.
     - moderate
     - Each space was opened to the rule (see Design failures, spaces beside wide
       metal lines), and the project's own check of M1.e, M1.f, M2.e to M5.e, M2.f
       to M5.f and TM2.bR stands in for the deck's.
     - ``tests/test_wide_space.py`` in ``make test`` (each drawn block, and made-up
       shapes of known space), and ``make wide_space``.
