import csv
import re

import pytest

from boxwell.study_tables import (CORNERS, SUPPLIES, TABLES, Column, Runs, Table, TableError, corner_rows, read_values,
                                  list_tables, main, render, rewrite)
from tests.conftest import ROOT

CASES = ROOT / "tests" / "cases" / "study_tables"
GAINS = (0.99, 0.98, 0.97, 0.96)
STUDY = {"worst_error": [-4.14], "release_error": [-4.13], "settle": [0.0021], "aging_gain": GAINS,
         "line_sensitivity": [0.008, 0.012], "measure_current": [6.1, 7.2, 6.5], "stress_current": [8.0, 11.0],
         "idle_current": [0.9], "delay_monotonic": [1], "delay_linearity": [0.91], "delay_line_sensitivity": [0.02],
         "taps": [6.4], "rail": [711.4], "rail_gain": [0.89], "rail_margin": [350.2], "ramp_current": [0.35],
         "supply_total": [7.1], "supply_follower": [2.1], "supply_line": [1.5], "supply_rest": [3.5],
         "current_off": [-6.0], "error_current": [-3.76], "error_copy": [-0.41], "error_tempco": [0.08]}
DELAY = ("delay_monotonic", "delay_linearity", "delay_line_sensitivity", "taps", "measure_current",
         "stress_current")


def write(runs, name, rows):
    path = runs / f"{name}.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        writer.writerows([row, where, value, "", "schematic"] for row, where, value in rows)
    return path


def write_text(runs, name, lines):
    path = runs / f"{name}.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return path


def samples(corner, count=40, low=None):
    rows = []
    for sample in range(1, count + 1):
        gains = low if sample == 7 and low else GAINS
        rows += [("sample_gain", f"{corner} vdd=1.14 sample {sample}", gain) for gain in gains]
    return rows


def complete_runs(runs):
    for variant in ("core", "always_on"):
        write(runs, f"study/{variant}", [(row, corner, value) for corner in CORNERS
                                         for row, values in STUDY.items() for value in values])
        write(runs, f"mismatch/{variant}", [("mismatch_sigma", f"{corner}, sigma of 40 samples", sigma)
                                            for corner, sigma in (("tt_27", 4.41), ("ss_m40", 4.45),
                                                                  ("ff_125", 4.154))])
    write(runs, "subtraction/core_subtraction", [(row, corner, value) for corner in CORNERS for row in DELAY
                                                 for value in STUDY[row]]
          + [("vth_error", corner, value) for corner in CORNERS for value in (2.1, 3.4)])
    for variant in ("core_loop", "always_on_loop"):
        write(runs, f"study/{variant}", [(row, corner, value) for corner in CORNERS
                                         for row, values in STUDY.items() for value in values])
        write(runs, f"mismatch/{variant}", [("mismatch_sigma", "tt_27, sigma of 40 samples", 5.47)])
    for variant in ("core", "always_on", "core_loop", "always_on_loop"):
        write(runs, f"gate/{variant}", [("extractor_gate", "tt_27", 110.0), ("monitor_gate", "tt_27", 203.1)])
    for variant in ("core", "always_on", "always_on_l025", "core_loop", "always_on_loop"):
        write(runs, f"supply_range/{variant}", [
            (row, f"{corner} vdd={vdd:g}", value) for corner in CORNERS for vdd in SUPPLIES
            for row, values in (("vth_error", (5.0, 4.6)), ("aging_gain", GAINS), ("line_sensitivity", (0.01,)))
            for value in values])
        write(runs, f"cold_samples/{variant}", samples("ss_m40", low=(0.95, 0.9, 0.88, 0.85)) + samples("ff_m40"))
    extracted = {"vth_error": [4.7, 3.1], "aging_gain": GAINS, "line_sensitivity": [0.02], "error_tempco": [0.11],
                 "measure_current": [7.4, 7.2], "stress_current": [2.4, 0.5], "delay_line_sensitivity": [0.04],
                 "delay_linearity": [0.47], "delay_monotonic": [1]}
    for variant in ("core", "always_on"):
        for run in ("schematic", "extracted"):
            write(runs, f"{run}/{variant}", [(row, corner, value) for corner in CORNERS
                                             for row, values in extracted.items() for value in values])
        write(runs, f"schematic_samples/{variant}", [("mismatch_sigma", "tt_27, sigma of 40 samples", 4.8)])
        with (runs / "extracted" / f"{variant}.csv").open("a") as handle:
            handle.write(f'mismatch_sigma,"tt_27, sigma of 40 samples",6.2,mV,layout\n'
                         f"area,the bounding box of nbti_monitor_{variant},2767.2,um2,layout\n")
    parasitic = {"vth_error": [4.7, 3.1], "shift_error": [4.7, 4.2, 3.6, 3.2, 3.0], "aging_gain": GAINS,
                 "line_sensitivity": [0.02], "delay_zero": [264.8], "delay_full": [276.0]}
    for variant in ("core", "always_on"):
        for run, moved in (("capacitance", 0.0), ("resistance", 0.001)):
            write(runs, f"{run}/{variant}", [(row, corner, value + moved) for corner in ("tt_27", "ss_m40", "ff_125")
                                             for row, values in parasitic.items() for value in values])
    return runs


