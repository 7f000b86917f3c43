import pytest

from trim.ngspice import fatal_lines

SINGULAR = "Warning: singular matrix:  check node xdut.lnp"


def test_singular_matrix_inside_a_completed_stepping_is_not_fatal():
    printed = ["Note: Starting dynamic gmin stepping", SINGULAR, "Warning: Dynamic gmin stepping failed",
               "Note: Starting true gmin stepping", "Note: True gmin stepping completed"]
    assert fatal_lines(printed) == []


@pytest.mark.parametrize("printed", [
    [SINGULAR],
    ["Note: Starting dynamic gmin stepping", SINGULAR, "Warning: Dynamic gmin stepping failed"],
    ["Note: True gmin stepping completed", SINGULAR],
])
def test_singular_matrix_left_standing_is_fatal(printed):
    assert fatal_lines(printed) == [SINGULAR]


def test_other_errors_stay_fatal_after_a_completed_stepping():
    printed = ["Note: Source stepping completed", "Error: timestep too small", "ngspice exited with status 1"]
    assert fatal_lines(printed) == printed[1:]


def test_plain_notes_are_not_fatal():
    assert fatal_lines(["Note: Starting source stepping", "Using KLU as Direct Linear Solver"]) == []
