# Device count of a layout (flat), for the DRC step: a zero error count
# means nothing if the layout is empty or truncated.
#   $KLAYOUT_PY devices.py X.gds topcell
# prints "DEVICES npn13g2=<n> rppd=<n> mos_gates=<n> cap_cmim=<n>":
# npn13G2 by TRANS holding an emitter window, rppd by PolyRes, MOS by gate
# finger (GatPoly over Activ), MIM by its MIM shape.
import sys
import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
top = layout.cell(sys.argv[2])


def region(layer, datatype):
    i = layout.find_layer(layer, datatype)
    return db.Region(top.begin_shapes_rec(i)) if i is not None else db.Region()


npn = region(26, 0).merged().interacting(region(33, 0))
rppd = region(128, 0).merged()
gates = (region(5, 0) & region(1, 0)).merged()
mim = region(36, 0).merged()
print(f"DEVICES npn13g2={npn.count()} rppd={rppd.count()} "
      f"mos_gates={gates.count()} cap_cmim={mim.count()}")
