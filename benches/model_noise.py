# ------------------------------------------------------------------
# model_noise.py: random jitter estimate from simulated sensitivities
# ------------------------------------------------------------------
# ngspice has no periodic noise analysis and its devices are silent in transient, so rj_ps is an
# estimate: .noise of the devices at their bias points, weighted by the ring's impulse sensitivity
# taken from charge kicks in one transient, carried through the MDLL's sampled transfer. It is never
# taken from the jitter of a noiseless run. REF is ideal. The mux's gates (the starved output NAND
# n0 and the unstarved ring NAND nb) and the loop filter's own noise are left out.
import math
import os

import numpy as np

import common
from common import BenchError, note

N = 8
F_LO, F_HI = 100e3, 250e6

STAGES = 5                 # the line's starved inverters, uncorrelated
STAGE = 3                  # stage whose ISF and noise stand for every one
BIAS_POINTS = 20
KICKS = 32
KICK_Q = 30e-18            # a few % of the node's swing charge: linear
KICK_W = 4e-12
KICK_SPACING = 5           # ring periods from kick to kick
KICK_SETTLE = 1.5          # periods after a kick left out of the fit
KICK_FROM = 4.0e-9         # vi and rbias settle after the supply ramp
FREE_SEL = 1.0e-9
STEP = 1.25e-12            # 200 steps a ring period at 4 GHz
NOISE_SWEEP = "dec 10 1e4 1e10"
ON_TRIM = 8                # trim code against 0 for the pump's on-time
ALIASES = 2 * N            # aliases of y up to twice the ring frequency
SOURCES = ("line", "bias", "pump")
GRID = 400


# ------------------------------------------------------------------
# arithmetic
# ------------------------------------------------------------------

def rms_ps(f, L, f_out, f_lo=F_LO, f_hi=F_HI):
    """rms time jitter (ps) of a single-sided-band phase noise L(f) (linear, 1/Hz) at f_out,
    integrated over f_lo..f_hi: sigma_t = sqrt(2 * integral of L) / (2 pi f_out)."""
    f, L = np.asarray(f, float), np.asarray(L, float)
    if f.ndim != 1 or f.shape != L.shape or len(f) < 2 or np.any(np.diff(f) <= 0):
        raise BenchError("phase noise: frequencies must rise, one L a frequency")
    if not (np.all(np.isfinite(L)) and np.all(L >= 0)):
        raise BenchError("phase noise: L must be finite and not negative")
    if f[0] > f_lo * (1 + 1e-9) or f[-1] < f_hi * (1 - 1e-9):
        raise BenchError(f"phase noise: the grid {f[0]:.3g}..{f[-1]:.3g} Hz misses the band")
    m = (f >= f_lo * (1 - 1e-9)) & (f <= f_hi * (1 + 1e-9))
    area = np.trapezoid(L[m], f[m])
    return math.sqrt(2 * area) / (2 * math.pi * f_out) * 1e12


def log_interp(f, fs, values):
    """values(fs) at f, linear in log-log, held flat outside fs."""
    fs, values = np.asarray(fs, float), np.asarray(values, float)
    if np.any(values <= 0):
        raise BenchError("noise density: a point is not positive")
    x = np.log(np.clip(np.abs(f), fs[0], fs[-1]))
    return np.exp(np.interp(x, np.log(fs), np.log(values)))


def kick_steps(edges, kicks, period, settle=KICK_SETTLE):
    """Timing step each kick leaves on the edges that follow it, from one least-squares fit:
    edge_i = a + b i + c i^2 + sum_k step_k [edge_i after kick k], the edges within `settle`
    periods after a kick left out. Returns (phase of each kick in [0, 1) after the last edge
    before it, step_k in s)."""
    edges, kicks = np.asarray(edges, float), np.asarray(kicks, float)
    if len(kicks) < 4 or np.any(np.diff(kicks) <= 0) or np.any(np.diff(edges) <= 0):
        raise BenchError("kicks: kick and edge times must rise")
    if not (edges[0] < kicks[0] and edges[-1] > kicks[-1] + (settle + 2) * period):
        raise BenchError("kicks: the edges do not cover every kick")
    idx = np.arange(len(edges), dtype=float)
    keep = np.ones(len(edges), bool)
    phases = []
    for k, tk in enumerate(kicks):
        before = edges[edges <= tk]
        after = edges[edges > tk]
        if len(before) < 2 or len(after) < 2:
            raise BenchError(f"kicks: kick {k} has no edges around it")
        if k and np.sum((edges > kicks[k - 1] + settle * period) & (edges <= tk)) < 2:
            raise BenchError(f"kicks: kick {k} follows kick {k - 1} too closely")
        phases.append(((tk - before[-1]) / period) % 1.0)
        keep &= ~((edges > tk) & (edges < tk + settle * period))
    x = (idx - idx.mean()) / len(idx)
    cols = [np.ones_like(x), x, x * x] + [(edges > tk).astype(float) for tk in kicks]
    A = np.array(cols).T[keep]
    sol, *_ = np.linalg.lstsq(A, edges[keep], rcond=None)
    return np.array(phases), sol[3:]


