"""The characterisation's pulse parts against the one run of all three pulses, on every sample that the model uses.

The one run (model.characterise.ORDER in one deck) runs alone, then the parts of PULSE_PARTS side by side in a
pool of spice.pool_size() workers. Each part's pulses must stay within LIMIT_PCT of the one run's, every sample
of every code's victim, next and fext pulse, in percent of that pulse's own peak. Exits 1 when a pulse misses.
Both run with the victim idle. The characterisation itself takes the next and fext pulses with the victim held at
either rail's decision level, which has no one-run counterpart, so this checks the split of the victim's run alone.
"""

import argparse
import json
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sim import spice  # noqa: E402
from model import characterise  # noqa: E402

LIMIT_PCT = 1.0


def pulse_errors(whole, parts, codes=characterise.PULSE_CODES, pulses=characterise.ORDER):
    """{code: {pulse: worst |part - whole| over the samples, in % of the whole run's peak |sample|}}.

    Both are {code: {pulse: samples}}. A missing code or pulse, records of other lengths, a sample that is not
    finite or a pulse without a peak raises ValueError.
    """
    found = {}
    for code in codes:
        found[code] = {}
        for which in pulses:
            try:
                reference = numpy.asarray(whole[code][which], dtype=float)
                split = numpy.asarray(parts[code][which], dtype=float)
            except KeyError as missing:
                raise ValueError(f"code {code}: no {which} pulse ({missing})") from None
            if reference.ndim != 1 or reference.shape != split.shape or reference.size < 2:
                raise ValueError(f"code {code} {which}: records of {reference.shape} and {split.shape} samples")
            if not (numpy.all(numpy.isfinite(reference)) and numpy.all(numpy.isfinite(split))):
                raise ValueError(f"code {code} {which}: a sample is not finite")
            peak = numpy.max(numpy.abs(reference))
            if not peak > 0:
                raise ValueError(f"code {code} {which}: the one run's pulse has no peak")
            found[code][which] = float(100 * numpy.max(numpy.abs(split - reference)) / peak)
    return found


def worst(errors):
    """(pulse, code, error) of the largest error of each pulse, the earlier code on a tie."""
    rows = []
    for which in sorted({name for pulses in errors.values() for name in pulses}):
        code = max(errors, key=lambda code: (errors[code][which], -code))
        rows.append((which, code, errors[code][which]))
    return rows


def timed(work, *arguments, **options):
    """work's result, with the wall seconds and the CPU seconds of the child processes reaped meanwhile."""
    usage, wall = resource.getrusage(resource.RUSAGE_CHILDREN), time.monotonic()
    result = work(*arguments, **options)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - usage.ru_utime - usage.ru_stime
    return result, {"wall_s": round(time.monotonic() - wall, 2), "cpu_s": round(cpu, 2)}


def run_parts(folder, jobs, sizes):
    def one(order):
        return timed(characterise.pulse_sets, characterise.PULSE_CODES, characterise.part_folder(folder, order),
                     sizes, order=order)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = list(pool.map(one, characterise.PULSE_PARTS))
    found = characterise.joined([pulses for pulses, _ in runs])
    return found, {"_".join(order): clock["wall_s"] for order, (_, clock) in zip(characterise.PULSE_PARTS, runs)}


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", help="a locked corner, when signoff does not give one")
    parser.add_argument("--out", default="build/pulse_split/tt")
    arguments = parser.parse_args()
    if arguments.corner and "SIGNOFF_HEADER" not in os.environ:
        os.environ["SIGNOFF_CORNER"] = arguments.corner
    folder = Path(arguments.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    os.environ["SPICE_USERINIT_DIR"] = spice.spiceinit()
    jobs = spice.pool_size()

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        sizes, _ = characterise.sized(folder / "channel", pool=pool)
    whole, whole_clock = timed(characterise.pulse_sets, characterise.PULSE_CODES, folder / "whole", sizes)
    (parts, part_walls), parts_clock = timed(run_parts, folder / "parts", jobs, sizes)
    errors = pulse_errors(whole, parts)
    rows = worst(errors)
    report = {"corner": spice.corner_name(), "jobs": jobs, "limit_pct": LIMIT_PCT, "whole": whole_clock,
              "parts": parts_clock | {"wall_each_s": part_walls}, "error_pct": errors}
    (folder / "pulse_split.json").write_text(json.dumps(report, indent=1) + "\n")

    figures = {f"{which}_worst_pct": error for which, _, error in rows}
    figures |= {f"{which}_worst_code": code for which, code, _ in rows}
    figures |= {"whole_wall_s": whole_clock["wall_s"], "whole_cpu_s": whole_clock["cpu_s"],
                "parts_wall_s": parts_clock["wall_s"], "parts_cpu_s": parts_clock["cpu_s"],
                "longest_part_wall_s": max(part_walls.values()), "jobs": jobs}
    missed = [f"{which} of code {code} by {error:.3f} %" for which, code, error in rows if not error <= LIMIT_PCT]
    if missed:
        for name, value in figures.items():
            print(f"{name} = {value}")
        raise ValueError(f"the parts miss the one run beyond {LIMIT_PCT} % of the peak: " + ", ".join(missed))
    return figures


if __name__ == "__main__":
    spice.entry(main)
