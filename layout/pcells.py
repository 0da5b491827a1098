# =============================================================================
# pcells.py    kit PCells of the preamp core, written to GDS
# =============================================================================
"""Run with the klayout Python ($PYTHON_EXE): python pcells.py OUT.gds

Writes one static cell for each device variant that layout/preamp.py places.
The kit's PCells are made one at a time, in this process only.
"""
import os
import sys

# ---------------------------------------------------------------- variants
# (kit cell, w, l, ng); cmim and rhigh take w and l only
VARIANTS = [
    ("pmosHV", "1000u", "0.6u", 20),   # one of three segments of the input pair
    ("pmosHV", "150u", "2u", 6),
    ("pmosHV", "120u", "2u", 3),
    ("pmosHV", "80u", "2u", 2),
    ("pmosHV", "10u", "2u", 1),
    ("pmosHV", "2.5u", "2u", 1),
    ("pmosHV", "2u", "2.5u", 1),
    ("pmosHV", "0.5u", "10u", 1),
    ("pmosHV", "2u", "0.4u", 1),
    ("nmosHV", "90u", "4u", 4),
    ("nmosHV", "40u", "1u", 1),
    ("nmosHV", "100u", "0.5u", 10),
    ("nmosHV", "50u", "4u", 2),
    ("nmosHV", "10u", "4u", 1),
    ("nmosHV", "2.5u", "4u", 1),
    ("nmosHV", "1u", "6u", 1),
    ("nmosHV", "100u", "4u", 1),
    ("nmosHV", "100u", "4u", 4),
    ("nmosHV", "0.5u", "128u", 1),
    ("nmosHV", "0.5u", "8u", 1),
    ("nmosHV", "0.5u", "120u", 1),
    ("nmosHV", "0.5u", "0.45u", 1),
    ("nmosHV", "10u", "0.45u", 1),
    ("nmosHV", "20u", "0.45u", 2),
    ("nmosHV", "5u", "0.45u", 1),
    ("nmosHV", "1u", "0.45u", 1),
    ("rhigh", "1u", "68u", 1),
    ("cmim", "8.165u", "8.165u", 1),
    ("cmim", "16.3u", "16.3u", 1),
    ("cmim", "25.8u", "25.8u", 1),
    ("cmim", "36.5u", "36.5u", 1),
    ("cmim", "51.6u", "51.6u", 1),
    ("cmim", "63.2u", "63.2u", 1),
]

# Texts, pin shapes, heat markers and the substrate-cut marker are dropped:
# Magic reads 40/0 inside a PMOS as a cut in the substrate.
DROPPED = {(63, 0), (51, 0), (52, 0), (40, 0)}


def variant_name(kind, w, l, ng):
    text = f"{kind}_w{w}_l{l}_ng{ng}" if kind not in ("cmim", "rhigh") else f"{kind}_w{w}_l{l}"
    return text.replace(".", "p").replace("u", "")


def main(out):
    root = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
    sys.path[:0] = [root, os.path.join(root, "pycell4klayout-api", "source", "python")]
    import klayout.db as db
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    layout = db.Layout()
    layout.dbu = 0.001
    for kind, w, l, ng in VARIANTS:
        params = {"w": w, "l": l, "ng": str(ng)}
        if kind == "cmim":
            params = {"w": w, "l": l}
        elif kind == "rhigh":
            params = {"w": w, "l": l, "b": "0"}
        made = layout.create_cell(kind, "SG13_dev", params)
        if made is None or made.bbox().empty():
            sys.exit(f"pcells: the kit gave no {kind} for {params}")
        cell = layout.create_cell(variant_name(kind, w, l, ng))
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            if info.datatype == 2 or (info.layer, info.datatype) in DROPPED:
                continue
            region = db.Region(made.begin_shapes_rec(index))
            cell.shapes(index).insert(region.merged())
    keep = {variant_name(*entry) for entry in VARIANTS}
    for index in [cell.cell_index() for cell in layout.each_cell() if cell.name not in keep]:
        if layout.is_valid_cell_index(index):
            layout.delete_cell(index)
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    layout.write(out)
    print(f"pcells: {len(keep)} variants in {out}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: pcells.py OUT.gds")
    main(sys.argv[1])
