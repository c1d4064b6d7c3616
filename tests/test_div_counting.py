# ==============================================================================
# test_div_counting.py   divider bench counting arithmetic
# ==============================================================================
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from leajit.waves import WaveformError

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("div_bench", ROOT / "benches" / "div.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

NS = 1e-9
VDD = 1.8


def square(edges_high, stop, step=0.01 * NS):
    """A full-swing waveform, high over each (rise, fall) pair, with 10 ps edges."""
    time = np.arange(0, stop, step)
    value = np.zeros_like(time)
    for rise, fall in edges_high:
        value[(time >= rise) & (time < fall)] = VDD
    return time, value


def write(path, time, columns):
    names = ["time"] + list(columns)
    lines = [" ".join(f"{name:<18}" for name in names)]
    for index, moment in enumerate(time):
        lines.append(" ".join(f"{value:.10e}" for value in [moment] + [columns[name][index] for name in columns]))
    path.write_text("\n".join(lines) + "\n")


# ---- known answers -----------------------------------------------------------------

def test_counts_a_clean_modulus():
    clock = np.arange(1, 200) * 1.0 * NS
    divider = 0.3 * NS + clock[::9][:5]
    assert bench.count_periods(clock, divider) == [9, 9, 9, 9]


def test_a_missing_clock_edge_counts_one_low():
    clock = np.delete(np.arange(1, 200) * 1.0 * NS, 20)
    divider = 0.3 * NS + np.arange(1, 200)[::9][:5] * NS
    assert bench.count_periods(clock, divider) == [9, 9, 8, 9]


def test_widths_of_a_known_pulse_train():
    time, value = square([(10 * NS, 14 * NS), (20 * NS, 24 * NS)], 30 * NS)
    high, low = bench.widths(time, value, VDD / 2, 5 * NS)
    assert high == pytest.approx(4 * NS, abs=0.02 * NS)
    assert low == pytest.approx(6 * NS, abs=0.02 * NS)


def test_measure_ratio_counts_a_written_waveform(tmp_path):
    clock_pairs = [(k * NS, (k + 0.5) * NS) for k in range(60)]
    time, clock = square(clock_pairs, 60 * NS)
    divider_pairs = [((20 + 8 * k) * NS + 0.2 * NS, (24 + 8 * k) * NS + 0.2 * NS) for k in range(5)]
    _, divider = square(divider_pairs, 60 * NS)
    path = tmp_path / "ratio.txt"
    write(path, time, {"v(ck)": clock, "v(div)": divider})
    result = bench.measure_ratio(path, 8, VDD, 15 * NS)
    assert result["counts"] == [8, 8, 8, 8]
    assert not result["stuck"]
    assert result["frequency"] == pytest.approx(1e9, rel=1e-3)


# ---- worst case in both orders ------------------------------------------------------

@pytest.mark.parametrize("counts", [[9, 8, 9], [8, 9, 9], [9, 9, 8]])
def test_worst_picks_the_short_period_anywhere(counts):
    assert bench.worst(counts, 9) == 8


@pytest.mark.parametrize("counts, expected", [([10, 7, 9], 7), ([7, 10, 9], 7), ([11, 8, 9], 11), ([8, 11, 9], 11)])
def test_worst_picks_the_largest_error(counts, expected):
    assert bench.worst(counts, 9) == expected


def test_worst_of_agreeing_counts_is_the_modulus():
    assert bench.worst([16, 16, 16], 16) == 16


# ---- missing and garbled input -------------------------------------------------------

def test_no_period_fails():
    with pytest.raises(WaveformError):
        bench.worst([], 9)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(WaveformError):
        bench.measure_ratio(tmp_path / "absent.txt", 8, VDD, 1 * NS)


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("time v(ck) v(div)\n0 0 0\n1e-9 0.9 word\n2e-9 1.8 0\n")
    with pytest.raises(WaveformError):
        bench.measure_ratio(path, 8, VDD, 0.5 * NS)


def test_a_stopped_clock_fails(tmp_path):
    time = np.arange(0, 40 * NS, 0.1 * NS)
    path = tmp_path / "stopped.txt"
    write(path, time, {"v(ck)": np.zeros_like(time), "v(div)": np.zeros_like(time)})
    with pytest.raises(WaveformError):
        bench.measure_ratio(path, 8, VDD, 20 * NS)


def test_div_high_in_reset_is_flagged(tmp_path):
    clock_pairs = [(k * NS, (k + 0.5) * NS) for k in range(60)]
    time, clock = square(clock_pairs, 60 * NS)
    _, divider = square([(0, 16 * NS)] + [((20 + 8 * k) * NS + 0.2 * NS, (24 + 8 * k) * NS + 0.2 * NS)
                                          for k in range(5)], 60 * NS)
    path = tmp_path / "stuck.txt"
    write(path, time, {"v(ck)": clock, "v(div)": divider})
    assert bench.measure_ratio(path, 8, VDD, 15 * NS)["stuck"]


# ---- several moduli in one run ---------------------------------------------------------

def test_each_window_counts_its_own_modulus(tmp_path):
    clock_pairs = [(k * NS, (k + 0.5) * NS) for k in range(120)]
    time, clock = square(clock_pairs, 120 * NS)
    # N = 8 released at 15 ns, then N = 9 released at 65 ns, DIV low between
    eights = [((20 + 8 * k) * NS + 0.2 * NS, (24 + 8 * k) * NS + 0.2 * NS) for k in range(5)]
    nines = [((70 + 9 * k) * NS + 0.2 * NS, (74 + 9 * k) * NS + 0.2 * NS) for k in range(5)]
    _, divider = square(eights + nines, 120 * NS)
    path = tmp_path / "two.txt"
    write(path, time, {"v(ck)": clock, "v(div)": divider})
    data = bench.waves.read_wrdata(path)
    first = bench.measure_ratio(data, 8, VDD, 15 * NS, 61 * NS)
    second = bench.measure_ratio(data, 9, VDD, 65 * NS, 117 * NS)
    assert first["counts"] == [8, 8, 8, 8] and not first["stuck"]
    assert second["counts"] == [9, 9, 9, 9] and not second["stuck"]
    # read as N = 9, the first window miscounts
    assert bench.worst(bench.measure_ratio(data, 9, VDD, 15 * NS, 61 * NS)["counts"], 9) == 8


def test_schedule_gives_each_modulus_its_window():
    plan = bench.schedule([8, 16], 1 * NS, 15 * NS)
    assert [modulus for modulus, _, _ in plan] == [8, 16]
    (_, release8, end8), (_, release16, end16) = plan
    assert release8 == pytest.approx(15 * NS)
    assert end8 - release8 == pytest.approx(((bench.PERIODS + 1) * 8 + 8) * NS)
    assert release16 - end8 == pytest.approx(bench.RESET_HOLD)
    assert end16 - release16 == pytest.approx(((bench.PERIODS + 1) * 16 + 8) * NS)
