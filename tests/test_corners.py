import pytest

from ibazo import corners

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| ON threshold at 10 pA and 1 nA | at least 10, at most 25 | 12.5 | points | ss_1v98_0c iph=1e-11 | 12.5 | 13.1 | met on the schematic |
| events in 20 ms of constant 10 pA after settling | at most 0 | 1 | events | ss_1v98_0c iph=1e-11 | 1 | 1 | missed on the schematic |
"""


def write_table(root, crossing, text):
    folder = root / crossing / "spec"
    folder.mkdir(parents=True)
    (folder / "table.md").write_text(text)


def test_rows_of_each_crossing_in_order(tmp_path):
    write_table(tmp_path, "ss_1v98_0c", TABLE)
    write_table(tmp_path, "ff_1v98_0c", TABLE.replace("ss_1v98_0c", "ff_1v98_0c"))
    text = corners.document(str(tmp_path), ["ss_1v98_0c", "ff_1v98_0c"])
    rows = [line for line in text.splitlines() if line.startswith("| ss_") or line.startswith("| ff_")]
    assert len(rows) == 4
    assert rows[0].startswith("| ss_1v98_0c | ON threshold")
    assert rows[1].endswith("| 1 | events | ss_1v98_0c iph=1e-11 | missed on the schematic |")
    assert rows[2].startswith("| ff_1v98_0c |")


def test_missing_crossing_fails(tmp_path):
    write_table(tmp_path, "ss_1v98_0c", TABLE)
    with pytest.raises(corners.CornersError, match="no table"):
        corners.document(str(tmp_path), ["ss_1v98_0c", "sf_1v62_70c"])


def test_garbled_table_fails(tmp_path, capsys):
    write_table(tmp_path, "ss_1v98_0c", TABLE.replace("| met on the schematic |", "|"))
    assert corners.main([str(tmp_path), "ss_1v98_0c"]) == 1
    assert "without eight cells" in capsys.readouterr().err


def test_empty_table_fails(tmp_path):
    write_table(tmp_path, "ss_1v98_0c", "\n".join(TABLE.splitlines()[:2]) + "\n")
    with pytest.raises(corners.CornersError, match="no row"):
        corners.document(str(tmp_path), ["ss_1v98_0c"])
