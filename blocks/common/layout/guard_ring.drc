# Amtrell guard-ring rule (KLayout DRC), run beside the SG13G2 sign-off deck:
#   klayout -b -r guard_ring.drc -rd input=X.gds -rd report=X.lyrdb [-rd topcell=T]
#
# Every npn13G2 (a TRANS shape holding an emitter window) must sit inside
#   GR.a  a closed substrate-tap ring: P+ Activ (Activ & pSD, outside NWell)
#         whose hole contains the whole TRANS;
#   GR.b  a closed Metal1 ring on that tap (Metal1 & tap has a hole that
#         contains the TRANS), so the ring is strapped all the way round;
#   GR.c  contacts all along the ring: no stretch of the ring farther than
#         1.0 um from a Cont.
# The number of npn13G2 checked is printed as "GUARD npn=<n>" so a run that
# recognises no device cannot pass silently.

source($input, $topcell)
report("Amtrell guard-ring rule", $report)
deep

activ  = polygons(1, 0)
psd    = polygons(14, 0)
nwell  = polygons(31, 0)
cont   = polygons(6, 0)
metal1 = polygons(8, 0)
trans  = polygons(26, 0)
emwind = polygons(33, 0)

npn = trans.interacting(emwind)
puts "GUARD npn=#{npn.count}"

tap   = (activ & psd) - nwell
holes = tap.holes
npn.not_inside(holes).output("GR.a", "GR.a: npn13G2 not enclosed by a closed substrate-tap ring")

# the rings that enclose an npn: tap polygons whose filled outline covers one
rings = tap & tap.hulls.covering(npn)
strap = metal1 & rings
npn.inside(holes).not_inside(strap.holes).output("GR.b", "GR.b: substrate-tap ring around npn13G2 not closed in Metal1")

(rings - cont.sized(1.0)).output("GR.c", "GR.c: substrate-tap ring around npn13G2 has a stretch without contacts (> 1.0 um from a Cont)")
