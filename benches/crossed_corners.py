"""Block benches at the crossings of process, supply, temperature and passives that no locked corner takes."""

import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sim import spice  # noqa: E402

CROSSINGS = {
    "ss_cold": {"process": "ss", "vdd": 0.665, "temp": 0, "rscale": 1.2, "cscale": 1.2},
    "ff_hot_low_supply": {"process": "ff", "vdd": 0.665, "temp": 100, "rscale": 0.8, "cscale": 0.8},
    "ss_small_passives": {"process": "ss", "vdd": 0.665, "temp": 100, "rscale": 0.8, "cscale": 0.8},
    "ff_large_passives": {"process": "ff", "vdd": 0.735, "temp": 0, "rscale": 1.2, "cscale": 1.2},
}
ABOUT = {
    "ss_cold": "slow and cold",
    "ff_hot_low_supply": "fast and hot at low supply",
    "ss_small_passives": "slow transistors, low R and C",
    "ff_large_passives": "fast transistors, high R and C",
}
WIRE = 1.0
JOBS = 2
PDCP_SEEDS = 2
DEFAULT_OUT = spice.ROOT / "build" / "crossed"
DOCUMENT = spice.ROOT / "doc" / "crossed_corners.md"
PYTHON = sys.executable
CAUSES = "## Causes of the misses"
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")

# how each bench is run: its own functions in a child process, its command line, or signoff sim for a deck
BENCHES = {
    "pump_cm": {"how": "command", "command": ["benches/pump_cm.py"], "minutes": 90, "expect": 20},
    "pdcp": {"how": "function", "minutes": 120, "expect": 13,
             "not_judged": {"phase_error_3sigma": "a 3 sigma figure needs three seeds or more"}},
    "vco": {"how": "function", "minutes": 40, "expect": 4,
            "not_judged": {name: "the vco bench's drift box runs the process at both ends of supply and temperature, "
                           "and here the bands alone are run" for name in ("drift_temperature", "drift_supply", "drift_box",
                                                                            "icp_spare_codes")}},
    "demux_timing": {"how": "command", "command": ["benches/demux_timing.py"], "minutes": 20, "expect": 2},
    "frontend_tran": {"how": "function", "minutes": 20, "expect": 1.5},
    "divider_reset": {"how": "deck", "minutes": 20, "expect": 1},
    "divider": {"how": "deck", "minutes": 20, "expect": 0.6},
    "loop_filter": {"how": "command", "command": ["benches/loop_filter.py"], "minutes": 20, "expect": 0.5},
    "frontend_ac": {"how": "function", "minutes": 20, "expect": 0.3},
    "hogge_latch": {"how": "function", "minutes": 20, "expect": 0.3},
    "hogge_xor": {"how": "function", "minutes": 20, "expect": 0.3},
    "hogge_converter": {"how": "function", "minutes": 20, "expect": 0.3},
}


# limits

def limit_rows(crossing):
    """Rows of the signoff configuration and the specification's limits that bear on a crossing at wire 1: no
    stretch row, no row with its own 'at', and a row limited to some corners only where it names the crossing's
    process."""
    config = tomllib.loads(spice.CONFIG.read_text())
    included = config.get("include", [])
    rows = []
    for path in [*([included] if isinstance(included, str) else included)]:
        rows += tomllib.loads((spice.ROOT / path).read_text()).get("spec", [])
    rows += config.get("spec", [])
    process = CROSSINGS[crossing]["process"]
    return [row for row in rows if not row.get("stretch") and "at" not in row and process in row.get("corners", [process])
            and ("min" in row or "max" in row)]


def limit_text(minimum=None, maximum=None, unit=""):
    parts = ([f"at least {minimum:g}"] if minimum is not None else []) + ([f"at most {maximum:g}"] if maximum is not None else [])
    if not parts:
        return "none in the configuration or specification"
    return ", ".join(parts) + (f" {unit}" if unit else "")


def judge(value, minimum=None, maximum=None):
    """'met', 'missed' or 'no limit'. A missing figure (None) is missed, and a figure that is not a finite number fails."""
    if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)):
        raise ValueError(f"figure {value!r} is not a finite number")
    if value is None:
        return "missed"
    if minimum is None and maximum is None:
        return "no limit"
    if minimum is not None and value < minimum:
        return "missed"
    if maximum is not None and value > maximum:
        return "missed"
    return "met"


