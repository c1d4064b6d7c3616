# ==============================================================================
# test_sim.py            tests of the ngspice run helpers
# ==============================================================================
import os
from pathlib import Path

import pytest

from leajit import sim, waves
from leajit.sim import SimulationError

NS = 1e-9

PULSE_DECK = """\
pulse into an rc load
v1 a 0 pulse(0 1.8 1n 100p 100p 4.9n 10n)
r1 a b 1k
c1 b 0 10f
.tran 10p 30n
.meas tran trise when v(a)=0.9 rise=2
{extra}
.control
set wr_singlescale
set wr_vecnames
run
wrdata wave.txt v(a) v(b)
echo "drawn = -1.5e-3"
quit
.endc
.end
"""


def fake_ngspice(folder, script):
    """An ngspice stand-in on PATH that runs script (sh) in place of a simulation."""
    folder.mkdir(exist_ok=True)
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(0o755)
    return folder


# ==============================================================================
# corner
# ==============================================================================

def test_corner_defaults_to_tt(outside_signoff):
    where = sim.corner()
    assert where == sim.Corner("tt", process="tt", vdd=1.80, temp=27.0, res="typical", cap="typical",
                               seed=1, ndiv=16)


def test_corner_reads_signoff_variables(outside_signoff, monkeypatch):
    for name, value in dict(CORNER="ss", PROCESS="ss", VDD="1.71", TEMP="-40", SEED="7", NDIV="8").items():
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    where = sim.corner()
    assert (where.name, where.process, where.res, where.cap) == ("ss", "ss", "high", "high")
    assert where.vdd == 1.71 and where.temp == -40.0
    assert where.seed == 7 and where.ndiv == 8


def test_corner_table_fills_what_signoff_leaves_out(outside_signoff, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ff")
    where = sim.corner()
    assert (where.process, where.vdd, where.temp, where.res, where.cap) == ("ff", 1.89, 125.0, "low", "low")


def test_corner_variables_override_table(outside_signoff, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    monkeypatch.setenv("SIGNOFF_VDD", "1.89")
    monkeypatch.setenv("SIGNOFF_NDIV", "16.0")
    monkeypatch.setenv("SIGNOFF_SEED", "")
    where = sim.corner()
    assert (where.process, where.vdd, where.temp, where.ndiv, where.seed) == ("tt", 1.89, -40.0, 16, 1)


def test_corner_of_process_only(outside_signoff, monkeypatch):
    monkeypatch.setenv("SIGNOFF_PROCESS", "ss")
    where = sim.corner()
    assert (where.name, where.process, where.vdd) == ("tt", "ss", 1.80)


def test_corner_refuses_unknown_name(outside_signoff, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit")
    with pytest.raises(SimulationError):
        sim.corner()


@pytest.mark.parametrize("name, value", [("SIGNOFF_VDD", "high"), ("SIGNOFF_SEED", "x1"), ("SIGNOFF_NDIV", "")])
def test_corner_refuses_unreadable_setting(outside_signoff, monkeypatch, name, value):
    monkeypatch.setenv(name, value)
    with pytest.raises(SimulationError):
        sim.corner()


# ==============================================================================
# model header
# ==============================================================================

def test_kit_header_refuses_unknown_process():
    where = sim.Corner("nokit", process="nokit", vdd=1.8, temp=27, res="typical", cap="typical")
    with pytest.raises(SimulationError):
        sim._kit_header(where)


def test_kit_header_refuses_missing_library(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SimulationError):
        sim._kit_header(sim.Corner("tt", **sim.CORNERS["tt"]))


@pytest.mark.parametrize("name, fet, rescap, level", [
    ("tt", "parameters_fet_tt", "res_typical__cap_typical", "nom"),
    ("ss", "parameters_fet_ss", "res_high__cap_high",       "high"),
    ("ff", "parameters_fet_ff", "res_low__cap_low",         "low"),
])
def test_kit_header_of_each_corner(name, fet, rescap, level):
    body = sim._kit_header(sim.Corner(name, **sim.CORNERS[name]))
    includes = [Path(line.split()[1]) for line in body.splitlines() if line.startswith(".include")]
    assert includes and all(path.is_file() for path in includes)
    names = [path.stem for path in includes]
    assert fet in names and rescap in names and f"{rescap}__lin" in names
    assert f"parameters_res_{level}" in names and f"parameters_cap_{level}" in names
    assert not any(other in names for other in ("parameters_fet_tt", "parameters_fet_ss", "parameters_fet_ff")
                   if other != fet)
    assert ".lib" not in body and ".endl" not in body


def test_header_written_outside_signoff(outside_signoff, tmp_path):
    where = sim.Corner("ss", seed=3, ndiv=8, **sim.CORNERS["ss"])
    path = sim.header(where, tmp_path)
    lines = path.read_text().splitlines()
    assert path == tmp_path / "header.spice"
    for line in (".temp -40.0", ".param vdd=1.71", ".param ndiv=8", ".option seed=3"):
        assert line in lines
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text().splitlines()


def test_header_of_signoff(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "given.spice"))
    assert sim.header(sim.Corner("tt", **sim.CORNERS["tt"]), tmp_path) == tmp_path / "given.spice"
    assert not (tmp_path / "header.spice").exists()


# ==============================================================================
# netlist and workdir
# ==============================================================================

def test_netlist_joins_blocks_in_order(outside_signoff, monkeypatch, tmp_path):
    (tmp_path / "analog").mkdir()
    (tmp_path / "analog" / "first.sp").write_text(".subckt first a\n.ends\n")
    (tmp_path / "analog" / "second.sp").write_text(".subckt second b\n.ends\n")
    monkeypatch.setattr(sim, "ROOT", tmp_path)
    path = sim.netlist(tmp_path, ["second", "first"])
    text = path.read_text()
    assert path == tmp_path / "cells.spice"
    assert text.index(".subckt second") < text.index(".subckt first")


def test_netlist_refuses_missing_block(outside_signoff, monkeypatch, tmp_path):
    (tmp_path / "analog").mkdir()
    monkeypatch.setattr(sim, "ROOT", tmp_path)
    with pytest.raises(SimulationError):
        sim.netlist(tmp_path, ["nokit"])


def test_netlist_of_signoff(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "given.spice"))
    assert sim.netlist(tmp_path) == tmp_path / "given.spice"


def test_workdir(outside_signoff, monkeypatch, tmp_path):
    monkeypatch.setattr(sim, "ROOT", tmp_path)
    assert sim.workdir("ring") == tmp_path / "build" / "run" / "ring"
    assert (tmp_path / "build" / "run" / "ring").is_dir()

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "signoff"))
    assert sim.workdir("ring") == tmp_path / "signoff"
    assert (tmp_path / "signoff").is_dir()


