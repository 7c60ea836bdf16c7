from rawpi.spice import FAILURE

STEPPING = """Note: Starting dynamic gmin stepping
Warning: singular matrix:  check node xvref.core

Note: Dynamic gmin stepping completed
"""


def test_singular_warning_during_gmin_stepping_is_not_a_failure():
    assert FAILURE.search(STEPPING) is None


def test_singular_matrix_outside_a_warning_is_a_failure():
    assert FAILURE.search("Error: singular matrix\n")
    assert FAILURE.search("doAnalyses: singular matrix in the transient\n")


def test_aborted_run_after_the_warning_is_a_failure():
    assert FAILURE.search(STEPPING + "Note: Dynamic gmin stepping failed\nop simulation(s) aborted\n")
