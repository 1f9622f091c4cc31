"""The logic through the kit's OpenROAD flow, and the routed layout's timing at the slow and the fast library.

It works in $SIGNOFF_DIR, or in --out by hand. flow/run.sh builds the layout in a work folder there, and each
library corner is then timed alone in openroad (flow/timing.tcl) on the final database with its extracted SPEF,
the sign-off constraints (flow/cdr_logic.sdc) and a 5 % derate. A step that fails or a report that can't be read
ends the bench with a message and exit status 1.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
for path in (ROOT / "benches", ROOT):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))
from sim import spice  # noqa: E402

FLOW = ROOT / "flow"
DESIGN = "cdr_logic"
CORNERS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}
TIME_UNITS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3}


# reports
def route_violations(log):
    """The violation count after the detailed router's last iteration, from its log."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", log, re.M)
    if not counts:
        raise ValueError("the detailed router's log gives no violation count")
    if not re.search(r"^\[INFO DRT-0198\] Complete detail routing\.", log, re.M):
        raise ValueError("the detailed router's log does not reach the end of routing")
    return int(counts[-1])


def time_scale(report):
    """ns per unit of the session's time, from report_units."""
    found = re.findall(r"^\s*time\s+1(fs|ps|ns|us)\s*$", report, re.M)
    if len(found) != 1:
        raise ValueError("no single time unit in the timing report")
    return TIME_UNITS[found[0]]


def worst_slacks(report):
    """(setup, hold) worst slack in ns from report_worst_slack -max and -min."""
    scale = time_scale(report)
    found = {}
    for side, value in re.findall(r"^worst slack (max|min) (\S+)\s*$", report, re.M):
        if side in found:
            raise ValueError(f"two worst {side} slacks in the timing report")
        try:
            found[side] = float(value) * scale
        except ValueError:
            raise ValueError(f"worst {side} slack {value!r} is no number") from None
    missing = {"max", "min"} - set(found)
    if missing:
        raise ValueError(f"no worst {' or '.join(sorted(missing))} slack in the timing report")
    for side, value in found.items():
        if value != value or abs(value) > 1e6:
            raise ValueError(f"worst {side} slack {value} is out of range, which marks an unconstrained design")
    return found["max"], found["min"]


def derate_pct(sdc):
    """The smallest on-chip-variation derate in percent that the constraints as written apply to every cell and net
    delay, early and late. A derate limited to some objects, edges, clock or data paths is refused."""
    if not re.search(r"^create_clock\b", sdc, re.M):
        raise ValueError("the written constraints hold no clock")
    factors = {}
    for line in re.findall(r"^set_timing_derate\b.*$", sdc, re.M):
        words = line.split()[1:]
        side = [word for word in words if word in ("-early", "-late")]
        kinds = [word for word in words if word in ("-cell_delay", "-net_delay", "-cell_check")]
        values = [word for word in words if re.fullmatch(r"[0-9.]+", word)]
        known = set(side) | set(kinds) | set(values)
        if len(side) != 1 or len(values) != 1 or any(word not in known for word in words):
            raise ValueError(f"derate not understood: {line.strip()}")
        for kind in kinds or ["-cell_delay", "-net_delay"]:
            factors[(kind, side[0])] = float(values[0])
    needed = [(kind, side) for kind in ("-cell_delay", "-net_delay") for side in ("-early", "-late")]
    if not all(key in factors for key in needed):
        return 0.0
    margins = [1 - factors[(kind, "-early")] for kind in ("-cell_delay", "-net_delay")]
    margins += [factors[(kind, "-late")] - 1 for kind in ("-cell_delay", "-net_delay")]
    return max(0.0, 100 * min(margins))


def clock_period_ns(sdc, scale, clock="clk_word"):
    """The period of clock in ns, from the constraints as written, whose times are scale ns a unit."""
    found = re.findall(rf"^create_clock\b(?=.*\s-name\s+{clock}\s)(?=.*\s-period\s+([0-9.]+)\s).*$", sdc, re.M)
    if len(found) != 1:
        raise ValueError(f"the written constraints hold {len(found)} clocks named {clock}, not one")
    return float(found[0]) * scale


