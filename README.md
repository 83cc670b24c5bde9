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
larger. The threshold follows the ratio of divider to attenuator and is nominally
16.0 dB of gain. The test is specified with the antenna port terminated in 50 ohm
and a tester clock from 25 to 100 MHz. An open antenna port lowers the threshold,
and the project's row selftest_open_port_14p5 holds that a part of 14.5 dB still
fails with the port open at ff_hot, where the threshold is lowest.

The tester sends a start bit and the opcode 8'hA5, MSB first, on the rising edges
of its clock (up to 100 MHz). The sequencer then clears done and pass and strobes
the comparator once with the series switch still off, where the reference detector
must win. It raises st_en, waits exactly 24 cycles, strobes again, and on the next
edge latches the verdict, sets done and drops st_en. pass is set only when the
first strobe saw the reference ahead and the second saw the LNA ahead, so a dead
bias cell or a missing tone, which give the same decision twice, read as a fail.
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
port left open the threshold falls by 0.46 to 0.59 dB over the five corners, and the
project's row selftest_open_port_14p5 holds the 14.5 dB case to a fail at ff_hot.

## Views

| Block | Schematic | Layout | DRC | LVS | Extracted simulation |
|---|---|---|---|---|---|
| lna_core | `spice/lna_core.spice` | `layout/lna_core.py` | clean | matched | every row |
| lna_bias | `spice/lna_bias.spice` | `layout/lna_bias.py` | clean | matched | every row |
| st_switch | `spice/st_switch.spice` | `layout/st_switch.py` | clean | matched | every row |
| st_detector, st_comparator, mixer_load | SPICE | not drawn | | | schematic with estimated wire loads |
| xfmr, tank_ind | lumped models | | | | |
| st_sequencer | RTL | OpenROAD flow not run yet | | | Icarus in d_cosim |

Each drawn block has its own configuration (`signoff/lna_core.toml`,
`signoff/lna_bias.toml`, `signoff/st_switch.toml`) holding DRC, LVS, Magic's
extraction and one row about that block alone. The whole-circuit configuration
simulates each drawn block from its extraction with the fingers of each device and
the equal resistor units merged (`maavik/fingers.py`), every capacitance kept,
because finger by finger a transient costs three to ten times as much. The layouts
are drawn in `doc/lna_core_layout.png`, `doc/lna_bias_layout.png` and
`doc/st_switch_layout.png` (`make layout_png`).

## Results

The figures below come from the clean `.ci/run` of commit 65ce051, with lna_core,
lna_bias and st_switch simulated from their merged extractions and every other block
from its schematic with estimated wire loads. signoff's own table calls each row "met
on the schematic", because the benches also hold blocks that are not drawn. Band
figures are the worst point from 2.400 to 2.4835 GHz. In that run the configurations
of lna_bias, lna_core and st_switch ended in SIGNOFF PASS (DRC clean, LVS matched,
their rows met, and lna_core's planted layout fault caught), and the whole-circuit
configuration in SIGNOFF OPEN, with every row met except the rows of the model, the
logic and the flow, which are not built yet, and its planted start-up fault caught.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Gain, dB (lna_ac) | 18 min | 22.44 | 22.86 | 22.78 | 20.60 | 20.68 |
| Noise figure, dB (lna_noise) | 3.5 max | 1.35 | 1.11 | 1.62 | 1.07 | 1.56 |
| S11, dB (lna_sp) | -8 max | -14.1 | -17.2 | -16.7 | -12.4 | -11.9 |
| Rollett K, 0.1 to 10 GHz (lna_sp) | 1 min | 9.5 | 11.8 | 9.9 | 9.6 | 8.2 |
| mu, 0.1 to 10 GHz (lna_sp, no row) | | 1.013 | 1.013 | 1.013 | 1.013 | 1.013 |
| Reverse isolation, dB (lna_sp, stretch) | 30 min | 40.0 | 41.1 | 39.7 | 41.4 | 40.1 |
| M1's gm, mS (lna_ac, the project's row) | 57.2 to 77.4 | 67.3 | 61.8 | 60.8 | 72.6 | 72.4 |
| Whole circuit, gain at 2.44 GHz in transient, dB (top) | 18 min | 22.90 | 23.14 | 23.07 | 21.27 | 21.38 |
| Self-test at the design's gain, samples passing (selftest) | all pass | 8 of 8 | 8 of 8 | 8 of 8 | 8 of 8 | 8 of 8 |
| Self-test with the gain shunted to 17.5 dB, samples passing | all pass | 8 of 8 | 8 of 8 | 8 of 8 | 8 of 8 | 8 of 8 |
| Self-test with the gain shunted to 14.5 dB, samples passing | none pass | 0 of 8 | 0 of 8 | 0 of 8 | 0 of 8 | 0 of 8 |
| Self-test with the bias cell held off, samples passing | none pass | 0 of 4 | | | | 0 of 4 |
| Self-test without the tone, samples passing | none pass | 0 of 4 | | | | 0 of 4 |
| Self-test at 14.5 dB with the antenna port open, samples passing | none pass | | | | | 0 of 8 |

