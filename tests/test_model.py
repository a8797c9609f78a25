# ---------------------------------------------------------------------------
# test_model.py -- the model bench's readers and its parameter fit
# ---------------------------------------------------------------------------

import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model)


# ---- Wiring capacitance of the extracted core -----------------------------------
def test_x_wiring_counts_core_only():
    assert model.wire_capacitance(CASES / "extracted.spice", ["x"]) == pytest.approx(1e-13)


def test_node_wiring_leaves_out_y_to_fo():
    assert model.wire_capacitance(CASES / "extracted.spice", ["y", "fo"]) == pytest.approx(4e-14)


def test_unknown_net_reads_zero():
    assert model.wire_capacitance(CASES / "extracted.spice", ["nonet"]) == 0


# ---- Upper levels without core -------------------------------------------------
def test_upper_levels_drop_core_keep_the_rest():
    text = model.upper_levels()
    assert ".subckt core " not in text
    assert ".subckt active_cap " in text
    assert ".subckt llacap " in text


# ---- Figures from ngspice's output ---------------------------------------------
def test_need_names_every_missing_figure():
    with pytest.raises(model.BenchError, match="b, c"):
        model.need({"a": 1.0, "b": math.nan}, ["a", "b", "c"], "step")


# ---- Parameter fit ------------------------------------------------------------
def chain_figures(lag_deg=0.0):
    """An ideal chain: X gain 1, Z ratios of 4, mirror_in of 15, squarer gains
    of code/24 a side, so k_a is exactly 5 times the code."""
    small, bias = {}, {"cy_0": 1.1e-12}
    tangent = math.tan(math.radians(lag_deg / 4))
    for code in range(1, 8):
        gain = code / 24
        for name, value in (("ax", 1.0), ("an", 4.0), ("ap", -4.0), ("ma", 15.0),
                            ("mb", 15.0), ("ga", gain), ("gb", -gain)):
            for frequency in ("10k", "200k"):
                small[f"{name}_{frequency}_{code}"] = value
                small[f"{name}i_{frequency}_{code}"] = -value * tangent if frequency == "200k" else 0.0
        small.update({f"fo_{code}": 1e-9, f"cx_{code}": 4e-12, f"cy_{code}": 1e-13,
                      f"cfo_{code}": 5e-14})
    small.update({"c_fnet": 39e-12, "c_buf": 3e-14, "dzn_dv": 2e-9, "dzp_dv": -2e-9,
                  "g_fo": -1e-8, "lim_up": 8e-6, "lim_dn": -9e-6})
    return bias, small


def test_exact_chain_has_no_gain_error():
    bias, small = chain_figures(lag_deg=8.0)
    p, ka, lag = model.parameters(bias, small, 2e-14)
    for code in range(1, 8):
        assert ka[code] == pytest.approx(5 * code)
        assert p[f"e{code}"] == pytest.approx(0, abs=1e-12)
    assert p["c_f"] == pytest.approx(39e-12 + 1e-13 + 5e-14 + 3e-14 + 2e-14)
    assert p["c_y0"] == pytest.approx(1e-12)
    assert p["i_lim7"] == pytest.approx(8e-6)
    assert p["g_fo"] == pytest.approx(1e-8)


def test_lag_sets_the_pole():
    bias, small = chain_figures(lag_deg=8.0)
    p, _, lag = model.parameters(bias, small, 0.0)
    assert lag[7] == pytest.approx(8.0)
    assert p["f_p"] == pytest.approx(200e3 / math.tan(math.radians(8.0)))


def test_leading_path_fails():
    bias, small = chain_figures(lag_deg=-2.0)
    with pytest.raises(model.BenchError, match="leads"):
        model.parameters(bias, small, 0.0)


# ---- Run without signoff's environment -------------------------------------------
def test_main_needs_signoff_environment(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(model.BenchError, match="SIGNOFF_HEADER"):
        model.main()