# ==============================================================================
# measures
# ==============================================================================

LOG = """\
  Measurements for Transient Analysis

tdelay              =  1.234567e-09 targ=  2.234567e-09 trig=  1.000000e-09
fosc = 6.25e+08
Phase_Error = -30
offset = -2.5E-3
gain = +12
ratio = .5
count = 16.
"""


def test_measures_reads_numbers():
    found = sim.measures(LOG, ["tdelay", "fosc", "phase_error", "offset", "gain", "ratio", "count"])
    assert found["tdelay"] == 1.234567e-09
    assert found["fosc"] == 6.25e8
    assert found["phase_error"] == -30
    assert found["offset"] == -2.5e-3
    assert found["gain"] == 12 and found["ratio"] == 0.5 and found["count"] == 16
    assert "targ" not in found and "trig" not in found


def test_measures_names_ignore_case():
    assert sim.measures(LOG, ["FOSC", "Phase_Error"])["phase_error"] == -30


@pytest.mark.parametrize("log", [
    "",
    "fosc = 6.25e+08\n",
    "jitter = failed\n",
    "jitter = nan\n",
    "jitter = inf\n",
    "jitter = 5ps\n",
    "jitter = 1.2.3\n",
    "jitter =\n",
    "echo jitter = 5\n",
    "  .meas tran jitter = 5 failed!\n",
])
def test_measures_refuses_missing_name(log):
    with pytest.raises(SimulationError):
        sim.measures(log, ["jitter"])


def test_measures_without_names_asked():
    assert sim.measures("no figures here\n") == {}


# ==============================================================================
# run
# ==============================================================================

def test_run_without_ngspice(monkeypatch, tmp_path):
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(SimulationError):
        sim.run("title\n.end\n", tmp_path, "deck")


def test_run_returns_log(outside_signoff, monkeypatch, tmp_path):
    tools = fake_ngspice(tmp_path / "bin", 'echo "args $1 $2 threads $OMP_NUM_THREADS init $SPICE_USERINIT_DIR"\n'
                                             'echo "fosc = 6.25e8"\n')
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    log = sim.run("title\n.end", tmp_path, "deck")
    assert f"args -b deck.sp threads 1 init {tmp_path}" in log
    assert sim.measures(log, ["fosc"])["fosc"] == 6.25e8
    assert (tmp_path / "deck.sp").read_text() == "title\n.end\n"
    assert (tmp_path / "deck.log").read_text() == log
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text().splitlines()


@pytest.mark.parametrize("script", [
    'echo "Error: measure  tdelay  (TRIG) : out of interval"\n',
    'echo "doAnalyses: TRAN:  Timestep too small; time = 1e-9" >&2\n',
    'echo "Could not find a valid modelname" >&2\n',
    'echo "Error: no such vector v(x)"\n',
    'echo "fosc = 6.25e8"\nexit 1\n',
])
def test_run_raises_on_ngspice_error(outside_signoff, monkeypatch, tmp_path, script):
    tools = fake_ngspice(tmp_path / "bin", script)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(SimulationError):
        sim.run("title\n.end\n", tmp_path, "deck")
    assert (tmp_path / "deck.log").exists()


