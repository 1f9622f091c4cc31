"""Margins of every block at tt, ss and ff with wire loads 1 and 2, from the block benches, into doc/margins.md."""

import argparse
import csv
import json
import math
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sim import spice  # noqa: E402
import vco  # noqa: E402
from crossed_corners import parse_figures, parse_sim  # noqa: E402

POINTS = [(corner, wire) for wire in (1.0, 2.0) for corner in ("tt", "ss", "ff")]
LANE_POINTS = [("tt", 2.0), ("ff", 2.0)]
DEFAULT_OUT = spice.ROOT / "build" / "margins"
DOCUMENT = spice.ROOT / "doc" / "margins.md"
PYTHON = sys.executable
UI_PS = 125.0
PAIR = re.compile(r"(\w+)\s*=\s*(\S+)")

# time limit in minutes and expected CPU minutes of each bench at one point, the longest started first
BENCHES = {
    "lane": (90, 15),
    "sweep": (60, 10),
    "vco": (40, 6),
    "demux": (40, 1.5),
    "clocks": (20, 0.5),
    "frontend": (20, 0.5),
    "latch": (20, 0.3),
    "xor": (20, 0.3),
    "converter": (20, 0.3),
    "divider": (20, 0.3),
}


# limits

def margin(value, limit):
    """Distance of value inside its limit, negative outside: ("min", low), ("max", high), ("within", size) for a
    magnitude, or ("range", low, high)."""
    kind = limit[0]
    if kind == "min":
        return value - limit[1]
    if kind == "max":
        return limit[1] - value
    if kind == "within":
        return limit[1] - abs(value)
    if kind == "range":
        return min(value - limit[1], limit[2] - value)
    raise ValueError(f"unknown limit {limit!r}")


def limit_text(limit):
    if limit is None:
        return "none given"
    kind = limit[0]
    if kind == "min":
        return f"at least {limit[1]:g}"
    if kind == "max":
        return f"at most {limit[1]:g}"
    if kind == "within":
        return f"within ±{limit[1]:g}"
    return f"{limit[1]:g} to {limit[2]:g}"


# figures of each table: (heading, bench, figure or a function of the bench's figures, format, limit)

def figure(bench, name):
    return lambda found: found[bench][name]


def largest(bench, *names):
    return lambda found: max(found[bench][name] for name in names)


def least(bench, *names):
    return lambda found: min(found[bench][name] for name in names)


def xor_delay(found):
    return sum(found["xor"][f"delay_{side}_ps"] for side in ("a_rise", "a_fall", "b_rise", "b_fall")) / 4


def both_currents(found):
    return found["demux"]["chain_current_ma"] + found["demux"]["demux_current_ma"]


