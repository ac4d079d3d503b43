# Detector conversion against trim code

The detector and its replica each carry a current that the trim code sets from the bias line. Code k gives 1.875 + 0.625 k uA a side on a 5 uA line. The conversion of the 700 kHz tone peaks at one current. Below it the baseband pole of the diode and the carrier filter cuts the tone, and above it the diode leaves weak inversion. The trim bench picks the code of largest conversion at the weaker carrier, and only its choice at tt is committed (bench/trim_code.inc).

The bias line moves by -31 and +45 percent over the corners, so the runs at ss and ff show where the maximum goes when the line moves. The bench chose code 3 at tt, 3 at ss and 1 at ff. The maximum lies inside the code range at all three corners, so the codes bracket it over the bias line's spread.

## Run

The bench drives the LNA, the detector pair and gain1 from a 50 ohm source at -40 dBm with 50% modulation at 700 kHz, and it measures the tone at rep_out - det_out over two periods after 0.7 us. This file and conversion.png are generated, so rerun `make conversion` rather than edit them.

| Command | Netlists | Revision |
|---|---|---|
| `signoff sim signoff/pocwake.toml trim --corner X` at tt, ss and ff (`make conversion`) | lna, bias, detector extracted, the others schematic | uncommitted tree, to be rerun at commit |

## Conversion

You read the tone amplitude at rep_out - det_out in mV peak. The chosen code at each corner is marked with an asterisk.

| Code | Current (uA) | 403 MHz tt | 403 MHz ss | 403 MHz ff | 950 MHz tt | 950 MHz ss | 950 MHz ff |
|---|---|---|---|---|---|---|---|
| 0 | 1.875 | 16.81 | 15.36 | 11.89 | 5.00 | 3.95 | 4.62 |
| 1 | 2.500 | 17.52 | 16.33 | 12.02* | 5.17 | 4.14 | 4.67* |
| 2 | 3.125 | 17.65 | 16.82 | 11.81 | 5.21 | 4.26 | 4.62 |
| 3 | 3.750 | 17.71* | 17.13* | 11.62 | 5.22* | 4.30* | 4.55 |
| 4 | 4.375 | 17.34 | 17.06 | 11.18 | 5.15 | 4.30 | 4.42 |
| 5 | 5.000 | 17.19 | 17.12 | 10.90 | 5.09 | 4.29 | 4.33 |
| 6 | 5.625 | 16.84 | 16.99 | 10.51 | 5.01 | 4.26 | 4.21 |
| 7 | 6.250 | 16.60 | 16.93 | 10.21 | 4.93 | 4.23 | 4.10 |

## Pair noise

The noise is an estimate from .noise, in uV rms at rep_out - det_out from 100 kHz to 2 MHz. The lowest code is the noisiest, because the diodes' noise grows as the current falls, so you set the chain's gain from code 0.

| Code | tt | ss | ff |
|---|---|---|---|
| 0 | 38.7 | 34.4 | 43.5 |
| 1 | 37.7 | 33.7 | 42.1 |
| 2 | 36.9 | 33.0 | 41.1 |
| 3 | 36.2 | 32.6 | 40.3 |
| 4 | 35.7 | 32.1 | 39.7 |
| 5 | 35.3 | 31.8 | 39.2 |
| 6 | 34.9 | 31.5 | 38.7 |
| 7 | 34.6 | 31.2 | 38.3 |

![Conversion against trim code](conversion.png)
