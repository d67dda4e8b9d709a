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

signoff/cloak.toml sets abstol=1e-11 for every bench. The smallest current that any figure rests on is the iref pin's 100 uA and the comparator's input stage, far above 10 pA. Every row was run again at the four corners with the new setting (the gain plan lists the runs).
