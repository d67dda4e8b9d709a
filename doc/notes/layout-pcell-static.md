# Kit PCells written from KLayout

The layout script draws each SG13_dev PCell in its own KLayout process and reads the result with gdstk. The first version wrote the layout that held the PCell as it was, with context information switched off so that gdstk and Magic see plain cells. Every file came out empty (66 bytes, no cell), and gdstk found no top cell to place.

## Cause

`Layout.create_cell(name, "SG13_dev", parameters)` returns a library proxy. KLayout writes a proxy only as a reference to its library, which lives in the context information, so without that information nothing of the device is written.

## Fix

layout/pcell.py converts the proxy into a static cell (`Layout.convert_cell_to_static`), deletes the proxy and writes the static copy under the device's name. The files then hold the full device, and the drawn core passes DRC and matches its schematic apart from the wire estimates (see the note LVS of the drawn LNA core and the wire estimates).
