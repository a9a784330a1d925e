"""SG13G2 layers, rules and PCells."""

import importlib
import os
import sys
from pathlib import Path

import klayout.db as db

KIT = "ihp-sg13g2"
TECHNOLOGY = "sg13g2"
LIBRARY = "SG13_dev"
DBU = 0.001

# Layer numbers, GDS layer and datatype
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "SalBlock": (28, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.text": (67, 25),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopMetal1.pin": (126, 2),
    "TopMetal1.text": (126, 25),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
    "MIM": (36, 0),
    "Vmim": (129, 0),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "Substrate": (40, 0),
    "TEXT": (63, 0),
    "EXTBlock": (111, 0),
    "PolyRes": (128, 0),
    "prBoundary": (189, 4),
}

# Design rules used by the generators, in um
RULES = {
    "Act.a": 0.15,      # Activ width
    "Act.b": 0.21,      # Activ space
    "Gat.b": 0.18,      # GatPoly space
    "Gat.d": 0.07,      # GatPoly space to Activ
    "Cnt.a": 0.16,      # Cont size
    "Cnt.b": 0.18,      # Cont space
    "Cnt.c": 0.07,      # Activ enclosure of Cont
    "Cnt.e": 0.14,      # Cont on GatPoly space to Activ
    "M1.a": 0.16,       # Metal1 width
    "M1.b": 0.18,       # Metal1 space
    "M1.c": 0.0,        # Metal1 enclosure of Cont
    "M1.c1": 0.05,      # Metal1 endcap enclosure of Cont
    "M1.e": 0.22,       # Metal1 space next to wide lines
    "M1.e.width": 0.3,  # Metal1 width above which M1.e applies
    "M1.e.run": 1.0,    # parallel run above which M1.e applies
    "M1.f": 0.6,        # Metal1 space next to very wide lines
    "M1.f.width": 10.0, # Metal1 width above which M1.f applies
    "M1.f.run": 10.0,   # parallel run above which M1.f applies
    "M2.a": 0.20,       # Metal2 width
    "M2.b": 0.21,       # Metal2 space
    "Mn.e": 0.24,       # Metal2 to Metal5 space next to wide lines
    "Mn.e.width": 0.39, # Metal2 to Metal5 width above which Mn.e applies
    "Mn.e.run": 1.0,    # parallel run above which Mn.e applies
    "Mn.f": 0.6,        # Metal2 to Metal5 space next to very wide lines
    "Mn.f.width": 10.0, # Metal2 to Metal5 width above which Mn.f applies
    "Mn.f.run": 10.0,   # parallel run above which Mn.f applies
    "M3.a": 0.20,       # Metal3 width
    "M3.b": 0.21,       # Metal3 space
    "TM2.bR": 5.0,      # TopMetal2 space next to wide lines
    "TM2.bR.width": 5.0,  # TopMetal2 width above which TM2.bR applies
    "TM2.bR.run": 50.0, # parallel run above which TM2.bR applies
    "V1.a": 0.19,       # Via1 size
    "V1.b": 0.22,       # Via1 space
    "V1.c1": 0.05,      # Metal1 endcap enclosure of Via1
    "V2.a": 0.19,       # Via2 size
    "V2.b": 0.22,       # Via2 space
    "V2.c1": 0.05,      # Metal2 endcap enclosure of Via2
    "Mx.c1": 0.05,      # upper metal endcap enclosure of a via below
    "pSD.a": 0.31,      # pSD width
    "pSD.b": 0.31,      # pSD space
    "pSD.c": 0.18,      # pSD enclosure of P+Activ in NWell
    "pSD.c1": 0.03,     # pSD enclosure of P+Activ in PWell
    "pSD.d": 0.18,      # pSD space to N+Activ in PWell
    "pSD.i": 0.30,      # pSD enclosure of PFET gate
    "pSD.j": 0.30,      # pSD space to NFET gate
    "NW.a": 0.62,       # NWell width
    "NW.b1": 1.8,       # PWell width between NWells of different nets
    "NW.c": 0.31,       # NWell enclosure of P+Activ
    "NW.d": 0.31,       # NWell space to N+Activ
    "NW.e": 0.24,       # NWell enclosure of NWell tie
    "NW.f": 0.24,       # NWell space to substrate tie
    "Rppd.a": 0.5,      # rppd GatPoly width
    "LU.a": 20.0,       # P+Activ in NWell to an NWell tie
    "LU.b": 20.0,       # N+Activ in PWell to a substrate tie
    "LU.d": 6.0,        # NWell tie Activ beyond Cont
    "LU.d1": 6.0,       # substrate tie Activ beyond Cont
}