def isf(phases, steps, q, period):
    """Impulse sensitivity (rad/C) from timing steps: a kick that delays the edges by dt shifts
    the phase by -2 pi dt / T; sorted by phase."""
    if q == 0 or period <= 0:
        raise BenchError("isf: no kick charge or period")
    s = -2 * math.pi * np.asarray(steps, float) / period / q
    order = np.argsort(phases)
    return np.asarray(phases, float)[order], s[order]


def on_grid(phases, values, grid):
    """Periodic linear interpolation of values(phases) onto grid (phases in [0, 1))."""
    p, v = np.asarray(phases, float), np.asarray(values, float)
    return np.interp(grid, np.concatenate([p - 1, p, p + 1]), np.concatenate([v, v, v]))


def ring_sy2(f, isf_phases, s, noise_phases, fs, density, f_out, stages=STAGES):
    """Two-sided fractional frequency noise S_y(f) (1/Hz) of the free-running ring.

    density[b][j]: one stage's single-sided drain current noise (A^2/Hz) at bias phase b and
    frequency fs[j]. With s(x) the ISF in rad/C on the same phase axis, a stage gives (Hajimiri's
    form with cyclostationary sources) L(df) = [ (mean s sqrt(S_i(x, df)))^2
    + mean s^2 S_w - (mean s sqrt(S_w))^2 ] / (2 (2 pi df)^2): the first term is Gamma_dc with
    the noise at the offset (flicker upconverted), the second the rest of Gamma_rms^2 with the
    white noise near the harmonics (taken at f_out). S_y = L df^2 / f_out^2, summed over stages."""
    grid = (np.arange(64) + 0.5) / 64
    sg = on_grid(isf_phases, s, grid)
    density = np.asarray(density, float)
    if density.shape != (len(noise_phases), len(fs)):
        raise BenchError("ring noise: one density row a bias point, one column a frequency")
    if np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise BenchError("ring noise: a density is not positive")
    amp = np.array([on_grid(noise_phases, np.sqrt(density[:, j]), grid) for j in range(len(fs))])
    white = amp[np.argmin(np.abs(np.log(fs / f_out)))]
    rest = np.mean(sg ** 2 * white ** 2) - np.mean(sg * white) ** 2
    dc = np.mean(sg[None, :] * amp, axis=1) ** 2
    bracket = log_interp(f, fs, dc) + max(rest, 0.0)
    return stages * bracket / (2 * (2 * math.pi * f_out) ** 2)


def windows(f, t_ref, n=N):
    """Fourier transforms of the windows that turn y into the ring's accumulated timing over one
    REF cycle: W (the whole cycle, what the PFD sees at fb) and M (the mean over the cycle's n
    output edges, edge 0 being REF's)."""
    f = np.asarray(f, float)
    t0 = t_ref / n
    w = t_ref * np.sinc(f * t_ref) * np.exp(-1j * np.pi * f * t_ref)
    m = np.zeros_like(w)
    for i in range(n):
        m = m + (n - 1 - i) / n * t0 * np.sinc(f * t0) * np.exp(-1j * np.pi * f * t0 * (2 * i + 1))
    return w, m


def loop_h(f, t_ref, g):
    """H(z) = g z^-1 / (1 - (1 - g) z^-1): the share of the PFD's error that the loop takes out of
    the ring's period error by the next cycle."""
    z1 = np.exp(-2j * np.pi * np.asarray(f, float) * t_ref)
    return g * z1 / (1 - (1 - g) * z1)


