# core, bias and out come from klayout's -rd options
import pya

layout = pya.Layout()
layout.read(core)
core_cell = layout.top_cells()[0]
layout.read(bias)
bias_cell = [cell for cell in layout.top_cells() if cell.name != core_cell.name and cell.name != "doubler_floorplan"][0]

# Bias abuts the core's bottom edge. Both cells are drawn about x = 0, where the buses
# and the vtail vertical meet, so only y moves.
top = layout.create_cell("doubler_floorplan")
dx = 0.0
dy = core_cell.dbbox().bottom - bias_cell.dbbox().top
top.insert(pya.DCellInstArray(core_cell.cell_index(), pya.DTrans(0, 0)))
top.insert(pya.DCellInstArray(bias_cell.cell_index(), pya.DTrans(dx, dy)))
print(f"doubler_floorplan: replica_bias moved by ({dx:.3f}, {dy:.3f}) um, "
      f"{top.dbbox().width():.1f} by {top.dbbox().height():.1f} um")
top.write(out)