TABLES = [
    {"title": "Hogge latch", "benches": ["latch"], "columns": [
        ("CK-to-Q (ps)", figure("latch", "ck_to_q_ps"), "{:.2f}", ("max", 30)),
        ("D-to-Q (ps)", figure("latch", "d_to_q_ps"), "{:.2f}", ("max", 30)),
        ("skew, CK-to-Q less D-to-Q (ps)", figure("latch", "latch_skew_ps"), "{:+.2f}", ("within", 3)),
        ("swing (V a side)", figure("latch", "swing_v"), "{:.3f}", None),
        ("supply (mA)", figure("latch", "supply_ma"), "{:.3f}", ("max", 0.8))]},
    {"title": "Hogge XOR", "benches": ["xor"], "columns": [
        ("mean delay (ps)", xor_delay, "{:.2f}", None),
        ("rise less fall (ps)", figure("xor", "xor_skew_ps"), "{:+.3f}", ("within", 1.5)),
        ("input A less input B (ps)", figure("xor", "input_skew_ps"), "{:+.3f}", None),
        ("swing (V a side)", figure("xor", "swing_v"), "{:.3f}", None),
        ("supply (mA)", figure("xor", "supply_ma"), "{:.3f}", ("max", 0.8))]},
    {"title": "hogge_pd", "benches": ["sweep"], "columns": [
        ("error pulse at the eye centre (ps)", figure("sweep", "error_ps"), "{:.2f}", None),
        ("reference pulse at the eye centre (ps)", figure("sweep", "reference_ps"), "{:.2f}", None),
        ("net, twice the error less the reference (ps)", figure("sweep", "net_ps"), "{:+.2f}", None),
        ("phase of zero net charge (ps)", figure("sweep", "zero_charge_phase_ps"), "{:+.2f}", None),
        ("the same (UI)", lambda found: found["sweep"]["zero_charge_phase_ps"] / UI_PS, "{:+.4f}", ("within", 0.1))]},
    {"title": "Limiting amplifier", "benches": ["frontend"], "columns": [
        ("swing, lp (V)", figure("frontend", "la_swing_p_v"), "{:.3f}", ("min", 0.3)),
        ("swing, ln (V)", figure("frontend", "la_swing_n_v"), "{:.3f}", ("min", 0.3)),
        ("highest (V)", figure("frontend", "la_high_v"), "{:.3f}", None),
        ("lowest (V)", figure("frontend", "la_low_v"), "{:.3f}", None),
        ("supply, both stages (mA)", figure("frontend", "la_ma"), "{:.3f}", ("max", 3.0))]},
    {"title": "Clock buffer", "benches": ["clocks"], "columns": [
        ("band", figure("clocks", "band"), "{:.0f}", None),
        ("vctrl (V)", figure("clocks", "vctrl"), "{:.4f}", None),
        ("clock (GHz)", figure("clocks", "frequency_ghz"), "{:.3f}", None),
        ("swing, ckp (V)", figure("clocks", "ckp_swing_v"), "{:.3f}", ("min", 0.3)),
        ("swing, ckn (V)", figure("clocks", "ckn_swing_v"), "{:.3f}", ("min", 0.3)),
        ("duty error, ckp less ckn (%)", figure("clocks", "ck_duty_error_pct"), "{:+.3f}", ("within", 2)),
        ("duty error, ckp about its middle (%)", figure("clocks", "ckp_duty_error_pct"), "{:+.3f}", ("within", 2)),
        ("20-80 % rise at the latches, slowest side (ps)", largest("clocks", "ckp_rise_ps", "ckn_rise_ps"), "{:.2f}", None),
        ("20-80 % fall at the latches, slowest side (ps)", largest("clocks", "ckp_fall_ps", "ckn_fall_ps"), "{:.2f}", None),
        ("least slope at the crossing (mV/ps)", least("clocks", "ck_slope_rise_mv_per_ps", "ck_slope_fall_mv_per_ps"),
         "{:.1f}", ("min", 15)),
        ("supply (mA)", figure("clocks", "buffer_ma"), "{:.3f}", ("max", 3.5))]},
    {"title": "cml_to_cmos", "benches": ["converter"], "columns": [
        ("duty error (%)", figure("converter", "duty_error_pct"), "{:+.3f}", ("within", 5)),
        ("pulse distortion (ps)", figure("converter", "distortion_ps"), "{:+.2f}", None),
        ("delay (ps)", figure("converter", "delay_ps"), "{:.2f}", None),
        ("output low (V)", figure("converter", "out_low_v"), "{:.3f}", None),
        ("output high (V)", figure("converter", "out_high_v"), "{:.3f}", None),
        ("supply (mA)", figure("converter", "supply_ma"), "{:.3f}", None)]},
    {"title": "Divider chain", "benches": ["divider"], "columns": [
        ("first divider, ratio", figure("divider", "div1_ratio"), "{:.5f}", ("range", 0.999, 1.001)),
        ("second divider, ratio", figure("divider", "div2_ratio"), "{:.5f}", ("range", 0.999, 1.001)),
        ("word clock, ratio", figure("divider", "div3_ratio"), "{:.5f}", ("range", 0.999, 1.001)),
        ("first divider, duty", figure("divider", "div1_duty"), "{:.4f}", None),
        ("word clock, duty", figure("divider", "word_duty"), "{:.4f}", None),
        ("least swing (V)", figure("divider", "swing_min_v"), "{:.3f}", ("min", 0.6))]},
    {"title": "Demultiplexer", "benches": ["demux"], "columns": [
        *[(f"{label}, {kind} (ps)", figure("demux", f"{stage}_{kind}_ps"), "{:.1f}", ("min", 0))
          for stage, label in (("l4_first", "L4 first"), ("l3_first", "L3 first"), ("l4_second", "L4 second"),
                               ("l3_second", "L3 second"), ("word", "din on clk_word"))
          for kind in ("setup", "hold")],
        ("bit errors", figure("demux", "bit_errors"), "{:.0f}", ("max", 0)),
        ("bits checked", figure("demux", "bits_checked"), "{:.0f}", None),
        ("chain and demultiplexers (mA)", both_currents, "{:.3f}", ("max", 2.5))]},
    {"title": "VCO bands", "benches": ["vco"], "columns": [
        ("f_low (GHz)", figure("vco", "f_low_ghz"), "{:.3f}", ("max", 3.6)),
        ("f_high (GHz)", figure("vco", "f_high_ghz"), "{:.3f}", ("min", 4.4)),
        ("hole (MHz)", figure("vco", "hole_mhz"), "{:.1f}", ("max", 0)),
        ("least band step (%)", figure("vco", "band_step_min_pct"), "{:.3f}", ("min", 0)),
        ("largest band step (%)", figure("vco", "band_step_max_pct"), "{:.3f}", ("max", 1.9)),
        ("least tuning over the window (%)", figure("vco", "tuning_min_pct"), "{:.2f}", ("min", 2.5)),
        ("window middle (V)", figure("vco", "window_middle_v"), "{:.4f}", None)]},
    {"title": "Drift of a locked band", "benches": ["vco"], "columns": [
        ("temperature move (%)", figure("vco", "drift_margin_temperature_pct"), "{:+.2f}", ("min", 0)),
        ("supply move (%)", figure("vco", "drift_margin_supply_pct"), "{:+.2f}", ("min", 0)),
        ("any move in the box (%)", figure("vco", "drift_margin_pct"), "{:+.2f}", ("min", 0))]},
    {"title": "Lane", "benches": ["lane"], "lane": True, "columns": [
        ("bit errors", figure("lane", "bit_errors"), "{:.0f}", ("max", 0)),
        ("bits checked", figure("lane", "bits_checked"), "{:.0f}", ("min", 127)),
        ("eye height (mVppd)", figure("lane", "eye_height_mv"), "{:.1f}", ("min", 70)),
        ("eye width (UI)", figure("lane", "eye_width_ui"), "{:.3f}", ("min", 0.5)),
        ("energy (pJ/bit)", figure("lane", "energy_pj"), "{:.3f}", ("max", 3)),
        ("model against transistors, height (%)", figure("lane", "height_error_pct"), "{:.1f}", ("max", 20)),
        ("model against transistors, width (%)", figure("lane", "width_error_pct"), "{:.1f}", ("max", 20)),
        ("CTLE code", figure("lane", "code"), "{:.0f}", None),
        ("band", figure("lane", "band"), "{:.0f}", None),
        ("icp", figure("lane", "icp"), "{:.0f}", None)]},
]

