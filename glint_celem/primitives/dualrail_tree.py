"""Differential NMOS pull-down network of a SABL gate"""

from glint_celem.layout import rules
from glint_celem.primitives.board import (
    LENGTH, WIDTH, Board, Route, check_choice, check_flag, check_length, draw_strip,
    finish_device, gate_pad, route_side,
)
from glint_celem.primitives.devices import contact_height, plan_fingers

FUNCTIONS = ("AND", "XOR")

# Ranges by parameter, for the checks below and the PCell clamping
LIMITS = {"function": FUNCTIONS, "w": WIDTH, "l": LENGTH}

# Strips from left to right: diffusion nets (None is an uncontacted node) and
# gate nets. X falls when the function is true, XB when it is false, and Z is
# the foot. With the discharge tree each inner node N, P or Q gets an extra
# NMOS to Z whose gate is the complement of the device between the node and
# its output, so the node is tied to Z whenever it is cut off from the output.
NETWORKS = {
    ("AND", False): [
        (["X", None, "Z", "XB", "Z"], ["A_T", "B_T", "B_F", "A_F"]),
    ],
    ("AND", True): [
        (["X", "N1", "Z", "N1"], ["A_T", "B_T", "A_F"]),
        (["XB", "Z", "XB"], ["A_F", "B_F"]),
    ],
    ("XOR", False): [
        (["X", None, "Z", None, "XB", None, "Z", None, "X"],
         ["A_T", "B_F", "B_T", "A_T", "A_F", "B_F", "B_T", "A_F"]),
    ],
    ("XOR", True): [
        (["P1", "Z", "P1", "X", "P2", "Z", "P2"], ["A_F", "B_F", "A_T", "A_F", "B_T", "A_T"]),
        (["Q1", "Z", "Q1", "XB", "Q2", "Z", "Q2"], ["A_F", "B_T", "A_T", "A_F", "B_F", "A_T"]),
    ],
}

# Metal1 tracks: nets strapped below the strips and above them
TRACKS = {
    ("AND", False): {"down": ["Z"], "up": ["X", "XB"]},
    ("AND", True): {"down": ["Z"], "up": ["X", "N1", "XB"]},
    ("XOR", False): {"down": ["Z", "X"], "up": ["XB"]},
    ("XOR", True): {"down": ["Z"], "up": ["P1", "X", "P2", "Q1", "XB", "Q2"]},
}


def network(function, discharge):
    """Devices of the network as (gate, one side, other side) triples."""
    devices = []
    for nets, gates in NETWORKS[(function, discharge)]:
        for index, gate in enumerate(gates):
            devices.append((gate, nets[index], nets[index + 1]))
    return devices


def draw_dualrail_tree(canvas, function="AND", discharge=True, w=0.5, l=0.13, tap=True):
    """Draw the pull-down network with its strips starting at (0, 0); returns the board."""
    check_choice("function", function, LIMITS["function"])
    check_flag("discharge", discharge)
    w = check_length("w", w, LIMITS["w"])
    l = check_length("l", l, LIMITS["l"])
    check_flag("tap", tap)
    r = rules()
    board = Board(canvas)
    dogbone = w < contact_height() - 1e-9

    # Draw the strips side by side
    strips = []
    x = 0.0
    count = 0
    for nets, gates in NETWORKS[(function, discharge)]:
        contacted = [net is not None for net in nets]
        lengths = [l] * len(gates)
        plan = plan_fingers(x, lengths, contacted, dogbone)
        names = [f"{gate}/{count + index}" for index, gate in enumerate(gates)]
        strips.append(draw_strip(board, plan, 0.0, w, lengths, nets, names, "n"))
        count += len(gates)
        x = plan.right + r.activ_space

    # Strap the nodes on Metal1
    for side, nets in TRACKS[(function, discharge)].items():
        routes = []
        for net in nets:
            columns = [diffusion for strip in strips for diffusion in strip.diffusions
                       if diffusion.net == net]
            routes.append(Route(net, columns))
        route_side(board, strips, routes, side)

    # Give every gate a pad, alternately below and above
    index = 0
    for strip in strips:
        for finger in strip.fingers:
            gate_pad(board, strip, finger, "down" if index % 2 == 0 else "up")
            index += 1

    finish_device(board, strips, "n", tap)
    return board
