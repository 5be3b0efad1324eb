import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL_DECK = ROOT / "benches" / "funcal_rtl_cells.inc"
AON_GATES = ROOT / "build" / "synth" / "funcal_aon_gates.spice"
CELL = re.compile(r"^x\S+ (\S+) .* (sky130_fd_sc_hd__lpflow_\w+)\s*$", re.M | re.I)


def isolation_cells(text):
    """Each isolation cell's input net and its kit cell, from a netlist's instance lines."""
    found = {}
    for net, cell in CELL.findall(text):
        if net in found:
            raise ValueError(f"{net} enters two isolation cells")
        found[net] = cell
    if not found:
        raise ValueError("no isolation cell in the netlist")
    return found


def test_cells_are_read_with_their_inputs():
    text = ("xa ctrl_smp iso vss vss vdd vdd smp sky130_fd_sc_hd__lpflow_isobufsrc_1\n"
            "xb ctrl_rstp iso vss vss vdd vdd rstp sky130_fd_sc_hd__lpflow_inputiso1p_1\n"
            "xc n1 vss vss vdd vdd n2 sky130_fd_sc_hd__inv_1\n")
    assert isolation_cells(text) == {"ctrl_smp": "sky130_fd_sc_hd__lpflow_isobufsrc_1",
                                     "ctrl_rstp": "sky130_fd_sc_hd__lpflow_inputiso1p_1"}


@pytest.mark.parametrize("text", ["xc n1 vss vss vdd vdd n2 sky130_fd_sc_hd__inv_1\n",
                                  "xa a s vss vss vdd vdd x sky130_fd_sc_hd__lpflow_isobufsrc_1\n"
                                  "xb a s vss vss vdd vdd y sky130_fd_sc_hd__lpflow_isobufsrc_1\n"])
def test_a_netlist_without_cells_or_with_a_doubled_input_fails(text):
    with pytest.raises(ValueError):
        isolation_cells(text)


# the transistor benches run the isolation cells outside d_cosim, so they must be the netlist's own
def test_the_rtl_benches_isolate_as_the_always_on_netlist_does():
    assert AON_GATES.exists(), f"{AON_GATES} is missing: run make build first"
    deck = isolation_cells(RTL_DECK.read_text())
    gates = isolation_cells(AON_GATES.read_text())
    assert deck == gates
    assert len(deck) == 40
