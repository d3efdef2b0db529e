"""Parameterised device primitives"""

from glint_celem.primitives.board import LENGTH, WIDTH, ParameterError
from glint_celem.primitives.dualrail_tree import FUNCTIONS, draw_dualrail_tree
from glint_celem.primitives.keeper import MODES, draw_keeper
from glint_celem.primitives.stack import CONNECTIONS, FINGERS, POLARITIES, draw_stack

DRAWERS = {
    "stack": draw_stack,
    "dualrail_tree": draw_dualrail_tree,
    "keeper": draw_keeper,
}

__all__ = [
    "CONNECTIONS", "DRAWERS", "FINGERS", "FUNCTIONS", "LENGTH", "MODES", "POLARITIES", "WIDTH",
    "ParameterError", "draw_dualrail_tree", "draw_keeper", "draw_stack",
]
