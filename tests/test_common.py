# ----------------------------------------------------------------------
# test_common.py: edge crossings, waveform reading, mismatch draw
# ----------------------------------------------------------------------
import os
import threading

import numpy as np
import pytest

import common


# edge crossings

def test_crossings_of_a_sine():
    t = np.linspace(0, 1e-9, 20001)
    v = 0.35 + 0.35 * np.sin(2 * np.pi * 4e9 * t)
    up = common.crossings(t, v, 0.35, rising=True)
    assert np.allclose(np.diff(up), 0.25e-9, rtol=1e-4)


def test_crossings_of_a_ramp_pair_rising_and_falling():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert common.crossings(t, v, 0.25, rising=True) == pytest.approx([0.25])
    assert common.crossings(t, v, 0.25, rising=False) == pytest.approx([2.75])


def test_crossings_keep_the_sign_of_the_edge():
    t = np.linspace(0, 1, 101)
    falling = common.crossings(t, 1 - t, 0.5, rising=True)
    assert len(falling) == 0
    assert common.crossings(t, 1 - t, 0.5, rising=False) == pytest.approx([0.5])


# waveform files

def test_read_wrdata_returns_time_and_each_vector(tmp_path):
    path = tmp_path / "w.dat"
    path.write_text("0 1 0 5\n1e-12 2 1e-12 6\n2e-12 3 2e-12 7\n")
    t, a, b = common.read_wrdata(str(path))
    assert t == pytest.approx([0, 1e-12, 2e-12])
    assert a == pytest.approx([1, 2, 3]) and b == pytest.approx([5, 6, 7])


def test_read_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(common.BenchError):
        common.read_wrdata(str(tmp_path / "none.dat"))


def test_read_wrdata_single_line_fails(tmp_path):
    path = tmp_path / "w.dat"
    path.write_text("0 1\n")
    with pytest.raises(common.BenchError):
        common.read_wrdata(str(path))


def test_read_wrdata_garbled_text_fails(tmp_path):
    path = tmp_path / "w.dat"
    path.write_text("0 1\nnot numbers\n")
    with pytest.raises(Exception):
        common.read_wrdata(str(path))


# figures from a log

def test_measures_reads_name_value_lines():
    log = "t_rise = 1.5e-11\nnoise line\nPOWER = -2.0e-03 from 0 to 1\n"
    m = common.measures(log)
    assert m["t_rise"] == pytest.approx(1.5e-11)
    assert m["power"] == pytest.approx(-2e-3)


def test_emit_refuses_a_value_that_is_not_finite():
    with pytest.raises(common.BenchError):
        common.emit("x", float("nan"))
    with pytest.raises(common.BenchError):
        common.emit("x", None)


# mismatch draw

def test_sigma_of_one_fin_at_21nm():
    # sigma = avt/sqrt(nfin*0.0705um*L) is about 26 mV for one fin at 21 nm
    assert common.sigma_mv(1.0, 1, 21e-9) == pytest.approx(26.0, abs=0.5)
    assert common.sigma_mv(1.0, 4, 21e-9) == pytest.approx(13.0, abs=0.3)


def _corner(tmp_path, netlist):
    env = dict(CORNER="tt", VDD="0.7", TEMP="25", RSCALE="1", CSCALE="1", CWIRE="1.5e-16",
               AVT_MV_UM="1.0", MISMATCH_SAMPLES="30", HEADER="/dev/null", NETLIST=str(netlist),
               DIR=str(tmp_path / "run"))
    for k, v in env.items():
        os.environ["SIGNOFF_" + k] = v
    return common.Corner()


def test_mismatch_on_every_transistor_and_repeatable(tmp_path):
    net = tmp_path / "cells.spice"
    net.write_text(".subckt inv a y vdd vss\n"
                   "NM1 y a vdd vdd pmos_lvt l=21n nfin=4 ; reason\n"
                   "NM2 y a vss vss nmos_lvt l=42n nfin=1 ; reason\n"
                   "C1 y vss 1f\n.ends\n")
    c = _corner(tmp_path, net)
    a = open(common.mismatch_netlist(c, 7, str(tmp_path / "a.spice"))).read()
    b = open(common.mismatch_netlist(c, 7, str(tmp_path / "b.spice"))).read()
    d = open(common.mismatch_netlist(c, 8, str(tmp_path / "d.spice"))).read()
    assert a == b and a != d
    dev = [l for l in a.splitlines() if l.startswith("NM")]
    assert len(dev) == 2 and all("delvtrand=" in l.split(";")[0] for l in dev)


