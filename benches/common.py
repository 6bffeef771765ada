"""What every command bench of varclk shares: the corner, ngspice runs, mismatch, a worker pool.

A command bench runs under signoff (`signoff sim signoff/varclk.toml BENCH --corner tt`), which sets
SIGNOFF_HEADER (models, temperature, corner parameters), SIGNOFF_NETLIST (the bench's cells) and
SIGNOFF_DIR (the run folder) and the corner's parameters. Each ngspice run gets a folder of its own
below SIGNOFF_DIR, one thread, and a deck that includes the header and the netlist.
"""
import math
import os
import random
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OSDI = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "asap7/models/osdi/bsimcmg.osdi")


class BenchError(Exception):
    """A simulation that failed or could not be read: the bench exits non-zero."""


def env(name, default=None):
    v = os.environ.get("SIGNOFF_" + name, default)
    if v is None:
        raise BenchError(f"SIGNOFF_{name} is not set: run the bench through signoff")
    return v


class Corner:
    """The corner signoff asked for, as numbers."""

    def __init__(self):
        self.name = env("CORNER")
        self.vdd = float(env("VDD"))
        self.temp = float(env("TEMP"))
        self.rscale = float(env("RSCALE"))
        self.cscale = float(env("CSCALE"))
        self.cwire = float(env("CWIRE"))
        self.avt = float(env("AVT_MV_UM"))
        self.samples = int(float(env("MISMATCH_SAMPLES")))
        self.header = env("HEADER")
        self.netlist = env("NETLIST")
        self.dir = env("DIR")


def jobs():
    """Size of a bench's own pool: signoff counts each command as one core."""
    return max(1, int(os.environ.get("VARCLK_JOBS", "2")))


def pmap(fn, items):
    """Map fn over items on the bench's pool, keeping order; the first failure is raised."""
    items = list(items)
    with ThreadPoolExecutor(max_workers=jobs()) as ex:
        return list(ex.map(fn, items))


def emit(name, value, fmt="{:.6g}"):
    """Print one figure the way signoff reads it: 'name = number'."""
    if value is None or (isinstance(value, float) and not math.isfinite(value)):
        raise BenchError(f"figure {name} has no finite value")
    print(f"{name} = " + fmt.format(value), flush=True)


def note(text):
    """A line of the bench's log that is not a figure."""
    print("# " + text, flush=True)


DONE = "VARCLK_RUN_DONE"


def run(corner, tag, body, control, tstop=None, netlist=None, timeout=3600):
    """Run one ngspice deck in its own folder below the corner's run folder.

    body: the circuit (sources, instances, options) without title, header or .end.
    control: lines of the .control block after which the run is judged; they should `run` (or
    `tran`, `op`, `dc`, `noise`) and may `wrdata` files into the folder.
    tstop: the transient's end, checked against the last time written by the first wrdata file.
    netlist: a netlist file to include in place of SIGNOFF_NETLIST (a mismatch copy).
    Returns (folder, log text). Raises BenchError when ngspice fails, aborts or did not finish.
    """
    d = os.path.join(corner.dir, tag)
    os.makedirs(d, exist_ok=True)
    with open(os.path.join(d, ".spiceinit"), "w") as f:
        f.write(f"set num_threads=1\nosdi {OSDI}\n")
    deck = [f"* varclk bench run {tag} at {corner.name}",
            f".include {corner.header}",
            f".include {netlist or corner.netlist}",
            body,
            ".control",
            "set noaskquit",
            control,
            f"echo {DONE}",
            ".endc",
            ".end", ""]
    path = os.path.join(d, "deck.sp")
    with open(path, "w") as f:
        f.write("\n".join(deck))
    try:
        p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=d, capture_output=True, text=True,
                           timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{tag}: ngspice did not finish within {timeout} s")
    log = p.stdout + p.stderr
    with open(os.path.join(d, "ngspice.log"), "w") as f:
        f.write(log)
    # A "singular matrix" warning inside gmin stepping that source stepping then resolves is not a
    # failure: the run is judged by its errors, aborts and by reaching its end (DONE, tstop).
    bad = [l for l in log.splitlines()
           if re.search(r"(?i)\berror\b|aborted|timestep too small|no convergence", l)
           and "is not an error" not in l]
    if p.returncode != 0 or DONE not in log or bad:
        raise BenchError(f"{tag}: ngspice failed (exit {p.returncode}) in {d}: "
                         + "; ".join(bad[:3] or log.splitlines()[-3:]))
    if tstop is not None:
        files = re.findall(r"wrdata\s+(\S+)", control)
        if not files:
            raise BenchError(f"{tag}: a transient bench must wrdata its waveforms")
        t = read_wrdata(os.path.join(d, files[0]))[0]
        if t[-1] < tstop * 0.999:
            raise BenchError(f"{tag}: the transient stopped at {t[-1]:.4g} s of {tstop:.4g} s")
    return d, log