def mdll_from_y(f, sy2, t_ref, g, n=N, aliases=ALIASES):
    """L(f) (1/Hz) at the output from a two-sided fractional frequency noise sy2(f) of the ring.

    The transfer is the discrete-time model of a ring realigned to REF every REF cycle (realignment
    factor 1) inside a first-order loop, as in A Multiple-Crystal Interface PLL With VCO
    Realignment to Reduce Phase Noise (IEEE Journal of Solid-State Circuits, December 2002), in
    the section that analyses the realigned PLL's phase noise. With E_k the timing error that the
    ring's period error makes over cycle k, W_k the ring's own noise over the cycle and M_k its
    mean over the n output edges: e_k = E_k + W_k at the PFD, E_{k+1} = E_k - g e_k, and the
    cycle's mean output error is x_k = c E_k + M_k with c = (n - 1) / (2 n). The sampled PSD is
    (1/T) sum_l |M(f_l) - c H(f) W(f_l)|^2 S_y(f_l), f_l = f + l/T, the output is x held for T
    (sinc^2), and L = (2 pi f_out)^2 S_x."""
    f = np.asarray(f, float)
    c = (n - 1) / (2 * n)
    h = loop_h(f, t_ref, g)
    p = np.zeros_like(f)
    for l in range(-aliases, aliases + 1):
        fl = f + l / t_ref
        w, m = windows(fl, t_ref, n)
        p = p + np.abs(m - c * h * w) ** 2 * sy2(fl)
    p = p / t_ref
    return (2 * math.pi * n / t_ref) ** 2 * t_ref * p * np.sinc(f * t_ref) ** 2


def mdll_from_pump(f, si2, icp, pulse_gain, on_time, t_ref, g, n=N, aliases=None):
    """L(f) (1/Hz) at the output from the pump's two-sided current noise si2(f) (A^2/Hz) while it
    conducts on_time a cycle. The pump moves pulse_gain Icp of charge a second of skew, so
    P_k = (the noise charge in the cycle's conduction) / (pulse_gain Icp) is a timing error at
    the PFD, and x_k = -c H P_k in the model of mdll_from_y. The aliases reach 4 / on_time, past
    the conduction window's first nulls."""
    f = np.asarray(f, float)
    if not (icp > 0 and 0 < on_time < t_ref):
        raise BenchError(f"pump: Icp {icp:.3g} A and on-time {on_time:.3g} s are not usable")
    if not (math.isfinite(pulse_gain) and pulse_gain > 0):
        raise BenchError(f"pump: pulse gain {pulse_gain!r} is not usable")
    aliases = aliases or max(ALIASES, int(math.ceil(4 * t_ref / on_time)))
    c = (n - 1) / (2 * n)
    h = loop_h(f, t_ref, g)
    pp = np.zeros_like(f)
    for l in range(-aliases, aliases + 1):
        fl = f + l / t_ref
        pp = pp + (on_time * np.sinc(fl * on_time)) ** 2 * si2(fl)
    pp = pp / (t_ref * (pulse_gain * icp) ** 2)
    return (2 * math.pi * n / t_ref) ** 2 * t_ref * np.abs(c * h) ** 2 * pp * np.sinc(f * t_ref) ** 2


# ------------------------------------------------------------------
# fit parameters
# ------------------------------------------------------------------

def need(params, name):
    if name not in params or not math.isfinite(float(params[name])):
        raise BenchError(f"fit parameters: no {name}")
    return float(params[name])


def line_table(params, band):
    """(vc, f) of one band from the F_BANDb_VCmmm rows, sorted by vc."""
    pts = []
    for k, v in params.items():
        if k.startswith(f"F_BAND{band}_VC"):
            pts.append((int(k.split("_VC")[1]) / 1000.0, float(v)))
    if len(pts) < 3:
        raise BenchError(f"fit parameters: fewer than 3 points of band {band}")
    pts.sort()
    return np.array([p[0] for p in pts]), np.array([p[1] for p in pts])