def test_mismatch_spread_follows_the_gate_area(tmp_path):
    net = tmp_path / "cells.spice"
    net.write_text(".subckt x a vss\n" + "".join(
        f"NM{i} a a vss vss nmos_lvt l=42n nfin=2 ; r\n" for i in range(400)) + ".ends\n")
    c = _corner(tmp_path, net)
    text = open(common.mismatch_netlist(c, 1, str(tmp_path / "m.spice"))).read()
    dv = [float(l.split("delvtrand=")[1].split()[0]) for l in text.splitlines() if "delvtrand" in l]
    want = common.sigma_mv(1.0, 2, 42e-9) * 1e-3
    assert np.std(dv) == pytest.approx(want, rel=0.12)


def test_corner_without_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(common.BenchError):
        common.Corner()


# ---- core slots ----

def test_core_slots_hold_one_process_a_core(tmp_path, monkeypatch):
    monkeypatch.setattr(common, "SLOTS", str(tmp_path))
    monkeypatch.setattr(common, "CORES", 2)
    with common.core_slot() as a, common.core_slot() as b:
        assert {a, b} == {0, 1}
        started = []
        worker = threading.Thread(target=lambda: started.append(common.core_slot().__enter__()))
        worker.start()
        worker.join(0.6)
        assert started == []            # both slots held: the third run waits
    worker.join(2)
    assert started and started[0] in (0, 1)


def test_priority_waiter_goes_first(tmp_path, monkeypatch):
    monkeypatch.setattr(common, "SLOTS", str(tmp_path))
    monkeypatch.setattr(common, "CORES", 1)
    # a live priority waiter (this process) keeps an ordinary run off a free slot
    (tmp_path / f"wait-0-{os.getpid()}-1").write_text("")
    got = []
    worker = threading.Thread(target=lambda: got.append(common.core_slot().__enter__()))
    worker.start()
    worker.join(0.6)
    assert got == []
    (tmp_path / f"wait-0-{os.getpid()}-1").unlink()
    worker.join(2)
    assert got == [0]


def test_stale_priority_flag_is_removed(tmp_path, monkeypatch):
    monkeypatch.setattr(common, "SLOTS", str(tmp_path))
    monkeypatch.setattr(common, "CORES", 1)
    (tmp_path / "wait-0-999999999-1").write_text("")
    with common.core_slot() as k:
        assert k == 0
    assert not (tmp_path / "wait-0-999999999-1").exists()


def test_low_priority_yields_to_ordinary_waiters(tmp_path, monkeypatch):
    monkeypatch.setattr(common, "SLOTS", str(tmp_path))
    monkeypatch.setattr(common, "CORES", 1)
    monkeypatch.setattr(common, "PRIORITY", common.LOW)
    (tmp_path / f"wait-1-{os.getpid()}-1").write_text("")
    got = []
    worker = threading.Thread(target=lambda: got.append(common.core_slot().__enter__()))
    worker.start()
    worker.join(1.2)
    assert got == []
    (tmp_path / f"wait-1-{os.getpid()}-1").unlink()
    worker.join(2)
    assert got == [0]
    # a waiting low-priority run leaves no flag, so it holds back nobody
    monkeypatch.setattr(common, "PRIORITY", common.NORMAL)
    assert not common._waiting_above(common.NORMAL)


# ---- run notes ----

class FakeCorner:
    name = "tt"
    header = "header.spice"
    netlist = "cells.spice"

    def __init__(self, folder):
        self.dir = str(folder)


def test_run_notes_its_start_and_end(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(common, "SLOTS", str(tmp_path / "slots"))
    monkeypatch.setattr(common, "CORES", 1)
    done = lambda *a, **k: common.subprocess.CompletedProcess(a, 0, common.DONE + "\n", "")
    monkeypatch.setattr(common.subprocess, "run", done)
    common.run(FakeCorner(tmp_path), "pulse", "R1 a 0 1k", "op")
    out = capsys.readouterr().out.splitlines()
    assert out[0] == "# run pulse started"
    assert out[1].startswith("# run pulse ended after ") and out[1].endswith(" s")
    assert (tmp_path / "pulse" / "seconds.txt").exists()


def test_run_notes_its_end_when_ngspice_times_out(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(common, "SLOTS", str(tmp_path / "slots"))
    monkeypatch.setattr(common, "CORES", 1)

    def late(*a, **k):
        raise common.subprocess.TimeoutExpired(a, 1)
    monkeypatch.setattr(common.subprocess, "run", late)
    with pytest.raises(common.BenchError):
        common.run(FakeCorner(tmp_path), "pulse", "R1 a 0 1k", "op", timeout=1)
    assert capsys.readouterr().out.splitlines()[-1].startswith("# run pulse ended after ")
