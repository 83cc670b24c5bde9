Design failures
===============

Each entry is a failure met while building maavik, with its cause and the fix.

Noise source resistor at the wrong temperature
----------------------------------------------

The first noise figure measurement held the 50 ohm source at 290 K with the
resistor's instance parameter ``temp=16.85``. The matched 4:1 pad then read 6.23 dB
at 27 C instead of 6.13 dB, and the same 0.09 dB excess at 85 and -40 C. ngspice 45
took the instance temperature as 317 K, a constant offset from the intended 290 K,
whatever the circuit temperature. The source resistor is now noiseless
(``noisy=0``) and its own share, 4 k T0 Rs at T0 = 290 K, is formed in the
measurement, so F = 1 + added noise / source share. The pad now reads 6.73, 6.13
and 5.33 dB at 85, 27 and -40 C (``tests/test_noise_figure.py``).

Self-test threshold low with the real LNA
-----------------------------------------

The first whole-circuit threshold search put the flip at 15.52 dB at tt, against
15.88 dB with an ideal gain stage in the detector's own testbench. The detector
outputs carried a few mV of RF ripple, and the two detectors see it at different
phases once a real LNA sits in one path. A second filter pole in st_detector
removed most of it, and the flip moved to 15.87 dB.

Self-test threshold drifting with the switch's on resistance
------------------------------------------------------------

The 14.5 dB row passed in one of eight samples at ff_cold and at ff_hot, because the
threshold fell to 15.53 dB at ff_cold while it rose to 16.33 dB at ss_hot. The series
switch's on resistance moves from 1.27 to 2.20 ohm over corners against the 25 ohm at
rfin. An always-on switch of the same type now sits in the reference divider at 7.4
times that resistance.

First strobe before the detectors had settled
---------------------------------------------

The reference check of the self-test first ran with the detectors enabled at the
start bit. Their bias line slews at 2 uA, so 85 ns later the reference detector was
only 12 mV ahead. The detectors are now biased all the time.

ngspice traps met in the benches
--------------------------------

- In a ``let`` line, ``>`` redirects the output to a file, so ``let pass = v > 0.6``
  wrote a file named after the right-hand side. Comparisons use ``gt``.
- The co-simulated sequencer cannot be reloaded. ``reset`` after the first analysis
  gave "This VVP simulation has already run and can not be reused", so the
  self-test's shunt search runs in decks of its own without the sequencer, with the
  same devices in the same order, and the verdict run checks that its mismatch draw
  equals the search's.
- ``wrs2p`` writes no Touchstone file unless a vector ``Rbase`` exists.
- A ``save`` before ``op`` limits what a later ``ac`` keeps, and ``reset`` drops the
  ``save`` list.

Detector pair and comparator offset over budget
-----------------------------------------------

With 8 mismatch samples at every corner, the 14.5 dB row passed in 7 of 40
samples, and one ff_hot sample failed the reference check at the first strobe. The
detector outputs differed by about 7 mV sigma against a slope of about 10 mV/dB,
far over the random budget. Each detector had its own mirror chain and replica, of
devices down to 4 um2, and the comparator's latch devices were of minimum length.
Both detectors now share one gate line from a replica in lna_bias, with a decap
that holds the gate still at RF, and the comparator's pair and latch devices are
larger. The pair's difference fell to under 3 mV sigma at about 11 mV/dB.

Comparator memory through its latch
-----------------------------------

Dice with a dead bias cell or no tone must fail the self-test, because both strobes
then see the same inputs. Three of 16 such samples at tt passed. The waveforms showed
the StrongARM deciding 0 at the first strobe and 1 at the second with inputs 0.02 mV
apart and of the same sign. The NOR latch behind it loaded the two outputs according
to the verdict it held, which gave an offset that flipped with every decision. Equal
inverters now sit between the StrongARM and a NAND latch. A larger filter capacitor
against the comparator's kickback was tried too, and dropped, because on the
detector's 125 kohm node it slowed the first pole to about 280 ns.

Self-test threshold still spreads over corners
----------------------------------------------

