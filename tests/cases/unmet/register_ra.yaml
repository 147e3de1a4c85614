unmet:
  - id: r_a
    best: {figure: "9.9 dB", corner: "typ/1.50V/125C"}
    attempts:
      - {date: 2026-12-17, commit: 0000000, tried: "the case's only design", figure: "9.9 dB at 125 C"}
