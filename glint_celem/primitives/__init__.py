"""Parameterised device primitives"""

from glint_celem.primitives.board import LENGTH, WIDTH, ParameterError
from glint_celem.primitives.dualrail_tree import FUNCTIONS, draw_dualrail_tree
from glint_celem.primitives.dualrail_tree import LIMITS as DUALRAIL_TREE_LIMITS
from glint_celem.primitives.keeper import MODES, draw_keeper
from glint_celem.primitives.keeper import LIMITS as KEEPER_LIMITS
from glint_celem.primitives.stack import CONNECTIONS, FINGERS, POLARITIES, draw_stack
from glint_celem.primitives.stack import LIMITS as STACK_LIMITS

DRAWERS = {
    "stack": draw_stack,
    "dualrail_tree": draw_dualrail_tree,
    "keeper": draw_keeper,
}

# Ranges of each primitive by parameter, as its drawing function checks them
LIMITS = {
    "stack": STACK_LIMITS,
    "dualrail_tree": DUALRAIL_TREE_LIMITS,
    "keeper": KEEPER_LIMITS,
}

__all__ = [
    "CONNECTIONS", "DRAWERS", "FINGERS", "FUNCTIONS", "LENGTH", "LIMITS", "MODES", "POLARITIES",
    "WIDTH", "ParameterError", "draw_dualrail_tree", "draw_keeper", "draw_stack",
]
