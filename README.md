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
the antenna port terminated in 50 ohm and a tester clock from 25 to 100 MHz.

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

The figures below come from one `.ci/run` in a clean clone of the revision that last
changed a circuit, layout, bench or configuration, with lna_core, lna_bias and
st_switch simulated from their merged extractions and every other block from its
schematic with estimated wire loads. Band figures are the worst point from 2.400 to
2.4835 GHz. In that run the configurations of lna_core and lna_bias ended in SIGNOFF
PASS (DRC clean, LVS matched, their rows met, and lna_core's planted layout fault
caught), and st_switch's did so in its own `signoff run`.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Gain, dB (lna_ac) | 18 min | 22.68 | 23.29 | 23.21 | 20.79 | 20.84 |
| Noise figure, dB (lna_noise) | 3.5 max | 1.37 | 1.13 | 1.65 | 1.09 | 1.59 |
| S11, dB (lna_sp) | -8 max | -12.4 | -14.7 | -14.3 | -11.2 | -10.7 |
| Rollett K, 0.1 to 10 GHz (lna_sp) | 1 min | 9.4 | 11.7 | 9.8 | 9.5 | 8.1 |
| mu, 0.1 to 10 GHz (lna_sp, no row) | | 1.013 | 1.013 | 1.013 | 1.013 | 1.013 |
| Reverse isolation, dB (lna_sp, stretch) | 30 min | 40.1 | 41.2 | 39.7 | 41.5 | 40.2 |
| M1's gm, mS (lna_ac, the project's row) | 57.2 to 77.4 | 67.3 | 61.8 | 60.8 | 72.6 | 72.4 |
| Whole circuit, gain at 2.44 GHz in transient, dB (top) | 18 min | 23.22 | 23.53 | 23.48 | 21.52 | 21.61 |
| Self-test at the design's gain, samples passing (selftest) | all pass | 8 of 8 | 8 of 8 | 8 of 8 | 8 of 8 | 8 of 8 |
| Self-test with the gain shunted to 17.5 dB, samples passing | all pass | 8 of 8 | 8 of 8 | 8 of 8 | 8 of 8 | 8 of 8 |
| Self-test with the gain shunted to 14.5 dB, samples passing | none pass | 0 of 8 |  |  |  |  |
| Self-test with the bias cell held off, samples passing | none pass |  |  |  |  |  |
| Self-test without the tone, samples passing | none pass |  |  |  |  |  |
| Self-test at 14.5 dB with the antenna port open, samples passing | none pass |  |  |  |  |  |

| Row | Limit | Figure | Conditions |
|---|---|---|---|
| Power (power) | 11 mW max | 8.37 mW | tt, 1.2 V, 27 C, self-test off |
| Start-up (startup) | 2 us max | 0.63, 0.80, 0.48 us | tt, ss_cold, ff_cold at 1.08 V and -40 C, worse of the 200 ns and 1 ms ramps |
| Noise figure at tt (stretch) | 2.8 dB max | 1.37 dB | tt |

The self-test counts are those the run had finished when this was written, every one
as its row requires. A blank cell is a corner that the row does not run or that had not
run yet, and the run's own verdict line was not seen.

The rows of the Verilog-A model (IIP3 and the model's agreement with the
transistors), the sequencer's own testbench, its reset test and its OpenROAD flow
are not built yet. They and the other open items stand in `signoff/pending`, so the
run ends in SIGNOFF OPEN at best.

## Records

These come from make targets and design benches run beside the sign-off run, each
named with the view it simulated. The threshold searches ran while st_switch was being
drawn, on its schematic, and its estimated wire loads were removed while some of them
ran.

| Record | Figure | Run and view |
|---|---|---|
| Self-test threshold, tester at 100 MHz, port at 50 ohm, no mismatch | tt 16.07, ss_cold 16.17, ss_hot 16.18, ff_cold 15.98, ff_hot 15.96 dB | `make threshold CORNER=...`, lna_core extracted, lna_bias and st_switch schematic |
| Self-test threshold, tester at 25 MHz | tt 16.05 dB, 0.02 dB under the 100 MHz figure | `make threshold CORNER=tt TESTER_MHZ=25`, same views |
| Self-test threshold, antenna port open | ff_hot 15.45 dB, against 15.96 dB with the port terminated (0.82 dB apart in the first whole circuit); other corners not recorded | `make threshold CORNER=ff_hot ANTENNA=open`, lna_core and st_switch extracted, lna_bias schematic |
| Supply power at ff_hot, 1.32 V, 85 C | 11.88 mW (14.9 mW before the bias was rebuilt) | bench power at ff_hot, all three blocks extracted |
| Start-up devices' current once the loops run | at most 0.5 pA at ss_cold, 1.12 nA at ff_hot (detector loop's sense and hold) | design bench startup_branch, schematic, end of both ramps |
| Receive figures at tt, lna_core extracted finger by finger against merged | gain 21.34 against 22.60 dB, S11 -15.4 against -18.7 dB, noise figure 1.54 against 1.32 dB | benches lna_ac, lna_sp, lna_noise at tt, lna_bias schematic |
| 300 mismatch samples | not run | `make mismatch_300`, about 600 self-test runs of 170 s of CPU each |

The finger-by-finger reading is lower, as signoff's own note on such simulations (up
to 20% more gate capacitance than the multi-finger model) leads one to expect. The
rows judge the merged netlist, and at tt they hold either way.

## Simulation cost

One self-test run at tt (shunt search and verdict, 362 ns of RF with the sequencer in
d_cosim) took 161 s of CPU with all three drawn blocks extracted and merged, and 173 s
with st_switch still a schematic, against 54 s in the first whole circuit. The bias
cell's larger device count and the verdict run's changes lie behind the increase, and
their shares were not measured apart. One top run took 160 s at tt. Finger by
finger, lna_core's extraction alone took top to 551 s. The sign-off run of the three drawn blocks' configurations took
under a minute each. The clean `.ci/run` of this revision had started the
whole-circuit configuration's self-test rows at a rate of about 1.7 runs a minute on
8 cores, so the whole run takes about 95 minutes, far over the 30 minute aim. Making
it cheaper is on the pending list.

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
mismatch off, and takes `TESTER_MHZ=25` and `ANTENNA=open`. `make mismatch_300` runs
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
