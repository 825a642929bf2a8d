import sys

import klayout.db as db

from draw import LAYERS, Drawing, new_layout, write

# Coordinates are in nm. A row has its NMOS along the VSS rail at y=0 and its PMOS hanging from the
# VDD rail, with the gate contacts between them. Every net leaves its devices on Metal2 at an x of
# its own and runs on a Metal3 track above. The timer's two rows share the VSS rail and meet on Metal4.
VSS_Y, VDD_Y = 0, 5300
RAIL = 150
N_BOTTOM = 600
P_TOP = 4500
N_CONTACT, P_CONTACT = 2150, 2650  # gate contacts of the NMOS and of the PMOS, or of both when joined
TRACK_BOTTOM, TRACK_PITCH = 2600, 630
METAL2_PITCH = 510
SITE_MARGIN = 360  # from the last Metal2 column of a site to the first terminal of the next
RAILS = ("VDD", "VSS")
LOWER_OFFSET = 7000  # x of the lower row, which hangs mirrored from the shared VSS rail
WORD_LINE_HALF = 805  # of the dummy read word line
KEEP_CLEAR = 1300  # of the widened dummy word line, either side of an RBL_REP riser
DUMMY_EN_REACH = 32500  # of the dummy enable track, so that its wire carries what the 34 fF estimate left for wire
DUMMY_GATE_REACH = 28000  # of DUMMY_EN_B, so that it carries as much wire as READ_B


