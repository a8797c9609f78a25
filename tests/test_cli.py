# ---------------------------------------------------------------------------
# test_cli.py -- post script on synthetic run folders
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from llacap_measure.__main__ import main


def write(path, names, columns):
    table = np.column_stack(columns)
    header = " ".join(f"{name:<16}" for name in names)
    np.savetxt(path, table, fmt="%.8e", header=header, comments=" ")


def test_ceq_prints_both_codes(tmp_path, capsys):
    frequency = 10e3
    time = np.linspace(0, 5 / frequency, 5001)
    for code, farads in ((0, 40e-12), (7, 180e-12)):
        voltage = 0.8 + 0.02 * np.sin(2 * np.pi * frequency * time)
        current = farads * np.gradient(voltage, time)
        write(tmp_path / f"ceq{code}.dat", ["time", "vnode", "inode"], [time, voltage, current])
    assert main(["ceq", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["c0_pf"]) == pytest.approx(40, rel=5e-3)
    assert float(printed["c7_pf"]) == pytest.approx(180, rel=5e-3)


def test_ceqmm_reads_code_0_alone(tmp_path, capsys):
    frequency = 10e3
    time = np.linspace(0, 4 / frequency, 801)
    voltage = 0.8 + 0.02 * np.sin(2 * np.pi * frequency * time)
    write(tmp_path / "ceq0.dat", ["time", "vnode", "inode"],
          [time, voltage, 44e-12 * np.gradient(voltage, time)])
    assert main(["ceqmm", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(printed) == ["c0_pf"]
    assert float(printed["c0_pf"]) == pytest.approx(44, rel=5e-3)


def test_missing_run_fails(tmp_path, capsys):
    assert main(["ceq", str(tmp_path)]) == 1
    assert "no such file" in capsys.readouterr().err


def test_unknown_bench_is_refused():
    assert main(["nosuchbench"]) == 2


def test_noiref_takes_node_extremes(tmp_path, capsys):
    names = ["out", "xdut.f", "vdd#branch", "xdut.xbias.n1", "vdd"]
    write(tmp_path / "noiref.dat", names, [[0.02], [0.79], [-3e-4], [1.83], [1.8]])
    assert main(["noiref", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["over_v"]) == pytest.approx(0.03)
    assert float(printed["vmin_v"]) == pytest.approx(0.02)


def test_noiref_without_nodes_fails(tmp_path, capsys):
    write(tmp_path / "noiref.dat", ["vdd#branch", "out"], [[-3e-4], [0.0]])
    assert main(["noiref", str(tmp_path)]) == 1
    assert "missing: vdd" in capsys.readouterr().err
