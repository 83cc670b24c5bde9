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
no-mismatch threshold lies at 16.03 dB at tt, 16.47 at ss_cold, 16.38 at ss_hot, 15.73
at ff_cold and 15.65 at ff_hot. The spread of 0.82 dB is twice the systematic budget.
The switch block's own ratio moves by 0.24 dB with an ideal 25 ohm load. Where the
rest comes from has not been traced. It is open, and listed in the pending list.
