"""SG13G2 layers, the few rule values the generators use, and PCell placement."""

import re

import klayout.db as db

KIT = "ihp-sg13g2"
TECHNOLOGY = "sg13g2"
PCELL_LIBRARY = "SG13_dev"
DBU_NM = 1
GRID_NM = 5

# layer name: (GDS layer, datatype)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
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
    "TopMetal2": (134, 0),
    "IND": (27, 0),
}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

# rule values in nm, keyed by the rule names of the SG13G2 layout rules
RULES = {
    "Act.a": 150,     # Activ width
    "Act.b": 210,     # Activ space
    "Gat.a": 130,     # GatPoly width
    "Gat.b": 180,     # GatPoly space
    "Gat.c": 180,     # GatPoly endcap over Activ
    "Gat.d": 70,      # GatPoly space to Activ
    "Cnt.a": 160,     # Cont size
    "Cnt.b": 180,     # Cont space
    "Cnt.c": 70,      # Activ enclosure of Cont
    "Cnt.d": 70,      # GatPoly enclosure of Cont
    "Cnt.e": 140,     # Cont on GatPoly space to Activ
    "Cnt.f": 110,     # Cont on Activ space to GatPoly
    "pSD.c": 180,     # pSD enclosure of P+Activ in NWell
    "pSD.c1": 30,     # pSD enclosure of P+Activ in PWell
    "pSD.d": 180,     # pSD space to N+Activ in PWell
    "pSD.i": 300,     # pSD enclosure of PFET gate
    "pSD.j": 300,     # pSD space to NFET gate
    "NW.a": 620,      # NWell width
    "NW.b": 620,      # NWell space
    "NW.c": 310,      # NWell enclosure of P+Activ
    "NW.d": 310,      # NWell space to N+Activ
    "NW.e": 240,      # NWell enclosure of NWell tie
    "NW.f": 240,      # NWell space to substrate tie
    "M1.a": 160,
    "M1.b": 180,
    "M1.c1": 50,      # Metal1 endcap enclosure of Cont
    "M1.d": 90000,    # Metal1 area, nm2
    "M1.e": 220,      # Metal1 space beside a line wider than M1.e_w over a run above M1.e_cr
    "M1.e_w": 300,
    "M1.e_cr": 1000,
    "M1.f": 600,      # the same for lines wider than 10 um over a run above 10 um
    "M1.f_w": 10000,
    "M1.f_cr": 10000,
    "Mx.a": 200,      # Metal2 to Metal5 width
    "Mx.b": 210,      # Metal2 to Metal5 space
    "Mx.d": 144000,   # Metal2 to Metal5 area, nm2
    "Mx.e": 240,      # Metal2 to Metal5 space beside a line wider than Mx.e_w over a run above Mx.e_cr
    "Mx.e_w": 390,
    "Mx.e_cr": 1000,
    "Mx.f": 600,
    "Mx.f_w": 10000,
    "Mx.f_cr": 10000,
    "TM2.bR": 5000,   # TopMetal2 space beside a line wider than 5 um over a run above 50 um
    "TM2.bR_w": 5000,
    "TM2.bR_cr": 50000,
    "V1.a": 190,      # Via1 to Via4 size
    "V1.b": 220,      # Via1 to Via4 space
    "V1.c1": 50,      # metal endcap enclosure of a via, below and above
    "LU.b": 20000,    # N+Activ in PWell to a substrate tie
}

MAX_FINGER_NM = 10000

# smallest values the PCells accept, in nm
MINIMUM = {
    "nmos": {"w": 150, "l": 130},
    "pmos": {"w": 150, "l": 130},
    "ptap1": {"w": 300, "l": 300},
    "ntap1": {"w": 1000, "l": 1000},  # the PCell draws nBuLay, rule NBL.a
    "rppd": {"w": 500, "l": 500},
}

LENGTH_PARAMETERS = {"w", "l", "ps"}


class KitError(Exception):
    pass


def require_kit(name):
    if name != KIT:
        raise KitError(f"kit {name!r} is not served here: bostart draws for {KIT} only")


