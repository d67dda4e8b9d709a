# Tail sensing in the drawn LNA core

The comparator must see the stage-1 tail units' own voltage, and every wire in series with a tail or with the replica moves the trimmed current. The sign-off extracts capacitance only, so none of this wiring reaches a bench. The bottom of the core is drawn so that the wiring stays below 0.3% of each target, and layout/lna_core.py computes that figure from the drawing.

## Design

- **Stage-1 tail.** The five units sit side by side in the middle of the bottom row, upside down so that their lo heads face the star. The degeneration coils' current enters at tail1 (Metal3, x = 0) on a Metal2 and Metal3 plate over the five units, and reaches each unit through a Metal1 pad 4.8 um long with 80 Via1.
- **Sense.** A Metal1 finger leaves each unit's hi head at its corner and runs down the gap between the force pads to a 165 ohm rppd tap (w=2u l=1u). The five taps meet on sense1 (Metal2), which the comparator reads instead of tail1. The comparator draws no current, so sense1 is the mean of the units' tops and no force current flows in the sense path. The taps are real devices, so sense1 is its own net in the schematic and in LVS.
- **Stage-2 tail.** Six units above the star, forced the same way from tail2 (Metal3, x = 0). No via array carries the whole tail current.
- **Replica.** Five series units on either side of the stage-1 group, so that the replica and the tail share a centroid, joined on Metal1 and Metal2 plates. The string crosses the stage-1 tail on 3 um of Metal3 above its ground plate. Six shunts on the left and seven on the right hang from rr10, and the left ones are fed by 2.5 um of Metal3 below the row.
- **Star.** Each stage's lo heads sit on a ground plate of their own (Metal1 to Metal2 for stage 1, Metal1 to Metal3 for stage 2). The two plates meet only at an 8 um star pad at x = 0, stacked to Metal4 under the ground spine. The replica's shunts return on plates of their own and a 1.8 um Metal2 strap from each side, in the 3 um slit between the two ground plates. The core's gnd port is labelled on the star. The cascode divider's current reaches it down the spine from above, and the ties and the spine below carry none, so no other current shares a return of the tails or the replica.

The previous interleaving of tail and replica units along one row is given up. It matched their centroids along the row, which the new order keeps, but it spread the stage-1 units over 115 um, too far for returns that each carry 1 mA.

## Wiring figures

| Figure | Node | Value |
|---|---|---|
| tail1_sense_pct | stage-1 tail at sense1 | 0.089% |
| tail1_port_pct | stage-1 tail at its force port tail1 | 0.204% |
| tail2_port_pct | stage-2 tail at tail2 | 0.222% |
| replica_port_pct | replica at rep | 0.157% |

