"""KLayout library glint_celem"""

import inspect

import klayout.db as db

from glint_celem import build, tech
from glint_celem.cells import CELLS
from glint_celem.layout import GRID, Canvas, new_layout
from glint_celem.primitives import DRAWERS, LIMITS, ParameterError
from glint_celem.primitives.board import (
    check_choice, check_count, check_flag, check_length, clamp_choice, clamp_count, clamp_flag,
    clamp_length,
)

LIBRARY_NAME = "glint_celem"

# Name, kind and dialog text of each primitive parameter
PARAMETERS = {
    "stack": [
        ("polarity", "choice", "Polarity (n or p)"),
        ("connection", "choice", "Connection"),
        ("fingers", "count", "Fingers"),
        ("w", "length", "Width"),
        ("l", "length", "Length"),
        ("shared_ends", "flag", "Shared diffusion ends"),
        ("tap", "flag", "Tap"),
    ],
    "dualrail_tree": [
        ("function", "choice", "Function"),
        ("discharge", "flag", "Discharge tree"),
        ("w", "length", "Width"),
        ("l", "length", "Length"),
        ("tap", "flag", "Tap"),
    ],
    "keeper": [
        ("mode", "choice", "Mode"),
        ("wn", "length", "NMOS width"),
        ("wp", "length", "PMOS width"),
        ("ln", "length", "NMOS length"),
        ("lp", "length", "PMOS length"),
        ("tap", "flag", "Taps"),
    ],
}

CHECKS = {"choice": check_choice, "count": check_count, "length": check_length}
CLAMPS = {"choice": clamp_choice, "count": clamp_count, "length": clamp_length}


def default(function, name):
    return inspect.signature(function).parameters[name].default


def choices(values):
    return [(str(value), value) for value in values]


def span(kind, limits):
    """The values a parameter of one kind takes, in words."""
    if kind == "choice":
        return "one of " + ", ".join(repr(choice) for choice in limits)
    if kind == "count":
        return f"a whole number from {limits[0]} to {limits[1]}"
    if kind == "length":
        return f"a length from {limits[0]:g} to {limits[1]:g} um on the {GRID:g} um grid"
    return "True or False"


def check_parameters(name, parameters):
    """Refuse an unknown parameter or a bad value of primitive name, with the range it takes."""
    kinds = {key: kind for key, kind, _ in PARAMETERS[name]}
    for key, value in parameters.items():
        if key not in kinds:
            raise ParameterError(f"{name} has no parameter {key!r}, only {', '.join(kinds)}")
        kind = kinds[key]
        limits = LIMITS[name].get(key)
        try:
            if kind == "flag":
                check_flag(key, value)
            else:
                CHECKS[kind](key, value, limits)
        except ParameterError as error:
            raise ParameterError(f"{name}: {error}; {key} takes {span(kind, limits)}") from None


def clamp_parameters(name, parameters):
    """Values of primitive name as its PCell draws them.

    A value out of range becomes the nearest legal one, and an unknown choice
    or a value that is not a number becomes the default. Unknown names are
    dropped, as KLayout drops them.
    """
    function = DRAWERS[name]
    clamped = {}
    for key, kind, _ in PARAMETERS[name]:
        fallback = default(function, key)
        value = parameters.get(key, fallback)
        if kind == "flag":
            clamped[key] = clamp_flag(value, fallback)
        else:
            clamped[key] = CLAMPS[kind](value, LIMITS[name][key], fallback)
    return clamped


def produce(declaration, function):
    """Draw a PCell variant with the function that Python callers use."""
    names = [name for name in inspect.signature(function).parameters if name != "canvas"]
    canvas = Canvas(declaration.layout, declaration.cell)
    function(canvas, **{name: getattr(declaration, name) for name in names})
    canvas.merge()


# PCell declarations

