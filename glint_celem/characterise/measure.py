"""Figures from ngspice results"""

from dataclasses import dataclass

from glint_celem.characterise import CharacteriseError
from glint_celem.characterise.deck import input_name

# Liberty units of ns, pF, pJ and pW
NS = 1e9
PF = 1e12
PJ = 1e12
PW = 1e12

# Output limits as shares of VDD, for the stored level before the edge and the rail at the end
STORED_LIMIT = 0.1
SETTLED_LIMIT = 0.01

# Side states whose delays or transitions differ by more than this share of the smaller, at any
# grid point, get timing groups of their own
SPLIT_SHARE = 0.10


@dataclass(frozen=True)
class Point:
    """Figures of one edge and side state at one grid point."""
    delay: float         # ns
    slew: float          # ns
    energy: float        # pJ, internal
    capacitance: float   # pF, of the switching pin


@dataclass(frozen=True)
class Leakage:
    total: float     # pW, from every source, for Liberty
    supply: float    # pW, from VDD alone, for the energy


def leakage_power(values, state, output, vdd, what):
    """Leakage of one state, whose output must sit at its held level; state maps pins to levels."""
    settled = values["output"]
    held = state[output] * vdd
    if abs(settled - held) > STORED_LIMIT * vdd:
        raise CharacteriseError(f"{what}: output settled at {settled:.4g} V, not at the held level {held:.4g} V")
    supply = -values["supply"] * vdd * PW
    if supply <= 0:
        raise CharacteriseError(f"{what}: supply current {values['supply']:.4g} A draws no power")

    # Add the power of the input sources, which feed gate leakage
    inputs = sum(-values[input_name(pin)] * level * vdd * PW for pin, level in state.items() if pin != output)
    return Leakage(supply + inputs, supply)


def edge_point(values, edge, vdd, load, leakage_before, leakage_after, what, pin_direction=None):
    """Figures of one grid point; load in pF, leakage in pW. A non_unate edge needs the pin's direction."""
    rising = edge.direction == "rise"
    stored = 0.0 if rising else vdd
    final = vdd if rising else 0.0

    # Require the stored level before the edge and the new rail at the end
    if abs(values["out_start"] - stored) > STORED_LIMIT * vdd:
        raise CharacteriseError(f"{what}: output at {values['out_start']:.4g} V before the edge, "
                                f"not at the stored {stored:.4g} V")
    if abs(values["out_end"] - final) > SETTLED_LIMIT * vdd:
        raise CharacteriseError(f"{what}: output at {values['out_end']:.4g} V when the window closes, "
                                f"not settled at {final:.4g} V")

    # Delay and slew
    delay = (values["out_mid"] - values["pin_mid"]) * NS
    if rising:
        slew = (values["out_high"] - values["out_low"]) * NS
    else:
        slew = (values["out_low"] - values["out_high"]) * NS

    # Subtract leakage, split at the output's crossing, and the charge that VDD gives the load
    supply = -values["supply_charge"] * vdd * PJ
    leaked = (leakage_before * (values["out_mid"] - values["edge"])
              + leakage_after * (values["stop"] - values["out_mid"])) / PW * PJ
    charged = load / PF * vdd * (values["out_end"] - values["out_start"]) * PJ if rising else 0.0
    energy = supply - leaked - charged

    # Take the pin's charge over its swing
    pin_direction = pin_direction or edge.pin_direction
    charge = values["pin_charge"] if pin_direction == "fall" else -values["pin_charge"]
    capacitance = charge / vdd * PF
    return Point(delay, slew, energy, capacitance)


def pin_capacitance(values, vdd, what):
    """Rise and fall capacitance in pF of a pin's own run, by charge over swing."""
    rise = -values["rise_charge"] / vdd * PF
    fall = values["fall_charge"] / vdd * PF
    if rise <= 0 or fall <= 0:
        raise CharacteriseError(f"{what}: the pin takes {rise:.4g} pF rising and {fall:.4g} pF falling, "
                                f"which is no capacitance")
    return rise, fall


def slowest(points):
    """Figures of the side state with the longest delay; the first of equals."""
    if not points:
        raise CharacteriseError("no side state to choose from")
    return max(points, key=lambda point: point.delay)


def apart(first, second, share=SPLIT_SHARE):
    """Whether two figures differ by more than share of the smaller magnitude."""
    return abs(first - second) > share * min(abs(first), abs(second))


def states_differ(first, second, share=SPLIT_SHARE):
    """Whether two side states' tables, rows of Points, differ in delay or transition at any grid point."""
    if len(first) != len(second) or any(len(one) != len(other) for one, other in zip(first, second)):
        raise CharacteriseError("side state tables of different sizes cannot be compared")
    return any(apart(one.delay, other.delay, share) or apart(one.slew, other.slew, share)
               for one_row, other_row in zip(first, second) for one, other in zip(one_row, other_row))


def still_level(values, vdd, what):
    """Level, 0 or 1, at which the output stays while an input moves; fails where it moves."""
    start = values["out_start"]
    level = 1 if start > vdd / 2 else 0
    if abs(start - level * vdd) > STORED_LIMIT * vdd:
        raise CharacteriseError(f"{what}: output at {start:.4g} V before the edge, at no rail")
    for name in ("out_low", "out_high"):
        if abs(values[name] - start) > STORED_LIMIT * vdd:
            raise CharacteriseError(f"{what}: output moves from {start:.4g} V to {values[name]:.4g} V, "
                                    f"so the state does not keep it still")
    return level


def pin_power_point(values, vdd, leakage_before, leakage_after, what, leakage_back=None):
    """Internal energy in pJ of an input's first and second edge; leakage in pW of the state
    before the first edge, of the state between the edges and of the state after the second edge,
    by default the first, each split at the pin's mid crossing."""
    for name in ("edge", "second", "stop", "first_mid", "second_mid"):
        if name not in values:
            raise CharacteriseError(f"{what}: the results have no {name}")
    if not values["edge"] < values["first_mid"] < values["second"] < values["second_mid"] < values["stop"]:
        raise CharacteriseError(f"{what}: the pin's crossings are out of order")
    first_leak = (leakage_before * (values["first_mid"] - values["edge"])
                  + leakage_after * (values["second"] - values["first_mid"]))
    leakage_back = leakage_before if leakage_back is None else leakage_back
    second_leak = (leakage_after * (values["second_mid"] - values["second"])
                   + leakage_back * (values["stop"] - values["second_mid"]))
    first = -values["first_charge"] * vdd * PJ - first_leak / PW * PJ
    second = -values["second_charge"] * vdd * PJ - second_leak / PW * PJ
    return first, second
