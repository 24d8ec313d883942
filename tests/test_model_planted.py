"""Broken designs that the model bench must catch: each test plants one deliberate test bug in a copy of the
models or the logic, runs a cold start around the committed typical fit and expects no trusted lock."""

import shutil
import subprocess
from pathlib import Path

import pytest

from meas import model

ROOT = Path(__file__).resolve().parents[1]
FIT = ROOT / "tests/cases/model_fit_tt.json"
REFERENCE = 250e6

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")


def ratio_inside(fit):
    """The middle ratio whose frequency the fitted surface holds."""
    inside = [ratio for ratio in model.RATIOS
              if any(values[0] * 1.02 < ratio * REFERENCE < values[2] * 0.98 for values in fit["surface_hz"].values())]
    assert inside, "the committed fit reaches no ratio"
    return inside[len(inside) // 2]


def cold_start(tmp_path, planted=None):
    """Result of one cold start; planted = (file, text, replacement) applied to a copy."""
    for folder in ("model", "rtl"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    if planted:
        path, old, new = planted
        text = (tmp_path / path).read_text()
        assert old in text, f"the planted bug no longer applies to {path}"
        (tmp_path / path).write_text("// deliberate test bug, planted by tests/test_model_planted.py\n"
                                     + text.replace(old, new))
    fit = model.read_fit(FIT)
    (tmp_path / "fit.txt").write_text(model.fit_text(fit))
    vvp = tmp_path / "bench.vvp"
    sources = sorted(str(p) for p in (tmp_path / "rtl").glob("*.sv")) + [
        str(tmp_path / "model" / name) for name in ("dco_model.sv", "divider_model.sv", "detector_model.sv")]
    subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-Wno-sensitivity-entire-vector", "-s", "model_bench",
                    "-I", str(tmp_path / "model"), "-o", str(vvp), *sources, str(ROOT / "benches/model/model_bench.sv")],
                   check=True, capture_output=True)
    done = subprocess.run(["vvp", "-n", str(vvp), f"+fit={tmp_path / 'fit.txt'}", "+case=cold",
                           f"+ratio={ratio_inside(fit)}"], capture_output=True, text=True, timeout=120)
    results, errors = model.parse_results(done.stdout)
    return results[0], errors


def trusted(result):
    return result["ns"] != "none" and result["held"] == "1"


def test_unbroken_design_locks(tmp_path):
    result, errors = cold_start(tmp_path)
    assert trusted(result) and errors == 0


def test_reversed_detector_sign_never_locks(tmp_path):
    result, _ = cold_start(tmp_path, ("model/detector_model.sv", "        early = decision;",
                                      "        early = !decision;"))
    assert not trusted(result)


def test_dead_fine_path_never_locks(tmp_path):
    result, _ = cold_start(tmp_path, ("model/dco_model.sv", "f = code_frequency(band_landed, 64 * units + fine_landed[5:0]);",
                                      "f = code_frequency(band_landed, 512);"))
    assert not trusted(result)


def test_divider_counting_n_minus_1_is_not_trusted(tmp_path):
    result, _ = cold_start(tmp_path, ("model/divider_model.sv", "target = target + (mc ? 5.0 : 4.0);",
                                      "target = target + (mc ? 5.0 : 4.0) - (h && d == b[3:1] ? 1.0 : 0.0);"))
    assert not trusted(result)


def test_loop_that_never_locks_gives_no_time(tmp_path):
    result, _ = cold_start(tmp_path, ("rtl/lock_detect.sv", "    assign lock = locked && gear >= HOLD_GEAR;",
                                      "    assign lock = 1'b0;"))
    assert result["ns"] == "none"
