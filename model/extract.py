# Device parameter extraction

import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

STEP = 0.002
SOURCE_STEP = 0.2
MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}


class ExtractionError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


CORNERS = {
    "tt": Corner("tt", "tt", 1.2, 27.0),
    "ss": Corner("ss", "ss", 1.08, 125.0),
    "ss_cold": Corner("ss_cold", "ss", 1.08, -40.0),
    "ff_hot": Corner("ff_hot", "ff", 1.32, 125.0),
    "ff_cold": Corner("ff_cold", "ff", 1.32, -40.0),
}


@dataclass(frozen=True)
class Device:
    kind: str
    w: float
    l: float
    vt0: float
    n: float
    kp: float

    @property
    def beta(self):
        return self.kp * self.w / self.l


def deck(kind, w, l, corner, source):
    if kind not in MODELS:
        raise ExtractionError(f"unknown device kind '{kind}'")
    if kind == "nmos":
        supplies = f"vgate gate 0 0\nvsource source 0 {source}"
        body = "0"
    else:
        supplies = f"vgate supply gate 0\nvsource supply source {source}"
        body = "supply"
    return f"""* {MODELS[kind]} W {w} um L {l} um, source at {source} V
.lib cornerMOSlv.lib mos_{corner.process}
.option temp={corner.temp}
vsupply supply 0 {corner.vdd}
{supplies}
XM1 gate gate source {body} {MODELS[kind]} w={w}u l={l}u ng=1
.control
set nopage
dc vgate 0 {corner.vdd + source:.4f} {STEP}
let id = -i(vgate)
print id
.endc
.end
"""


def mismatch_avt(kind="nmos", library=None):
    """Pelgrom A_VT of a device kind in V um, from the kit's mismatch library"""
    if kind not in MODELS:
        raise ExtractionError(f"unknown device kind '{kind}'")
    if library is None:
        root = os.environ.get("PDK_ROOT", "/opt/pdk")
        library = Path(root) / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
    library = Path(library)
    if not library.is_file():
        raise ExtractionError(f"{library}: mismatch library is missing")

    # The kit divides delvto_mm by sqrt(m l w) with l and w in um
    name = f"sg13g2_lv_{kind}_delvto_mm"
    found = re.findall(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", library.read_text(errors="replace"), re.M)
    if len(found) != 1:
        raise ExtractionError(f"{library}: {len(found)} definitions of {name}, expected one")
    try:
        value = float(found[0])
    except ValueError:
        raise ExtractionError(f"{library}: cannot read {name} = {found[0]}") from None
    if not value > 0:
        raise ExtractionError(f"{library}: {name} = {value} is not positive")
    return value


def run_sweep(folder, text):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    root = os.environ.get("PDK_ROOT", "/opt/pdk")

    # Write the kit's start-up file with one solver thread
    init = Path(root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not init.is_file():
        raise ExtractionError(f"{init}: ngspice start-up file of the kit is missing")
    shutil.copy(init, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as handle:
        handle.write("\nset num_threads=1\n")
    (folder / "deck.sp").write_text(text)

    # Run ngspice in the folder and keep both streams in the log
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=root, OMP_NUM_THREADS="1")
    log = folder / "deck.log"
    try:
        with open(log, "w") as handle:
            completed = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                       stdout=handle, stderr=subprocess.STDOUT)
    except OSError as error:
        raise ExtractionError(f"{log}: ngspice did not run ({error})") from error
    if completed.returncode != 0:
        errors = [line for line in log.read_text(errors="replace").splitlines() if "error" in line.lower()]
        raise ExtractionError(f"{log}: ngspice exited with {completed.returncode}: {errors[:1]}")
    return log


def read_sweep(log, vector="id"):
    log = Path(log)
    if not log.is_file():
        raise ExtractionError(f"{log}: sweep log is missing")
    lines = log.read_text(errors="replace").splitlines()
    if not any(line.strip() for line in lines):
        raise ExtractionError(f"{log}: sweep log is empty")

    # Check for errors and the header of the printed vector
    expected = None
    header = False
    for number, line in enumerate(lines, 1):
        if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE):
            raise ExtractionError(f"{log}:{number}: ngspice error: {line.strip()}")
        match = re.match(r"No\. of Data Rows\s*:\s*(\d+)", line)
        if match:
            expected = int(match.group(1))
        if line.split()[:3] == ["Index", "v-sweep", vector]:
            header = True
    if expected is None or not header:
        raise ExtractionError(f"{log}: no printed sweep of vector '{vector}'")

    # Read the numbered rows
    rows = []
    for number, line in enumerate(lines, 1):
        if not re.match(r"\d+\s", line):
            continue
        fields = line.split()
        try:
            index, sweep, value = int(fields[0]), float(fields[1]), float(fields[2])
        except (ValueError, IndexError):
            raise ExtractionError(f"{log}:{number}: cannot read the row '{line.strip()}'") from None
        if len(fields) != 3 or index != len(rows) or not np.isfinite([sweep, value]).all():
            raise ExtractionError(f"{log}:{number}: cannot read the row '{line.strip()}'")
        rows.append((sweep, value))
    if len(rows) != expected:
        raise ExtractionError(f"{log}: {len(rows)} rows read, ngspice reported {expected}")
    data = np.array(rows)
    return data[:, 0], data[:, 1]


