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

RESULTS_TABLE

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
