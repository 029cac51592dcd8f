# =============================================================================
# clock_buffer_effort.py    inverter effort fit and si_clkbuf_4 first stage
# =============================================================================

import argparse
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from sidelatch import corners, ngspice
from sidelatch.layout import rules
from sidelatch.studies.report import banner, commit_name, section, table, write_report

STUDY       = "clock_buffer_effort"
COMMAND     = "python3 -m sidelatch.studies.clock_buffer_effort"
ROOT        = Path(__file__).resolve().parents[2]
RUN_FOLDER  = ROOT / "build" / "studies" / STUDY
DEFAULT_DOC = ROOT / "doc" / "studies" / f"{STUDY}.rst"

# -----------------------------------------------------------------------------
# Devices and benches
# -----------------------------------------------------------------------------

LENGTH         = rules.GATE_LENGTH

UNIT_NFET      = 0.42
UNIT_PFET      = 1.12
EQUAL_PFET     = UNIT_NFET
BALANCE_NFETS  = (0.42, 0.65)
BALANCE_RATIOS = [round(2.0 + 0.1 * index, 2) for index in range(17)]
EFFORTS        = range(1, 9)
CHAIN_STAGES   = 4
MEASURED_STAGE = 3

RAMP_DELAY     = 0.1e-9
RAMP_EDGE      = 100e-12
RAMP_HIGH      = 1.1e-9
STEP           = 5e-12
STOP           = 2.4e-9

# -----------------------------------------------------------------------------
# Sizing rules
# -----------------------------------------------------------------------------

OUTPUT_FINGERS  = 4
NFET_FINGER     = (rules.NFET_MIN_W, rules.NFET_MAX_W)
PFET_FINGER     = (rules.PFET_MIN_W, rules.PFET_MAX_W)
GRID            = 0.01
MAXIMUM_FINGERS = 4
RATIO_TOLERANCE = 0.05
FO4_LIMIT       = 0.10
RHO_SLOPE       = 0.71
RHO_OFFSET      = 2.82


# -----------------------------------------------------------------------------
# Fit and sizing arithmetic
# -----------------------------------------------------------------------------

@dataclass
class Fit:
    slope: float
    intercept: float
    rms_residual: float
    worst_residual: float

    @property
    def parasitic(self):
        return parasitic_delay(self.slope, self.intercept)

    def predict(self, effort):
        return self.slope * effort + self.intercept


def fit_line(efforts, delays):
    """Least-squares line delay = slope * effort + intercept."""
    efforts = [float(value) for value in efforts]
    delays = [float(value) for value in delays]
    if len(efforts) != len(delays) or len(efforts) < 2:
        raise ValueError("the fit needs two or more pairs of points")
    mean_effort = sum(efforts) / len(efforts)
    mean_delay = sum(delays) / len(delays)
    spread = sum((x - mean_effort) ** 2 for x in efforts)
    if spread == 0:
        raise ValueError("the fit needs two or more distinct efforts")
    slope = sum((x - mean_effort) * (y - mean_delay) for x, y in zip(efforts, delays)) / spread
    intercept = mean_delay - slope * mean_effort
    residuals = [y - (slope * x + intercept) for x, y in zip(efforts, delays)]
    rms = math.sqrt(sum(r * r for r in residuals) / len(residuals))
    return Fit(slope, intercept, rms, max(abs(r) for r in residuals))


def parasitic_delay(slope, intercept):
    if slope <= 0:
        raise ValueError(f"the fitted slope {slope:g} is not positive")
    return intercept / slope


def stage_ratio(parasitic):
    return RHO_SLOPE * parasitic + RHO_OFFSET


def balance_ratio(ratios, rise, fall):
    """Ratio at which rise and fall delays agree, by linear interpolation."""
    points = sorted(zip(ratios, rise, fall))
    skews = [(ratio, up - down) for ratio, up, down in points]
    crossings = []
    for (ratio_a, skew_a), (ratio_b, skew_b) in zip(skews, skews[1:]):
        if skew_a == 0:
            crossings.append(ratio_a)
        elif skew_a * skew_b < 0:
            crossings.append(ratio_a + (ratio_b - ratio_a) * skew_a / (skew_a - skew_b))
    if skews and skews[-1][1] == 0:
        crossings.append(skews[-1][0])
    if len(crossings) != 1:
        raise ValueError(f"rise and fall delays cross {len(crossings)} times over the swept ratios")
    return crossings[0]


