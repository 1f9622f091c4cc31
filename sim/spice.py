"""ngspice runs for the benches, at a corner given by signoff or by name."""

import os
import re
import resource
import signal
import subprocess
import sys
import threading
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "cahringcdr.toml"
LIMITS = ROOT / "signoff" / "cahringcdr.limits.toml"
PARENTS = ["hogge_pd", "la", "vco", "demux_1to4", "lane"]
DONE = "bench_run_complete"
ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                    r"unable to open|undefined parameter|too (few|many) parameters|can't find|could not find|"
                    r"ic on non-existent node", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def corners():
    return {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}


def leaf_cells():
    return tomllib.loads(CONFIG.read_text())["library"]["cells"]


def own_share():
    """ngspice runs that a bench may always have going: $CAHRINGCDR_JOBS, else every core, or a quarter of them
    under signoff ($SIGNOFF_DIR set), because signoff runs benches side by side."""
    if "CAHRINGCDR_JOBS" in os.environ:
        text = os.environ["CAHRINGCDR_JOBS"]
        try:
            count = int(text)
        except ValueError:
            raise ValueError(f"CAHRINGCDR_JOBS must be a whole number of workers, not {text!r}") from None
        if count < 1:
            raise ValueError(f"CAHRINGCDR_JOBS must be at least 1, not {count}")
        return count
    cores = os.cpu_count() or 1
    if os.environ.get("SIGNOFF_DIR"):
        return max(1, cores // 4)
    return cores


def borrows():
    """True where a bench's runs beyond its own share may start on cores that the machine leaves idle: under
    signoff, unless $CAHRINGCDR_JOBS fixes the count."""
    return bool(os.environ.get("SIGNOFF_DIR")) and "CAHRINGCDR_JOBS" not in os.environ


def pool_size():
    """Workers for a bench's pool of ngspice runs: its own share, or every core where it borrows idle ones, since
    run() then holds each run beyond the share until a core is idle."""
    share = own_share()
    return max(share, os.cpu_count() or 1) if borrows() else share


def busy_cores(loadavg="/proc/loadavg"):
    """Threads that are running or ready to run on the machine now, less the one reading /proc/loadavg."""
    fields = Path(loadavg).read_text().split()
    try:
        running, _ = fields[3].split("/")
        return max(0, int(running) - 1)
    except (IndexError, ValueError):
        raise ValueError(f"{loadavg}: no running/total field in {' '.join(fields)!r}") from None


def idle_workers(least, busy=busy_cores):
    """least, or the cores idle now where the bench borrows idle cores (see borrows) and they are more."""
    if borrows():
        return max(least, (os.cpu_count() or 1) - busy())
    return least


ADMISSION = threading.Lock()
RUNNING = [0]
LAST_BORROWED = [float("-inf")]
IDLE_POLL_S = 1.0
# a borrowed run's ngspice must show in /proc/loadavg before the next borrowed run reads it
BORROW_GAP_S = 0.5


def admit(beside=False, busy=busy_cores, pause=time.sleep, clock=time.monotonic):
    """Wait until this bench may start one more ngspice run, and count it as running.

    A bench always has its own share going. Beyond it, a run starts only while fewer threads are ready to run
    than there are cores, so a bench left alone near the end of a sign-off run, or a planted fault's rerun, takes
    the cores that the others have let go. beside marks runs that must go side by side whatever the machine holds.
    """
    share, cores = own_share(), os.cpu_count() or 1
    while True:
        with ADMISSION:
            if beside or RUNNING[0] < share:
                RUNNING[0] += 1
                return
            if borrows() and clock() - LAST_BORROWED[0] >= BORROW_GAP_S and busy() < cores:
                RUNNING[0] += 1
                LAST_BORROWED[0] = clock()
                return
        pause(IDLE_POLL_S)


def release():
    with ADMISSION:
        RUNNING[0] -= 1


def entry(main):
    """Run a bench's main, turning a failed simulation or a bad value into a message on stderr and exit status 1.

    The figures that main returns, if any, are printed as "name = value", and a bench that ends well prints its
    CPU minutes, its own and its ngspice runs', as the figure cpu_minutes.
    """
    try:
        figures = main() or {}
    except (SimulationError, ValueError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "tt")


def parameters(name=None):
    """vdd, temp and the corner parameters, as signoff sets them or as the locked corner gives them."""
    if "SIGNOFF_VDD" in os.environ:
        found = {"vdd": float(os.environ["SIGNOFF_VDD"]), "temp": float(os.environ["SIGNOFF_TEMP"])}
        for key in ("rscale", "cscale", "wire"):
            found[key] = float(os.environ[f"SIGNOFF_{key.upper()}"])
        return found
    corner = corners()[name or corner_name()]
    return {"vdd": corner["vdd"], "temp": corner["temp"], **corner["params"]}


def header(name=None, **changes):
    """Models, temperature and parameters. Under signoff its own header is read, so that its corner is the one run."""
    if "SIGNOFF_HEADER" in os.environ and name is None:
        text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    else:
        corner = corners()[name or corner_name()]
        root = os.environ.get("PDK_ROOT", "/opt/pdk")
        lines = [f".include {root}/asap7/models/ngspice/7nm_{corner['process'].upper()}.pm", f".temp {corner['temp']}",
                 f".param vdd={corner['vdd']}", *(f".param {key}={value}" for key, value in corner["params"].items())]
        text = "\n".join(lines) + "\n"
    return text + "".join(f".param {key}={value}\n" for key, value in changes.items())


def netlist(behavioural=()):
    """Include lines for the leaf cells (signoff's copy where it gives one) and the parents.

    Blocks named in behavioural come from benches/behavioural/ instead; that serves bring-up only, never signoff.
    """
    behavioural = set(behavioural)
    if behavioural and "SIGNOFF_NETLIST" in os.environ:
        raise SimulationError("behavioural blocks are for bring-up, and signoff simulates the transistors")
    stand_in = ROOT / "benches" / "behavioural"
    if "SIGNOFF_NETLIST" in os.environ:
        lines = [f'.include "{os.environ["SIGNOFF_NETLIST"]}"']
    else:
        lines = [f'.include "{(stand_in if cell in behavioural else ROOT / "circuits") / (cell + ".sp")}"' for cell in leaf_cells()]
    for cell in PARENTS:
        folder = stand_in if cell in behavioural else ROOT / "circuits"
        if (folder / (cell + ".sp")).exists():
            lines.append(f'.include "{folder / (cell + ".sp")}"')
    return "\n".join(lines) + "\n"


def subcircuits(text):
    """{name: text} of every .subckt block in a netlist text, names in lower case."""
    found = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", text):
        found[match.group(1).lower()] = match.group(0)
    return found


# nodes of each device letter that a flattened cell may hold
DEVICE_NODES = {"n": 4, "r": 2, "c": 2}


def flatten(cells, name):
    """Text of subcircuit name with every instance of another subcircuit in cells expanded in place.

    An instance Xleg0 of a cell holding Nsource and net tail gives Nleg0_source and leg0_tail, so a cell's devices
    keep the names and the order that they would have if written out flat. Ports map to the instance's nets.
    """
    lines = cells[name.lower()].split("\n")
    out = []
    for line in lines:
        body, dollar, comment = line.partition("$")
        words = body.split()
        instance = words and words[0][0].lower() == "x" and not line.startswith(".")
        if not instance or words[-1].lower() not in cells:
            if instance:
                raise SimulationError(f"{name}: {words[0]} is an instance of {words[-1]}, which is not given")
            out.append(line)
            continue
        prefix = words[0][1:]
        child = flatten(cells, words[-1]).split("\n")
        ports = child[0].split()[2:]
        if len(ports) != len(words) - 2:
            raise SimulationError(f"{name}: {words[0]} has {len(words) - 2} nets for {len(ports)} ports of {words[-1]}")
        nets = dict(zip(ports, words[1:-1]))
        for inner in child[1:-1]:
            inner_body, inner_dollar, inner_comment = inner.partition("$")
            parts = inner_body.split()
            if not parts or inner.startswith("*"):
                continue
            letter = parts[0][0].lower()
            if letter not in DEVICE_NODES:
                raise SimulationError(f"{words[-1]}: {parts[0]} can't be flattened")
            count = DEVICE_NODES[letter]
            nodes = [nets.get(node, node if node == "0" else f"{prefix}_{node}") for node in parts[1:1 + count]]
            renamed = f"{parts[0][0]}{prefix}_{parts[0][1:]}"
            out.append(" ".join([renamed, *nodes, *parts[1 + count:]]) + (f" ${inner_comment}" if inner_dollar else ""))
    return "\n".join(out)


def bias_block(connected, name=""):
    """The bias block from the chip's 20 uA reference, as in the lane, so that a bench's blocks see the corner's own
    currents (constant swing or fixed). connected maps the outputs that a bench wires to its nets. The others feed
    blocks that the bench leaves out and end in a 6-fin diode, as those blocks' inputs do in the lane. name keeps
    the nets of several blocks in one deck apart."""
    pins = [connected.get(out, f"spare{out}{name}") for out in range(19)]
    text = f"vreference{name} reference{name} 0 {{vdd}}\niref{name} reference{name} iref{name} 20u\n"
    text += f"xbias{name} iref{name} {' '.join(pins)} vdd 0 bias\n"
    text += "".join(f"Nspare{out}{name} spare{out}{name} spare{out}{name} 0 0 nmos_lvt nfin=6\n"
                    for out in range(19) if out not in connected)
    return text


def spiceinit():
    if "SPICE_USERINIT_DIR" in os.environ:
        return os.environ["SPICE_USERINIT_DIR"]
    folder = ROOT / "build" / "spiceinit"
    folder.mkdir(parents=True, exist_ok=True)
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    text = f"set num_threads=1\nset ng_nomodcheck\nset numdgt=10\nosdi {root}/asap7/models/osdi/bsimcmg.osdi\n"
    path = folder / ".spiceinit"
    if not path.exists() or path.read_text() != text:
        # runs in parallel read this file, so it is replaced whole, never rewritten in place
        spare = folder / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
        spare.write_text(text)
        spare.replace(path)
    return str(folder)


def run(body, folder, name, minutes=30, beside=False):
    """Run a deck body (circuit and a .control block that ends the run) and return the log.

    The .control block must end with 'echo bench_run_complete', because ngspice can abort a run on ASAP7 and still
    exit 0. The run waits for admit() first; beside=True starts it at once (see admit).
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(f"* {name}\n{body}\n.end\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=spiceinit(), OMP_NUM_THREADS="1")
    admit(beside)
    try:
        with open(log, "w") as out:
            try:
                done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                      env=environment, timeout=minutes * 60)
            except subprocess.TimeoutExpired:
                raise SimulationError(f"{deck}: ngspice ran past {minutes} minutes") from None
    finally:
        release()
    text = log.read_text(errors="replace")
    if done.returncode != 0 or ERRORS.search(text) or DONE not in text:
        bad = ERRORS.search(text)
        raise SimulationError(f"{deck}: ngspice failed (exit {done.returncode}" + (f", '{bad[0]}'" if bad else "") +
                              (", run not complete" if DONE not in text else "") + f"); see {log}")
    return text


def run_grouped(arguments, folder, environment, minutes):
    """(exit code, stdout, stderr, CPU minutes, ended by the limit) of a command run from the project's root in its
    own process group, with its output in folder/bench.out and bench.err. A run past minutes is ended with its
    whole process group."""
    out, err = Path(folder) / "bench.out", Path(folder) / "bench.err"
    with open(out, "w") as stdout, open(err, "w") as stderr:
        process = subprocess.Popen(arguments, cwd=ROOT, stdout=stdout, stderr=stderr, env=environment,
                                   start_new_session=True)
        expired = threading.Event()

        def stop():
            expired.set()
            try:
                os.killpg(process.pid, signal.SIGKILL)
            except ProcessLookupError:
                pass

        timer = threading.Timer(minutes * 60, stop)
        timer.start()
        _, status, usage = os.wait4(process.pid, 0)
        timer.cancel()
    return (os.waitstatus_to_exitcode(status), out.read_text(errors="replace"), err.read_text(errors="replace"),
            (usage.ru_utime + usage.ru_stime) / 60, expired.is_set())


def values(text):
    """{name: value} of the 'name = number' lines that meas and print wrote. Failed measures are left out."""
    found = {}
    for name, number in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(?:$|at|from|targ)", text):
        found[name.lower()] = float(number)
    return found


def read_table(path):
    """Columns of a wrdata file (time and value pairs), as one time column and the value columns."""
    import numpy
    data = numpy.loadtxt(path)
    if data.ndim != 2 or data.shape[0] < 2:
        raise SimulationError(f"{path}: no waveform")
    return data[:, 0], data[:, 1::2]
