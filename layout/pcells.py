import pya

# name: (PCell, w, l, ng); w is the total over all fingers, dummies included
DEVICES = {
    "pair": ("pmosHV", "100u", "1u", "10"),          # 8 gates of XM1l/XM1r and two end dummies
    "tail": ("pmosHV", "60u", "2u", "6"),            # XMtail
    "sre_pair": ("pmosHV", "12u", "2u", "6"),        # 4 gates of XMsl/XMsr and two end dummies
    "sre_tail": ("pmosHV", "40u", "2u", "4"),        # XMstail
    "sre_switch": ("pmosHV", "10u", "0.5u", "1"),    # XMsw
    "enable_p": ("pmosHV", "2u", "0.5u", "1"),       # XMsep
    "enable_n": ("nmosHV", "1u", "0.6u", "1"),       # XMsen
    "dac_row": ("pmosHV", "5u", "8u", "10"),         # 8 unit gates and two end dummies
    "steer": ("pmosHV", "8u", "0.5u", "16"),         # XMl*/XMr*, 0.5 um fingers
}

library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise RuntimeError("the SG13_dev PCell library did not load; set KLAYOUT_PATH")
layout = pya.Layout()
layout.dbu = 0.001
text_layers = []

for name, (pcell, width, length, fingers) in DEVICES.items():
    params = {"w": width, "l": length, "ng": fingers}
    variant = layout.create_cell(pcell, "SG13_dev", params)
    if variant is None:
        raise RuntimeError(f"PCell {pcell} could not be made for {name}")
    cell = layout.create_cell(name)
    cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    cell.flatten(True)

    # drop the PCell's annotation texts, which Magic would read as labels
    for layer in layout.layer_indexes():
        texts = [shape for shape in cell.shapes(layer).each() if shape.is_text()]
        for shape in texts:
            cell.shapes(layer).erase(shape)

options = pya.SaveLayoutOptions()
options.format = "GDS2"
options.select_all_cells = False
for name in DEVICES:
    options.add_cell(layout.cell(name).cell_index())
layout.write(out, options)
