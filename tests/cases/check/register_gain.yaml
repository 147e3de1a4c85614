# the gain row registered as unmet
unmet:
  - id: gain
    best: {figure: "49.7 dB", corner: "hbt_wcs/res_bcs/1.35V/-40C"}
    attempts:
      - {date: 2026-12-17, commit: 0000000, tried: "the case's only design", figure: "49.7 dB"}
