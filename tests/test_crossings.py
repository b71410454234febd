import importlib.util
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / "scripts/crossings.py"
spec = importlib.util.spec_from_file_location("crossings", SCRIPT)
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)


def test_figures_of_a_nominal_run():
    output = "psrr ss_cold: rejection_db=28.3..34.9\nrow rejection, met\n"
    assert crossings.figures(output, "psrr", "ss_cold") == "rejection_db=28.3..34.9"


def test_figures_over_the_mismatch_samples_name_them():
    output = "reg_dc ss_cold_passives_low mismatch: release_v=1.9891..2.0383(sigma 0.0123)\n"
    assert crossings.figures(output, "reg_dc", "ss_cold_passives_low") == \
        "over the mismatch samples, release_v=1.9891..2.0383(sigma 0.0123)"


def test_figures_of_another_corner_are_not_taken():
    assert crossings.figures("reg_dc ss_cold mismatch: release_v=2\n", "reg_dc", "ff_hot") == ""