def slope_at(params, band, vc):
    """df/dvc (Hz/V) of the band at vc, from a quadratic through its three nearest points."""
    vcs, fs = line_table(params, band)
    near = np.argsort(np.abs(vcs - vc))[:3]
    p = np.polyfit(vcs[near], fs[near], 2)
    return float(np.polyval(np.polyder(p), vc)), float(np.polyval(p, vc))


def i_line(params, vc):
    return need(params, "VI_I0") + need(params, "VI_GM") * vc


def pump_current(params, vc, g_code):
    i_ref = i_line(params, vc) / need(params, "RBIAS_RATIO")
    slope = float(params.get("CP_VC_SLOPE", 0.0))
    centre = float(params.get("CP_VC_CENTRE", vc))
    return g_code * i_ref * need(params, "CP_UNIT_PER_IREF") * (1 + slope * (vc - centre)), i_ref


def loop_gain(params, lock):
    """g = Kvco Icp CP_PULSE_GAIN / C_loop / (N f_ref^2) at the lock point and G: the charge a
    second of skew is the pulse gain times the held current."""
    kvco, _ = slope_at(params, lock["band"], lock["vc"])
    icp, _ = pump_current(params, lock["vc"], lock["g_code"])
    return (kvco * icp * need(params, "CP_PULSE_GAIN") / need(params, "LF_C_LOOP")
            / (N * lock["f_ref"] ** 2))


def relaxation_gain(tau, t_ref):
    """g = 1 - exp(-T_ref / tau): the share of the error taken out a cycle by a loop that relaxes
    with time constant tau."""
    if not (math.isfinite(tau) and tau > 0 and t_ref > 0):
        raise BenchError(f"loop gain: tau {tau!r} s is not a relaxation")
    return 1 - math.exp(-t_ref / tau)


def line_kappa(params, lock):
    """(I/f) df/dI of the line at the lock point, from the fit's f(vc) and I_line(vc)."""
    kvco, f = slope_at(params, lock["band"], lock["vc"])
    return kvco / need(params, "VI_GM") * i_line(params, lock["vc"]) / f


# ------------------------------------------------------------------
# simulations
# ------------------------------------------------------------------

def band_levels(band):
    return ["hi" if (band >> k) & 1 else "0" for k in (2, 1, 0)]


def kick_run(corner, lock, f_ring):
    """vi + rbias + the line free-running at the lock point, KICKS charge kicks into stage
    STAGE's output at phases spread by the golden ratio. Returns the kick centres, fb's rising
    edges, the mean period and the waveforms (t, n_in, n_out, vbp, vbn, sp, sn)."""
    t_ring = 1.0 / f_ring
    kicks = [KICK_FROM + (k * KICK_SPACING + (k * 0.6180339887) % 1.0) * t_ring
             for k in range(KICKS)]
    tstop = math.ceil((kicks[-1] + (KICK_SPACING + 3) * t_ring) / 10e-12) * 10e-12
    pts = ["0 0"]
    for tk in kicks:
        a = tk - KICK_W / 2
        pts += [f"{a:.6e} 0", f"{tk:.6e} {2 * KICK_Q / KICK_W:.6e}", f"{a + KICK_W:.6e} 0"]
    ramp = "PWL(0 0 0.2n {vdd})"
    b2, b1, b0 = band_levels(lock["band"])
    body = [f"Vdd vdd 0 {ramp}", "Vss vss 0 0", f"Vhi hi 0 {ramp}",
            f"Vsel sel 0 PWL(0 0 0.2n {{vdd}} {FREE_SEL:.4g} {{vdd}} {FREE_SEL + 10e-12:.4g} 0)",
            "Vref ref 0 0", "Vselr selr 0 0",
            f"Vvc vc 0 {lock['vc']:.6f}",
            "Xvi vc il vdd vss vi",
            "Xrb il vbp vbn icp vdd vss rbias",
            "Ricp icp vss 12k",
            f"Xl ref sel selr {b2} {b1} {b0} vbp vbn rr fb fd ta tb tc td vdd vss line",
            f"Ikick 0 xl.n{STAGE} PWL({' '.join(pts)})"]
    for n in ("il", "vbp", "vbn", "icp", "rr", "fb", "fd", "ta", "tb", "tc", "td"):
        body.append(f"Cw_{n} {n} vss {{cwire*cscale}}")
    body.append(".options method=trap klu")
    probes = (f"v(fb) v(xl.n{STAGE - 1}) v(xl.n{STAGE}) v(vbp) v(vbn) "
              f"v(xl.sp{STAGE}) v(xl.sn{STAGE})")
    control = f"tran {STEP:.3g} {tstop:.5g} 0 {STEP:.3g} uic\nwrdata kick.dat {probes}"
    d, _ = common.run(corner, "noise_kicks", "\n".join(body), control, tstop=tstop)
    w = common.read_wrdata(os.path.join(d, "kick.dat"))
    edges = common.crossings(w[0], w[1], corner.vdd / 2, True)
    edges = edges[edges > KICK_FROM - 8 * t_ring]
    if len(edges) < KICKS * KICK_SPACING:
        raise BenchError(f"kicks: {len(edges)} edges of fb, the ring did not run")
    quiet = edges[edges < kicks[0]]
    period = float(np.mean(np.diff(quiet)))
    note(f"kick run: ring at {1e-9 / period:.4f} GHz (fit {f_ring / 1e9:.4f} GHz), "
         f"{len(edges)} edges, {KICKS} kicks of {KICK_Q * 1e18:.0f} aC")
    return np.array(kicks), edges, period, w