def one_table(*columns, corners=("tt_27", "ss_m40")):
    return Table("one", "One table", "corner", corner_rows("study", "core", corners), columns)


def body(table, runs):
    """The data cells of a rendered table, a list per row."""
    cells = []
    for line in render(table, Runs(runs))[3 + 1 + len(table.columns):]:
        if line.startswith("   * - "):
            cells.append([line[7:]])
        else:
            cells[-1].append(line[7:])
    return cells


def test_least_and_greatest_with_the_values_in_either_order(tmp_path):
    write(tmp_path, "study/core", [("aging_gain", "tt_27", 0.95), ("aging_gain", "tt_27", 0.99),
                                   ("aging_gain", "ss_m40", 0.99), ("aging_gain", "ss_m40", 0.95)])
    table = one_table(Column("least", "aging_gain", "least", ".3f"),
                      Column("greatest", "aging_gain", "greatest", ".3f"))
    assert body(table, tmp_path) == [["tt 27 C", "0.950", "0.990"], ["ss -40 C", "0.950", "0.990"]]


def test_formats_keep_the_sign_and_the_label_column(tmp_path):
    write(tmp_path, "study/core", [("worst_error", "tt_27", 4.5), ("worst_error", "ss_m40", -0.004)])
    table = one_table(Column("worst error (mV)", "worst_error", "single", "+.2f"))
    lines = render(table, Runs(tmp_path))
    assert lines[:5] == [".. list-table:: One table", "   :header-rows: 1", "", "   * - corner",
                         "     - worst error (mV)"]
    assert body(table, tmp_path) == [["tt 27 C", "+4.50"], ["ss -40 C", "-0.00"]]


def test_single_fails_on_two_values(tmp_path):
    path = write(tmp_path, "study/core", [("worst_error", "tt_27", 4.5), ("worst_error", "tt_27", 4.2)])
    with pytest.raises(TableError, match=f"{re.escape(str(path))}: worst_error at tt_27: 2 values where one"):
        render(one_table(Column("worst", "worst_error", "single", ".2f"), corners=("tt_27",)), Runs(tmp_path))


def test_a_missing_file_is_named(tmp_path):
    with pytest.raises(TableError, match=re.escape(f"{tmp_path / 'study' / 'core.csv'}: no such file")):
        render(one_table(Column("worst", "worst_error", "single", ".2f")), Runs(tmp_path))


@pytest.mark.parametrize("line, problem", [
    ("worst_error,tt_27,4.5,mV", "line 2: 4 fields, not 5"),
    ("worst_error,tt_27,4.5,mV,schematic,extra", "line 2: 6 fields, not 5"),
    ("worst_error,tt_27,,mV,schematic", "line 2: worst_error value '' is not a number"),
    ("worst_error,tt_27,4.5 mV,mV,schematic", "line 2: worst_error value '4.5 mV' is not a number"),
    ("worst_error,tt_27,nan,mV,schematic", "line 2: worst_error value 'nan' is not a number"),
    ("worst_error,tt_28,4.5,mV,schematic", "line 2: unknown where 'tt_28'"),
    ("worst_error,tt_27 vdd=,4.5,mV,schematic", "line 2: unknown where 'tt_27 vdd='"),
    ("worst_error,tt_27 at 1.2 V,4.5,mV,schematic", "line 2: unknown where 'tt_27 at 1.2 V'"),
    ("worst_error,\"tt_27, sigma of many samples\",4.5,mV,schematic", "unknown where 'tt_27, sigma of many"),
])
def test_a_garbled_line_fails_with_its_file_and_line(tmp_path, line, problem):
    path = write_text(tmp_path, "study/core", [line])
    with pytest.raises(TableError, match=re.escape(f"{path} {problem}" if problem.startswith("line") else problem)):
        render(one_table(Column("worst", "worst_error", "single", ".2f")), Runs(tmp_path))


