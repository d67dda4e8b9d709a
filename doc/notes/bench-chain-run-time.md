# Run time of the chain and ripple benches

A time point of the whole IP costs about 7 ms in ngspice at tt: about 1.9 ms for the RF chain, 1.9 ms for the MOS devices of the bias and the comparator, and about 3 ms for the Icarus co-simulation of the search, which is called at every step. These were measured on 30 ns runs of the trim deck with the parts removed one at a time.

## First cut

The first chain bench ran both tones from time zero with a 0.5 ps maximum step, because ngspice holds one maximum step over a whole transient. The search ends near 96 ns at tt, so the run needed about 204,000 points, or about 24 minutes. It was stopped after 17 minutes.

## Fix

- The tones start at 99 ns, after the search is done, so the search takes the coarse steps of the trim bench.
- A bench-only pulse source (vpace, into 1 kohm) starts with the tones and has an edge every tstep, so its breakpoints hold every step in the tone segments to 0.5 ps or less.
- The chain now runs in 3 minutes 41 seconds at tt (39,136 points) and the ripple bench, with five segments, in 8 minutes 6 seconds.
- Halving tstep to 0.25 ps moved the conversion gain from 35.0666 dB to 35.0667 dB at tt (`signoff sim signoff/cloak.toml chain --corner tt --at tstep=0.25p`).

The search still takes 96 ns because ready rises only about 45 ns after vcc, while the master loop settles. A faster master loop would shorten every transient bench.
