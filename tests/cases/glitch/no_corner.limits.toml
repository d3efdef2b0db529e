# Limits file without corners, for the glitch bench tests
kind = "cells"
kit = "ihp-sg13g2"