def bias_points(w, edges, kick0, period, count=BIAS_POINTS):
    """The stage's input and output at count phases of the last whole quiet cycle (after fb's
    rising edge), with the mean starve gate and drain voltages over that cycle."""
    t = w[0]
    start = edges[edges < kick0 - period][-2]
    phases = (np.arange(count) + 0.5) / count
    at = start + phases * period
    cyc = (t >= start) & (t < start + period)
    means = [float(np.mean(w[k][cyc])) for k in (4, 5, 6, 7)]
    return phases, np.interp(at, t, w[2]), np.interp(at, t, w[3]), means


def stage_lines(corner):
    """Stage STAGE's four devices as text with nodes in_, out_, sp_, sn_ (suffix per copy)."""
    lines = common.subckt_lines(common.netlist_of(corner, "line"), "line")[1:]
    names = {f"NPS{STAGE}", f"NPW{STAGE}", f"NNW{STAGE}", f"NNS{STAGE}"}
    devs = [l for l in lines if l.split() and l.split()[0].upper() in names]
    if len(devs) != 4:
        raise BenchError(f"line netlist: stage {STAGE} does not have its four devices")
    ren = {f"n{STAGE - 1}": "in_{k}", f"n{STAGE}": "out_{k}", f"sp{STAGE}": "sp_{k}",
           f"sn{STAGE}": "sn_{k}"}
    out = []
    for l in devs:
        toks = l.split()
        toks[0] = toks[0] + "_{k}"
        toks[1:5] = [ren.get(x, x) for x in toks[1:5]]
        out.append(" ".join(toks))
    return "\n".join(out)


