# Written for tests/block.test: the ss corner is given twice
kind = "cells"

[[corner]]
name = "ss_025C_0v50"
params = {period_ns = 2000, hold_budget_ns = 300}

[[corner]]
name = "ss_025C_0v50"
params = {period_ns = 1500, hold_budget_ns = 300}
