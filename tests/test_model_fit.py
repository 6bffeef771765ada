# ------------------------------------------------------------------
# test_model_fit.py: fitting arithmetic and the parameter file
# ------------------------------------------------------------------
import os
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import common  # noqa: E402
import model_fit  # noqa: E402


def sample():
    """A complete set in range, each value distinct, with a source each."""
    params = {}
    for k, name in enumerate(model_fit.NAMES):
        if name.startswith("F_BAND"):
            params[name] = 3.0e9 + 1e6 * k
        elif name.startswith("CP_DN_") and name != "CP_DN_OFFSET":
            params[name] = 0.001 * k - 0.05
        else:
            lo, hi = model_fit.RANGES[name]
            params[name] = lo + (hi - lo) * (0.25 + 0.001 * k)
    return params, {name: f"run fit_{k}" for k, name in enumerate(model_fit.NAMES)}


# fitting arithmetic

def test_vi_line_known_answer():
    vc = np.array(model_fit.VC_GRID)
    i0, gm = model_fit.vi_line(vc, 1.1e-4 + 3.2e-4 * vc)
    assert i0 == pytest.approx(1.1e-4, rel=1e-9)
    assert gm == pytest.approx(3.2e-4, rel=1e-9)


def test_vi_line_rejects_a_falling_or_garbled_sweep():
    vc = np.array(model_fit.VC_GRID)
    with pytest.raises(common.BenchError):
        model_fit.vi_line(vc, 1e-4 - 3e-4 * vc)
    with pytest.raises(common.BenchError):
        model_fit.vi_line(vc, [float("nan")] * len(vc))


def test_trim_table_known_answer():
    down = [15e-6 * (1 + 0.008 * c) for c in model_fit.TRIMS]
    table = model_fit.trim_table(model_fit.TRIMS, down)
    assert table[0] == 0.0
    assert table[31] == pytest.approx(0.248)
    assert table[-32] == pytest.approx(-0.256)
    assert model_fit.trim_slope(table, (-8, 0, 8)) == pytest.approx(0.008)


def test_trim_table_rejects_missing_codes_and_a_reversed_trim():
    down = [15e-6 * (1 + 0.008 * c) for c in model_fit.TRIMS]
    with pytest.raises(common.BenchError):
        model_fit.trim_table(model_fit.TRIMS[1:], down[1:])
    with pytest.raises(common.BenchError):
        model_fit.trim_table(model_fit.TRIMS, down[::-1])


def test_pump_tail_known_answer():
    # 10 uA, reset 30 ps, tail 80 ps, DN 0.8 % a code, DN/UP 1.01
    current, reset, tail, step, offset = 10e-6, 30e-12, 80e-12, 0.008, 0.01
    b = -current * (1 + offset) * step * (reset + tail)
    assert model_fit.pump_tail(b, current, step, offset, reset) == pytest.approx(tail)


def test_pump_tail_rejects_swapped_signs():
    with pytest.raises(common.BenchError):
        model_fit.pump_tail(1e-17, 1e-5, 0.008, 0.0, 30e-12)
    with pytest.raises(common.BenchError):
        model_fit.pump_tail(-1e-17, -1e-5, 0.008, 0.0, 30e-12)
    with pytest.raises(common.BenchError):
        model_fit.pump_tail(-1e-17, 1e-5, -0.008, 0.0, 30e-12)


def test_exp_tau_known_answer():
    t = np.linspace(0, 60e-9, 6001)
    v = np.where(t < 10e-9, 0.125, 0.325 - 0.2 * np.exp(-(t - 10e-9) / 5e-9))
    assert model_fit.exp_tau(t, v, 10e-9, 0.325) == pytest.approx(5e-9, rel=1e-3)
    falling = np.where(t < 10e-9, 0.325, 0.225 + 0.1 * np.exp(-(t - 10e-9) / 2e-9))
    assert model_fit.exp_tau(t, falling, 10e-9, 0.225) == pytest.approx(2e-9, rel=1e-3)


