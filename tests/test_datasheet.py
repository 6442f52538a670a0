import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "values.csv"
spec = importlib.util.spec_from_file_location("datasheet_table", ROOT / "scripts" / "datasheet_table.py")
datasheet_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet_table)


def test_rows_ranges_and_sources():
    lines = datasheet_table.table(*datasheet_table.read(CASE))
    assert lines[2] == "| static_err | %FS | extracted | 0.9137 to 1.082 | 1.114 |  |"
    assert lines[3] == "| power | mW | extracted | 1.352 |  |  |"
    assert lines[4] == "| logic_bench |  | RTL | 0 |  |  |"
    assert lines[5] == "| dac_disable | V | schematic |  | 3.611 |  |"


def test_range_does_not_depend_on_order(tmp_path):
    records = CASE.read_text().splitlines()
    swapped = tmp_path / "values.csv"
    swapped.write_text("\n".join([records[0], records[2], records[1]] + records[3:]) + "\n")
    assert datasheet_table.table(*datasheet_table.read(swapped)) == datasheet_table.table(*datasheet_table.read(CASE))


def test_insert_between_markers(tmp_path):
    document = tmp_path / "datasheet.md"
    document.write_text(f"# Datasheet\n\n{datasheet_table.BEGIN}\nstale table\n{datasheet_table.END}\n\nAfter.\n")
    assert datasheet_table.main([str(CASE), "--into", str(document), "--run", "run X"]) == 0
    text = document.read_text()
    assert "stale table" not in text and "From the values.csv of run X." in text and text.endswith("After.\n")
    assert "| power | mW | extracted | 1.352 |  |  |" in text


@pytest.mark.parametrize("damage", ["missing", "number", "short", "header", "corner", "empty"])
def test_bad_input_fails(tmp_path, damage):
    records = CASE.read_text().splitlines()
    path = tmp_path / "values.csv"
    if damage == "number":
        records[1] = records[1].replace("0.9137", "0.91x")
    elif damage == "short":
        records[1] = "static_err,tt temp=27"
    elif damage == "header":
        records[0] = "row,where,value"
    elif damage == "corner":
        records[1] = records[1].replace("tt temp=27", "nokit")
    elif damage == "empty":
        records = records[:1]
    if damage != "missing":
        path.write_text("\n".join(records) + "\n")
    assert datasheet_table.main([str(path)]) == 1


def test_document_without_markers_fails(tmp_path):
    document = tmp_path / "datasheet.md"
    document.write_text("# Datasheet\n")
    assert datasheet_table.main([str(CASE), "--into", str(document), "--run", "run X"]) == 1


def test_sources_follow_the_benches():
    sources = datasheet_table.netlist_sources(ROOT / "signoff" / "kerquad.toml")
    assert sources["static_err"] == "extracted core"
    assert sources["offset_cal"] == "extracted core"
    assert "bias_startup" not in sources
