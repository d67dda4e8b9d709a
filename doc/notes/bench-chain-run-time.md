# Run time of the transient benches

A time point of the whole IP costs about 7 ms in ngspice at tt: about 1.9 ms for the RF chain, 1.9 ms for the MOS devices of the bias and the comparator, and about 3 ms for the Icarus co-simulation of the search, which is called at every step. These were measured on 30 ns runs of the trim deck with the parts removed one at a time, in the first cut.

Every transient bench with the search (trim, chain, ripple, slowramp) now runs the search with a 100 ps maximum step at trtol 7, and the chain and ripple benches hold the step near 0.25 ps under their tones with vpace. The tones start at 89 ns.

## First cut

The first chain bench ran both tones from time zero with a 0.5 ps maximum step, because ngspice holds one maximum step over a whole transient. The search ended near 96 ns at tt, so the run needed about 204,000 points, or about 24 minutes. It was stopped after 17 minutes. The tones were then moved to 99 ns, with a pulse source (vpace) meant to hold the step under them, and the chain ran in 3 minutes 41 seconds at tt and the ripple bench in 8 minutes 6 seconds.

## Step during the search

ngspice lowers trtol from 7 to 1 in any deck with XSPICE devices, and the 10 ps maximum step of the first benches then set nearly every step of the search. A trim run at tt took 10,044 points and 34,689 Newton iterations. With `set xtrtol=7` (in the [spice] init of signoff/cloak.toml) and a 100 ps maximum step it takes 1,405 points and 8,476 iterations, with the same code and done time.

| Maximum step, trtol | Error after trim at tt, late_vcc 0 | done |
|---|---|---|
| 10 ps, 1 | 0.5004% | 73.56 ns |
| 50 ps, 7 | 0.5007% | 73.60 ns |
| 100 ps, 7 | 0.5011% | 73.61 ns |

From `signoff sim signoff/cloak.toml trim --corner tt --samples 0 --at tmax=50p` and the same run at the default, and for the first line the same deck at the commit before the change (schematic). At the other three corners the codes stayed the same, done moved by less than 0.1 ns and the errors by less than 0.01 percentage points (see "Bias: power-up in ngspice").

## Step under the tones

The first cut's vpace was a pulse with zero width, and ngspice 45 sets no breakpoints for it, so it never held the step. Under the tones the step was set by truncation error alone, about 0.75 ps at trtol 7, where gear integration loses 0.7 dB of conversion gain at tt (34.53 dB against 35.23 dB with the finest pace below).

vpace is now a sine across a 1 pF bench capacitor, with its own node, from the start of the tones. Its truncation error holds the step to about 0.07/pace_hz.

| pace_hz | Points per run | Conversion gain at tt |
|---|---|---|
| 140 GHz | 4,355 | 35.077 dB |
| 200 GHz | 5,531 | 35.185 dB |
| 280 GHz | 7,196 | 35.219 dB |
| 560 GHz | 13,070 | 35.231 dB |

From `signoff sim signoff/cloak.toml chain --corner tt --samples 0 --at pace_hz=140G,200G,280G,560G` (schematic), with the tones from 89 ns and a 1 ns window 0.5 ns after them. With `--at pace_hz=1G`, which holds no step, the gain is 34.531 dB.

The ripple figure needs the fine step more than the gain does, because the loss grows with frequency and the corners' top tone sets the ripple. At ss_hot, the corner with the largest ripple, the ripple bench with 1.5 ns segments gives:

| pace_hz | Ripple at ss_hot | Gain at 66 GHz | CPU time |
|---|---|---|---|
| 140 GHz | 2.96 dB | 26.31 dB | |
| 280 GHz | 2.54 dB | 26.92 dB | 434 s |
| 560 GHz | 2.41 dB | 27.08 dB | 602 s |

From `signoff sim signoff/cloak.toml ripple --corner ss_hot --samples 0 --at pace_hz=140G,560G` and the same run at the default (schematic), at the commit that brought vpace. The benches use 280 GHz. Halving the step there still moves the ripple by 0.13 dB, and the coarser step overstates it at ss_hot and ss_cold, where the top tone has the lowest gain. At tt and ff_cold the top tone is not the lowest, and the coarser step understates the ripple by about as much, with more than 1.3 dB of margin left.

## Tone timing

- The IF settles within 0.3 ns of the start of the tones and of each frequency step. In the ripple bench at all four corners with 1.5 ns segments (`signoff sim signoff/cloak.toml ripple --corner tt,ss_hot,ss_cold,ff_cold --samples 0` at the commit that brought vpace), the gain from a 0.6 ns window that starts 0.3 ns after each step lies within 0.006 dB of the gain from a 1 ns window that starts 0.5 ns after it, at every tone. Each tone now has 0.3 ns to settle and a window of three IF periods (0.6 ns).
- The tones start at 89 ns. done rises at 84.7 ns at ss_cold, the latest corner, which leaves 4.3 ns against the 2 ns of the rows search_margin and search_margin_ripple.
- The trim window runs from 90 to 93 ns, 3.4 ns after done at ss_cold with late_vcc 1.

## CPU time at tt

| Bench | Before | Now |
|---|---|---|
| trim | 63 s | 25 s |
| chain | 221 s (first cut) | 61 s |
| ripple | 486 s (first cut) | 240 s |
| slowramp | 112 s | 39 s |
| drift | | 39 s |

ngspice's CPU time of one run at tt, from `signoff sim signoff/cloak.toml trim chain ripple slowramp drift --corner tt --samples 0` (schematic). The first column is from the same benches at the commit before these changes, or from the first cut where they had not run since. The trim bench runs three times at each corner and 30 times in the mismatch run, where a run takes 26 s on average. The tones under vpace cost about 40 s per ns of simulated time, so the ripple bench remains the longest.
