# LNA base strings and the bias-line kick

Once the new bias block and the gain plan's RF chain were merged, the kick bench at ff_cold gave a decay ratio of 0.304 against 0.3 (`signoff sim signoff/cloak.toml kick --corner ff_cold --samples 0`, LNA core extracted). The worst response was on the supply probe after the 20 fC kick into lnab: 0.81 mV in the first ns and 0.25 mV 2 to 3 ns later. The same kick showed 0.226 at tt and 0.248 at ss_cold at its worst probe.

## Cause

The kick on lnab reaches the pairs through the base strings (about 2 kohm for stage 1) and the base capacitance, so the tails, and with them the supply current, follow it with a time constant near 1.5 ns, which leaves about a quarter of the response 2 ns later. The bias line itself settles faster.

## Fix

The base-string unit goes from 333 to 230 ohm (rppd 2 um by 1.54 um, the same 6 and 5 units), which shortens that time constant by a third. It has its own unit in the layout script, because the cascode-base divider keeps the 333 ohm unit.

| Figure | 333 ohm unit | 230 ohm unit |
|---|---|---|
| kick_decay at ff_cold | 0.304 | 0.253 |
| kick_decay at tt | 0.226 | 0.236 |
| noise figure at ss_hot (lna_core.toml) | 6.04 dB | 6.09 dB |
| S11 at ff_cold, worst over 58 to 64 GHz | -9.9 dB | -10.1 dB |
| common-mode K at ss_hot | 1.68 | 1.76 |

From `signoff sim signoff/cloak.toml kick --corner ff_cold,tt --samples 0`, `signoff run signoff/lna_core.toml` and `signoff sim signoff/cloak.toml match stability --corner ss_hot,ff_cold --samples 0`, all with the extracted core. DRC and LVS pass on the redrawn core.
