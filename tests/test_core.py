from pathlib import Path

import pytest

import core

CASES = Path(__file__).parent / "cases"
ANALOG = CASES / "analog_drivers.spice"
CELLS = CASES / "core_cells.spice"
ENV = {"vdd": "1.8", "vref": "1.2", "vcm": "0.6", "header": "header.spice", "netlist": "cells.spice"}


def dac_alone():
    return core.circuit(ANALOG, CELLS, ["funcal_dac"])


def test_the_dac_takes_the_gates_on_its_control_pins():
    lines = dac_alone()
    assert [line.split()[0] for line in lines] == ["xsmp", "xsmpb", "xrstx", "xmp0", "xmn0", "xl0", "xcc0", "xdac"]
    assert lines[3] == "xmp0 dm0 smpb_a 0 0 vdd vdd mp0 sky130_fd_sc_hd__nand2_1"
    assert lines[-1].split()[1:4] == ["p", "x", "0"]


def test_the_sampling_gate_comes_with_its_blocks():
    lines = core.circuit(ANALOG, CELLS, ["funcal_sample", "funcal_dac"])
    assert [line.split()[0] for line in lines][-2:] == ["xsample", "xdac"]
    assert "xt0" not in [line.split()[0] for line in lines]
    assert core.pins_of(lines) == ["smp", "rstx", "dm0", "dl0", "cc0"]


def test_a_control_pin_without_its_gate_fails(tmp_path):
    text = ANALOG.read_text().replace("xl0 dl0 vss vss vdd vdd lb0", "xl0 dl0 vss vss vdd vdd lbz")
    path = tmp_path / "analog.spice"
    path.write_text(text)
    with pytest.raises(core.BenchError):
        core.circuit(path, CELLS, ["funcal_dac"])


def test_a_block_with_other_ports_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CELLS.read_text().replace(" BM0 BL0", " BM0"))
    with pytest.raises(core.BenchError):
        core.circuit(ANALOG, path, ["funcal_dac"])


def test_a_missing_block_fails():
    with pytest.raises(core.BenchError):
        core.circuit(ANALOG, CELLS, ["funcal_comp"])


def test_deck_drives_the_pins_through_the_steps():
    steps = [(1e-6, {"rstx": 0}), (2e-6, {"dl0": 1, "rstx": 0})]
    lines = core.deck(ENV, dac_alone(), steps, ["tran 1n 3u"]).splitlines()
    assert "vrstx rstx 0 pwl(0 1.8 1e-06 1.8 1.002e-06 0.0)" in lines
    assert "vdl0 dl0 0 pwl(0 0.0 2e-06 0.0 2.002e-06 1.8)" in lines
    assert "vsmp smp 0 pwl(0 0.0)" in lines
    assert {"rref vref_s vref 50", "rcm vcm_s vcm 50", "rsource vs 0 1k"} <= set(lines)
    assert lines[-4:] == [".control", "tran 1n 3u", ".endc", ".end"]
    assert [line for line in lines if line.startswith("x")] == dac_alone()


def test_deck_feeds_its_own_source():
    lines = core.deck(ENV, dac_alone(), [], [], source=["vin vin 0 0.6"]).splitlines()
    assert "vin vin 0 0.6" in lines
    assert "rsource vs 0 1k" not in lines


def test_deck_drives_every_pin_that_its_gates_take():
    text = core.deck(ENV, dac_alone(), [], [])
    assert text.count(" pwl(") == len(core.pins_of(dac_alone())) == 5


def test_steps_on_a_pin_that_the_deck_does_not_drive_fail():
    with pytest.raises(core.BenchError):
        core.deck(ENV, dac_alone(), [(1e-6, {"trim5": 1})], [])


def test_wires_bring_the_loads_on_the_circuits_nets():
    lines = core.circuit(ANALOG, CELLS, ["funcal_dac"], wires=True)
    assert lines[:-1] == dac_alone()
    assert lines[-1] == "cwx x 0 12f"


def test_a_wire_on_a_net_outside_the_circuit_stays_out(tmp_path):
    path = tmp_path / "analog.spice"
    path.write_text(ANALOG.read_text().replace("cwx x vss 12f", "cwx x vss 12f\ncwin vin vss 5f"))
    assert core.circuit(path, CELLS, ["funcal_dac"], wires=True)[-1] == "cwx x 0 12f"
    assert core.circuit(path, CELLS, ["funcal_sample", "funcal_dac"], wires=True)[-2:] == ["cwx x 0 12f", "cwin vin 0 5f"]