ABOUT = {
    "Hogge latch": "From `benches/hogge.py latch`: one hogge_latch on the bias block's latch output, loaded by the next "
                   "latch and an XOR, with a 4 GHz clock of 0.3 V a side and 25 ps edges through 50 Ω. CK-to-Q is "
                   "taken from data settled half a UI before the opening edge, D-to-Q from data that arrive half a "
                   "UI after it. The bench runs one latch, as all four latches of hogge_pd are the same cell on the "
                   "same load. The limits are the Blocks table's budget of the datasheet.",
    "Hogge XOR": "From `benches/hogge.py xor`: one hogge_xor driven by two transparent latches, loaded by the pump's "
                 "steering pair, every edge of each input with the other input at each level. The limits are the "
                 "Blocks table's budget.",
    "hogge_pd": "From `benches/hogge.py sweep`: hogge_pd with PRBS7 through a transparent latch, the bench clock, "
                "the pump's steering pairs and both converters, at data phases of -40, -12, 0, +12 and +40 ps from the "
                "eye centre. Pulse widths are a transition's, interpolated to the eye centre (each run's phase "
                "measured against its own clock edges) between the runs either side of it. The phase of zero net "
                "charge is interpolated over the five runs, without mismatch. The limit is the specification's 0.1 UI for the "
                "static phase error, which the pdcp bench holds with mismatch in CI.",
    "Limiting amplifier": "From `benches/frontend.py tran`: 60 PRBS7 bits through the transmitter's pads, rx_term, "
                          "the CTLE at code 3 and the limiting amplifier loaded by four latch inputs. Swing is a side, "
                          "after the first 10 bits. The limits are the la_stage budget of the Blocks table, its current taken "
                          "twice for the two stages.",
    "Clock buffer": "From `benches/vco.py --clocks`: the ring with its whole divider, the clock buffer and the four "
                    "latch clock inputs as in the lane. The band is the one nearest 4 GHz at the window's middle in the "
                    "vco run at the same point (vco.centre_band), run at the window's middle vctrl, so the clock is "
                    "within about half a band step of 4 GHz. The edges are taken at ckp and ckn, which are the latch "
                    "clock pins, between 20 and 80 % of each side's swing. The slope is that of ckp less ckn at its "
                    "crossing, and its limit of 15 mV/ps is the edge at which the latch's skew stays within budget at "
                    "ss (doc/notes/hogge-latch-clock-edge.md). The other limits are the Blocks table's.",
    "cml_to_cmos": "From `benches/hogge.py converter`: 1010 and then PRBS7 at 4 Gb/s from a transparent latch into "
                   "the converter and a 1 fF flop input. The limit is the Blocks table's.",
    "Divider chain": "From the divider deck (benches/divider_toggle.sp, `signoff sim ... divider`): the chain of three "
                     "dividers toggled at 6.0 GHz, above the top band, with the demultiplexers' clock inputs and the "
                     "logic's clock buffer as loads. The limits are those of the divider rows of the sign-off "
                     "configuration, which hold them at ss and ff and are applied here at every point.",
    "Demultiplexer": "From `benches/demux_timing.py`: a quadrature 4 GHz clock at the ring's levels into the clock "
                     "buffer and clock_to_cmos, PRBS7 through a limiting amplifier stage into hogge_pd, both "
                     "converters, the divider chain, clock_retimer, clock_delay and both demux_1to4, with the route "
                     "loads of lane.sp. Each figure is the least setup or hold of the stage over the run. The current "
                     "limit is the sum of the Blocks table's budgets for the divider chain (1.5 mA) and for the "
                     "demultiplexers, retimer and delay (1.0 mA).",
    "VCO bands": "From `benches/vco.py`: every band at both ends of the control window that the drawn filter's buffer "
                 "sets, the ring loaded as in the lane. The limits are the specification's (f_low, f_high, hole) and "
                 "the Blocks table's (band step, tuning).",
    "Drift of a locked band": "From the same vco runs: the frequency left at the window's end after a lock at one end "
                              "of the box of 0.665 and 0.735 V and 0 and 100 C moves to another, with the band held and "
                              "the worst search error. The limits are those of the drift rows of the sign-off "
                              "configuration.",
    "Lane": "From the lane bench (`signoff sim signoff/cahringcdr.toml lane --at wire=2`): 32 preamble and 127 checked "
            "PRBS7 bits at 8 Gb/s through the channel with both aggressors, loop closed, every block of the data path "
            "and the loop on transistors, at the CTLE code, band and icp that the training chose on the model. The "
            "specification sets the eye at ss and the energy at tt, and those limits are applied here at every point "
            "run. signoff sim also judges the lane's loop-sign rows, which the lane measures at tt with wire 1 alone, and "
            "reports them as not measured here. The lane at tt, ss, ff and at ss with wire 2 is run by CI and is in "
            "the datasheet's Lane table.",
}


