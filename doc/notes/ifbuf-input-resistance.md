# IF buffer input resistance

The follower's base shows negative resistance wherever its emitter load is capacitive and the frequency is above the beta corner. With a 5.4 pF output capacitor and a 200 ohm base stopper, the input resistance per side was positive at tt but fell to -218 ohm at 1 GHz at ff_cold (deck `buf_ac.sp` run at ff_cold, an uncommitted block testbench). The bare base reached -409 ohm there, because the high cold beta moves the beta corner down and the output capacitor is the capacitive part of the load at low GHz. Near 61 GHz the pad gives only a few ohms of negative resistance in our bench.

## Fix

- Output capacitor raised to 10 pF a side (two cmim cells, since one cell stops at 8 pF).
- Stopper raised to 250 ohm. A 500 ohm stopper also works but costs 0.5 dB of IF gain at tt.

## Result

Real part of the input impedance per side, 1 to 110 GHz, differential and common-mode drive, with the pads, bumps, 50 ohm loads and 250 pH bonds (deck `buf_ac.sp`):

| Corner | Minimum | At | At 61 GHz | Gain at 5 GHz |
|---|---|---|---|---|
| tt | 220 ohm | 6.6 GHz | 246 ohm | -1.96 dB |
| ss_cold | 247 ohm | 6.6 GHz | 268 ohm | -2.03 dB |
| ss_hot | 260 ohm | 9.6 GHz | 267 ohm | -2.48 dB |
| ff_cold | 176 ohm | 3.0 GHz | 227 ohm | -1.58 dB |

The bench places 20 pF between chip vcc and chip ground to stand in for the top level's decoupling. The common-mode result depends on it.
