# ---------------------------------------------------------------------------
# test_model_params_shared.py    block runs shared between benches of one key
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

import model_params  # noqa: E402


def files(tmp_path, header_text, cells_text):
    header = tmp_path / f"header{len(header_text)}.spice"
    cells = tmp_path / f"cells{len(cells_text)}.spice"
    header.write_text(header_text)
    cells.write_text(cells_text)
    return header, cells


def test_second_ask_reads_the_first_runs(tmp_path, monkeypatch):
    monkeypatch.setattr(model_params, "SHARED", tmp_path / "shared")
    made = []
    monkeypatch.setattr(model_params, "extract",
                        lambda folder, *rest: made.append(folder) or ({"vref": 0.9}, {"gain": 13.0}))
    header, cells = files(tmp_path, ".lib tt\n", "* The cells of bench one\nR1 a b 1\n")
    first = model_params.shared_extract(tmp_path / "one", header, cells, 0.9, 0.9)
    cells.write_text("* The cells of bench two\nR1 a b 1\n")
    second = model_params.shared_extract(tmp_path / "two", header, cells, 0.9, 0.9)
    assert made == [tmp_path / "one"]
    assert first[3] is False and second[3] is True
    assert second[:3] == ({"vref": 0.9}, {"gain": 13.0}, str(tmp_path / "one"))


@pytest.mark.parametrize("first, second", [
    ((".lib tt\n", "R1 a b 1\n"), (".lib tt\n", "R1 a b 2\n")),                 # other cells
    ((".option seed=1\n", "R1 a b 1\n"), (".option seed=2\n", "R1 a b 1\n")),   # other header
])
def test_other_inputs_make_their_own_runs(tmp_path, monkeypatch, first, second):
    monkeypatch.setattr(model_params, "SHARED", tmp_path / "shared")
    made = []
    monkeypatch.setattr(model_params, "extract",
                        lambda folder, *rest: made.append(folder) or ({"vref": 0.9}, {}))
    header, cells = files(tmp_path, *first)
    model_params.shared_extract(tmp_path / "one", header, cells, 0.9, 0.9)
    header.write_text(second[0])
    cells.write_text(second[1])
    model_params.shared_extract(tmp_path / "two", header, cells, 0.9, 0.9)
    assert made == [tmp_path / "one", tmp_path / "two"]