def on_grid(width):
    return abs(width / GRID - round(width / GRID)) < 1e-6


def check_finger(nfet, pfet):
    if not NFET_FINGER[0] - 1e-9 <= nfet <= NFET_FINGER[1] + 1e-9:
        raise ValueError(f"nfet finger {nfet:.2f} um is outside {NFET_FINGER[0]:.2f} to {NFET_FINGER[1]:.2f} um")
    if not PFET_FINGER[0] - 1e-9 <= pfet <= PFET_FINGER[1] + 1e-9:
        raise ValueError(f"pfet finger {pfet:.2f} um is outside {PFET_FINGER[0]:.2f} to {PFET_FINGER[1]:.2f} um")
    if not (on_grid(nfet) and on_grid(pfet)):
        raise ValueError(f"finger widths {nfet} and {pfet} um are not on the {GRID} um grid")


@dataclass
class Stage:
    fingers: int
    nfet: float
    pfet: float

    @property
    def nfet_total(self):
        return round(self.fingers * self.nfet, 2)

    @property
    def pfet_total(self):
        return round(self.fingers * self.pfet, 2)

    @property
    def width(self):
        return self.nfet_total + self.pfet_total

    @property
    def ratio(self):
        return self.pfet / self.nfet


OUTPUT_STAGE = Stage(OUTPUT_FINGERS, UNIT_NFET, UNIT_PFET)


def grid_widths(limits):
    low, high = (round(limit / GRID) for limit in limits)
    return [round(step * GRID, 2) for step in range(low, high + 1)]


def choose_first_stage(rho, balanced, output=OUTPUT_STAGE, finger_counts=None):
    """First stage nearest output width / rho, p/n within the tolerance of balanced."""
    candidates = []
    for fingers in finger_counts or range(1, MAXIMUM_FINGERS + 1):
        for nfet in grid_widths(NFET_FINGER):
            for pfet in grid_widths(PFET_FINGER):
                if abs(pfet / nfet / balanced - 1) > RATIO_TOLERANCE:
                    continue
                stage = Stage(fingers, nfet, pfet)
                check_finger(nfet, pfet)
                error = abs(math.log(output.width / stage.width / rho))
                candidates.append((round(error, 9), fingers, abs(stage.ratio - balanced), stage.width, stage))
    if not candidates:
        raise ValueError(f"no finger pair lies within {RATIO_TOLERANCE:.0%} of the ratio {balanced:.3f}")
    return min(candidates, key=lambda item: item[:4])[-1]


def fo4_agrees(predicted, simulated, limit=FO4_LIMIT):
    return abs(predicted - simulated) <= limit * abs(simulated)


def swap_factor(limit=FO4_LIMIT):
    return (1 + limit) / (1 - limit)


def edges_apart(rise, fall, limit=FO4_LIMIT):
    """Rise and fall far enough apart that an exchange of the two cannot pass the limit."""
    # A prediction within the limit of the slower edge lies at least (1 - limit) times
    # it, which is beyond (1 + limit) times the faster edge once the ratio exceeds this.
    return max(rise, fall) > swap_factor(limit) * min(rise, fall)


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def device(name, drain, gate, source, model, width):
    length = f"{corners.DIFFUSION_LENGTH:g}"
    return (f"{name} {drain} {gate} {source} {source} {model} l={LENGTH} w={{{width}}} nf=1"
            f" ad={{{length}*{width}}} as={{{length}*{width}}}"
            f" pd={{2*({width}+{length})}} ps={{2*({width}+{length})}}"
            f" nrd={{{length}/{width}}} nrs={{{length}/{width}}}")