From `signoff sim signoff/lna_core.toml wiring` (drawn layout at the kit's typical sheet and via resistances, not simulated). Each figure is 100 (V - I R) / (I R), where V is the node's voltage against the star with 5 mA, 6 mA and 100 uA driven into tail1, tail2 and rep, and I R the same current through the nominal units alone. The first three have rows of our own at 0.3% in signoff/lna_core.toml. tail1_port_pct has no row. Stage 2 takes its bias from the same base line as stage 1, so its current follows the stage-1 force port, not the sense.

After trim the comparator holds sense1 equal to rep, so the wiring moves the stage-1 tail by 0.157 - 0.089 = +0.07% and stage 2 by a further 0.204 - 0.222 = -0.02%, to +0.05%.

## How the figure is computed

The script builds the network while it draws, from the same boxes:

- each unit is its nominal rppd value (350.45 ohm, and 164.6 ohm for a tap, from the kit model's 260 ohm/sq and 35 ohm um for each head),
- each plate is a chain on each of its metals with a node at every unit and at x = 0, and the via array that joins two metals is shared among the nodes by its drawn via positions,
- pads, straps and risers are their drawn squares and via counts,
- from a head to the middle of its plate, half the plate's height of Metal1 is added. This overstates the path, because the stitched metal above also carries it.

Sheet and via values are the kit's typical ones (Metal1 0.110, Metal2 to Metal5 0.088, TopMetal1 0.018 ohm/sq, Via1 to Via4 9 ohm, TopVia1 2.2 ohm). The bench also reads the extracted core and fails unless it holds five tail units between tail1 and gnd, five taps between tail1 and sense1, six stage-2 units and a replica of ten units in series over thirteen shunts, the arrangement that the network is checked against. tests/test_wiring.py checks the network on a strap of known squares, a shared return that doubles the error, the taps' mean, and missing or garbled input. The bench takes under 1 s of CPU at tt once the kit's cells are drawn.

## The previous drawing

The five stage-1 units hung from one Metal3 track 0.8 um wide, whose only port at its left end carried both the coils' current and the comparator's sense. With 3.3 ohm of track between neighbouring units, their tops sat 0, 13, 23, 29 and 33 mV below the port, 5.5% on average, and the search trimmed the tail low by that much. Every unit also reached its track and the ground track through stubs of 2 Via1 and 4 Via2 (6.75 ohm each), 13.5 ohm or 3.9% in series with a 350 ohm unit, and each of the replica's nine junctions had two such stubs, about 4% on the replica. These are hand calculations from the drawn widths and via counts of the previous script. No bench saw them.

## Sizing

The first drawing of the new arrangement had 2.5 um force pads, 3 um ground plates of Metal1 and Metal2 and a 4 um star. It gave 0.354% for stage 2 (script run on that drawing, not committed). The lateral drop in the force plate and the ground plate and the neck into the star were the largest terms. Pads and plates of 4.5 um, Metal3 added to the stage-2 ground plate and an 8 um star brought it to 0.222%. The core grew from 149.4 by 163.9 um to 155.0 by 183.3 um.

## Receiver figures

| Row | tt before | tt now | ss_cold before | ss_cold now |
|---|---|---|---|---|
| tail_current (%) | 0.329 | 0.329 | 0.616 | 0.616 |
| tail_error_untrimmed (%) | 0.321 | 0.321 | 1.97 | 1.97 |
| conversion_gain (dB) | 26.3 | 26.31 | 26 | 26.04 |
| input_match (dB) | -11.3 | -11.25 | -11.9 | -11.86 |
| noise_figure (dB) | 4.45 | 4.454 | 4.42 | 4.416 |
| search_margin (ns) | 16.4 | 16.39 | 8.33 | 8.32 |
| iref_headroom (V) | 1.36 | 1.357 | 1.15 | 1.149 |
| supply_power (mW) | 77.5 | 77.53 | | |

"Now" is from `signoff sim signoff/cloak.toml trim noise match chain --corner tt --samples 0 -j 2` and the same at ss_cold (transistors, LNA core extracted). "Before" is the README's CI run of 49ea171.

The 30 samples of the trim bench at tt (`signoff sim signoff/cloak.toml trim --corner tt -j 2`) give tail_current_mismatch 2.60% in the worst sample (sample 5), against 3.33% before, and an untrimmed spread of -1.20 to 5.12% (3 sigma) against -1.56 to 5.26%. Final codes run from 0110 to 1011. The redrawn core has five more devices and comes out of the extraction in another order, so the fixed seeds give its devices other draws and these are not the same 30 samples as before.

In `signoff run signoff/lna_core.toml -j 2` DRC finds no violation, LVS matches 54 devices and 32 nets after merging (sense1 is the new net), extraction gives 551 fF of wiring capacitance over 28 412 um2, and the noise figure on the extracted core is 3.29 to 6.09 dB.

## Open

- The figures hold at typical sheet and via resistance only.
- The coils reach tail1 and tail2 from outside the core. Their own vias down to Metal3 add to tail1_port_pct and tail2_port_pct and are not drawn here.
- With this core the model bench gave no value at tt until the bench driver gave ngspice's stderr a file of its own (design note "Model bench: a tail-current line split by ngspice's notes"). Before that fix it gave model_agreement 0.152, 0.192 and 0.105 dB and model_tail_current 0.374, 0.616 and 0.778% at ss_hot, ss_cold and ff_cold, and the linearity bench at tt gave -26.7 dBm (`signoff sim signoff/cloak.toml model --corner C --samples 0 -j 2` and the same for linearity). With it, tt gives 0.147 dB and 0.328%.