def test_exp_tau_rejects_no_step():
    t = np.linspace(0, 60e-9, 601)
    with pytest.raises(common.BenchError):
        model_fit.exp_tau(t, np.full_like(t, 0.2), 10e-9, 0.2)


def test_next_after_known_answer():
    assert list(model_fit.next_after([1.0, 3.0], [0.5, 1.25, 3.5, 4.0])) == [0.25, 0.5]
    with pytest.raises(common.BenchError):
        model_fit.next_after([5.0], [1.0, 2.0])


def test_lock_band_picks_the_band_with_the_most_margin():
    table = {}
    for b in model_fit.BANDS:
        for vc in model_fit.VC_GRID:
            table[(b, vc)] = (6.0e9 - 0.4e9 * b) + 8e9 * (vc - 0.225)
    # band 5 spans 3.2 .. 4.8 GHz: 4 GHz sits in its middle, at vc 0.225 V
    band, vc = model_fit.lock_band(table)
    assert band == 5
    assert vc == pytest.approx(0.225, abs=1e-9)


def test_band_step_keeps_its_steps_a_period():
    assert model_fit.band_step(None) == 1e-12
    assert model_fit.band_step(2.3e9) == 2e-12
    assert model_fit.band_step(3.8e9) == 2e-12
    assert model_fit.band_step(4.0e9) == 1e-12
    assert model_fit.band_step(4.5e9) == 1e-12
    assert model_fit.band_step(4.7e9) == 2e-12
    assert model_fit.band_step(4.9e9) == 1.25e-12
    assert model_fit.band_step(7.5e9) == 1.25e-12
    assert model_fit.band_step(9.1e9) == 1e-12
    for f in (2.3e9, 4.9e9, 7.5e9):
        assert model_fit.band_step(f) * f * model_fit.BAND_PERIOD_STEPS <= 1


def test_pump_points_need_every_point():
    points = {f"dn {c}": [-1e-5] for c in model_fit.TRIMS}
    points.update({"up lock": [1e-5], "hold lock": [-2e-12], "bias": [1.8e-4, 1.1e-5]})
    points.update({f"up {x:.3f}": [1e-5, 1.1e-5] for x in model_fit.VC_GRID})
    down, up, leak, grid, iline, iref = model_fit.pump_points(points)
    assert down[0] == 1e-5 and up == 1e-5 and leak == 2e-12 and iline == 1.8e-4
    del points["dn 7"]
    with pytest.raises(common.BenchError):
        model_fit.pump_points(points)


def test_parse_points_reads_labels_and_prints():
    log = "POINT dn 0\ni(vvc) = -1.5e-05\nnoise\nPOINT bias\n@n.x[ids] = 2e-4\n@n.y[ids] = 1e-5\n"
    assert model_fit.parse_points(log) == {"dn 0": [-1.5e-05], "bias": [2e-4, 1e-5]}


def test_check_rejects_a_value_out_of_range():
    params, sources = sample()
    model_fit.check(params, sources)
    params["CP_TAIL"] = -1e-12
    with pytest.raises(common.BenchError):
        model_fit.check(params, sources)


# parameter file

def test_write_and_read_round_trip(tmp_path):
    params, sources = sample()
    path = tmp_path / "tt.txt"
    model_fit.write_params(str(path), params, sources, "tt")
    text = path.read_text()
    assert text.splitlines()[1].startswith("# tt.txt: ")
    assert "Written by benches/model_fit.py from the block runs of the model bench at tt" in text
    back = model_fit.read_params(str(path))
    assert set(back) == set(params)
    for name, value in params.items():
        assert back[name] == pytest.approx(value, rel=1e-5), name


