# ----------------------------------------------------------------------
# common.py: corner, ngspice runs, mismatch and helpers of the benches
# ----------------------------------------------------------------------
import contextlib
import fcntl
import glob
import math
import os
import random
import re
import subprocess
import sys
import tempfile
import threading
import time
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


def pmap(fn, items, workers=None):
    """Map fn over items on the bench's pool (or one of `workers`), keeping order; the first
    failure is raised."""
    items = list(items)
    with ThreadPoolExecutor(max_workers=workers or jobs()) as ex:
        return list(ex.map(fn, items))


# ----------------------------------------------------------------------
# core slots
# ----------------------------------------------------------------------

# signoff counts each bench command as one core, but the loop, model and tuning benches run pools
# of their own, and a planted fault's corners run one after another on a core of their own. Every
# simulator process therefore takes one of VARCLK_CORES slots (lock files shared by every bench on
# the machine), so the pools can be wide and the machine still runs about one process a core.
# Runs go by the bench's priority: the loop bench is the longest chain of runs and goes first, and
# every other bench takes the normal priority. A waiting run of a higher priority keeps the runs
# below it off a free slot, so every bench of one CI run must see the same VARCLK_CORES.
CORES = max(1, int(os.environ.get("VARCLK_CORES") or os.cpu_count() or 1))
SLOTS = os.path.join(tempfile.gettempdir(), f"varclk-cores-{os.getuid()}")
HIGH, NORMAL, LOW = 0, 1, 2
PRIORITY = NORMAL          # set by a bench whose runs go first (HIGH) or last (LOW)
POLL = {HIGH: 0.05, NORMAL: 0.25, LOW: 0.5}


def _waiting_above(priority):
    """True while a live run of a priority above `priority` waits for a slot."""
    for path in glob.glob(os.path.join(SLOTS, "wait-*")):
        _, level, pid, _ = os.path.basename(path).split("-")
        if not os.path.exists(f"/proc/{pid}"):
            with contextlib.suppress(OSError):
                os.remove(path)
        elif int(level) < priority:
            return True
    return False


@contextlib.contextmanager
def core_slot():
    """Hold one of the machine's CORES slots while a simulator process runs."""
    os.makedirs(SLOTS, exist_ok=True)
    priority = PRIORITY
    flag = None
    if priority < LOW:
        flag = os.path.join(SLOTS, f"wait-{priority}-{os.getpid()}-{threading.get_ident()}")
        open(flag, "w").close()
    try:
        while True:
            if not _waiting_above(priority):
                for k in range(CORES):
                    handle = open(os.path.join(SLOTS, f"slot{k}"), "a")
                    try:
                        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                    except OSError:
                        handle.close()
                        continue
                    if flag:
                        os.remove(flag)
                        flag = None
                    try:
                        yield k
                    finally:
                        fcntl.flock(handle, fcntl.LOCK_UN)
                        handle.close()
                    return
            time.sleep(POLL[priority])
    finally:
        if flag:
            with contextlib.suppress(OSError):
                os.remove(flag)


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
        with core_slot():
            started = time.time()
            # start and end in the bench's log, so that a run can be followed while it lasts
            note(f"run {tag} started")
            try:
                p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=d, capture_output=True, text=True,
                                   timeout=timeout)
            finally:
                seconds = time.time() - started
                note(f"run {tag} ended after {seconds:.0f} s")
    except subprocess.TimeoutExpired:
        raise BenchError(f"{tag}: ngspice did not finish within {timeout} s")
    # the run's own seconds in its core slot, for the bench-time tables
    with open(os.path.join(d, "seconds.txt"), "w") as f:
        f.write(f"{seconds:.2f}\n")
    log = p.stdout + p.stderr
    with open(os.path.join(d, "ngspice.log"), "w") as f:
        f.write(log)
    # A "singular matrix" warning inside gmin stepping that source stepping then resolves is not a
    # failure: the run is judged by its errors, aborts and by reaching its end (DONE, tstop).
    bad = error_lines(log)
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