def stage_noise(corner, v_in, v_out, vbp, vbn, vsp, vsn):
    """.noise of one stage at each bias point (input and output held, vbp and vbn ideal): the
    short-circuit drain current noise into the output (A^2/Hz). Also the starve devices' gm/I
    at vbp and vbn (1/V). Returns (fs, density[point][f], gp, gn)."""
    text = stage_lines(corner)
    body = [common.supply(), f"Vbp vbp 0 {vbp:.6f}", f"Vbn vbn 0 {vbn:.6f}"]
    control = []
    for k, (a, b) in enumerate(zip(v_in, v_out)):
        body += [text.replace("{k}", str(k)),
                 f"Vin_{k} in_{k} 0 dc {a:.6f} ac 1",
                 f"Vout_{k} out_{k} 0 dc {b:.6f}",
                 f"H_{k} hs_{k} 0 Vout_{k} 1"]
        control += [f"noise v(hs_{k}) Vin_{k} {NOISE_SWEEP}", f"setplot noise{2 * k + 1}",
                    f"wrdata stage_{k}.dat onoise_spectrum"]
    # starve devices alone, gates swept 1 mV either side, drains at their mean in the ring
    devs = [l for l in common.subckt_lines(common.netlist_of(corner, "line"), "line")
            if l.split() and l.split()[0].upper() in (f"NPS{STAGE}", f"NNS{STAGE}")]
    for l in devs:
        toks = l.split()
        p = toks[0].upper().startswith("NP")
        toks[0] += "_gm"
        toks[1] = "dp" if p else "dn"
        toks[2] = "gp" if p else "gn"
        body.append(" ".join(toks))
    body += [f"Vgp gp vbp 0", f"Vgn gn vbn 0", f"Vdp dp 0 {vsp:.6f}", f"Vdn dn 0 {vsn:.6f}"]
    control += ["dc Vgp -1m 1m 1m", "wrdata gmp.dat i(Vdp)",
                "dc Vgn -1m 1m 1m", "wrdata gmn.dat i(Vdn)"]
    d, _ = common.run(corner, "noise_stage", "\n".join(body), "\n".join(control))
    rows = []
    fs = None
    for k in range(len(v_in)):
        x, y = common.read_wrdata(os.path.join(d, f"stage_{k}.dat"))
        if fs is not None and (len(x) != len(fs) or np.any(np.abs(x / fs - 1) > 1e-6)):
            raise BenchError("stage noise: the sweeps differ")
        fs = x
        rows.append(y ** 2)
    gm = []
    for name in ("gmp.dat", "gmn.dat"):
        _, i = common.read_wrdata(os.path.join(d, name))
        if len(i) != 3 or i[1] == 0:
            raise BenchError(f"stage noise: {name} does not hold three points")
        gm.append((i[2] - i[0]) / 2e-3 / i[1])
    return fs, np.array(rows), gm[0], gm[1]


def bias_noise(corner, vc, gp, gn):
    """.noise of vi + rbias at vc, the line's starve gates on vbp and vbn: the fractional change
    of a stage's current, (gp v(vbp) + gn v(vbn)) / 2, through a noiseless source (1/sqrt Hz)."""
    line = common.netlist_of(corner, "line")
    body = [common.supply(), f"Vvc vc 0 dc {vc:.6f} ac 1",
            "Xvi vc il vdd vss vi",
            "Xrb il vbp vbn icp vdd vss rbias",
            "Ricp icp vss 12k"]
    for port in ("vbp", "vbn"):
        body.append(common.gate_load(f"load_{port}", common.gate_devices(line, "line", port)))
        body.append(f"Xload_{port} {port} vdd vss load_{port}")
    body.append(f"Bfrac frac 0 V = {gp / 2:.6g}*v(vbp) + {gn / 2:.6g}*v(vbn)")
    control = f"noise v(frac) Vvc {NOISE_SWEEP}\nsetplot noise1\nwrdata bias.dat onoise_spectrum"
    d, _ = common.run(corner, "noise_bias", "\n".join(body), control)
    fs, y = common.read_wrdata(os.path.join(d, "bias.dat"))
    return fs, y ** 2


def cp_pins(g_code, up, dn, trim=0):
    gl = " ".join("hi" if (g_code >> (5 - i)) & 1 else "0" for i in range(6))
    tl = " ".join("hi" if ((trim & 63) >> (5 - i)) & 1 else "0" for i in range(6))
    return f"{up} {dn} 0 0 0 {gl} {tl}"


def pump_noise(corner, vc, g_code, i_ref):
    """.noise of the pump at G with UP and DN both on, vc held, I_ref from a noiseless source:
    its output current noise (A^2/Hz, single-sided)."""
    if not 1 <= g_code <= 63:
        raise BenchError(f"pump: G = {g_code} is not a code")
    body = [common.supply(), "Vhi hi 0 {vdd}", f"Vvc vcs 0 dc {vc:.6f} ac 1",
            f"Iref 0 icp {i_ref:.6e}",
            f"Xcp {cp_pins(g_code, 'hi', 'hi')} icp vc vdd vss cp",
            "Vsense vc vcs 0", "Hout hs 0 Vsense 1",
            "Cw_icp icp vss {cwire*cscale}"]
    control = f"noise v(hs) Vvc {NOISE_SWEEP}\nsetplot noise1\nwrdata pump.dat onoise_spectrum"
    d, _ = common.run(corner, "noise_pump", "\n".join(body), control)
    fs, y = common.read_wrdata(os.path.join(d, "pump.dat"))
    return fs, y ** 2


