# Operating point of the whole IP

The small-signal benches (match, noise, stability, ground, soa, kick) find the trim code by a search over operating points and then need one more operating point at that code. With the first-cut comparator in place, the operating point of the whole IP failed at tt in noise, stability and ground (`signoff sim signoff/cloak.toml noise --corner tt`). Dynamic and true gmin stepping, source stepping and the transient operating point all failed, and the log showed "The temperature limiting function received NaN" from the HBT self-heating model.

## Cause

- At code 1001 the stage-1 tail sits about 0.85 mV below the replica, inside the comparator's 2.1 mV hysteresis band. The comparator then has two stable operating points and one unstable one, and Newton from a cold start does not settle on either.
- gmin stepping then drives some HBTs through large junction voltages, the self-heating node reads a NaN, and every later operating point starts from NaN values.
- Reusing the last solution (alter without reset) spread the NaN from one failed code to the next.

## Fix

- `rshunt=1e12` in the sign-off options, 1 Tohm from every node to ground, which keeps gmin stepping finite.
- `.nodeset` hints in the fixture for the bias loop and the comparator, near the tt solution with cmp low. Inside the hysteresis band the hint picks the cmp-low state, as a comparator coming from a lower code would hold it.
- The search over operating points reloads the circuit for each code (alterparam and reset).

After the fix every small-signal bench runs at tt with no gmin stepping at all.

## Still open

Operating points at 85 C with the tt and ff models still fail at some codes: the drift bench at tt and ff_cold, and the soa_hot bench at ff_cold (`signoff sim signoff/cloak.toml soa_hot --corner ff_cold`). The same benches converge with the ss models at 85 C. Stepping the temperature up from a converged point in 20 C steps failed at 60 C at tt.