def deck_head(title, parameter, value, corner):
    supply = f"{corner.supply:g}"
    return "\n".join([
        f"* {title}",
        "* " + "=" * 77,
        f"* deck.sp    generated by {COMMAND}",
        "* " + "=" * 77,
        ngspice.model_line(corner.process),
        f".temp {corner.temperature:g}",
        f".param {parameter}={value}",
        "",
        ".subckt inverter a y vpwr vgnd wn=0.42 wp=1.12",
        device("xn", "y", "a", "vgnd", "sky130_fd_pr__nfet_01v8", "wn"),
        device("xp", "y", "a", "vpwr", "sky130_fd_pr__pfet_01v8", "wp"),
        ".ends",
        "",
        f"vpwr vpwr 0 {supply}",
        "vgnd vgnd 0 0",
        f"vramp ramp 0 pulse(0 {supply} {RAMP_DELAY:g} {RAMP_EDGE:g} {RAMP_EDGE:g} {RAMP_HIGH:g} {2 * STOP:g})",
        "",
    ])


def inverter(name, input_node, output_node, nfet, pfet):
    return f"{name} {input_node} {output_node} vpwr vgnd inverter wn={nfet} wp={{{pfet}}}"


def effort_bench(name, effort, nfet, pfet):
    """Ramp, two shaping inverters and the inverter under test, each at fanout effort."""
    # The shaping stages carry the same fanout, so the input edge grows with h as
    # in a chain of equal stages. A fixed input edge would fold its own delay into Pinv.
    lines = []
    for stage, (input_node, output_node) in (("pre", ("ramp", f"{name}_p")),
                                             ("shaper", (f"{name}_p", f"{name}_a")),
                                             ("test", (f"{name}_a", f"{name}_y"))):
        lines.append(inverter(f"x{name}_{stage}", input_node, output_node, nfet, pfet))
        sides = effort if stage == "test" else effort - 1
        lines += [inverter(f"x{name}_{stage}_load{k}", output_node, f"{output_node}_load{k}", nfet, pfet)
                  for k in range(1, sides + 1)]
    return lines


def effort_measures(name, arc, point, supply):
    half = f"{supply / 2:g}"
    return [
        f"meas tran rise_{name} trig v({name}_a) val={half} fall=1 targ v({name}_y) val={half} rise=1",
        f"meas tran fall_{name} trig v({name}_a) val={half} rise=1 targ v({name}_y) val={half} fall=1",
        f"echo {ngspice.TAG} {STUDY} {arc}_rise {point} ok $&rise_{name}",
        f"echo {ngspice.TAG} {STUDY} {arc}_fall {point} ok $&fall_{name}",
    ]


def chain_bench(nfet, pfet):
    """Fanout-4 chain from the ramp, each stage also drives three side copies."""
    lines = []
    for stage in range(1, CHAIN_STAGES + 1):
        lines.append(inverter(f"xchain{stage}", f"chain{stage - 1}" if stage > 1 else "ramp",
                              f"chain{stage}", nfet, pfet))
        sides = 3 if stage < CHAIN_STAGES else 4
        lines += [inverter(f"xchain{stage}_side{k}", f"chain{stage}", f"chain{stage}_side{k}", nfet, pfet)
                  for k in range(1, sides + 1)]
    return lines


CHAIN_CROSSINGS = {
    "input_rise":  (MEASURED_STAGE - 1, "rise"),
    "output_fall": (MEASURED_STAGE, "fall"),
    "input_fall":  (MEASURED_STAGE - 1, "fall"),
    "output_rise": (MEASURED_STAGE, "rise"),
}


def chain_measures(point, supply):
    lines = []
    for crossing, (stage, edge) in CHAIN_CROSSINGS.items():
        lines.append(f"meas tran {crossing} when v(chain{stage})={supply / 2:g} {edge}=1")
        lines.append(f"echo {ngspice.TAG} {STUDY} chain_{crossing} {point} ok $&{crossing}")
    return lines


