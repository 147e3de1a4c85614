unmet:
  - id: fig_x
    best: {figure: "1.0", corner: "typ/1.50V/27C"}
    attempts:
      - {date: 2026-12-17, commit: 0000000, tried: "the case's only design", figure: "1.0"}
