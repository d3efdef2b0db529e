"""Row cells of the library"""

from glint_celem.cells import c2, c2r, c2r2, c3, ckg, ckmux2

CELLS = {module.NAME: module for module in (c2, c2r, c2r2, c3, ckg, ckmux2)}
