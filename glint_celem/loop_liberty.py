"""Kit-gate loops summed from the kit's Liberty"""

import heapq
from dataclasses import dataclass
from itertools import product

from glint_celem.benches.kit_loop import OUTPUT
from glint_celem.liberty import (
    LibertyError, applying_group, cell_group, number, related_pins, table_at, text, when_holds,
)
from glint_celem.logic import LogicError, function_of, next_state

# Switches of one net in one propagation past which the loop counts as ringing
MOST_SWITCHES = 2


class LoopError(RuntimeError):
    """A loop does not do what its cell's statetable says, or a path through it cannot be summed."""


# Kit cells

@dataclass(frozen=True)
class KitCell:
    name: str
    group: object
    output: str
    inputs: tuple
    evaluate: object     # the output's function, taking a dict of 0 or 1 by input pin
    capacitance_pf: dict


def kit_cells(library, scale, path, names):
    """Function and input capacitances of each named cell, by name."""
    cells = {}
    for name in dict.fromkeys(names):
        group = cell_group(library, name, path)
        outputs, capacitances = [], {}
        for pin in group.get_groups("pin"):
            pin_name = text(pin.args[0])
            direction = text(pin["direction"]) if "direction" in pin else ""
            if direction == "output":
                outputs.append(pin)
            elif direction == "input":
                capacitances[pin_name] = number(pin, "capacitance", path, f"cell {name} pin {pin_name}") \
                    * scale.capacitance_pf
        if len(outputs) != 1 or "function" not in outputs[0]:
            raise LibertyError(f"{path}: cell {name} has no single output pin with a function")
        output = text(outputs[0].args[0])
        try:
            evaluate = function_of(text(outputs[0]["function"]), capacitances)
        except LogicError as error:
            raise LibertyError(f"{path}: cell {name} pin {output}: {error}") from None
        cells[name] = KitCell(name, group, output, tuple(capacitances), evaluate, capacitances)
    return cells


def check_pins(loop, cells, path):
    """Fail unless every gate of the loop connects each signal pin of its kit cell once."""
    for gate in loop.gates:
        cell = cells[gate.cell]
        given = [pin for pin, _net in gate.nets]
        if sorted(given) != sorted((*cell.inputs, cell.output)) or given[-1] != cell.output:
            raise LoopError(f"{gate.name}: {path} gives {gate.cell} the pins {' '.join(cell.inputs)} "
                            f"{cell.output}, the loop connects {' '.join(given)}")


# Logic

def levels_text(levels):
    return " ".join(f"{name}={level}" for name, level in levels.items())


def gate_output(cells, gate, levels):
    return cells[gate.cell].evaluate({pin: levels[net] for pin, net in gate.inputs})


def settle(loop, cells, inputs, output):
    """Level of every net of the loop with the input nets at inputs and y at output before they act."""
    levels = {net: 0 for gate in loop.gates for _pin, net in gate.nets}
    levels.update(inputs)
    levels[OUTPUT] = output
    for _ in range(len(loop.gates) + 2):
        changed = False
        for gate in loop.gates:
            net = gate.output[1]
            value = gate_output(cells, gate, levels)
            if levels[net] != value:
                levels[net] = value
                changed = True
        if not changed:
            return levels
    raise LoopError(f"the loop does not settle at {levels_text(inputs)} with y={output}")


def check_function(loop, cells, statetable):
    """Fail unless the loop's y follows the statetable from every input state and either stored level."""
    inputs = statetable["inputs"].split()
    if inputs != list(loop.inputs):
        raise LoopError(f"the statetable reads {' '.join(inputs)}, the loop {' '.join(loop.inputs)}")
    checked = 0
    for combination in product((0, 1), repeat=len(inputs)):
        levels = dict(zip(inputs, combination))
        nets = {pin.lower(): level for pin, level in levels.items()}
        for stored in (0, 1):
            wanted = next_state(statetable, levels, stored)
            found = settle(loop, cells, nets, stored)[OUTPUT]
            if found != wanted:
                raise LoopError(f"the loop gives y={found} at {levels_text(levels)} with y={stored} before, "
                                f"the statetable {wanted}")
            checked += 1
    return checked


# Paths

@dataclass(frozen=True)
class Switch:
    net: str
    edge: str            # rise or fall
    time_ns: float       # 50% of the edge, from 50% of the input edge
    slew_ns: float
    gate: str = None     # the gate that drives it, None for an input
    related: str = None  # the pin of the gate whose edge caused it
    internal_fj: float = 0.0


@dataclass(frozen=True)
class Path:
    """The switches that one input edge sets off, the supply energy they add up to, and the level of
    every net after them."""

    switches: tuple
    supply_fj: float
    levels: dict

    def output(self):
        """Y's one switch, which the path must hold."""
        found = [switch for switch in self.switches if switch.net == OUTPUT]
        first = self.switches[0]
        if len(found) != 1:
            raise LoopError(f"y switches {len(found)} times after {first.net} {first.edge}s")
        return found[0]


def net_loads(loop, cells, load_pf):
    """Capacitance in pF on each net: the input pins it drives, and the load on y."""
    loads = {net: 0.0 for gate in loop.gates for _pin, net in gate.nets}
    for gate in loop.gates:
        for pin, net in gate.inputs:
            loads[net] += cells[gate.cell].capacitance_pf[pin]
    loads[OUTPUT] += load_pf
    return loads


