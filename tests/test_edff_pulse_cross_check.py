# =============================================================================
# test_edff_pulse_cross_check.py    Tw of si_edff_1 from a second deck
# =============================================================================

from pathlib import Path

import pytest

from sidelatch import corners, ngspice

ROOT       = Path(__file__).parent.parent
CASES      = Path(__file__).parent / "cases" / "edff_sizing"
CELL       = "si_edff_1"
NETLIST    = ROOT / "cdl" / f"{CELL}.cdl"
PORTS      = ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "ERR", "Q"]
TYPICAL    = "tt_025C_1v80"
STUDY      = "pulse_cross_check"
AGREEMENT  = 2
QUANTITIES = ("tw", "q_before", "q_after")

# Stimulus (ps, fF), the slew taken from 20% to 80% as in the hs Liberty
SLEW       = 100
EDGE       = SLEW / (0.8 - 0.2)
CLK_EDGES  = (500, 1500, 2500)
STOP       = 3500
LOAD       = 5
LOW_SHARE  = 0.10


# -----------------------------------------------------------------------------
# Second deck
# -----------------------------------------------------------------------------

def model_lines(text):
    """The CDL subcircuit with each M device written as a call of the kit model."""
    lines = []
    for line in text.replace("\n+", " ").splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and fields[1:] != [CELL, *PORTS]:
            raise ValueError(f"expected .subckt {CELL} {' '.join(PORTS)}, found {line.strip()}")
        if keyword in (".subckt", ".ends"):
            lines.append(line.strip())
            continue
        if keyword[0] != "m" or len(fields) < 6:
            raise ValueError(f"not a MOS device: {line.strip()}")
        name, drain, gate, source, bulk, model, *settings = fields
        values = dict(setting.split("=", 1) for setting in settings)
        if values.get("nf") != "1":
            raise ValueError(f"{name} is not drawn as single fingers: {line.strip()}")
        width = float(values["W"])
        areas = " ".join(f"{key}={value:.4g}" for key, value in corners.diffusion(width).items())
        count = int(values["m"])
        lines.append(f"X{name} {drain} {gate} {source} {bulk} {model} l={float(values['L']):g} w={width:g}"
                     f" nf=1 {areas} mult={count} m={count}")
    return lines


def clock_source(supply):
    points, level = ["0 0"], 0.0
    for moment in CLK_EDGES:
        points += [f"{moment - EDGE / 2:g}p {level:g}", f"{moment + EDGE / 2:g}p {supply - level:g}"]
        level = supply - level
    return f"vclk clk 0 pwl({' '.join(points)})"


def deck(text, corner):
    # The first CLK cycle loads D, because the operating point may leave the latches either way.
    half, measured = corner.supply / 2, CLK_EDGES[-1]
    measures = [
        f"meas tran tw trig v(x1.p) val={half:g} td={measured - EDGE:g}p rise=1"
        f" targ v(x1.p) val={half:g} td={measured - EDGE:g}p fall=1",
        f"meas tran q_before find v(q) at={measured - EDGE:g}p",
        f"meas tran q_after find v(q) at={STOP}p",
    ]
    return "\n".join([
        f"* {CELL} pulse width cross-check",
        ngspice.model_line(corner.process),
        f".temp {corner.temperature:g}",
        *model_lines(text),
        f"vpwr vpwr 0 {corner.supply:g}",
        "vgnd vgnd 0 0",
        clock_source(corner.supply),
        "vd d 0 0",
        f"x1 clk d vgnd vgnd vpwr vpwr err q {CELL}",
        f"cq q 0 {LOAD}f",
        f"cerr err 0 {LOAD}f",
        ".control",
        f"tran 1p {STOP}p",
        *measures,
        *(f"echo {ngspice.TAG} {STUDY} {name} {corner.process} ok $&{name}" for name in QUANTITIES),
        ".endc",
        ".end",
        "",
    ])


def second_tw(netlist, folder, corner_name=TYPICAL):
    """Width of net p in ps, 50% to 50%, from the deck above, with Q low on both sides of the edge."""
    corner = corners.corner(corner_name)
    low = LOW_SHARE * corner.supply
    intervals = {"tw": (0, STOP * 1e-12), "q_before": (-low, low), "q_after": (-low, low)}
    values = ngspice.run(deck(Path(netlist).read_text(), corner), folder, STUDY,
                         [(name, corner.process) for name in QUANTITIES], intervals)
    return values[("tw", corner.process)] * 1e12


def agrees(first, second, limit=AGREEMENT):
    return abs(first - second) <= limit


# -----------------------------------------------------------------------------
# Tests
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("first, second, expected", [
    (150.0, 152.0, True), (152.0, 150.0, True),
    (150.0, 152.01, False), (152.01, 150.0, False),
])
def test_agreement_limit(first, second, expected):
    assert agrees(first, second) is expected


@pytest.mark.parametrize("case, problem", [
    ("cross_check_ports.cdl", "expected .subckt si_edff_1 CLK D VGND VNB VPB VPWR ERR Q"),
    ("cross_check_resistor.cdl", "not a MOS device: R1"),
    ("cross_check_fingers.cdl", "MN_I1 is not drawn as single fingers"),
    ("cross_check_no_width.cdl", "'W'"),
])
def test_faulty_netlist_fails(case, problem):
    with pytest.raises((ValueError, KeyError)) as raised:
        model_lines((CASES / case).read_text())
    assert problem in str(raised.value)


def test_pulse_width_agrees_with_the_study(tmp_path):
    # The study is imported here, so that its absence fails this test and not the collection.
    from sidelatch.studies.edff_sizing import measure_tw

    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST.relative_to(ROOT)} not found", pytrace=False)
    second = second_tw(NETLIST, tmp_path / "second")
    study = measure_tw(NETLIST, TYPICAL, tmp_path / "study")
    assert agrees(study, second), f"Tw {study:.2f} ps from the study, {second:.2f} ps from the second deck"