def error_lines(log):
    """ngspice's lines that fail a run: errors, aborts, stalls and lost convergence."""
    return [l for l in log.splitlines()
            if re.search(r"(?i)\berror\b|aborted|timestep too small|no convergence", l)
            and "is not an error" not in l]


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


# ---- loads and drivers as in the top ----

def netlist_of(corner, cell):
    """The file that holds subcircuit `cell`: the bench's own netlist when it lists the cell,
    else the committed netlist/CELL.spice."""
    for path in (corner.netlist, os.path.join(ROOT, "netlist", cell + ".spice")):
        if path and os.path.exists(path) and re.search(rf"(?im)^\.subckt\s+{cell}\s", open(path).read()):
            return path
    raise BenchError(f"no netlist holds subcircuit {cell}")


def subckt_lines(path, cell):
    """The device lines of subcircuit `cell` in a netlist file (continuations joined)."""
    lines, inside = [], False
    for raw in open(path).read().splitlines():
        low = raw.strip().lower()
        if low.startswith(".subckt") and len(low.split()) > 1 and low.split()[1] == cell.lower():
            inside = True
            lines.append(raw.split(";")[0])
        elif inside and low.startswith(".ends"):
            return lines
        elif inside and raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].split(";")[0]
        elif inside:
            lines.append(raw.split(";")[0])
    raise BenchError(f"{path}: no complete subcircuit {cell}")


def gate_devices(path, cell, port):
    """The transistors of `cell` whose gate is `port`: a list of (kind, l, nfin), kind 'p' or 'n'.
    Raises when the cell has no such port or nothing on it."""
    lines = subckt_lines(path, cell)
    if port not in lines[0].split()[2:]:
        raise BenchError(f"{path}: subcircuit {cell} has no port {port}")
    out = []
    for line in lines[1:]:
        toks = line.split()
        if len(toks) > 5 and toks[0][0] in "Nn" and "mos_" in toks[5] and toks[2] == port:
            l = re.search(r"\bl=(\S+)", line).group(1)
            nfin = float(re.search(r"nfin=([0-9.eE+-]+)", line).group(1))
            out.append(("p" if toks[5].lower().startswith("p") else "n", l, nfin))
    if not out:
        raise BenchError(f"{path}: no transistor gate on {cell}.{port}")
    return out


def gate_load(name, devices):
    """A subcircuit `name` (a vdd vss) holding the given gates as one inverter of each kind and
    length: the load an input of the next block puts on a net."""
    groups = {}
    for kind, l, nfin in devices:
        groups[(kind, l)] = groups.get((kind, l), 0) + nfin
    body = [f".subckt {name} a vdd vss"]
    for k, ((kind, l), nfin) in enumerate(sorted(groups.items())):
        rail = "vdd" if kind == "p" else "vss"
        body.append(f"N{kind}{k} o a {rail} {rail} {kind}mos_lvt l={l} nfin={nfin:g}")
    body.append("Cw o vss {cwire*cscale}")
    body.append(".ends")
    return "\n".join(body)


DRIVER = """.subckt bench_driver in out vdd vss
* two kit inverters: real edges and a real source impedance from an ideal source
Np1 m in vdd vdd pmos_lvt l=21n nfin=2
Nn1 m in vss vss nmos_lvt l=21n nfin=2
Np2 out m vdd vdd pmos_lvt l=21n nfin=4
Nn2 out m vss vss nmos_lvt l=21n nfin=4
.ends"""


def driven(node, source, supply="vdrv"):
    """Lines that drive `node` from the ideal `source` (a pulse or pwl in 0 .. {vdd}) through
    bench_driver on its own supply (DRIVER must be in the deck)."""
    return (f"V{node}_src {node}_src 0 {source}\n"
            f"Xdrv_{node} {node}_src {node} {supply} vss bench_driver")


def driven_r(node, source, ohms=1000):
    """Lines that drive `node` from the ideal `source` (a pulse or pwl in 0 .. {vdd}, with real
    edges) through a source resistance: cheaper than bench_driver where a run is long."""
    return f"V{node}_src {node}_src 0 {source}\nR{node}_src {node}_src {node} {ohms:g}"


