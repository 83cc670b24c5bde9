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
