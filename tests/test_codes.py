# ---------------------------------------------------------------------------
# test_codes.py -- C_EQ, k_a linearity and phase over the eight codes
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from llacap_measure.__main__ import main

FREQUENCY = 10e3
PASSIVE_PF = 40.0


def write_codes(path, active_pf, conductance_us=None):
    """One AC point per code: node at 1 V, currents of ideal capacitors."""
    omega = 2 * np.pi * FREQUENCY
    conductance_us = conductance_us or [0.0] * 8
    names, row = ["frequency"], [FREQUENCY]
    for code in range(8):
        active = 1j * omega * active_pf[code] * 1e-12 + conductance_us[code] * 1e-6
        node = 1j * omega * PASSIVE_PF * 1e-12 + active
        for name, value in (("vnode", 1.0 + 0j), ("inode", node), ("iact", active)):
            names += [f"{name}{code}"] * 2
            row += [value.real, value.imag]
    header = " ".join(f"{name:<16}" for name in names)
    np.savetxt(path / "codes.dat", np.array([row]), fmt="%.10e", header=header, comments=" ")


def figures(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_exact_gain_has_no_error(tmp_path, capsys):
    write_codes(tmp_path, [20.0 * code for code in range(8)])
    assert main(["codes", str(tmp_path)]) == 0
    printed = figures(capsys)
    assert printed["ceq0_pf"] == pytest.approx(40, rel=1e-6)
    assert printed["ceq7_pf"] == pytest.approx(180, rel=1e-6)
    assert printed["min_step_pf"] == pytest.approx(20, rel=1e-6)
    assert abs(printed["ka_min_pct"]) < 1e-6 and abs(printed["ka_max_pct"]) < 1e-6
    assert printed["phase_dev_deg"] < 1e-6
    assert "ka_err0_pct" not in printed


@pytest.mark.parametrize("high, low", [(3, 5), (5, 3)])
def test_worst_gain_errors_in_either_order(tmp_path, capsys, high, low):
    active = [20.0 * code for code in range(8)]
    active[high] *= 1.01
    active[low] *= 0.98
    write_codes(tmp_path, active)
    assert main(["codes", str(tmp_path)]) == 0
    printed = figures(capsys)
    assert printed["ka_max_pct"] == pytest.approx(1.0, abs=1e-6)
    assert printed["ka_min_pct"] == pytest.approx(-2.0, abs=1e-6)
    assert printed[f"ka_err{high}_pct"] == pytest.approx(1.0, abs=1e-6)


def test_falling_step_and_conductance_are_seen(tmp_path, capsys):
    active = [20.0 * code for code in range(8)]
    active[4] = active[3] - 5
    conductance = [0.0] * 8
    conductance[2] = 2 * np.pi * FREQUENCY * 80e-12 * 1e6
    write_codes(tmp_path, active, conductance)
    assert main(["codes", str(tmp_path)]) == 0
    printed = figures(capsys)
    assert printed["min_step_pf"] == pytest.approx(-5, rel=1e-6)
    assert printed["phase_dev_deg"] == pytest.approx(45, rel=1e-4)


def test_missing_code_fails(tmp_path, capsys):
    write_codes(tmp_path, [20.0 * code for code in range(8)])
    text = (tmp_path / "codes.dat").read_text().replace("iact7", "iactx")
    (tmp_path / "codes.dat").write_text(text)
    assert main(["codes", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err
