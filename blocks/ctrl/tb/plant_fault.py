#!/usr/bin/env python3
"""Planted fault: copy amtrell_ctrl.v with the overflow direction inverted
(overflow -> coarse - 1, underflow -> coarse + 1).  Usage: plant_fault.py SRC DST.
Fails loudly if the line to mutate is not found exactly once."""
import sys
src, dst = sys.argv[1:3]
good = "coarse <= ovf ? coarse + ONE_C : coarse - ONE_C;"
bad = "coarse <= ovf ? coarse - ONE_C : coarse + ONE_C;  // PLANTED FAULT"
text = open(src).read()
if text.count(good) != 1:
    sys.exit(f"plant_fault: '{good}' found {text.count(good)} times in {src}")
open(dst, "w").write(text.replace(good, bad))
print(f"plant_fault: {dst} has the overflow direction inverted")
