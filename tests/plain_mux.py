"""Plain multiplexer description for the tests of combinational cells"""

# X = S ? A1 : A0 with no state, on the pins of CKMUX2_X1. No library cell is combinational with
# a non_unate arc, so the tests of function cells and non_unate arcs describe this one.
NAME = "CKMUX2_X1"
INPUTS = ("A0", "A1", "S")
OUTPUT = "X"
FUNCTION = "(S&A1) | (!S&A0)"

# Timing arcs by output edge. A data arc has S at the level that selects the pin and the other
# data pin at either level. S is non_unate: X rises on S rising with A1 high and A0 low, or on S
# falling with A0 high and A1 low, and falls on the other two.
ARCS = (
    {"pin": "A0", "sense": "positive_unate",
     "rise": ({"start": {"A0": 0, "A1": 0, "S": 0}}, {"start": {"A0": 0, "A1": 1, "S": 0}}),
     "fall": ({"start": {"A0": 1, "A1": 0, "S": 0}}, {"start": {"A0": 1, "A1": 1, "S": 0}})},
    {"pin": "A1", "sense": "positive_unate",
     "rise": ({"start": {"A0": 0, "A1": 0, "S": 1}}, {"start": {"A0": 1, "A1": 0, "S": 1}}),
     "fall": ({"start": {"A0": 0, "A1": 1, "S": 1}}, {"start": {"A0": 1, "A1": 1, "S": 1}})},
    {"pin": "S", "sense": "non_unate",
     "rise": ({"start": {"A0": 0, "A1": 1, "S": 0}}, {"start": {"A0": 1, "A1": 0, "S": 1}}),
     "fall": ({"start": {"A0": 1, "A1": 0, "S": 0}}, {"start": {"A0": 0, "A1": 1, "S": 1}})},
)

# Input energy with X still: a data pin while the other is selected, S while A0 and A1 agree
PIN_POWER = (
    {"pin": "A0", "when": "!A1&S", "start": {"A0": 0, "A1": 0, "S": 1}},
    {"pin": "A0", "when": "A1&S", "start": {"A0": 0, "A1": 1, "S": 1}},
    {"pin": "A1", "when": "!A0&!S", "start": {"A0": 0, "A1": 0, "S": 0}},
    {"pin": "A1", "when": "A0&!S", "start": {"A0": 1, "A1": 0, "S": 0}},
    {"pin": "S", "when": "!A0&!A1", "start": {"A0": 0, "A1": 0, "S": 0}},
    {"pin": "S", "when": "A0&A1", "start": {"A0": 1, "A1": 1, "S": 0}},
)

DONT_USE = True

# Leakage states, every input state
LEAKAGE = (
    ("!A0&!A1&!S", {"A0": 0, "A1": 0, "S": 0, "X": 0}),
    ("!A0&!A1&S", {"A0": 0, "A1": 0, "S": 1, "X": 0}),
    ("!A0&A1&!S", {"A0": 0, "A1": 1, "S": 0, "X": 0}),
    ("!A0&A1&S", {"A0": 0, "A1": 1, "S": 1, "X": 1}),
    ("A0&!A1&!S", {"A0": 1, "A1": 0, "S": 0, "X": 1}),
    ("A0&!A1&S", {"A0": 1, "A1": 0, "S": 1, "X": 0}),
    ("A0&A1&!S", {"A0": 1, "A1": 1, "S": 0, "X": 1}),
    ("A0&A1&S", {"A0": 1, "A1": 1, "S": 1, "X": 1}),
)

DESCRIPTION = {"INPUTS": INPUTS, "OUTPUT": OUTPUT, "FUNCTION": FUNCTION, "ARCS": ARCS, "PIN_POWER": PIN_POWER,
               "DONT_USE": DONT_USE, "LEAKAGE": LEAKAGE}
