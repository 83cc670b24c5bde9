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
drives a shunt tank of Q 10 that is loaded to a Q near 6 by the receive mixer's
switches (`mixer_load`, about 500 ohm). A constant-gm bias cell with a start-up
branch feeds the input device through a diode-connected replica.

For self-test, the sequencer switches a 2.44 GHz tone from the synthesizer into
rfin through a stiff rppd attenuator. Two identical squaring detectors compare
the LNA output with the same tone through an rppd divider, and a StrongARM
comparator decides which is larger. The threshold follows the ratio of divider
to attenuator and is nominally 16.0 dB of gain.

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

## Results

Every figure below comes from one sign-off run of this revision
(`signoff run signoff/maavik.toml`), simulated on the schematic with estimated wire
loads. No block is drawn yet, so no figure is from an extracted layout. Band figures
are the worst point from 2.400 to 2.4835 GHz.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Gain, dB (lna_ac) | 18 min | 22.49 | 21.86 | 22.27 | 20.81 | 21.24 |
| Noise figure, dB (lna_noise) | 3.5 max | 1.39 | 1.35 | 1.74 | 1.06 | 1.44 |
| S11, dB (lna_sp) | -8 max | -28.0 | -19.9 | -23.5 | -20.7 | -17.0 |
| Rollett K, 0.1 to 10 GHz (lna_sp) | 1 min | 12.7 | 20.3 | 13.5 | 13.4 | 9.1 |
| Reverse isolation, dB (lna_sp, stretch) | 30 min | 41.6 | 43.7 | 41.4 | 43.3 | 40.9 |
| Whole circuit, gain at 2.44 GHz in transient, dB (top) | 18 min | 22.87 | 22.09 | 22.53 | 21.56 | 22.03 |
| Self-test at the design's gain, samples passing (selftest) | all pass | 8 of 8 | 8 of 8 | 8 of 8 | 8 of 8 | 8 of 8 |
| Self-test with the gain shunted to 17.5 dB, samples passing | all pass | 8 of 8 | 8 of 8 | 8 of 8 | 8 of 8 | 8 of 8 |
| Self-test with the gain shunted to 14.5 dB, samples passing | none pass | 0 of 8 | 0 of 8 | 0 of 8 | 0 of 8 | 0 of 8 |
| Self-test with the bias cell held off, samples passing | none pass | 0 of 4 | | | | 0 of 4 |
| Self-test without the tone, samples passing | none pass | 0 of 4 | | | | 0 of 4 |

| Row | Limit | Figure | Conditions |
|---|---|---|---|
| Power (power) | 11 mW max | 8.11 mW | tt, 1.2 V, 27 C, self-test off |
| Start-up (startup) | 2 us max | 0.72, 0.92, 0.55 us | tt, ss_cold, ff_cold at 1.08 V and -40 C, worse of the 200 ns and 1 ms ramps |
| Noise figure at tt (stretch) | 2.8 dB max | 1.39 dB | tt |

The rows of the Verilog-A model (IIP3 and the model's agreement with the
transistors), the sequencer's own testbench, its reset test and its OpenROAD flow
are not built yet. They, the layouts and the planted faults that wait for them stand
in `signoff/pending`, so the run ends in SIGNOFF OPEN.

## Simulation cost

One whole-circuit transient (bench top, 412 ns of RF with the sequencer in
d_cosim) took 76 s of CPU at tt and 65 s at ss_hot. One self-test run with the
shunt search at 17.5 dB took 54 s at tt and at ss_hot. These are user times of
single runs made while eight other simulations shared the 8 cores. A whole
`.ci/run` in a clean clone took 1144 s of wall time on 8 cores, of which the
sign-off run's rows took 1117 s, with five threshold searches sharing the machine
in its first minutes. The run of the present revision took 1490 s while those
searches ran beside it throughout.

## Use

Two commands set maavik up on a fresh machine and run it. The first runs the
tests, the second runs the whole circuit through sign-off:

    python3 -m pip install -r requirements.txt && make test
    make signoff

`.ci/run` does both, installs what it needs, and prints the list of open items,
`signoff/pending`. While designing, `make sim BENCH=lna_noise CORNER=ss_hot`
runs one bench at one corner, and `make threshold CORNER=tt` finds the gain at
which the self-test verdict flips, with mismatch off.

The project needs the sign-off command `signoff`, installed on the machine, with
ngspice 45, Icarus Verilog and the IHP SG13G2 kit under `PDK_ROOT`. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the pending list.

## Files

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a block, and `maavik_top.spice`, the level above |
| `rtl/` | the self-test sequencer and its d_cosim wrapper |
| `benches/` | ngspice benches of the specification's rows, the tester and the gm/ID sweep |
| `maavik/` | measurements: noise figure, start-up time, shunt and threshold searches, transformer extractor |
| `signoff/` | the locked specification and corners, the configuration and the pending list |
| `tests/` | tests of the measurements, their cases and the planted faults |
| `doc/` | design review, design failures, the gm/ID sweep |
