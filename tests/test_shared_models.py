import os
import re
import subprocess
from pathlib import Path

import pytest

import shared_models
from deck import KIT_CELLS, BenchError

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
# the fast hot corner's model files, in the order of the sign-off tool's corner header: there the two bins on either
# side of a 1 um pfet_01v8_hvt give different currents, so the test tells which bin a device got
FAST_HOT = ["continuous/parameters_fet_ff.spice", "continuous/parameters_res_low.spice",
            "continuous/parameters_cap_low.spice", "continuous/models_global.spice", "continuous/models_fet.spice",
            "continuous/models_bjt.spice", "continuous/models_diodes.spice", "continuous/models_resistors.spice",
            "continuous/models_capacitors.spice", "corners/ff.spice", "corners/ff/specialized_cells.spice",
            "rescap/res_low__cap_low.spice", "rescap/res_low__cap_low__lin.spice"]
# the settings of the sign-off tool's ngspice start-up file that bear on a deck's reading
START_UP = ["set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa"]

DEVICE = """.subckt toyfet d g s b mult=1
.param l = 1 w = 1 nf = 1 nrd = {0.14/w}
+ swx = {89.1/w+443.5}
* a comment between continuations
mtoyfet d g s b toy_model l = {l} w = {w} nrd = {nrd}
+ delvto = {0.01/(l*w)}
.model toy_model.1 nmos level = 54 lmin = 1e-7 lmax = 1e-6 wmin = 1e-7 wmax = 1e-6 rsh = {swx}
.model toy_model.2 nmos level = 54 lmin = 1e-7 lmax = 1e-6 wmin = 1e-6 wmax = 1e-5 rsh = {swx}
.ends toyfet
"""

CELLS = """.subckt sky130_fd_sc_hd__toy_1 A Y VGND VPWR
X0 Y A VGND VGND toyfet w=650000u l=150000u
X1 Y A VPWR VPWR toyfet w=1e+06u l=150000u
X2 VGND A Y VGND toyfet w=650000u l=150000u
.ends
"""


def toy(tmp_path, mismatch=0):
    (tmp_path / "device.spice").write_text(DEVICE)
    header = tmp_path / "header.spice"
    header.write_text(f".param MC_MM_SWITCH={mismatch}\n.option scale=1.0u\n.include device.spice\n")
    library = tmp_path / "cells.spice"
    library.write_text(CELLS)
    return header, library


def test_each_geometry_gets_its_parameters_and_its_bin_once(tmp_path):
    header, library = toy(tmp_path)
    out = tmp_path / "shared.spice"
    assert shared_models.write_cells(header, ["x1 a y 0 vdd sky130_fd_sc_hd__toy_1"], out, library) == 2
    text = out.read_text()
    # 0.65 um lies in the first bin and 1 um, on the boundary, in the second
    assert text.count(".model toy_model__g0 nmos level = 54 lmin = 1e-7 lmax = 1e-6 wmin = 1e-7 wmax = 1e-6") == 1
    assert text.count(".model toy_model__g1 nmos level = 54 lmin = 1e-7 lmax = 1e-6 wmin = 1e-6 wmax = 1e-5") == 1
    assert text.count(".model ") == 2
    assert ".param w__g0 = 650000u" in text and ".param w__g1 = 1e+06u" in text
    assert ".param nrd__g0 = {0.14/w__g0}" in text
    assert "rsh = {swx__g1}" in text


def test_a_size_outside_every_bin_fails(tmp_path):
    header, library = toy(tmp_path)
    library.write_text(CELLS.replace("w=1e+06u", "w=20"))
    with pytest.raises(BenchError, match="0 bins"):
        shared_models.write_cells(header, ["sky130_fd_sc_hd__toy_1"], tmp_path / "shared.spice", library)


