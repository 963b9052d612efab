import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from datasheet import table  # noqa: E402

HEAD = "row,where,value,unit,netlist\n"


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_table_orders_corners(tmp_path):
    values = write(tmp_path, HEAD + "vbe,fast_cold,0.889,V,layout\nvbe,tt,0.844,V,layout\n"
                   "vbe,slow_hot,0.808,V,layout\n")
    text = table(values, "signoff/x.toml")
    row = text[text.index("* - vbe"):].split("\n")
    assert row[2:5] == ["     - 0.844", "     - 0.808", "     - 0.889"]
    assert "signoff run signoff/x.toml" in text


def test_missing_corner_fails(tmp_path):
    values = write(tmp_path, HEAD + "vbe,tt,0.844,V,layout\nvbe,slow_hot,0.808,V,layout\n")
    with pytest.raises(SystemExit, match="no figure at fast_cold"):
        table(values, "signoff/x.toml")


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit, match="not found"):
        table(tmp_path / "none.csv", "signoff/x.toml")


def test_garbled_value_fails(tmp_path):
    values = write(tmp_path, HEAD + "vbe,tt,zero,V,layout\n")
    with pytest.raises(ValueError):
        table(values, "signoff/x.toml")


def test_empty_file_fails(tmp_path):
    with pytest.raises(SystemExit, match="no corner figure"):
        table(write(tmp_path, HEAD), "signoff/x.toml")
