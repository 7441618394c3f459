# SG13G2 PCell library for the layout scripts
import os
import sys
import tempfile

import klayout.db as db

KLAYOUT_TECH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")


def open_library(build_dir):
    """Register SG13_dev and return a new layout at 1 nm."""
    # The PCell import writes and deletes *_pre.py files in the temp folder: keep them private.
    private = os.path.join(build_dir, "pcell_tmp")
    os.makedirs(private, exist_ok=True)
    tempfile.tempdir = private
    for path in (os.path.join(KLAYOUT_TECH, "python"),
                 os.path.join(KLAYOUT_TECH, "python", "pycell4klayout-api", "source", "python")):
        if path not in sys.path:
            sys.path.insert(0, path)
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout
