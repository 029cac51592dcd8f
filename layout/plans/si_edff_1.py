# =============================================================================
# si_edff_1.py    cell plan of the drive-1 error-detecting flip-flop
# =============================================================================

from sidelatch.layout.cell import Cell
from sidelatch.layout.columns import Columns

PORTS = ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "ERR", "Q"]
SITES = 46

# -----------------------------------------------------------------------------
# Spacing and levels (um)
# -----------------------------------------------------------------------------

SPINE   = 0.34          # gate beside a contact, both with li1 spines
SUPPLY  = 0.24          # gate beside a supply contact
LONG    = 0.30          # channel length of the delay chain
STACK   = 0.42          # gates on a shared diffusion, one with a poly contact

# met1 tracks at the router's pitch: t0 db and m, t1 cn and p, t2 sb, t3 s, d1, d3 and sc,
# t4 cp and x, t5 h, t6 pb
TRACKS  = [0.555, 0.925, 1.295, 1.665, 2.035, 2.405, 2.775]
LOW     = 1.08          # poly contacts on n stubs
HIGH    = 2.035         # poly contacts on p stubs
CROSS   = 1.555         # poly crossing of two split gates

# -----------------------------------------------------------------------------
# Columns: contacts (name, n net, p net) and gates (name, n net, p net, wn, wp)
# -----------------------------------------------------------------------------

OUTPUT = [
    ("c", "q",     "Q",    "Q"),
    ("g", "O",     "qb",   "qb",   0.64, 1.12, SPINE),
    ("c", "f_s",   "S",    "S",    SUPPLY, {"p_limit": 2.0}),
    ("g", "F",     "s",    "s",    0.52, 1.12, SUPPLY),
    ("c", "qb",    "qb",   "qb",   SPINE),
    "gap",
]

MAIN = [
    ("c", "sb",    "sb",   "sb"),
    ("g", "I6",    "s",    "s",    0.42, 0.42, SPINE),
    ("c", "i6_s",  "S",    "S",    SUPPLY),
    ("g", "S1",    "sb",   "sb",   0.42, 0.42, SPINE),
    ("c", "sx",    None,   None),
    ("g", "S2",    "cn",   "cp",   0.42, 0.42, 0.45),
    ("c", "s",     "s",    "s",    SPINE),
    ("g", "T3",    "cp",   "cn",   0.42, 0.60, SPINE),
    ("c", "mb",    "mb",   "mb",   0.41),
    ("g", "I4",    "m",    "m",    0.52, 1.12, SPINE),
    ("c", "i4_s",  "S",    "S",    SPINE),
    ("g", "M1",    "mb",   "mb",   0.42, 0.42, SUPPLY),
    ("c", "mx",    None,   None),
    ("g", "M2",    "cp",   "cn",   0.42, 0.42, STACK),
    ("c", "m",     "m",    "m",    SPINE),
    ("g", "T1",    "cn",   "cp",   0.42, 0.42, SPINE),
    ("c", "db",    "db",   "db",   0.41),
    ("g", "I3",    "D",    "D",    0.42, 0.84, SPINE),
    ("c", "i3_s",  "S",    "S",    SUPPLY),
    ("g", "I1",    "CLK",  "CLK",  0.52, 1.12, SPINE),
    ("c", "cn",    "cn",   "cn",   0.29),
    "gap",
]

PULSE = [
    ("c", "cp",    "cp",   "cp"),
    ("g", "I2",    "cn",   "cn",   0.52, 1.12, SPINE),
    ("c", "i2_s",  "S",    "S",    SPINE),
    ("g", "D1",    "cp",   "cp",   0.42, 0.42, SPINE, LONG),
    ("c", "d1",    "d1",   "d1",   SPINE),
    "gap",
    ("c", "d2",    "d2",   "d2"),
    ("g", "D2",    "d1",   "d1",   0.42, 0.42, 0.29, LONG),
    ("c", "d2_s",  "S",    "S",    0.29),
    ("g", "D3",    "d2",   "d2",   0.42, 0.42, 0.29, LONG),
    ("c", "d3",    "d3",   "d3",   SPINE),
    "gap",
    ("c", "na_l",  "pb",   "S"),
    ("g", "NA",    "cp",   "cp",   0.64, 0.84, SPINE),
    ("c", "na_m",  None,   "pb",   SPINE),
    ("g", "NB",    "d3",   "d3",   0.64, 0.84, SPINE),
    ("c", "nb_s",  "S",    "S",    SUPPLY),
    ("g", "IP",    "pb",   "pb",   0.42, 0.84, SUPPLY),
    ("c", "p",     "p",    "p",    SPINE),
    "gap",
]