def test_a_file_without_its_header_fails(tmp_path):
    path = tmp_path / "study" / "core.csv"
    path.parent.mkdir()
    path.write_text("worst_error,tt_27,4.5,mV,schematic\n")
    with pytest.raises(TableError, match="the first line is not the header"):
        render(one_table(Column("worst", "worst_error", "single", ".2f")), Runs(tmp_path))


def test_a_missing_corner_is_named(tmp_path):
    path = write(tmp_path, "study/core", [("worst_error", "tt_27", 4.5), ("worst_error", "ss_27", 4.2)])
    with pytest.raises(TableError, match=f"{re.escape(str(path))}: no worst_error at ss_m40"):
        render(one_table(Column("worst", "worst_error", "single", ".2f")), Runs(tmp_path))


def test_values_at_another_supply_or_of_a_sample_do_not_stand_in(tmp_path):
    write(tmp_path, "study/core", [("worst_error", "tt_27 vdd=1.14", 4.5), ("worst_error", "tt_27 sample 1", 4.2)])
    with pytest.raises(TableError, match="no worst_error at tt_27"):
        render(one_table(Column("worst", "worst_error", "single", ".2f"), corners=("tt_27",)), Runs(tmp_path))


@pytest.mark.parametrize("value, text", [(1, "yes"), (0, "no")])
def test_monotonic_prints_yes_or_no(tmp_path, value, text):
    write(tmp_path, "study/core", [("delay_monotonic", "tt_27", value)])
    table = one_table(Column("rises", "delay_monotonic", "yes or no"), corners=("tt_27",))
    assert body(table, tmp_path) == [["tt 27 C", text]]


def test_monotonic_fails_on_a_half(tmp_path):
    write(tmp_path, "study/core", [("delay_monotonic", "tt_27", 0.5)])
    with pytest.raises(TableError, match="delay_monotonic at tt_27: 0.5 is neither 1 nor 0"):
        render(one_table(Column("rises", "delay_monotonic", "yes or no"), corners=("tt_27",)), Runs(tmp_path))


MISMATCH = next(table for table in TABLES if table.key == "mismatch")
COLD = next(table for table in TABLES if table.key == "cold_samples")
SUPPLY_RANGE = next(table for table in TABLES if table.key == "supply_range_core")


def test_mismatch_reads_the_sigma_of_40_samples(tmp_path):
    complete_runs(tmp_path)
    assert body(MISMATCH, tmp_path) == [["tt 27 C", "4.41", "4.41"], ["ss -40 C", "4.45", "4.45"],
                                        ["ff 125 C", "4.15", "4.15"]]


def test_a_sigma_of_39_samples_fails_with_the_corner_and_the_count(tmp_path):
    complete_runs(tmp_path)
    path = write(tmp_path, "mismatch/always_on", [("mismatch_sigma", "tt_27, sigma of 40 samples", 4.4),
                                                  ("mismatch_sigma", "ss_m40, sigma of 39 samples", 4.6),
                                                  ("mismatch_sigma", "ff_125, sigma of 40 samples", 4.2)])
    with pytest.raises(TableError, match=f"{re.escape(str(path))}: mismatch_sigma at ss_m40: sigma of 39 samples"):
        render(MISMATCH, Runs(tmp_path))


def test_cold_samples_count_the_samples_outside_and_find_the_least(tmp_path):
    complete_runs(tmp_path)
    rows = body(COLD, tmp_path)
    assert [row[0] for row in rows] == ["core, ss -40 C", "core, ff -40 C", "always-on, ss -40 C",
                                        "always-on, ff -40 C", "always-on with L = 0.25 um, ss -40 C",
                                        "always-on with L = 0.25 um, ff -40 C"]
    assert rows[0][1:] == ["40", "1", "0.850", "7"]
    assert rows[1][1:] == ["40", "0", "0.960", "1"]


def test_a_gain_above_the_window_counts_as_outside(tmp_path):
    complete_runs(tmp_path)
    write(tmp_path, "cold_samples/core", samples("ss_m40", low=(1.0, 1.05, 1.12, 1.0)) + samples("ff_m40"))
    assert body(COLD, tmp_path)[0][1:] == ["40", "1", "0.960", "1"]


