import itertools
import sys

import klayout.db as db

from column import CELL_HEIGHT, CELL_LEFT, RAIL, ROWS, RWL_TRACK, VSS_SPINE, WWL_TRACK
from draw import Drawing, new_layout, write

# Coordinates are in nm. A cell's own frame has its VSS rail at y = 0 and its VDD rail at CELL_HEIGHT.
M2_PITCH = 420
PRE_PITCH, EN_GAP = 630, 1400  # wide, since neighbouring tracks put most of the load on WEN_R and WEN_W
PA_LINE, PB_LINE, EN_LINE = 860, 1280, 1700  # Metal3 inputs of a word-line driver, clear of both word lines
NWELL_BOTTOM = 1510


def place(draw, kind, width, x, y, rotation=0, fingers=1):
    """A PCell device with its origin at (x, y)."""
    draw.device(kind, width, "0.13u", x, y, rotation=rotation, fingers=fingers)


def stub(draw, x, y_from, y_to, width=200, metal1=(210, 290)):
    """Via1 at y_from, a Metal2 run and via2 at y_to, at least the minimum Metal2 area long."""
    low, high = min(y_from, y_to) - 145, max(y_from, y_to) + 145
    if (high - low) * width < 144000:
        high = low + -(-144000 // width)
    draw.via1(x, y_from, metal1=metal1)
    draw.box("metal2", x - width // 2, low, x + width // 2, high)
    draw.via2(x, y_to)


# WORD-LINE DRIVER
def wl_driver(layout):
    """One wl_driver, the predecoded lines arriving from x < 0 on Metal3 and WL leaving on Metal2."""
    cell = layout.create_cell("wl_driver")
    draw = Drawing(layout, cell)
    stack, chain, inverter = 400, 370, 2900

    # NAND3 pull-down, VSS PA mid0 PB mid1 EN nand, sharing diffusions
    for index in range(3):
        place(draw, "nmos", "0.9u", stack + 510 * index, 300)
    draw.box("metal1", stack + 70, 0, stack + 230, 1200)

    # NAND3 pull-ups, VDD PA nand PB VDD EN nand
    # The 0.15 um devices sit 150 nm up so that their shared contact lands on the 0.6 um device's.
    place(draw, "pmos", "0.15u", chain, 1990)
    place(draw, "pmos", "0.15u", chain + 570, 1990)
    place(draw, "pmos", "0.6u", chain + 1140, 1840)
    draw.box("metal1", chain + 70, 2010, chain + 230, CELL_HEIGHT)
    draw.box("metal1", chain + 1210, 1840, chain + 1370, CELL_HEIGHT)

    # gates and their inputs, Metal3 from the predecoded tracks
    pads = (stack + 405, stack + 945, stack + 1470)
    draw.box("poly", stack + 340, 1330, stack + 470, 1930)
    draw.box("poly", stack + 850, 1330, stack + 980, 1540)
    draw.box("poly", stack + 910, 1540, stack + 1040, 1930)
    draw.box("poly", stack + 1360, 1330, stack + 1490, 1540)
    draw.box("poly", stack + 1450, 1540, stack + 1580, 1700)
    # The pads' Metal1 is set off to the left to clear the 0.6 um device's drain.
    for gate, line, width, via, metal in zip(pads, (PA_LINE, PB_LINE, EN_LINE), (200, 300, 300), (780, 1300, 1830), (590, 1110, 1640)):
        draw.poly_contact(gate, 1525, metal_x=160, metal_y=160)
        draw.box("metal1", metal, 1395, metal + 340, 1660)
        stub(draw, via, 1540, line, width, metal1=(210, 210))
        draw.box("metal3", 0, line - 100, via + 145, line + 100)

    # nand to the inverter gate
    down = stack + 1950
    draw.box("metal1", stack + 1600, 985, inverter - 170, 1195)
    draw.box("metal1", chain + 615, 2010, chain + 825, 2450)  # drain of the 0.15 um pair, widened to the minimum Metal1 area
    draw.via1(chain + 720, 2250)
    draw.via1(chain + 1800, 2250)
    draw.box("metal2", chain + 620, 2150, down + 100, 2350)
    draw.box("metal2", down - 100, 945, down + 100, 2350)
    draw.via1(down, 1090, metal1=(290, 210))

    # word-line inverter, both devices turned so that their width runs along the row
    # The pull-down's source meets the mirrored row's on the VSS line, and the pull-up's top
    # source meets it on the VDD line, since a gap there would not leave room for both devices.
    place(draw, "nmos", "1.2u", inverter + 1200, -150, rotation=1)
    place(draw, "pmos", "2.4u", inverter + 1200, 1650, rotation=1, fingers=2)
    draw.box("poly", inverter - 310, 190, inverter - 150, 2630)
    draw.poly_contact(inverter - 300, 1090, metal_x=260, metal_y=210)
    draw.box("metal1", inverter + 1200, 1720, inverter + 1560, 1880)
    draw.box("metal1", inverter + 1400, 1720, inverter + 1560, CELL_HEIGHT)
    draw.via1(inverter + 600, 510)
    draw.via1(inverter + 600, 2310)
    draw.box("metal2", inverter + 500, 305, inverter + 700, 2455)

    draw.box("nwell", 0, NWELL_BOTTOM, inverter + 1510, CELL_HEIGHT)
    draw.box("nwell", inverter - 310, 1190, inverter + 1510, CELL_HEIGHT)
    draw.box("psd", chain - 180, 1520, inverter + 1500, CELL_HEIGHT)
    return cell


WL_X = 3500  # the driver's Metal2 word line
DRIVER_WIDTH = 4460  # to the far side of the VDD strap


# PREDECODER
def inverter(draw, x, pmos_width):
    """Gate pad at (x + 405, PAD), output on Metal1 at x + 690..850."""
    place(draw, "nmos", "0.3u", x, 300)
    place(draw, "pmos", pmos_width, x, 1790)
    top = 1790 + int(float(pmos_width[:-1]) * 1000)
    draw.box("poly", x + 340, 730, x + 470, 1650)
    draw.poly_contact(x + 405, PAD)
    draw.box("metal1", x + 70, 0, x + 230, 600)
    draw.box("metal1", x + 70, 1790, x + 230, CELL_HEIGHT)
    draw.box("metal1", x + 690, 300, x + 850, top)
    return x + 770


def pad_via(draw, x, gate):
    """Via1 on a gate pad, its Metal1 reaching from the contact to the via."""
    left, right = min(x, gate) - 105, max(x + 105, gate + 80)
    draw.box("metal1", left, PAD - 175, right, PAD + 145)
    draw.via1(x, PAD)


def nand2(draw, x):
    """Pull-down VSS, B, stack, A, out_n. Pads B at x + 405 and A at x + 915, out_n on Metal1 at x + 1200..1360."""
    place(draw, "nmos", "0.3u", x, 300)
    place(draw, "nmos", "0.3u", x + 510, 300)
    place(draw, "pmos", "0.3u", x, 1790)
    place(draw, "pmos", "0.3u", x + 510, 1790)
    for gate in (x + 405, x + 915):
        draw.box("poly", gate - 65, 730, gate + 65, 1650)
        draw.poly_contact(gate, PAD)
    draw.box("metal1", x + 70, 0, x + 230, 600)
    draw.box("metal1", x + 500, 280, x + 820, 600)  # stack node, widened to the minimum Metal1 area
    draw.box("metal1", x + 70, 1790, x + 230, CELL_HEIGHT)
    draw.box("metal1", x + 1090, 1790, x + 1250, CELL_HEIGHT)
    draw.box("metal1", x + 580, 1425, x + 740, 1790)
    draw.box("metal1", x + 580, 1425, x + 1360, 1585)
    draw.box("metal1", x + 1090, 300, x + 1360, 600)
    draw.box("metal1", x + 1200, 300, x + 1360, 1585)


BUS = {"hi_n": 250, "lo_n": 1750, "hi_buf": 2170, "lo_buf": 2590}
INVERTER, NAND, SLOT, TIES = 1020, 1530, 280, 950
PAD = 1100  # gate pads of the predecoder
PREDECODER_WIDTH = TIES + 4 * INVERTER + 4 * (NAND + INVERTER + SLOT) - SLOT


def predecoder(layout):
    """One row_predecoder in a row. Returns the cell, its input pads and its four output columns."""
    cell = layout.create_cell("row_predecoder")
    draw = Drawing(layout, cell)
    taps = {name: [] for name in BUS}

    # input buffers
    x = TIES
    pads = []
    for name in ("hi", "lo"):
        pad = x + 300
        pads.append(pad)
        pad_via(draw, pad, x + 405)
        draw.box("metal2", pad - 100, PAD - 145, pad + 100, PAD + 575)
        taps[f"{name}_n"].append(inverter(draw, x, "0.45u"))
        taps[f"{name}_buf"].append(inverter(draw, x + INVERTER, "0.45u"))
        draw.box("metal1", x + 690, PAD - 80, x + INVERTER + 485, PAD + 80)
        x += 2 * INVERTER
    for name in ("hi_n", "hi_buf", "lo_n", "lo_buf"):
        draw.box("metal1", taps[name][0] - 105, PAD - 145, taps[name][0] + 105, PAD + 145)

    # NAND2 and output inverter of each output
    outputs = []
    for index, (high, low) in enumerate((("hi_n", "lo_n"), ("hi_n", "lo_buf"), ("hi_buf", "lo_n"), ("hi_buf", "lo_buf"))):
        nand2(draw, x)
        pad_via(draw, x + 300, x + 405)
        pad_via(draw, x + 915, x + 915)
        taps[low].append(x + 300)
        taps[high].append(x + 915)
        out = inverter(draw, x + NAND, "0.6u")
        draw.box("metal1", x + 1200, PAD - 80, x + NAND + 485, PAD + 80)
        draw.box("metal1", x + 915 - 105, PAD - 285, x + 915 + 105, PAD + 145)  # pad A, stretched to the minimum Metal1 area
        draw.box("metal1", out - 105, PAD - 145, out + 105, PAD + 145)
        draw.via1(out, PAD)
        outputs.append(out)
        x += NAND + INVERTER + SLOT

    # buses on Metal3
    for name, y in BUS.items():
        for tap in taps[name]:
            stub(draw, tap, PAD, y)
        draw.box("metal3", min(taps[name]) - 145, y - 100, max(taps[name]) + 145, y + 100)

    # well and one pSD over every pull-up
    # The row has no substrate tie of its own, since the strip's nearest are within 10 um.
    x -= SLOT
    draw.box("nwell", 0, NWELL_BOTTOM, x, CELL_HEIGHT + 1340)
    draw.box("psd", TIES - 180, 1490, x, CELL_HEIGHT)
    return cell, tuple(pads), outputs


# STRIP
def row_y(row, y):
    """A row's own y in the strip, odd rows mirrored."""
    return (row + 1) * CELL_HEIGHT - y if row % 2 else row * CELL_HEIGHT + y


def row_decoder(layout):
    cell = layout.create_cell("row_decoder")
    draw = Drawing(layout, cell)
    driver = wl_driver(layout)
    top = ROWS * CELL_HEIGHT

    # columns of the strip, right to left: WWL driver, tracks, RWL driver
    # The read driver is the far one, so that no word line passes beside its EN line, which would
    # add about 9 fF to WEN_R.
    write_x = VSS_SPINE[0] - 320 - 4410  # the near driver's well 0.62 um off the bit cell's
    track_right = write_x
    tracks = ["WEN_R"] + [f"pre_low{k}" for k in range(4)] + [f"pre_high{k}" for k in range(4)] + ["WEN_W"]
    offsets = [0] + [EN_GAP + PRE_PITCH * k for k in range(8)] + [2 * EN_GAP + 7 * PRE_PITCH]
    track_left = track_right - 600 - offsets[-1]
    track_x = {name: track_left + 300 + offset for name, offset in zip(tracks, offsets)}
    track_top = {name: 0 for name in tracks}
    read_x = track_left
    left = read_x - DRIVER_WIDTH

    for row in range(ROWS):
        mirror = row % 2
        base = (row + 1) * CELL_HEIGHT if mirror else row * CELL_HEIGHT
        draw.instance(driver, write_x, base, rotation=0, mirror=bool(mirror))
        # The read driver is the write driver mirrored in x.
        draw.cell.insert(db.CellInstArray(driver.cell_index(), db.Trans(db.Trans.R180 if mirror else db.Trans.M90, read_x, base)))

        # word lines into the column
        for name, track, x in (("WWL", WWL_TRACK, write_x + WL_X), ("RWL", RWL_TRACK, read_x - WL_X)):
            y = row_y(row, track)
            draw.via2(x, y)
            draw.box("metal3", x - 145, y - 100, CELL_LEFT, y + 100)
            draw.label("metal3", f"{name}{row}", CELL_LEFT - 100, y)

        # inputs across the tracks, on Metal4 to keep them off RWL and the Metal2 tracks
        for line in (PA_LINE, PB_LINE):
            y = row_y(row, line)
            draw.box("metal4", track_left - 490, y - 100, track_right + 490, y + 100)
            draw.via3(track_left - 300, y, metal3=None, metal4=None)
            draw.via3(track_right + 300, y, metal3=None, metal4=None)
        y = row_y(row, EN_LINE)
        draw.box("metal3", track_left, y - 100, track_x["WEN_R"] + 145, y + 100)
        draw.box("metal3", track_x["WEN_W"] - 145, y - 100, track_right, y + 100)
        for name, line in ((f"pre_low{row % 4}", PA_LINE), (f"pre_high{row // 4}", PB_LINE), ("WEN_W", EN_LINE), ("WEN_R", EN_LINE)):
            draw.via2(track_x[name], row_y(row, line))
            if line != EN_LINE:
                draw.via3(track_x[name], row_y(row, line), metal3=(720, 200), metal4=None)
            track_top[name] = max(track_top[name], row_y(row, line) + 145)

        # well between the tracks
        draw.box("nwell", track_left, row_y(row, NWELL_BOTTOM), track_right, row_y(row, CELL_HEIGHT))

    # ties under the rails between the tracks
    for k in range(ROWS + 1):
        y = k * CELL_HEIGHT
        draw.tie(track_left + 200, track_right - 200, y, substrate=k % 2 == 0)

    # PREDECODERS
    row_cell, pads, outputs = predecoder(layout)
    channel = 3600
    low_x = VSS_SPINE[0] - 500 - PREDECODER_WIDTH - M2_PITCH
    high_x = low_x + M2_PITCH
    foot = -channel - 2 * CELL_HEIGHT
    # The low predecoder is mirrored so that its outputs leave upwards, and the high one's pass
    # through the gaps left beside the low one's output inverters.
    draw.cell.insert(db.CellInstArray(row_cell.cell_index(), db.Trans(db.Trans.M0, low_x, -channel)))
    draw.instance(row_cell, high_x, foot)
    draw.tie(low_x + 250, low_x + TIES - 250, -channel - CELL_HEIGHT, substrate=False)
    for name, x in zip(("A1", "A0"), pads):
        draw.label("metal2", name, low_x + x, -channel - 1300)
    for name, x in zip(("A3", "A2"), pads):
        draw.label("metal2", name, high_x + x, foot + 1300)

    # channel from the predecoder outputs to the tracks
    columns = {f"pre_low{k}": (low_x + x, -channel - PAD) for k, x in enumerate(outputs)}
    columns |= {f"pre_high{k}": (high_x + x, foot + PAD) for k, x in enumerate(outputs)}
    nets = sorted(columns)
    lines = [-400 - M2_PITCH * k for k in range(len(nets))]

    def clash(order):
        level = dict(zip(order, lines))
        bottom = {name: level.get(name, -600 + 145) for name in tracks}
        for net, other in itertools.product(tracks, nets):
            if net != other and abs(track_x[net] - columns[other][0]) < 410 and bottom[net] - level[other] < 500:
                return True
        return False

    order = next(order for order in itertools.permutations(nets) if not clash(order))
    for net, y in zip(order, lines):
        x, start = columns[net]
        draw.box("metal2", x - 100, start, x + 100, y + 145)
        draw.box("metal2", track_x[net] - 100, y - 145, track_x[net] + 100, track_top[net])
        low, high = min(x, track_x[net]), max(x, track_x[net])
        if high - low < 2 * M2_PITCH:
            draw.box("metal2", low - 100, y - 145, high + 100, y + 145)
            continue
        draw.via2(x, y)
        draw.via2(track_x[net], y)
        draw.box("metal3", low - 145, y - 100, high + 145, y + 100)
    for name in ("WEN_W", "WEN_R"):
        draw.box("metal2", track_x[name] - 100, -600, track_x[name] + 100, track_top[name])
        draw.label("metal2", name, track_x[name], -400)

    # SUPPLIES
    # VSS comes in from the column's spine on the right, VDD from a spine on the left, each rail
    # stopping short of the other's spine.
    left = min(left, low_x)
    vdd_spine = (left, left + 160)
    rails = [k * CELL_HEIGHT for k in range(ROWS + 1)] + [-channel, -channel - CELL_HEIGHT, foot]
    for y in rails:
        vss = (y // CELL_HEIGHT) % 2 == 0 if y >= 0 else y != -channel - CELL_HEIGHT
        if vss:
            start = vdd_spine[1] + 180 if y < 0 else read_x - DRIVER_WIDTH + 340
            draw.box("metal1", start, y - RAIL, VSS_SPINE[1], y + RAIL)
        else:
            draw.box("metal1", vdd_spine[0], y - RAIL, VSS_SPINE[0] - 180, y + RAIL)
    draw.box("metal1", VSS_SPINE[0], foot - RAIL, VSS_SPINE[1], top + RAIL)
    draw.box("metal1", vdd_spine[0], -channel - CELL_HEIGHT - RAIL, vdd_spine[1], top - CELL_HEIGHT + RAIL)
    draw.label("metal1", "VSS", sum(VSS_SPINE) // 2, top // 2, half=80)
    draw.label("metal1", "VDD", sum(vdd_spine) // 2, top // 2, half=80)
    return cell


def main(path):
    layout = new_layout()
    write(layout, row_decoder(layout), path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/row_decoder.gds")