After the tracking switch, the shared detector gate and the comparator changes, the
no-mismatch threshold lay at 16.03 dB at tt, 16.47 at ss_cold, 16.38 at ss_hot, 15.73
at ff_cold and 15.65 at ff_hot, a spread of 0.82 dB against 0.4 dB in the plan. Most of
it was the injection's source impedance (4.6 ohm and the series switch) against 50 ohm
in parallel with Zin, which moves with the corner, and part was detectors still settling
at the verdict strobe. With a 3.0 ohm shunt leg, a series switch of twice the width and
detectors that settle within the wait, the threshold lies between 15.96 and 16.18 dB.

Supply resonance of the first decoupling bank
---------------------------------------------

With the bond wire of the supply model in every bench, the gain at tt fell from 22.5 to
14.1 dB, because the tank's RF current and the cascode gate both returned through it.
An undamped 29 pF MIM bank restored the in-band gain but resonated with the 1 nH wire
near 0.9 GHz, where it left an 8 dB gain peak. The bank now sits in series with 6.6 ohm
of rppd, close to sqrt(L/C), and the gain from 0.1 to 10 GHz has no peak.

Bias cell of the input device's own kind
----------------------------------------

Building the beta multiplier from short devices like M1 brought several failures before
it held M1's gm within 10% over corners.

- The replica's cascode was first biased through a series resistor with its gate taken
  from ibias. M1 was left with about 0.2 V of Vds and the output PMOS reached triode at
  ss_cold, where the operating point failed every stepping method. The cascode gate is
  now clamped from vdd by a diode of M2's kind on one of M1's kind, and the replica is
  diode-connected through its cascode.
- The diode and current-source legs of the PMOS mirror sat at different Vsd, which moved
  the ratio and took gm to -13% at ss_hot. All three legs are cascoded to one Vsd.
- The PMOS cascode gate was first biased from the loop's own current, so with the loop
  off the cascodes were off too. That made a nearly stable low state and a start-up of
  1.1 to 1.7 us. The gate is now biased from the clamp voltage.
- An NMOS injector with its gate on the clamp node could not lift the loop's gate past
  the clamp voltage less a threshold, and ss_cold took 1.68 us. A PMOS injector switched
  by a sense node replaced it.
- A long-channel pull-down on the sense node drew 67 to 203 nA in operation, because the
  long device's threshold is lower than expected. The hold device's source now sits on
  the loop's gate node, so it switches itself off once the loop runs.
- A loop of M1's kind follows another current law over corners than the long-channel
  loop for which the detectors' gate line was set, so ibias_det could not be derived
  from it. The long-channel loop is kept for the detector line.
- Long rppd bars alone spread gm by 10.4 to 11% over process. R1 is made of short bars,
  whose head resistance spreads less.
- With the new loop, cutting the start-up branch no longer stops it, because the loop
  starts from leakage (1.52 us at ss_cold on the extracted cell). A miswired hold device
  is overwhelmed by the injector too. The planted start-up fault is an injector whose
  drain lands on the PMOS cascode gate line instead of ngate, drawn so, which holds the
  loop off (2.80 us at ss_cold).

Drawing lna_core
----------------

- LVS reported vss and src shorted through the substrate net. The Metal5 plate of xcgs is
  the MIM's width plus 0.6 um on each side, and it touched the ground strap's Metal5 tab.
  A net trace on the GDS found the joined shape, and the strap was moved.
- The kit's via stack draws wider metal than its cut count suggests in large arrays,
  which gave M3.b spacing errors. Stacks are now sized from the instance's bounding box.
- The decoupling bank was first netlisted as three 80 um squares, over the 5625 um2 that
  one MIM may cover (MIM.g). It is four 103.65 by 46.31 um caps of the same total area.
- Gaps between MIM plates, the out stack beside the tank capacitor and xrd beside its tap
  row gave TM1.b, M5.f and pSD.b errors in the first full drawing. The gaps are filled
  with TopMetal1 of the same net and the shapes moved apart.

Drawing lna_bias
----------------

- Neighbouring PMOS PCells' own pSD left 0.24 um slivers (pSD.b). One pSD rectangle now
  covers the whole PMOS area.
- The three mirror-leg buses on Metal2 at 0.6 um pitch left 0.2 um gaps (M2.b). The pitch
  is now 0.65 um.
- A via stack centred on a 0.615 um rppd head landed off the 5 nm grid. The stack helper
  snaps its centre to the grid.
