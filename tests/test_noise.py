import re

import numpy as np
import pytest

import blocks
import funcal
import measure

BOLTZMANN = 1.380649e-23
TEMPERATURE = 300.15
RESISTANCE = 3.5e3
CAPACITANCE = 0.9e-12
CORNER = 1 / (2 * np.pi * RESISTANCE * CAPACITANCE)
KTC = np.sqrt(BOLTZMANN * TEMPERATURE / CAPACITANCE)


def one_pole(top=1e11, floor=0.0):
    """A reset switch into its capacitor on ngspice's grid of 20 points a decade from 1 Hz, with a flat floor."""
    frequency = np.logspace(0, np.log10(top), int(round(20 * np.log10(top))) + 1)
    plateau = np.sqrt(4 * BOLTZMANN * TEMPERATURE * RESISTANCE)
    density = np.sqrt(plateau ** 2 / (1 + (frequency / CORNER) ** 2) + (floor * plateau) ** 2)
    return frequency, density


def plain_rms(frequency, density):
    power = density ** 2
    return np.sqrt(np.sum(np.diff(frequency) * (power[1:] + power[:-1]) / 2))


def test_one_pole_gives_kt_over_c():
    # up to 100 corners a one-pole keeps 99.7 percent of its rms
    assert blocks.bounded_noise(*one_pole()) == pytest.approx(KTC * 0.9968, rel=2e-3)


def test_floor_under_the_bound_stops_changing_with_the_upper_limit():
    # a floor of 1/300 of the plateau, as the comparator's input pair couples to p, grows the plain integral
    spectra = [one_pole(top, floor=1 / 300) for top in (1e10, 1e11, 1e12)]
    plain = [plain_rms(*spectrum) for spectrum in spectra]
    assert plain[-1] > 1.05 * plain[0]
    bounded = [blocks.bounded_noise(*spectrum) for spectrum in spectra]
    assert bounded == pytest.approx([bounded[0]] * 3, rel=1e-9)
    assert bounded[0] == pytest.approx(KTC, rel=0.01)


def test_floor_of_the_bottoms_fails():
    with pytest.raises(blocks.BenchError, match="still"):
        blocks.bounded_noise(*one_pole(floor=1 / 10))


def test_flat_or_short_spectrum_fails():
    frequency, density = one_pole()
    with pytest.raises(blocks.BenchError, match="never falls"):
        blocks.bounded_noise(frequency, np.full_like(density, density[0]))
    with pytest.raises(blocks.BenchError, match="short of"):
        blocks.bounded_noise(*one_pole(top=1e9))


@pytest.mark.parametrize("change", ["short", "length", "negative", "nan", "falling"])
def test_garbled_spectrum_fails(change):
    frequency, density = one_pole()
    if change == "short":
        frequency, density = frequency[:2], density[:2]
    elif change == "length":
        density = density[:-1]
    elif change == "negative":
        density[5] = -density[5]
    elif change == "nan":
        density[5] = np.nan
    else:
        frequency = frequency[::-1].copy()
    with pytest.raises(blocks.BenchError):
        blocks.bounded_noise(frequency, density)


ENVIRONMENT = {"dir": "", "header": "header.spice", "netlist": "cells.spice", "vdd": "1.8", "vref": "1.2", "vcm": "0.6"}


def fake_run(spectrum, decks):
    def run(folder, name, deck):
        decks.append(deck)
        if spectrum is not None:
            (folder / f"{name}.txt").write_text(spectrum)
        return ""
    return run


def spectrum_text(frequency, density):
    return "frequency onoise_spectrum\n" + "".join(f"{f:.9g} {d:.9g}\n" for f, d in zip(frequency, density))


def test_reset_noise_forms_the_charge_of_p(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(blocks, "run_ngspice", fake_run(spectrum_text(*one_pole()), decks))
    dac = funcal.Dac.ideal(20e-15, cp1_units=1.0)
    assert blocks.reset_noise(ENVIRONMENT, tmp_path, dac) == pytest.approx(KTC * 0.9968, rel=2e-3)

    source = re.search(r"(?m)^bcharge charge 0 v = (.*)$", decks[0])[1]
    weights = {node: float(weight or 1) for weight, node in re.findall(r"([-+\d.e]*)\*?v\(xanalog\.(\w+)\)", source)}
    held = dac.cp2 + dac.bridge + sum(dac.msb) + dac.gain_unit
    assert weights["p"] == 1
    assert weights["x"] == pytest.approx(-dac.bridge / held, rel=1e-5)
    assert weights["bm4"] == pytest.approx(-16 * 20e-15 / held, rel=1e-5)
    # every capacitor but cp2 has its far plate in the charge, so p moving with all of them leaves cp2's share
    assert sum(weights.values()) == pytest.approx(dac.cp2 / held, rel=1e-4)
    assert "noise v(charge)" in decks[0]


def test_reset_noise_without_its_spectrum_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "run_ngspice", fake_run(None, []))
    with pytest.raises(measure.MeasureError):
        blocks.reset_noise(ENVIRONMENT, tmp_path, funcal.Dac.ideal(20e-15, cp1_units=1.0))


def test_reset_noise_with_a_garbled_spectrum_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "run_ngspice", fake_run("frequency onoise_spectrum\n1 2e-9\n10 fail\n", []))
    with pytest.raises(measure.MeasureError):
        blocks.reset_noise(ENVIRONMENT, tmp_path, funcal.Dac.ideal(20e-15, cp1_units=1.0))
