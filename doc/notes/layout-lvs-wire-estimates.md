# LVS of the drawn LNA core and the wire estimates

The drawn core matches its schematic device for device once the schematic's estimated wire capacitors are taken out. With them in, LVS stops before any comparison: "the schematic holds ideal elements, which can't be drawn: cwb1p, cwb1n, cwc1p, cwc1n, cwd1p and 9 more" (`signoff run signoff/lna_core.toml --only drc,lvs -j 2`).

## Cause

The fourteen capacitors under WIRE ESTIMATES in circuits/lna_core.sp are plain SPICE capacitors that stand for wiring the schematic does not have. A drawn block carries that wiring itself, and the extraction puts it back as parasitics, so the estimates have no layout counterpart.

## Fix

- The WIRE ESTIMATES section must leave circuits/lna_core.sp now that the core is drawn. The receiver configuration simulates the extracted core, which carries the real wiring, so no bench loses a load. Until the section goes, the lvs check of the core fails with the message above, and so does the planted missing-via fault, which needs a passing lvs to turn into a failing one.
- With the section deleted from a working copy of the schematic, the same lvs check reports "Circuits match uniquely" with 52 devices and 31 nets on each side, after the parallel tail and replica units are merged and the four shorted dummies are dropped. The missing-via fault then turns lvs from pass to fail, as it must.

## Extracted wiring against the estimates

Magic's wiring capacitance on the RF nodes, summed over every coupling, is two to three times the estimates (`signoff extract signoff/lna_core.toml lna_core`, extracted layout, the p and n sides agree to every printed digit):

| Node | Estimate | Extracted |
|---|---|---|
| b1p | 3 fF | 9.4 fF |
| c1p | 2 fF | 6.9 fF |
| d1p | 5 fF | 9.4 fF |
| b2p | 3 fF | 12.0 fF |
| c2p | 2 fF | 8.2 fF |
| d2p | 5 fF | 8.8 fF |
| outp | 3 fF | 5.3 fF |

The input match moves little with the extracted core. The worst S11 from 58 to 64 GHz at tt is -10.99 dB with it and -11.22 dB with the schematic (`signoff sim signoff/cloak.toml match --corner tt --samples 0`, with and without `--schematic`).