def pump_on_time(corner, vc, g_code, i_ref, width):
    """The pump's conduction a cycle, as the trim sees it: two pumps at trim 0 and ON_TRIM in one
    transient, DN held 1 ns, then a pulse `width` wide. on-time = the difference of the pulses'
    charges over the difference of the held currents. The switches' charge injection, which
    swamps a single pulse's charge, is the same in both and drops out."""
    dn = (f"PWL(0 0 0.3n 0 0.31n {{vdd}} 1.3n {{vdd}} 1.31n 0 2.0n 0 2.01n {{vdd}} "
          f"{2.01e-9 + width:.5g} {{vdd}} {2.02e-9 + width:.5g} 0)")
    body = [common.supply(), "Vhi hi 0 {vdd}", common.DRIVER, "Vddd vddd 0 {vdd}",
            common.driven("dn", dn, "vddd")]
    for k, trim in enumerate((0, ON_TRIM)):
        body += [f"Iref{k} 0 icp{k} {i_ref:.6e}",
                 f"Xcp{k} {cp_pins(g_code, '0', 'dn', trim)} icp{k} vc{k} vdd vss cp",
                 f"Vvc{k} vc{k} 0 {vc:.6f}",
                 f"Cw_icp{k} icp{k} vss {{cwire*cscale}}"]
    body.append(".options method=trap")
    tstop = 3.0e-9
    d, _ = common.run(corner, "noise_pump_on", "\n".join(body),
                      f"tran 1p {tstop:.4g}\nwrdata on.dat i(Vvc0) i(Vvc1)", tstop=tstop)
    t, i0, i1 = common.read_wrdata(os.path.join(d, "on.dat"))
    i = i1 - i0
    base = np.mean(i[(t > 0.1e-9) & (t < 0.28e-9)])
    held = np.mean(i[(t > 1.0e-9) & (t < 1.28e-9)]) - base
    m = t > 1.9e-9
    q = np.trapezoid(i[m] - base, t[m])
    if held == 0 or not 0 < q / held < 1e-9:
        raise BenchError(f"pump on-time: charge {q:.3g} C against current {held:.3g} A")
    return q / held, abs(held)


# ------------------------------------------------------------------
# the estimate
# ------------------------------------------------------------------

def estimate(f_ref, g, ring, bias, pump, n=N):
    """Output phase noise L(f) (1/Hz) of each source over the integration band.

    ring: (ISF phases, ISF rad/C, bias phases, fs, density[point][f]) of one stage.
    bias: ((I/f) df/dI, fs, single-sided density of the stage current's fractional noise), common
    to every stage; None leaves the source out. pump: (fs, single-sided output current noise
    density, Icp, on-time a cycle). Returns (f, {source: L})."""
    t_ref, f_out = 1 / f_ref, n * f_ref
    f = np.logspace(math.log10(F_LO), math.log10(F_HI), GRID)
    out = {"line": mdll_from_y(f, lambda x: ring_sy2(x, *ring, f_out), t_ref, g, n)}
    if bias is not None:
        kappa, fb, sb = bias
        out["bias"] = mdll_from_y(f, lambda x: kappa ** 2 * log_interp(x, fb, sb) / 2, t_ref, g, n)
    fp, sp, icp, pulse_gain, on_time = pump
    out["pump"] = mdll_from_pump(f, lambda x: log_interp(x, fp, sp) / 2, icp, pulse_gain, on_time,
                                 t_ref, g, n)
    return f, out


def integrate(f, spectra, f_out):
    """(rj_ps, {source: rms ps}, total L): the sources are uncorrelated, so their L add."""
    if not spectra:
        raise BenchError("phase noise: no source")
    total = sum(spectra.values())
    return rms_ps(f, total, f_out), {k: rms_ps(f, v, f_out) for k, v in spectra.items()}, total


