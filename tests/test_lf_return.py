# ==============================================================================
# test_lf_return.py      points of the pump-return runs
# ==============================================================================
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("lf_return", ROOT / "benches" / "lf_return.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def test_a_point_takes_its_corner_and_temperature():
    corner = bench.point_corner("ff:-40")
    assert (corner.process, corner.vdd, corner.temp, corner.res, corner.cap) == ("ff", 1.89, -40.0, "low", "low")
    assert bench.point_corner("ss:125").temp == 125.0 and bench.point_corner("ss:125").vdd == 1.71


def test_every_corner_is_swept_at_both_ends():
    assert sorted(bench.POINTS) == sorted(f"{corner}:{temp}" for corner in ("tt", "ss", "ff") for temp in (-40, 125))


@pytest.mark.parametrize("point", ["xx:-40", "tt", "tt:", "tt:hot", ":125"])
def test_a_garbled_point_fails(point):
    with pytest.raises(SystemExit):
        bench.point_corner(point)


def test_a_log_without_a_figure_is_a_failure(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "OUT", tmp_path)
    monkeypatch.setattr(bench.sim, "header", lambda corner, folder: tmp_path / "header.spice")
    monkeypatch.setattr(bench.sim, "netlist", lambda folder, blocks: tmp_path / "cells.spice")
    figures = "\n".join(f"{name} = 1.5" for name in bench.FIGURES[1:])
    monkeypatch.setattr(bench.sim, "run", lambda deck, folder, name, minutes: figures)
    point, found, error, _ = bench.run_point("tt:-40")
    assert found is None and bench.FIGURES[0] in error
    monkeypatch.setattr(bench.sim, "run", lambda deck, folder, name, minutes: figures + f"\n{bench.FIGURES[0]} = -2e-3")
    point, found, error, _ = bench.run_point("tt:-40")
    assert error is None and found[bench.FIGURES[0]] == pytest.approx(-2e-3) and found[bench.FIGURES[1]] == 1.5
