# A small table for the unmet-list cases: two rows of one CI bench over two
# corners, one row of a bench CI does not run.
version: 1
params:
  mc_ci: {value: 2, unit: runs}
corner_sets:
  typ:
    sets:
      - {}
  pair:
    sets:
      - {}
      - {temp: 125}
benches:
  b_ci:  {block: x, built: yes, ci: yes, corners: pair}
  b_off: {block: x, built: yes, ci: no}
rows:
  - {id: r_a, title: row a, source: requirement, requirement: ">= 10", limit: {min: 10}, unit: dB, conditions: "pair", bench: b_ci}
  - {id: r_b, title: row b, source: requirement, requirement: "<= 5", limit: {max: 5}, unit: mA, conditions: "pair", bench: b_ci}
  - {id: r_c, title: row c, source: derived, requirement: "-", limit: {max: 1}, unit: mV, conditions: "-", bench: b_off}