def parse_figures(text):
    """{name: value} of the 'name = number' lines of a bench's output. A line of that shape whose value is not a
    number fails, so that a garbled figure can't pass as a missing one."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        try:
            found[match[1].lower()] = float(match[2])
        except ValueError:
            raise ValueError(f"garbled figure: {line.strip()!r}") from None
        if not math.isfinite(found[match[1].lower()]):
            raise ValueError(f"garbled figure: {line.strip()!r}")
    return found


def parse_sim(text, bench):
    """Figures of a deck from the line that signoff sim prints for its run ('BENCH WHERE: name=value, ...')."""
    for line in text.splitlines():
        if line.startswith(bench + " ") and ": " in line:
            pairs = (item.split("=", 1) for item in line.split(": ", 1)[1].split(", ") if "=" in item)
            lines = [f"{name} = {value}" for name, value in pairs if ".." not in value]
            return parse_figures("\n".join(lines))
    return {}


def rows_of(crossing, bench, figures, failure=None):
    """Table rows of one bench at one crossing: each figure with its limit rows, then each limit row of the bench
    without a figure, and the failure if the bench did not end well."""
    skipped = BENCHES.get(bench, {}).get("not_judged", {})
    limits = [row for row in limit_rows(crossing) if row["figure"].split(".")[0] == bench and row["name"] not in skipped]
    rows, judged = [], set()
    for name, value in figures.items():
        own = [row for row in limits if row["figure"] == f"{bench}.{name}"]
        for row in own:
            status = judge(value, row.get("min"), row.get("max"))
            rows.append({"bench": bench, "figure": name, "value": value, "limit": limit_text(row.get("min"), row.get("max"), row.get("unit", "")),
                         "row": row["name"], "status": status})
            judged.add(row["name"])
        if not own:
            rows.append({"bench": bench, "figure": name, "value": value, "limit": limit_text(), "row": "", "status": judge(value)})
    for row in limits:
        if row["name"] not in judged:
            rows.append({"bench": bench, "figure": row["figure"].split(".", 1)[1], "value": None,
                         "limit": limit_text(row.get("min"), row.get("max"), row.get("unit", "")), "row": row["name"],
                         "status": judge(None, row.get("min"), row.get("max"))})
    for name, reason in skipped.items():
        row = next(row for row in limit_rows(crossing) if row["name"] == name)
        rows.append({"bench": bench, "figure": row["figure"].split(".", 1)[1], "value": None,
                     "limit": limit_text(row.get("min"), row.get("max"), row.get("unit", "")), "row": name,
                     "status": "not judged", "reason": reason})
    if failure:
        rows.append({"bench": bench, "figure": "", "value": None, "limit": "the bench must run", "row": "",
                     "status": "missed", "reason": failure})
    return rows


# document

def number(value):
    if value is None:
        return "none"
    if value == int(value) and abs(value) < 1e6:
        return f"{int(value)}"
    return f"{value:.4g}"


def table(rows):
    lines = ["| Bench | Figure | Value | Limit | Row | Status |", "|---|---|---|---|---|---|"]
    for row in rows:
        status = row["status"] + (f": {row['reason']}" if row.get("reason") else "")
        status = status.replace("|", "/")
        lines.append(f"| {row['bench']} | {row['figure'] or '(bench)'} | {number(row['value'])} | {row['limit']} | "
                     f"{row['row'] or 'none'} | {status} |")
    return "\n".join(lines) + "\n"


def crossing_text(name):
    corner = CROSSINGS[name]
    return (f"{corner['process']} process, {corner['vdd']:g} V, {corner['temp']:g} C, "
            f"rscale and cscale {corner['rscale']:g}, wire {WIRE:g}")


def document(results, run, causes=""):
    """Text of doc/crossed_corners.md from {crossing: rows} and the run's record
    ({"commit", "changes", "cpu_minutes", "wall_minutes", "bench_minutes"})."""
    text = ["# Crossed corners", "",
            "The locked corners move process, supply, temperature and the passives together (tt at 0.70 V and 25 C with",
            "rscale and cscale 1.0, ss at 0.665 V and 100 C with 1.2, ff at 0.735 V and 0 C with 0.8). The specification's",
            "ranges (0.7 V within 5%, 0 to 100 C, resistors and capacitors within 20%) also allow the four crossings below,",
            "which no locked corner takes. Each block's shortest bench is run once at each of them, outside CI, with",
            "`make crossed-corners` (benches/crossed_corners.py). Every figure comes from the schematic on transistors.", "",
            "| Crossing | Meaning | Process | vdd (V) | Temperature (C) | rscale, cscale |", "|---|---|---|---|---|---|"]
    for name, corner in CROSSINGS.items():
        text.append(f"| {name} | {ABOUT[name]} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} | {corner['rscale']:g} |")
    text += ["", "## Benches", "",
             "The command benches read their corner from a header written for the crossing (models of the process,",
             ".temp, vdd, rscale, cscale and wire) through SIGNOFF_HEADER and the SIGNOFF_ variables, as signoff would",
             "pass them. loop_filter, pump_cm and demux_timing run from their command lines. frontend, hogge, vco and",
             "pdcp are called through their own functions with no corner name, because their command lines name a locked",
             "corner or run more than the shortest bench (hogge.py always passes one, vco.py adds the drift box, pdcp.py",
             "needs three seeds for its 3 sigma figure). The vco bench runs every band at both ends of the window. pdcp",
             f"runs {PDCP_SEEDS} mismatch seeds at the window's middle and ends, so the 3 sigma row is not judged here.",
             "pump_cm, given one job, runs its closed-loop run, ramps and held runs one after another. The divider",
             "decks run through `signoff sim` with --corner for the process and --at for whichever of vdd, temp, rscale",
             "and cscale the crossing moves from that process's locked corner, less those that the deck never uses.", "",
             "A row of the configuration or specification judges a figure here when it is not a stretch row, has no",
             "`at` of its own, and either names no corners or names the crossing's process. A bench that failed is a",
             "miss with its reason, and every limit row of a failed bench is a miss for want of a figure.", "",
             "## Run", "",
             f"Run at commit {run['commit']}, at most {run.get('jobs', JOBS)} ngspice runs of this run at once. It took {run['cpu_minutes']:.1f} CPU minutes in all "
             f"(the benches' own and their ngspice runs') and {run['wall_minutes']:.1f} minutes of wall time."]
    parts = run.get("parts") or [{"commit": run["commit"], "changes": run["changes"], "benches": []}]
    for part in parts:
        which = f"The part of the run that ran {', '.join(part['benches'])}" if len(parts) > 1 else "The run"
        if part["changes"]:
            text += ["", f"{which} (commit {part['commit']}) included these uncommitted changes of the work tree under circuits/:", ""]
            text += [f"- `{line.strip()}`" for line in part["changes"]]
        else:
            text += ["", f"{which} (commit {part['commit']}) had no uncommitted change under circuits/."]
    if run.get("files"):
        text += ["", "Other work changed these files while the run went on. A bench that was running when a file was last",
                 "written ran partly on the earlier version and partly on the later one, and a bench that ended before",
                 "then ran on the earlier version only (the file's mtime, UTC).", "",
                 "| File | Last written | Benches running then |", "|---|---|---|"]
        for name, tasks in overlaps(run["spans"], run["files"]).items():
            stamp = time.strftime("%H:%M:%S", time.gmtime(run["files"][name]))
            text.append(f"| {name} | {stamp} | {', '.join(f'{bench} at {crossing}' for crossing, bench in tasks) or 'none'} |")
    text += ["", "| Crossing | Met | Missed | No limit | Not judged |", "|---|---|---|---|---|"]
    for name, rows in results.items():
        count = {status: sum(row["status"] == status for row in rows) for status in ("met", "missed", "no limit", "not judged")}
        text.append(f"| {name} | {count['met']} | {count['missed']} | {count['no limit']} | {count['not judged']} |")
    misses = [(name, row) for name, rows in results.items() for row in rows if row["status"] == "missed"]
    for (name, bench), note in sorted(run.get("notes", {}).items()):
        text.append("")
        text.append(f"Note on {bench} at {name}: {note}.")
    if misses:
        text += ["", "Misses:", ""]
        for name, row in misses:
            what = f"{row['bench']}.{row['figure']}" if row["figure"] else f"{row['bench']} did not run"
            detail = row.get("reason") or f"{number(row['value'])} against {row['limit']}"
            text.append(f"- {name}: {what}, {detail}")
    if run.get("bench_minutes"):
        text += ["", "| Bench | " + " | ".join(results) + " |", "|---|" + "---|" * len(results)]
        for bench in [bench for bench in BENCHES if any((name, bench) in run["bench_minutes"] for name in results)]:
            cells = [run["bench_minutes"].get((name, bench)) for name in results]
            text.append(f"| {bench} | " + " | ".join("" if value is None else f"{value:.1f}" for value in cells) + " |")
        text.append("")
        text.append("CPU minutes of each bench at each crossing, with its ngspice runs. A blank is a bench that prints no")
        text.append("CPU time of its own in a part of the run that was measured only as a whole.")
    for name, rows in results.items():
        text += ["", f"## {name}", "", f"{ABOUT[name][0].upper() + ABOUT[name][1:]}: {crossing_text(name)}.", "", table(rows).rstrip()]
    if causes:
        text += ["", causes.rstrip()]
    return "\n".join(text) + "\n"


def kept_causes(path):
    """The hand-written section on the causes of the misses, kept when the document is written again."""
    if not Path(path).exists():
        return ""
    text = Path(path).read_text()
    return text[text.index(CAUSES):] if CAUSES in text else ""


# running

def header_text(crossing):
    corner = CROSSINGS[crossing]
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return (f".include {root}/asap7/models/ngspice/7nm_{corner['process'].upper()}.pm\n.option seed=1\n"
            f".temp {corner['temp']}\n.param vdd={corner['vdd']}\n.param rscale={corner['rscale']}\n"
            f".param cscale={corner['cscale']}\n.param wire={WIRE}\n")


def environment(crossing, folder, header):
    corner = CROSSINGS[crossing]
    found = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    found.update({"SIGNOFF_HEADER": str(header), "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": crossing,
                  "SIGNOFF_PROCESS": corner["process"], "SIGNOFF_VDD": str(corner["vdd"]),
                  "SIGNOFF_TEMP": str(corner["temp"]), "SIGNOFF_SEED": "1", "SIGNOFF_RSCALE": str(corner["rscale"]),
                  "SIGNOFF_CSCALE": str(corner["cscale"]), "SIGNOFF_WIRE": str(WIRE), "CAHRINGCDR_JOBS": "1",
                  "OMP_NUM_THREADS": "1"})
    return found


def command(crossing, bench, folder, unused=()):
    """Command line of a bench. A deck gets --at for each value in which the crossing leaves its process's locked
    corner, less those that the deck never uses (signoff refuses to set them)."""
    corner = CROSSINGS[crossing]
    how = BENCHES[bench]["how"]
    if how == "deck":
        locked = spice.corners()[corner["process"]]
        locked = {"vdd": locked["vdd"], "temp": locked["temp"], **locked["params"]}
        at = [f"{key}={corner[key]}" for key in ("vdd", "temp", "rscale", "cscale")
              if key not in unused and float(corner[key]) != float(locked[key])]
        return ["signoff", "sim", str(spice.CONFIG.relative_to(spice.ROOT)), bench, "--corner", corner["process"],
                *[part for item in at for part in ("--at", item)], "--out", str(Path(folder) / "signoff"), "-j", "1"]
    if how == "command":
        return [PYTHON, *BENCHES[bench]["command"]]
    return [PYTHON, str(Path(__file__).resolve()), "--bench", bench]


def launch(arguments, folder, crossing, limit):
    """Run a command in its own process group: (exit code, stdout, stderr, CPU minutes, ended by the limit). A hung
    run is ended with its process group, and counts as a miss."""
    return spice.run_grouped(arguments, folder, environment(crossing, folder, folder.parent / "header.sp"), limit)


def run_one(crossing, bench, base):
    """Run one bench at one crossing in its own folder, and keep its result there as result.json."""
    found = bench_result(crossing, bench, base)
    (Path(base) / crossing / bench / "result.json").write_text(json.dumps(found) + "\n")
    return found


def bench_result(crossing, bench, base):
    """(figures, failure or None, CPU minutes, note) of one bench at one crossing."""
    folder = Path(base) / crossing / bench
    folder.mkdir(parents=True, exist_ok=True)
    started, minutes, unused = time.time(), 0.0, []
    while True:
        code, text, problems, used, expired = launch(command(crossing, bench, folder, unused), folder, crossing,
                                                     BENCHES[bench]["minutes"])
        minutes += used
        refused = re.search(r"never uses \{(\w+)\}", problems + text)
        if BENCHES[bench]["how"] != "deck" or code == 0 or not refused or refused[1] in unused:
            break
        unused.append(refused[1])
    note = f"{', '.join(unused)} left at the locked corner's, because the deck never uses it" if unused else ""
    (folder / "wall_minutes").write_text(f"{(time.time() - started) / 60:.2f}\n")
    try:
        figures = parse_sim(text, bench) if BENCHES[bench]["how"] == "deck" else parse_figures(text)
    except ValueError as error:
        return {}, str(error), minutes, note
    figures.pop("cpu_minutes", None)
    if expired:
        return figures, f"ended after {BENCHES[bench]['minutes']} minutes", minutes, note
    if code != 0 or not figures:
        lines = [line.strip() for line in (problems + "\n" + text).splitlines() if line.strip()]
        reason = re.sub(r"\s+", " ", lines[-1] if lines else "no output")[:300]
        return figures, f"exit {code}, {reason}" if code else f"no figures, {reason}", minutes, note
    return figures, None, minutes, note


def git(*arguments):
    return subprocess.run(["git", *arguments], cwd=spice.ROOT, capture_output=True, text=True, check=True).stdout


def run_all(base, benches=None, crossings=None, jobs=JOBS, keep=False):
    """Run the benches at the crossings. With keep, a bench that has a result.json from an earlier run under base is
    not run again, and the run's record adds to the earlier one."""
    base = Path(base)
    crossings = list(crossings or CROSSINGS)
    benches = list(benches or BENCHES)
    for crossing in crossings:
        (base / crossing).mkdir(parents=True, exist_ok=True)
        (base / crossing / "header.sp").write_text(header_text(crossing))
    earlier = json.loads((base / "run.json").read_text()) if keep and (base / "run.json").exists() else {}
    record = {"commit": git("rev-parse", "--short", "HEAD").strip(),
              "changes": [line for line in git("status", "--short", "circuits/").splitlines() if line.strip()]}
    tasks = sorted(((crossing, bench) for crossing in crossings for bench in benches
                    if not (keep and (base / crossing / bench / "result.json").exists())),
                   key=lambda task: -BENCHES[task[1]]["expect"])
    started = time.time()

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(lambda task: run_one(*task, base), tasks))

    own = resource.getrusage(resource.RUSAGE_SELF)
    record["own_minutes"] = (own.ru_utime + own.ru_stime) / 60 + earlier.get("own_minutes", 0.0)
    record["wall_minutes"] = (time.time() - started) / 60 + earlier.get("wall_minutes", 0.0)
    record["crossings"] = list(dict.fromkeys(earlier.get("crossings", []) + crossings))
    record["benches"] = list(dict.fromkeys(earlier.get("benches", []) + benches))
    record["earlier_minutes"] = earlier.get("earlier_minutes", 0.0)
    part = {"commit": record["commit"], "changes": record["changes"], "benches": sorted({bench for _, bench in tasks})}
    record["parts"] = earlier.get("parts", []) + [part]
    record["jobs"] = max(jobs, earlier.get("jobs", 0))
    (base / "run.json").write_text(json.dumps(record) + "\n")
    return collect(base)


