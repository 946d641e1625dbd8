# ---------------------------------------------------------------------------
# test_pending.py  Pending rows and cells left out of a library
# ---------------------------------------------------------------------------

import pytest

from jeage.errors import FlowError
from jeage.pending import left_out, read_pending


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_rows_are_read(tmp_path):
    rows = read_pending(write(tmp_path, "jeage:cell:x   not built yet\n\njeage:model:y  later\n"))
    assert rows == [("jeage:cell:x", "not built yet"), ("jeage:model:y", "later")]


def test_row_without_reason_is_an_error(tmp_path):
    with pytest.raises(FlowError, match="line 2"):
        read_pending(write(tmp_path, "jeage:cell:x  reason\njeage:cell:y\n"))


def test_row_without_key_is_an_error(tmp_path):
    with pytest.raises(FlowError, match="not a key"):
        read_pending(write(tmp_path, "just words here\n"))


def test_missing_list_is_an_error(tmp_path):
    with pytest.raises(FlowError, match="not found"):
        read_pending(tmp_path / "pending")


def test_left_out_matches_cell_and_corner():
    rows = [("jeage:liberty:sky130_fd_sc_hd__a221oi_1/tt/present", "kit median 19.7 %")]
    assert left_out("a221oi_1", "tt", rows) == "kit median 19.7 %"
    assert left_out("a221oi_1", "eol_skewed", rows) is None
    assert left_out("nor3_4", "tt", rows) is None


def test_left_out_ignores_other_checks():
    rows = [("jeage:arcs:sky130_fd_sc_hd__a221oi_1/tt/present", "not a liberty row")]
    assert left_out("a221oi_1", "tt", rows) is None