def test_each_instance_becomes_its_device_line_on_its_own_nodes(tmp_path):
    header, library = toy(tmp_path)
    out = tmp_path / "shared.spice"
    shared_models.write_cells(header, ["sky130_fd_sc_hd__toy_1"], out, library)
    lines = out.read_text().splitlines()
    assert ("mX0 Y A VGND VGND toy_model__g0 l = {l__g0} w = {w__g0} nrd = {nrd__g0} "
            "delvto = {0.01/(l__g0*w__g0)}") in lines
    assert any(line.startswith("mX1 Y A VPWR VPWR toy_model__g1 ") for line in lines)
    assert any(line.startswith("mX2 VGND A Y VGND toy_model__g0 ") for line in lines)


def test_a_header_with_mismatch_is_refused(tmp_path):
    header, library = toy(tmp_path, mismatch=1)
    with pytest.raises(BenchError, match="MC_MM_SWITCH"):
        shared_models.write_cells(header, ["sky130_fd_sc_hd__toy_1"], tmp_path / "shared.spice", library)


def test_a_cell_missing_from_the_library_fails(tmp_path):
    header, library = toy(tmp_path)
    with pytest.raises(BenchError, match="toy_2"):
        shared_models.write_cells(header, ["sky130_fd_sc_hd__toy_2"], tmp_path / "shared.spice", library)


def test_a_device_with_an_unknown_line_fails(tmp_path):
    header, library = toy(tmp_path)
    (tmp_path / "device.spice").write_text(DEVICE.replace(".ends toyfet", "xinner d g s b other\n.ends toyfet"))
    with pytest.raises(BenchError, match="cannot share"):
        shared_models.write_cells(header, ["sky130_fd_sc_hd__toy_1"], tmp_path / "shared.spice", library)


def kit_deck(header, cells):
    """A flop clocked at 100 MHz that feeds a nand, an inverter and the tie cell, with the supply's current."""
    return "\n".join([
        "* kit cells", f'.include "{header}"', f'.include "{cells}"', "vdd vdd 0 1.8",
        "vclk clk 0 pulse(0 1.8 2n 0.1n 0.1n 4.9n 10n)",
        "xtie 0 0 vdd vdd hi lo sky130_fd_sc_hd__conb_1",
        "xflop clk qb 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1",
        "xinv q 0 0 vdd vdd qb sky130_fd_sc_hd__inv_1",
        "xnand q hi 0 0 vdd vdd y sky130_fd_sc_hd__nand2_1",
        "cy y 0 5f", ".option klu",
        ".control", "tran 20p 40n", "meas tran idd avg i(vdd) from=5n to=40n", "meas tran qend find v(q) at=39n",
        ".endc", ".end"]) + "\n"


def measured(folder, name, deck):
    (folder / f"{name}.sp").write_text(deck)
    environment = {**os.environ, "SPICE_USERINIT_DIR": str(folder)}
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, check=False,
                          env=environment)
    assert done.returncode == 0, done.stdout[-2000:]
    values = dict(re.findall(r"(?m)^(idd|qend)\s*=\s*([-+\d.eE]+)", done.stdout))
    assert set(values) == {"idd", "qend"}, done.stdout[-2000:]
    return {key: float(value) for key, value in values.items()}


def test_kit_cells_with_shared_models_draw_what_the_kit_netlist_draws(tmp_path):
    (tmp_path / ".spiceinit").write_text("\n".join(START_UP) + "\n")
    header = tmp_path / "header.spice"
    header.write_text("\n".join([".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
                                 ".param process_mc_factor=1", ".param mismatch_factor=1",
                                 *(f".include {PDK / name}" for name in FAST_HOT), ".temp 125"]) + "\n")
    shared = tmp_path / "shared.spice"
    deck = kit_deck(header, KIT_CELLS)
    shared_models.write_cells(header, [deck], shared)
    kit = measured(tmp_path, "kit", deck)
    ours = measured(tmp_path, "shared", kit_deck(header, shared))
    assert ours["qend"] == pytest.approx(kit["qend"], abs=1e-6)
    assert ours["idd"] == pytest.approx(kit["idd"], rel=1e-6)