@pytest.mark.parametrize("bad", ["VI_GM three", "VI_GM 1.0 2.0", "VI_GAIN 1.0", "VI_GM"])
def test_read_rejects_a_garbled_line(tmp_path, bad):
    params, sources = sample()
    path = tmp_path / "tt.txt"
    model_fit.write_params(str(path), params, sources, "tt")
    lines = [bad if l.startswith("VI_GM ") else l for l in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(common.BenchError):
        model_fit.read_params(str(path))


def test_read_rejects_a_missing_or_repeated_entry(tmp_path):
    params, sources = sample()
    path = tmp_path / "tt.txt"
    model_fit.write_params(str(path), params, sources, "tt")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(l for l in lines if not l.startswith("CP_DN_P5 ")) + "\n")
    with pytest.raises(common.BenchError):
        model_fit.read_params(str(path))
    path.write_text("\n".join(lines + [next(l for l in lines if l.startswith("CP_TAIL"))]) + "\n")
    with pytest.raises(common.BenchError):
        model_fit.read_params(str(path))
    with pytest.raises(common.BenchError):
        model_fit.read_params(str(tmp_path / "none.txt"))


def test_every_name_the_model_loads_is_fitted():
    text = open(os.path.join(model_fit.common.ROOT, "model", "varclk_params.sv")).read()
    names = set(re.findall(r'"([A-Z0-9_]+)":\s+\w+ = value', text))
    assert names == set(model_fit.SCALARS)
    assert len(model_fit.NAMES) == 35 + 64 + 88
    assert len(set(model_fit.NAMES)) == len(model_fit.NAMES)
    assert len([n for n in model_fit.NAMES if n.startswith("CP_DN_") and n != "CP_DN_OFFSET"]) == 64


# drift from a committed set

def test_drift_known_answer_and_worst_in_both_orders():
    fitted, _ = sample()
    committed = dict(fitted)
    assert model_fit.drift_pct(fitted, committed)[0] == 0.0
    committed["F_BAND2_VC200"] = fitted["F_BAND2_VC200"] / 1.04
    committed["PFD_WINDOW"] = fitted["PFD_WINDOW"] / 0.88
    pct, name = model_fit.drift_pct(fitted, committed)
    assert (name, pct) == ("PFD_WINDOW", pytest.approx(12.0, rel=1e-9))
    pct, name = model_fit.drift_pct(committed, fitted)
    assert name == "PFD_WINDOW" and pct == pytest.approx(100 * (1 / 0.88 - 1), rel=1e-9)
    committed["PFD_WINDOW"] = fitted["PFD_WINDOW"]
    pct, name = model_fit.drift_pct(fitted, committed)
    assert name == "F_BAND2_VC200" and pct == pytest.approx(4.0, rel=1e-9)


def test_drift_reads_only_the_logic_entries():
    fitted, _ = sample()
    committed = dict(fitted)
    committed["CP_TAIL"] = 3 * fitted["CP_TAIL"]
    assert model_fit.drift_pct(fitted, committed)[0] == 0.0
    for name in ("CP_UNIT_PER_IREF", "PFD_FINE_KICK", "F_BAND7_VC350"):
        assert name in model_fit.DRIFT_NAMES


def test_drift_fails_on_a_missing_or_garbled_entry():
    fitted, _ = sample()
    committed = dict(fitted)
    del committed["CP_UNIT_PER_IREF"]
    with pytest.raises(common.BenchError):
        model_fit.drift_pct(fitted, committed)
    committed = dict(fitted, PFD_FINE_KICK=0.0)
    with pytest.raises(common.BenchError):
        model_fit.drift_pct(fitted, committed)
    committed = dict(fitted, PFD_FINE_KICK=float("nan"))
    with pytest.raises(common.BenchError):
        model_fit.drift_pct(fitted, committed)
    with pytest.raises(common.BenchError):
        model_fit.drift_pct(fitted, fitted, names=[])


def test_committed_sets_say_make_params_wrote_them():
    for corner in ("tt", "ss", "ff"):
        path = os.path.join(common.ROOT, "model", "params", f"{corner}.txt")
        head = open(path).read().split("\n\n# supply")[0]
        assert f"Written by make params from the model bench's fit at {corner}" in head
        assert set(model_fit.read_params(path)) == set(model_fit.NAMES)
