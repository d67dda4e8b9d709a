# Kick tail through the mixer's RF bias

The first cut missed kick_decay at ss_cold (0.40 against 0.3, kick bench at ss_cold). The worst response is the differential kick on the mixer's IF nodes, seen in their common mode. Its late part, 2 to 3 ns after the kick, stayed near 0.6 mV in every version of the buffer, while the first ns shrank as the buffer got more current. The gain plan's larger buffer current therefore raised the ratio.

## Cause

The RF pair's bases are biased from vbm through 3.6 um rppd bars (about 1.9 kohm a side) and AC-coupled to the line by 10 um MIMs. The kick on the IF nodes reaches the bases through the pair's collector-base capacitance and leaves them to settle through the bias resistors, and the pair turns that slow base error into tail current, which the loads show in common mode.

With every other part of the circuit as built, only the length of the bias bars changed (block testbench kick_tail, schematic mixer and buffer, extracted LNA core):

| Bias bar length | Resistance a side (approx.) | kick_tail at ss_cold, ratio | Largest late deviation, any probe |
|---|---|---|---|
| 3.6 um (first cut) | 1.9 kohm | 0.680 | 1.64 mV |
| 1.2 um | 0.6 kohm | 0.169 | 0.97 mV |

The 3.6 um row was run on a copy of the circuits that differs only in these two bars.

## Fix

The bars are 1.2 um long. The lower resistance loads the mixer input a little, and receiver_levels includes it.

## Result

| Corner | kick_decay (at most 0.3) | kick_idle (at most 1 mV) |
|---|---|---|
| tt | 0.122 | 0.00009 mV |
| ss_hot | 0.135 | 0.00015 mV |
| ss_cold | 0.171 | 0.00003 mV |
| ff_cold | 0.161 | 0.00006 mV |

The kick bench now steps at 4 ps. At tt a 2 ps step gives 0.1224 and a 1 ps step 0.1201, against 0.1224 at 4 ps. These runs had the first cut's bias block. With the changed bias block the kick on lnab became the worst response, and the design note on the LNA base strings and the bias-line kick takes it from there.

## Runs

- `signoff sim benches/blocks/blocks.toml kick_tail --corner ss_cold --samples 0 --at code=10 -j 1`
- `signoff sim signoff/cloak.toml kick --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 2`
- `signoff sim signoff/cloak.toml kick --corner tt --samples 0 --at tstep=1p,2p -j 2`
