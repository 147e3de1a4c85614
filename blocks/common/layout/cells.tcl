# The test cells: one line each, read by gen.tcl (Magic) and flow.tcl.
#   name  kind  parameters
# Each cell has a schematic blocks/common/xschem/<name>.sch with the same
# pins; kinds are drawn by amt::cell_<kind> in gen.tcl.
set amt_cells {
    npn_nx1      npn   {nx 1}
    npn_nx2      npn   {nx 2}
    npn_nx4      npn   {nx 4}
    rppd_l2      rppd  {w 1 l 2 b 0}
    rppd_l5      rppd  {w 1 l 5 b 0}
    rppd_l10     rppd  {w 1 l 10 b 0}
    rppd_l5_b1   rppd  {w 1 l 5 b 1}
    hvnmos       hvmos {type n w 2 l 0.45 nf 2}
    hvpmos       hvmos {type p w 2 l 0.45 nf 2}
    cmim10       cmim  {w 10 l 10}
    pair_nx1_u2  pair  {nx 1 units 2 rw 2 rl 1.65}
}
