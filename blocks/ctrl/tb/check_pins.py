#!/usr/bin/env python3
"""Check the d_cosim pin order in doc/ctrl.md against a Verilated header.
d_cosim (ngspice verilator_shim) takes the VL_IN*/VL_OUT* ports in header
order, each bus MSB first.  Usage: check_pins.py HEADER DOC."""
import re, sys
hdr, doc = open(sys.argv[1]).read(), open(sys.argv[2]).read()
got = {"inputs": [], "outputs": []}
for kind, name, msb, lsb in re.findall(r"VL_(IN|OUT)\d*\(&(\w+),(\d+),(\d+)\)", hdr):
    bits = [name] if msb == lsb == "0" else [f"{name}[{i}]" for i in range(int(msb), int(lsb) - 1, -1)]
    got["inputs" if kind == "IN" else "outputs"] += bits
for k, pins in got.items():
    m = re.search(rf"^d_cosim {k}:(.*)$", doc, re.M)
    if not m or m.group(1).split() != pins:
        sys.exit(f"check_pins: doc/ctrl.md 'd_cosim {k}:' must read: {' '.join(pins)}")
print("check_pins: d_cosim pin order in doc/ctrl.md matches the RTL")
