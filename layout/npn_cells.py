# ---------------------------------------------------------------------------
# layout/npn_cells.py  npn13G2 cells with Nx > 1 from the kit's PCell
# ---------------------------------------------------------------------------
# The kit's GDS holds npn13G2 with Nx = 1 only. Its KLayout PCell (library
# SG13_dev) draws the others; each is written to OUT/npn13G2_xN.gds with its
# top cell renamed npn13G2_xN, since the PCell calls it npn13G2 too and the
# names would clash in Magic.
#
#     $PYTHON_EXE layout/npn_cells.py OUT N [N ...]

import os
import shutil
import sys
import tempfile

# The PCell library preprocesses its modules into files named after them in
# the temporary directory and deletes them again, so two builds at once (the
# faults of a sign-off run) delete each other's files: each run gets its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="npn_cells_")

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2",
                   "libs.tech", "klayout", "python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev


def main(folder, counts):
    os.makedirs(folder, exist_ok=True)
    for count in counts:
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell("top")
        device = layout.create_cell("npn13G2", "SG13_dev", {"Nx": count})
        if device is None:
            raise SystemExit("error: the kit's PCell library SG13_dev gave no npn13G2")
        top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
        top.flatten(True)
        top.name = f"npn13G2_x{count}"
        if top.bbox().empty():
            raise SystemExit(f"error: npn13G2 with Nx = {count} came out empty")
        layout.write(os.path.join(folder, f"{top.name}.gds"))
        print(f"{top.name}: {top.dbbox()}")


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit("usage: layout/npn_cells.py OUT N [N ...]")
    try:
        main(sys.argv[1], [int(arg) for arg in sys.argv[2:]])
    finally:
        shutil.rmtree(tempfile.tempdir, ignore_errors=True)
