# LNA stage-2 degeneration

The first cut gave stage 2 the same kind of degeneration as stage 1 (40 pH) and tuned both loads by hand near 56 and 63 GHz. The differential power gain into the mixer input was only 8.0 dB at 61 GHz and peaked at 53 GHz (gain_tt.sp, an uncommitted block testbench of the first cut, tt, with the estimated mixer load).

## Cause

- Emitter degeneration turns the base of stage 2 into a series RC whose real part is about omega_T times Le, near 60 ohm at 40 pH. Seen in parallel at the stage-1 collector it is below 100 ohm, so the stage-1 tank swung only 5 dB above the source.
- The interstage capacitance (stage-2 input through the coupling MIM) was larger than estimated, which put both tanks below the band.

## Fix

- Stage 2 keeps 8 pH of degeneration, enough for the named coil instances and for stability, small enough that it no longer loads stage 1.
- The coils, the load shunts and the interstage MIM were set by a count-limited Nelder-Mead search (300 runs of the gain, S-parameter and noise decks) that rewards the lowest gain over 57 to 66 GHz up to 19.5 dB and penalises ripple, S11 above -11 dB, K below 1.3 and noise figure.

| Figure at tt | First sizing | After fix |
|---|---|---|
| Power gain at 61 GHz, estimated mixer load | 8.0 dB | 17.7 dB |
| Power gain at 61 GHz, real mixer input | | 18.6 dB |
| S11 maximum, 58 to 64 GHz | -5.8 dB | -11.2 dB |
| Noise figure at 61 GHz | 4.5 dB | 4.2 dB |

These figures come from the first cut's uncommitted decks and no committed deck makes them again.

## Later change

The gain plan later raised the stage-2 coils to 50 pH and halved the load shunts, trading about 10 dB of LNA gain for linearity and a smaller spread over the corners. The stage-2 base then loads the stage-1 tank again, which is acceptable at the lower loaded Q. With the extracted core the noise figure is 4.41 dB at tt and 6.05 dB at ss_hot, and S11 stays below -9.9 dB from 58 to 64 GHz at every corner (`signoff sim signoff/cloak.toml match noise --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 2`).
