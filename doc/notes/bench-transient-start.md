# Transients that stop on their first step

The model bench's chain deck and the linearity bench's level deck start their transients from the operating point of the whole IP. While the IF sinks' gate reference was sized, one or two of the eight runs (two decks at four corners) stopped each time with "Timestep too small" at a time under 1e-16 s, and the bench gave no figure.

| Reference as sized | Deck and corner that stopped | Node or device named |
|---|---|---|
| xmpb 100 um on vp | levels.sp at ff_cold | chipgnd |
| xmnq 20 um | chain.sp at ff_cold | an LNA core node |
| xmnq 21 um | chain.sp at ss_cold, levels.sp at ff_cold | the replica chain, an LNA pair device |

From `signoff sim signoff/cloak.toml model --corner C --samples 0 -j 1` and the same with linearity (schematic, LNA core extracted).

## Cause

The failure did not follow any one part of the circuit. Widths a few percent either side of a failing value passed or failed with no trend. With the IF sinks replaced by ideal current sinks, or with the gates of xmsm and xmnq driven from an ideal copy of vn, the failing chain runs at ss_cold and ff_cold started, and with the comparator held in one state the chain run at ff_cold still stopped. At ff_cold the search over operating points ends at code 0111 with the comparator's input within 0.05 mV of its trip, also in the circuits before this change, so that the operating point lands on the comparator's midpoint. That makes the start stiff there, but the run at ss_cold stopped with the comparator decided.

Among solver settings, only abstol mattered. With the default 1 pA, Newton at the first step could not meet the current tolerance at some node of the LNA core and the bias master leg however short the step. At 10 pA every one of the eight runs started, for both reference sizes above. reltol of 1e-4, a 0.5 ps step, trap integration and a larger gmin changed nothing.

## Fix

signoff/cloak.toml sets abstol for every bench. At 10 pA every one of the eight runs started on the previous LNA core, and every row was run again at the four corners with that setting (the gain plan lists the runs). With the redrawn core, whose tails are sensed through taps (design note on tail sensing), the chain deck at ff_cold stopped again on its first step at 10 pA ("Timestep too small" at 1e-14 s, trouble with the stage-1 pair device xq1n, after "The temperature limiting function received NaN"), while 30 pA and 100 pA both ran it (ngspice on the bench's own deck, outside signoff). The setting is therefore 100 pA. With it, `signoff sim signoff/cloak.toml model linearity --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 3` gives every run a value (model_agreement 0.100 to 0.221 dB, model_tail_current at most 0.768%, input_p1db_stretch -29.16 dBm at ff_cold), and the 30 samples of trim and ground at tt give tail_current_mismatch 2.61% and ground_bond_mismatch 0.0115 dB (transistors, LNA core extracted). The smallest current that any figure rests on is the iref pin's 100 uA and the comparator's input stage, far above 100 pA.

Holding the comparator's gain stage decided in the chain deck, as the search over operating points does for a comparator on a trip, also started the failing run at 10 pA. At a fixed code the comparator's state does not enter the figures, but the hold was left out, since the solver setting covers both decks at every corner.
