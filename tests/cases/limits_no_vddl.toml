kind = "cells"

# a corner of the core supply alone, followed by a table that is no corner
[[corner]]
name = "core"
process = "tt"
vdd = 1.2
temp = 25

[[spec]]
name = "core_delay"
max = 1
