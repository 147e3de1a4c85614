# Register of unmet figures, beside the specification table.  Every row of
# spec/amtrell_spec.yaml (or figure of a flow, such as the layout slice's
# bandwidth budget) that a bench measures out of its limit is registered
# here with the best figure measured so far, its corner, and each attempt to
# meet it.  tcl/check.tcl prints a registered failing row as UNMET (CI goes
# on), fails on a failing row that is not registered, and fails on a
# registered row that now passes (the entry is stale: remove it).
# out_of_reach: yes only with three attempts and the analysis that shows it;
# the row stays on the printed list all the same.
unmet:
  - id: bw
    best: {figure: "5.54 GHz (3 dB under the 100 MHz - 1 GHz passband; 6.69 GHz at typical, 6.27-7.10 GHz over the 30 mismatch seeds)", corner: "hbt_wcs/res_wcs/cap_wcs/mos_ss/1.35V/125C"}
    out_of_reach: no
    attempts:
      - {date: 2026-12-16, commit: a389b79, tried: "seven npn13G2 gain stages with rppd loads and PTAT bias, sized from the hand analysis (schematic)", figure: "6.7 GHz at typical, 5.5 GHz at hbt wcs / res wcs / 125 C; fails at 57 of 81 corners"}
      - {date: 2026-12-17, commit: 6d3b217, tried: "the same design measured with the passband definition in CI (la_ac at the ci corners, 30-seed gain MC), AC held against a 300 MHz transient within 0.02 dB", figure: "6.69 GHz typical, 7.04 GHz hbt wcs / res bcs / -40 C, 5.54 GHz hbt wcs / res wcs / 125 C, 7.26 GHz hbt bcs / res bcs / 125 C"}

  - id: idd
    best: {figure: "32.7 mA", corner: "hbt_bcs/res_bcs/cap_bcs/mos_ff/1.65V/125C"}
    out_of_reach: no
    attempts:
      - {date: 2026-12-16, commit: a389b79, tried: "PTAT-over-rppd bias for every tail (22.9 mA at typical)", figure: "32.7 mA at hbt/res bcs, mos ff, 1.65 V, 125 C"}

  - id: step_coarse
    best: {figure: "26.5 mV and 15.5 mV", corner: "hbt_wcs/res_wcs/125C and hbt_bcs/res_bcs/-40C"}
    out_of_reach: no
    attempts:
      - {date: 2026-12-16, commit: a389b79, tried: "bank tails from the stages' PTAT-over-rppd bias", figure: "20.0 mV at typical, 26.6 mV at hbt wcs / res wcs / 125 C, 15.5 mV at hbt bcs / res bcs / -40 C"}

  - id: step_middle
    best: {figure: "1.45 mV and 0.66 mV", corner: "hbt_wcs/res_wcs/125C and hbt_bcs/res_bcs/-40C"}
    out_of_reach: no
    attempts:
      - {date: 2026-12-16, commit: a389b79, tried: "bank tails from the stages' PTAT-over-rppd bias", figure: "1.00 mV at typical, 1.45 mV at hbt wcs / res wcs / 125 C, 0.66 mV at hbt bcs / res bcs / -40 C"}

  - id: step_fine
    best: {figure: "0.37 mV and 0.11 mV", corner: "hbt_wcs/res_wcs/125C and hbt_bcs/res_bcs/-40C"}
    out_of_reach: no
    attempts:
      - {date: 2026-12-16, commit: a389b79, tried: "bank tails from the stages' PTAT-over-rppd bias", figure: "0.20 mV at typical, 0.37 mV at hbt wcs / res wcs / 125 C, 0.11 mV at hbt bcs / res bcs / -40 C"}

  - id: slice_bw
    best: {figure: "9.13 GHz extracted (schematic 11.6 GHz), budget 14.98 GHz", corner: "hbt_wcs/res_wcs/cap_wcs/mos_ss/1.35V/125C"}
    out_of_reach: no
    attempts:
      - {date: 2026-12-17, commit: 4680153, tried: "first slice layout: pairs between dummies in closed rings, equal-length differential links, metal4 supply rails", figure: "8.29 GHz extracted at the worst ci corner (9.54 GHz at typical)"}
      - {date: 2026-12-17, commit: fbdd86c, tried: "pair rows in taller rings (the two nets of a pair 1.5 um apart), four via2 cuts at the stage-to-stage jogs", figure: "9.13 GHz extracted at the worst ci corner (10.63 GHz at typical)"}
