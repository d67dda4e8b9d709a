# LNA common-mode stability with the ground bond

With the ground bond at 250 pH the common-mode two-port between the RF input and the LNA output has a strong passive path through chip ground. The bump and pad resonate near 100 GHz in common mode, and chip ground couples to the output through the supply decoupling. The path is nearly reciprocal and nearly lossless, so any common-mode gain pulls K to 1. With the bond shorted K_cm is above 100.

## First cut and fix

- An undamped 1 pF supply capacitor in the core gave K_cm = 0.993 at 97 GHz and delta_cm = 1.01 (sp_tt.sp, an uncommitted block testbench of the first cut, tt, estimated mixer load).
- Removing the capacitor made it worse (K_cm = 0.62), so the supply resonance is part of the path.
- The core now has a 2 pF MIM with 3 ohm of rsil in series. K_cm is 1.008 at 73.5 GHz and delta_cm 0.82 at tt with the real mixer input, 1.017 at ss_cold, but 0.958 at 77 GHz at ff_cold.

A tail coil in series with each tail resistor (50 to 200 pH) raised K_cm only to 1.02, so it was not adopted. More loss in the common-mode path was still needed for ff_cold. The figures above are from the first cut's uncommitted decks and the stability bench of that time.

## Later change

The gain plan halved the load shunts (250 and 160 ohm) and raised the stage-2 degeneration to 50 pH. The lower loaded Q is the missing loss. With the extracted core the stability bench gives:

| Corner | K_cm minimum | At | delta_cm maximum | K_dm minimum | delta_dm maximum |
|---|---|---|---|---|---|
| tt | 1.71 | 26.5 GHz | 0.761 | 2491 | 0.757 |
| ss_hot | 1.68 | 25 GHz | 0.783 | 2440 | 0.765 |
| ss_cold | 1.69 | 85.5 GHz | 0.780 | 1907 | 0.767 |
| ff_cold | 1.75 | 28.5 GHz | 0.738 | 2962 | 0.745 |

Run: `signoff sim signoff/cloak.toml stability --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 2`.
