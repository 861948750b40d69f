import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import decode  # noqa: E402

VDD = 1.2
T_EN = 2e-6
START = 16e-6
BITS = "0101"


def trace(decide, valid_at=16e-6, step=10e-9, stop=33e-6):
    """Chain-like trace: clock edges 1 us apart from T_EN + 1 us, dout set 50 ns after each
    edge from valid on by decide(edge), which returns 0, 1 or a level in volts."""
    count = int(round(stop / step))
    index = np.arange(count)
    time = index * step
    period = int(round(1e-6 / step))
    since_en = index - int(round(T_EN / step))
    en = np.where(since_en >= 0, VDD, 0.0)
    clk = np.where((since_en > period // 2) & (since_en % period < period // 2), VDD, 0.0)
    valid = np.where(time > valid_at + 1e-9, VDD, 0.0)
    dout = np.zeros_like(time)
    for k in range(1, int((stop - T_EN) / 1e-6) + 1):
        edge = T_EN + k * 1e-6
        if edge > valid_at + 1e-9:
            value = decide(edge)
            level = VDD * value if value in (0, 1) else value
            dout[time >= edge + 50e-9] = level
    return {"time": time, "en": en, "clk": clk, "valid": valid, "dout": dout}


def sent(edge):
    bit = decode.expected_bit(edge, BITS, START, 4e-6)
    return 0 if bit is None else bit


def run(data):
    t_en, t_valid, made = decode.decisions(data)
    return decode.bit_errors(made, BITS, START, 4e-6), decode.wakeup(t_en, made, BITS, START, 4e-6)


def test_ideal_receiver():
    errors, wake = run(trace(lambda edge: sent(edge)))
    assert errors == 0
    assert wake == pytest.approx(15e-6, abs=20e-9)


def test_settling_tail_moves_wakeup_and_costs_the_first_bit():
    # dout stays 1 without carrier until 18.5 us, over the first bit's centre decision at 18 us
    def tail(edge):
        return 1 if edge < 18.5e-6 else sent(edge)
    errors, wake = run(trace(tail))
    assert errors == 1
    assert wake == pytest.approx(19e-6 - T_EN, abs=20e-9)


def test_swapped_sign_fails():
    data = trace(lambda edge: 1 - sent(edge))
    t_en, t_valid, made = decode.decisions(data)
    assert decode.bit_errors(made, BITS, START, 4e-6) == 4
    with pytest.raises(decode.DecodeError):
        decode.wakeup(t_en, made, BITS, START, 4e-6)


def test_error_late_or_early():
    def late(edge):
        return 0 if abs(edge - 30e-6) < 0.1e-6 else sent(edge)

    def early(edge):
        return 1 if abs(edge - 18e-6) < 0.1e-6 else sent(edge)
    errors_late, wake_late = run(trace(late))
    errors_early, wake_early = run(trace(early))
    assert errors_late == 1 and errors_early == 1
    assert wake_late == pytest.approx(31e-6 - T_EN, abs=20e-9)
    assert wake_early == pytest.approx(19e-6 - T_EN, abs=20e-9)


def test_unresolved_decision_is_an_error():
    def half(edge):
        return VDD / 2 if abs(edge - 22e-6) < 0.1e-6 else sent(edge)
    errors, _ = run(trace(half))
    assert errors == 1


def test_late_valid_misses_the_first_bit():
    errors, _ = run(trace(lambda edge: sent(edge), valid_at=18.5e-6))
    assert errors == 1


def write(path, data, names=("time", "en", "clk", "valid", "dout")):
    rows = np.column_stack([data[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(repr(float(x)) for x in row) for row in rows))


def test_file_round_trip(tmp_path, capsys, monkeypatch):
    write(tmp_path / "chain.dat", trace(lambda edge: sent(edge)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert decode.main(["decode.py", "chain.dat", BITS, "16"]) == 0
    out = capsys.readouterr().out
    assert "bit_errors = 0" in out
    assert "wakeup_us = 15.000" in out


@pytest.mark.parametrize("content", ["", "time en clk valid\n0 0 0 0\n1 1 1 1\n",
                                     "time en clk valid dout\n0 0 0 0 0\n1 1 x 1 1\n",
                                     "time en clk valid dout\n0 0 0 0 0\n"])
def test_garbled_trace_fails(tmp_path, content, monkeypatch):
    (tmp_path / "chain.dat").write_text(content)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert decode.main(["decode.py", "chain.dat", BITS, "16"]) == 1


def test_missing_trace_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert decode.main(["decode.py", "chain.dat", BITS, "16"]) == 1


def test_no_valid_fails(tmp_path, capsys, monkeypatch):
    data = trace(lambda edge: 0)
    data["valid"] = np.zeros_like(data["time"])
    write(tmp_path / "chain.dat", data)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert decode.main(["decode.py", "chain.dat", BITS, "16"]) == 1
    assert "bit_errors = 4" in capsys.readouterr().out