def control(loop_parameter, values, measures):
    # Sweep inside one session, because the combined models take about 10 s to load.
    return [
        ".control",
        "set num_threads=1",
        f"foreach value {' '.join(values)}",
        f"  alterparam {loop_parameter}=$value",
        "  reset",
        f"  tran {STEP:g} {STOP:g}",
        *("  " + line for line in measures),
        "end",
        ".endc",
        ".end",
        "",
    ]


def balance_session(corner):
    values = [f"{ratio:.2f}" for ratio in BALANCE_RATIOS]
    lines = [deck_head("inverter rise and fall balance at fanout 4", "ratio", values[0], corner)]
    measures = []
    for nfet in BALANCE_NFETS:
        name = f"n{round(nfet * 100):03d}"
        lines += effort_bench(name, 4, nfet, f"{nfet}*ratio")
        measures += effort_measures(name, f"balance_{nfet:.2f}", "$value", corner.supply)
    deck = "\n".join(lines + control("ratio", values, measures))
    points = [(f"balance_{nfet:.2f}_{edge}", value)
              for value in values for nfet in BALANCE_NFETS for edge in ("rise", "fall")]
    return deck, points


def effort_session(pfets, corner):
    values = [f"{pfet:.2f}" for pfet in pfets]
    lines = [deck_head("inverter delay against electrical effort", "pfet", values[0], corner)]
    measures = []
    for effort in EFFORTS:
        lines += effort_bench(f"h{effort}", effort, UNIT_NFET, "pfet")
        measures += effort_measures(f"h{effort}", f"fit_h{effort}", "$value", corner.supply)
    lines += chain_bench(UNIT_NFET, "pfet")
    measures += chain_measures("$value", corner.supply)
    deck = "\n".join(lines + control("pfet", values, measures))
    points = []
    for value in values:
        points += [(f"fit_h{effort}_{edge}", value) for effort in EFFORTS for edge in ("rise", "fall")]
        points += [(f"chain_{crossing}", value) for crossing in CHAIN_CROSSINGS]
    return deck, points


# -----------------------------------------------------------------------------
# Study
# -----------------------------------------------------------------------------

def snap(width):
    return round(round(width / GRID) * GRID, 2)


def analyse_effort(values, pfet):
    key = f"{pfet:.2f}"
    rise = [values[(f"fit_h{h}_rise", key)] for h in EFFORTS]
    fall = [values[(f"fit_h{h}_fall", key)] for h in EFFORTS]
    average = [(up + down) / 2 for up, down in zip(rise, fall)]
    fits = {"rise": fit_line(EFFORTS, rise), "fall": fit_line(EFFORTS, fall),
            "average": fit_line(EFFORTS, average)}

    crossing = {name: values[(f"chain_{name}", key)] for name in CHAIN_CROSSINGS}
    simulated = {"rise": crossing["output_rise"] - crossing["input_fall"],
                 "fall": crossing["output_fall"] - crossing["input_rise"]}
    if min(simulated.values()) <= 0:
        raise ngspice.SimulationError(f"the fanout-4 chain at pfet {key} um gives a delay that is not positive")
    simulated["average"] = (simulated["rise"] + simulated["fall"]) / 2
    predicted = {edge: fits[edge].predict(4) for edge in fits}
    return {"pfet": pfet, "ratio": pfet / UNIT_NFET, "rise": rise, "fall": fall, "average": average,
            "fits": fits, "predicted": predicted, "simulated": simulated}


def run_study(corner_name=corners.TYPICAL):
    started = time.monotonic()
    corner = corners.corner(corner_name)

    deck, points = balance_session(corner)
    values = ngspice.run(deck, RUN_FOLDER / "balance", STUDY, points, (0, STOP))
    balance = {}
    for nfet in BALANCE_NFETS:
        rise = [values[(f"balance_{nfet:.2f}_rise", f"{r:.2f}")] for r in BALANCE_RATIOS]
        fall = [values[(f"balance_{nfet:.2f}_fall", f"{r:.2f}")] for r in BALANCE_RATIOS]
        balance[nfet] = balance_ratio(BALANCE_RATIOS, rise, fall)

    balanced_pfet = snap(UNIT_NFET * balance[UNIT_NFET])
    pfets = list(dict.fromkeys([UNIT_PFET, balanced_pfet, EQUAL_PFET]))
    deck, points = effort_session(pfets, corner)
    values = ngspice.run(deck, RUN_FOLDER / "effort", STUDY, points, (0, STOP))
    efforts = {pfet: analyse_effort(values, pfet) for pfet in pfets}

    unit = efforts[UNIT_PFET]
    rho = stage_ratio(unit["fits"]["average"].parasitic)
    first = choose_first_stage(rho, balance[UNIT_NFET])
    return {"corner": corner, "balance": balance, "balanced_pfet": balanced_pfet, "efforts": efforts,
            "rho": rho, "first": first, "seconds": time.monotonic() - started}