def layer(layout, name):
    if name not in LAYERS:
        raise KitError(f"no layer {name!r} in {KIT}")
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


_LENGTH = re.compile(r"^\s*([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*([munp]?)\s*$")
_SCALE_NM = {"m": 1e6, "u": 1e3, "n": 1.0, "p": 1e-3}


def to_nm(text):
    """'2u' -> 2000, '500n' -> 500; a plain number is in metres."""
    if not isinstance(text, str):
        raise KitError(f"PCell length {text!r} must be a string such as '2u'")
    match = _LENGTH.match(text)
    if not match:
        raise KitError(f"PCell length {text!r} is not a number with a unit such as '2u'")
    value, unit = match.groups()
    nm = float(value) * (_SCALE_NM[unit] if unit else 1e9)
    rounded = round(nm)
    if abs(nm - rounded) > 1e-6:
        raise KitError(f"PCell length {text!r} is not on the {GRID_NM} nm grid")
    return rounded


def um(nm):
    """1500 -> '1.5u', the form the PCells take."""
    text = f"{nm / 1000:.3f}".rstrip("0").rstrip(".")
    return text + "u"


def check_parameters(name, params):
    if name not in MINIMUM:
        raise KitError(f"no PCell {name!r} in {PCELL_LIBRARY} that bostart places")
    for key, value in params.items():
        if not isinstance(value, str):
            raise KitError(f"{name} parameter {key}={value!r} must be a string such as '2u'")
    lengths = {}
    for key in LENGTH_PARAMETERS & params.keys():
        nm = to_nm(params[key])
        if nm % GRID_NM:
            raise KitError(f"{name} {key}={params[key]} is off the {GRID_NM} nm grid")
        lengths[key] = nm
    for key, least in MINIMUM[name].items():
        if key in lengths and lengths[key] < least:
            raise KitError(f"{name} {key}={params[key]} is under the kit's minimum of {um(least)}")
    if name in ("nmos", "pmos"):
        fingers = params.get("ng", "1")
        if not fingers.isdigit() or int(fingers) < 1:
            raise KitError(f"{name} ng={fingers!r} must be a whole number of at least 1")
        width = lengths.get("w", MINIMUM[name]["w"])
        finger = width / int(fingers)
        if finger > MAX_FINGER_NM:
            raise KitError(
                f"{name} finger of {finger / 1000:g} um (w={params['w']}, ng={fingers}) is wider "
                f"than {MAX_FINGER_NM // 1000} um; the model mis-predicts wide single fingers")
        if finger < MINIMUM[name]["w"] or finger % GRID_NM:
            raise KitError(f"{name} finger of {finger:g} nm (w={params['w']}, ng={fingers}) "
                           f"is under {MINIMUM[name]['w']} nm or off the {GRID_NM} nm grid")
    return lengths


def require_library(layout):
    if db.Library.library_by_name(PCELL_LIBRARY) is None:
        raise KitError(f"PCell library {PCELL_LIBRARY} is not loaded: run under 'klayout -zz -r' with "
                       f"KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout")
    if layout.technology_name != TECHNOLOGY:
        raise KitError(f"layout technology is {layout.technology_name!r}, not {TECHNOLOGY!r}")


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU_NM / 1000
    layout.technology_name = TECHNOLOGY
    return layout


def pcell(layout, name, **params):
    """The variant of an SG13_dev PCell with these parameters, as a cell of layout."""
    check_parameters(name, params)
    require_library(layout)
    cell = layout.create_cell(name, PCELL_LIBRARY, params)
    if cell is None:
        raise KitError(f"{PCELL_LIBRARY} gave no cell for {name} {params}")
    return cell


def place(parent, child, x=0, y=0, mirror_x=False):
    """Instance of child in parent with its origin at (x, y) nm; mirror_x flips it about the x axis."""
    transform = db.Trans(db.Trans.M0 if mirror_x else db.Trans.R0, db.Vector(x, y))
    return parent.insert(db.CellInstArray(child.cell_index(), transform))
