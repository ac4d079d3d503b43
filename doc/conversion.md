# Detector conversion against trim code

The detector and its replica each carry a current that the trim code sets from the bias line. Code k gives 1.875 + 0.625 k uA a side on a 5 uA line. The conversion of the 700 kHz tone peaks at one current. Below it the baseband pole of the diode and the carrier filter cuts the tone, and above it the diode leaves weak inversion. The trim bench picks the code of largest conversion at the weaker carrier, and only its choice at tt is committed (bench/trim_code.inc).

The bias line moves by -31 and +45 percent over the corners, so the runs at ss and ff show where the maximum goes when the line moves. The bench chose code 2 at tt, 3 at ss and 1 at ff. The maximum lies inside the code range at all three corners, so the codes bracket it over the bias line's spread.

## Run

The bench drives the LNA, the detector pair and gain1 from a 50 ohm source at -40 dBm with 50% modulation at 700 kHz, and it measures the tone at rep_out - det_out over two periods after 0.7 us. This file and conversion.png are generated, so rerun `make conversion` rather than edit them.

| Command | Netlists | Revision |
|---|---|---|
| `signoff sim signoff/pocwake.toml trim --corner X` at tt, ss and ff (`make conversion`) | lna, bias, detector extracted, the others schematic | commit 611c24b |

## Conversion

You read the tone amplitude at rep_out - det_out in mV peak. The chosen code at each corner is marked with an asterisk.

| Code | Current (uA) | 403 MHz tt | 403 MHz ss | 403 MHz ff | 950 MHz tt | 950 MHz ss | 950 MHz ff |
|---|---|---|---|---|---|---|---|
| 0 | 1.875 | 18.56 | 17.06 | 13.02 | 5.91 | 4.70 | 5.41 |
| 1 | 2.500 | 19.26 | 18.09 | 13.10* | 6.11 | 4.93 | 5.46* |
| 2 | 3.125 | 19.42* | 18.64 | 12.88 | 6.16* | 5.06 | 5.40 |
| 3 | 3.750 | 19.39 | 18.91* | 12.60 | 6.15 | 5.11* | 5.30 |
| 4 | 4.375 | 19.08 | 18.91 | 12.19 | 6.07 | 5.10 | 5.16 |
| 5 | 5.000 | 18.82 | 18.89 | 11.81 | 5.99 | 5.08 | 5.02 |
| 6 | 5.625 | 18.42 | 18.74 | 11.39 | 5.88 | 5.04 | 4.88 |
| 7 | 6.250 | 18.06 | 18.59 | 11.00 | 5.78 | 4.99 | 4.74 |

## Pair noise

The noise is an estimate from .noise, in uV rms at rep_out - det_out from 100 kHz to 2 MHz. The lowest code is the noisiest, because the diodes' noise grows as the current falls, so you set the chain's gain from code 0.

| Code | tt | ss | ff |
|---|---|---|---|
| 0 | 38.6 | 34.4 | 43.3 |
| 1 | 37.6 | 33.7 | 42.0 |
| 2 | 36.8 | 33.0 | 41.0 |
| 3 | 36.2 | 32.6 | 40.2 |
| 4 | 35.7 | 32.1 | 39.6 |
| 5 | 35.2 | 31.8 | 39.1 |
| 6 | 34.9 | 31.5 | 38.6 |
| 7 | 34.6 | 31.3 | 38.2 |

![Conversion against trim code](conversion.png)
