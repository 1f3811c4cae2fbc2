"""Truth table reader tests."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# Load the script as a module
SPEC = importlib.util.spec_from_file_location("truth_table", ROOT / "verilog" / "truth_table.py")
truth_table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(truth_table)


def decode(vector):
    """Levels that konref_logic should print for a vector, in the deck's column order."""
    en, trim4, trim3, trim2, trim1, trim0, sel1, sel0 = truth_table.input_bits(vector)
    trim = [trim4, trim3, trim2, trim1, trim0]
    s1 = en & (1 - sel1) & sel0
    s2 = en & sel1 & (1 - sel0)
    s3 = en & sel1 & sel0
    outputs = [en, 1 - en] + trim + [1 - bit for bit in trim]
    outputs += [s1, 1 - s1, s2, 1 - s2, s3, 1 - s3, 1 - (s1 | s2 | s3)]
    return truth_table.input_bits(vector) + outputs


def deck_text(rows=None, unknown="0"):
    """Printed lines of a deck run, with rows {vector: words}."""
    if rows is None:
        rows = {vector: [str(level) for level in decode(vector)] for vector in range(truth_table.VECTORS)}
    lines = ["logic_table: transient over 256 vectors at 3.3 V", "logic_table: columns vector ..."]
    lines += [f"logic_table: {vector} {' '.join(words)}" for vector, words in rows.items()]
    lines.append(f"logic_table: unknown levels = {unknown}")
    return "\n".join(lines) + "\n"


def good_rows():
    return {vector: [str(level) for level in decode(vector)] for vector in range(truth_table.VECTORS)}


def test_known_rows():
    rows = truth_table.parse_table(deck_text())
    assert len(rows) == truth_table.VECTORS
    row = rows[133]
    print(f"vector 133: {row}")
    assert row["en"] == 1 and row["trim0"] == 1 and row["sel0"] == 1 and row["sel1"] == 0
    assert row["ena"] == 1 and row["enb"] == 0
    assert row["s1"] == 1 and row["s2"] == 0 and row["s3"] == 0 and row["soff"] == 0
    assert row["t0"] == 1 and row["t0b"] == 0 and row["t4"] == 0 and row["t4b"] == 1


def test_known_table_line():
    text = truth_table.format_table(truth_table.parse_table(deck_text()))
    lines = [line for line in text.splitlines() if not line.startswith("#")]
    assert len(lines) == truth_table.VECTORS
    assert lines[133] == "133 1 00001 01 1 0 00001 11110 1 0 0 1 0 1 0"
    assert lines[2] == "2 0 00000 10 0 1 00000 11111 0 1 0 1 0 1 1"


def test_input_bits_order():
    assert truth_table.input_bits(128) == [1, 0, 0, 0, 0, 0, 0, 0]
    assert truth_table.input_bits(4) == [0, 0, 0, 0, 0, 1, 0, 0]
    assert truth_table.input_bits(2) == [0, 0, 0, 0, 0, 0, 1, 0]


@pytest.mark.parametrize("vector", [0, 100, 255])
def test_missing_vector_fails(vector):
    rows = good_rows()
    del rows[vector]
    with pytest.raises(truth_table.TableError, match="missing"):
        truth_table.parse_table(deck_text(rows))


def test_repeated_vector_fails():
    text = deck_text() + f"logic_table: 7 {' '.join(str(level) for level in decode(7))}\n"
    with pytest.raises(truth_table.TableError, match="twice"):
        truth_table.parse_table(text)


@pytest.mark.parametrize("column", ["soff", "t0b", "en"])
def test_unknown_level_fails(column):
    rows = good_rows()
    rows[42][truth_table.COLUMNS.index(column)] = "x"
    with pytest.raises(truth_table.TableError, match=f"unknown levels on {column}"):
        truth_table.parse_table(deck_text(rows))


@pytest.mark.parametrize("word", ["2", "0.5", "one"])
def test_garbled_level_fails(word):
    rows = good_rows()
    rows[42][truth_table.COLUMNS.index("s2")] = word
    with pytest.raises(truth_table.TableError, match="garbled"):
        truth_table.parse_table(deck_text(rows))


def test_short_row_fails():
    rows = good_rows()
    rows[42] = rows[42][:-1]
    with pytest.raises(truth_table.TableError, match="levels, not"):
        truth_table.parse_table(deck_text(rows))


def test_wrong_pins_fail():
    rows = good_rows()
    rows[5], rows[6] = rows[6], rows[5]
    with pytest.raises(truth_table.TableError, match="has pins"):
        truth_table.parse_table(deck_text(rows))


def test_missing_unknown_count_fails():
    text = "\n".join(line for line in deck_text().splitlines() if "unknown levels" not in line)
    with pytest.raises(truth_table.TableError, match="no count"):
        truth_table.parse_table(text)


def test_counted_unknown_fails():
    with pytest.raises(truth_table.TableError, match="counted 3"):
        truth_table.parse_table(deck_text(unknown="3"))


def fake_ngspice(monkeypatch, tmp_path, code, text):
    """Let run_deck see an ngspice run that printed text and exited with code."""
    (tmp_path / truth_table.MODELS).parent.mkdir(parents=True)
    (tmp_path / truth_table.MODELS).write_text("* models\n")
    monkeypatch.setattr(truth_table, "ROOT", tmp_path)

    def run(command, **options):
        return truth_table.subprocess.CompletedProcess(command, code, stdout=text)

    monkeypatch.setattr(truth_table.subprocess, "run", run)


def test_ngspice_error_fails(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, tmp_path, 0, "Error: no such vector soff\n" + deck_text())
    with pytest.raises(truth_table.TableError, match="no such vector"):
        truth_table.run_deck()


def test_ngspice_exit_code_fails(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, tmp_path, 1, deck_text())
    with pytest.raises(truth_table.TableError, match="exited with 1"):
        truth_table.run_deck()


def test_missing_models_fail(monkeypatch, tmp_path):
    monkeypatch.setattr(truth_table, "ROOT", tmp_path)
    with pytest.raises(truth_table.TableError, match="make models"):
        truth_table.run_deck()
