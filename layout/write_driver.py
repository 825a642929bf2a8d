import sys

from column import CELL_LEFT, RAIL, RBL_X, VDD_SPINE, VSS_SPINE, WBL_X, WBLB_X
from draw import Drawing, new_layout, write

# Coordinates are in nm, with the bottom edge on the column's top VSS rail.
NMOS_Y, PMOS_Y = 500, 2020
GATE_TRACK = 1710  # one Metal1 track between the rows, clear of every drain and source
VDD_RAIL = 3250
TOP = 3650

# Device origins, left to right: WBL stage, input inverter, buffer, WBLB stage.
WBL_STAGE, INPUT, BUFFER, WBLB_STAGE = 15, 1040, 2065, 3090

# The terminals of a single-finger PCell, relative to its origin.
LEFT, RIGHT, GATE = 150, 660, 405


def inverter(draw, x, nmos_width, pmos_width):
    draw.device("nmos", nmos_width, "0.13u", x, NMOS_Y)
    draw.device("pmos", pmos_width, "0.13u", x, PMOS_Y)
    nmos_top = NMOS_Y + int(float(nmos_width[:-1]) * 1000)
    draw.box("poly", x + GATE - 65, nmos_top, x + GATE + 65, PMOS_Y)
    return nmos_top


def source_straps(draw, x, nmos_top, pmos_top):
    draw.box("metal1", x - 80, RAIL, x + 80, NMOS_Y)
    draw.box("metal1", x - 80, pmos_top, x + 80, VDD_RAIL - RAIL)


def write_driver(layout):
    cell = layout.create_cell("write_driver")
    draw = Drawing(layout, cell)

    # DEVICES
    wbl_nmos_top = inverter(draw, WBL_STAGE, "0.9u", "0.6u")
    input_nmos_top = inverter(draw, INPUT, "0.3u", "0.45u")
    buffer_nmos_top = inverter(draw, BUFFER, "0.3u", "0.45u")
    wblb_nmos_top = inverter(draw, WBLB_STAGE, "0.9u", "0.6u")
    wide_pmos_top, narrow_pmos_top = PMOS_Y + 600, PMOS_Y + 450

    # The pull-ups' pSD runs to the left edge, where it meets the mirrored neighbour's, since the
    # gap between the two would be narrower than pSD.b allows.
    draw.box("psd", CELL_LEFT, PMOS_Y - 300, WBLB_STAGE + 810 + 180, wide_pmos_top + 300)
    draw.box("nwell", -305, GATE_TRACK, VDD_SPINE[1], TOP)  # overlaps the mirrored neighbours' wells

    # SUPPLIES
    source_straps(draw, WBL_STAGE + RIGHT, wbl_nmos_top, wide_pmos_top)
    source_straps(draw, INPUT + RIGHT, input_nmos_top, narrow_pmos_top)
    source_straps(draw, BUFFER + LEFT, buffer_nmos_top, narrow_pmos_top)
    source_straps(draw, WBLB_STAGE + RIGHT, wblb_nmos_top, wide_pmos_top)
    draw.box("metal1", VSS_SPINE[0], -RAIL, WBLB_STAGE + 810, RAIL)
    draw.box("metal1", 55, VDD_RAIL - RAIL, VDD_SPINE[1], VDD_RAIL + RAIL)
    draw.box("metal1", VSS_SPINE[0], -RAIL, VSS_SPINE[1], TOP)
    draw.box("metal1", VDD_SPINE[0], 0, VDD_SPINE[1], TOP)
    draw.tie(300, 3450, 0)
    draw.tie(300, 4000, VDD_RAIL, substrate=False)

    # WD to the input inverter, from a Metal2 pin at the top edge
    # The gate contact sits above the pull-up, so that WD stays short and crosses no other signal.
    x, y = INPUT + 190, narrow_pmos_top + 300
    draw.box("poly", INPUT + GATE - 65, narrow_pmos_top, INPUT + GATE + 65, y + 150)
    draw.poly_contact(x, y, pad_x=430, metal_x=400, metal_y=230)
    draw.via1(x, y, metal1=(400, 230))
    draw.box("metal2", x - 100, y, x + 100, TOP)

    # wd_n to the WBL stage and the buffer
    draw.box("metal1", INPUT + LEFT - 80, NMOS_Y, INPUT + LEFT + 80, narrow_pmos_top)
    draw.poly_contact(WBL_STAGE + 555, GATE_TRACK, metal_x=160, metal_y=260)
    draw.poly_contact(BUFFER + 255, GATE_TRACK, metal_x=160, metal_y=260)
    draw.box("metal1", WBL_STAGE + 475, GATE_TRACK - 80, BUFFER + 335, GATE_TRACK + 80)

    # wd_buf to the WBLB stage
    draw.box("metal1", BUFFER + RIGHT - 80, NMOS_Y, BUFFER + RIGHT + 80, narrow_pmos_top)
    draw.poly_contact(WBLB_STAGE + 255, GATE_TRACK, metal_x=160, metal_y=260)
    draw.box("metal1", BUFFER + RIGHT - 80, GATE_TRACK - 80, WBLB_STAGE + 335, GATE_TRACK + 80)

    # WBL, one strap from drain to drain
    x = WBL_STAGE + LEFT
    draw.box("metal1", x - 80, NMOS_Y, x + 80, wide_pmos_top)
    draw.via1(WBL_X, 950)
    draw.box("metal2", WBL_X - 100, 0, WBL_X + 100, 950)

    # WBLB
    # The drains are joined on Metal2, which leaves the gate track free for wd_buf under it. The
    # line turns along the bottom edge to the column's track and keeps 0.28 um off RBL's.
    x = WBLB_STAGE + LEFT
    draw.via1(x, 950)
    draw.via1(x, 2320)
    draw.box("metal2", x - 100, 0, x + 100, 2320)
    draw.box("metal2", WBLB_X - 100, 0, x + 100, 200)
    assert x + 100 + 210 <= RBL_X - 100

    # PORTS
    draw.label("metal2", "WD", INPUT + 190, TOP - 100)
    draw.label("metal2", "WBL", WBL_X, 100)
    draw.label("metal2", "WBLB", WBLB_X, 100)
    draw.label("metal1", "VDD", sum(VDD_SPINE) // 2, TOP // 2, half=80)
    draw.label("metal1", "VSS", sum(VSS_SPINE) // 2, TOP // 2, half=80)
    return cell


def main(path):
    layout = new_layout()
    write(layout, write_driver(layout), path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/write_driver.gds")
