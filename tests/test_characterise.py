"""Tests of the model's characterisation."""

import math

import pytest

from elvaquad import characterise as ch
from elvaquad import spice

PF = 1e-12


def test_converted_is_code_over_256_with_equal_capacitors():
    for negative in (False, True):
        for code in (1, 17, 127, 128, 174, 255):
            assert ch.converted(code, 0.15, PF, PF, negative) == pytest.approx(0.15 * code / 256)
            assert ch.converted(code, -0.3, PF, PF, negative) == pytest.approx(-0.3 * code / 256)


def test_converted_follows_unequal_capacitors():
    ca, cb = 1.1 * PF, 0.9 * PF

    # Code 1, positive: one share, then seven shares with an empty C1a
    expected = 0.2 * ca / (ca + cb) * (cb / (ca + cb)) ** 7
    assert ch.converted(1, 0.2, ca, cb, False) == pytest.approx(expected)

    # Code 128, negative: the MSB divides across the series pair once
    assert ch.converted(128, 0.2, ca, cb, True) == pytest.approx(0.2 * ca / (ca + cb))


def conversions_for(programme, gains, fixed, ca, cb, summing=2e-5):
    """Charges that a branch with known gains and fixed charge would give in the three frames."""
    figures = {}
    for frame, level in enumerate(ch.LEVELS):
        for node in ("vin", "v1", "vout"):
            figures[f"dv_{node}_{frame}"] = level
        for index in (1, 2):
            figures[f"vsum{index}_{frame}"] = summing
        for name in ch.active(programme):
            negative = programme["signs"][name]
            held = ch.converted(programme["codes"][name], level, ca, cb, negative)
            sign = 1 if held < 0 else 0
            direction = -1 if negative else 1
            figures[f"q_{name}_{frame}"] = (direction * gains[name][sign] * cb * held
                                            + fixed[name] + cb * summing)
    return figures


PROGRAMME = {"codes": {"A": 174, "C": 142, "F1": 0, "F2": 115, "G": 142, "H": 17, "J": 0},
             "signs": {"A": False, "C": True, "F1": True, "F2": True, "G": False, "H": False,
                       "J": True},
             "kd": 1, "kb": 0, "hold_i": True}


def test_fit_branch_recovers_gains_of_each_sign_and_the_fixed_charge():
    ca, cb = 0.995 * PF, 0.996 * PF
    gains = {"A": (1.02, 0.98), "C": (0.98, 1.02), "F2": (1.05, 1.0), "G": (1.0, 1.05),
             "H": (1.1, 0.9)}
    fixed = {"A": -3e-15, "C": 4e-15, "F2": 2e-15, "G": -2e-15, "H": -0.7e-15}
    figures = conversions_for(PROGRAMME, gains, fixed, ca, cb)
    for name in gains:
        fitted, charge = ch.fit_branch(name, PROGRAMME, figures, ca, cb)
        assert fitted == pytest.approx(list(gains[name]), rel=1e-9)
        assert charge == pytest.approx(fixed[name], rel=1e-9)


def test_fit_branch_rejects_a_network_read_with_the_wrong_sign():
    ca = cb = PF
    gains = {name: (1.0, 1.0) for name in ch.active(PROGRAMME)}
    fixed = {name: 0.0 for name in gains}
    figures = conversions_for(PROGRAMME, gains, fixed, ca, cb)
    swapped = dict(PROGRAMME, signs=dict(PROGRAMME["signs"], C=False))
    with pytest.raises(ch.CharacteriseError):
        ch.fit_branch("C", swapped, figures, ca, cb)


def test_fit_branch_needs_a_signal():
    figures = conversions_for(PROGRAMME, {n: (1, 1) for n in ch.active(PROGRAMME)},
                              {n: 0.0 for n in ch.active(PROGRAMME)}, PF, PF)
    figures["dv_vin_1"] = 0.0
    with pytest.raises(ch.CharacteriseError):
        ch.fit_branch("G", PROGRAMME, figures, PF, PF)