- xm6's gate bar was first drawn with the pair's finger count and ran into xr21. xm6 has
  its own bar.
- Salicide-block gaps of 0.385 and 0.4 um between resistor bars broke Sal.b (0.42 um).
  The bars and rows were moved apart.
- xm26's narrow strips and xm25's gate pad were under the least Metal1 area (M1.d), and
  each got a pad.
- LVS found pdet shorted to vdd, because xc21's Metal5 plate overlapped the Metal5 of the
  vdd stack on the ring. The capacitor moved 1.1 um.
- With the wire loads removed, the schematic's bias cell started 1 to 2 us after the fast
  ramp at ss_cold (2.06 us in the startup row), while the drawn cell, with about 11 fF on
  its sense node, started at once. On a fast ramp xm8's drain and xm10's gate pull sense
  up with vdd before xm9 can hold it, so the injector stayed nearly off. Each loop's sense
  node now has 38 fF of MIM to vss, and both views start within 0.81 us at ss_cold.

Self-test repairs met on the way
--------------------------------

- The detectors' gate decap first returned to vdd. The gate then followed the supply's
  RF ripple, which is in phase with rfout, and the threshold moved with the supply's
  impedance. The decap returns to vss.
- Tied straight to vdd, the tracking switch's channel capacitance put the tone on the
  supply, and through the tank onto rfout. Its gate is fed through 20 kohm with 1 pF.
- The wider series switch's overlap capacitance, through its driver's on resistance,
  made a lossy shunt at rfin worth 0.13 to 0.19 dB of noise figure. The series gate has
  its own 2 pF decap.
- With gear integration at 40 steps a period the verdict run read the LNA's gain up to
  0.4 dB away from the AC gain that the shunt search sets, because gear damps and shifts
  the resonances. The verdict run integrates with the trapezoidal rule.

Slow transients on extracted netlists
-------------------------------------

Magic's netlist of lna_core made bench top take 551 s of CPU at tt against 163 s on
the schematic, because every gate finger is a device. Merging each device's fingers
brought it back to the schematic's cost. The extracted st_switch then made a self-test
verdict run for 27 minutes against under 3 on the schematic. Its 140 rppd units as
separate instances and its floating nets, each tied to ground through 1e15 ohm, were
tried apart: the floating nets' paths alone made the difference, and at 1e9 ohm the run
took its usual time with the same verdict (281.11 mV at tt both ways). The project's
merged extraction keeps every capacitance and gives floating nets 1e9 ohm.

Self-test runs that gave no value in the clean CI run
-----------------------------------------------------

The clean run of the landed revision ended with two self-test runs that gave no value,
and so no verdict line for their rows.

- tt, 14.5 dB, sample 8: the bench's own check that the verdict run draws the same
  mismatch as the shunt search stopped it, because the two operating points of M1's
  current differed by 3.3e-5 of their value against an allowance of 1e-6. The solver
  stops its Newton steps at reltol 1e-4, so the allowance was tighter than the
  operating points it compared. It is now the search's reltol, 1e-4. Over 597 later
  runs (sign-off, mismatch and crossed corners) the two operating points differed by
  at most 6e-6, while another draw moves M1's current by some 8% (5.6 to 7.4 mA over
  the eight tt samples).
- tt, dead bias, sample 2: ngspice stopped near the verdict strobe with 'timestep too
  small', naming the current of the ideal 0 V source that held a gate line of the bias
  cell at its rail. The defect now shorts each gate line to its rail through 10 ohm,
  which holds the loops off as hard; the same sample then ran to its verdict (fail).

Reference check offset reversed by the kick
-------------------------------------------

The first switched offset put a small input device (3/0.75 um) beside the reference
side of the comparator pair, switched from the tail while st_en was low, with an
always-off copy on the other side. With the 1 kohm inputs of the comparator's own
bench it moved the trip point by 9.1 mV towards the LNA side at tt, ss_cold and ff_hot.
In the whole circuit the no-tone dice then passed, because the detector outputs sit
behind 60 kohm: at the reference check the switched device's channel kicked det_ref
17 mV further than det_lna during the evaluation, so the reference won. The offset now
comes from a switch that loads nodep behind the pair, with no gate on a detector output.
It moves the trip point by 3.9 (ss_cold) to 15.2 mV (ff_hot) with 60 kohm inputs, and
the no-tone and dead-bias dice lose the reference check.

