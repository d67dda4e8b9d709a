# Input match over the band

The specification holds S11 from 58 to 64 GHz, and the match bench used to sweep exactly that span. The band runs from 57 to 66 GHz, so the bench now sweeps the whole band at 1 GHz, the coarsest step that keeps 58 and 64 GHz on the grid. s11_max_db is still the largest value from 58 to 64 GHz (row input_match), and s11_band_max_db is the largest from 57 to 66 GHz (row input_match_band, reported with no limit). The measurement fails when either span's ends are not points of the sweep.

## Step

At every corner S11 falls steadily from 57 to 66 GHz, by 0.31 to 0.35 dB per GHz, with its dip above the band. Its largest value from 58 to 64 GHz is therefore the value at 58 GHz on any grid that holds 58 GHz. A sweep from 57 to 66 GHz at 0.25 GHz (the same command at commit bd370e6 with only the deck's sweep changed) and its points at whole GHz give the same s11_max_db at each corner, and that is also the figure of the former 58 to 64 GHz sweep. A curve with one dip inside the span still has its largest value at an end, so the coarse step is safe for as long as S11 has a single dip in the band.

## Results

From `signoff sim signoff/cloak.toml ripple match --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 2` at commit 9c1e815, LNA core extracted, other blocks schematic.

| Corner | s11_max_db, 58 to 64 GHz | s11_band_max_db, 57 to 66 GHz | S11 at 66 GHz |
|---|---|---|---|
| tt | -11.25 | -10.92 | -14.11 |
| ss_hot | -12.40 | -12.07 | -14.88 |
| ss_cold | -11.86 | -11.52 | -14.62 |
| ff_cold | -10.11 | -9.81 | -12.77 |

The band's worst point is 57 GHz at every corner. With tests/faults/coils_exchanged.patch applied to a copy of commit 57f2809, s11_max_db is -3.20, -3.82, -3.31 and -2.70 dB at tt, ss_hot, ss_cold and ff_cold, and input_match fails at every corner as before. The bench takes 14 s of CPU at tt (ngspice's total, most of it in the search over operating points), the same as the former sweep.
