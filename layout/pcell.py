import json

import pya

layout = pya.Layout()
layout.dbu = 0.001
proxy = layout.create_cell(device, "SG13_dev", json.loads(params))
if proxy is None:
    raise RuntimeError(f"SG13_dev has no PCell {device}")

# A library proxy is not written without context information, so keep a static copy.
static = layout.cell(layout.convert_cell_to_static(proxy.cell_index()))
layout.delete_cell(proxy.cell_index())
static.name = device
options = pya.SaveLayoutOptions()
options.write_context_info = False
layout.write(out, options)