def collect(base):
    """Rows and record of a finished run from its folders, so that the document can be written again."""
    base = Path(base)
    record = json.loads((base / "run.json").read_text())
    done = {(crossing, bench): json.loads((base / crossing / bench / "result.json").read_text())
            for crossing in record["crossings"] for bench in record["benches"]}
    record["bench_minutes"] = {task: found[2] for task, found in done.items() if found[2] is not None}
    record["notes"] = {task: found[3] for task, found in done.items() if found[3]}
    # earlier_minutes is CPU time measured around a part of the run whose benches keep no minutes of their own
    record["cpu_minutes"] = (sum(found[2] for found in done.values() if found[2] is not None and not found[4:5])
                             + record["own_minutes"] + record.get("earlier_minutes", 0.0))
    results = {crossing: [row for bench in record["benches"] for row in rows_of(crossing, bench, *done[crossing, bench][:2])]
               for crossing in record["crossings"]}
    record["spans"] = {}
    for crossing, bench in done:
        stamp = base / crossing / bench / "wall_minutes"
        end = stamp.stat().st_mtime
        record["spans"][crossing, bench] = (end - 60 * float(stamp.read_text()), end)
    record["files"] = changed_files([part["changes"] for part in record.get("parts", [])] + [record["changes"]])
    return results, record