# DEVICES
def shape(drawing, kind, width, length, fingers=1):
    """Terminal x, finger poly spans, and activ height of one kit PCell, read from the PCell itself."""
    layout = drawing.layout
    key = (kind, width, length, fingers)
    if key not in drawing.devices:
        drawing.devices[key] = layout.create_cell(kind, "SG13_dev", {"w": width, "l": length, "ng": str(fingers)})
    cell = drawing.devices[key]

    def boxes(layer):
        return [item.bbox() for item in cell.shapes(layout.layer(*LAYERS[layer])).each()]

    terminals = sorted({(box.left + box.right) // 2 for box in boxes("cont")})
    fingers_x = sorted({(box.left, box.right) for box in boxes("poly")})
    poly_bottom = min(box.bottom for box in boxes("poly"))
    poly_top = max(box.top for box in boxes("poly"))
    activ = db.Box()
    for box in boxes("activ"):
        activ += box
    return {"terminals": terminals, "fingers": fingers_x, "poly": (poly_bottom, poly_top), "activ": activ}


def device(width, length, nets, gate, fingers=1):
    return {"w": width, "l": length, "nets": nets, "gate": gate, "fingers": fingers}


def inverter(a, y, wn="0.3u", wp="0.45u", length="0.13u"):
    return [{"n": device(wn, length, ["VSS", y], a), "p": device(wp, length, ["VDD", y], a)}]


def nand2(a, b, y, mid, width="0.45u"):
    return [
        {"n": device(width, "0.13u", [y, mid], a), "p": device(width, "0.13u", [y, "VDD"], a)},
        {"n": device(width, "0.13u", [mid, "VSS"], b), "p": device(width, "0.13u", [y, "VDD"], b)},
    ]


def nor2(a, b, y, mid, wn="0.3u", wp="0.6u"):
    return [
        {"n": device(wn, "0.13u", ["VSS", y], a), "p": device(wp, "0.13u", ["VDD", mid], a)},
        {"n": device(wn, "0.13u", ["VSS", y], b), "p": device(wp, "0.13u", [mid, y], b)},
    ]


def pass_gate(a, b, gate_n, gate_p):
    return [{"n": device("0.3u", "0.13u", [a, b], gate_n), "p": device("0.3u", "0.13u", [a, b], gate_p)}]


def keeper(hold, out, gate_n, gate_p, kp, kn):
    """Clocked inverter of minimum devices, the outer pair on hold and the inner pair clocked."""
    return [
        {"n": device("0.15u", "0.13u", ["VSS", kn], hold), "p": device("0.15u", "0.13u", ["VDD", kp], hold)},
        {"n": device("0.15u", "0.13u", [kn, out], gate_n), "p": device("0.15u", "0.13u", [kp, out], gate_p)},
    ]


def wl_driver(en, wl):
    """The decoder's word-line driver with both predecoded inputs held high."""
    return [
        {"n": device("0.9u", "0.13u", ["NAND", "MID1"], en), "p": device("0.6u", "0.13u", ["NAND", "VDD"], en)},
        {"n": device("0.9u", "0.13u", ["MID1", "MID0"], "VDD"), "p": device("0.15u", "0.13u", ["NAND", "VDD"], "VDD")},
        {"n": device("0.9u", "0.13u", ["MID0", "VSS"], "VDD"), "p": device("0.15u", "0.13u", ["NAND", "VDD"], "VDD")},
        {"n": device("1.2u", "0.13u", ["VSS", wl], "NAND"),
         "p": device("2.4u", "0.13u", ["VDD", wl, "VDD"], "NAND", fingers=2)},
    ]


# ROW
class Row:
    def __init__(self, layout, cell):
        self.draw = Drawing(layout, cell)
        self.layout, self.cell = layout, cell
        self.x = 0
        self.columns = []  # Metal2 risers: x, bottom, net
        self.lane_terminals = {"n": [], "p": []}  # x, net, in order
        self.shapes = {}
        self.quiet, self.reach, self.low, self.half_widths, self.clear_of = (), {}, {}, {}, {}
        self.joins = {}
        self.substrate_tie = True

    def shape(self, spec, kind):
        key = (kind, spec["w"], spec["l"], spec["fingers"])
        if key not in self.shapes:
            self.shapes[key] = shape(self.draw, "nmos" if kind == "n" else "pmos", spec["w"], spec["l"], spec["fingers"])
        return self.shapes[key]

    def box(self, *args):
        self.draw.box(*args)

    def via_stack_up(self, x, y, net):
        self.draw.via1(x, y)
        self.columns.append((x, y - 145, net))

    def site(self, n=None, p=None, local=()):
        """One column of devices, an NMOS, a PMOS or both, with its gate contacts to the right."""
        left = self.x
        activ_right = left
        gates = []
        for kind, spec in (("n", n), ("p", p)):
            if spec is None:
                continue
            geometry = self.shape(spec, kind)
            height = geometry["activ"].height()
            y = N_BOTTOM if kind == "n" else P_TOP - height
            self.draw.device("nmos" if kind == "n" else "pmos", spec["w"], spec["l"], left, y, fingers=spec["fingers"])
            activ_right = max(activ_right, left + geometry["activ"].right)
            assert len(spec["nets"]) == len(geometry["terminals"]), spec
            for offset, net in zip(geometry["terminals"], spec["nets"]):
                x = left + offset
                self.lane_terminals[kind].append((x, net))
                if kind == "n" and net == "VSS":
                    self.box("metal1", x - 80, VSS_Y, x + 80, y + 150)
                elif kind == "p" and net == "VDD":
                    self.box("metal1", x - 80, y + height - 150, x + 80, VDD_Y)
                elif net in local:
                    top = y + max(height, 600) if kind == "n" else y + height
                    bottom = y if kind == "n" else y + height - max(height, 600)
                    self.box("metal1", x - 80, bottom, x + 80, top)
                elif net in RAILS:
                    raise ValueError(f"{net} on a {kind} terminal at {x}")
                else:
                    # stretched to the minimum Metal1 area
                    if kind == "n":
                        self.box("metal1", x - 80, y, x + 80, y + max(height, 600))
                    else:
                        self.box("metal1", x - 80, y + height - max(height, 600), x + 80, y + height)
                    self.via_stack_up(x, N_BOTTOM + 150 if kind == "n" else P_TOP - 150, net)
            gates.append((kind, spec, geometry, y, height))

        # gates
        terminals = [x for lane in self.lane_terminals.values() for x, _ in lane if x >= left]
        column = max(terminals) + METAL2_PITCH
        joined = n is not None and p is not None and n["gate"] == p["gate"]
        contact_y = {"n": N_CONTACT, "p": N_CONTACT if joined else P_CONTACT}
        spans = {}
        for kind, spec, geometry, y, height in gates:
            contact = contact_y[kind]
            for finger_left, finger_right in geometry["fingers"]:
                if kind == "n":
                    self.box("poly", left + finger_left, y + geometry["poly"][1] - 50, left + finger_right, contact)
                else:
                    self.box("poly", left + finger_left, contact, left + finger_right, y + geometry["poly"][0] + 50)
                span = spans.setdefault(contact, [left + finger_left, left + finger_right])
                span[0], span[1] = min(span[0], left + finger_left), max(span[1], left + finger_right)
        for contact, (span_left, span_right) in spans.items():
            net = n["gate"] if contact == N_CONTACT and n is not None else p["gate"]
            self.box("poly", span_left, contact - 150, span_right, contact + 150)
            x = (span_left + span_right) // 2 if span_right - span_left < 300 else span_right - 150
            self.draw.poly_contact(x, contact)
            self.box("metal1", x - 80, contact - 130, column + 105, contact + 130)
            self.draw.via1(column, contact)
            if net == "VDD":
                self.box("metal2", column - 100, contact - 145, column + 100, VDD_Y + 145)
                self.draw.via1(column, VDD_Y)
                self.columns.append((column, contact - 145, "VDD@rail"))
            else:
                self.columns.append((column, contact - 145, net))
            column += METAL2_PITCH
        self.x = max(column - METAL2_PITCH + SITE_MARGIN, activ_right + 210)
        return self

    def read_port(self, word_line, bit_line):
        """The bit cell's read port, pull-down on the left with its gate on VDD, both on one strip."""
        left = self.x
        self.draw.device("nmos", "0.3u", "0.13u", left, N_BOTTOM)
        self.draw.device("nmos", "0.3u", "0.13u", left + 510, N_BOTTOM)
        self.box("metal1", left + 70, VSS_Y, left + 230, N_BOTTOM + 150)
        self.box("metal1", left + 580, N_BOTTOM, left + 740, N_BOTTOM + 600)  # MID, stretched to the minimum Metal1 area
        self.lane_terminals["n"] += [(left + 150, "VSS"), (left + 660, "READ_PORT_MID"), (left + 1170, bit_line)]
        self.box("metal1", left + 1090, N_BOTTOM, left + 1250, N_BOTTOM + 600)
        self.via_stack_up(left + 1170, N_BOTTOM + 150, bit_line)

        # pull-down gate up to the VDD rail on Metal1, access gate out on Metal2
        self.box("poly", left + 340, N_BOTTOM + 430, left + 470, P_CONTACT)
        self.draw.poly_contact(left + 405, P_CONTACT)
        self.box("metal1", left + 325, P_CONTACT, left + 485, VDD_Y)
        self.box("poly", left + 850, N_BOTTOM + 430, left + 980, N_CONTACT)
        self.draw.poly_contact(left + 915, N_CONTACT)
        column = left + 1170 + METAL2_PITCH
        self.box("metal1", left + 835, N_CONTACT - 130, column + 105, N_CONTACT + 130)
        self.draw.via1(column, N_CONTACT)
        self.columns.append((column, N_CONTACT - 145, word_line))
        self.x = column + SITE_MARGIN

    def group(self, sites, local=()):
        for site in sites:
            self.site(site.get("n"), site.get("p"), local)

    def bridges(self, local):
        """Metal1 joins of the local nets of a gate, between neighbouring terminals in one lane."""
        for kind, terminals in self.lane_terminals.items():
            y = N_BOTTOM + 40 if kind == "n" else P_TOP - 240
            for (x0, net0), (x1, net1) in zip(terminals, terminals[1:]):
                if net0 == net1 and net0 in local:
                    self.box("metal1", x0 - 80, y, x1 + 80, y + 200)
            for net in local:
                count = sum(1 for _, name in terminals if name == net)
                pairs = sum(1 for (_, a), (_, b) in zip(terminals, terminals[1:]) if a == b == net)
                assert count in (0, pairs + 1), f"{net} is not a chain of neighbours in the {kind} lane"

    def wire(self):
        """Risers up to one Metal3 track a net, tracks packed from the left."""
        spans = {}
        for x, bottom, net in self.columns:
            if net == "VDD@rail":
                continue
            span = spans.setdefault(net, [x, x])
            span[0], span[1] = min(span[0], x), max(span[1], x)
        for net in spans:
            if spans[net][1] - spans[net][0] < 1000:  # the minimum Metal3 area, and room for a label
                spans[net][1] = spans[net][0] + 1000
        for net, x in self.joins.items():
            spans[net][0], spans[net][1] = min(spans[net][0], x - 145), max(spans[net][1], x + 145)
        for net, length in self.reach.items():
            spans[net][0] = min(spans[net][0], spans[net][1] - length)
        self.spans = spans

        # Quiet nets go first, each with its neighbouring tracks kept clear over its span.
        occupied = {}
        tracks = {}

        def free(index, low, high):
            return all(high + 145 + 230 <= start or low - 145 >= stop + 145 + 230 for start, stop in occupied.get(index, []))

        for net in self.quiet:
            index = 0
            while not all(free(index + step, *spans[net]) for step in (-1, 0, 1) if index + step >= 0):
                index += 1
            tracks[net] = index
            for step in (-1, 0, 1):
                occupied.setdefault(index + step, []).append(tuple(spans[net]))
        for net, (low, high) in sorted(spans.items(), key=lambda item: item[1][0]):
            if net in tracks or net in self.low:
                continue
            index = 0
            while not free(index, low, high):
                index += 1
            tracks[net] = index
            occupied.setdefault(index, []).append((low, high))
        self.tracks = {net: TRACK_BOTTOM + index * TRACK_PITCH for net, index in tracks.items()}
        self.tracks.update(self.low)

        # check the risers before drawing them
        risers = []
        for x, bottom, net in self.columns:
            if net == "VDD@rail":
                risers.append((x, bottom, VDD_Y + 145, net))
            else:
                pin, track = bottom + 145, self.tracks[net]
                risers.append((x, min(pin, track) - 145, max(pin, track) + 145, net))
        risers.sort()
        for index, (x, bottom, top, net) in enumerate(risers):
            for other in risers[index + 1:]:
                if other[0] - x >= 410:
                    break
                if other[3] != net and not (other[1] > top + 230 or bottom > other[2] + 230):
                    raise ValueError(f"Metal2 of {net} and {other[3]} collide at x={x}")
        for x, bottom, top, net in risers:
            if net == "VDD@rail":
                continue
            self.box("metal2", x - 100, bottom, x + 100, max(top, bottom + 720))  # at least the minimum Metal2 area
            self.draw.via2(x, self.tracks[net])
        for net, y in self.tracks.items():
            low, high = spans[net]
            self.box("metal3", low - 145, y - 100, high + 145, y + 100)
            if net in self.half_widths:
                # widened except over the risers of the nets it must stay clear of
                half = self.half_widths[net]
                keep_clear = sorted(x for x, _, name in self.columns if name in self.clear_of.get(net, ()))
                start = low - 145
                for x in keep_clear + [high + 145 + KEEP_CLEAR]:
                    if x - KEEP_CLEAR > start:
                        self.box("metal3", start, y - half, min(x - KEEP_CLEAR, high + 145), y + half)
                    start = max(start, x + KEEP_CLEAR)

    def finish(self, local):
        self.bridges(local)
        self.wire()
        for net, x in self.joins.items():
            self.draw.via3(x, self.tracks[net])
        left, right = -300, self.x
        self.box("metal1", left, VSS_Y - RAIL, right, VSS_Y + RAIL)
        self.box("metal1", left, VDD_Y - RAIL, right, VDD_Y + RAIL)
        if self.substrate_tie:
            self.draw.tie(left + 100, right - 100, VSS_Y)
        self.draw.tie(left + 100, right - 100, VDD_Y, substrate=False)
        self.box("nwell", left - 200, P_TOP - 1810, right + 200, VDD_Y + 450)
        self.box("psd", left, P_TOP - 1800, right, P_TOP + 300)

    def nets(self):
        return {net for _, _, net in self.columns if net != "VDD@rail"}

    def span(self, net):
        xs = [x for x, _, name in self.columns if name == net]
        return min(xs), max(xs)


# TIMER
TIMER_PORTS = ["CLK", "RST_N", "RD", "WR", "RBL_REP", "WEN_R", "WEN_W", "PCH_B", "SAE", "VDD", "VSS"]
TIMER_LOCAL = {"MASTER_MID", "SLAVE_MID", "MKP", "MKN", "SKP", "SKN", "IDLE_MID", "CLEAR_MID", "DUMMY_MID",
               "READ_MID", "WRITE_MID", "SENSE_MID", "PRECHARGE_MID_N", "MID0", "MID1"}


def timer(layout):
    cell = layout.create_cell("timer")
    upper = Row(layout, layout.create_cell("timer_upper"))
    lower = Row(layout, layout.create_cell("timer_lower"))

    # UPPER ROW
    # access and reset inputs, then the start delay next to the flip-flop it clocks
    upper.group(nor2("RD", "WR", "IDLE", "IDLE_MID"), TIMER_LOCAL)
    upper.group(inverter("IDLE", "ACCESS"))
    upper.group(inverter("RST_N", "RESET_ASYNC"))
    chain = ["CLK", "D1", "D2", "D3", "D4", "D5", "D6", "D7", "CLK_DELAYED"]
    for a, y in zip(chain, chain[1:]):
        upper.group(inverter(a, y, length="0.6u"))
    upper.group(inverter("CLK_DELAYED", "CK_B"))

    # pulse flip-flop
    upper.group(pass_gate("ACCESS", "MASTER", "CK_B", "CLK_DELAYED"), TIMER_LOCAL)
    upper.group(nand2("MASTER", "CLEAR_B", "MASTER_B", "MASTER_MID"), TIMER_LOCAL)
    upper.group(keeper("MASTER_B", "MASTER", "CLK_DELAYED", "CK_B", "MKP", "MKN"), TIMER_LOCAL)
    upper.group(pass_gate("MASTER_B", "SLAVE", "CLK_DELAYED", "CK_B"), TIMER_LOCAL)
    upper.group(nor2("SLAVE", "CLEAR", "WLEN", "SLAVE_MID", "0.6u", "1.2u"), TIMER_LOCAL)
    upper.group(keeper("WLEN", "SLAVE", "CK_B", "CLK_DELAYED", "SKP", "SKN"), TIMER_LOCAL)
    upper.group(inverter("CLEAR_B", "CLEAR", "0.6u", "0.9u"))
    upper.group(nor2("REPLICA_DONE", "RESET_ASYNC", "CLEAR_B", "CLEAR_MID"), TIMER_LOCAL)

    # replica and the other 12 read-access gates on the dummy word line
    upper.group(inverter("RBL_REP", "REPLICA_DONE", "0.5u", "0.45u", "0.4u"))
    upper.site(p=device("2.4u", "0.13u", ["VDD", "RBL_REP", "VDD"], "WLEN", fingers=2))
    for index in range(4):
        upper.read_port("DUMMY_WL", "RBL_REP")
    upper.site(device("3.6u", "0.13u", ["VSS"] * 13, "DUMMY_WL", fingers=12))

    # LOWER ROW
    # sense enable and precharge, then the enables under the flip-flop
    lower.group(nand2("READ_B", "RST_N", "SENSE", "SENSE_MID"), TIMER_LOCAL)
    lower.group(inverter("SENSE", "SENSE_B"))
    lower.group(inverter("SENSE_B", "SAE", "1u", "1.5u"))
    hold = ["READ_B", "H1", "H2", "H3", "READ_LATE_B"]
    for a, y in zip(hold, hold[1:]):
        lower.group(inverter(a, y))
    lower.group(nand2("READ_B", "READ_LATE_B", "PRECHARGE", "PRECHARGE_MID_N"), TIMER_LOCAL)
    lower.group(inverter("PRECHARGE", "PRECHARGE_MID"))
    lower.group(inverter("PRECHARGE_MID", "PCH_B", "1u", "1.5u"))
    lower.group(inverter("READ_B", "WEN_R", "1u", "1.5u"))
    lower.group(nand2("WLEN", "RD", "READ_B", "READ_MID", "0.9u"), TIMER_LOCAL)
    lower.group(nand2("WLEN", "WR", "WRITE_B", "WRITE_MID", "0.9u"), TIMER_LOCAL)
    lower.group(inverter("WRITE_B", "WEN_W", "1u", "1.5u"))

    # dummy word line, with the other 15 enable inputs on the read enable as fingers of one pair
    lower.group(nand2("WLEN", "VDD", "DUMMY_EN_B", "DUMMY_MID", "0.9u"), TIMER_LOCAL)
    lower.group(inverter("DUMMY_EN_B", "DUMMY_EN", "1u", "1.5u"))
    lower.site(device("13.5u", "0.13u", ["VSS"] * 16, "DUMMY_EN", fingers=15),
               device("9u", "0.13u", ["VDD"] * 16, "DUMMY_EN", fingers=15))
    lower.group(wl_driver("DUMMY_EN", "DUMMY_WL"), TIMER_LOCAL)

    # The dummy read word line runs on Metal3 over the NMOS of the upper row. It is wider than a
    # word line, since the row's wiring is sparser than a bit cell's, and it keeps clear of RBL_REP.
    # CLK_DELAYED has no track beside it, since it and CK_B switch against each other over the
    # whole flip-flop. READ_B has none either, and DUMMY_EN_B is lengthened to carry the same wire,
    # so that the dummy enable rises no sooner after WLEN than WEN_R does.
    upper.quiet, lower.quiet = ("RBL_REP", "CLK_DELAYED"), ("DUMMY_EN", "READ_B")
    upper.low = {"DUMMY_WL": 1100}
    upper.half_widths = {"DUMMY_WL": WORD_LINE_HALF}
    upper.clear_of = {"DUMMY_WL": ("RBL_REP",)}
    upper.reach = {"DUMMY_WL": upper.x}
    lower.reach = {"DUMMY_EN": DUMMY_EN_REACH, "DUMMY_EN_B": DUMMY_GATE_REACH}

    # JOINS
    # Nets of both rows meet on Metal4, each at one x inside both spans where they overlap.
    joins = {}
    for net in sorted(upper.nets() & lower.nets()):
        (a0, a1), (b0, b1) = upper.span(net), lower.span(net)
        b0, b1 = b0 + LOWER_OFFSET, b1 + LOWER_OFFSET
        low, high = max(a0, b0), min(a1, b1)
        x = (low + high) // 2 if low <= high else (a1 if a1 < b0 else a0)
        while any(abs(x - other) < 510 for other in joins.values()):
            x += 510
        joins[net] = x
    upper.joins = dict(joins)
    lower.joins = {net: x - LOWER_OFFSET for net, x in joins.items()}
    lower.substrate_tie = False  # the upper row's tie runs under the shared rail
    upper.x = max(upper.x, lower.x + LOWER_OFFSET)
    upper.finish(TIMER_LOCAL)
    lower.finish(TIMER_LOCAL)

    draw = Drawing(layout, cell)
    draw.instance(upper.cell, 0, 0)
    cell.insert(db.CellInstArray(lower.cell.cell_index(), db.Trans(db.Trans.M0, LOWER_OFFSET, 0)))
    for net, x in joins.items():
        draw.box("metal4", x - 100, -lower.tracks[net] - 145, x + 100, upper.tracks[net] + 145)

    # VDD of both rows, joined past the left end
    join_x = -900
    draw.box("metal1", join_x - 200, VDD_Y - RAIL, 0, VDD_Y + RAIL)
    draw.box("metal1", join_x - 200, -VDD_Y - RAIL, LOWER_OFFSET, -VDD_Y + RAIL)
    draw.via1(join_x, VDD_Y)
    draw.via1(join_x, -VDD_Y)
    draw.box("metal2", join_x - 100, -VDD_Y - 145, join_x + 100, VDD_Y + 145)

    # PORTS
    for net in TIMER_PORTS:
        if net == "VDD":
            draw.label("metal1", net, join_x, VDD_Y, half=80)
        elif net == "VSS":
            draw.label("metal1", net, 0, VSS_Y, half=80)
        elif net in upper.tracks:
            draw.label("metal3", net, upper.spans[net][0] + 100, upper.tracks[net])
        else:
            draw.label("metal3", net, lower.spans[net][0] + 100 + LOWER_OFFSET, -lower.tracks[net])
    return cell


# REPLICA LOAD
CAP_PITCH, DRAIN_PITCH = 3000, 1020
LOAD_TOP = 6800  # second VSS rail, over the drains


def replica_load(layout):
    cell = layout.create_cell("replica_load")
    draw = Drawing(layout, cell)
    bus = N_BOTTOM + 4270
    drain_top = LOAD_TOP - 600

    # MOS capacitors on the lower rail, gate on RBL_REP
    for index in range(2):
        x = index * CAP_PITCH
        draw.device("nmos", "4u", "2u", x, N_BOTTOM)
        for terminal in (150, 2530):
            draw.box("metal1", x + terminal - 80, VSS_Y, x + terminal + 80, N_BOTTOM + 4000)
        draw.box("poly", x + 340, N_BOTTOM + 4000, x + 2340, N_BOTTOM + 4420)
        draw.box("cont", x + 1260, bus - 80, x + 1420, bus + 80)
        draw.via1(x + 1340, bus, metal1=(300, 300))

    # off read-access drains hanging from the upper rail, gate and source on VSS
    for index in range(4):
        x = 500 + index * DRAIN_PITCH
        draw.device("nmos", "0.3u", "0.13u", x, drain_top - 300)
        draw.box("metal1", x + 70, drain_top - 970, x + 230, LOAD_TOP)
        draw.box("poly", x + 340, drain_top - 840, x + 470, drain_top - 430)
        draw.poly_contact(x + 405, drain_top - 840)
        draw.box("metal1", x + 70, drain_top - 970, x + 485, drain_top - 710)
        draw.box("metal1", x + 580, drain_top - 300, x + 740, LOAD_TOP - RAIL - 180)  # stretched to the minimum Metal1 area
        draw.via1(x + 660, drain_top - 150)
        draw.box("metal2", x + 560, bus - 100, x + 760, drain_top - 5)
    right = 2 * CAP_PITCH - 320

    # WIRE
    draw.box("metal2", 1240, bus - 100, CAP_PITCH + 1440, bus + 100)

    # SUPPLY
    for y in (VSS_Y, LOAD_TOP):
        draw.box("metal1", -400, y - RAIL, right, y + RAIL)
        draw.tie(-200, right - 100, y)
    draw.box("metal1", -400, VSS_Y, -150, LOAD_TOP)
    draw.label("metal2", "RBL_REP", 1340, bus)
    draw.label("metal1", "VSS", -275, LOAD_TOP // 2, half=80)
    return cell


def main(name, path):
    layout = new_layout()
    cell = {"timer": timer, "replica_load": replica_load}[name](layout)
    write(layout, cell, path)


if __name__ == "__main__":
    arguments = sys.argv[1:]
    if len(arguments) == 1:
        arguments = ["timer"] + arguments
    main(*arguments)