def final_area(report):
    """(cells, cell area in um2) from the final report's report_cell_usage, fill cells left out."""
    blocks = re.findall(r"^Cell type report:.*\n((?:[ \t]+\S.*\n?)+)", report, re.M)
    if not blocks:
        raise ValueError("the final report gives no cell usage")
    rows = {}
    for line in blocks[-1].splitlines():
        found = re.fullmatch(r"\s+(\S.*?)\s+(\d+)\s+([0-9.]+)\s*", line)
        if found:
            rows[found[1]] = (int(found[2]), float(found[3]))
    if "Total" not in rows:
        raise ValueError("the final report's cell usage has no total")
    fill = rows.get("Fill cell", (0, 0.0))
    return rows["Total"][0] - fill[0], rows["Total"][1] - fill[1]


# tools
def run_logged(command, log, env, what):
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        raise spice.SimulationError(f"{what} failed with status {result.returncode}, see {log}")
    return Path(log).read_text(errors="replace")


def liberty_files(work, env):
    """The Liberty files of each corner, as the flow's own configuration lists them."""
    command = ["make", "--no-print-directory", "-f", str(Path(env["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
               *(f"print-{name}" for name in CORNERS.values())]
    result = subprocess.run(command, capture_output=True, text=True, env=env, cwd=work)
    if result.returncode != 0:
        raise spice.SimulationError(f"the flow's configuration can't be read: {result.stderr.strip()}")
    files = {}
    for corner, name in CORNERS.items():
        found = re.findall(rf"^{name}: (.+)$", result.stdout, re.M)
        paths = found[0].split() if found else []
        if not paths or not all(Path(path).is_file() for path in paths):
            raise spice.SimulationError(f"the flow's {name} lists no readable Liberty files")
        files[corner] = paths
    return files


def flow_threads(busy=spice.busy_cores):
    """The flow is one long chain, the detailed router most of it, beside benches that each keep their own share
    of short runs going, so it takes twice their share to end among them; where benches borrow idle cores it takes
    the cores idle at its start if they are more, as a planted fault's rerun finds them, and at most every core."""
    return max(1, min(spice.idle_workers(2 * spice.own_share(), busy), os.cpu_count() or 1))


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", help="folder to work in when not under signoff")
    arguments = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR") or arguments.out or ROOT / "build" / "flow_bench").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    work = folder / "work"
    if work.exists():
        shutil.rmtree(work)
    threads = flow_threads()
    env = dict(os.environ, NUM_CORES=str(threads), TMPDIR="/tmp")
    env.setdefault("FLOW_HOME", "/opt/orfs/flow")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool, path=env.get("PATH")) is None:
            raise spice.SimulationError(f"not on PATH: {tool}")

    run_logged([str(FLOW / "run.sh"), str(work)], folder / "flow.log", env, "the flow")
    return measure(work, folder, env, threads)


def measure(work, folder, env, threads):
    """The figures of a finished flow in work, with each corner's timing run in folder."""
    results = work / "results" / "asap7" / DESIGN / "base"
    logs = work / "logs" / "asap7" / DESIGN / "base"
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise spice.SimulationError(f"the flow left no {name} in {results}")
    try:
        violations = route_violations((logs / "5_2_route.log").read_text())
        cells, area = final_area((logs / "6_report.log").read_text())
    except OSError as error:
        raise spice.SimulationError(f"a flow report is missing: {error}") from None

    figures = {}
    derates, periods = [], []
    for corner, files in liberty_files(work, env).items():
        applied = folder / f"applied_{corner}.sdc"
        log = folder / f"timing_{corner}.log"
        applied.unlink(missing_ok=True)
        timing_env = dict(env, CDR_RESULTS=str(results), CDR_LIBERTY=" ".join(files), CDR_APPLIED=str(applied))
        report = run_logged(["openroad", "-exit", "-no_splash", "-threads", str(threads), str(FLOW / "timing.tcl")],
                            log, timing_env, f"the {corner} timing")
        if re.search(r"^\[ERROR|^Error", report, re.M):
            raise spice.SimulationError(f"the {corner} timing reports an error, see {log}")
        if not applied.is_file():
            raise spice.SimulationError(f"the {corner} timing wrote no constraints")
        figures[f"setup_slack_{corner}_ns"], figures[f"hold_slack_{corner}_ns"] = worst_slacks(report)
        derates.append(derate_pct(applied.read_text()))
        periods.append(clock_period_ns(applied.read_text(), time_scale(report)))
    figures["route_violations"] = violations
    figures["derate_pct"] = min(derates)
    figures["word_period_ns"] = max(periods)
    figures["cells"] = cells
    figures["area_um2"] = area
    return figures


if __name__ == "__main__":
    spice.entry(main)
