from mudbrick.probe import run_problems

HSA = "Note: Compatibility modes selected: hs a\n"


def test_a_clean_run_has_no_problem():
    assert run_problems(HSA + "v(out) = 1.0\n", "", 0) == []


def test_missing_hsa_mode_a_bad_exit_and_error_lines_are_problems():
    assert run_problems("v(out) = 1.0\n", "", 0) == ["hsa mode not set from .spiceinit"]
    assert run_problems(HSA, "", 1) == ["exit code 1"]
    assert run_problems(HSA + "Error: no such vector\n", "Warning: singular matrix\n", 0) == [
        "Error: no such vector", "Warning: singular matrix"]


def test_failed_gmin_stepping_is_a_problem_only_when_no_later_stepping_completes():
    rescued = HSA + "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nNote: True gmin stepping completed\n"
    assert run_problems(rescued, "", 0) == []
    lost = HSA + "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
    assert run_problems(lost, "", 0) == ["Warning: Dynamic gmin stepping failed", "Warning: True gmin stepping failed"]
    assert run_problems(HSA + "Warning: Dynamic gmin stepping failed\n", "", 0) == ["Warning: Dynamic gmin stepping failed"]