def fo4_failures(result):
    failures = []
    for pfet, effort in result["efforts"].items():
        for edge in ("rise", "fall", "average"):
            predicted, simulated = effort["predicted"][edge], effort["simulated"][edge]
            if not fo4_agrees(predicted, simulated):
                failures.append(f"pfet {pfet:.2f} um {edge} differs by {(predicted / simulated - 1) * 100:+.1f}%")

    # At the balanced ratio rise and fall agree too closely for the check to tell
    # them apart, so the equal-width chain must be present and clearly unbalanced.
    equal = result["efforts"].get(EQUAL_PFET)
    if equal is None:
        failures.append(f"no chain at equal widths (pfet {EQUAL_PFET:.2f} um)")
    elif not edges_apart(equal["simulated"]["rise"], equal["simulated"]["fall"]):
        failures.append(f"equal-width chain rise {ps(equal['simulated']['rise'])} ps and fall "
                        f"{ps(equal['simulated']['fall'])} ps are within a factor {swap_factor():.3f}")
    return failures


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def ps(seconds):
    return f"{seconds * 1e12:.2f}"



def report(result, commit):
    unit = result["efforts"][UNIT_PFET]
    balanced = result["efforts"].get(result["balanced_pfet"])
    fit = unit["fits"]["average"]
    first = result["first"]
    rho = result["rho"]
    corner = result["corner"]
    actual = OUTPUT_STAGE.width / first.width

    lines = banner(f"{STUDY}.rst", "inverter effort fit and si_clkbuf_4 sizing") + [
        "Clock Buffer Effort Study",
        "=========================",
        "",
    ]

    lines += section(1, "Design")
    lines += [
        "si_clkbuf_4 is two inverter stages (A to n1 to X). The output stage is four fingers of",
        f"nfet {UNIT_NFET:.2f} um and pfet {UNIT_PFET:.2f} um, and the first stage is smaller by the stage ratio",
        "rho of Optimal Design of Nanoscale Standard Cells Considering Parasitics, section 3.4.",
        f"The delay of a unit inverter (nfet {UNIT_NFET:.2f} um, pfet {UNIT_PFET:.2f} um) is fitted against",
        "electrical effort h = CL/Cin as d = tau (h + Pinv) (equation 3.1), and",
        "rho = 0.71 Pinv + 2.82 (equation 3.2).",
        "",
        f"In the bench a {RAMP_EDGE * 1e12:.0f} ps ramp drives two shaping inverters in series, and the second",
        "drives the inverter under test. All three are the same inverter and each drives h copies",
        "of it (the next stage counts as one), so CL/Cin is exact and the input edge follows h as",
        "in a chain of equal stages, which equation 3.2 assumes. Diffusion areas and resistances",
        f"follow the single-finger xschem defaults ({corners.DIFFUSION_LENGTH:.2f} um diffusion length). "
        "Delays are taken",
        f"at 50% of supply with a {STEP * 1e12:.0f} ps step, and rise means that the output rises.",
        "",
        "Every figure in this file comes from the run identified below.",
        "",
        *table(["item", "value"], [
            ["generated by", f"``{COMMAND}``"],
            ["source revision", commit],
            ["corner", f"{corner.name} ({corner.process}, {corner.supply:.2f} V, {corner.temperature:g} C), "
                       "combined sky130 models"],
            ["devices", f"sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8, L = {LENGTH:.2f} um"],
        ]),
    ]

    lines += section(2, "Balanced Ratio")
    lines += [f"Wp/Wn is swept from {BALANCE_RATIOS[0]:.1f} to {BALANCE_RATIOS[-1]:.1f} in steps of "
              f"{BALANCE_RATIOS[1] - BALANCE_RATIOS[0]:.1f} in the bench at h = 4, and the",
              "ratio at which rise and fall delays agree is interpolated. It is listed below.", ""]
    lines += table(["nfet (um)", "Wp/Wn balanced"],
                   [[f"{nfet:.2f}", f"{ratio:.3f}"] for nfet, ratio in result["balance"].items()])

    lines += section(3, "Effort Fit")
    header = ["h", "rise (ps)", "fall (ps)", "average (ps)", "fitted (ps)"]
    if balanced is not None:
        header.append(f"average at pfet {result['balanced_pfet']:.2f} um (ps)")
    rows = []
    for index, h in enumerate(EFFORTS):
        row = [str(h), ps(unit["rise"][index]), ps(unit["fall"][index]), ps(unit["average"][index]),
               ps(fit.predict(h))]
        if balanced is not None:
            row.append(ps(balanced["average"][index]))
        rows.append(row)
    lines += [f"The delays of the unit inverter (pfet {UNIT_PFET:.2f} um) against h are listed below.", ""]
    lines += table(header, rows)
    lines += ["The fitted lines give the figures below. Pinv is the intercept over the slope,",
              "and rho follows from the average line.", ""]
    rows = []
    for pfet, effort in result["efforts"].items():
        for edge in ("average", "rise", "fall") if pfet in (UNIT_PFET, EQUAL_PFET) else ("average",):
            line = effort["fits"][edge]
            rows.append([f"{pfet:.2f}", f"{pfet / UNIT_NFET:.3f}", edge, ps(line.slope), ps(line.intercept),
                         f"{line.parasitic:.3f}", f"{stage_ratio(line.parasitic):.3f}", ps(line.rms_residual)])
    lines += table(["pfet (um)", "Wp/Wn", "edge", "tau (ps)", "tau Pinv (ps)", "Pinv", "rho",
                    "rms residual (ps)"], rows)

    lines += section(4, "Sizing of si_clkbuf_4")
    lines += [
        f"The first stage takes rho = {rho:.3f} from the unit line. Its fingers are held to nfet",
        f"{NFET_FINGER[0]:.2f} to {NFET_FINGER[1]:.2f} um and pfet {PFET_FINGER[0]:.2f} to {PFET_FINGER[1]:.2f} um "
        f"on a {GRID:.2f} um grid, with one n and one p finger",
        f"in each poly column and Wp/Wn within {RATIO_TOLERANCE:.0%} of the balanced {result['balance'][UNIT_NFET]:.3f}.",
        "Of those, the stage whose total gate width is nearest the output width over rho is",
        "chosen. The two stages are listed below.",
        "",
    ]
    lines += table(["stage", "fingers", "nfet finger (um)", "pfet finger (um)", "nfet total (um)",
                    "pfet total (um)", "Wp/Wn"],
                   [[name, str(stage.fingers), f"{stage.nfet:.2f}", f"{stage.pfet:.2f}",
                     f"{stage.nfet_total:.2f}", f"{stage.pfet_total:.2f}", f"{stage.ratio:.3f}"]
                    for name, stage in (("first (A to n1)", first), ("output (n1 to X)", OUTPUT_STAGE))])
    lines += [
        f"The resulting stage ratio is {OUTPUT_STAGE.width:.2f} / {first.width:.2f} = {actual:.3f}, which is "
        f"{(actual / rho - 1) * 100:+.1f}% from rho",
        f"(target first-stage width {OUTPUT_STAGE.width / rho:.3f} um).",
    ]
    if first.fingers < MAXIMUM_FINGERS:
        wider = choose_first_stage(rho, result["balance"][UNIT_NFET], finger_counts=[first.fingers + 1])
        ratio = OUTPUT_STAGE.width / wider.width
        lines += [f"The nearest stage with {wider.fingers} fingers ({wider.nfet:.2f} um and {wider.pfet:.2f} um "
                  f"fingers) would give {ratio:.3f}, which is {(ratio / rho - 1) * 100:+.1f}% from rho."]
    lines.append("")

    lines += section(5, "FO4 Cross-Check")
    lines += [
        "The fanout-4 delay predicted by each line is compared below with a direct simulation of",
        f"a fanout-4 chain of the same inverter, in which stage {MEASURED_STAGE} is measured and every",
        f"stage drives the next one and three copies. The study fails beyond {FO4_LIMIT:.0%}.",
        "",
        "Near the balanced ratio the rise and fall delays are almost equal, and an exchange of the",
        f"two edges would pass. The fit and the chain are therefore repeated at equal widths (pfet "
        f"{EQUAL_PFET:.2f} um).",
        "There the study also fails unless the slower simulated edge is more than",
        f"(1 + {FO4_LIMIT:g}) / (1 - {FO4_LIMIT:g}) = {swap_factor():.3f} times the faster, "
        "the least ratio at which an exchanged edge",
        "falls outside the limit.",
        "",
    ]
    rows = []
    for pfet, effort in result["efforts"].items():
        for edge in ("average", "rise", "fall"):
            predicted, simulated = effort["predicted"][edge], effort["simulated"][edge]
            rows.append([f"{pfet:.2f}", f"{pfet / UNIT_NFET:.3f}", edge, ps(predicted), ps(simulated),
                         f"{(predicted / simulated - 1) * 100:+.1f}"])
    lines += table(["pfet (um)", "Wp/Wn", "edge", "predicted (ps)", "simulated (ps)", "difference (%)"], rows)

    lines += section(6, "Open Work")
    lines += [
        "The brute-force sweep of the second-stage width at the design load of si_clkbuf_4 has",
        "not been run, so the first stage above rests on the fit alone.",
        "",
    ]
    return "\n".join(lines)