def test_request_lines_follow_the_frame():
    lines = ch.request_changes(1)
    high = {name: [round((time - ch.frame_start(0)) / ch.SLOT) for time, level in changes if level]
            for name, changes in lines.items()}
    assert high["soc"] == [0]
    assert high["s"] == [1, 3, 5, 7, 9, 11, 13, 15]
    assert high["t"] == [2, 4, 6, 8, 10, 12, 14, 16]
    assert high["eoc"] == [17]
    assert high["rst"] == [19]


def test_bits_go_out_lsb_first():
    changes = ch.bit_changes(0b10000001, 1)
    slots = [round((time - ch.frame_start(0)) / ch.SLOT) for time, _ in changes]
    assert slots == [1, 3, 5, 7, 9, 11, 13, 15]
    assert [level for _, level in changes] == [1, 0, 0, 0, 0, 0, 0, 1]


def test_pwl_edges():
    text = ch.pwl([(10e-9, True), (20e-9, True), (30e-9, False)], False, high="1.8")
    assert text == "pwl(0 0 10.000n 0 10.200n 1.8 30.000n 1.8 30.200n 0)"


def block_figures():
    figures = {name: 1.0 for name in ch.OTA_FIGURES}
    figures.update({"ota_offset": 1e-5, "gain_mid": 4e4, "gain_high": 5e4, "gain_low": 3e4,
                    "gain_fast": 50.0, "ota_gm": 2.4e-3, "out_high": 0.9, "out_low": -0.9})
    capacitances = {name: 1e-15 for name in ch.CAPACITANCES}
    capacitances.update({"array0": PF, "array1": 3 * PF, "array2": 5 * PF, "array4": 9 * PF,
                         "top1": 3.7 * PF, "top2": 1.3 * PF, "ci": PF, "icap_vsum": PF,
                         "cap_ca": 0.995 * PF, "cap_cb": 0.972 * PF, "cap_tr0": 3e-15,
                         "cap_tr1": 6e-15, "cap_tr2": 12e-15, "cap_tr3": 24e-15})
    return figures, capacitances


def test_parameters_known_values():
    ota, capacitances = block_figures()
    gains = {name: (1.0, 1.0) for name in ch.active(PROGRAMME)}
    fixed = {name: -1e-15 for name in gains}
    conversions = conversions_for(PROGRAMME, gains, fixed, 0.995 * PF, 0.996 * PF)
    params = ch.parameters(PROGRAMME, ota, capacitances, conversions, 1.8, 0.9)
    assert params[("ota_gain", 1, 0)] == 3e4
    assert params[("ota_cc", 0, 0)] == pytest.approx(2.4e-3 / (2 * math.pi * 5e6 * 50))
    assert params[("cbt", 3, 8)] == pytest.approx(0.996 * PF)
    assert params[("cbt", 3, 0)] == pytest.approx(0.972 * PF)
    assert params[("array_unit", 0, 1)] == pytest.approx(2 * PF)

    # Integrator 1 at 3 pF: OTA, top plate parasitic, three branches, trim, wiring
    assert params[("sum_cap", 0, 0)] == pytest.approx(1e-15 + 0.7 * PF + 4e-15 + 40e-15)
    assert params[("sum_cap", 1, 0)] == pytest.approx(1e-15 + 0.3 * PF + 5e-15 + 40e-15 + PF)
    assert params[("charge_neg", 1, 0)] == pytest.approx(-1e-15)
    assert params[("gain_pos", 0, 1)] == pytest.approx(1.0)
    assert ("gain_pos", 2, 0) not in params


def test_parameters_fail_on_missing_or_garbled_figures():
    ota, capacitances = block_figures()
    conversions = conversions_for(PROGRAMME, {n: (1, 1) for n in ch.active(PROGRAMME)},
                                  {n: 0.0 for n in ch.active(PROGRAMME)}, PF, PF)
    missing = dict(ota)
    del missing["ota_gm"]
    with pytest.raises(ch.CharacteriseError):
        ch.parameters(PROGRAMME, missing, capacitances, conversions, 1.8, 0.9)
    garbled = dict(capacitances, top2=float("nan"))
    with pytest.raises(ch.CharacteriseError):
        ch.parameters(PROGRAMME, ota, garbled, conversions, 1.8, 0.9)
    with pytest.raises(ch.CharacteriseError):
        ch.parameters(PROGRAMME, ota, capacitances, conversions | {"q_A_1": 0.0}, 1.8, 0.9)


