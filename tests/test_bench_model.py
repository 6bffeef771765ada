# ----------------------------------------------------------------------
# test_bench_model.py: the model bench's calibration window and clock
# ----------------------------------------------------------------------
import bench_model


def bands(*gains):
    return {400e6 + 50e6 * k: (28.0, g) for k, g in enumerate(gains)}


def test_a_calibration_inside_the_window_runs_on():
    assert bench_model.outside_window(bands(12, 24, 27, 52, 30)) == {}


def test_a_g_past_either_end_stops_the_noise_and_the_seeds():
    assert bench_model.outside_window(bands(24, 53, 27, 27, 26)) == {450e6: 53}
    assert bench_model.outside_window(bands(26, 27, 27, 27, 11)) == {600e6: 11}
    assert bench_model.outside_window(bands(11, 27, 27, 27, 58)) == {400e6: 11, 600e6: 58}


def test_the_clock_adds_its_parts():
    clock = bench_model.Clock()
    sum(k * k for k in range(200000))
    clock.lap("first")
    clock.lap("second")
    assert [p[0] for p in clock.parts] == ["first", "second"]
    assert all(wall >= 0 and core >= 0 for _, wall, core in clock.parts)
    assert clock.table().endswith(" core-s") and "total" in clock.table()
