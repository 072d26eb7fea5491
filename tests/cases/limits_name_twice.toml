kind = "cells"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 25
params = {vddl = 1.2}

[[corner]]
name = "tt"
process = "ff"
vdd = 3.6
temp = -40
params = {vddl = 1.32}