SHADOW = [
    ("c", "db_h",  "db",   "db"),
    ("g", "TS",    "p",    "pb",   0.42, 0.42, SPINE),
    ("c", "h",     "h",    "h",    SPINE),
    ("g", "H2",    "pb",   "p",    0.42, 0.42, SPINE),
    ("c", "hx",    None,   None),
    ("g", "H1",    "hb",   "hb",   0.42, 0.42, STACK),
    ("c", "h_s",   "S",    "S",    SUPPLY),
    ("g", "H",     "h",    "h",    0.42, 0.42, SPINE),
    ("c", "hb",    "hb",   "hb",   SPINE),
    ("g", "XB",    "sb",   "sc",   0.42, 0.42, SPINE),
    ("c", "x",     "x",    "x",    SPINE),
    ("g", "XA",    "sc",   "sb",   0.42, 0.42, SPINE),
    ("c", "h2",    "h",    "h",    SPINE),
    "gap",
]

ERROR = [
    ("c", "i7_s",  "S",    "S"),
    ("g", "I7",    "sb",   "sb",   0.42, 0.42, SUPPLY),
    ("c", "sc",    "sc",   "sc",   SPINE),
    "gap",
    ("c", "ex_l",  "eb",   "S"),
    ("g", "EX",    "x",    "x",    0.42, 0.42, SPINE),
    ("c", "ex_m",  None,   "eb",   SPINE),
    ("g", "EP",    "pb",   "pb",   0.42, 0.42, SPINE),
    ("c", "eo_s",  "S",    "S",    SPINE),
    ("g", "EO",    "eb",   "eb",   0.42, 0.84, SUPPLY),
    ("c", "err",   "ERR",  "ERR",  0.29),
]


BLOCKS = [
    ("Q stages",                                       OUTPUT),
    ("main flip-flop, D and CLK input",                MAIN),
    ("CLK buffer and pulse generator",                 PULSE),
    ("shadow latch and mux",                           SHADOW),
    ("mux select, ERR gate and ERR inverter",          ERROR),
]


def place(columns, entries):
    for entry in entries:
        if entry == "gap":
            columns.gap()
        elif entry[0] == "c":
            _, name, n, p, *rest = entry
            space = rest[0] if rest else None
            limits = rest[1] if len(rest) > 1 else {}
            columns.contact(name, n, p, space=space, **limits)
        else:
            _, name, n, p, wn, wp, space, *length = entry
            columns.gate(name, n, p, wn, wp, length=length[0] if length else 0.15, space=space)


def columns():
    placed = Columns(0.26)
    for _, block in BLOCKS:
        place(placed, block)
    return placed


def blocks(width):
    """(title, left edge, right edge, transistors) of each block, each gap split between its neighbours."""
    placed = columns()
    edges = [0.0]
    for _, block in BLOCKS[1:]:
        first = placed.entries.index(placed.names[block[0][1]])
        edges.append(round((placed.entries[first]["x"] + placed.entries[first - 1]["x"]) / 2, 4))
    edges.append(width)
    spans = []
    for index, (title, block) in enumerate(BLOCKS):
        gates = [entry for entry in block if entry != "gap" and entry[0] == "g"]
        spans.append((title, edges[index], edges[index + 1], 2 * len(gates)))
    return spans


# -----------------------------------------------------------------------------
# Plan
# -----------------------------------------------------------------------------

