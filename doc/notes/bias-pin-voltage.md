# Bias: iref pin voltage

The pin is the base and collector of the diode-connected master, so it sits one VBE above the replica drop: about 1.14 V at tt and 1.23 V at ss_cold. A PMOS source on vcc then has more than 1.1 V of headroom at every corner, against the 0.4 V that the row iref_headroom asks for.

## First cut

The first-cut master was driven by a beta helper on the pin. A thick-oxide NMOS follower as the helper put the pin at 2.08 V at tt, because of its body effect, and an npn13G2 helper with its emitter 0.22 V below the master base across a drop resistor brought it to 1.69 V at tt and 1.84 V at ss_cold. Those figures come from block decks of the first cut that were never committed, and no committed deck can make them again. The drop resistor made the master loop slow (see "Bias: master leg and start-up time"), and the helper is gone.

## Now

| Corner | vcc less the pin voltage (iref_headroom) | Pin current |
|---|---|---|
| tt | 1.358 V | 99.93 uA |
| ss_hot | 1.245 V | 99.80 uA |
| ss_cold | 1.149 V | 99.79 uA |
| ff_cold | 1.478 V | 100.03 uA |

From `signoff sim signoff/cloak.toml trim --corner C --samples 0` (schematic), averaged over the trim window.
