# ==============================================================================
# test_sim.py    Pending and unmet rows of make sim
# ==============================================================================
import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
spec = importlib.util.spec_from_file_location("sim", ROOT / "tools" / "sim.py")
sim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sim)


def test_pending_rows_take_adc_rows_only(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# comment adc:spec:hidden\n"
                    "adc:spec:model_agreement   the model is not built\n"
                    "mdac1:spec:ota1_dc_gain    another configuration\n"
                    "model                      not built\n")
    assert sim.pending_rows(path) == {"model_agreement"}


def test_unmet_rows_skip_met_rows():
    output = ("row supply_power, met on the schematic: 1.47 mW (at most 2.5) at tt\n"
              "row model_agreement, not measured\n"
              "row adc_codes_typical, missed on the schematic: 2 LSB (at most 1) at tt\n"
              "Not a sign-off.\n")
    assert sim.unmet_rows(output) == {"model_agreement": "not measured",
                                      "adc_codes_typical": "missed on the schematic: 2 LSB (at most 1) at tt"}


def test_unmet_rows_of_garbled_output_are_none():
    assert sim.unmet_rows("row\nrow , met\n") == {}