# table writer

def point_name(point):
    corner, wire = point
    return f"{corner}, wire {wire:g}"


def cell_values(columns, found, point):
    """{heading: value} of one point, or None for a point at which one of the table's benches failed. A figure that
    a bench which ended well did not give fails."""
    values = {}
    for heading, take, _, _ in columns:
        try:
            value = take(found)
        except KeyError as missing:
            raise ValueError(f"{point_name(point)}: no figure {missing} for '{heading}'") from None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{point_name(point)}: '{heading}' is {value!r}, not a finite number")
        values[heading] = float(value)
    return values


def block_table(spec, results, points):
    """Markdown table of one block, its misses as (point, heading, value text, limit text), and its failed points.

    results maps (point, bench) to {"figures": {...}, "failure": None or text}."""
    columns = spec["columns"]
    lines = ["| Point | " + " | ".join(heading for heading, _, _, _ in columns) + " |",
             "|---|" + "---|" * len(columns)]
    rows, misses, failed = {}, [], []
    for point in points:
        entries = {bench: results.get((point, bench)) for bench in spec["benches"]}
        absent = [bench for bench, entry in entries.items() if entry is None]
        if absent:
            raise ValueError(f"{point_name(point)}: no result of {', '.join(absent)}")
        broken = [f"{bench}: {entry['failure']}" for bench, entry in entries.items() if entry["failure"]]
        if broken:
            failed.append((point, "; ".join(broken)))
            lines.append(f"| {point_name(point)} | " + " | ".join("failed" for _ in columns) + " |")
            continue
        found = {bench: entry["figures"] for bench, entry in entries.items()}
        rows[point] = cell_values(columns, found, point)
        lines.append(f"| {point_name(point)} | " +
                     " | ".join(form.format(rows[point][heading]) for heading, _, form, _ in columns) + " |")
        for heading, _, form, limit in columns:
            if limit is not None and margin(rows[point][heading], limit) < 0:
                misses.append((point, heading, form.format(rows[point][heading]), limit_text(limit)))
    lines.append("| limit | " + " | ".join(limit_text(limit) for _, _, _, limit in columns) + " |")
    least_cells = []
    for heading, _, form, limit in columns:
        if limit is None or not rows:
            least_cells.append("")
            continue
        worst = min(rows, key=lambda point: margin(rows[point][heading], limit))
        least_cells.append(f"{margin(rows[worst][heading], limit):+.4g} at {point_name(worst)}")
    lines.append("| least margin | " + " | ".join(least_cells) + " |")
    return "\n".join(lines) + "\n", misses, failed


