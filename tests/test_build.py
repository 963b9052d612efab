import re

from conftest import run_build


def failed(proc, *words):
    text = proc.stdout + proc.stderr
    assert proc.returncode != 0, text
    for word in words:
        assert re.search(word, text), f"{word!r} not in:\n{text}"


def test_missing_sizing_file(tmp_path):
    failed(run_build(tmp_path / "none.toml", tmp_path), r"none\.toml: sizing file not found")


def test_garbled_sizing_file_names_the_line(tmp_path):
    sizing = tmp_path / "bad.toml"
    sizing.write_text('[[cell]]\nname = "q"\nkind = "hbt_array"\nnx = = 2\n')
    failed(run_build(sizing, tmp_path), r"bad\.toml", r"line 4")


def test_unknown_kind_names_the_line(tmp_path):
    sizing = tmp_path / "kind.toml"
    sizing.write_text('\n[[cell]]\nname = "q"\nkind = "transistor"\n')
    failed(run_build(sizing, tmp_path), r"kind\.toml:3", "transistor")


def test_bad_value_names_file_line_and_range(tmp_path):
    sizing = tmp_path / "value.toml"
    sizing.write_text('[[cell]]\nname = "q1"\nkind = "hbt_array"\nnx = 2\n\n'
                      '[[cell]]\nname = "q2"\nkind = "hbt_array"\nnx = 12\n')
    failed(run_build(sizing, tmp_path), r"value\.toml:7", r"nx = 12", r"1 to 10")


def test_unknown_parameter_fails(tmp_path):
    sizing = tmp_path / "key.toml"
    sizing.write_text('[[cell]]\nname = "q"\nkind = "hbt_array"\nemitters = 2\n')
    failed(run_build(sizing, tmp_path), r"key\.toml:2", "emitters")


def test_empty_sizing_file_fails(tmp_path):
    sizing = tmp_path / "empty.toml"
    sizing.write_text("# nothing here\n")
    failed(run_build(sizing, tmp_path), r"empty\.toml: no \[\[cell\]\] entries")


def test_wrong_kit_root_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    sizing = tmp_path / "ok.toml"
    sizing.write_text('[[cell]]\nname = "q"\nkind = "hbt_array"\n')
    failed(run_build(sizing, tmp_path), "kit folder .* is missing|SG13_dev|not loaded")


def test_good_file_builds(tmp_path):
    sizing = tmp_path / "ok.toml"
    sizing.write_text('[[cell]]\nname = "q"\nkind = "hbt_array"\n')
    proc = run_build(sizing, tmp_path / "out")
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert (tmp_path / "out/gds/q.gds").exists()
    assert (tmp_path / "out/cells/ok.areas.csv").read_text().startswith("cell,kind")