@pytest.mark.parametrize("rows, problem", [
    ([row for row in samples("ss_m40") if not row[1].endswith(" sample 17")], "sample 17 is missing"),
    (samples("ss_m40", count=39), "sample 40 is missing"),
    (samples("ss_m40")[:-1], "sample 40 has 3 values, not 4"),
    (samples("ss_m40", count=41), "sample 41 outside 1 to 40"),
    (samples("ss_m40") + [("sample_gain", "ss_m40 vdd=1.14 sample 0", 0.99)] * 4, "sample 0 outside 1 to 40"),
])
def test_a_sample_missing_short_or_past_40_is_named(tmp_path, rows, problem):
    complete_runs(tmp_path)
    path = write(tmp_path, "cold_samples/always_on", rows + samples("ff_m40"))
    with pytest.raises(TableError, match=f"{re.escape(str(path))}: sample_gain at ss_m40 vdd=1.14: {problem}"):
        render(COLD, Runs(tmp_path))


def test_supply_range_takes_every_corner_at_each_supply(tmp_path):
    complete_runs(tmp_path)
    rows = body(SUPPLY_RANGE, tmp_path)
    assert len(rows) == 21
    assert rows[:3] == [["tt 27 C, 1.14 V", "5.00", "0.960", "0.010"], ["tt 27 C, 1.2 V", "5.00", "0.960", "0.010"],
                        ["tt 27 C, 1.26 V", "5.00", "0.960", "0.010"]]


@pytest.mark.parametrize("extra, problem", [
    (("vth_error", "ff_27 vdd=1.32", 4.0),
     "vth_error at ff_27 vdd=1.32, where the table takes vdd=1.14, 1.2, 1.26 alone"),
    (("line_sensitivity", "ss_125", 0.01), "line_sensitivity at ss_125, where the table takes"),
])
def test_supply_range_fails_on_another_supply(tmp_path, extra, problem):
    complete_runs(tmp_path)
    path = tmp_path / "supply_range" / "core.csv"
    path.write_text(path.read_text() + ",".join(map(str, extra)) + ",mV,schematic\n")
    with pytest.raises(TableError, match=re.escape(f"{path}: {problem}")):
        render(SUPPLY_RANGE, Runs(tmp_path))


def test_supply_range_fails_on_a_missing_supply(tmp_path):
    complete_runs(tmp_path)
    path = tmp_path / "supply_range" / "core.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith("aging_gain,ss_27 vdd=1.26")))
    with pytest.raises(TableError, match=re.escape(f"{path}: no aging_gain at ss_27 vdd=1.26")):
        render(SUPPLY_RANGE, Runs(tmp_path))


def test_every_table_is_written_from_complete_runs(tmp_path):
    complete_runs(tmp_path)
    for table in TABLES:
        lines = render(table, Runs(tmp_path))
        assert lines[0] == f".. list-table:: {table.caption}"
        assert len([line for line in lines if line.startswith("   * - ")]) == len(table.rows) + 1
    length = next(table for table in TABLES if table.key == "length")
    assert body(length, tmp_path) == [["0.18 um", "5.00", "0.960", "5.00", "0.960", "1", "0.850"],
                                      ["0.25 um", "5.00", "0.960", "5.00", "0.960", "1", "0.850"]]


OLD = """Title
=====

Before the table.

.. generated by boxwell.study_tables from doc/runs: one
.. list-table:: Old caption
   :header-rows: 1

   * - corner
     - old
   * - tt 27 C
     - 1.00

After the table, kept as it is.
"""
NEW = ["   * - corner", "     - new"]


@pytest.mark.parametrize("high_first", [False, True])
def test_greatest_sample_gain_in_either_order(high_first, tmp_path):
    complete_runs(tmp_path)
    high = (1.3, 0.95, 0.96, 0.97) if high_first else (0.95, 0.96, 0.97, 1.3)
    write(tmp_path, "cold_samples/core_loop", samples("ss_m40", low=high) + samples("ff_m40"))
    comparison = next(table for table in TABLES if table.key == "comparison")
    rows = {row[0]: row for row in body(comparison, tmp_path)}
    # samples outside at ss -40 C and ff -40 C, least and greatest sample gain at ss -40 C
    assert rows["loop, core"][7:11] == ["1", "0", "0.950", "1.300"]
    assert rows["copy, core"][7:11] == ["1", "0", "0.850", "0.990"]