def changed_files(listings):
    """{path: last modification time} of the files under circuits/ that a git status listing names."""
    found = {}
    for listing in listings:
        for line in listing:
            path = spice.ROOT / line[3:].strip()
            if path.exists():
                found[line[3:].strip()] = path.stat().st_mtime
    return found


def overlaps(spans, files):
    """{file: [(crossing, bench)]} of the benches that were running when a file was last written."""
    return {name: sorted(task for task, (start, end) in spans.items() if start <= when <= end) for name, when in files.items()}


# benches run in a child process at the crossing that the parent set in the environment

def frontend_ac(folder):
    import frontend
    rows = {row["code"]: row for row in frontend.ac(folder=folder)}
    figures = {f"peaking_db_code{code}": rows[code]["peaking_db"] for code in (0, 7)}
    figures.update({"ctle_dc_db": rows[3]["ctle_dc_db"], "la_db": rows[3]["stage1_db"] + rows[3]["stage2_db"]})
    figures.update({key: rows[3][key] for key in ("la_bw_ghz", "ctle_ma", "la_ma", "pad_cm", "ctle_cm", "middle_cm", "la_cm")})
    return figures


def frontend_tran(folder):
    import frontend
    found = frontend.transient(folder=folder)
    return {key: value for key, value in found.items() if key not in ("code", "bits")}