# cap_cmim densities of the typical corner, in F/m2 and F/m
CMIM_AREA = 1.5e-3
CMIM_PERIMETER = 40e-12

# Wiring capacitance of a Metal3 line, as the kit's Magic extraction rules give it:
# plate to the metal below or above in aF/um2, edge fringe onto it in aF/um, and the
# sidewall to a Metal3 neighbour as a coefficient in aF and an offset in um,
# which give coefficient / (space + offset) aF per um of run
METAL3_PLATE = {"Metal1": 23.122, "Metal5": 23.122}
METAL3_FRINGE = {"Metal1": 37.009, "Metal5": 24.785}
METAL3_SIDEWALL = (37.679, -0.045)


class KitError(RuntimeError):
    """A kit, library or PCell that this machine can't provide."""


def check_kit(name):
    """Refuse any kit but SG13G2."""
    if name != KIT:
        raise KitError(f"unknown kit {name!r}: dasher-quartz draws only for {KIT}")
    return name


def pdk_root():
    """The kit's folder from PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / KIT
    if not path.is_dir():
        raise KitError(f"{KIT} is not installed under {root}")
    return path


def layer(layout, name):
    """Index of a named kit layer in a layout."""
    if name not in LAYERS:
        raise KitError(f"no SG13G2 layer named {name!r}")
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def rule(name):
    """A design rule in um."""
    if name not in RULES:
        raise KitError(f"no rule named {name!r} in the kit module")
    return RULES[name]


def to_dbu(value_um):
    """Micrometres to database units, on the 5 nm grid."""
    units = round(value_um / DBU)
    return int(5 * round(units / 5))


def load_library():
    """Register the SG13_dev PCell library once."""
    library = db.Library.library_by_name(LIBRARY)
    if library is not None:
        return library

    # Import the kit's PCell code the way KLayout's autorun does
    python = pdk_root() / "libs.tech" / "klayout" / "python"
    for path in (python, python / "pycell4klayout-api" / "source" / "python"):
        if not path.is_dir():
            raise KitError(f"kit PCell code missing: {path}")
        if str(path) not in sys.path:
            sys.path.append(str(path))
    importlib.import_module("sg13g2_pycell_lib")

    library = db.Library.library_by_name(LIBRARY)
    if library is None:
        raise KitError(f"PCell library {LIBRARY} did not register")
    return library


def new_layout(kit=KIT):
    """An empty layout on the kit's technology."""
    check_kit(kit)
    load_library()
    layout = db.Layout()
    layout.dbu = DBU
    layout.technology_name = TECHNOLOGY
    return layout


def um(value):
    """A length as a PCell string, such as '2u'."""
    if not isinstance(value, (int, float)) or value != value or value <= 0:
        raise KitError(f"a length must be a positive number of um, not {value!r}")
    return f"{value:.4g}u"


def pcell(layout, name, **params):
    """Instantiate an SG13_dev PCell; every parameter is a string with its unit."""
    library = load_library()
    declaration = library.layout().pcell_declaration(name)
    if declaration is None:
        raise KitError(f"{LIBRARY} has no PCell named {name!r}")
    known = {p.name for p in declaration.get_parameters()}
    for key, value in params.items():
        if key not in known:
            raise KitError(f"PCell {name} has no parameter {key!r}")
        if not isinstance(value, str):
            raise KitError(f"PCell {name} parameter {key} must be a string such as '2u', not {value!r}")
    cell = layout.create_cell(name, LIBRARY, dict(params))
    if cell is None or cell.bbox().empty():
        raise KitError(f"PCell {name} with {params} drew nothing")
    return cell
