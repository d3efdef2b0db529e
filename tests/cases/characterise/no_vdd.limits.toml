# Limits file for the characteriser tests: the second corner has no vdd
kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25
lib = ["lib/glint_celem_tt.lib"]

[[corner]]
name = "ss"
process = "ss"
temp = 125
lib = ["lib/glint_celem_ss.lib"]