| Row | Limit | Figure | Conditions |
|---|---|---|---|
| Power (power) | 11 mW max | 8.37 mW | tt, 1.2 V, 27 C, self-test off |
| Start-up (startup) | 2 us max | 0.63, 0.80, 0.48 us | tt, ss_cold, ff_cold at 1.08 V and -40 C, worse of the 200 ns and 1 ms ramps |
| Noise figure at tt (stretch) | 2.8 dB max | 1.35 dB | tt |

A blank cell is a corner that the row does not run. The rows of the Verilog-A model
(IIP3 and the model's agreement with the transistors), the sequencer's own testbench,
its reset test and its OpenROAD flow are not built yet. They and the other open items
stand in `signoff/pending`, so the run ends in SIGNOFF OPEN at best.

## Records

These come from make targets and design benches run beside the sign-off run, each
named with the view it simulated. The threshold, mismatch and crossed-corner records
ran on the circuit and benches of commit 14f8170, the others on the same circuit in
earlier runs. The threshold searches run `benches/design.toml`, which simulates
lna_core and st_switch from their merged extractions and lna_bias from its schematic,
with no mismatch.

| Record | Figure | Run and view |
|---|---|---|
| Self-test threshold, tester at 100 MHz, port at 50 ohm | tt 16.00, ss_cold 16.12, ss_hot 16.12, ff_cold 15.91, ff_hot 15.88 dB | `make threshold CORNER=...` |
| Self-test threshold, tester at 25 MHz, port at 50 ohm | tt 16.01, ff_hot 15.90 dB, 0.007 and 0.011 dB over the 100 MHz figures | `make threshold CORNER=... TESTER_MHZ=25` |
| Self-test threshold, tester at 100 MHz, antenna port open | tt 15.49, ss_cold 15.56, ss_hot 15.53, ff_cold 15.45, ff_hot 15.40 dB, 0.46 to 0.59 dB under the terminated figures | `make threshold CORNER=... ANTENNA=open` |
| Mismatch samples at 17.5 dB, ss_cold | 300 of 300 pass, threshold sigma 0.087 dB, highest sample threshold 0.96 dB under 17.5 dB | `make mismatch_300`, all three blocks extracted |
| Mismatch samples at 14.5 dB, ff_hot | samples 1 to 135 of 300 run, none passes, threshold sigma 0.30 dB, lowest sample threshold 0.85 dB over 14.5 dB | `make mismatch_300`, stopped after 135 samples for lack of time |
| Supply power at ff_hot, 1.32 V, 85 C | 11.88 mW (14.9 mW before the bias was rebuilt) | bench power at ff_hot, all three blocks extracted |
| Start-up devices' current once the loops run | at most 0.5 pA at ss_cold, 1.12 nA at ff_hot (detector loop's sense and hold) | design bench startup_branch, schematic, end of both ramps |
| Receive figures at tt, lna_core extracted finger by finger against merged | gain 21.34 against 22.60 dB, S11 -15.4 against -18.7 dB, noise figure 1.54 against 1.32 dB | benches lna_ac, lna_sp, lna_noise at tt, lna_bias schematic |

The mismatch margins convert each sample's comparator input difference at the verdict
strobe to dB through the detector slope at the target gain (31.8 mV/dB at ss_cold and
17.5 dB, 9.7 mV/dB at ff_hot and 14.5 dB, from two runs without mismatch 0.5 dB either
side). The ss_cold samples ran under the make target's earlier form, one `signoff sim`
of both rows that was stopped once the ss_cold row was complete. The ff_hot samples ran
under its present form, and the three runs that the stop cut short were left out of
the summary.

The finger-by-finger reading is lower, as signoff's own note on such simulations (up
to 20% more gate capacitance than the multi-finger model) leads one to expect. The
rows judge the merged netlist, and at tt they hold either way.

### Crossed corners

