# Magic writes rppd without the EXTBlock layer that marks it as a resistor, so
# each rppd cell gets EXTBlock 0.18 um around its GatPoly (rule Rppd.d). gds
# comes from klayout's -rd option.
import pya

GATPOLY = (5, 0)
SALBLOCK = (28, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

layout = pya.Layout()
layout.read(gds)
index = {name: layout.layer(*spec) for name, spec in
         {"poly": GATPOLY, "salblock": SALBLOCK, "polyres": POLYRES, "extblock": EXTBLOCK}.items()}

marked = 0
for cell in layout.each_cell():
    shapes = {name: pya.Region(cell.shapes(layer)) for name, layer in index.items()}
    if shapes["polyres"].is_empty() or shapes["salblock"].is_empty() or not shapes["extblock"].is_empty():
        continue
    body = (shapes["poly"] + shapes["polyres"]).merged()
    cell.shapes(index["extblock"]).insert(body.sized(int(round(0.18 / layout.dbu))))
    marked += 1

if marked == 0:
    raise SystemExit(f"{gds}: no rppd cell found to mark with EXTBlock")
layout.write(gds)
print(f"{gds}: EXTBlock added to {marked} rppd cell(s)")
