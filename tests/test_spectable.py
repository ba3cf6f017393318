"""Corner table tests."""

from pathlib import Path

import pytest

from jinsettle import spectable
from jinsettle.spectable import TableError

CASES = Path(__file__).parent / "cases"


def test_worst_of_each_kind_of_limit_both_orders():
    print("worst value under a maximum, a minimum and a window, in both orders")
    for values in ([4.7, 6.4], [6.4, 4.7]):
        assert spectable.worst(values, None, 8) == 6.4
        assert spectable.worst(values, 5, None) == 4.7
    for values in ([-0.19, 0.35], [0.35, -0.19]):
        assert spectable.worst(values, -0.4, 0.4) == 0.35
    assert spectable.margin(8.01, None, 8) < 0 < spectable.margin(7.99, None, 8)
    assert spectable.margin(-20.01, -20, 20) < 0 < spectable.margin(-19.99, -20, 20)


def test_table_from_values():
    print("table of the case file: a miss at ss_hot and the mismatch row as its interval")
    values = spectable.read_values(CASES / "spec_values.csv")
    text = spectable.table(values, spectable.rows(), ["tt", "ss_hot"])
    lines = {line.split(" | ")[0].strip("| "): line for line in text.splitlines()[2:]}
    settling = next(line for key, line in lines.items() if key.startswith("settling"))
    assert "| 4.7 | 8.01 | no |" in settling
    gain = next(line for key, line in lines.items() if key == "static gain error")
    assert "| -0.19 | 0.41 | no |" in gain
    mismatch = next(line for key, line in lines.items() if key.startswith("gain error, mean"))
    assert "-0.47 to 0.09" in mismatch and mismatch.endswith("| no |")
    startup = next(line for key, line in lines.items() if key.startswith("output common mode"))
    assert "| 10 |  | yes |" in startup
    area = next(line for key, line in lines.items() if key == "core area")
    assert area.endswith("| not measured |")


def test_bad_values_raise(tmp_path):
    print("missing and garbled values, and a document without markers")
    with pytest.raises(TableError, match="missing"):
        spectable.read_values(tmp_path / "values.csv")
    with pytest.raises(TableError, match="line 3 has no number"):
        spectable.read_values(CASES / "spec_values_garbled.csv")
    doc = tmp_path / "doc.md"
    doc.write_text("# title\n")
    with pytest.raises(TableError, match="markers"):
        spectable.write(doc, "| a |", "abc1234")