def _tables(cell, related, levels, path):
    """The timing group and the internal_power group of the arc from related that apply at levels."""
    pins = [pin for pin in cell.group.get_groups("pin") if text(pin.args[0]) == cell.output]
    where = f"cell {cell.name} pin {cell.output} from {related}"
    timing = applying_group([group for group in pins[0].get_groups("timing") if related in related_pins(group)],
                            levels, path, where, kind="timing")
    power = applying_group([group for group in pins[0].get_groups("internal_power")
                            if related in related_pins(group)], levels, path, where)
    if timing is None or power is None:
        raise LibertyError(f"{path}: {where}: no timing and internal_power group applies at {levels_text(levels)}")
    return timing, power


def _entry(library, scale, path, where, group, name, slew_ns, load_pf):
    tables = group.get_groups(name)
    if len(tables) != 1:
        raise LibertyError(f"{path}: {where} has {len(tables)} {name} tables, not one")
    return table_at(library, tables[0], scale, path, where, slew_ns, load_pf, between=True)


def propagate(loop, cells, library, scale, path, before, pin, slew_ns, load_pf, vdd):
    """The path that an edge of the input net pin sets off from the levels before, which give the input
    nets and y.

    Each gate whose output changes after an input edge switches after the delay of that arc, at the
    input's slew and the output net's load, in the timing group that applies. A gate whose output
    returns before its edge is due does not switch. The supply energy is the internal power of every
    switching gate and the charge of every net that rises, the input nets excepted."""
    inputs = {net: level for net, level in before.items() if net != OUTPUT}
    levels = settle(loop, cells, inputs, before[OUTPUT])
    if levels[OUTPUT] != before[OUTPUT]:
        raise LoopError(f"the loop does not hold y={before[OUTPUT]} at {levels_text(inputs)}")
    loads = net_loads(loop, cells, load_pf)
    driven = {gate.output[1] for gate in loop.gates}
    queue = [(0.0, 0, Switch(pin, "fall" if levels[pin] else "rise", 0.0, slew_ns))]
    pending = {}
    switches = []
    order = 1
    while queue:
        _time, _order, switch = heapq.heappop(queue)
        if switch.gate is not None and pending.get(switch.net) is not switch:
            continue
        pending.pop(switch.net, None)
        levels[switch.net] = 1 if switch.edge == "rise" else 0
        switches.append(switch)
        if sum(found.net == switch.net for found in switches) > MOST_SWITCHES:
            raise LoopError(f"{switch.net} rings after {pin} {switches[0].edge}s from {levels_text(before)}")

        # Schedule each gate that the edge changes
        for gate in loop.gates:
            related = [name for name, net in gate.inputs if net == switch.net]
            if not related:
                continue
            net = gate.output[1]
            value = gate_output(cells, gate, levels)
            if net in pending:
                if value == levels[net]:
                    del pending[net]
                continue
            if value == levels[net]:
                continue
            cell = cells[gate.cell]
            edge = "rise" if value else "fall"
            state = {name: levels[input_net] for name, input_net in gate.inputs}
            state[cell.output] = levels[net]
            where = f"cell {cell.name} pin {cell.output} from {related[0]}"
            timing, power = _tables(cell, related[0], state, path)
            delay = _entry(library, scale, path, where, timing, f"cell_{edge}", switch.slew_ns, loads[net])
            slew = _entry(library, scale, path, where, timing, f"{edge}_transition", switch.slew_ns, loads[net])
            internal = _entry(library, scale, path, where, power, f"{edge}_power", switch.slew_ns, loads[net])
            scheduled = Switch(net, edge, switch.time_ns + delay, slew, gate.name, related[0], internal)
            pending[net] = scheduled
            heapq.heappush(queue, (scheduled.time_ns, order, scheduled))
            order += 1

    supply = sum(switch.internal_fj for switch in switches)
    supply += sum(loads[switch.net] * vdd ** 2 * 1000.0 for switch in switches
                  if switch.edge == "rise" and switch.net in driven)
    return Path(tuple(switches), supply, levels)


def plan_supply_fj(loop, cells, library, scale, path, plan, slew_ns, load_pf, vdd):
    """Supply energy of a bench plan's whole run, each input edge of a step taken in turn."""
    levels = dict(plan.initial)
    levels[OUTPUT] = plan.output
    total = 0.0
    for place, step in enumerate(plan.steps, 1):
        for net, level in step.levels:
            if levels[net] != level:
                found = propagate(loop, cells, library, scale, path, levels, net, slew_ns, load_pf, vdd)
                total += found.supply_fj
                levels = {name: found.levels[name] for name in levels}
        if levels[OUTPUT] != step.output:
            raise LoopError(f"step {place} of the plan leaves y at {levels[OUTPUT]}, the plan says {step.output}")
    return total


# Leakage

def leakage_pw(loop, cells, scale, path, inputs, output):
    """Sum of the leakage_power entry of every gate that holds at the loop's levels."""
    levels = settle(loop, cells, inputs, output)
    total = 0.0
    for gate in loop.gates:
        cell = cells[gate.cell]
        state = {pin: levels[net] for pin, net in gate.nets}
        where = f"cell {cell.name} leakage_power"
        holding = [group for group in cell.group.get_groups("leakage_power")
                   if "when" in group and when_holds(group, state, path, where)]
        if len(holding) != 1:
            raise LibertyError(f"{path}: {where}: {len(holding)} conditions hold at {levels_text(state)}, not one")
        total += number(holding[0], "value", path, where) * scale.leakage_pw
    return total
