# Via arrays in the drawn LNA core

The first drawing of the core spaced every via array at the kit's plain via spacing (0.22 um for Via1 to Via4). The kit's DRC deck refused it with 459 V1.b1, 459 V2.b1, 459 V3.b1 and 340 V4.b1 violations, all in the 1.64 um stack pads, where the arrays had four rows and four columns (`signoff run signoff/lna_core.toml --only drc,lvs -j 2` on the first drawing).

## Cause

An array of more than three rows and more than three columns needs 0.29 um between vias in at least one direction (V1.b1 and its Via2 to Via4 twins). At 0.22 um a 1.64 um pad holds four vias a side.

## Fix

layout/lna_core.py spaces every Via1 to Via4 array at 0.29 um. A 1.64 um pad then holds three vias a side, which the plain rule covers, and a resistor bar holds a single row. The same DRC run then reports no violation.
