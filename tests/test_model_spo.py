# ------------------------------------------------------------------
# test_model_spo.py: the static phase error bench's arithmetic
# ------------------------------------------------------------------
import pytest

import common
import model_fit
import model_run
import model_spo

SLOPE = 15e-6    # C/s, 15 aC/ps


def test_null_from_a_settled_servo():
    skews = [-14.8e-12, -18.2e-12, -18.8e-12]
    charges = [SLOPE * (s + 19.2e-12) for s in skews]
    assert model_spo.servo_null(skews, charges, SLOPE) == pytest.approx(-19.2e-12, abs=1e-15)


def test_null_takes_the_guess_where_the_skews_bunch():
    skews = [-19.11e-12, -19.18e-12]
    charges = [0.96e-18, -0.37e-18]       # noise: a falling pair
    null = model_spo.servo_null(skews, charges, SLOPE)
    assert null == pytest.approx(-19.18e-12 + 0.37e-18 / SLOPE)


def test_null_refuses_an_unsettled_servo_or_a_falling_charge():
    with pytest.raises(common.BenchError):
        model_spo.servo_null([-10e-12, -22e-12, -27e-12], [202e-18, 72e-18, 35e-18], SLOPE)
    with pytest.raises(common.BenchError):
        model_spo.servo_null([-5e-12, 0.0, 5e-12], [50e-18, 0.0, -50e-18], SLOPE)
    with pytest.raises(common.BenchError):
        model_spo.servo_null([0.0], [0.0], SLOPE)


def flat_params(scale=1.0):
    params = {}
    for b in model_fit.BANDS:
        for v in model_fit.VC_GRID:
            params[model_fit.table_name(b, v)] = scale * (3.0e9 + 0.25e9 * (7 - b)) * (1 + 1.5 * (v - 0.225))
    return params


def test_seed_lock_follows_a_faster_line_to_a_slower_band():
    params = flat_params()
    band0, vc0 = model_spo.seed_lock(params, 1.0)
    band1, vc1 = model_spo.seed_lock(params, 1.2)
    assert band1 > band0
    assert 0.125 <= vc1 <= 0.325
    with pytest.raises(common.BenchError):
        model_spo.seed_lock(params, 3.0)


def test_start_skew_is_the_model_null():
    down = [20e-6] * 64
    assert model_spo.start_skew(100e-12, down, 20e-6) == 0.0
    down = [19e-6] * 64
    assert model_spo.start_skew(100e-12, down, 20e-6) == pytest.approx(-5e-12 * 20 / 19)


def test_model_null_and_the_shift_to_a_code():
    assert model_spo.model_null(100e-12, 21e-6, 20e-6) == pytest.approx(5e-12)
    assert model_spo.model_null(100e-12, 20e-6, 21e-6) == pytest.approx(-5e-12)
    down = [20e-6 + 0.1e-6 * c for c in model_fit.TRIMS]
    start = model_spo.start_skew(100e-12, down, 20e-6, code=10, null=-12e-12)
    assert start == pytest.approx(-12e-12 + 5e-12)


def test_seed_width_from_the_probe():
    down = [20e-6 + 0.1e-6 * c for c in model_fit.TRIMS]
    assert model_spo.seed_width(-8e-12, -12e-12, down, 20e-6, 8) == pytest.approx(100e-12)
    with pytest.raises(common.BenchError):
        model_spo.seed_width(-14e-12, -12e-12, down, 20e-6, 8)


def test_null_reaches_further_along_a_line():
    skews = [-3.48e-12, -8.92e-12, -11.97e-12]
    charges = [118.4e-18, 65.8e-18, 40.7e-18]
    null = model_spo.servo_null(skews, charges, 18e-6)
    assert -17e-12 < null < -15e-12
    with pytest.raises(common.BenchError):
        model_spo.servo_null([-5.36e-12, -15.2e-12, -21.36e-12], [173.4e-18, 107.9e-18, 117.4e-18], 18e-6)


def test_an_unsettled_servo_says_where_its_charge_points():
    with pytest.raises(model_spo.Unsettled) as e:
        model_spo.servo_null([-11.52e-12, -19.39e-12, -23.80e-12], [115.7e-18, 64.7e-18, 41.6e-18],
                             SLOPE)
    assert -33e-12 < e.value.target < -29e-12


# the seed's late flip and the figures over the seeds

