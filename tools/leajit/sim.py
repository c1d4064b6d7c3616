# ==============================================================================
# sim.py                 ngspice runs at one corner
# ==============================================================================
import os
import re
import subprocess
import threading
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BLOCKS = ["ring", "div", "dtc", "bbpd", "pfd", "cp", "lf", "bias", "obuf"]

# Corners of the locked limits, for runs made outside signoff
CORNERS = {
    "tt": dict(process="tt", vdd=1.80, temp=27.0, res="typical", cap="typical"),
    "ss": dict(process="ss", vdd=1.71, temp=-40.0, res="high", cap="high"),
    "ff": dict(process="ff", vdd=1.89, temp=125.0, res="low", cap="low"),
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                        r"could not find a valid modelname|unable to open|no such vector|undefined parameter", re.I | re.M)

# ngspice ends each progress line with a carriage return, so only whole values are read
REFERENCE = re.compile(rf"[ \t]*Reference value\s*:\s*({NUMBER})\r")


class SimulationError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str
    seed: int = 1
    ndiv: int = 16


def corner():
    """The corner that signoff names in the environment, or the typical corner."""
    name = os.environ.get("SIGNOFF_CORNER", "tt")
    if name not in CORNERS and "SIGNOFF_PROCESS" not in os.environ:
        raise SimulationError(f"unknown corner {name!r}: it is none of {', '.join(CORNERS)} and names no process")
    base = dict(CORNERS.get(name, CORNERS["tt"]))
    for key in ("process", "res", "cap"):
        base[key] = os.environ.get(f"SIGNOFF_{key.upper()}", base[key])
    try:
        for key in ("vdd", "temp"):
            if f"SIGNOFF_{key.upper()}" in os.environ:
                base[key] = float(os.environ[f"SIGNOFF_{key.upper()}"])
        seed = int(os.environ.get("SIGNOFF_SEED") or 1)
        ndiv = int(float(os.environ.get("SIGNOFF_NDIV", 16)))
    except ValueError as error:
        raise SimulationError(f"unreadable corner setting: {error}") from None
    return Corner(name, seed=seed, ndiv=ndiv, **base)


