# Written for tests/block.test: ss at 1500 ns, tt at 2000 ns, a spec table between
kind = "cells"

[[corner]]
name = "tt_025C_0v50"
params = {period_ns = 2000, hold_budget_ns = 300}

[[spec]]
name = "period_ns"
max = 9

[[corner]]
name = "ss_025C_0v50"
params = {hold_budget_ns = 300, period_ns = 1500}