def rj(corner, fit_params, lock, pool=common.pmap):
    """Random jitter estimate at the corner's lock point: (rj_ps, {source: rms ps}, csv path).
    lock["tau"] is the relaxation time constant of the bandwidth run at lock["f_ref"], which sets
    the loop gain."""
    for key in ("band", "vc", "g_code", "f_ref", "tau"):
        if key not in lock:
            raise BenchError(f"rj: the lock point has no {key}")
    f_ref = float(lock["f_ref"])
    f_out = N * f_ref
    _, f_fit = slope_at(fit_params, lock["band"], lock["vc"])
    g = relaxation_gain(float(lock["tau"]), 1 / f_ref)
    g_fit = loop_gain(fit_params, lock)
    pulse_gain = need(fit_params, "CP_PULSE_GAIN")
    kappa = line_kappa(fit_params, lock)
    icp, i_ref = pump_current(fit_params, lock["vc"], lock["g_code"])
    note(f"lock: band {lock['band']}, vc {lock['vc']:.4f} V, G {lock['g_code']}, "
         f"(I/f) df/dI {kappa:.3f}, Icp {icp * 1e6:.2f} uA, pulse gain {pulse_gain:.4f}")
    note(f"loop gain g {g:.4f} from the bandwidth run's relaxation at {f_ref / 1e6:.0f} MHz (tau "
         f"{lock['tau'] * 1e9:.3f} ns), used by the estimate; {g_fit:.4f} from the fit's Kvco, "
         f"Icp, pulse gain and C_loop")

    def kicks_job():
        return kick_run(corner, lock, f_fit)

    def pump_job():
        if "CP_TAIL" in fit_params:
            on = need(fit_params, "CP_TAIL") + need(fit_params, "PFD_RESET")
            note(f"pump on-time {on * 1e12:.1f} ps from CP_TAIL + PFD_RESET")
        else:
            on, _ = pump_on_time(corner, lock["vc"], lock["g_code"], i_ref,
                                 need(fit_params, "PFD_RESET"))
            note(f"pump on-time {on * 1e12:.1f} ps measured (no CP_TAIL in the fit)")
        return on, pump_noise(corner, lock["vc"], lock["g_code"], i_ref)

    (kicks, edges, period, w), (on_time, (fp, sp)) = pool(lambda job: job(), [kicks_job, pump_job])

    phases, steps = kick_steps(edges, kicks, period)
    xi, s = isf(phases, steps, KICK_Q, period)
    grid = (np.arange(64) + 0.5) / 64
    sg = on_grid(xi, s, grid)
    note(f"ISF of n{STAGE}: rms {np.sqrt(np.mean(sg ** 2)) * 1e-15:.4g} rad/fC, "
         f"dc {np.mean(sg) * 1e-15:.4g} rad/fC, largest step {np.max(np.abs(steps)) * 1e12:.3f} ps")

    bp, v_in, v_out, (vbp, vbn, vsp, vsn) = bias_points(w, edges, kicks[0], period)
    fs, dens, gp, gn = stage_noise(corner, v_in, v_out, vbp, vbn, vsp, vsn)
    note(f"starve gm/I: {gp:.3f} /V (vbp), {gn:.3f} /V (vbn)")
    fb, sb = bias_noise(corner, lock["vc"], gp, gn)

    ring = (xi, s, bp, fs, dens)
    f, spectra = estimate(f_ref, g, ring, (kappa, fb, sb), (fp, sp, icp, pulse_gain, on_time))
    rj_ps, shares, total = integrate(f, spectra, f_out)
    free = ring_sy2(np.array([1e6]), *ring, f_out)[0] * f_out ** 2 / 1e12
    note(f"free-running ring (estimate): L(1 MHz) {10 * math.log10(free):.1f} dBc/Hz")
    note("random jitter (model estimate from .noise and the ISF, not from a transient): "
         + ", ".join(f"{k} {v:.3f} ps" for k, v in shares.items()) + f", total {rj_ps:.3f} ps")

    path = os.path.join(corner.dir, "phase_noise.csv")
    with open(path, "w") as out:
        out.write(f"# phase noise estimate at {corner.name}: band {lock['band']} vc {lock['vc']:.4f} "
                  f"V G {lock['g_code']} f_ref {f_ref / 1e6:.0f} MHz, rj {rj_ps:.3f} ps\n")
        out.write("offset_hz," + ",".join(f"{k}_dbc_hz" for k in SOURCES) + ",total_dbc_hz\n")
        for j, x in enumerate(f):
            vals = [spectra[k][j] for k in SOURCES] + [total[j]]
            out.write(f"{x:.6e}," + ",".join(f"{10 * math.log10(v):.3f}" for v in vals) + "\n")
    return rj_ps, shares, path
