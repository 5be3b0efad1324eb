from pathlib import Path

import pytest

import blocks
import core
import funcal

CASES = Path(__file__).parent / "cases"
ANALOG = CASES / "analog_drivers.spice"
CELLS = CASES / "core_cells.spice"
UNIT = 20e-15
WEIGHTS = {"bm0": 1, "bm1": 2, "bm2": 4, "bm3": 8, "bm4": 16, "bg": 1,
           "bl0": 1, "bl1": 2, "bl2": 4, "bl3": 8, "bl4": 16, "bl5": 1}
BRIDGE = 9 / 8 * UNIT
CP1 = 1.3 * UNIT
CP2 = 3.2 * UNIT
STEP = 0.25 * UNIT
INJECTION = -0.4e-3
VREF = 1.2


def test_the_dac_and_its_drivers_lead_the_loaded_circuit():
    alone, loaded = blocks.dac_circuits(ANALOG, CELLS, ["funcal_sample"])
    assert alone == core.circuit(ANALOG, CELLS, ["funcal_dac"])
    assert loaded[:len(alone)] == alone
    assert loaded[len(alone):] == ["xsample vin vs smp_a vdd 0 funcal_sample", "cwx x 0 12f"]


def test_without_a_load_the_circuit_gains_its_wires_alone():
    alone, loaded = blocks.dac_circuits(ANALOG, CELLS, [])
    assert loaded == [*alone, "cwx x 0 12f"]


def test_the_dac_instance_is_found_by_its_cell():
    alone, _ = blocks.dac_circuits(ANALOG, CELLS, [])
    assert blocks.dac_instance(alone) == "xdac"
    with pytest.raises(blocks.BenchError):
        blocks.dac_instance(alone[:-1])
    with pytest.raises(blocks.BenchError):
        blocks.dac_instance([*alone, "xdac2 p x funcal_dac"])


def mims():
    found = [(f"x{name}", ("p" if name.startswith(("bm", "bg")) else "x", name)) for name in WEIGHTS]
    return found + [("xbridge", ("p", "x"))]


def mim_log(scale=1.0):
    values = {f"x{name}": weight * UNIT for name, weight in WEIGHTS.items()} | {"xbridge": BRIDGE}
    return "".join(f"@c.xdac.{name}.c1[capacitance] = {value * scale:.10e}\n" for name, value in values.items())


def test_drawn_mims_are_read_from_every_run():
    values = blocks.drawn_mims([mim_log(), mim_log()], "xdac", mims())
    assert values["xbm4"] == pytest.approx(16 * UNIT)
    assert values["xbridge"] == pytest.approx(BRIDGE)


def test_runs_that_drew_different_mims_fail():
    with pytest.raises(blocks.BenchError):
        blocks.drawn_mims([mim_log(), mim_log(1.001)], "xdac", mims())
    with pytest.raises(blocks.BenchError):
        blocks.drawn_mims([mim_log(), mim_log().replace("xbridge", "xother")], "xdac", mims())


def write_wave(path, names, points):
    rows = [" ".join(["time", *names])] + [" ".join(f"{value:.12g}" for value in row) for row in points]
    path.write_text("\n".join(rows) + "\n")


def rise_points(cp1, stuck=False):
    """The lsb array rising by vref at every cc code, with x and p as the charge at x makes them."""
    lsb_array = sum(WEIGHTS[f"bl{bit}"] for bit in range(6)) * UNIT
    points = []
    for code in range(funcal.CC_CODES):
        total_x = lsb_array + BRIDGE + cp1 + code * STEP
        # p floats, so any share of x's step will do; x's charge balance takes it in
        step_x = 0.0 if stuck else lsb_array * VREF / (total_x - 0.05 * BRIDGE)
        rise = code * blocks.RISE_SPAN + 0.6e-6
        moved = (0.05 * step_x, step_x, VREF)
        points += [(rise - 0.1e-6, 0, 0, 0), (rise, 0, 0, 0), (rise + 0.01e-6, *moved), (rise + 0.4e-6, *moved)]
    return points


def held_points():
    total_p = sum(WEIGHTS[name] for name in funcal.MSB_BOTTOMS) * UNIT + BRIDGE + CP2
    step_p = WEIGHTS["bm4"] * UNIT * VREF / total_p
    return [(0, 0, 0), (0.3e-6, 0, 0), (0.31e-6, INJECTION, 0), (0.6e-6, INJECTION, 0),
            (0.61e-6, INJECTION + step_p, VREF), (blocks.HELD_SPAN, INJECTION + step_p, VREF)]


@pytest.fixture
def fake_runs(monkeypatch, tmp_path):
    """dac_block with its runs replaced by waveforms of a known dac."""
    waves = {"dac": (["v(p)", "v(x)", "v(bl4)"], rise_points(CP1)), "dac_held": (["v(p)", "v(bm4)"], held_points())}
    circuit = ["xdac p x funcal_dac"]

    def run(folder, name, body):
        write_wave(folder / f"{name}.txt", *waves[name])
        return mim_log()

    monkeypatch.setattr(blocks, "dac_circuits", lambda analog, netlist, load: (circuit, circuit))
    monkeypatch.setattr(blocks, "dac_devices", lambda netlist: (mims(), {}))
    monkeypatch.setattr(core, "deck", lambda *args, **options: "")
    monkeypatch.setattr(blocks, "run_ngspice", run)
    return waves


def test_dac_block_returns_the_known_dac(fake_runs, tmp_path):
    injection, dac = blocks.dac_block({"netlist": "cells.spice"}, tmp_path)
    assert injection == pytest.approx(INJECTION, rel=1e-6)
    assert dac.unit == pytest.approx(UNIT)
    assert dac.bridge == pytest.approx(BRIDGE)
    assert dac.cp1 == pytest.approx(CP1, rel=1e-6)
    assert dac.cp2 == pytest.approx(CP2, rel=1e-6)
    assert dac.cc == pytest.approx([code * STEP for code in range(funcal.CC_CODES)], rel=1e-6, abs=1e-21)
    assert len(dac.units) == len(WEIGHTS)


def test_an_x_that_does_not_move_fails(fake_runs, tmp_path):
    fake_runs["dac"] = (fake_runs["dac"][0], rise_points(CP1, stuck=True))
    with pytest.raises(blocks.BenchError):
        blocks.dac_block({"netlist": "cells.spice"}, tmp_path)


def test_a_held_run_cut_short_fails(fake_runs, tmp_path):
    fake_runs["dac_held"] = (fake_runs["dac_held"][0], held_points()[:-1])
    with pytest.raises(blocks.ERRORS):
        blocks.dac_block({"netlist": "cells.spice"}, tmp_path)
