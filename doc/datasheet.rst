maavik
======

maavik is a 2.4 GHz low-noise amplifier for the receiver of a wireless
microcontroller, on IHP SG13G2 with sg13_lv devices. It takes the 50 ohm antenna
port and drives the RF terminals of the receive mixer over 2.400 to 2.4835 GHz, from
a 1.08 to 1.32 V supply and from -40 to 85 C. A built-in self-test lets a digital
production tester check the gain without RF instruments: the tester sends one serial
command and reads a pass bit.

The input stage is a cascode common-source amplifier with transformer feedback. The
gate and source-degeneration windings of one lumped transformer are coupled with
k = +0.7, so their mutual inductance adds to the degeneration that sets the 50 ohm
input resistance. The cascode drives a shunt tank of Q 10 that the mixer's switches
load to a Q near 6. A constant-gm bias cell holds the input device's gm over process
and temperature, and a start-up branch that draws no current once the loop runs
starts it.

Block diagram
-------------

::

            tone (synthesizer)
               |
        +------+-----------------------------+
        |  st_switch                         |
        |  attenuator (5 ohm out) -- switch  |--> ref (divider)
        +----------------|-------------------+           |
                         v                               |
 rfin (50 ohm) --+-- gate winding --||-- M1 gate         |
                 |   (xfmr, k)         lna_core          v
                 |   source winding -- M1 source     st_detector (ref)
                 |                     M2 cascode        |
                 |                       |               v
                 |     tank_ind (Q 10) --+-- rfout --> st_detector (lna) --> st_comparator --> cmp_out
                 |                       |                                     ^       ^
                 |                   mixer_load                        cmp_clk |       | st_en
       lna_bias (constant gm, start-up) --> ibias              st_sequencer (clk, rst_n, sdi, pass, done)

Pins
----

.. list-table:: maavik_top
   :header-rows: 1
   :widths: 15 12 73

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V, vss on the exposed pad
   * - rfin
     - in
     - antenna port, 50 ohm
   * - rfout
     - out
     - RF terminals of the receive mixer
   * - tone
     - in
     - 2.44 GHz self-test tone from the synthesizer, 300 mV peak behind 50 ohm
   * - st_en
     - in
     - self-test switch enable, from the sequencer
   * - cmp_clk
     - in
     - comparator strobe, from the sequencer
   * - cmp_out
     - out
     - comparator decision, 1 when the LNA path is the larger

.. list-table:: st_sequencer
   :header-rows: 1
   :widths: 15 12 73

   * - Pin
     - Direction
     - Description
   * - clk
     - in
     - tester clock, 25 to 100 MHz
   * - rst_n
     - in
     - asynchronous reset, active low
   * - sdi
     - in
     - serial command, sampled on the rising edge of clk
   * - cmp_out
     - in
     - comparator decision
   * - st_en
     - out
     - self-test switch enable, high from the reference check to the verdict
   * - cmp_clk
     - out
     - comparator strobe, one cycle high
   * - pass
     - out
     - verdict, 1 for a good part
   * - done
     - out
     - pass is valid

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - Minimum
     - Typical
     - Maximum
   * - Supply voltage
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Junction temperature
     - -40 C
     - 27 C
     - 85 C
   * - Receive band
     - 2.400 GHz
     -
     - 2.4835 GHz
   * - Tester clock
     - 25 MHz
     -
     - 100 MHz

Every figure is judged at five corners, each pairing the devices' process with the
supply end that makes it harder, and the passives (rppd, MIM) with the devices.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - MOS
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - typical
     - 1.2 V
     - 27 C
     - typical
   * - ss_cold
     - slow
     - 1.08 V
     - -40 C
     - worst case
   * - ss_hot
     - slow
     - 1.08 V
     - 85 C
     - worst case
   * - ff_cold
     - fast
     - 1.32 V
     - -40 C
     - best case
   * - ff_hot
     - fast
     - 1.32 V
     - 85 C
     - best case

