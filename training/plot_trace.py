"""Plot of a training run: band, frequency detector count, vctrl and state against time."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402
import numpy  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from model import plant  # noqa: E402

FD_COUNT = 5


def read_trace(path):
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 4 or fields[1] not in ("read", "write", "wait"):
            raise ValueError(f"{path}:{number}: not a trace line: {line!r}")
        rows.append((float(fields[0]), fields[1], int(fields[2]), int(fields[3])))
    if not rows:
        raise ValueError(f"{path}: empty trace")
    return rows


def read_log(path):
    lines = Path(path).read_text().splitlines()
    if len(lines) < 2 or lines[0].split()[:5] != ["time_us", "band", "fd_count", "vctrl_v", "state"]:
        raise ValueError(f"{path}: not a plant log")
    return numpy.array([[float(value) for value in line.split()] for line in lines[1:]])


def plot(trace_path, log_path, output, title):
    trace = read_trace(trace_path)
    log = read_log(log_path)
    counts = [(time, value) for time, operation, address, value in trace if operation == "read" and address == FD_COUNT]

    figure, axes = pyplot.subplots(4, 1, sharex=True, figsize=(6.4, 5.6), dpi=100)
    axes[0].step(log[:, 0], log[:, 1], where="post")
    axes[0].set_ylabel("band")
    if counts:
        times, values = zip(*counts)
        axes[1].plot(times, values, "o", markersize=3)
    axes[1].step(log[:, 0], log[:, 2], where="post", linewidth=0.8)
    axes[1].set_ylabel("fd count")
    axes[1].set_yscale("log")
    axes[2].plot(log[:, 0], log[:, 3])
    axes[2].set_ylabel("vctrl (V)")
    axes[3].step(log[:, 0], log[:, 4], where="post")
    axes[3].set_yticks(range(len(plant.STATES)))
    axes[3].set_yticklabels(plant.STATES, fontsize=6)
    axes[3].set_xlabel("time (us)")
    locked = numpy.nonzero(log[:, 5] > 0)[0]
    for axis in axes:
        axis.grid(alpha=0.3)
        if locked.size:
            axis.axvline(log[locked[0], 0], color="tab:red", linewidth=0.8)
    if locked.size:
        axes[0].annotate(f"locked at {log[locked[0], 0]:.1f} us", (log[locked[0], 0], 0.5), xycoords=("data", "axes fraction"),
                         xytext=(4, 0), textcoords="offset points", fontsize=7, color="tab:red")
    figure.suptitle(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    pyplot.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("trace")
    parser.add_argument("log")
    parser.add_argument("output")
    parser.add_argument("--title", required=True)
    arguments = parser.parse_args()
    plot(arguments.trace, arguments.log, arguments.output, arguments.title)


if __name__ == "__main__":
    main()
