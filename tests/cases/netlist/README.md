# Netlist pairing cases

Inputs of tests/test_netlist_check.py, the tests of the `.SUBCKT` and `.ENDS` pairing check in glint_celem.netlist and of the commands that read extracted netlists. No generator wrote them. Each file names what it holds in its first comment line.

| file | what it holds | the check |
|---|---|---|
| c2_whole.spice | C2_X1 with a continued `.SUBCKT` line, a commented-out `.ENDS`, a continued device and inline comments | passes |
| nested_whole.spice | one subcircuit inside another, each closed, then `.end` | passes |
| c2_cut.spice | c2_whole.spice cut short before its last device and its `.ENDS` | fails |
| nested_one_short.spice | one subcircuit inside another with one `.ENDS` between them | fails |
| one_ends_too_many.spice | one subcircuit with two `.ENDS` lines | fails |
| continued_ends.spice | an `.ENDS` on a continuation line, which belongs to the device above | fails |
| end_before_ends.spice | an `.end` inside a subcircuit | fails |
| ends_first.spice | an `.ENDS` before any `.SUBCKT` | fails |
| wrong_name.spice | an `.ENDS` that names another subcircuit | fails |
| no_name.spice | a `.SUBCKT` line without a name | fails |
| garbled.spice | lines that are no SPICE | passes, and KLayout's reader then fails |

KLayout reads every file here but no_name.spice and garbled.spice without an error, which is why the check exists.