def test_comparison_over_every_corner_takes_the_greatest_error_at_each_supply(tmp_path):
    complete_runs(tmp_path)
    write(tmp_path, "supply_range/core_loop", [
        (row, f"{corner} vdd={vdd:g}", 66.0 if (corner, vdd, row) == ("ff_125", 1.26, "vth_error") else value)
        for corner in CORNERS for vdd in SUPPLIES
        for row, values in (("vth_error", (5.0, 4.6)), ("aging_gain", (1.2, 1.5)), ("line_sensitivity", (0.2,)))
        for value in values])
    comparison = next(table for table in TABLES if table.key == "comparison_range")
    rows = {row[0]: row[1:] for row in body(comparison, tmp_path)}
    assert rows["loop, core, 1.14 V"] == ["5.00", "1.200", "1.500", "0.200"]
    assert rows["loop, core, 1.26 V"] == ["66.00", "1.200", "1.500", "0.200"]
    assert rows["copy, core, 1.2 V"] == ["5.00", "0.960", "0.990", "0.010"]


def test_the_replacement_keeps_the_text_round_the_table():
    new = [".. list-table:: New caption", "   :header-rows: 1", "", *NEW]
    text, changed = rewrite("document.rst", OLD, {"one": new})
    assert changed == ["one"]
    before, after = OLD.split(".. list-table:: Old caption\n")[0], OLD[OLD.index("\nAfter the table"):]
    assert text == before + "\n".join(new) + "\n" + after


def test_an_unchanged_table_is_not_reported():
    generated = OLD.splitlines()[6:13]
    assert rewrite("document.rst", OLD, {"one": generated}) == (OLD, [])


@pytest.mark.parametrize("text, problem", [
    (OLD.replace(": one", ": two"), "document.rst line 6: unknown table 'two'"),
    (OLD.replace("doc/runs: one", "doc/runs:"), "document.rst line 6: unknown table"),
    (OLD + "\n.. generated by boxwell.study_tables from doc/runs: one\n.. list-table::\n",
     "document.rst line 17: table one is marked twice"),
    (OLD.replace(".. list-table:: Old caption", "Old caption"),
     "document.rst line 6: the marker of one is not followed by a list-table"),
    (OLD.replace(".. generated by boxwell.study_tables from doc/runs: one\n", ""),
     "document.rst: no marker for the tables one"),
])
def test_a_bad_marker_fails(text, problem):
    with pytest.raises(TableError, match=re.escape(problem)):
        rewrite("document.rst", text, {"one": NEW})


def blocks_removed(text):
    """The document without the list-tables that follow a marker."""
    lines = text.splitlines(keepends=True)
    for start, end, caption in reversed(list_tables(lines)):
        if next(line for line in reversed(lines[:start]) if line.strip()).startswith(".. generated by"):
            del lines[start:end]
    return "".join(lines)


def test_the_command_rewrites_the_document_and_check_names_a_changed_table(tmp_path, capsys):
    runs = complete_runs(tmp_path / "runs")
    document = tmp_path / "document.rst"
    original = (CASES / "document.rst").read_text()
    document.write_text(original)

    assert main([str(document), str(runs), "--check"]) == 1
    assert len(capsys.readouterr().out.splitlines()) == len(TABLES)
    assert document.read_text() == original
    assert main([str(document), str(runs)]) == 0
    written = document.read_text()
    assert blocks_removed(written) == blocks_removed(original)
    assert "   * - ff 125 C\n     - 4.15\n     - 4.15\n\n\nText after table 11." in written
    assert main([str(document), str(runs), "--check"]) == 0

    study = runs / "study" / "core.csv"
    study.write_text(study.read_text().replace("worst_error,ss_27,-4.14", "worst_error,ss_27,-4.15"))
    capsys.readouterr()
    assert main([str(document), str(runs), "--check"]) == 1
    assert capsys.readouterr().out == f"{document}: table study_core differs from the runs\n"
    assert document.read_text() == written


