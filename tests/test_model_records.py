import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))  # the records script imports the model bench beside it
SPEC = importlib.util.spec_from_file_location("model_records", ROOT / "benches" / "model_records.py")
model_records = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model_records)


def test_folder_inside_the_project_is_shown_from_its_root():
    folder = ROOT / "build" / "model_records" / "bench"
    assert model_records.shown(folder) == "build/model_records/bench"
    assert model_records.shown("build/model_records/bench") == "build/model_records/bench"


def test_folder_outside_the_project_shows_its_name_alone(tmp_path):
    folder = tmp_path / "records" / "bench"
    assert model_records.shown(folder) == "bench"
    assert str(tmp_path) not in model_records.shown(folder)
