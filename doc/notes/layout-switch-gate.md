# Gate of the drawn divider switch

The kit's nmosHV PCell (sg13_hv_nmos) draws each gate finger as its own GatPoly bar with no contact, so layout/lna_core.py adds a GatPoly bar across the fingers' ends, with contacts and a Metal1 pad for enh. In the first drawing of the switch the two gates were left open. The match of the core (`signoff extract signoff/lna_core.toml lna_core`, extracted layout) reported "port enh lacks 1 sg13_hv_nmos gate" and two unmatched nets of one gate each at the fingers' ends.

## Cause

The switch is placed turned a quarter clockwise, and the PCell lists its fingers from left to right, which after the turn is top first. The bar took the bottom edge of the first finger and the top edge of the last one, so it spanned only the gap between the two fingers and touched neither.

## Fix

The bar runs from the lowest finger edge to the highest. The same match then passes, and in `signoff run signoff/lna_core.toml -j 2` LVS matches 106 devices and 20 ports.