def document(results, record, lane_points=LANE_POINTS):
    """Text of doc/margins.md from {(point, bench): result} and the run's record
    ({"source", "changes", "cpu_minutes", "wall_minutes", "jobs", "bench_minutes"})."""
    text = ["# Block margins", "",
            f"Generated by benches/margins.py (`make margins`), {record['source']}. Every figure is from "
            "transistors (ngspice on the schematic, ASAP7 BSIM-CMG models, wire loads scaled by wire), and each table "
            "names its bench. No analog block is drawn, so the wire loads doubled (wire 2) stand in for layout.", "",
            f"The run took {record['cpu_minutes']:.1f} CPU minutes (the benches' own and their ngspice runs') and "
            f"{record['wall_minutes']:.1f} minutes of wall time, with at most {record['jobs']} benches at once, each "
            "running one ngspice run at a time."]
    if record["changes"]:
        text += ["", "The work tree had these uncommitted changes when the run started:", ""]
        text += [f"- `{line.strip()}`" for line in record["changes"]]
    text += ["", "The six points are the locked corners tt (0.70 V, 25 C, rscale and cscale 1.0), ss (0.665 V, 100 C, "
             "1.2) and ff (0.735 V, 0 C, 0.8), each with wire 1 and wire 2. Each table gives the limit where the "
             "specification, the sign-off configuration or the datasheet's Blocks table gives one, and the least "
             "margin against it over the points, negative where a point misses. The static phase error with mismatch "
             "(pdcp bench) at the six points is run by CI and is in the datasheet's Static phase error table."]
    all_misses, all_failed = [], []
    sections = []
    for spec in TABLES:
        points = lane_points if spec.get("lane") else POINTS
        if not points:
            continue
        table, misses, failed = block_table(spec, results, points)
        all_misses += [(spec["title"], *miss) for miss in misses]
        all_failed += [(spec["title"], *fail) for fail in failed]
        sections += ["", f"## {spec['title']}", "", ABOUT[spec["title"]], "", table.rstrip()]
    text += ["", "## Misses", ""]
    if all_misses or all_failed:
        text += [f"- {title} at {point_name(point)}: {heading} is {value}, against {limit}."
                 for title, point, heading, value, limit in all_misses]
        text += [f"- {title} at {point_name(point)}: the bench failed ({reason})." for title, point, reason in all_failed]
        text += ["", "doc/notes/block_margins.md gives the causes of the misses as far as they are known."]
    else:
        text.append("Every figure with a limit meets it at every point.")
    text += sections
    text += ["", "## CPU minutes", "", "| Bench | " + " | ".join(point_name(point) for point in POINTS) + " |",
             "|---|" + "---|" * len(POINTS)]
    for bench in BENCHES:
        cells = [record["bench_minutes"].get(f"{point[0]}_wire{point[1]:g}/{bench}") for point in POINTS]
        if any(value is not None for value in cells):
            text.append(f"| {bench} | " + " | ".join("" if value is None else f"{value:.1f}" for value in cells) + " |")
    return "\n".join(text) + "\n"


# running

def environment():
    found = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    found.update({"CAHRINGCDR_JOBS": "1", "OMP_NUM_THREADS": "1"})
    return found