class PrimitiveCell(db.PCellDeclarationHelper):
    """One primitive, declared from PARAMETERS and clamped to the ranges it checks.

    KLayout only prints an error raised while it draws a variant and keeps the
    empty variant under its parameters. A legal set can share that key, as the
    default fingers=2 does with fingers=2.0, so every value is clamped before
    the drawing instead.
    """

    primitive = None

    def __init__(self):
        super().__init__()
        function = DRAWERS[self.primitive]
        types = {"choice": self.TypeString, "count": self.TypeInt, "length": self.TypeDouble,
                 "flag": self.TypeBoolean}
        for key, kind, description in PARAMETERS[self.primitive]:
            options = {}
            if kind == "choice":
                options["choices"] = choices(LIMITS[self.primitive][key])
            if kind == "length":
                options["unit"] = "um"
            self.param(key, types[kind], description, default=default(function, key), **options)

    def drawn(self):
        """The values this variant is drawn with."""
        values = {key: getattr(self, key) for key, _, _ in PARAMETERS[self.primitive]}
        return clamp_parameters(self.primitive, values)

    def coerce_parameters_impl(self):
        for key, value in self.drawn().items():
            setattr(self, key, value)

    def produce_impl(self):
        produce(self, DRAWERS[self.primitive])


class StackCell(PrimitiveCell):
    """Series or parallel fingers on one diffusion strip."""

    primitive = "stack"

    def display_text_impl(self):
        shown = self.drawn()
        return (f"stack {shown['polarity']} {shown['connection']} x{shown['fingers']} "
                f"W={shown['w']:g} L={shown['l']:g}")


class DualrailTreeCell(PrimitiveCell):
    """Differential pull-down network of a SABL gate."""

    primitive = "dualrail_tree"

    def display_text_impl(self):
        shown = self.drawn()
        tree = "with discharge tree" if shown["discharge"] else "plain"
        return f"dualrail_tree {shown['function']} {tree} W={shown['w']:g} L={shown['l']:g}"


class KeeperCell(PrimitiveCell):
    """Feedback inverter, plain or clocked."""

    primitive = "keeper"

    def display_text_impl(self):
        shown = self.drawn()
        return (f"keeper {shown['mode']} Wn={shown['wn']:g} Wp={shown['wp']:g} "
                f"Ln={shown['ln']:g} Lp={shown['lp']:g}")


class RowCell(db.PCellDeclarationHelper):
    """A row cell without parameters, drawn by the code that writes its GDS."""

    def __init__(self, cell_name):
        super().__init__()
        self.cell_name = cell_name

    def display_text_impl(self):
        return self.cell_name

    def produce_impl(self):
        built = build.build_cell(self.cell_name)
        self.cell.copy_tree(built.cell(self.cell_name))


DECLARATIONS = {"stack": StackCell, "dualrail_tree": DualrailTreeCell, "keeper": KeeperCell}


class GlintLibrary(db.Library):
    def __init__(self):
        super().__init__()
        self.description = "glint-celem primitives and cells for IHP SG13G2"
        self.layout().dbu = tech.DBU
        for name, declaration in DECLARATIONS.items():
            self.layout().register_pcell(name, declaration())

        # Add the row cells beside the primitives
        for name in sorted(CELLS):
            if name in DECLARATIONS:
                raise ValueError(f"cell {name} has the name of a primitive")
            self.layout().register_pcell(name, RowCell(name))
        self.register(LIBRARY_NAME)


_library = None


def register():
    """Register the library once and return it."""
    global _library
    found = db.Library.library_by_name(LIBRARY_NAME)
    if found is not None:
        return found
    _library = GlintLibrary()
    return _library


def create_cell(layout, name, parameters=None):
    """Create a variant of one library PCell in layout and return its cell.

    Where Layout.create_cell clamps a bad value, this refuses an unknown
    parameter or a value out of range. KLayout only prints an error raised
    inside a PCell and leaves the variant without shapes, so the drawing code
    runs once outside it first to raise the error here.
    """
    register()
    parameters = dict(parameters or {})

    # Check the values and draw once outside KLayout
    if name in DRAWERS:
        check_parameters(name, parameters)
        probe = new_layout()
        DRAWERS[name](Canvas(probe, probe.create_cell("probe")), **parameters)
    elif name in CELLS:
        if parameters:
            raise ValueError(f"cell {name} takes no parameters, got {sorted(parameters)}")
        build.build_cell(name)
    else:
        raise ValueError(f"library {LIBRARY_NAME} has no PCell {name!r}")

    # Draw the variant
    cell = layout.create_cell(name, LIBRARY_NAME, parameters)
    if cell is None or cell.dbbox().area() == 0:
        raise ValueError(f"library {LIBRARY_NAME} drew nothing for {name}")
    return cell