def fit_line(log, current):
    sweep, drain = read_sweep(log)
    inside = (drain >= current / 2) & (drain <= 2 * current)
    if inside.sum() < 5 or drain.max() < 2 * current:
        raise ExtractionError(f"{log}: sweep does not span {current / 2:.3g} A to {2 * current:.3g} A")
    slope, offset = np.polyfit(sweep[inside], np.sqrt(drain[inside]), 1)
    if slope <= 0:
        raise ExtractionError(f"{log}: sqrt(I) does not rise with the gate voltage")
    return slope, -offset / slope


def extract_devices(devices, corner, folder="build/model", workers=4):
    """Extract VT0, n and KP of every device {name: (kind, w_um, l_um, current)}.

    The fit follows the strong-inversion form of the CSL formulas,
    I = beta/(2 n) (VG - VT0 - n VS)^2 with beta = KP W/L. Each device is
    diode connected with its body on its rail, so it stays in saturation.
    With the source on the rail, sqrt(I) against VG is a line of slope
    sqrt(KP W/(2 n L)) and intercept VT0. With the source raised by
    SOURCE_STEP, the intercept moves to VT0 + n SOURCE_STEP, which gives n.
    Both lines are fitted over drain currents from current/2 to 2 current,
    where current is the device's operating current in the stage (I for
    MN_DIODE and MP_SRC, and I times the W/L ratio of MN_IN to MN_DIODE for
    MN_IN, which is the diode's current density). PMOS voltages are taken
    from VDD down, so the PMOS VT0 is a positive magnitude.

    Sweeps run in folder/<corner>/<name>_gate and <name>_source, at most
    workers at a time. Returns {name: Device}.
    """
    base = Path(folder) / corner.name
    jobs = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for name, (kind, w, l, current) in devices.items():
            for sweep, source in (("gate", 0.0), ("source", SOURCE_STEP)):
                text = deck(kind, w, l, corner, source)
                jobs[name, sweep] = pool.submit(run_sweep, base / f"{name}_{sweep}", text)
        logs = {key: job.result() for key, job in jobs.items()}

    # Fit both sweeps of each device
    result = {}
    for name, (kind, w, l, current) in devices.items():
        slope, vt0 = fit_line(logs[name, "gate"], current)
        _, shifted = fit_line(logs[name, "source"], current)
        n = (shifted - vt0) / SOURCE_STEP
        kp = 2 * n * slope**2 * l / w
        result[name] = Device(kind, w, l, vt0, n, kp)
    return result


def extract_device(kind, w, l, corner, current, folder="build/model", workers=2):
    name = f"{kind}_w{w:g}_l{l:g}"
    return extract_devices({name: (kind, w, l, current)}, corner, folder, workers)[name]