def workdir(name):
    """signoff's run folder, or a folder of our own under build/run."""
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "run" / name).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def _kit_header(where):
    """Model cards of the kit's combined library for a corner, as signoff writes them."""
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    library = pdk / "sky130.lib.spice"
    if not library.exists():
        raise SimulationError(f"no SKY130 model library at {library}")
    text = library.read_text()
    section = re.search(rf"^\.lib {where.process}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not section:
        raise SimulationError(f"the model library has no section {where.process}")
    lines = []
    for line in section[1].splitlines():
        words = line.split()
        if line.startswith(".include "):
            lines.append(f".include {pdk / words[1].strip(chr(34) + chr(39))}")
        elif line.startswith("."):
            lines.append(line)
    body = "\n".join(lines)
    res = {"typical": "nom"}.get(where.res, where.res)
    cap = {"typical": "nom"}.get(where.cap, where.cap)
    body = body.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
    body = body.replace("res_typical__cap_typical", f"res_{where.res}__cap_{where.cap}")
    return body


def header(where, folder):
    """Path of the model header: signoff's, or one written here for runs outside signoff."""
    if os.environ.get("SIGNOFF_HEADER"):
        return Path(os.environ["SIGNOFF_HEADER"])
    path = Path(folder) / "header.spice"
    path.write_text(f"* {where.name}\n{_kit_header(where)}\n"
                    f".option seed={where.seed}\n.temp {where.temp}\n.param vdd={where.vdd}\n.param ndiv={where.ndiv}\n")
    _spiceinit(folder)
    return path


def netlist(folder, blocks=BLOCKS):
    """Path of the blocks' netlist: signoff's, or the schematics of analog/ joined here."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return Path(os.environ["SIGNOFF_NETLIST"])
    path = Path(folder) / "cells.spice"
    files = [ROOT / "analog" / f"{block}.sp" for block in blocks]
    if missing := [str(file) for file in files if not file.exists()]:
        raise SimulationError(f"no schematic {', '.join(missing)}")
    path.write_text("\n".join(file.read_text() for file in files))
    return path


def _spiceinit(folder):
    Path(folder, ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=15\n")


def _with_progress(source, folder):
    """A copy of the .spiceinit in source without norefvalue, which stops ngspice's progress output.

    signoff's init sets it, and no command in a deck can clear it again.
    """
    folder.mkdir(exist_ok=True)
    init = source / ".spiceinit"
    lines = init.read_text().splitlines() if init.exists() else []
    kept = [line for line in lines if "norefvalue" not in line.lower()]
    (folder / ".spiceinit").write_text("".join(line + "\n" for line in kept))
    return folder


def run(deck, folder, name, minutes=30, progress=None):
    """Run a deck in folder; returns the log. Any ngspice error raises SimulationError.

    progress = (stop, seconds) prints the simulated time against the stop time every so many
    seconds, from the reference values that ngspice writes as it goes (to stdout or stderr).
    """
    folder = Path(folder)
    path = folder / f"{name}.sp"
    # signoff's init prints 11 digits, which at microseconds cannot tell apart the femtosecond steps
    # ngspice takes at a breakpoint, and a waveform would then repeat a time
    deck = re.sub(r"(?im)^\.control[ \t]*$", ".control\nset numdgt=15", deck, count=1)
    path.write_text(deck if deck.endswith("\n") else deck + "\n")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    if "SPICE_USERINIT_DIR" not in env:
        _spiceinit(folder)
        env["SPICE_USERINIT_DIR"] = str(folder)
    if progress:
        env["SPICE_USERINIT_DIR"] = str(_with_progress(Path(env["SPICE_USERINIT_DIR"]), folder / f"{name}_init"))
    try:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, env=env,
                                   stdout=subprocess.PIPE, stderr=subprocess.PIPE)
    except FileNotFoundError:
        raise SimulationError("ngspice is not installed") from None

    # ---- both pipes drained beside the wait, so neither fills
    reached = []
    readers = [_Reader(process.stdout, reached), _Reader(process.stderr, reached)]
    started = time.monotonic()
    report = started + progress[1] if progress else None
    while True:
        try:
            process.wait(timeout=0.5)
            break
        except subprocess.TimeoutExpired:
            now = time.monotonic()
            if now - started > minutes * 60:
                process.kill()
                process.wait()
                raise SimulationError(f"{name} ran past {minutes} minutes") from None
            if report is not None and now >= report:
                report += progress[1]
                if reached:
                    stop = progress[0]
                    print(f"{name}: {reached[-1] * 1e6:.3f} of {stop * 1e6:.3f} us simulated "
                          f"({100 * reached[-1] / stop:.0f}%) after {(now - started) / 60:.1f} min", flush=True)
    for reader in readers:
        reader.join()

    log = "".join(REFERENCE.sub("", reader.text()) for reader in readers)
    (folder / f"{name}.log").write_text(log)
    bad = [line.strip() for line in log.splitlines() if ERROR_LINE.search(line)]
    if process.returncode != 0 or bad:
        raise SimulationError(f"{name}: {bad[0] if bad else f'ngspice exit {process.returncode}'} (see {folder / (name + '.log')})")
    return log


class _Reader(threading.Thread):
    """Collects a pipe, and the reference values that it carries into reached."""

    def __init__(self, pipe, reached):
        super().__init__(daemon=True)
        self.pipe, self.reached, self.parts = pipe, reached, []
        self.start()

    def run(self):
        tail = ""
        for chunk in iter(lambda: self.pipe.read1(1 << 16), b""):
            self.parts.append(chunk)
            tail += chunk.decode(errors="replace")
            found = [float(value) for value in REFERENCE.findall(tail)]
            if found:
                self.reached.append(found[-1])
            tail = tail[-200:]

    def text(self):
        return b"".join(self.parts).decode(errors="replace")


def measures(log, names=()):
    """The 'name = value' lines of a log. Every name asked for must be there with a number."""
    found = {}
    for match in re.finditer(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})(?=\s|$)", log):
        found[match[1].lower()] = float(match[2])
    failed = [name for name in names if name.lower() not in found]
    if failed:
        raise SimulationError(f"measure {', '.join(failed)} failed")
    return found