def test_decks_hold_every_active_branch_and_no_idle_one():
    loads = {f"{cell}_{port}": 1e-15 for cell in ("branch", "trim")
             for port in ("vsum",) + ch.PHASE_LINES}
    deck = ch.conversion_deck(PROGRAMME, loads)
    for name in ch.BRANCHES:
        assert (f"xbr_{name} " in deck) == (PROGRAMME["codes"][name] > 0)
    assert "set num_threads=1" in deck
    assert "set num_threads=1" in ch.ota_deck()
    assert "set num_threads=1" in ch.capacitance_deck(PROGRAMME)


def test_charges_are_read_over_whole_frames_at_the_circuit_tolerance():
    loads = {f"{cell}_{port}": 1e-15 for cell in ("branch", "trim")
             for port in ("vsum",) + ch.PHASE_LINES}
    deck = ch.conversion_deck(PROGRAMME, loads)
    assert "option trtol=1" in deck.splitlines()
    name = next(name for name in ch.BRANCHES if PROGRAMME["codes"][name] > 0)
    for frame in range(len(ch.LEVELS)):
        line = next(line for line in deck.splitlines()
                    if line.startswith(f"meas tran q_{name}_{frame} "))
        window = dict(field.split("=") for field in line.split() if "=" in field)
        start = float(window["from"].rstrip("n")) * 1e-9
        end = float(window["to"].rstrip("n")) * 1e-9
        assert start == pytest.approx(ch.frame_start(frame))
        assert end - start == pytest.approx(ch.FRAME_SLOTS * ch.SLOT)
    stop = next(line for line in deck.splitlines() if line.startswith("tran "))
    assert float(stop.split()[2].rstrip("n")) * 1e-9 >= ch.frame_start(len(ch.LEVELS))


def test_parse_figures_fails_on_errors_and_silence():
    assert spice.parse_figures("a = 1.5\nb = -2e-3\n") == {"a": 1.5, "b": -2e-3}
    with pytest.raises(spice.SpiceError):
        spice.parse_figures("Error: no such vector\na = 1\n")
    with pytest.raises(spice.SpiceError):
        spice.parse_figures("nothing printed\n")


def test_defines_finds_a_subcircuit(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".SUBCKT sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X\n.ends\n")
    assert spice.defines(str(netlist), "sky130_fd_sc_hd__buf_2")
    assert not spice.defines(str(netlist), "sky130_fd_sc_hd__inv_2")


def test_run_deck_needs_signoff():
    with pytest.MonkeyPatch.context() as patch:
        patch.delenv("SIGNOFF_DIR", raising=False)
        with pytest.raises(spice.SpiceError):
            spice.run_deck("absent", ".control\n.endc\n")


def test_header_taken_from_the_deck_when_signoff_wrote_none(tmp_path, monkeypatch):
    (tmp_path / "run.sp").write_text("* run at tt\n.lib models\n.temp 27\n.param vdd=1.8\n"
                                     ".include cells.spice\n.subckt top\n.ends\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    env = spice.run_environment()
    with open(env["header"]) as handle:
        assert handle.read() == "* run at tt\n.lib models\n.temp 27\n.param vdd=1.8\n"


def test_header_fails_without_a_deck_to_take_it_from(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    with pytest.raises(spice.SpiceError):
        spice.run_environment()
    (tmp_path / "run.sp").write_text("* no include here\n.temp 27\n")
    with pytest.raises(spice.SpiceError):
        spice.run_environment()
    (tmp_path / "run.sp").write_text("* no corner\n.include cells.spice\n")
    with pytest.raises(spice.SpiceError):
        spice.run_environment()
