"""KLayout library glint_celem"""

import inspect

import klayout.db as db

from glint_celem import build, tech
from glint_celem.cells import CELLS
from glint_celem.layout import Canvas, new_layout
from glint_celem.primitives import (
    CONNECTIONS, DRAWERS, FUNCTIONS, MODES, POLARITIES, draw_dualrail_tree, draw_keeper,
    draw_stack,
)

LIBRARY_NAME = "glint_celem"


def default(function, name):
    return inspect.signature(function).parameters[name].default


def choices(values):
    return [(str(value), value) for value in values]


def produce(declaration, function):
    """Draw a PCell variant with the function that Python callers use."""
    names = [name for name in inspect.signature(function).parameters if name != "canvas"]
    canvas = Canvas(declaration.layout, declaration.cell)
    function(canvas, **{name: getattr(declaration, name) for name in names})
    canvas.merge()


# PCell declarations

class StackCell(db.PCellDeclarationHelper):
    """Series or parallel fingers on one diffusion strip."""

    def __init__(self):
        super().__init__()
        function = draw_stack
        self.param("polarity", self.TypeString, "Polarity (n or p)",
                   default=default(function, "polarity"), choices=choices(POLARITIES))
        self.param("connection", self.TypeString, "Connection",
                   default=default(function, "connection"), choices=choices(CONNECTIONS))
        self.param("fingers", self.TypeInt, "Fingers", default=default(function, "fingers"))
        self.param("w", self.TypeDouble, "Width", default=default(function, "w"), unit="um")
        self.param("l", self.TypeDouble, "Length", default=default(function, "l"), unit="um")
        self.param("shared_ends", self.TypeBoolean, "Shared diffusion ends",
                   default=default(function, "shared_ends"))
        self.param("tap", self.TypeBoolean, "Tap", default=default(function, "tap"))

    def display_text_impl(self):
        return (f"stack {self.polarity} {self.connection} x{self.fingers} "
                f"W={self.w:g} L={self.l:g}")

    def produce_impl(self):
        produce(self, draw_stack)


class DualrailTreeCell(db.PCellDeclarationHelper):
    """Differential pull-down network of a SABL gate."""

    def __init__(self):
        super().__init__()
        function = draw_dualrail_tree
        self.param("function", self.TypeString, "Function",
                   default=default(function, "function"), choices=choices(FUNCTIONS))
        self.param("discharge", self.TypeBoolean, "Discharge tree",
                   default=default(function, "discharge"))
        self.param("w", self.TypeDouble, "Width", default=default(function, "w"), unit="um")
        self.param("l", self.TypeDouble, "Length", default=default(function, "l"), unit="um")
        self.param("tap", self.TypeBoolean, "Tap", default=default(function, "tap"))

    def display_text_impl(self):
        tree = "with discharge tree" if self.discharge else "plain"
        return f"dualrail_tree {self.function} {tree} W={self.w:g} L={self.l:g}"

    def produce_impl(self):
        produce(self, draw_dualrail_tree)


class KeeperCell(db.PCellDeclarationHelper):
    """Feedback inverter, plain or clocked."""

    def __init__(self):
        super().__init__()
        function = draw_keeper
        self.param("mode", self.TypeString, "Mode", default=default(function, "mode"),
                   choices=choices(MODES))
        self.param("wn", self.TypeDouble, "NMOS width", default=default(function, "wn"), unit="um")
        self.param("wp", self.TypeDouble, "PMOS width", default=default(function, "wp"), unit="um")
        self.param("ln", self.TypeDouble, "NMOS length", default=default(function, "ln"), unit="um")
        self.param("lp", self.TypeDouble, "PMOS length", default=default(function, "lp"), unit="um")
        self.param("tap", self.TypeBoolean, "Taps", default=default(function, "tap"))

    def display_text_impl(self):
        return f"keeper {self.mode} Wn={self.wn:g} Wp={self.wp:g} Ln={self.ln:g} Lp={self.lp:g}"

    def produce_impl(self):
        produce(self, draw_keeper)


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

    KLayout only prints an error raised inside a PCell and leaves the variant
    without shapes, so the drawing code runs once outside it first to raise
    the error here.
    """
    register()
    parameters = dict(parameters or {})

    # Draw once outside KLayout
    if name in DRAWERS:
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
