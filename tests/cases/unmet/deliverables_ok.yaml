deliverables:
  - {id: d_built, kind: bench, what: "a built bench", built: yes, check: [t-one]}
  - {id: d_todo, kind: view, what: "a view not built yet", built: no}
