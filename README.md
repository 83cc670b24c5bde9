# maavik

maavik is a 2.4 GHz low-noise amplifier for the receiver of a wireless
microcontroller, on IHP SG13G2 with sg13_lv devices. It covers 2.400 to
2.4835 GHz from a 50 ohm antenna port, runs from 1.08 to 1.32 V and from -40 to
85 C, and carries a self-test that a digital production tester reads without RF
instruments.

The input stage is a cascode common-source amplifier with transformer feedback.
The gate winding and the source-degeneration winding of one lumped transformer
are coupled with k = +0.7, so the mutual inductance adds to the degeneration
that sets Re Zin = 50 ohm and to the series resonance with Cgs. The cascode
drives a shunt tank of Q 10, with its capacitor across the inductor, that is
loaded to a Q near 6 by the receive mixer's switches (`mixer_load`, about
500 ohm). The cascode gate sits on a node decoupled to vss, and the core carries
29 pF of MIM decoupling in series with 6.6 ohm of rppd, which damps its resonance
with the supply's bond wire.

The bias cell is a constant-gm beta multiplier built of the input device's own
kind (3 um fingers at L = 0.13 um, at M1's current density), with cascoded halves
and a PMOS mirror whose legs are cascoded to one Vsd. It feeds M1 through a replica
of two of M1's fingers, cascoded by one of M2's from the same clamped cascode gate,
so the replica's Vds follows M1's and M1's gm follows 1/R of rppd. A second loop of
long devices biases the self-test detectors' shared gate line. Each loop has a
start-up branch that draws no current once the loop runs.

For self-test, the sequencer switches a 2.44 GHz tone from the synthesizer into
rfin through a stiff rppd attenuator (a 3.0 ohm shunt leg and a series switch of
0.6 to 1.1 ohm). Two identical squaring detectors compare the LNA output with the
same tone through an rppd divider, and a StrongARM comparator decides which is
larger. The threshold follows the ratio of divider to attenuator. Each detector
takes its input through a 4 pF DC block, a PMOS switch and 0.2 pF. The LNA-side
detector's switch is on only while st_en is high, because the detector's own cubic
current returns into rfout, and left connected it held the transistors' IIP3 at
-14.4 dBm at tt, under the specification's -14 dBm. While it is cut off, a stand-in
load of the same switch into 69 fF takes its place on the tank, so the gain during
the test stays within 0.15 dB of the gain in use (row test_gain_shift). The
reference detector's switch is always on and its stand-in always off, so both
detectors remain alike. The test is specified with the antenna port terminated in 50 ohm
and a tester clock from 25 to 100 MHz. An open antenna port lowers the threshold,
and the project's row selftest_open_port_14p5 holds that a part of 14.5 dB still
fails with the port open at ff_hot, where the threshold is lowest.

The tester sends a start bit and the opcode 8'hA5, MSB first, on the rising edges
of its clock (up to 100 MHz). The sequencer then clears done and pass and strobes
the comparator once with the series switch still off, where the reference detector
must win. It raises st_en, waits exactly 24 cycles, strobes again, and on the next
edge latches the verdict, sets done and drops st_en. pass is set only when the
first strobe saw the reference ahead and the second saw the LNA ahead. While st_en
is low the comparator carries a switched offset of 4.8 to 18.9 mV towards the LNA
side, so a dead bias cell or a missing tone, which present equal inputs at both
strobes, lose the reference check unless noise moves the two strobes apart by more
than that offset (8 to 22 standard deviations of the estimate from .noise, which ran
with the earlier offset of 3.9 to 15.2 mV).
Any other opcode is ignored, and so is sdi while a test runs.

| Port of maavik_top | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| rfin | in | antenna port, 50 ohm |
| rfout | out | mixer terminals |
| tone | in | 2.44 GHz self-test tone from the synthesizer, 50 ohm |
| st_en | in | self-test switch enable from the sequencer |
| cmp_clk | in | comparator strobe from the sequencer |
| cmp_out | out | 1 when the LNA path is the larger |

| Port of st_sequencer | Direction | Description |
|---|---|---|
| clk | in | tester clock |
| rst_n | in | asynchronous reset, active low |
| sdi | in | serial command |
| cmp_out | in | comparator decision |
| st_en | out | self-test switch enable |
| cmp_clk | out | comparator strobe, one cycle |
| pass | out | verdict |
| done | out | verdict valid |

```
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
                 |                       |                                     ^
                 |                   mixer_load                                | cmp_clk
       lna_bias (constant gm, start-up) --> ibias                 st_sequencer (clk, rst_n, sdi, pass, done)
```

## Supply, ground and test conditions

Every bench feeds vdd through one supply model, a bond wire of 1 nH and 0.2 ohm
(`benches/supply.inc`). vss, and with it the source winding's return, is the die's
exposed-pad ground, taken as a low-inductance ground. The self-test is specified with
the antenna port terminated in 50 ohm and a tester clock from 25 to 100 MHz. With the
port left open the threshold fell by 0.46 to 0.59 dB over the five corners on the
circuit of commit 2aab3d1, and the project's row selftest_open_port_14p5 holds the
14.5 dB case to a fail at ff_hot, where the threshold is lowest.

## Views

| Block | Schematic | Layout | DRC | LVS | Extracted simulation |
|---|---|---|---|---|---|
| lna_core | `spice/lna_core.spice` | `layout/lna_core.py` | clean, width-dependent spaces met | matched | every row |
| lna_bias | `spice/lna_bias.spice` | `layout/lna_bias.py` | clean, width-dependent spaces met | matched | every row |
| st_switch | `spice/st_switch.spice` | `layout/st_switch.py` | clean, width-dependent spaces met | matched | every row |
| st_detector, st_comparator, mixer_load | SPICE | not drawn | | | schematic with estimated wire loads |
| xfmr, tank_ind | lumped models | | | | |
| st_sequencer | RTL | OpenROAD flow (`flow/`) | router: no violation, KLayout deck not run | not run (the flow's `make lvs` fails as installed) | Icarus in d_cosim |
| maavik_lna | Verilog-A model (`model/maavik_lna.va`) | | | | parameters fitted at each corner by bench model |

Each drawn block has its own configuration (`signoff/lna_core.toml`,
`signoff/lna_bias.toml`, `signoff/st_switch.toml`) holding DRC, LVS, Magic's
extraction and one row about that block alone. The whole-circuit configuration
simulates each drawn block from its extraction with the fingers of each device and
the equal resistor units merged (`maavik/fingers.py`), every capacitance kept,
because finger by finger a transient costs three to ten times as much. The layouts
are drawn in `doc/lna_core_layout.png`, `doc/lna_bias_layout.png` and
`doc/st_switch_layout.png` (`make layout_png`).

The kit's rules ask for more space beside a wide line: M1.e and M1.f on Metal1, M2.e
to M5.e and M2.f to M5.f on the lower metals, and the recommended TM2.bR on TopMetal2.
signoff's drc runs the kit's KLayout deck, which measures each of them as the separation
between a metal and that metal's own wide part. Where both lines are wide, each edge of
the space bounds a shape of both inputs, and KLayout's separation gives no pair for it,
so a space between two wide lines goes unreported. That separation, run on made-up
shapes, reported a narrow line beside a wide one and not two wide lines, and the kit's
deck passed all three blocks while they still held the twelve spaces that the design
failures list under spaces beside wide metal lines. The project's own check,
`maavik/wide_space.py`, measures the same eleven rules on the merged metal: every space
under the rule's least space, facing over more than the rule's run, that runs beside the
wide part of a line for more than that run. `make test` runs it on each drawn block
(`tests/test_wide_space.py`, with made-up shapes of known space), and `make wide_space`
prints its findings. All three blocks meet every one of the eleven.

## Known issues

- tool: signoff's drc does not report the kit's width-dependent metal spacing rules
  (M1.e, M1.f, M2.e to M5.e, M2.f to M5.f, TM2.bR) where both lines are wide, for the
  reason given under Views.
  The project's own check stands in for them, in `make test`. No drawn block misses
  one of them.

## Results

The figures below come from the clean `.ci/run` of commit 2090381, with lna_core,
lna_bias and st_switch simulated from their merged extractions and every other block
from its schematic with estimated wire loads. signoff's own table calls each row "met
on the schematic", because the benches also hold blocks that are not drawn. Band
figures are the worst point from 2.400 to 2.4835 GHz. In that run lna_bias, lna_core
and st_switch ended in SIGNOFF PASS (DRC clean, LVS matched, their rows met). The
whole-circuit configuration met 26 of its 27 rows at every corner and left open only
the open-port row, which is on the pending list, and caught all five planted faults;
its verdict was SIGNOFF OPEN and the run exited 0. The datasheet,
`doc/datasheet.rst`, holds the same figures with the self-test's conditions and the
model's parameters.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Gain, dB (lna_ac) | 18 min | 22.51 | 21.85 | 21.74 | 20.90 | 20.97 |
| Noise figure, dB (lna_noise) | 3.5 max | 1.35 | 1.12 | 1.63 | 1.07 | 1.55 |
| S11, dB (lna_sp) | -8 max | -15.8 | -19.2 | -18.8 | -13.7 | -13.2 |
| Rollett K, 0.1 to 10 GHz (lna_sp) | 1 min | 10.7 | 13.8 | 11.4 | 10.6 | 8.9 |
| Reverse isolation, dB (lna_sp, stretch) | 30 min | 40.6 | 42.2 | 40.6 | 41.7 | 40.3 |
| M1's gm, mS (lna_ac, the project's row) | 57.2 to 77.4 | 67.3 | 61.8 | 60.8 | 72.6 | 72.4 |
| Gain in test less gain in use, 2.44 GHz, dB (test_gain, the project's row) | -0.15 to 0.15 | -0.064 | +0.090 | +0.076 | -0.049 | -0.042 |
| Tone into the antenna port, test off, dBm (tone_leakage, the project's row) | -55 max | -60.0 | -59.1 | -58.4 | -61.2 | -60.1 |
| Whole circuit, gain at 2.44 GHz in transient, dB (top) | 18 min | 22.79 | 22.44 | 22.34 | 21.53 | 21.61 |
| IIP3 at 2.44 GHz, dBm (model) | -14 min | 1.15 | -0.59 | -1.73 | 5.01 | 0.06 |
| Model against transistors, gain at 2.44 GHz, dB (model) | 0.5 max | 0.006 | 0.024 | 0.025 | 0.025 | 0.025 |
| Self-test at the design's gain, samples passing (selftest) | all pass | 8 of 8 | 8 of 8 | 8 of 8 | 8 of 8 | 8 of 8 |
| Self-test with the gain shunted to 17.5 dB, samples passing | all pass | 8 of 8 | 8 of 8 | 8 of 8 | 8 of 8 | 8 of 8 |
| Self-test with the gain shunted to 14.5 dB, samples passing | none pass | 0 of 8 | 0 of 8 | 0 of 8 | 0 of 8 | 0 of 8 |
| Self-test with the bias cell held off, samples passing | none | 0 of 4 |  |  |  | 0 of 4 |
| Reference checks won with the bias cell held off | none | 0 of 4 |  |  |  | 0 of 4 |
| Self-test without the tone, samples passing | none | 0 of 4 |  |  |  | 0 of 4 |
| Reference checks won without the tone | none | 0 of 4 |  |  |  | 0 of 4 |
| Self-test at 14.5 dB with the antenna port open, samples passing | none pass |  |  |  |  | 1 of 8 |

| Row | Limit | Figure | Conditions |
|---|---|---|---|
| Power (power) | 11 mW max | 8.37 mW | tt, 1.2 V, 27 C, self-test off |
| Start-up (startup) | 2 us max | 0.64, 0.81, 0.49 us | tt, ss_cold, ff_cold at 1.08 V and -40 C, worse of the 200 ns and 1 ms ramps |
| Noise figure at tt (stretch) | 2.8 dB max | 1.35 dB | tt |
| Comparator kick at the verdict strobe (selftest, the project's row) | -0.25 to 0.25 mV | -0.17 to -0.13 mV | tt, gain shunted to 16.0 dB (0.3 dB under the threshold), 8 samples |
| Sequencer testbench, failed checks (logic) | 0 | 0 | Icarus, 100 and 25 MHz |
| Unknown outputs after reset (logic) | 0 | 0 | Icarus |
| Route violations (flow) | 0 | 0 | OpenROAD flow, 100 MHz |
| Worst setup or hold slack, 5% derate (flow) | 0 ns min | 0.34 ns slow, 0.113 ns fast | slow 1.08 V 125 C, fast 1.32 V -40 C Liberty |

The items open in `signoff/pending` are the self-test row at 14.5 dB with the antenna
port open at ff_hot, where one fixed-seed sample passes because of the comparator's and
the detector pair's offsets (the random error that the detectors' and the comparator's
rebuild must bring within budget), the 300-sample mismatch target, the wiring
resistance of the drawn blocks (noise figure and M1's gm under RC extraction, and the
threshold under RC, not yet run), and the CI time.

A blank cell is a corner that the row does not run. The kick row holds the
differential step of the detector outputs in the 100 ps after the verdict strobe
within a quarter of the detector difference for 0.1 dB at ff_hot (9.4 mV/dB there).

## Records

These come from make targets and design benches run beside the sign-off run, each
named with the view it simulated. The threshold searches run `benches/design.toml`,
which simulates lna_core and st_switch from their merged extractions and lna_bias from
its schematic, with no mismatch.

### Present circuit

| Record | Figure | Run and view |
|---|---|---|
| Self-test threshold, tester at 100 MHz, port at 50 ohm | tt 16.30, ss_cold 16.34 dB | `make threshold CORNER=...`, circuit of commit 1f2c0d4 (ten-unit trim, lna_core before its redraw); lna_core's new drawing came in during the ss_cold search |
| Self-test threshold, tester at 100 MHz, antenna port open | ff_hot 15.73 dB | `make threshold CORNER=ff_hot ANTENNA=open`, same circuit |
| Threshold before the trim moved from eight to ten units | ss_cold 15.98 dB, ff_hot with the port open 15.39 dB | `make threshold`, detector switch and stand-in in place |
| Two-tone IIP3 of the transistors at five corners | tt 0.90, ss_cold -0.50, ss_hot -1.46, ff_cold 4.80, ff_hot 0.02 dBm on the worse product (worst ss_hot), model within 0.27 dB, commit 2090381 | bench model's figures at five corners in the clean run of the Results section, as `make two_tone` tabulates them |
| Contributors to the transistors' IM3 at tt | detector on rfout -14.40 dBm, cut off +2.02 dBm; mixer switches held linear +0.24 dB, bias feed -0.02 dB, self-test switch -0.01 dB, cascode twice as wide +1.94 dB | two-tone runs at -45 to -35 dBm a tone, schematic, one suspect changed in a copy each (the datasheet's Behavioural model section) |
| Gain between receive and test with the detector switch but no stand-in | -0.71 (ss_cold), -0.81 (ss_hot), +0.18 (tt), +0.74 (ff_cold), +0.72 dB (ff_hot) | AC at 2.44 GHz, design bench in a copy, drawn blocks extracted |
| Wiring resistance, all three drawn blocks extracted finger by finger, RC against capacitance-only | noise figure +0.119, +0.106, +0.144, +0.128 dB and M1's gm -7.3, -6.6, -6.7, -7.7% at tt, ss_cold, ss_hot and ff_hot, against 0.05 dB and 2%; gain -0.23 to -0.35 dB | `make rc_record` on commit ffc31a6 (lna_bias not yet redrawn) |
| Wiring resistance after lna_bias's redraw, ss_hot | noise figure 1.955 against 2.057 dB (+0.103), M1's gm 60.77 against 59.10 mS (-2.75%), gain 18.98 against 18.78 dB; lna_bias alone in RC -0.53% and +0.005 dB; on commit 2090381 +0.103 dB and -2.74% (59.10 against 60.77 mS) | `make rc_record RC_CORNERS=ss_hot` on lna_bias of commit a00e44f, and on commit 2090381 |
| Wiring resistance, one block at a time at ss_hot, before lna_bias's redraw | lna_bias gm -4.5%, noise figure +0.045 dB; lna_core gm -2.2%, +0.094 dB (from -6.3% and +0.27 dB before its redraw) | `make rc_record` with one block in RC, in a copy |
| Wiring resistance of st_switch alone, 2.44 GHz, rfin over ref, RC less capacitance-only | +0.004 and +0.015 dB at tt and ff_hot with 25 ohm at rfin, +0.050 and +0.063 dB with 50 ohm, on commit d898bb7; vss return 0.051 ohm from the units' heads (`benches/st_switch_wiring.py`); against -0.002, +0.077, +0.371 and +0.454 dB before the redraw | `signoff sim benches/st_switch_wiring.toml st_switch_ac` and its capacitance-only twin |

### Earlier circuits

The records below ran on the circuit of commit 2aab3d1 or a73d4e7, before the
detector switch, the stand-in load and the ten-unit trim, and are not rerun.

| Record | Figure | Run and view |
|---|---|---|
| Self-test threshold, tester at 100 MHz, port at 50 ohm | tt 16.03, ss_cold 16.14, ss_hot 16.14, ff_cold 15.94, ff_hot 15.92 dB | `make threshold CORNER=...` |
| Self-test threshold, tester at 25 MHz, port at 50 ohm | tt 16.04, ff_hot 15.94 dB, 0.007 and 0.012 dB over the 100 MHz figures | `make threshold CORNER=... TESTER_MHZ=25` |
| Self-test threshold, tester at 100 MHz, antenna port open | tt 15.51, ss_cold 15.58, ss_hot 15.56, ff_cold 15.49, ff_hot 15.44 dB, 0.46 to 0.57 dB under the terminated figures | `make threshold CORNER=... ANTENNA=open` |
| Detector noise across the comparator inputs, switch on, no tone | 0.54, 0.43, 0.56, 0.51, 0.63 mV rms (tt, ss_cold, ss_hot, ff_cold, ff_hot), 0.60 to 0.87 mV rms between two strobes 250 ns apart | design bench detector_noise, .noise, lna_core and st_switch extracted |
| Comparator's switched offset during the reference check, before it grew by a quarter | 8.1, 3.9, 5.6, 11.9, 15.2 mV (tt, ss_cold, ss_hot, ff_cold, ff_hot), trip point within 0.23 mV of zero with the offset off | design bench comparator_offset, schematic, 60 kohm inputs, 0.42 mV steps |
| Verdict strobe's kick at 16.0 dB, ff corners | 0.02 mV at ff_cold (sample 6), 0.05 mV at ff_hot (sample 3) | bench selftest, single runs beside the sign-off run |
| Mismatch samples at 14.5 dB, ff_hot, present circuit | samples 1 to 150 of 300 run, 3 pass (samples 27, 102 and 107), detector-pair threshold sigma 0.44 dB, lowest sample threshold 0.54 dB over 14.5 dB, slope 6.50 mV/dB | `signoff sim benches/mismatch.toml selftest --corner ff_hot --at target_gain_db=14.5 --samples 150` and `python3 -m maavik.mismatch`, circuit of commit a73d4e7, all three blocks extracted |
| Mismatch samples at 17.5 dB, ss_cold, present circuit | samples 1 to 100 of 300 run, 100 pass, detector-pair threshold sigma 0.094 dB, highest sample threshold 0.90 dB under 17.5 dB, slope 24.9 mV/dB | `signoff sim benches/mismatch.toml selftest --corner ss_cold --at target_gain_db=17.5 --samples 100`, circuit of commit a73d4e7 |
| Mismatch samples at 17.5 dB, ss_cold, detector input 0.4 pF | 300 of 300 pass, threshold sigma 0.087 dB, highest sample threshold 0.96 dB under 17.5 dB | `make mismatch_300` on commit 14f8170, all three blocks extracted |
| Mismatch samples at 14.5 dB, ff_hot, detector input 0.4 pF | samples 1 to 135 of 300 run, none passes, threshold sigma 0.30 dB, lowest sample threshold 0.85 dB over 14.5 dB | `make mismatch_300` on commit 14f8170, stopped after 135 samples for lack of time |
| Supply power at ff_hot, 1.32 V, 85 C | 11.88 mW (14.9 mW before the bias was rebuilt) | bench power at ff_hot, all three blocks extracted |
| Start-up devices' current once the loops run | at most 0.5 pA at ss_cold, 1.12 nA at ff_hot (detector loop's sense and hold) | design bench startup_branch, schematic, end of both ramps |
| Receive figures at tt, lna_core extracted finger by finger against merged | gain 21.34 against 22.60 dB, S11 -15.4 against -18.7 dB, noise figure 1.54 against 1.32 dB | benches lna_ac, lna_sp, lna_noise at tt, lna_bias schematic |

The margins convert each sample's detector difference at the verdict strobe to dB
through the detector slope at the target gain, from two runs without mismatch 0.5 dB
either side, so they describe the detector pair alone and the comparator's own offset
shows only in the verdict. The two records marked 0.4 pF ran before the detectors'
input capacitor was halved for IIP3 (slopes 31.8 mV/dB at ss_cold and 17.5 dB,
9.7 mV/dB at ff_hot and 14.5 dB), and there no sample of the 135 passed at 14.5 dB. On
the present circuit the slope at ff_hot and 14.5 dB is 6.50 mV/dB, and three of 150
samples pass although their detector pair is 9.5 to 10.5 mV on the reference side:
the comparator's own offset exceeds that in those draws. Sample 27 still passed with
the reference-check switch held off, so the switch is not the cause. The self-test
rows of sign-off, 8 samples at each corner, are met. The 300-sample target is not,
and it stays on the pending list.

The power, start-up current and finger-by-finger records ran on earlier revisions of
the same receive path. The finger-by-finger reading is lower, as signoff's own note on
such simulations (up to 20% more gate capacitance than the multi-finger model) leads
one to expect. The rows judge the merged netlist, and at tt they hold either way.

### Crossed corners

The five sign-off corners pair slow devices with low supply and fast devices with high
supply, and the passives with the devices. These runs hold the circuit of commit
2aab3d1, before the detector switch, the stand-in load, the trim of ten units and the
redrawn blocks, and are not rerun. `make crossed` runs each block's short
benches once at six other pairings inside 1.08 to 1.32 V and -40 to 85 C, with no
mismatch and the drawn blocks extracted (`benches/crossed.toml`). No figure missed its
limit and no block stopped working there, so no case was added as a row.

| Crossing | Process, supply, temperature, passives | Gain min, dB | NF max, dB | S11 max, dB | K min | M1's gm, mS | Start-up, us | Bias current, uA | Series switch, ohm | Top gain, dB |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_hv | ss, 1.32 V, -40 C, wcs | 23.11 | 1.09 | -16.4 | 12.3 | 63.7 | 0.77 | 74.1 | 0.64 | 23.36 |
| ff_hot_lv | ff, 1.08 V, 85 C, bcs | 20.50 | 1.59 | -12.2 | 7.4 | 67.5 | 0.44 | 116.8 | 1.00 | 21.20 |
| ss_cold_bcs | ss, 1.08 V, -40 C, bcs | 20.42 | 1.07 | -11.9 | 9.9 | 69.2 | 0.53 | 86.3 | 0.92 | 21.15 |
| ss_hot_bcs | ss, 1.08 V, 85 C, bcs | 20.49 | 1.58 | -11.5 | 8.2 | 67.3 | 0.49 | 111.2 | 1.10 | 21.24 |
| ff_cold_wcs | ff, 1.32 V, -40 C, wcs | 22.97 | 1.09 | -18.1 | 11.3 | 64.8 | 0.71 | 78.5 | 0.64 | 23.23 |
| ff_hot_wcs | ff, 1.32 V, 85 C, wcs | 22.99 | 1.58 | -17.5 | 9.6 | 64.6 | 0.66 | 99.4 | 0.81 | 23.21 |

The limits are those of the sign-off rows: gain 18 dB, noise figure 3.5 dB, S11 -8 dB,
K 1, M1's gm 57.2 to 77.4 mS, start-up 2 us, bias current 60 to 140 uA and the series
switch 2.5 ohm. Bench top passed its self-test at every crossing. Bench selftest
passed at the design's gain and at 17.5 dB and failed at 14.5 dB at every crossing.
Interpolated in power between its 14.5 and 17.5 dB runs, the threshold lies at
16.18, 15.93, 15.91, 15.90, 16.19 and 16.17 dB in the order of the table, inside
16.0 +- 0.4 dB, and a live reference won the reference check by 33.4 mV or more.

## Simulation cost

A self-test run is a shunt search of four AC runs and one verdict transient of 362 ns
with the tone at 36 steps a period, trapezoidal, reltol 1e-3 and KLU, and the sequencer
in d_cosim. On the 8 sign-off samples at 14.5 dB, with the drawn blocks extracted, the
verdict took 105 s of CPU on average at tt and 104 s at ff_hot, and its detector
difference at the verdict strobe read at most 0.14 mV (0.014 dB at the measured
9.9 mV/dB) and 0.01 mV below runs at 60 steps and reltol 1e-4. At the earlier 30 steps
it took 96 s but read 0.22 to 0.25 mV (0.025 dB) below at tt, outside the 0.02 dB
allowed. About 80% of the time goes to loading the device equations, at 3 Newton
iterations a time point while the tone runs and 2 without it, whatever the step or
reltol. Only abstol moved the count, and at 1e-6 it wrecked the microampere detectors'
operating point. KLU saved 9%, reltol 3e-3 another 4% but moved the strobe kick at
ff_hot by up to 0.34 mV, and a coarse step before a fine window ahead of the strobe
saved at most 15%. Bench top at tt, with the verdict's step, took 109 s of CPU in place
of 255 s with gear at 40 steps, and its gain read 0.035 dB above 60 steps. These runs
shared the machine, so their CPU figures carry a few percent of noise.

The remaining lever is a shorter fixed wait, which needs detectors that settle faster
so that the threshold stays the same for a tester clock of 25 and 100 MHz. It is not
built, and CI stays over its 30 minute aim (see `signoff/pending`, row ci_time).

The clean `.ci/run` of commit 2090381 took 37 minutes (36:38) of wall time on 8 cores
and 3.87 hours of CPU (user and system, from `times` and GNU time), against the aims of
30 minutes and 3 hours, so a 2-core machine would need about 116 minutes. In the same
session the clean run of commit d898bb7, whose layouts differ only in lna_core's source
and drain bars, took 33 minutes and 3.40 hours, and in an earlier session that of
commit 566531c took 69 minutes and 7.10 hours. No run was repeated, so how much of that
spread is the machine and how much the circuit is not known.

## Use

Two commands set maavik up on a fresh machine and run it. The first builds the
layouts and their extractions and runs the tests, the second runs the whole circuit
through sign-off:

    python3 -m pip install -r requirements.txt && make test
    make signoff

`.ci/run` does both, runs every configuration in `signoff/`, installs what it needs,
and prints the list of open items, `signoff/pending`. While designing,
`make sim BENCH=lna_noise CORNER=ss_hot` runs one bench at one corner.
`make threshold CORNER=tt` finds the gain at which the self-test verdict flips, with
mismatch off, and takes `TESTER_MHZ=25` and `ANTENNA=open`. `make crossed` runs the
blocks' short benches at the crossed corners. `make mismatch_300` runs
300 mismatch samples of the two tightest self-test rows and prints their pass count,
the threshold's sigma and the worst sample's margin. `make two_tone` runs bench model
at the five corners and tables the transistors' two-tone IIP3 on both products against
the model's. `make rc_record` extracts the drawn blocks finger by finger with
capacitance only and with wiring resistance and prints the receive figures of both side
by side (`RC_CORNERS` and `RC_JOBS` set its corners and jobs), and `make rc_threshold`
does the same for the self-test threshold, at over 30 minutes a run. `make flow` runs
the sequencer through the OpenROAD flow alone, and `make plots` redraws the datasheet's
curves from the receive benches at the five corners. `make wide_space` measures the
width-dependent metal spaces of the drawn blocks.

The project needs the sign-off command `signoff`, installed on the machine, with
ngspice 45, OpenVAF, Icarus Verilog, KLayout, the IHP SG13G2 kit under `PDK_ROOT` and
OpenROAD-flow-scripts with its ihp-sg13g2 platform under `FLOW_HOME`. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the pending list.

## Files

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a block, and `maavik_top.spice`, the level above |
| `layout/` | one KLayout script a drawn block, and the picture script |
| `rtl/` | the self-test sequencer and its d_cosim wrapper |
| `model/` | the LNA's Verilog-A model |
| `flow/` | the sequencer's OpenROAD flow: configuration, constraints and the script |
| `benches/` | ngspice benches of the specification's rows, the model bench, the sequencer's testbenches, the supply model, the tester, the blocks' own benches, the design benches |
| `maavik/` | measurements: noise figure, start-up time, shunt and threshold searches, mismatch margins, the model's fit, transformer extractor, finger merging of extractions, the width-dependent metal spaces of a layout |
| `signoff/` | the locked specification and corners, the configurations and the pending list |
| `tests/` | tests of the measurements, their cases and the planted faults |
| `doc/` | the datasheet with its curves and their script, design review, design failures, the gm/ID sweep, the layout pictures |