def build(template):
    cols = columns()
    cell = Cell("si_edff_1", SITES, template, PORTS)
    for row in ("n", "p"):
        for chain in cols.chains(row):
            cell.row(row, chain)
    x = cols.x
    t0, t1, t2, t3, t4, t5, t6 = TRACKS
    bottom, top = cell.n_gate_bottom(), cell.p_gate_top()

    # full gates
    split = {"S2", "T3", "M2", "T1", "TS", "H2", "XB", "XA"}
    for gate in cols.gates():
        if gate["name"] not in split:
            cell.gate(gate["x"], bottom, top, gate["length"])

    # joined contact columns
    for name in ("q", "qb", "sb", "s", "mb", "m", "db", "cn", "cp", "d1", "d2", "d3", "p",
                 "db_h", "h", "hb", "x", "h2", "sc", "err"):
        cell.join(x(name))

    # Q stages
    cell.pin("Q", x("q") - 0.085, 1.2, x("q") + 0.085, 1.8, "output")
    cell.poly_contact(x("O"), t2)
    cell.li((x("qb"), LOW), (x("O"), LOW), (x("O"), t2))
    cell.poly_contact(x("F"), 1.50)
    cell.drop(x("F"), 1.50, t3)

    # slave latch: cp crosses in poly, cn drops to t1
    cell.poly_contact(x("I6") + 0.05, t3)
    cell.drop(x("I6") + 0.05, t3, t3)
    cell.drop(x("s"), t3, t3)
    cell.track(t3, x("F"), x("s"))
    cell.poly_contact(x("S1"), 1.55)
    cell.drop(x("S1"), 1.55, t2)
    cell.drop(x("sb"), t2, t2)
    cp_slave, cn_slave = cell.crossed_gates(x("S2"), x("T3"), False, LOW, HIGH, CROSS)
    cell.drop(*cp_slave, t4)
    for pad in cn_slave:
        cell.drop(*pad, t1)

    # master latch
    cell.poly_contact(x("I4"), 1.2)
    cell.drop(x("I4"), 1.2, t0)
    cell.drop(x("m"), t0, t0)
    cell.track(t0, x("I4"), x("m"))
    cell.poly_contact(x("M1") - 0.06, 1.50)
    cell.li((x("M1") - 0.06, 1.50), (x("M1") - 0.06, t3), (x("mb"), t3))
    cp_master, cn_master = cell.crossed_gates(x("M2"), x("T1"), True, LOW, HIGH, CROSS)
    cell.drop(*cp_master, t4)
    for pad in cn_master:
        cell.drop(*pad, t1)

    # D, CLK and the local clock buffer
    cell.poly_contact(x("I3"), 1.35)
    cell.pin("D", x("I3") - 0.085, 1.185, x("I3") + 0.085, 1.75, "input")
    cell.li((x("I3"), 1.35), (x("I3"), 1.75))
    cell.poly_contact(x("I1") - 0.05, 1.35)
    cell.pin("CLK", x("I1") - 0.135, 1.185, x("I1") + 0.035, 1.75, "input")
    cell.li((x("I1") - 0.05, 1.35), (x("I1") - 0.05, 1.75))
    cell.drop(x("cn"), t1, t1)
    cell.poly_contact(x("I2"), 1.2)
    cell.drop(x("I2"), 1.2, t1)
    cell.track(t1, min(pad[0] for pad in cn_slave), x("I2"))
    cell.drop(x("cp"), t4, t4)
    cell.drop(x("db"), t0, t0)

    # delay chain and pulse: pb = NAND(cp, d3), p = not pb
    cell.poly_contact(x("D1"), 1.55)
    cell.drop(x("D1"), 1.55, t4)
    cell.drop(x("d1"), t3, t3)
    cell.poly_contact(x("D2") + 0.05, 1.75)
    cell.drop(x("D2") + 0.05, 1.75, t3)
    cell.track(t3, x("d1"), x("D2") + 0.05)
    cell.poly_contact(x("D3"), t2)
    cell.li((x("d2"), t2), (x("D3"), t2))
    cell.drop(x("d3"), t3, t3)
    cell.poly_contact(x("NB"), 1.75)
    cell.drop(x("NB"), 1.75, t3)
    cell.track(t3, x("d3"), x("NB"))
    cell.poly_contact(x("NA"), 1.75)
    cell.drop(x("NA"), 1.75, t4)
    cell.track(t4, x("S2"), x("NA"))
    cell.li((x("na_l"), cell.strip("n", x("na_l"))[0] + 0.085), (x("na_l"), t2))
    cell.li((x("na_m"), t2), (x("na_m"), cell.strip("p", x("na_m"))[1] - 0.085))
    cell.poly_contact(x("IP"), t2)
    cell.li((x("na_l"), t2), (x("IP"), t2))
    cell.drop(x("na_m"), t6, t6)
    cell.drop(x("p"), t1, t1)

    # shadow latch: TS passes while p is high, H2 closes the loop while p is low
    pb_pad, p_pads = cell.crossed_gates(x("TS"), x("H2"), False, LOW, HIGH, CROSS)
    cell.drop(*pb_pad, t6)
    for pad in p_pads:
        cell.drop(*pad, t1)
    cell.track(t1, x("p"), max(pad[0] for pad in p_pads))
    cell.drop(x("db_h"), t0, t0)
    cell.track(t0, x("db"), x("db_h"))
    cell.poly_contact(x("H1") + 0.06, t3)
    cell.li((x("H1") + 0.06, t3), (x("hb"), t3))
    cell.poly_contact(x("H"), 2.2)
    cell.drop(x("H"), 2.2, t5)
    cell.drop(x("h"), t5, t5)
    cell.drop(x("h2"), t5, t5)
    cell.track(t5, x("h"), x("h2"))

    # mux of h and hb steered by sb and its driven copy sc, so that s carries no long wire
    sc_pad, sb_pads = cell.crossed_gates(x("XB"), x("XA"), False, LOW, HIGH, CROSS)
    cell.drop(*sc_pad, t3)
    for pad in sb_pads:
        cell.drop(*pad, t2)
    cell.poly_contact(x("I7"), t2)
    cell.drop(x("I7"), t2, t2)
    cell.track(t2, x("sb"), x("I7"))
    cell.drop(x("sc"), t3, t3)
    cell.track(t3, sc_pad[0], x("sc"))

    # NAND of x and pb, and the ERR inverter
    cell.drop(x("x"), t4, t4)
    cell.poly_contact(x("EX"), HIGH)
    cell.drop(x("EX"), HIGH, t4)
    cell.track(t4, x("x"), x("EX"))
    cell.li((x("ex_l"), cell.strip("n", x("ex_l"))[0] + 0.085), (x("ex_l"), t2))
    cell.li((x("ex_m"), t2), (x("ex_m"), cell.strip("p", x("ex_m"))[1] - 0.085))
    cell.poly_contact(x("EO") - 0.05, t2)
    cell.li((x("ex_l"), t2), (x("EO") - 0.05, t2))
    cell.poly_contact(x("EP"), 1.80)
    cell.drop(x("EP"), 1.80, t6)
    cell.track(t6, x("na_m"), x("EP"))
    cell.pin("ERR", x("err") - 0.085, 1.2, x("err") + 0.085, 1.8, "output")
    return cell