On the way, a device from tail to nodeq gated by st_en gave 1.0 mV at 0.3/2 um and
27.6 mV at 0.3/1 um, too steep a law to hold over corners, and a MIM capacitor of
1.5 fF behind the switch moved the trip point by more than 20 mV.

Logic bench traps
-----------------

- Reset at time 0: with rst_n given its 0 by a declaration's initial value there is no
  edge, so the asynchronous reset did not act until the first clock and the outputs
  read x at 1 ns. The reset test drives rst_n from x to 0 at time 0. The whole-circuit
  tester holds its reset low past the first clock edge, so it was not affected.
- The first reset test counted 144 unknown outputs that were all 0, because Icarus 13's
  ``$isunknown`` returned true for a 0 bit of an unpacked-array element. It now tests
  packed vectors with ``=== 1'bx`` and ``=== 1'bz``.
- Icarus 12 rejects an array literal assigned inside an automatic task, so the bench
  assigns element by element and runs under both versions.

Flow script traps
-----------------

- The flow script stopped before running with 'layer: unbound variable', because an
  apostrophe in the message of a ``${FLOW_HOME:?...}`` expansion opened a quote that
  ran into later lines. The message has no apostrophe now.
- With HOME empty, yosys and KLayout wrote their state into ``/.local`` and
  ``/.klayout``. The script points HOME at ``build/flow/home`` when it is empty.

IIP3 held down by the self-test detector
----------------------------------------

The first model run read an IIP3 of -14.47 dBm at tt and -14.67 dBm at ff_cold,
against the specification's -14 dBm. With the LNA-side detector's input moved off
rfout, the gain stayed flat over the three sweep levels (22.4691, 22.4690 and
22.4686 dB at tt), so the distortion came from the detector: its weak-inversion
device, driven at its source through 0.4 pF, returns a cubic current into rfout. Both
detectors now take their input through 0.2 pF, which cuts the swing at the device
(by about 1.2 dB, estimated as a capacitive divider with the source node's own
capacitance, not simulated). The IIP3 rose to -12.28 dBm at tt and -11.97 dBm at ff_cold, and the
worst corner is now ss_cold at -12.53 dBm. The detector slope at the threshold fell by
about 30% (13.6 mV/dB at tt and 9.4 mV/dB at ff_hot, from the 14.5 and 17.5 dB rows),
so a given offset weighs more in dB, and the threshold moved by 0.02 to 0.04 dB.
Disabling the detectors during receive was not taken, because an earlier test that
enabled them at the start bit found the reference only 12 mV ahead at the first
strobe.

Self-test escapes after the IIP3 fix
------------------------------------

After the detectors' input capacitor was halved, 150 mismatch samples at ff_hot with
the gain set to 14.5 dB gave 3 passing dice (samples 27, 102 and 107), where 135
samples of the earlier circuit gave none. Their detector pairs lay 9.5 to 10.5 mV on
the reference side, about 1.5 dB at the 6.5 mV/dB slope of that corner and gain, so
the comparator's own offset decided them. Sample 27 still passed with the
reference-check switch held off. The slope had fallen by about 30% with the smaller
input, and the comparator's offset, which the larger slope had covered, now shows. It
is open: larger latch devices in the comparator, or a detector gain restored by its
load, are the candidates.

IIP3 met by a fit outside the cubic region
------------------------------------------

Row iip3 read -12.28 dBm at tt from a cubic fitted to single tones at -45 to -33 dBm,
while a two-tone transient on the transistors gave -14.40 dBm on the upper product
and -13.40 dBm on the lower (-65 to -55 dBm a tone, IM3 rising 2.98 to 2.99 dB/dB).
Over the single-tone levels the transistors' IM3 rose only about 2.65:1, so the fit
read the intercept where it had already moved. The model bench now fits a3 from the
worse product of a two-tone sweep and refuses one whose products do not rise 3:1
within 0.3 dB/dB. With the LNA-side detector's input moved off rfout in a copy, the
worse product read +2.2 dBm at tt, so the detector made almost all of the IM3. The
detector is now cut off from rfout outside the test (next entry). The transistors'
products at -65 dBm a tone then lie 134 dB under the tones, where the trapezoidal
transient's own error moved them by 2 dB from 64 to 128 steps a period, so the sweep
moved to -45, -40 and -35 dBm a tone, where they rise 3.00 to 3.04 dB/dB at every
corner.

