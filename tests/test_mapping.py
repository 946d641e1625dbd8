# ---------------------------------------------------------------------------
# test_mapping.py  Yosys mapping of the small designs, and its failures
# ---------------------------------------------------------------------------

import re

import pytest

from jeage import mapping
from jeage.errors import FlowError
from jeage.kit import project_path
from jeage.mapping import check_netlist, map_design, map_designs, read_library, summary
from jeage.pending import left_out, read_pending

CASES      = project_path("tests", "cases")
TINY       = CASES / "tiny_gates.lib"
ADDER      = CASES / "ripple_adder4.v"
SWAPPED    = CASES / "ripple_adder4_swapped.v"
REGISTER   = CASES / "register_bit.v"

TINY_CELLS = {"tiny_inv", "tiny_nand2", "tiny_nor2"}

HAND_ADDER = """\
module hand_adder (input a, input b, input cin, output sum, output cout);
    sky130_fd_sc_hd__fa_1 adder (.A(a), .B(b), .CIN(cin), .SUM(sum), .COUT(cout));
endmodule
"""

# The tiny library with a delay template, and one table of tiny_inv on a
# 2 by 2 grid against the template's 3 by 2
SHAPED_HEADER = """\
    lu_table_template ("delay_3_2") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3");
        index_2 ("1, 2");
    }
"""
SHAPED_TIMING = """\
            timing () {
                related_pin : "A";
                cell_rise ("delay_3_2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.01");
                    values ("0.02, 0.05", "0.04, 0.08");
                }
            }
"""


def failure(results):
    return "\n".join(summary(results))


# ---------------------------------------------------------------------------
# The project's merged library
# ---------------------------------------------------------------------------

# The tt corner and the aged corner of the CI sample
MAPPED_CORNERS = ["tt", "eol_idle"]

# ABC's words for a library without the gates its mapper starts from
ABC_SHORT_OF_CELLS = ("could not match both phases", "cell classes cannot be used")


def built_library(corner):
    path = project_path("build", "lib", f"{corner}.lib")
    if not path.is_file():
        pytest.fail(f"{path} not found; run `make` first to build and merge the {corner} library")
    return path


@pytest.mark.parametrize("corner", MAPPED_CORNERS)
def test_both_designs_map_onto_the_merged_library(tmp_path, corner):
    # While cells that ABC needs are left out, the mapping is a listed miss: its
    # row must stand, name the left-out cells and the failure ABC gives.
    row = f"flow:mapping:{corner}"
    rows = dict(read_pending())
    try:
        results = map_designs(built_library(corner), tmp_path)
    except FlowError as error:
        reason = rows.get(row)
        assert reason is not None, f"{error}; list it in signoff/pending as {row}"
        assert any(words in str(error).lower() for words in ABC_SHORT_OF_CELLS), str(error)
        missing = [cell for cell in ("inv_1", "nand2_1") if left_out(cell, corner, read_pending())]
        assert missing and all(cell in reason for cell in missing), reason
        return
    assert row not in rows, f"the mapping passes; remove {row} from signoff/pending"
    assert [result.verdict for result in results] == ["pass", "pass"], failure(results)
    assert all(kind.startswith("sky130_fd_sc_hd__") for r in results for kind in r.cells)


# ---------------------------------------------------------------------------
# The tiny library
# ---------------------------------------------------------------------------

def test_tiny_library_is_read_by_yosys_and_the_parser(tmp_path):
    library = read_library(TINY)
    assert library.cells == TINY_CELLS
    assert not library.sequential
    status, log = mapping.run_yosys([f'read_liberty "{TINY}"'], tmp_path, "read")
    assert status == 0, log
    assert "Imported 3 cell types from liberty file." in log


def test_both_designs_map_onto_the_tiny_library(tmp_path):
    results = map_designs(TINY, tmp_path)
    assert [result.verdict for result in results] == ["pass", "pass"], failure(results)
    for result in results:
        assert set(result.cells) <= TINY_CELLS
        assert result.netlist.is_file()


def test_a_flop_with_no_library_flop_is_left_generic(tmp_path):
    result = map_design(TINY, REGISTER, "register_bit", tmp_path)
    assert result.verdict == "fail"
    assert result.problems == ["generic cells left: $_DFFE_PP_ (1)"]
    assert "FAIL register_bit: generic cells left" in "\n".join(summary([result]))


def test_a_cell_outside_the_library_fails(tmp_path):
    mapped = map_design(TINY, ADDER, "ripple_adder4", tmp_path / "map").netlist
    netlist = tmp_path / "foreign.v"
    netlist.write_text(mapped.read_text().replace("tiny_inv ", "other_inv ", 1))
    result = check_netlist(TINY, ADDER, "ripple_adder4", netlist, tmp_path / "check")
    assert result.verdict == "fail"
    assert result.cells["other_inv"] == 1
    assert any("cells outside library" in problem and "other_inv (1)" in problem
               for problem in result.problems)
    assert any("equivalence not proved" in problem for problem in result.problems)


