# Limits file whose pcell_first_pass row has no minimum
kind = "cells"
kit = "ihp-sg13g2"

[[spec]]
name = "pcell_first_pass"
figure = "pcell_sweep.first_pass_clean_pct"
max = 90
