# Comparator: first-stage load and trip point

The comparator has a PMOS input pair (sg13_hv_pmos, W=20u, L=3u, 60 um2 per device) on a 50 uA tail, an NMOS mirror load and a common-source NMOS into an rppd load on vddl.

## First sizing

With a mirror and a second-stage device of W=4u, L=2u, the mirror diode sat at 1.1 V. The first-stage output could not rise far enough to turn the second stage on, and cmp never switched for a tail input 10 mV above rep (cmp_dc.sp, an uncommitted block testbench, tt).

## Fix

The mirror is now W=40u, L=2u, and the second stage is W=20u, L=2u, so the mirror sits near 0.75 V and the output has about 0.6 V of room. The rppd load (about 51 kohm) puts the second stage near vddl/2 when the pair is balanced.

| Figure (cmp_sweep.sp, tt) | Value |
|---|---|
| trip, rising input | rep + 1.5 mV |
| first-stage gain near the trip | about 50 |
| supply current | 56 uA |

The remaining offset of +1.5 mV (0.43 % of 0.35 V) is systematic. It comes from the load and current ratio of the second stage and takes up half of the 0.8 % offset budget, so it should be removed before the mismatch run.

The mirror-loaded first stage described here was later replaced by a low-gain preamp with resistive loads (see the note "Comparator: hysteresis and decision time"). The figures in this note come from block decks of the first sizing that were never committed, and no committed deck can make them again.
