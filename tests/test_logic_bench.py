import pytest

from logic import LogicError, unknown_outputs


def test_a_pass_line_counts_no_unknown_output():
    assert unknown_outputs("PASS ctrl_reset_values\nPASS outputs_known\n") == 0


def test_a_fail_line_gives_its_count():
    text = "PASS ctrl_reset_values\nFAIL outputs_known (17 unknown of 640 samples)\n"
    assert unknown_outputs(text) == 17


def test_a_missing_or_garbled_line_fails():
    with pytest.raises(LogicError):
        unknown_outputs("PASS ctrl_reset_values\n")
    with pytest.raises(LogicError):
        unknown_outputs("FAIL outputs_known (many)\n")
    with pytest.raises(LogicError):
        unknown_outputs("")
