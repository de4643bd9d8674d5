import atexit
import os
import shutil
import sys
import tempfile

import klayout.db as db

_klayout = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout")
sys.path[:0] = [os.path.join(_klayout, "python"),
                os.path.join(_klayout, "python/pycell4klayout-api/source/python")]
# the kit's PCell library writes each preprocessed device module to the temp folder under a fixed
# name and removes it after loading, so two scripts loading it at once remove each other's files;
# each script loads it through a temp folder of its own
tempfile.tempdir = tempfile.mkdtemp(prefix="sg13g2-pycells-")
atexit.register(shutil.rmtree, tempfile.tempdir, True)
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

# gds layer and datatype
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "NWell": (31, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "MIM": (36, 0), "Vmim": (129, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "Metal1.pin": (8, 2), "Metal2.pin": (10, 2), "Metal3.pin": (30, 2), "Metal4.pin": (50, 2),
    "Metal1.text": (8, 25), "Metal2.text": (10, 25), "Metal3.text": (30, 25), "Metal4.text": (50, 25),
}


def new_layout():
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    return layout


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def device(layout, kind, **params):
    """a kit PCell from SG13_dev, sizes as the kit's strings ('2u'); counts may stay integers"""
    return layout.create_cell(kind, "SG13_dev", {key: value if isinstance(value, (int, str)) else str(value)
                                                 for key, value in params.items()})


def place(parent, child, x, y, rotation=0, mirror=False):
    """place at (x, y) in um"""
    trans = db.DCplxTrans(1.0, rotation, mirror, x, y)
    parent.insert(db.DCellInstArray(child.cell_index(), trans))


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(cell.layout(), name)).insert(db.DBox(x1, y1, x2, y2))


def pin(cell, metal, net, x1, y1, x2, y2):
    """a port: drawn metal, its pin shape and its text, all in the top cell"""
    rect(cell, metal, x1, y1, x2, y2)
    rect(cell, metal + ".pin", x1, y1, x2, y2)
    text = db.DText(net, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2))
    cell.shapes(layer(cell.layout(), metal + ".text")).insert(text)