The supply reaches the die through one bond wire, modelled in every bench as 1 nH in
series with 0.2 ohm from an ideal source. vss, and with it the return of the source
winding, is the exposed-pad ground and is taken as a low-inductance ground. The core
carries 29 pF of MIM decoupling in series with 6.6 ohm of rppd, which damps its
resonance with the bond wire.

Electrical characteristics
--------------------------

Every figure below comes from one sign-off run, that of `signoff/maavik.toml` in the
clean `.ci/run` of commit 2090381, and names the bench
that made it. "Transistors, extracted" means the whole circuit in transistors with
lna_core, lna_bias and st_switch simulated from their extractions and the other blocks
from their schematics with estimated wire loads, the transformer and tank inductor
being lumped models. Band figures are the worst point from 2.400 to 2.4835 GHz. The
self-test rows draw mismatch with fixed seeds. A blank cell is a corner that the row
does not run, and the slack rows time the slow and fast Liberty corners themselves.

.. list-table::
   :header-rows: 1
   :widths: 30 10 8 8 8 8 8 12

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - From
   * - Gain, dB (lna_ac)
     - 18 min
     - 22.51
     - 21.85
     - 21.74
     - 20.90
     - 20.97
     - transistors, extracted
   * - Noise figure, dB (lna_noise)
     - 3.5 max
     - 1.35
     - 1.12
     - 1.63
     - 1.07
     - 1.55
     - transistors, extracted
   * - Noise figure at tt, dB (stretch)
     - 2.8 max
     - 1.35
     -
     -
     -
     -
     - transistors, extracted
   * - S11, dB (lna_sp)
     - -8 max
     - -15.8
     - -19.2
     - -18.8
     - -13.7
     - -13.2
     - transistors, extracted
   * - Rollett K, 0.1 to 10 GHz (lna_sp)
     - 1 min
     - 10.7
     - 13.8
     - 11.4
     - 10.6
     - 8.9
     - transistors, extracted
   * - Reverse isolation, dB (lna_sp, stretch)
     - 30 min
     - 40.6
     - 42.2
     - 40.6
     - 41.7
     - 40.3
     - transistors, extracted
   * - Supply power, mW, self-test off (power)
     - 11 max
     - 8.37
     -
     -
     -
     -
     - transistors, extracted
   * - Bias start-up at 1.08 V and -40 C, us (startup)
     - 2 max
     - 0.64
     - 0.81
     -
     - 0.49
     -
     - transistors, extracted
   * - Whole circuit, gain at 2.44 GHz in transient, dB (top)
     - 18 min
     - 22.79
     - 22.44
     - 22.34
     - 21.53
     - 21.61
     - transistors, extracted
   * - M1's gm, mS (lna_ac, the project's row)
     - 57.2 to 77.4
     - 67.3
     - 61.8
     - 60.8
     - 72.6
     - 72.4
     - transistors, extracted
   * - Gain in test less gain in use, dB (test_gain, the project's row)
     - -0.15 to 0.15
     - -0.064
     - +0.090
     - +0.076
     - -0.049
     - -0.042
     - transistors, extracted
   * - Tone into the antenna port, test off, dBm (tone_leakage, the project's row)
     - -55 max
     - -60.0
     - -59.1
     - -58.4
     - -61.2
     - -60.1
     - transistors, extracted
   * - IIP3 at 2.44 GHz, dBm (model)
     - -14 min
     - 1.15
     - -0.59
     - -1.73
     - 5.01
     - 0.06
     - model
   * - Model against transistors, gain at 2.44 GHz, dB (model)
     - 0.5 max
     - 0.006
     - 0.024
     - 0.025
     - 0.025
     - 0.025
     - model
   * - Self-test at the design's gain, samples passing (selftest)
     - all
     - 8 of 8
     - 8 of 8
     - 8 of 8
     - 8 of 8
     - 8 of 8
     - transistors, extracted
   * - Self-test at 17.5 dB, samples passing
     - all
     - 8 of 8
     - 8 of 8
     - 8 of 8
     - 8 of 8
     - 8 of 8
     - transistors, extracted
   * - Self-test at 14.5 dB, samples passing
     - none
     - 0 of 8
     - 0 of 8
     - 0 of 8
     - 0 of 8
     - 0 of 8
     - transistors, extracted
   * - Self-test at 14.5 dB, antenna port open
     - none
     -
     -
     -
     -
     - 1 of 8
     - transistors, extracted
   * - Self-test with the bias cell held off
     - none
     - 0 of 4
     -
     -
     -
     - 0 of 4
     - transistors, extracted
   * - Self-test without the tone
     - none
     - 0 of 4
     -
     -
     -
     - 0 of 4
     - transistors, extracted
   * - Reference check won with the bias cell held off
     - none
     - 0 of 4
     -
     -
     -
     - 0 of 4
     - transistors, extracted
   * - Reference check won without the tone
     - none
     - 0 of 4
     -
     -
     -
     - 0 of 4
     - transistors, extracted
   * - Comparator kick at the verdict, mV, gain at 16.0 dB
     - -0.25 to 0.25
     - -0.17 to -0.13
     -
     -
     -
     -
     - transistors, extracted
   * - Sequencer testbench, failed checks (logic)
     - 0
     - 0
     -
     -
     -
     -
     - RTL, Icarus
   * - Unknown outputs after reset (logic)
     - 0
     - 0
     -
     -
     -
     -
     - RTL, Icarus
   * - Sequencer route violations (flow)
     - 0
     - 0
     -
     -
     -
     -
     - OpenROAD
   * - Worst slack, slow corner, 5% derate, ns (flow)
     - 0 min
     - 0.34
     -
     -
     -
     -
     - OpenROAD
   * - Worst slack, fast corner, 5% derate, ns (flow)
     - 0 min
     - 0.113
     -
     -
     -
     -
     - OpenROAD


Typical curves
--------------

.. figure:: gain_nf.png

   Gain from rfin to rfout and noise figure against frequency at the five corners.

.. figure:: s11_k.png

   S11, Rollett K and mu at the five corners.

Self-test
---------

The self-test compares the LNA's gain with a ratio of two rppd dividers. The
sequencer switches the synthesizer's 2.44 GHz tone into rfin through a stiff
attenuator (a 3.0 ohm shunt leg and a series switch of 0.6 to 1.1 ohm), and the same
tone reaches a reference detector through a divider drawn beside the attenuator. Two
identical squaring detectors, biased in weak inversion from one gate line, turn the
LNA output and the reference into voltages, and a StrongARM comparator decides which
is the larger. The verdict flips where the LNA's gain equals the divider ratio over
the attenuator ratio, so a part of 17.5 dB must pass and a part of 14.5 dB must fail.
The divider's trim segment of ten units centres the threshold between the two tightest
cases, the 17.5 dB part at ss_cold and the 14.5 dB part at ff_hot with the antenna port
open.

Each detector takes its input through a 4 pF DC block, a 20 um PMOS switch and 0.2 pF.
The LNA-side detector's switch is on only while st_en is high, because the detector's
cubic current returns into rfout and would hold the LNA's IIP3 near -14.4 dBm. While it
is off, a stand-in load (a like switch into 69 fF) is on in its place, so that the tank
sees nearly the same load in both modes. The gain from rfin to rfout at 2.44 GHz then
moves by -0.07 to +0.09 dB between receive and test over the corners (row
test_gain_shift), against -0.8 to +0.7 dB without the stand-in. The reference
detector's switch is always on and its stand-in always off, so the two detectors stay
alike. Both detectors stay biased, so that the reference check finds them settled.

Sequence
~~~~~~~~

The tester sends a start bit of 1 and the opcode 8'hA5, MSB first, on sdi, sampled on
the rising edges of clk. Edges are counted from the one that samples the start bit.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Edge
     - Action
   * - 0
     - start bit sampled
   * - 1 to 8
     - opcode sampled, MSB first
   * - 8
     - opcode accepted: done and pass cleared, cmp_clk raised for the reference check
       with st_en low
   * - 9
     - cmp_clk lowered, the reference check's decision stored, st_en raised
   * - 33
     - cmp_clk raised for the verdict, exactly 24 cycles after st_en rose
   * - 34
     - cmp_clk lowered, st_en lowered, pass latched and done raised
   * - 35
     - earliest start bit of the next command

pass is set only when the reference detector won the reference check and the LNA's
detector won the verdict. Any other opcode is ignored, sdi is ignored while a test
runs, and rst_n returns the sequencer to idle with st_en and cmp_clk low at any time.
An accepted 8'hA5 clears done and pass first, so a tester that polls done never reads
a stale verdict.

During the reference check the series switch is off, so the LNA's detector sees no
tone while the reference detector sees the divided tone and wins by 29.7 mV or more. A
switch in the comparator loads one of its integrating nodes while st_en is low, so
that equal inputs read as the LNA ahead by 4.8 mV (ss_cold) to 18.9 mV (ff_hot). A die
with a dead bias cell or no tone presents equal inputs at both strobes, so it loses
the reference check and fails, instead of being decided by its offset at both strobes.

Test conditions
~~~~~~~~~~~~~~~

The test is specified with the antenna port terminated in 50 ohm, the tone at 300 mV
peak behind 50 ohm, and a tester clock from 25 to 100 MHz. The detectors settle within
the 24-cycle wait at 100 MHz, so the threshold moves by only 0.01 dB between a 100 MHz
and a 25 MHz tester clock. An open antenna port raises the injected level and lowers the threshold by
about half a dB.

Threshold
~~~~~~~~~

The threshold is the gain at which the detector difference at the verdict strobe
crosses zero, found by ``make threshold`` with mismatch off, lna_core and st_switch
extracted and lna_bias from its schematic. With the detector switch, its stand-in load
and the trim segment of ten units in place, the threshold reads 16.30 dB at tt and
16.34 dB at ss_cold with the port at 50 ohm, and 15.73 dB at ff_hot with the port open,
so the 17.5 dB part at ss_cold has 1.16 dB of room and the 14.5 dB part at ff_hot with
the port open 1.23 dB. Before the trim moved from eight to ten units the same searches
read 15.98 dB at ss_cold and 15.39 dB at ff_hot with the port open. The other corners
and the 25 MHz tester were not searched again. The table and the figure below hold the
circuit of commit 2aab3d1, before the detector switch and the new trim.

.. list-table:: Self-test threshold, dB of gain
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Condition
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Port at 50 ohm, tester at 100 MHz
     - 16.03
     - 16.14
     - 16.14
     - 15.94
     - 15.92
   * - Port at 50 ohm, tester at 25 MHz
     - 16.04
     -
     -
     -
     - 15.94
   * - Port open, tester at 100 MHz
     - 15.51
     - 15.58
     - 15.56
     - 15.49
     - 15.44

.. figure:: threshold.png

   Self-test threshold by corner on the circuit of commit 2aab3d1, with the
   16.0 +- 0.4 dB design target of that circuit and the 14.5 and 17.5 dB test gains.

On that circuit the threshold stayed within 15.92 to 16.14 dB over the five corners,
and the detector difference changed by 9.4 (ff_hot) to 18.9 mV (ss_cold) per dB of
gain around it (mean of the 14.5 and 17.5 dB rows). On the present circuit it changes
by 9.4 mV/dB at ff_hot with the port open, 12.2 mV/dB at tt and 17.1 mV/dB at ss_cold.

The 300-sample target is not met. On the circuit of commit a73d4e7, at ff_hot, where
the slope is least, 150 mismatch samples with the gain set to 14.5 dB were run, and 3
of them passed (2%). Their
detector pairs lay 9.5 to 10.5 mV on the reference side, so the comparator's own
offset exceeded that in those draws. The detector pair alone puts the threshold at a
sigma of 0.44 dB there, with the lowest sample 0.54 dB above 14.5 dB. At ss_cold with
the gain set to 17.5 dB, 100 samples all passed, with a threshold sigma of 0.094 dB
and the highest sample 0.90 dB under 17.5 dB. Before the detectors' input capacitor
was halved for IIP3, none of 135 samples at ff_hot passed at 14.5 dB and all 300 at
ss_cold passed at 17.5 dB.

Reference check and noise
~~~~~~~~~~~~~~~~~~~~~~~~~

ngspice has no transient noise, so the noise at the decisions is an estimate from
.noise. Design bench detector_noise gives the noise across the comparator inputs with
the switch on and no tone, and from its spectrum the rms difference between two
strobes 250 ns apart, which is what a dead path must overcome. Design bench
comparator_offset gives the switched offset from the comparator's trip point with
60 kohm inputs. The comparator's own noise is not simulated and is not included.

.. list-table:: Estimate of a no-tone die passing
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Detector noise, mV rms
     - 0.54
     - 0.43
     - 0.56
     - 0.51
     - 0.63
   * - Difference between the strobes, mV rms
     - 0.74
     - 0.60
     - 0.77
     - 0.70
     - 0.87
   * - Switched offset, mV
     - 10.2
     - 4.8
     - 7.3
     - 14.8
     - 18.9
   * - Offset over the difference
     - 13.8
     - 8.0
     - 9.5
     - 21.1
     - 21.7

A die without the tone passes only if noise moves the verdict strobe's input above the
reference check's by more than the switched offset. With Gaussian noise that is under
one test in 10^10 at ss_cold, the worst corner, and far less elsewhere. Without the
switched offset, as in the first design, such a die was decided by its own offset at
both strobes and could pass in 9 to 25% of tests. The switched offset grew by a quarter
(from 3.9 to 15.2 mV) after a die without the tone won the reference check at tt in one
sign-off sample, its detector pair and comparator together favouring the reference by
more than 8.1 mV. A live reference leads the check by 28.2 mV or more of detector
difference in every sign-off sample, against the 18.9 mV offset at ff_hot, and won it
in every sample of the last clean run.

The verdict strobe's kick on the detector outputs is held by the project's row
selftest_kick: at 16.0 dB and tt the differential step in the 100 ps after the strobe
lies between -0.12 and -0.10 mV over 8 samples, against 0.94 mV for 0.1 dB at ff_hot.
Single runs at 16.0 dB gave 0.02 mV at ff_cold and 0.05 mV at ff_hot.

Behavioural model
-----------------

``model/maavik_lna.va`` is a unilateral two-port for system simulation, compiled by
OpenVAF. Its input is the transistor circuit's input impedance at 2.44 GHz, a series
R and X, behind a white noise voltage referred to the source EMF. Its output is a
Norton source in parallel with the circuit's output impedance, sized so that into the
receive mixer's impedance

.. math::

   v_{rfout} = a_1 \left( x + c_3 x^3 \right), \qquad c_3 = a_3 / a_1

where x is the voltage across the input port and a1 and a3 are complex, their phases
made by a time derivative scaled to 2.44 GHz. The IIP3 follows from the fit as the
rfin amplitude :math:`\sqrt{4 |a_1| / 3 |a_3|}`, given as the available power of the 50 ohm
source that drives rfin to it.

Bench model sets the parameters at each corner from the transistors, with lna_core,
lna_bias and st_switch extracted. An AC and a .noise run give the gain, the port
impedances and the noise. A transient drives three copies of the receive path with two
tones at 2.44 and 2.48 GHz, at -45, -40 and -35 dBm available a tone, and reads the
phasors at both tones and at both IM3 products (2.40 and 2.52 GHz) over a 25 ns window
after 10 ns of settling. a1 is the intercept of the 2.44 GHz gain against input power.
Each product gives its own a3, the fit keeps the worse one, and it refuses a sweep
whose worse product does not rise 3:1 within 0.3 dB/dB between neighbouring levels. Such
a sweep is run again at -65, -60 and -55 dBm a tone, and the bench fails if that one
leaves the region too. The
bench then simulates the compiled model: a two-tone transient gives the IIP3 (row
iip3), and an AC run gives the gain at 2.44 GHz, which is compared with the transistors'
AC gain (row model_agreement). The fit never sees that AC gain.

The levels lie 10 dB above the -65 to -55 dBm at which the products were first read,
because with the detector cut off the products at -65 dBm a tone stand 134 dB under the
tones, where the trapezoidal transient's own error moved them by 2 dB between 64 and
128 steps a period. At -45 to -35 dBm they rise 3.00 to 3.13 dB/dB at every corner.

.. list-table:: Model parameters from bench model, and its figures
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - a1, dB at its phase in degrees
     - 22.78 at 78.8
     - 22.49 at 50.8
     - 22.40 at 51.4
     - 21.47 at 102.1
     - 21.56 at 103.1
   * - a3 relative to a1 (real, imaginary), 1/V2
     - -142, 55
     - -185, 66
     - -247, 3
     - -53, -2
     - -163, -12
   * - Input impedance, ohm
     - 46.4 - j12.5
     - 49.3 - j9.2
     - 48.4 - j9.1
     - 45.0 - j16.8
     - 43.6 - j17.2
   * - Output impedance, ohm
     - 137 + j115
     - 224 + j72
     - 219 + j65
     - 80 + j107
     - 81 + j105
   * - Noise figure, dB (model and transistors)
     - 1.35
     - 1.11
     - 1.63
     - 1.07
     - 1.55
   * - Transistors' IIP3, worse product, dBm
     - 0.90
     - -0.50
     - -1.46
     - 4.80
     - 0.02
   * - IIP3, dBm (row iip3)
     - 1.15
     - -0.59
     - -1.73
     - 5.01
     - 0.06
   * - Gain error at 2.44 GHz, dB (row model_agreement)
     - 0.006
     - 0.024
     - 0.025
     - 0.025
     - 0.025

The model's cubic is memoryless, so its two products are equal, and its quadrature part
is formed by a time derivative scaled to 2.44 GHz. It reads between 0.27 dB under and
0.25 dB over the transistors' worse product, which ``make two_tone`` records at the five
corners.

.. list-table:: Two-tone IIP3 of the transistors, dBm at -45, -40 and -35 dBm a tone, against the model
   :header-rows: 1
   :widths: 12 20 20 14 14 10 10

   * - Corner
     - Lower product
     - Upper product
     - IM3 slopes, worse product
     - Transistors, worse
     - Model
     - Model less transistors
   * - tt
     - 1.77, 1.74, 1.67
     - 0.87, 0.85, 0.79
     - 3.01, 3.02
     - 0.90 (upper)
     - 1.15
     - +0.25
   * - ss_cold
     - -0.51, -0.54, -0.62
     - -0.23, -0.27, -0.34
     - 3.01, 3.03
     - -0.50 (lower)
     - -0.59
     - -0.09
   * - ss_hot
     - -1.53, -1.56, -1.59
     - -1.04, -1.05, -1.07
     - 3.01, 3.01
     - -1.46 (lower)
     - -1.73
     - -0.27
   * - ff_cold
     - 6.94, 6.88, 6.81
     - 5.04, 5.03, 4.98
     - 3.00, 3.02
     - 4.80 (upper)
     - 5.01
     - +0.21
   * - ff_hot
     - 1.83, 1.72, 1.35
     - 0.62, 0.52, 0.19
     - 3.04, 3.13
     - 0.02 (upper)
     - 0.06
     - +0.04

The IM3 of the transistors came almost whole from the LNA-side detector while it stayed
on rfout. Two-tone runs on the schematic at tt, each with one suspect taken out or held
linear, gave the worse product's intercept below.

.. list-table:: Contributors to IM3, two tones at -45 dBm, tt, schematic
   :header-rows: 1
   :widths: 50 25 25

   * - Circuit
     - IIP3, worse product
     - Change
   * - Detector on rfout through 0.2 pF, as before
     - -14.40 dBm
     -
   * - Detector cut off (base of the rows below)
     - +2.02 dBm
     - +16.4 dB
   * - Mixer switches as 31.1 ohm resistors
     - +2.26 dBm
     - +0.24 dB
   * - Bias feed held by an ideal source at the replica's voltage
     - +2.00 dBm
     - -0.02 dB
   * - Self-test switch replaced by 0.5 pF
     - +2.01 dBm
     - -0.01 dB
   * - Cascode twice as wide
     - +3.96 dBm
     - +1.94 dB

With the detector cut off, the cascode and the input device make what is left, the
mixer switches about 5% of the IM3 voltage, and the bias feed and the self-test switch
nothing that shows. The stand-in load that takes the detector's place in receive costs
about 1.3 dB of intercept at tt, because its switch's channel carries the RF current
into 69 fF.

Sequencer implementation
------------------------

st_sequencer is synthesisable SystemVerilog (``rtl/st_sequencer.sv``). ``flow/run.sh``
takes it through the kit's stock OpenROAD flow (ORFS, ihp-sg13g2 platform) at 100 MHz,
with the flow repairing the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty
corners together. The script then times the routed block with each corner alone, on
the flow's own extracted parasitics and with a 5% derate on every delay, and reads
the detailed router's violation count. Input and output delays are 20% of the period,
counted from the clock tree's mean arrival.

The routed block holds 130 standard cells (25 flip-flops) in 2250 um2 of cell area,
at 29% utilisation of a 125.8 um square die. The router reported no violation. With
the 5% derate the worst setup slack is 5.87 ns at the slow corner and 6.99 ns at the
fast corner, and the worst hold slack 0.34 and 0.113 ns, so hold sets the rows'
figures. Both corners use the flow's one nominal parasitic extraction.

The self-checking testbench (``benches/st_sequencer_tb.sv``) drives the sequencer
with a behavioural comparator and checks st_en, cmp_clk, pass and done on every cycle:
frame and opcode decoding, the 24-cycle wait, both strobes and the pass rule,
back-to-back tests with done polled every cycle, one-cycle glitches on sdi around
done, commands sent during the wait, and reset in every state, at 100 and 25 MHz.
The reset test (``benches/st_sequencer_reset_tb.sv``) counts outputs that are unknown
after reset in Icarus, with sdi and cmp_out driven low, unknown and floating.

Layout
------

lna_core, lna_bias and st_switch are drawn, are DRC clean and match their schematics
in LVS. They also meet the kit's width-dependent metal spaces (M1.e, M1.f, M2.e to
M5.e, M2.f to M5.f and TM2.bR) in the project's own check, which stands in for the
kit's deck where both lines are wide. The sign-off rows simulate their extracted netlists, with every capacitance
kept and the fingers of each device merged as the schematic draws them. The
transformer and the tank inductor are lumped models outside the drawn core.

M1's gate is fed along its whole length from a top-metal bus through rows of
separate via stacks, because Magic's RC extraction joins one continuous via array at a
single point. Its source plate is strapped in top metal with the src pin at the
strap's centre, and the out and vdd pins sit at the tank capacitor. The replica of M1
sits in M1's own run of active at its finger pitch between dummy gates, and each unit
of the bias cell's beta multiplier sits between two dummy fingers at the same pitch,
because the kit's models carry no stress terms. In st_switch the attenuator's vss
return and att node are plates with via arrays up to TopMetal2, the series units sit
among the shunt units over the series switch, and the divider sits over the tracking
switch.

``make rc_record`` extracts the three drawn blocks finger by finger with capacitance
only and with wiring resistance, and runs the receive benches under both. At ss_hot,
with every block as now drawn, the resistance adds 0.10 dB of noise figure and takes
2.75% of M1's gm (59.10 against 60.77 mS), against the aims of 0.05 dB and 2%. Most of
what remains lies in lna_core and st_switch. The sign-off rows simulate the
capacitance-only extraction.

.. figure:: lna_core_layout.png

   lna_core: the input device in three sections with the replica in the last, the
   gate bus, the source strap, the cascode and the damped decoupling bank.

.. figure:: lna_bias_layout.png

   lna_bias: the constant-gm loop with each unit between dummy fingers, the detector
   bias loop and their start-up branches.

.. figure:: st_switch_layout.png

   st_switch: the attenuator in three rows over the series switch, the series units
   among the shunt units, the divider over the tracking switch, vss and tone on plates
   up to TopMetal2.