def test_the_command_exits_2_naming_a_missing_file(tmp_path, capsys):
    runs = complete_runs(tmp_path / "runs")
    (runs / "cold_samples" / "always_on_l025.csv").unlink()
    document = tmp_path / "document.rst"
    document.write_text((CASES / "document.rst").read_text())
    assert main([str(document), str(runs)]) == 2
    assert f"{runs / 'cold_samples' / 'always_on_l025.csv'}: no such file" in capsys.readouterr().err
    assert document.read_text() == (CASES / "document.rst").read_text()


def documents():
    for path in sorted((ROOT / "doc").rglob("*.rst")):
        yield pytest.param(path, id=str(path.relative_to(ROOT)))


def test_the_study_holds_the_tables_of_its_committed_runs(capsys):
    assert main([str(ROOT / "doc" / "monitor_study.rst"), str(ROOT / "doc" / "runs"), "--check"]) == 0, \
        capsys.readouterr()


def data_rows(block):
    content = [line for line in block[1:] if line.strip()]
    indent = content[0][:len(content[0]) - len(content[0].lstrip())] if content else ""
    header = re.search(r":header-rows: (\d+)", " ".join(content))
    rows = [line for line in content if line.startswith(indent + "* ")]
    return len(rows) - (int(header[1]) if header else 0)


@pytest.mark.parametrize("path", list(documents()))
def test_every_list_table_has_a_data_row(path):
    lines = path.read_text().splitlines()
    empty = [f"{path.relative_to(ROOT)} line {start + 1}: {caption or 'no caption'}"
             for start, end, caption in list_tables(lines) if data_rows(lines[start:end]) < 1]
    assert not empty, "list-tables without a data row:\n" + "\n".join(empty)


def test_the_outline_of_a_cell_is_read_and_a_bare_outline_is_not(tmp_path):
    write_text(tmp_path, "run/core", ["area,the bounding box of nbti_monitor_core,2767.2,um2,layout"])
    (value,) = read_values(tmp_path / "run" / "core.csv")
    assert (value.row, value.corner, value.value) == ("area", "outline", 2767.2)
    write_text(tmp_path, "run/bare", ["area,the bounding box of,2767.2,um2,layout"])
    with pytest.raises(TableError, match="unknown where"):
        read_values(tmp_path / "run" / "bare.csv")


def test_the_comparison_of_the_extractions_takes_the_greatest_move_at_each_corner(tmp_path):
    complete_runs(tmp_path)
    rows = [("shift_error", "ss_m40", value) for value in (4.0, 3.0, 2.0, 1.0, 0.5)]
    rows += [(row, "ss_m40", value) for row, value in (("line_sensitivity", 0.02), ("delay_zero", 200.0),
                                                        ("delay_full", 220.0))]
    rows += [("aging_gain", "ss_m40", value) for value in GAINS]
    for run, moves in (("capacitance", {}), ("resistance", {1: 0.05, 3: -0.12})):
        base = [line for line in (tmp_path / run / "core.csv").read_text().splitlines()[1:]
                if not line.split(",")[1] == "ss_m40" or line.split(",")[0] not in
                {"shift_error", "line_sensitivity", "delay_zero", "delay_full", "aging_gain"}]
        shifted = [(row, corner, value + moves.get(index, 0.0) if row == "shift_error" else value)
                   for index, (row, corner, value) in enumerate(rows)]
        shifted = [(row, corner, value * 1.02 if row == "delay_full" and run == "resistance" else value)
                   for row, corner, value in shifted]
        write(tmp_path, f"{run}/core", [tuple(line.split(",")[:3]) for line in base] + shifted)
    table = next(table for table in TABLES if table.key == "parasitics_core")
    cells = dict((row[0], row[1:]) for row in body(table, tmp_path))
    headers = [column.header for column in table.columns]
    ss = dict(zip(headers, cells["ss -40 C"]))
    assert ss["error moved, greatest over the shifts (mV)"] == "0.120"
    assert ss["delay at 50 mV moved (%)"] == "2.00"
    assert ss["moved (%)"] == "0.00"
    assert dict(zip(headers, cells["tt 27 C"]))["error moved, greatest over the shifts (mV)"] == "0.001"


def test_the_comparison_fails_naming_a_figure_that_one_extraction_lacks(tmp_path):
    complete_runs(tmp_path)
    path = tmp_path / "resistance" / "always_on.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith("line_sensitivity,ff_125")))
    table = next(table for table in TABLES if table.key == "parasitics_always_on")
    with pytest.raises(TableError, match="resistance/always_on.csv: no line_sensitivity at ff_125"):
        render(table, Runs(tmp_path))
