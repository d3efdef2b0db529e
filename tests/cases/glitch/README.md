# Glitch bench cases

Inputs of tests/test_glitch.py, the tests of glint_celem.benches.glitch. No generator wrote them.

| file | what it holds |
|---|---|
| known_glitch.spice | made-up multiplexers whose X moves by a flat-topped pulse of a set share of VDD while S switches, one that sticks low and one without an S port |
| garbled_results.txt | a results file with a value that is no number |
| truncated_results.txt | a results file that stops before the last values |
| no_corner.limits.toml | a limits file without any [[corner]] |
