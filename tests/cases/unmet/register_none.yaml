unmet: []
