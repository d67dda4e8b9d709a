# Linearity bench: the LNA's gain in the level sweep

The linearity bench first referred every block's own 1 dB point to the receiver input through the small-signal gains of its own level sweep, taken in the sweep's first segment at -40 dBm. There the LNA gave 19.48 dB from the source to the mixer input, where the model bench's S-parameters give 20.12 dB at the same corner and code (`signoff sim signoff/cloak.toml model --corner tt --samples 0`, LNA core extracted). The mixer's and buffer's points referred to the input then came out 0.64 dB too high, which is the optimistic side for the stretch row on compression.

## Cause

The sweep's transient runs at a 1 ps maximum step with no vpace, to stay within its CPU budget. At that step gear integration damps the 61 GHz signal by about 0.6 dB, as in the chain bench before vpace (design note on the run time of the transient benches). The damping is linear, so it moves each block's gain but not the level at which it falls by 1 dB. The mixer and IF buffer gains in the sweep agree with the model bench's within 0.01 dB, because the mixer's gain is a ratio taken on the damped waveform at its own input and the IF lies at 5 GHz.

## Fix

The level deck (benches/model/levels.sp) now runs a small-signal AC point at 61 GHz after the search over operating points, with the LO stopped, and the bench refers the mixer's and buffer's points through that LNA gain. The transient's own LNA gain is still printed beside it (lna_transient_gain_db). At tt the bench gives an LNA gain of 20.12 dB by AC and 19.48 dB from the transient, and a model input 1 dB point of -26.6 dBm (`signoff sim signoff/cloak.toml linearity --corner tt --samples 0`, LNA core extracted). At ss_hot the transient falls 1.18 dB short of the AC gain, at ss_cold 0.64 dB and at ff_cold 0.25 dB (the same command at those corners).
