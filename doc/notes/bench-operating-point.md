# Operating point of the whole IP

The small-signal benches (match, noise, stability, ground, soa, soa_hot, kick) and the drift bench find the trim code by the search of the logic, run over operating points, before their own analysis. The operating point itself now takes no hints: the benches carry no `.nodeset` for the bias or the comparator, and ngspice's default sequence (direct Newton, then dynamic gmin stepping) converges at every corner and at -20 C and 85 C with the tt, ss and ff models.

## What failed in the first cut

- The fixture carried `.nodeset` values from the tt solution for the bias loop and the comparator, and `rshunt=1e12` covered a NaN from the HBT self-heating model during gmin stepping.
- At 85 C with the tt and ff models the operating point did not converge at some codes, so the drift bench gave no value at tt and ff_cold and soa_hot gave none at ff_cold.
- The cause was the first-cut bias: the beta-helper loop with its drop resistor had a second, positive loop through the slave and the line transistor, and from a cold start Newton wandered between its states. The hints were tt values and pointed away from the solution elsewhere.

## The bias now

The master is diode-connected and the drop resistor is gone (see the note "Bias: master leg and start-up time"), so the bias block has one solution for each code. `signoff sim signoff/cloak.toml soa --corner C` and the drift bench at all four corners converge without hints (schematic). The first Newton iteration from a cold start still prints "The temperature limiting function received NaN" once, and dynamic gmin stepping then completes. The message does not void a run.

## The comparator state

The comparator has hysteresis, so inside its band both output states are stable, and a cold operating point lands in either one. The transient search does not: each decision starts from the state that the previous decision left. The search over operating points now follows that history.

- A bench current source (`iforce`) on the preamp output d2 holds the comparator in the previous decision's state at the operating point: +50 uA for cmp high, -50 uA for cmp low.
- A 10 ns transient releases it to zero between 1 and 3 ns and lets the comparator decide, and the search reads cmp at the end.
- The first trial starts from cmp low, because at power-up the stage-1 tail comes up after the replica.

A DC sweep of iforce down to zero did the same in most cases, but where the comparator has to flip the sweep has no solution to step to. In one mismatch sample of tools/trim_mismatch.py the sweep stopped there with "Timestep too small", and the search read the last point, still under the holding current, and kept a bit that it should have cleared.

At tt the last trial (code 1001) lies within a fraction of a millivolt of the trip, where the previous decision's state decides it. Released from cmp high, which the trial of 1010 left, the search ends on 1000, as the transient search does.

| Corner | Code from the transient search (trim bench) | Code from the search over operating points (soa bench) |
|---|---|---|
| tt | 1000 | 1000 |
| ss_hot | 1100 | 1100 |
| ss_cold | 1001 | 1001 |
| ff_cold | 0111 | 0111 |

The table holds the codes of the circuit at the time of this note. Since the changed bias block and the gain plan were merged, the two searches differ at ss_hot, where the transient search keeps 1100 and the search over operating points ends on 1011. The note on the trim code of the search over operating points traces that case and six mismatch samples.

The drift bench runs the same search at -20 C and at 85 C and holds the code found at one end while it measures the other.

## Checks

Every small-signal bench and the drift and soa_hot benches ran at the four corners without a failed operating point (`signoff sim signoff/cloak.toml match noise stability ground soa soa_hot drift --corner tt,ss_hot,ss_cold,ff_cold --samples 0`, schematic). Their searches end on the codes of the table above. The drift bench ends on 1001 at -20 C and 1100 at 85 C with the ss models, which are the codes of ss_cold and ss_hot.

With 30 mismatch samples the ground bench gives a value in every sample, and the largest gain shift is 0.022 dB, in sample 20 (`signoff sim signoff/cloak.toml ground --corner tt --samples 30`, schematic).