def bias_ic(corner, vc, netlist=None, tag=None, _cache={}):
    """.ic lines for vi's and rbias's nodes at vc: their operating point alone, computed once a vc
    and netlist within a bench's run. Option sets are tried in turn because gmin stepping on vi +
    rbias passes through a singular matrix for a few mismatch seeds."""
    key = (round(vc, 6), netlist)
    if key in _cache:
        return _cache[key]
    for k, opt in enumerate(["", ".options rshunt=1e12", ".options noopiter"]):
        body = f"""{supply()}
Vvc vc 0 {vc:.5f}
Xvi vc iline vdd vss vi
Xrb iline vbp vbn icp_ref vdd vss rbias
Vicp icp_ref 0 0.3
{opt}
"""
        try:
            _, log = run(corner, tag or f"bias_vc{vc:.4f}", body, "op\nprint all", netlist=netlist)
            break
        except BenchError as e:
            if k == 2:
                raise
            note(f"{tag or 'bias'}: operating point with '{opt}' failed ({str(e)[-60:]}), next option set")
    lines = []
    for m in re.finditer(r"^([\w.]+) = ([-+0-9.eE]+)$", log, re.M):
        name = m.group(1)
        if name.lower() in ("vdd", "vss", "vc", "icp_ref") or name.startswith("n."):
            continue
        lines.append(f".ic v({name})={float(m.group(2)):.6g}")
    if not any("vbn" in l for l in lines) or not any("vbp" in l for l in lines):
        raise BenchError("bias: vbn and vbp missing from the operating point")
    _cache[key] = "\n".join(lines)
    return _cache[key]


# ---- stimuli and loads shared by the window benches (div8, pfd, align, ref_stop) ----

def pwl_events(events, v0, tr):
    """PWL source text from (time, level) events, each a ramp of tr centred on its time."""
    pts = [(0.0, v0)]
    lvl = v0
    for t, v in sorted(events):
        if v == lvl:
            continue
        if t - tr / 2 <= pts[-1][0]:
            raise BenchError(f"stimulus events closer than their edge time at {t:.4g} s")
        pts += [(t - tr / 2, lvl), (t + tr / 2, v)]
        lvl = v
    if len(pts) == 1:
        return f"DC {v0}"
    return "PWL(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in pts) + ")"


# A gate the way the top drives or loads a net: one inverter of nf fins a side, with the wire
# every net carries on its output (a bare output node stalls the time step at ff).
BENCH_INV = """.subckt bench_inv a y vdd vss nf=2
Nbp y a vdd vdd pmos_lvt l=21n nfin={nf}
Nbn y a vss vss nmos_lvt l=21n nfin={nf}
Cw y vss {cwire*cscale}
.ends"""


def close_causes(opens, closes, tap_rises, fbd_rises):
    """Which edge closed each window [opens[k], closes[k]]: 'tap' when tap1 rose inside it before
    fbd did, 'fbd' when fbd rose inside it first, 'none' when neither rose before the close."""
    if len(opens) != len(closes):
        raise BenchError("window opens and closes do not pair up")
    tap_rises, fbd_rises = np.asarray(tap_rises), np.asarray(fbd_rises)
    out = []
    for a, b in zip(opens, closes):
        if not b > a:
            raise BenchError(f"window closes at {b:.4g} s before it opens at {a:.4g} s")
        tr = tap_rises[(tap_rises > a) & (tap_rises < b)]
        fr = fbd_rises[(fbd_rises > a) & (fbd_rises < b)]
        if len(tr) == 0 and len(fr) == 0:
            out.append("none")
        elif len(fr) == 0 or (len(tr) and tr[0] < fr[0]):
            out.append("tap")
        else:
            out.append("fbd")
    return out


def windows(t, v, level, t_from=0.0):
    """(opens, closes) of the high intervals of v that start after t_from and end in the record."""
    r = crossings(t, v, level, True)
    f = crossings(t, v, level, False)
    r = r[r > t_from]
    opens, closes = [], []
    for a in r:
        b = f[f > a]
        if len(b):
            opens.append(a)
            closes.append(b[0])
    return np.array(opens), np.array(closes)