def launch(arguments, folder, limit):
    """(exit code, stdout, stderr, CPU minutes, ended by the limit) of a command in its own process group."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "command").write_text(" ".join(arguments) + "\n")
    return spice.run_grouped(arguments, folder, environment(), limit)


def signoff_sim(bench, corner, wire, folder):
    """signoff sim of a bench at a point. The lane also gets the corner's own rscale and cscale, because signoff sim
    otherwise runs it a second time at the passives of the rows that carry their own (ss with 0.8)."""
    own = spice.corners()[corner]["params"]
    at = [f"wire={wire:g}"] if wire != own["wire"] else []
    if bench == "lane":
        at = [f"rscale={own['rscale']:g}", f"cscale={own['cscale']:g}", f"wire={wire:g}"]
    at = [part for item in at for part in ("--at", item)]
    return ["signoff", "sim", str(spice.CONFIG.relative_to(spice.ROOT)), bench, "--corner", corner, *at,
            "--out", str(folder / "signoff"), "-j", "1"]


def command(bench, corner, wire, folder, choice=None):
    place = ["--corner", corner, "--wire", f"{wire:g}"]
    if bench in ("latch", "xor", "converter", "sweep"):
        return [PYTHON, "benches/hogge.py", bench, *place, "--out", str(folder / "runs")]
    if bench == "frontend":
        return [PYTHON, "benches/frontend.py", "tran", *place, "--out", str(folder / "runs")]
    if bench == "vco":
        return [PYTHON, "benches/vco.py", *place, "--workers", "1", "--out", str(folder / "runs")]
    if bench == "clocks":
        return [PYTHON, "benches/vco.py", *place, "--clocks", f"{choice[0]},{choice[1]:.4f}", "--out", str(folder / "runs")]
    if bench == "demux":
        return [PYTHON, "benches/demux_timing.py", *place]
    if bench in ("divider", "lane"):
        return signoff_sim(bench, corner, wire, folder)
    raise ValueError(f"no bench {bench}")


def sweep_figures(text):
    """Figures of hogge.py sweep: the phase of zero net charge, and the error, reference and net pulse widths at the
    eye centre (measured phase 0), interpolated between the two runs either side of it, from its lines of several
    'name = value' pairs."""
    rows = []
    for line in text.splitlines():
        pairs = PAIR.findall(line)
        if len(pairs) > 1:
            rows.append(parse_figures("\n".join(f"{name} = {value}" for name, value in pairs)))
    found = parse_figures("\n".join(line for line in text.splitlines() if len(PAIR.findall(line)) == 1))
    needed = ("error_ps", "reference_ps", "net_ps")
    if len(rows) < 2 or any({"phase_ps", *needed} - set(row) for row in rows):
        raise ValueError(f"the sweep printed {len(rows)} detector rows, or rows without phase_ps, {', '.join(needed)}")
    if "zero_charge_phase_ps" not in found:
        raise ValueError("the sweep printed no zero_charge_phase_ps")
    rows.sort(key=lambda row: row["phase_ps"])
    phases = [row["phase_ps"] for row in rows]
    if not phases[0] <= 0 <= phases[-1] or len(set(phases)) != len(phases):
        raise ValueError(f"the sweep's phases {phases} do not bracket the eye centre")
    centre = {name: float(numpy.interp(0.0, phases, [row[name] for row in rows])) for name in needed}
    return {**centre, "zero_charge_phase_ps": found["zero_charge_phase_ps"]}


def pairs_figures(text):
    """Figures of a line of 'name=value' pairs, as frontend.py tran prints them."""
    return parse_figures("\n".join(f"{name} = {value}" for name, value in re.findall(r"(\w+)=(\S+)", text)))


def lane_choice(folder):
    """CTLE code, band and icp of a lane run, from the lane.json that it wrote."""
    found = list(Path(folder).rglob("lane.json"))
    if len(found) != 1:
        raise ValueError(f"{len(found)} lane.json files under {folder}, one expected")
    report = json.loads(found[0].read_text())
    return {name: float(report[name]) for name in ("code", "band", "icp")}


def clock_choice(folder):
    """Band of the clock run: the one nearest 4 GHz at the window's middle, from a vco run's vco_bands.csv."""
    with open(Path(folder) / "runs" / "vco_bands.csv", newline="") as handle:
        rows = list(csv.reader(handle))
    if len(rows) != vco.BANDS + 1:
        raise ValueError(f"{folder}: vco_bands.csv holds {len(rows) - 1} bands, not {vco.BANDS}")
    ends = [(float(low), float(high)) for _, low, high in rows[1:]]
    return vco.centre_band(ends)


def figures_of(bench, text, folder):
    if bench == "sweep":
        return sweep_figures(text)
    if bench == "frontend":
        return pairs_figures(text)
    if bench in ("divider", "lane"):
        found = parse_sim(text, bench)
        if bench == "lane" and found:
            found |= lane_choice(folder)
        return found
    return parse_figures(text)


# the figures each bench must give
NEEDED = {
    "latch": ["ck_to_q_ps", "d_to_q_ps", "latch_skew_ps", "swing_v", "supply_ma"],
    "xor": ["delay_a_rise_ps", "delay_a_fall_ps", "delay_b_rise_ps", "delay_b_fall_ps", "xor_skew_ps", "input_skew_ps",
            "swing_v", "supply_ma"],
    "converter": ["duty_error_pct", "distortion_ps", "delay_ps", "out_low_v", "out_high_v", "supply_ma"],
    "frontend": ["la_swing_p_v", "la_swing_n_v", "la_high_v", "la_low_v", "la_ma"],
    "divider": ["div1_ratio", "div2_ratio", "div3_ratio", "div1_duty", "word_duty", "swing_min_v"],
    "vco": ["f_low_ghz", "f_high_ghz", "hole_mhz", "band_step_min_pct", "band_step_max_pct", "tuning_min_pct",
            "window_middle_v", "drift_margin_temperature_pct", "drift_margin_supply_pct", "drift_margin_pct"],
    "clocks": ["frequency_ghz", "ckp_swing_v", "ckn_swing_v", "ck_duty_error_pct", "ckp_duty_error_pct", "ckp_rise_ps",
               "ckn_rise_ps", "ckp_fall_ps", "ckn_fall_ps", "ck_slope_rise_mv_per_ps", "ck_slope_fall_mv_per_ps",
               "buffer_ma"],
    "demux": [f"{stage}_{kind}_ps" for stage in ("l4_first", "l3_first", "l4_second", "l3_second", "word")
              for kind in ("setup", "hold")] + ["bit_errors", "bits_checked", "chain_current_ma", "demux_current_ma"],
    "lane": ["bit_errors", "bits_checked", "eye_height_mv", "eye_width_ui", "energy_pj", "height_error_pct",
             "width_error_pct", "code", "band", "icp"],
    "sweep": ["error_ps", "reference_ps", "net_ps", "zero_charge_phase_ps"],
}


def unexplained(text, needed):
    """Lines of a signoff sim run that its own row judgements do not explain. signoff sim exits 1 when a row of the
    bench is missed, which the tables here judge for themselves, or not measured, as the lane's loop-sign rows are
    away from tt with wire 1; either is explained when it concerns a figure that the tables do not take."""
    found = []
    for line in text.splitlines():
        if not line.startswith("row ") or ", met on" in line:
            continue
        absent = re.search(r"no line '(\w+) = number' was printed", line)
        if ", missed" in line.split(":")[0] or (", not measured" in line and absent and absent[1] not in needed):
            continue
        found.append(line.strip())
    return found


def run_bench(bench, corner, wire, base, choice=None):
    """{"figures", "failure", "cpu_minutes", "wall_minutes"} of one bench at one point, kept as result.json in its
    folder."""
    folder = Path(base) / f"{corner}_wire{wire:g}" / bench
    limit, _ = BENCHES[bench]
    started = time.time()
    code, text, problems, minutes, expired = launch(command(bench, corner, wire, folder, choice), folder, limit)
    figures, failure = {}, None
    try:
        figures = figures_of(bench, text, folder)
    except (ValueError, OSError) as error:
        failure = str(error)
    figures.pop("cpu_minutes", None)
    if expired:
        failure = f"ended after {limit} minutes"
    elif code != 0 and not (bench in ("divider", "lane") and code == 1 and figures and not unexplained(text, NEEDED[bench])):
        lines = [line.strip() for line in (problems + "\n" + text).splitlines() if line.strip()]
        failure = f"exit {code}, " + re.sub(r"\s+", " ", lines[-1] if lines else "no output")[:300]
    elif failure is None:
        missing = [name for name in NEEDED[bench] if name not in figures]
        if missing:
            failure = f"printed no {', '.join(missing)}"
    if choice is not None:
        figures |= {"band": float(choice[0]), "vctrl": float(choice[1])}
    result = {"figures": figures, "failure": failure, "cpu_minutes": minutes, "wall_minutes": (time.time() - started) / 60}
    (folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def run_vco_and_clocks(corner, wire, base):
    """The vco sweep at a point, then the clock run at the band and vctrl that it gives."""
    found = {"vco": run_bench("vco", corner, wire, base)}
    if found["vco"]["failure"]:
        failure = f"no band, because the vco run failed ({found['vco']['failure']})"
        found["clocks"] = {"figures": {}, "failure": failure, "cpu_minutes": 0.0, "wall_minutes": 0.0}
        return found
    try:
        band = clock_choice(Path(base) / f"{corner}_wire{wire:g}" / "vco")
    except (ValueError, OSError) as error:
        found["clocks"] = {"figures": {}, "failure": f"no band: {error}", "cpu_minutes": 0.0, "wall_minutes": 0.0}
        return found
    found["clocks"] = run_bench("clocks", corner, wire, base, (band, found["vco"]["figures"]["window_middle_v"]))
    return found


def git(*arguments):
    return subprocess.run(["git", *arguments], cwd=spice.ROOT, capture_output=True, text=True, check=True).stdout


def run_all(base, source, jobs, lane_points):
    base = Path(base)
    base.mkdir(parents=True, exist_ok=True)
    record = {"source": source, "jobs": jobs,
              "changes": [line for line in git("status", "--short", "circuits", "benches", "sim", "signoff").splitlines()
                          if line.strip()]}
    tasks = [(BENCHES["lane"][1], "lane", point) for point in lane_points]
    tasks += [(BENCHES[bench][1], bench, point) for point in POINTS for bench in BENCHES
              if bench not in ("lane", "clocks")]
    tasks.sort(key=lambda task: -task[0])
    started = time.time()

    def one(task):
        _, bench, (corner, wire) = task
        if bench == "vco":
            return {((corner, wire), name): found for name, found in run_vco_and_clocks(corner, wire, base).items()}
        return {((corner, wire), bench): run_bench(bench, corner, wire, base)}

    results = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for found in pool.map(one, tasks):
            results |= found
    own = resource.getrusage(resource.RUSAGE_SELF)
    record["wall_minutes"] = (time.time() - started) / 60
    record["cpu_minutes"] = (own.ru_utime + own.ru_stime) / 60 + sum(found["cpu_minutes"] for found in results.values())
    record["bench_minutes"] = {f"{corner}_wire{wire:g}/{bench}": found["cpu_minutes"]
                               for ((corner, wire), bench), found in results.items()}
    record["lane_points"] = [list(point) for point in lane_points]
    (base / "run.json").write_text(json.dumps(record, indent=1) + "\n")
    return results, record


def collect(base):
    """Results and record of a finished run from its folders, so that the document can be written again."""
    base = Path(base)
    record = json.loads((base / "run.json").read_text())
    lane_points = [tuple(point) for point in record["lane_points"]]
    results = {}
    for point in POINTS + lane_points:
        for bench in BENCHES:
            path = base / f"{point[0]}_wire{point[1]:g}" / bench / "result.json"
            if path.exists():
                results[point, bench] = json.loads(path.read_text())
    return results, record, lane_points


def lane_point(text):
    corner, _, wire = text.partition(":")
    if corner not in spice.corners() or not wire:
        raise argparse.ArgumentTypeError(f"{text!r}: give a locked corner and a wire factor as corner:wire")
    return corner, float(wire)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(DEFAULT_OUT), help="folder of the run folders")
    parser.add_argument("--source", default="run by hand on the committed circuits")
    parser.add_argument("--document", default=str(DOCUMENT))
    parser.add_argument("--jobs", type=int, default=None, help="benches at once, spice.pool_size() unless given")
    parser.add_argument("--lane", type=lane_point, action="append",
                        help="corner:wire of a lane run, repeatable; tt:2 and ff:2 unless given")
    parser.add_argument("--write-only", action="store_true", help="write the document from the runs under --out")
    arguments = parser.parse_args()
    if arguments.write_only:
        results, record, lane_points = collect(arguments.out)
    else:
        lane_points = arguments.lane or LANE_POINTS
        results, record = run_all(arguments.out, arguments.source, arguments.jobs or spice.pool_size(), lane_points)
    Path(arguments.document).write_text(document(results, record, lane_points))
    failed = sorted(f"{bench} at {point_name(point)}" for (point, bench), found in results.items() if found["failure"])
    print(f"{record['cpu_minutes']:.1f} CPU minutes, {record['wall_minutes']:.1f} minutes; {arguments.document}")
    if failed:
        print(f"failed: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