def hogge_latch(folder):
    import hogge
    return hogge.latch(None)


def hogge_xor(folder):
    import hogge
    return hogge.xor(None)


def hogge_converter(folder):
    import hogge
    return hogge.converter(None)


def vco_bands(folder):
    import vco
    ends = vco.band_frequencies(folder=Path(folder) / "bands", workers=1)
    every = [frequency for pair in ends for frequency in pair]
    steps = vco.band_steps([low for low, _ in ends]) + vco.band_steps([high for _, high in ends])
    return {"f_low_ghz": min(every) / 1e9, "f_high_ghz": max(every) / 1e9, "hole_mhz": vco.widest_hole(ends) / 1e6,
            "band_step_max_pct": max(steps), "band_step_min_pct": min(steps),
            "tuning_min_pct": min(100 * (high / low - 1) for low, high in ends)}


def pdcp_phase(folder):
    import pdcp
    found = pdcp.phase_error(folder, seeds=PDCP_SEEDS, jobs=1)
    _, _, error = pdcp.worst(found["errors"])
    return {"phase_error_ui": abs(error),
            "phase_error_middle_ui": max(abs(value) for value in found["errors"]["middle"]),
            "phase_error_ends_ui": max(abs(value) for name, values in found["errors"].items() if name != "middle" for value in values),
            "icp_code": found["code"], "band": found["setup"]["band"], "kvco_ghz_per_v": found["setup"]["kvco_hz_per_v"] / 1e9,
            "common_mode_v": found["common"], "common_spread_mv": found["spread"] * 1e3}


