kind = "cells"

[[corner]]
name = "tt"
process = "tt"
vdd 3.3
temp = 25
params = {vddl = 1.2}
