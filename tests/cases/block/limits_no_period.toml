# Written for tests/block.test: the ss corner has no period_ns
kind = "cells"

[[corner]]
name = "tt_025C_0v50"
vdd = 0.5
params = {period_ns = 2000, hold_budget_ns = 300}

[[corner]]
name = "ss_025C_0v50"
vdd = 0.5
params = {hold_budget_ns = 300}

[[spec]]
name = "window"
min = 200