FUNCTIONS = {"frontend_ac": frontend_ac, "frontend_tran": frontend_tran, "hogge_latch": hogge_latch, "hogge_xor": hogge_xor,
             "hogge_converter": hogge_converter, "vco": vco_bands, "pdcp": pdcp_phase}


def child(bench):
    if "SIGNOFF_HEADER" not in os.environ:
        raise ValueError("a crossed bench needs the crossing's SIGNOFF_HEADER")
    folder = Path(os.environ["SIGNOFF_DIR"])
    figures = FUNCTIONS[bench](folder)
    return {key: float(value) for key, value in figures.items()}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(DEFAULT_OUT), help="folder of the run folders")
    parser.add_argument("--bench", choices=sorted(FUNCTIONS), help=argparse.SUPPRESS)
    parser.add_argument("--only", action="append", choices=list(BENCHES), help="these benches alone, repeatable")
    parser.add_argument("--crossing", action="append", choices=list(CROSSINGS), help="these crossings alone, repeatable")
    parser.add_argument("--document", default=str(DOCUMENT))
    parser.add_argument("--write-only", action="store_true", help="write the document from the runs under --out")
    parser.add_argument("--keep", action="store_true", help="run only the benches without a result under --out")
    parser.add_argument("--jobs", type=int, default=JOBS, help="benches at once, each with one ngspice run at a time")
    arguments = parser.parse_args()
    if arguments.bench:
        spice.entry(lambda: child(arguments.bench))
        return
    if arguments.write_only:
        results, record = collect(arguments.out)
    else:
        results, record = run_all(arguments.out, arguments.only, arguments.crossing, jobs=arguments.jobs, keep=arguments.keep)
    Path(arguments.document).write_text(document(results, record, kept_causes(arguments.document)))
    misses = sum(row["status"] == "missed" for rows in results.values() for row in rows)
    print(f"{misses} misses, {record['cpu_minutes']:.1f} CPU minutes, {record['wall_minutes']:.1f} minutes; {arguments.document}")


if __name__ == "__main__":
    main()
