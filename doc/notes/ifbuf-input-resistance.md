# IF buffer input resistance

The follower's base shows negative resistance wherever its emitter load is capacitive and the frequency is above the beta corner. With a 5.4 pF output capacitor and a 200 ohm base stopper, the input resistance per side was positive at tt but fell to -218 ohm at 1 GHz at ff_cold (deck `buf_ac.sp` run at ff_cold, an uncommitted block testbench of the first cut, whose figures no committed deck makes again). The bare base reached -409 ohm there, because the high cold beta moves the beta corner down and the output capacitor is the capacitive part of the load at low GHz. Near 61 GHz the pad gives only a few ohms of negative resistance in our bench.

## Fix

- Output capacitor raised to 10 pF a side (two cmim cells, since one cell stops at 8 pF).
- Stopper raised to 250 ohm. A 500 ohm stopper also works but costs 0.5 dB of IF gain at tt.

## Result

In the first cut `buf_ac.sp` gave a smallest real part of 176 ohm per side at ff_cold (3.0 GHz) and 220 ohm at tt. Its 20 pF stand-in for the top level's decoupling set the common-mode result.

The buffer now has 6.6 mA sinks and a shared collector resistor bypassed by MIM. The block testbench ifbuf_input measures the same real part with the real mixer setting the DC level through 1 mH, the rig's decoupling and the 50 ohm loads behind the pads and bumps:

| Corner | Differential, minimum | At | At 61 GHz | Common mode, minimum | At | At 61 GHz |
|---|---|---|---|---|---|---|
| tt | 219 ohm | 6.5 GHz | 247 ohm | 144 ohm | 9.5 GHz | 254 ohm |
| ss_hot | 260 ohm | 9.5 GHz | 267 ohm | 192 ohm | 10.5 GHz | 272 ohm |
| ss_cold | 245 ohm | 6.5 GHz | 268 ohm | 174 ohm | 9.5 GHz | 274 ohm |
| ff_cold | 170 ohm | 2.5 GHz | 227 ohm | 96 ohm | 9.5 GHz | 237 ohm |

These come from `signoff sim benches/blocks/blocks.toml ifbuf_input --corner tt,ss_hot,ss_cold,ff_cold -j 2 --samples 0 --at code=9` (schematic mixer and buffer). The input stays positive at every corner in both modes.
