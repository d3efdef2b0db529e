"""C2R_X2 Muller C-element with active-low reset"""

from glint_celem.cells import c2r

NAME = "C2R_X2"
TITLE = c2r.TITLE
SUMMARY = c2r.SUMMARY
SITES = 11
PINS = c2r.PINS

# C2R_X1 with its output inverter in two fingers, 2 x 0.74 um NMOS and 2 x 1.12 um PMOS
OUTPUT_FINGERS = 2

# Logic, arcs, input energy and leakage states of C2R_X1
INPUTS = c2r.INPUTS
OUTPUT = c2r.OUTPUT
STATETABLE = c2r.STATETABLE
STATE_FUNCTION = c2r.STATE_FUNCTION
STATE_NETS = c2r.STATE_NETS
ARCS = c2r.ARCS
PIN_POWER = c2r.PIN_POWER
LEAKAGE = c2r.LEAKAGE
KIT = c2r.KIT


def draw(canvas):
    return c2r.draw_cell(canvas, NAME, SITES, OUTPUT_FINGERS)
