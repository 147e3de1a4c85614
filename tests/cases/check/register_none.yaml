# no figure registered as unmet: every failing row fails
unmet: []