The five sign-off corners pair slow devices with low supply and fast devices with high
supply, and the passives with the devices. `make crossed` runs each block's short
benches once at six other pairings inside 1.08 to 1.32 V and -40 to 85 C, with no
mismatch and the drawn blocks extracted (`benches/crossed.toml`). No figure missed its
limit and no block stopped working there, so no case was added as a row.

| Crossing | Process, supply, temperature, passives | Gain min, dB | NF max, dB | S11 max, dB | K min | M1's gm, mS | Start-up, us | Bias current, uA | Series switch, ohm | Top gain, dB |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_hv | ss, 1.32 V, -40 C, wcs | 22.97 | 1.10 | -16.5 | 12.4 | 63.7 | 0.77 | 74.1 | 0.64 | 23.25 |
| ff_hot_lv | ff, 1.08 V, 85 C, bcs | 20.62 | 1.60 | -12.3 | 7.5 | 67.5 | 0.44 | 116.8 | 1.00 | 21.30 |
| ss_cold_bcs | ss, 1.08 V, -40 C, bcs | 20.52 | 1.08 | -12.0 | 10.0 | 69.2 | 0.53 | 86.3 | 0.92 | 21.23 |
| ss_hot_bcs | ss, 1.08 V, 85 C, bcs | 20.60 | 1.59 | -11.5 | 8.3 | 67.3 | 0.49 | 111.2 | 1.10 | 21.33 |
| ff_cold_wcs | ff, 1.32 V, -40 C, wcs | 22.82 | 1.10 | -18.2 | 11.4 | 64.8 | 0.71 | 78.5 | 0.64 | 23.13 |
| ff_hot_wcs | ff, 1.32 V, 85 C, wcs | 22.84 | 1.59 | -17.6 | 9.7 | 64.6 | 0.66 | 99.4 | 0.81 | 23.11 |

The limits are those of the sign-off rows: gain 18 dB, noise figure 3.5 dB, S11 -8 dB,
K 1, M1's gm 57.2 to 77.4 mS, start-up 2 us, bias current 60 to 140 uA and the series
switch 2.5 ohm. Bench top passed its self-test at every crossing. Bench selftest
passed at the design's gain and at 17.5 dB and failed at 14.5 dB at every crossing.
Interpolated in power between its 14.5 and 17.5 dB runs, the threshold lies at
16.16, 15.90, 15.89, 15.87, 16.17 and 16.15 dB in the order of the table, inside
16.0 +- 0.4 dB (the same interpolation gives 16.03 dB at tt, where the search
gives 16.00 dB).

## Simulation cost

A self-test run is a shunt search of four AC runs and one verdict transient of 362 ns
with the tone at 30 steps a period, trapezoidal, at reltol 1e-3, and the sequencer in
d_cosim. At tt it takes about 100 s of CPU for the verdict and 6 to 20 s of wall
time for the search, with all three drawn blocks extracted and merged. About three quarters of the
verdict's time goes to loading the device equations, 3 Newton iterations a time point,
so the cost follows the iteration count and not the matrix size (KLU saved 4%). At 40
steps a period and reltol 1e-4 the verdict took 177 s, and the detector difference at
the verdict strobe differed by 0.21 mV (0.014 dB of threshold). Finger by finger,
lna_core's extraction alone took bench top from 160 s to 551 s. The clean `.ci/run`
of commit 65ce051 took 32 minutes on 8 cores (1924 s), 30 of them in the
whole-circuit rows, against 46 minutes for the revision before the verdict's settings
changed, so it is still over the 30 minute aim.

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
the threshold's sigma and the worst sample's margin.

The project needs the sign-off command `signoff`, installed on the machine, with
ngspice 45, Icarus Verilog, KLayout and the IHP SG13G2 kit under `PDK_ROOT`. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the pending list.

## Files

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a block, and `maavik_top.spice`, the level above |
| `layout/` | one KLayout script a drawn block, and the picture script |
| `rtl/` | the self-test sequencer and its d_cosim wrapper |
| `benches/` | ngspice benches of the specification's rows, the supply model, the tester, the blocks' own benches, the design benches |
| `maavik/` | measurements: noise figure, start-up time, shunt and threshold searches, mismatch margins, transformer extractor, finger merging of extractions |
| `signoff/` | the locked specification and corners, the configurations and the pending list |
| `tests/` | tests of the measurements, their cases and the planted faults |
| `doc/` | design review, design failures, the gm/ID sweep, the layout pictures |
