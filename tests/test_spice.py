import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from sim import spice  # noqa: E402


def test_pool_takes_every_core_when_run_alone(monkeypatch):
    monkeypatch.delenv("CAHRINGCDR_JOBS", raising=False)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr(spice.os, "cpu_count", lambda: 8)
    assert spice.pool_size() == 8
    monkeypatch.setattr(spice.os, "cpu_count", lambda: 3)
    assert spice.pool_size() == 3
    monkeypatch.setattr(spice.os, "cpu_count", lambda: None)
    assert spice.pool_size() == 1


def test_share_is_a_quarter_of_the_cores_under_signoff_and_the_pool_every_core(monkeypatch, tmp_path):
    monkeypatch.delenv("CAHRINGCDR_JOBS", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(spice.os, "cpu_count", lambda: 8)
    assert spice.own_share() == 2 and spice.pool_size() == 8 and spice.borrows()
    monkeypatch.setattr(spice.os, "cpu_count", lambda: 2)
    assert spice.own_share() == 1 and spice.pool_size() == 2


def test_jobs_from_the_environment(monkeypatch, tmp_path):
    monkeypatch.setattr(spice.os, "cpu_count", lambda: 8)
    monkeypatch.setenv("CAHRINGCDR_JOBS", "3")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert spice.pool_size() == 3
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert spice.pool_size() == 3 and spice.own_share() == 3 and not spice.borrows()
    monkeypatch.setenv("CAHRINGCDR_JOBS", "0")
    with pytest.raises(ValueError):
        spice.pool_size()


@pytest.mark.parametrize("garbled", ["", "two", "2.5", "-1", " "])
def test_garbled_jobs_fail(monkeypatch, garbled):
    monkeypatch.setattr(spice.os, "cpu_count", lambda: 8)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("CAHRINGCDR_JOBS", garbled)
    with pytest.raises(ValueError, match="CAHRINGCDR_JOBS"):
        spice.pool_size()


def test_busy_cores_reads_the_running_field(tmp_path):
    loadavg = tmp_path / "loadavg"
    loadavg.write_text("0.41 0.66 2.87 5/169 15887\n")
    assert spice.busy_cores(loadavg) == 4
    loadavg.write_text("0.41 0.66 2.87 1/169 15887\n")
    assert spice.busy_cores(loadavg) == 0


@pytest.mark.parametrize("garbled", ["", "0.41 0.66 2.87", "0.41 0.66 2.87 five/169 1", "0.41 0.66 2.87 5 1"])
def test_busy_cores_fails_on_a_garbled_file(tmp_path, garbled):
    loadavg = tmp_path / "loadavg"
    loadavg.write_text(garbled)
    with pytest.raises(ValueError, match="running/total"):
        spice.busy_cores(loadavg)


def test_busy_cores_fails_on_a_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        spice.busy_cores(tmp_path / "loadavg")


class Stop(Exception):
    pass


def admitter(monkeypatch, tmp_path, running, busy_readings, signoff=True):
    monkeypatch.delenv("CAHRINGCDR_JOBS", raising=False)
    if signoff:
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    else:
        monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr(spice.os, "cpu_count", lambda: 8)
    monkeypatch.setattr(spice, "RUNNING", [running])
    monkeypatch.setattr(spice, "LAST_BORROWED", [float("-inf")])
    readings, pauses = list(busy_readings), []

    def pause(seconds):
        pauses.append(seconds)
        if len(pauses) > 20:
            raise Stop

    def busy():
        return readings.pop(0) if len(readings) > 1 else readings[0]

    return lambda beside=False: spice.admit(beside, busy=busy, pause=pause, clock=lambda: 100.0), pauses


def test_a_run_within_the_share_starts_at_once(monkeypatch, tmp_path):
    admit, pauses = admitter(monkeypatch, tmp_path, running=1, busy_readings=[30])
    admit()
    assert pauses == [] and spice.RUNNING == [2]


def test_a_run_beyond_the_share_waits_for_an_idle_core(monkeypatch, tmp_path):
    admit, pauses = admitter(monkeypatch, tmp_path, running=2, busy_readings=[9, 8, 7])
    admit()
    assert len(pauses) == 2 and spice.RUNNING == [3] and spice.LAST_BORROWED == [100.0]


def test_a_second_borrowed_run_waits_for_the_first_to_show(monkeypatch, tmp_path):
    admit, pauses = admitter(monkeypatch, tmp_path, running=3, busy_readings=[0])
    monkeypatch.setattr(spice, "LAST_BORROWED", [99.8])
    with pytest.raises(Stop):
        admit()
    assert spice.RUNNING == [3]


def test_a_run_beside_starts_whatever_the_machine_holds(monkeypatch, tmp_path):
    admit, pauses = admitter(monkeypatch, tmp_path, running=5, busy_readings=[40])
    admit(beside=True)
    assert pauses == [] and spice.RUNNING == [6]


def test_a_bench_alone_never_borrows_beyond_its_jobs(monkeypatch, tmp_path):
    admit, pauses = admitter(monkeypatch, tmp_path, running=2, busy_readings=[0], signoff=False)
    monkeypatch.setenv("CAHRINGCDR_JOBS", "2")
    with pytest.raises(Stop):
        admit()
    assert spice.RUNNING == [2]
    spice.release()
    assert spice.RUNNING == [1]


def bias_instance(text, name=""):
    line = next(line for line in text.splitlines() if line.startswith(f"xbias{name} "))
    return line.split()


def test_bias_block_wires_the_named_outputs_and_parks_the_others():
    text = spice.bias_block({3: "latch", 17: "converter"})
    pins = bias_instance(text)
    assert len(pins) == 1 + 1 + 19 + 3
    assert pins[1] == "iref" and pins[2 + 3] == "latch" and pins[2 + 17] == "converter" and pins[-1] == "bias"
    assert pins[2 + 4] == "spare4"
    assert "Nspare4 spare4 spare4 0 0 nmos_lvt nfin=6" in text
    assert "Nspare3 " not in text and "Nspare17 " not in text
    assert text.count("Nspare") == 17
    assert "iref reference iref 20u" in text and "vreference reference 0 {vdd}" in text


def test_bias_blocks_with_names_share_no_nets():
    first, second = spice.bias_block({0: "b0_a"}, "_a"), spice.bias_block({0: "b0_b"}, "_b")
    nets_first = set(bias_instance(first, "_a")[1:-3])
    nets_second = set(bias_instance(second, "_b")[1:-3])
    assert not nets_first & nets_second
    assert "iref_a reference_a iref_a 20u" in first


CELLS = """.subckt top a b vdd vss
Rtop a b {1k*rscale} $ top resistor
Xleg0 a mid vdd vss leg
Xleg1 b mid vdd vss leg
.ends
.subckt leg out in vdd vss
Nsource tail in vss vss nmos_lvt nfin=8 $ source
Nsteer out in tail vss nmos_rvt nfin=1
Cwire_tail tail vss {0.15f*wire*cscale}
.ends
"""


def test_flatten_names_devices_and_nets_by_instance():
    text = spice.flatten(spice.subcircuits(CELLS), "top")
    lines = text.splitlines()
    assert lines[0] == ".subckt top a b vdd vss" and lines[-1] == ".ends"
    assert lines[1] == "Rtop a b {1k*rscale} $ top resistor"
    assert lines[2] == "Nleg0_source leg0_tail mid vss vss nmos_lvt nfin=8 $ source"
    assert lines[3] == "Nleg0_steer a mid leg0_tail vss nmos_rvt nfin=1"
    assert lines[4] == "Cleg0_wire_tail leg0_tail vss {0.15f*wire*cscale}"
    assert lines[6] == "Nleg1_steer b mid leg1_tail vss nmos_rvt nfin=1"
    assert not any(line.startswith("X") for line in lines)


@pytest.mark.parametrize("garble", ["missing cell", "short instance", "unknown device"])
def test_flatten_of_a_garbled_cell_fails(garble):
    cells = spice.subcircuits(CELLS)
    if garble == "missing cell":
        del cells["leg"]
    elif garble == "short instance":
        cells["top"] = cells["top"].replace("Xleg1 b mid vdd vss leg", "Xleg1 b mid vss leg")
    else:
        cells["leg"] = cells["leg"].replace("Nsteer", "Lsteer")
    with pytest.raises(spice.SimulationError):
        spice.flatten(cells, "top")


def test_a_grouped_run_gives_its_exit_code_and_output(tmp_path):
    script = "import sys; print('out'); print('err', file=sys.stderr); sys.exit(3)"
    code, out, err, minutes, expired = spice.run_grouped([sys.executable, "-c", script], tmp_path, None, 1)
    assert (code, out.strip(), err.strip(), expired) == (3, "out", "err", False) and minutes >= 0


def test_a_grouped_run_past_its_limit_is_killed_and_says_so(tmp_path):
    code, _, _, _, expired = spice.run_grouped(["sleep", "30"], tmp_path, None, 0.02)
    assert expired and code == -9
