kind = "cells"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 25
vdd = 3.6
params = {vddl = 1.2}