Reference detector's switch without gate drive
----------------------------------------------

The first plan for the detector switch put a PMOS in front of each detector, with the
reference detector's gate at vss. Its review found that ref sits near 0 V on the
divider, so that switch would have had no gate drive, a resistor to vdd would have
saturated it, and every good die would have lost the reference check, while 5 to 9 uA
flowed from vdd into the divider. Both detectors now take their input through a 4 pF
DC block, with both sides of the switch held at vdd through 50 kohm. The circuit was
built that way, so the fault was never simulated.

Planted fault that the detector switch hid
------------------------------------------

With the detector cut off, the planted fault xfmr_source_reversed read -13.65 dBm of
IIP3 at tt and -11.90 dBm at ff_cold, no longer under row iip3's -14 dBm, because the
fault had moved the figure mainly through the detector. The fault now names row
input_match, where it reads +6.2 to +7.3 dB of S11. A first replacement tied the
detector's switch on, and bench model refused its sweep because the products no longer
rose 3:1 at -45 to -35 dBm a tone; signoff counts a run with no figure as an error and
not as a caught fault, and inside the cubic region that circuit read -13.3 dBm, above
the limit, because the DC block and the switch still stand in the path. The planted
fault detector_coupling_bypassed now connects the coupling capacitor ahead of the DC
block and the switch, as the cell's earlier netlist had it. Bench model sweeps a circuit
whose products leave the 3:1 region again 20 dB lower, where they rise 3:1 with the
detector on rfout.

Fixed-seed self-test samples after the detector switch
------------------------------------------------------

The detector switch and its stand-in added devices, which changed every later mismatch
draw of the fixed-seed samples. The next clean run failed two rows that had been met.
At ff_hot with the port open, sample 1 passed at 14.5 dB: its detector pair left the
reference ahead by only 4.65 mV, and its comparator's own offset favoured the LNA side by
more. At tt without the tone, sample 3 won the reference check: its detector pair
favoured the reference by 3.8 mV and its comparator by more than the 8.1 mV of switched
offset less that. The switched offset grew by a quarter (xmofs and its dummy from 0.6 to
0.75 um), which a live reference's lead of 28.2 mV at ff_hot allows, and the no-tone die
then lost the check. No divider trim held both ff_hot samples: with 12 units sample 1
still passed at -6.78 mV, and with 13 or 14 it failed but sample 3 of the 17.5 dB row
then failed at 5.13 and 4.35 mV. Latch pairs four times larger at L = 0.5 um left sample
1 passing. The cause is the random error of review rows L11 and L12, and the open-port
row is on the pending list until the detectors and the comparator are rebuilt to it.

Spaces beside wide metal lines
------------------------------

Twelve spaces in the drawn blocks were under the kit's width-dependent rules while the
sign-off DRC passed: in lna_core, M1's lower gate rail 0.21 um from the guard ring's
Metal1 (M1.e, 0.22 um) and each section's source and drain bars 0.22 um apart on Metal2
to Metal4 (M2.e to M4.e, 0.24 um, three sections); in lna_bias, the nsrc track ending
0.22 um short of the last unit's second via stack on Metal3 (M3.e); in st_switch, the
vss plate 2.0 um from the tone bus on TopMetal2 (TM2.bR, 5.0 um). The cause is that
both lines of each space were wide, which the kit's deck leaves unreported (maavik,
section Views). The rail now starts 0.23 um above the ring's Metal1; the drain bar and
the Metal4 plate above it start 0.24 um above the source bar, which keeps its width,
because narrowing the source bar instead cost M1 0.2% more of its gm under RC; the nsrc
track runs over both stacks of the last unit; and the vss plate's TopMetal2 stops
5.0 um below the tone bus while its TopMetal1 keeps the 2.0 um of TM1.b. The project's
own check of the eleven rules (``maavik/wide_space.py``) runs in ``make test``.