def measures(log):
    """The 'name = value' lines that ngspice's meas and print wrote, as floats."""
    out = {}
    for m in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", log, re.M):
        try:
            out[m.group(1).lower()] = float(m.group(2))
        except ValueError:
            pass
    return out


def read_wrdata(path):
    """wrdata writes x, y pairs for every vector: return time and the y columns."""
    if not os.path.exists(path):
        raise BenchError(f"no waveform file {path}")
    a = np.loadtxt(path)
    if a.ndim != 2 or a.shape[0] < 2:
        raise BenchError(f"waveform file {path} is empty")
    return [a[:, 0]] + [a[:, i] for i in range(1, a.shape[1], 2)]


def crossings(t, v, level, rising=True):
    """Times at which v crosses level (rising or falling), by linear interpolation."""
    s = v - level
    if rising:
        idx = np.where((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        idx = np.where((s[:-1] > 0) & (s[1:] <= 0))[0]
    frac = s[idx] / (s[idx] - s[idx + 1])
    return t[idx] + frac * (t[idx + 1] - t[idx])


# Mismatch: every transistor gets delvtrand ~ N(0, sigma), sigma = avt / sqrt(nfin * 0.0705 um * L).
FIN_PITCH_UM = 0.0705


def sigma_mv(avt_mv_um, nfin, l_m):
    return avt_mv_um / math.sqrt(nfin * FIN_PITCH_UM * l_m * 1e6)


def mismatch_netlist(corner, seed, path=None):
    """Write a copy of the bench's netlist with delvtrand on every transistor, drawn from seed.

    The draw follows the order of the devices in the netlist, so a seed gives every bench the same
    offsets for the same circuit. Returns the path of the copy.
    """
    rng = random.Random(seed)
    src = open(corner.netlist).read().splitlines()
    out = []
    for line in src:
        code = line.split(";")[0]
        toks = code.split()
        if toks and toks[0][0] in "Nn" and len(toks) > 5 and "mos_" in toks[5]:
            nfin = float(re.search(r"nfin=([0-9.eE+-]+)", code).group(1))
            lm = re.search(r"\bl=([0-9.eE+-]+)(n?)", code)
            l_m = float(lm.group(1)) * (1e-9 if lm.group(2) else 1.0)
            dv = rng.gauss(0.0, sigma_mv(corner.avt, nfin, l_m)) * 1e-3
            rest = line[len(code):]
            line = code.rstrip() + f" delvtrand={dv:.6g}" + (" " + rest if rest else "")
        out.append(line)
    os.makedirs(corner.dir, exist_ok=True)
    path = path or os.path.join(corner.dir, f"mismatch_{seed}.spice")
    with open(path, "w") as f:
        f.write("\n".join(out) + "\n")
    return path


def seeds(corner):
    """The fixed mismatch seeds of the corner: 1 .. mismatch_samples."""
    return list(range(1, corner.samples + 1))


def supply(vdd_node="vdd"):
    """Supply lines of a bench deck: vdd from the corner, vss at ground."""
    return f"Vdd {vdd_node} 0 {{vdd}}\nVss vss 0 0"


def fail(msg):
    print(f"bench failed: {msg}", file=sys.stderr, flush=True)
    sys.exit(1)