def test_a_swapped_gate_is_found_by_the_proof(tmp_path):
    result = check_netlist(TINY, ADDER, "ripple_adder4", SWAPPED, tmp_path)
    assert result.verdict == "fail"
    assert result.cells == {"tiny_nand2": 35, "tiny_nor2": 1}
    assert len(result.problems) == 1
    assert "differs from" in result.problems[0] and "cout" in result.problems[0]


def test_the_swapped_netlist_passes_with_its_gate_put_back(tmp_path):
    netlist = tmp_path / "restored.v"
    netlist.write_text(SWAPPED.read_text().replace("tiny_nor2 ", "tiny_nand2"))
    result = check_netlist(TINY, ADDER, "ripple_adder4", netlist, tmp_path / "check")
    assert result.verdict == "pass", result.problems
    assert result.cells == {"tiny_nand2": 36}


# ---------------------------------------------------------------------------
# Errors
# ---------------------------------------------------------------------------

def test_a_design_needing_an_absent_cell_names_it(tmp_path):
    design = tmp_path / "hand_adder.v"
    design.write_text(HAND_ADDER)
    with pytest.raises(FlowError, match=r"instantiates sky130_fd_sc_hd__fa_1 .* not a cell of "
                                        r"library"):
        map_design(TINY, design, "hand_adder", tmp_path / "run")


def test_a_missing_library_is_named(tmp_path):
    missing = tmp_path / "absent.lib"
    with pytest.raises(FlowError, match=f"library {re.escape(str(missing))} not found"):
        map_design(missing, ADDER, "ripple_adder4", tmp_path / "run")


def test_a_missing_design_is_named(tmp_path):
    missing = tmp_path / "absent.v"
    with pytest.raises(FlowError, match=f"design {re.escape(str(missing))} not found"):
        map_design(TINY, missing, "absent", tmp_path / "run")


def test_a_missing_netlist_is_named(tmp_path):
    missing = tmp_path / "absent_mapped.v"
    with pytest.raises(FlowError, match=f"netlist {re.escape(str(missing))} not found"):
        check_netlist(TINY, ADDER, "ripple_adder4", missing, tmp_path / "check")


def test_a_missing_yosys_is_named(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(FlowError, match=r"Yosys \(yosys\) is not on PATH"):
        map_design(TINY, ADDER, "ripple_adder4", tmp_path / "run")


def test_a_yosys_time_out_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(mapping, "YOSYS_TIMEOUT_S", 0.001)
    with pytest.raises(FlowError, match=r"Yosys ran past .* on .*map\.ys"):
        map_design(TINY, ADDER, "ripple_adder4", tmp_path / "run")


def test_a_netlist_without_an_output_cannot_be_proved(tmp_path):
    netlist = tmp_path / "no_cout.v"
    text = SWAPPED.read_text().replace("tiny_nor2 ", "tiny_nand2")
    text = text.replace("sum, cout);", "sum);").replace("output       cout;", "wire         cout;")
    netlist.write_text(text)
    with pytest.raises(FlowError, match=r"Yosys failed to prove .*no_cout\.v.*cout"):
        check_netlist(TINY, ADDER, "ripple_adder4", netlist, tmp_path / "check")


def test_a_yosys_error_is_named(tmp_path):
    design = tmp_path / "broken.v"
    design.write_text("module broken (input a, output y);\n    assign y = ;\nendmodule\n")
    with pytest.raises(FlowError, match=r"Yosys failed to map .*broken\.v.*see .*map\.log"):
        map_design(TINY, design, "broken", tmp_path / "run")


def test_a_library_abc_refuses_is_named(tmp_path):
    library = tmp_path / "nand_only.lib"
    text = TINY.read_text()
    start = text.index('    cell ("tiny_inv")')
    end = text.index('    cell ("tiny_nand2")')
    text = text[:start] + text[end:]
    start = text.index('    cell ("tiny_nor2")')
    library.write_text(text[:start].rstrip() + "\n}\n")
    assert read_library(library).cells == {"tiny_nand2"}
    with pytest.raises(FlowError, match=r"Library with only 1 cell classes cannot be used"):
        map_design(library, ADDER, "ripple_adder4", tmp_path / "run")


def test_a_table_off_its_template_is_named_before_abc(tmp_path):
    text = TINY.read_text()
    text = text.replace('    cell ("tiny_inv") {', SHAPED_HEADER + '\n    cell ("tiny_inv") {', 1)
    text = text.replace('            function  : "!A";\n',
                        '            function  : "!A";\n' + SHAPED_TIMING, 1)
    library = tmp_path / "shaped.lib"
    library.write_text(text)
    with pytest.raises(FlowError, match=r"ABC cannot read library .*cell_rise of tiny_inv pin Y, "
                                        r"related pin A, has 2 by 2 index values against 3 by 2 "
                                        r"in its template delay_3_2"):
        map_design(library, ADDER, "ripple_adder4", tmp_path / "run")
