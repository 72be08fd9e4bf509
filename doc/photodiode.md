# Photodiode model

The TIA is designed against the silicon avalanche photodiode of A 20 Gb/s CMOS Single-Chip 850 nm Optical Receiver, at the 9.4 V bias where that device has its highest SNR (Section II, Table I). `models/photodiode.spice` holds the equivalent circuit as subcircuit `photodiode` and the same passive network without sources as `photodiode_dummy`, which loads the second TIA input. The files in `models/` (the model, the PRBS7 source and the mean photocurrent as the parameter `photocurrent`, which the TIA benches take through signoff's `[spice]` include) are written by `python3 -m thali.photodiode` from the values in `thali/photodiode.py`, and signoff's rebuilt check compares the committed copies with the ones that `make` writes into `build/models/`.

## Circuit

| Element | Value | Between |
|---|---|---|
| Cj | 19 fF | cathode and the inner P-well node |
| La, Ra | 20 nH, 12.8 kohm in series | cathode and the inner P-well node |
| Rl | 20 kohm | cathode and the inner P-well node |
| Rpw | 100 ohm | inner P-well node and anode |
| Cp | 5 fF | cathode and anode |
| Cdnw, Rdnw | 190 fF, 220 ohm in series | inner P-well node and deep N-well |
| transit source | 5.8 GHz single pole | current from cathode to the inner P-well node |
| noise | 3.6 uA rms after the pole | injected ahead of the pole |

The paper's text gives Fig. 6 in prose only, so the placement of Cdnw in series with Rdnw from the inner P-well node is a reading of Section II. Every resistor of the network is declared `noisy=0`, because the photodiode's noise is its own source.

| Port | Use |
|---|---|
| cathode | to the TIA input, the photocurrent leaves the circuit here |
| anode | P-well contact |
| dnw | deep N-well contact |
| light | a 1 ohm port, the current into it is the primary photocurrent before the transit-time pole |

The elements are small-signal values. A testbench must hold anode and dnw at the cathode's DC voltage, so that Ra, Rl and Rpw carry no DC.

## Stimulus

The photocurrent is computed from the optical power and the responsivity (`photocurrent()`), so 0 dBm at 0.067 A/W gives 67 uA. `models/prbs7.spice` holds subcircuit `prbs7_photocurrent`, a 20 Gb/s PRBS7 (x^7 + x^6 + 1, all ones as seed) from 0 to 134 uA with 5 ps edges. It holds 67 uA for the first nanosecond, so that the operating point is solved at the mean, and then runs two pattern periods, the least over which the eye is judged (TIA, Eye run time). Over a period its mean is 64/127 of 134 uA, or 67.5 uA (`test_prbs_source_mean`).

## Noise

The noise is one white source added to the photocurrent ahead of the transit-time pole. The single pole has a noise bandwidth of pi/2 times 5.8 GHz, so the one-sided density that gives 3.6 uA rms after it is 1.42e-21 A^2/Hz.

In `.tran` the source is `trnoise` with a 2 ps step, and the eye bench takes no larger time step than that. Its samples are linearly interpolated, so its one-sided density is 2 A^2 T sinc^4(f T), and an amplitude of 19.2 uA gives 3.6 uA after the pole (`trnoise_amplitude()`). A 1 ps step, used first, gave the same eye with the noise off and took 1.7 times as long. In `.noise` the same density comes from the thermal noise of a 1 kohm resistor driving a behavioural current source. Its gain is scaled by the square root of 300 K over the simulation temperature, so the density is the same at every corner. The parameter `noise=0` turns both forms off, as the noise bench's amplifier figure requires.

ngspice's `trnoise` does not repeat from run to run, even with `rndseed` set, so a transient rms differs by about 1% between runs.

| Figure | Value | Run |
|---|---|---|
| `.tran` rms after the pole, 1 ns to 61 ns | 3.572 uA | `pytest -s tests/test_photodiode.py::test_trnoise_against_noise_analysis`, 2026-12-20, 2 ps step |
| `.noise` integral after the pole, 16.7 MHz to 500 GHz | 3.583 uA | the same run |
| photocurrent at 0 dBm and 0.067 A/W | 67.0 uA | `test_photocurrent_from_power` |

## Bandwidth

The `photodiode` testbench drives the model into 50 ohm and prints `bw_ghz`, the first frequency above 100 MHz where the response is 3 dB below its 100 MHz value. A hand estimate takes the transit pole together with Cj discharged through 50 ohm and Rpw (55.8 GHz), which gives 5.77 GHz.

| Source | Bandwidth |
|---|---|
| this model into 50 ohm (`signoff sim signoff/tia.toml photodiode`, tt, 2026-12-20) | 5.707 GHz |
| hand estimate (`test_bandwidth_against_hand`) | 5.77 GHz |
| the paper, Table II | 5.66 GHz |
| the paper, Section III | 5.9 GHz |

The paper's figures are given for comparison only. The row photodiode_bandwidth is a stretch row with no limit.
