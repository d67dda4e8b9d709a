# Operating points of the LNA noise bench

The noise bench of the drawn core (benches/lna_noise.sp) holds the LNA with its coils, the line, shunts and mixer as load, and the receiver's own bias block and comparator, which set the trim code by the same search over operating points as the receiver's small-signal benches. Once the reference mirror's PMOS devices were given junction areas, the operating point at code 1001 failed at tt: dynamic and true gmin stepping and source stepping all failed, and the default transient fallback (100 ns steps to 10 us) stopped with "timestep too small". The search still printed a decision for that bit, and the noise analysis that followed had no operating point (`signoff sim signoff/lna_core.toml noise --corner tt`, extracted core).

## Cause

The failing point is the last decision of the search, where the comparator sits near its trip point and has two stable states inside its hysteresis band. Which code fails moves with small changes elsewhere: the same deck converged at every code before the junction areas were added.

## Fix

The deck sets `optran 1 1 1 10n 10u 5u` before the search. The transient fallback then ramps the supplies over 5 us, as power-up does, and finishes. The search ends at code 1000 at tt, and the noise figure on the extracted core is 4.19 dB at tt, 5.70 dB at ss_hot, 4.19 dB at ss_cold and 3.10 dB at ff_cold (`signoff sim signoff/lna_core.toml noise --corner tt,ss_hot,ss_cold,ff_cold --samples 0`).

## Second fix

The receiver's benches later dropped their .nodeset hints and moved to a search that starts each decision from the comparator state the previous one left (design note on the benches' operating point). Its hold current is written for the comparator inside `xdut`, and the noise deck still carried the old hints, two of them on bias nodes that no longer exist. The deck now places the LNA, its load, the bias block and the comparator in one subcircuit instanced as `xdut`, as the fixture does, and neither the hints nor the optran line are needed. `signoff run signoff/lna_core.toml -j 4` passes, with no note of a transient fallback, and gives a noise figure of 3.25 to 6.04 dB over the four corners (6.04 dB at ss_hot, extracted core).
