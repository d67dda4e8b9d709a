# Image response

The LO runs 5 GHz below the RF, so every channel has its image 10 GHz below it, at 47 to 56 GHz for the band. The LNA's loads and the line into the mixer are stagger-tuned at a low loaded Q to keep the ripple within its row at every corner, and their pass band reaches well below 57 GHz. The Gilbert cell converts both sidebands alike. The receiver therefore rejects its image by only a few dB, and the mixer folds the image band's noise into the IF along with the signal's.

## Bench

The ripple bench runs three image segments after its five band tones, so that the image rejection comes from the same trim search and code as the ripple. Each image segment repeats the LO of one band segment with the RF 10 GHz below the signal:

| Signal RF | LO | Image RF |
|---|---|---|
| 57 GHz | 52 GHz | 47 GHz |
| 61 GHz | 56 GHz | 51 GHz |
| 66 GHz | 61 GHz | 56 GHz |

The image segments have the band segments' length (0.9 ns), settling time, window and step (vpace at 280 GHz), and the RF and LO phases run on unbroken across every change. The rejection is the conversion gain of the signal over that of its image, so a negative figure means that the image converts more strongly than the signal. The row image_rejection prints the smallest of the three rejections and has no limit.

At tt the five band gains, the ripple and the search margin are the same to the last printed digit as at commit bd370e6, before the image segments (same command). At the other corners the ripple and the search margin match the results table of the last CI run to its three digits.

## Results

From `signoff sim signoff/cloak.toml ripple match --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 2` at commit 9c1e815, LNA core extracted and the other blocks schematic. Gains are conversion gains in dB and rejections are in dB.

| Corner | Gain 57 / 61 / 66 GHz | Image gain 47 / 51 / 56 GHz | Rejection 57 / 61 / 66 GHz | image_rejection_min_db |
|---|---|---|---|---|
| tt | 26.18 / 26.32 / 25.47 | 22.63 / 24.49 / 25.95 | 3.54 / 1.83 / -0.48 | -0.48 |
| ss_hot | 21.87 / 21.32 / 19.72 | 19.19 / 20.83 / 21.75 | 2.68 / 0.49 / -2.03 | -2.03 |
| ss_cold | 26.21 / 26.05 / 24.81 | 22.88 / 24.71 / 26.02 | 3.33 / 1.33 / -1.21 | -1.21 |
| ff_cold | 29.05 / 29.61 / 29.46 | 25.34 / 27.13 / 28.79 | 3.71 / 2.49 / 0.67 | 0.67 |

At 66 GHz the image converts more strongly than the signal at three corners. The gain falls at the top of the band, which is the same fall that sets the ripple at ss_hot, while 56 GHz lies inside the LNA's pass band. Rejection of a useful size needs the image-reject mode of the architecture (section Beyond the specification, Later), with a quadrature LO and a polyphase combiner at the IF.

## Noise figure with the image

The system model now gives two noise figures at 61 GHz (design note on the system model). nf_db is the signal-band figure of the Friis cascade, with no noise from the image band. nf_ssb_db is the single-sideband figure, which adds the source's and the LNA's noise at 51 GHz through the LNA's gain there and the mixer's conversion of the image. The mixer's and IF buffer's own noise is counted once in both.

From `signoff sim signoff/cloak.toml model --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 1` at commit 57f2809, model figures from block runs with the LNA core extracted and the other blocks schematic. The mixer's and buffer's share of both figures is an estimate from .noise with the LO stopped.

| Corner | LNA gain 61 / 51 GHz (dB) | LNA NF 61 / 51 GHz (dB) | Mixer gain 61 GHz / image (dB) | Model image rejection at 61 GHz (dB) | nf_db (dB) | nf_ssb_db (dB) |
|---|---|---|---|---|---|---|
| tt | 20.12 / 18.09 | 4.45 / 4.57 | 8.10 / 8.13 | 2.00 | 5.58 | 7.34 |
| ss_hot | 16.93 / 16.17 | 6.09 / 6.16 | 6.80 / 6.92 | 0.64 | 8.19 | 10.07 |
| ss_cold | 20.21 / 18.62 | 4.41 / 4.52 | 7.93 / 7.98 | 1.53 | 5.68 | 7.55 |
| ff_cold | 22.01 / 19.42 | 3.29 / 3.39 | 9.08 / 9.07 | 2.59 | 4.00 | 5.70 |

The image costs 1.70 to 1.88 dB of noise figure. The model's image rejection at 61 GHz lies 0.10 to 0.20 dB above the ripple bench's transistor figure, as the model's gain lies above the chain's. No row judges either noise figure. The row noise_figure holds the LNA's own figure from the noise bench.

## Run time

Each bench at tt, before and after, with both runs made at the same time on the same machine (the CPU time that the bench prints).

| Bench | Before (bd370e6) | After | Command |
|---|---|---|---|
| ripple | 110 s, 20,944 points | 176 s, 31,528 points | `signoff sim signoff/cloak.toml ripple --corner tt --samples 0 -j 1` |
| model | 69 s | 86 s | `signoff sim signoff/cloak.toml model --corner tt --samples 0 -j 1`, run one after the other |

The ripple bench's three segments add half again to the points under the tones, which set its run time. The model's mixer deck gains a sixth segment and the LNA and noise decks a few more frequencies.
