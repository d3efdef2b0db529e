"""SPICE and CDL netlists through klayout.db"""

import re
from pathlib import Path

import klayout.db as db

NMOS_MODEL = "sg13_lv_nmos"
PMOS_MODEL = "sg13_lv_pmos"
MOS_MODELS = {NMOS_MODEL.upper(): NMOS_MODEL, PMOS_MODEL.upper(): PMOS_MODEL}

# An inline comment starts at a semicolon or at a dollar sign that stands alone as a word,
# so that names such as $1 in KLayout's netlists keep their dollar sign
INLINE_COMMENT = re.compile(r";.*|(?:^|\s)\$(?:\s.*)?$")


class NetlistError(RuntimeError):
    """A netlist is missing, cannot be read or lacks a subcircuit."""


# Delegates

class MosReader(db.NetlistSpiceReaderDelegate):
    """Reads the kit's MOSFETs as MOS4 devices that keep fingers and m.

    KLayout's own MOS4 device drops ng and m, and puts in a default of
    100 um for a missing l= or w=, so this delegate makes the devices itself
    and stops at a MOSFET without both. The kit's SPICE file calls its
    models as subcircuits (X lines), so those calls are read as devices too.
    """

    def wants_subcircuit(self, name):
        return name.upper() in MOS_MODELS or super().wants_subcircuit(name)

    def parse_element(self, text, element):
        data = super().parse_element(text, element)
        if data.model_name.upper() in MOS_MODELS:
            given = self.parse_element_components(text).parameters
            for key in ("W", "L"):
                if key not in given:
                    self.error(f"{data.model_name.lower()} device without {key.lower()}=")
        return data

    def element(self, circuit, element, name, model, value, nets, params):
        if model.upper() not in MOS_MODELS:
            return super().element(circuit, element, name, model, value, nets, params)
        if len(nets) != 4:
            self.error(f"{element}{name} has {len(nets)} nets, a MOSFET has four")
        netlist = circuit.netlist()
        device_class = netlist.device_class_by_name(model)
        if device_class is None:
            device_class = db.DeviceClassMOS4Transistor()
            device_class.name = model
            device_class.add_parameter(db.DeviceParameterDefinition("NF", "fingers", 1.0))
            device_class.add_parameter(db.DeviceParameterDefinition("M", "multiplier", 1.0))
            netlist.add(device_class)
        device = circuit.create_device(device_class, element + name)
        for terminal, net in zip(("D", "G", "S", "B"), nets):
            device.connect_terminal(terminal, net)
        device.set_parameter("W", params["W"] * 1e6)
        device.set_parameter("L", params["L"] * 1e6)
        device.set_parameter("NF", params.get("NG", params.get("NF", 1.0)))
        device.set_parameter("M", params.get("M", 1.0))
        return True


class PinReader(db.NetlistSpiceReaderDelegate):
    """Keeps subcircuits and their pins and passes over every element.

    Use it for netlists that only ngspice simulates, such as test cells built
    from sources and transmission lines that KLayout has no device for.
    """

    def element(self, circuit, element, name, model, value, nets, params):
        return True


# Subcircuit pairing

def statements(text):
    """Line number and text of each statement, with continuation lines joined and comments dropped."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        line = INLINE_COMMENT.sub("", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and found:
            found[-1] = (found[-1][0], f"{found[-1][1]} {line[1:]}")
        else:
            found.append((number, line))
    return found


def check_subcircuits(path):
    """Stop at a netlist whose .SUBCKT and .ENDS lines do not pair up.

    KLayout reads a subcircuit without its .ENDS to the end of the file and says nothing,
    so a netlist cut short would only fail later in ngspice. This reads the pairing alone.
    """
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: netlist not found")
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise NetlistError(f"{path}: cannot read netlist: {error.strerror}") from None
    opened = []
    for number, line in statements(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{path}:{number}: .SUBCKT without a name")
            opened.append((words[1], number))
        elif keyword == ".ends":
            if not opened:
                raise NetlistError(f"{path}:{number}: .ENDS without a .SUBCKT before it")
            name, _start = opened.pop()
            if len(words) > 1 and words[1].upper() != name.upper():
                raise NetlistError(f"{path}:{number}: .ENDS {words[1]} closes .SUBCKT {name}")
        elif keyword == ".end":
            break
    if opened:
        name, number = opened[-1]
        raise NetlistError(f"{path}: .SUBCKT {name} on line {number} has no .ENDS, as in a netlist cut short")


# Reading

def read_netlist(path, delegate=None):
    """A SPICE or CDL netlist, read with MosReader unless another delegate is given."""
    path = Path(path)
    check_subcircuits(path)
    netlist = db.Netlist()
    try:
        netlist.read(str(path), db.NetlistSpiceReader(delegate or MosReader()))
    except RuntimeError as error:
        raise NetlistError(f"{path}: cannot read netlist: {error}") from None
    return netlist


def subcircuit(netlist, name, path):
    """The circuit of one .SUBCKT of a netlist read from path."""
    circuit = netlist.circuit_by_name(name)
    if circuit is None:
        raise NetlistError(f"{path}: no .SUBCKT {name}")
    return circuit


def read_pins(path, names, delegate=None):
    """Pin order of each named subcircuit, upper case as KLayout reads SPICE names."""
    netlist = read_netlist(path, delegate)
    return {name: tuple(pin.name() for pin in subcircuit(netlist, name, path).each_pin()) for name in names}
