# Crossings of the specification's ranges

The three corners of sign-off pair slow transistors with a low supply, cold and slow passives, and fast transistors with a high supply, heat and fast passives. The four crossings below pair them the other way. Each block's shortest bench was run once at each, on the drawn and extracted timing core with the bias, the resistor and the phase block as schematics, by `make crossings` at commit 8f328d3, with the shielded capacitor array (`signoff sim bench/outside_ci.toml bias comparator period --corner slow_cold,fast_hot_low,ff_wcs,ss_bcs --samples 0`). bench/outside_ci.toml defines the corners.

| Crossing | Transistors | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| slow_cold | ss | 1.08 V | 0 C | typical |
| fast_hot_low | ff | 1.08 V | 70 C | typical |
| ff_wcs | ff | 1.2 V | 27 C | wcs |
| ss_bcs | ss | 1.2 V | 27 C | bcs |

## Results

| Figure | Limit | slow_cold | fast_hot_low | ff_wcs | ss_bcs |
|---|---|---|---|---|---|
| bias settling after EN (us) | at most 60 | 25.9 | 22.0 | 23.6 | 22.8 |
| reference current (nA) | | 41.8 | 58.9 | 48.0 | 54.2 |
| frequency (kHz) | 21.30 to 44.24 | 33.04 | 33.22 | 27.24 | 41.23 |
| duty cycle (%) | | 50.4 | 51.7 | 51.2 | 50.7 |
| comparator delay, rise / fall (ns) | | 156.0 / 164.2 | 106.4 / 106.8 | 130.3 / 130.9 | 125.3 / 128.7 |
| half period ramp (us) | | 14.87 | 14.45 | 17.82 | 11.86 |
| comparator delay (% of the half period) | at most 1 | 1.10 | 0.74 | 0.73 | 1.09 |
| comparator offset (mV) | | −1.34 | −7.76 | −4.92 | −2.49 |

Every block works at every crossing, and the frequency stays inside the untrimmed range of every corner.

## Comparator delay at slow_cold and ss_bcs

The comparator delay misses the 1% row at slow_cold and ss_bcs. Both pair slow transistors with a ramp shorter than that of the slow corner (18.05 us with wcs passives), so the same 160 ns to 180 ns of delay is a larger share of it. At the sign-off corners the delay is 0.992% at slow (signoff run of the drawn core's configuration at commit 8f328d3), so slow transistors leave no margin for a shorter ramp. The case is listed in signoff/pending as crossing_comparator_delay. Drawing the first-stage outputs a and b smaller (3.8 fF of wiring each now) is the next step.
