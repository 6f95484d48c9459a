# ------------------------------------------------------------------------------
# test_fo4_hand.py  arithmetic and readers of the FO4 hand-estimate study
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
SPEC = importlib.util.spec_from_file_location("gates_fo4_hand", ROOT / "studies" / "gates_fo4_hand.py")
hand = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(hand)

INVERTER = """\
* dac_inv_1, hand-made in the extracted form
.subckt dac_inv_1 A Y DVDD VSS
X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1885 pd=1.88 as=0.1885 ps=1.88 w=0.65 l=0.15
X1 Y A DVDD DVDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
Cw0 A DVDD 1e-16
Cw1 A VSS 2e-16
Cw2 A Y 3e-16
Cw3 DVDD Y 4e-16
Cw4 DVDD VSS 5e-16
.ends dac_inv_1
"""


def test_on_resistance_is_the_mean_of_both_points():
    assert hand.on_resistance(1.6, 2e-4, 1e-4) == pytest.approx(8000.0)


@pytest.mark.parametrize("power", [1.2, 1.6])
def test_alpha_is_recovered_from_two_currents(power):
    vdd, vth = 1.6, 0.5
    current = lambda vgs: 1e-4 * (vgs - vth) ** power
    assert hand.alpha(vdd, vth, current(vdd), current(0.75 * vdd)) == pytest.approx(power)


def test_wiring_splits_input_output_and_the_coupling():
    wire_in, wire_out, across = hand.wiring(INVERTER, 2.0)
    assert (wire_in, wire_out, across) == pytest.approx((6e-16, 8e-16, 6e-16))


def test_unreadable_capacitor_fails():
    with pytest.raises(hand.StudyError, match="unreadable capacitor"):
        hand.wiring(INVERTER.replace("3e-16", "3e-16 x"), 1.0)


def test_devices_of_the_inverter():
    found = hand.devices(INVERTER)
    assert found["n"].startswith("ad=0.1885") and found["p"].endswith("w=1 l=0.15")


@pytest.mark.parametrize("change, says", [
    (lambda text: text.replace("X1 Y A DVDD", "* X1 Y A DVDD"), "not one NMOS and one PMOS"),
    (lambda text: text.replace("Cw0", "X2 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\nCw0"),
     "more than one"),
])
def test_wrong_devices_fail(change, says):
    with pytest.raises(hand.StudyError, match=says):
        hand.devices(change(INVERTER))


def kit_log(values=2, missing=None):
    lines = []
    for name in ("n_full", "p_full", "n_half", "p_half", "n_low", "p_low"):
        if name != missing:
            lines.append(f"{name} = 1.0e-04")
    for _ in range(values):
        for kind, model in hand.KINDS.items():
            for quantity in hand.QUANTITIES:
                lines.append(f"@m.x{kind}.m{model}[{quantity}] = 2.0e-16")
    return "\n".join(lines) + "\n"


def test_kit_figures_are_read():
    kit = hand.read_kit(kit_log())
    assert kit["n_full"] == 1e-4 and kit["p_cgg"] == [2e-16, 2e-16]


@pytest.mark.parametrize("log, says", [
    (kit_log(missing="p_half"), "printed no p_half"),
    (kit_log(values=1), "printed 1 values of cgg"),
])
def test_missing_kit_figures_fail(log, says):
    with pytest.raises(hand.StudyError, match=says):
        hand.read_kit(log)


def test_estimate_by_hand():
    kit = {"n_full": 2e-4, "n_half": 1e-4, "p_full": 1e-4, "p_half": 0.5e-4,
           "n_low": 1.5e-4, "p_low": 0.75e-4,
           "n_cgg": [1e-16, 3e-16], "p_cgg": [5e-16, 3e-16], "n_cgdo": [1e-16, 1e-16],
           "p_cgdo": [0.5e-16, 0.5e-16], "n_capbd": [2e-16, 4e-16], "p_capbd": [4e-16, 2e-16],
           "n_vth": [0.5, 0.5], "p_vth": [-0.5, -0.5]}
    figures = hand.estimate(kit, 1.6, 1e-16, 2e-16, 0.5e-16)
    # C_in: 6 (mean gate) + 1.5 (overlap) + 1 + 0.5; C_out: 6 + 3 + 2 + 1 (x 1e-16 F)
    assert figures["c_in"] == pytest.approx(9e-16)
    assert figures["c_out"] == pytest.approx(12e-16)
    assert figures["c_load"] == pytest.approx(48e-16)
    assert figures["r_n"] == pytest.approx(8000.0) and figures["r_p"] == pytest.approx(16000.0)
    power = hand.alpha(1.6, 0.5, 1e-4, 0.75e-4)
    step = 0.69 * 16000.0 * 48e-16
    ramp = hand.RAMP * 8000.0 * 48e-16
    assert figures["rise"] == pytest.approx(step + (0.5 - (1 - 0.5 / 1.6) / (1 + power)) * ramp)