def test_run_stops_at_time_limit(outside_signoff, monkeypatch, tmp_path):
    tools = fake_ngspice(tmp_path / "bin", "exec sleep 10\n")
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(SimulationError):
        sim.run("title\n.end\n", tmp_path, "deck", minutes=0.005)


PROGRESS_SCRIPT = """\
echo "fosc = 6.25e8"
for at in 1.00000e-07 2.50000e-07 4.00000e-07 6.00000e-07; do
    printf ' Reference value :  %s\\r' "$at" {stream}
    sleep 0.3
done
printf ' Reference value :  8.0' {stream}
echo "No. of Data Rows : 42" >&2
"""


@pytest.mark.parametrize("stream", ["", ">&2"])
def test_run_prints_progress(outside_signoff, monkeypatch, tmp_path, capsys, stream):
    tools = fake_ngspice(tmp_path / "bin", PROGRESS_SCRIPT.format(stream=stream))
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    log = sim.run("title\n.end\n", tmp_path, "deck", progress=(8e-7, 0.25))
    printed = capsys.readouterr().out.splitlines()

    assert printed, "no progress was printed"
    assert all(line.startswith("deck: ") and " of 0.800 us simulated (" in line for line in printed)
    shares = [int(line.split("(")[1].split("%")[0]) for line in printed]
    assert shares == sorted(shares) and set(shares) <= {12, 31, 50, 75}
    assert shares[-1] >= 50
    assert not any("=" in line for line in printed)

    # the progress is kept out of the log, the rest of stderr is not
    assert "Reference value" not in log.replace(" Reference value :  8.0", "")
    assert "No. of Data Rows : 42" in log
    assert sim.measures(log, ["fosc"])["fosc"] == 6.25e8


def test_run_is_quiet_without_progress(outside_signoff, monkeypatch, tmp_path, capsys):
    tools = fake_ngspice(tmp_path / "bin", PROGRESS_SCRIPT.format(stream=">&2"))
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    log = sim.run("title\n.end\n", tmp_path, "deck")
    assert capsys.readouterr().out == ""
    assert "1.00000e-07" not in log and "6.00000e-07" not in log


def test_run_progress_of_a_failed_run(outside_signoff, monkeypatch, tmp_path, capsys):
    tools = fake_ngspice(tmp_path / "bin", "printf ' Reference value :  1e-07\\r' >&2\nsleep 0.6\nexit 1\n")
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(SimulationError):
        sim.run("title\n.end\n", tmp_path, "deck", progress=(1e-6, 0.1))


@pytest.mark.parametrize("progress, kept", [((1e-6, 60), False), (None, True)])
def test_run_with_progress_drops_norefvalue(monkeypatch, tmp_path, progress, kept):
    given = tmp_path / "signoff_init"
    given.mkdir()
    (given / ".spiceinit").write_text("set num_threads=1\nset norefvalue\nset ngbehavior=hsa\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(given))
    tools = fake_ngspice(tmp_path / "bin", 'cat "$SPICE_USERINIT_DIR/.spiceinit"\n')
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")

    log = sim.run("title\n.end\n", tmp_path, "deck", progress=progress)
    assert ("set norefvalue" in log) == kept
    assert "set num_threads=1" in log and "set ngbehavior=hsa" in log
    assert (given / ".spiceinit").read_text().count("norefvalue") == 1


# ---- short runs of the real ngspice ------------------------------------------

def test_run_of_pulse_deck(outside_signoff, tmp_path):
    log = sim.run(PULSE_DECK.format(extra=""), tmp_path, "pulse")
    found = sim.measures(log, ["trise", "drawn"])
    assert found["trise"] == pytest.approx(11.05 * NS, rel=1e-5)
    assert found["drawn"] == -1.5e-3

    wave = waves.read_wrdata(tmp_path / "wave.txt")
    assert list(wave) == ["time", "v(a)", "v(b)"]
    rises = waves.crossings(wave["time"], wave["v(a)"], 0.9, "rise")
    falls = waves.crossings(wave["time"], wave["v(a)"], 0.9, "fall")
    assert rises == pytest.approx([1.05 * NS, 11.05 * NS, 21.05 * NS], abs=1e-15)
    assert falls == pytest.approx([6.05 * NS, 16.05 * NS, 26.05 * NS], abs=1e-15)
    assert waves.frequency(rises) == pytest.approx(100e6, rel=1e-9)


def test_run_raises_on_failed_measure(outside_signoff, tmp_path):
    deck = PULSE_DECK.format(extra=".meas tran tnever when v(a)=5 rise=1")
    with pytest.raises(SimulationError):
        sim.run(deck, tmp_path, "pulse")
