# MOS fingers of a KLayout LVS run (the kit's deck compares W and L only:
# it combines a device's fingers into one).  For every MOS device pair of the
# cross-reference: the schematic circuit and device name, the device class
# and the number of gates the layout device was combined from.
#   $KLAYOUT_PY fingers.py run.lvsdb
# prints "MOS <circuit> <schematic device> <class> <layout fingers>" lines
# and "FINGERS mos=<n>".
import sys
import klayout.db as db

lvs = db.LayoutVsSchematic()
lvs.read(sys.argv[1])
xref = lvs.xref()
n = 0
for cp in xref.each_circuit_pair():
    circuit = (cp.second() or cp.first()).name
    for dp in xref.each_device_pair(cp):
        lay, sch = dp.first(), dp.second()
        cls = (lay or sch).device_class()
        if not {"S", "G", "D"} <= {t.name for t in cls.terminal_definitions()}:
            continue
        fingers = 1 + len(list(lay.each_combined_abstract())) if lay else 0
        print("MOS", circuit, sch.name if sch else "-", cls.name, fingers)
        n += 1
print(f"FINGERS mos={n}")
