import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
spec = importlib.util.spec_from_file_location("write_fit", ROOT / "benches/logic/write_fit.py")
write_fit = importlib.util.module_from_spec(spec)
spec.loader.exec_module(write_fit)


def source(tmp_path, corner):
    fit = json.loads((ROOT / "tests/cases/model_fit_tt.json").read_text())
    fit.pop("generator")
    fit["corner"] = corner
    path = tmp_path / f"model_fit_{corner}_run.json"
    path.write_text(json.dumps(fit))
    return path, fit


def test_writes_the_corner_with_its_generator(tmp_path):
    path, fit = source(tmp_path, "ss")
    target = tmp_path / "cases/model_fit_ss.json"
    write_fit.main("ss", path, target)
    written = json.loads(target.read_text())
    assert written["generator"].startswith("make model-fit-ss (benches/logic/write_fit.py")
    assert {key: value for key, value in written.items() if key != "generator"} == fit


def test_a_fit_of_another_corner_is_refused(tmp_path):
    path, _ = source(tmp_path, "ff")
    with pytest.raises(SystemExit, match="a fit of corner ff, ss needed"):
        write_fit.main("ss", path, tmp_path / "model_fit_ss.json")
    assert not (tmp_path / "model_fit_ss.json").exists()


def test_a_missing_or_garbled_fit_fails(tmp_path):
    with pytest.raises(OSError):
        write_fit.main("tt", tmp_path / "none.json", tmp_path / "out.json")
    path, fit = source(tmp_path, "tt")
    del fit["surface_hz"]
    path.write_text(json.dumps(fit))
    with pytest.raises(ValueError, match="no surface_hz"):
        write_fit.main("tt", path, tmp_path / "out.json")
    assert not (tmp_path / "out.json").exists()


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_committed_fits_name_their_corner_and_generator(corner):
    fit = json.loads((ROOT / f"tests/cases/model_fit_{corner}.json").read_text())
    assert fit["corner"] == corner
    assert fit["generator"].startswith(f"make model-fit-{corner} (benches/logic/write_fit.py")
