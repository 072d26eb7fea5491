kind = "cells"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 25
params = {vddl = 1.2}

[[corner]]
name = "ss"
process = "ss"
vdd = 3.0
params = {vddl = 1.08}