def base_file(tmp_path):
    lines = [f"{model_fit.trim_name(c):<22} 0   # fit" for c in model_fit.TRIMS]
    lines += ["CP_DN_OFFSET 0", "CP_TAIL 7e-11", "PFD_DN_SKEW 0", "PFD_LATE_OFFSET -2.5e-13",
              "PFD_RESET 3e-11"]
    path = tmp_path / "params.txt"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_the_seed_file_carries_its_own_late_flip(tmp_path):
    down = [20e-6 * (1 + 0.01 * c) for c in model_fit.TRIMS]
    path = model_spo.seed_params(base_file(tmp_path), down, 20e-6, str(tmp_path / "seed.txt"), 7,
                                 60e-12, -1.5e-12, 1.37e-12)
    values = model_run.read_values(path)
    assert values["PFD_LATE_OFFSET"] == pytest.approx(-1.37e-12)
    assert values["PFD_DN_SKEW"] == pytest.approx(-1.5e-12)
    assert values["CP_TAIL"] == pytest.approx(60e-12)
    assert values["CP_DN_P10"] == pytest.approx(0.1)
    with pytest.raises(common.BenchError):
        model_spo.seed_params(base_file(tmp_path), down, 20e-6, str(tmp_path / "seed.txt"), 7,
                              60e-12, -1.5e-12, 6e-12)


def test_late_threshold_from_a_sweep():
    skews = [k * 0.25e-12 for k in range(-2, 3)]
    assert model_spo.late_threshold(skews, [0, 0, 1, 1, 1]) == (pytest.approx(-0.125e-12), 0)
    assert model_spo.late_threshold(skews[::-1], [1, 1, 1, 0, 0]) == (pytest.approx(-0.125e-12), 0)
    assert model_spo.late_threshold(skews, [1] * 5) == (None, -1)
    assert model_spo.late_threshold(skews, [0] * 5) == (None, 1)
    with pytest.raises(common.BenchError):
        model_spo.late_threshold(skews, [0, 1, 0, 1, 1])
    with pytest.raises(common.BenchError):
        model_spo.late_threshold(skews, [0, 0, 2, 1, 1])


def test_late_grid_is_the_fit_step_around_the_nominal_flip():
    grid = model_spo.late_grid(-0.13e-12, -2, 2)
    assert grid == pytest.approx([k * 0.25e-12 for k in (-3, -2, -1, 0, 1)])
    assert model_spo.late_grid(0.0, 3, 6) == pytest.approx([k * 0.25e-12 for k in (3, 4, 5, 6)])


def seed(number, raw, trimmed):
    return {"seed": number, "raw": raw, "trimmed": trimmed}


def test_worst_over_seeds_in_both_orders():
    a, b = seed(1, -3.1e-12, 1.2e-12), seed(2, 2.0e-12, -2.6e-12)
    for results in ([a, b], [b, a]):
        raw, trimmed, lost = model_spo.worst(results)
        assert raw == pytest.approx(3.1) and trimmed == pytest.approx(2.6) and lost == []


def test_a_seed_without_a_null_leaves_no_figure():
    results = [seed(1, -3.1e-12, 1.2e-12), seed(2, None, -2.6e-12), seed(3, 1e-12, None)]
    assert model_spo.worst(results) == (None, None, [2, 3])
    assert model_spo.worst([]) == (None, None, [])


# late's flip by bisection after the code-0 servo

PS = 1e-12


def test_late_plan_halves_down_to_the_fit_step():
    first, moves = model_spo.late_plan(-0.13 * PS)
    assert first == pytest.approx(-0.25 * PS)
    assert moves == pytest.approx([1.0 * PS, 0.5 * PS, 0.25 * PS])
    assert model_spo.late_plan(1.1 * PS)[0] == pytest.approx(1.0 * PS)


def test_bisected_flip_on_either_side():
    plan = (0.0, [1.0 * PS, 0.5 * PS, 0.25 * PS])
    above = [(0.01 * PS, 0), (1.02 * PS, 1), (0.49 * PS, 1), (0.26 * PS, 0)]
    assert model_spo.bisected_flip(plan, above) == pytest.approx(0.375 * PS)
    below = [(0.0, 1), (-1.0 * PS, 0), (-0.5 * PS, 0), (-0.25 * PS, 1)]
    assert model_spo.bisected_flip(plan, below) == pytest.approx(-0.375 * PS)


def test_bisected_flip_outside_the_span_or_garbled():
    plan = (0.0, [1.0 * PS, 0.5 * PS, 0.25 * PS])
    assert model_spo.bisected_flip(plan, [(0.0, 0), (1.0 * PS, 0), (1.5 * PS, 0), (1.75 * PS, 0)]) is None
    loaded = [(0.06 * PS, 1), (-0.94 * PS, 0), (-0.43 * PS, 0), (-0.18 * PS, 1)]
    assert model_spo.bisected_flip(plan, loaded) == pytest.approx(-0.375 * PS)
    with pytest.raises(common.BenchError):
        model_spo.bisected_flip(plan, [(-0.6 * PS, 0), (0.4 * PS, 1), (-0.1 * PS, 1), (-0.35 * PS, 0)])
    with pytest.raises(common.BenchError):
        model_spo.bisected_flip(plan, [(0.0, 0), (0.2 * PS, 1), (0.1 * PS, 1), (-0.15 * PS, 0)])
    with pytest.raises(common.BenchError):
        model_spo.bisected_flip(plan, [(0.0, 0), (1.0 * PS, 1)])
    with pytest.raises(common.BenchError):
        model_spo.bisected_flip(plan, common.BenchError("servo_+0: no single ref and fb edge"))
