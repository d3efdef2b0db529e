# Limits file whose pcell_first_pass row judges another figure
kind = "cells"
kit = "ihp-sg13g2"

[[spec]]
name = "pcell_first_pass"
figure = "pcell_sweep.other_pct"
min = 90
