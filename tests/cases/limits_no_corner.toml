kind = "cells"

[[spec]]
name = "els_vddl_min"
figure = "vmin.els_vddl_min_v"
max = 0.95