def summary(result):
    first = result["first"]
    lines = ["balanced Wp/Wn at fanout 4: " +
             ", ".join(f"nfet {nfet:.2f} um {ratio:.3f}" for nfet, ratio in result["balance"].items())]
    for pfet, effort in result["efforts"].items():
        line = effort["fits"]["average"]
        lines.append(f"pfet {pfet:.2f} um: tau {ps(line.slope)} ps, tau Pinv {ps(line.intercept)} ps, "
                     f"Pinv {line.parasitic:.3f}, rho {stage_ratio(line.parasitic):.3f}, "
                     f"residual rms {ps(line.rms_residual)} ps, worst {ps(line.worst_residual)} ps")
        for edge in ("rise", "fall", "average"):
            predicted, simulated = effort["predicted"][edge], effort["simulated"][edge]
            lines.append(f"  FO4 {edge:7s} predicted {ps(predicted)} ps, simulated {ps(simulated)} ps, "
                         f"difference {(predicted / simulated - 1) * 100:+.1f}%")
    lines.append(f"first stage: {first.fingers} x (nfet {first.nfet:.2f}, pfet {first.pfet:.2f}) um, "
                 f"stage ratio {OUTPUT_STAGE.width / first.width:.3f} against rho {result['rho']:.3f}")
    lines.append(f"run time {result['seconds']:.1f} s")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Inverter effort fit and si_clkbuf_4 sizing")
    parser.add_argument("-o", "--output", type=Path, help=f"write the report (usually {DEFAULT_DOC.relative_to(ROOT)})")
    options = parser.parse_args(arguments)

    commit = commit_name()
    try:
        result = run_study()
    except (ngspice.SimulationError, ValueError) as error:
        print(f"{STUDY}: {error}", file=sys.stderr)
        return 1

    print(summary(result))
    failures = fo4_failures(result)
    if failures:
        print(f"{STUDY}: FO4 cross-check failed: " + "; ".join(failures), file=sys.stderr)
        return 1

    if options.output:
        write_report(options.output, report(result, commit))
        print(f"wrote {options.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
