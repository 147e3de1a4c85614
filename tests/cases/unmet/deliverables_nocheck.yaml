deliverables:
  - {id: d_built, kind: bench, what: "a built bench whose check make test does not run", built: yes, check: [t-absent]}
