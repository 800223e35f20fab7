"""Tests of the psrr and offset benches."""

import math

import pytest

from spicetext import TROUBLE, printed_figures, project_copy, replace_once, signoff_sim

FIGURES = {"psrr": ("vcm_in", "gain_dm_db", "gain_vdd_db", "psrr_db"),
           "offset": ("vcm_in", "gain_dc", "vos_out_mv", "vos_mv")}
CELL_PINS = "XDUT INP INN OUTP OUTN IBIAS SEL0 SEL1 SEL2 SEL3 SEL4 VDD VSS gaincell6"


def in_series(text, pin, element):
    """Move one pin of XDUT to a node PIN_CELL and put element, written between them, below it."""
    tokens = CELL_PINS.split()
    assert pin in tokens[1:-1], pin
    moved = " ".join(f"{pin}_CELL" if token == pin else token for token in tokens)
    return replace_once(text, CELL_PINS + "\n", f"{moved}\n{element}\n")


def coupled_psrr_deck(project, pin, coupling, sensed="VDD", network=()):
    """The psrr deck of the copy with ECOUPLE, coupling times V(sensed) - V(VDD_QUIET), in series with pin."""
    # The coupling sees VDD against a quiet copy of its DC value, to leave the operating point
    # alone. The load stays on the cell's pin, because through the coupling it would form a
    # divider with the cell's output impedance.
    deck = (project / "benches" / "psrr.sp").read_text()
    elements = [f"ECOUPLE {pin} {pin}_CELL {sensed} VDD_QUIET {coupling}", "VQUIET VDD_QUIET 0 {vdd}",
                *network]
    deck = in_series(deck, pin, "\n".join(elements))
    load = f"CL{pin[-1]} {pin} 0 {{cload}}\n"
    return replace_once(deck, load, load.replace(f" {pin} ", f" {pin}_CELL "))


def simulate(project, bench, deck_text=None):
    """Run one bench of the copy as CI does, at tt without mismatch, and read its run.log."""
    if deck_text is not None:
        (project / "benches" / f"{bench}.sp").write_text(deck_text)
    print(f"running {bench} in {project.name}", flush=True)
    run, logs = signoff_sim(project, bench, "--samples", "0")
    log = logs[0].read_text() if len(logs) == 1 else ""
    figures = printed_figures(log)
    print(f"  exit {run.returncode}, {len(logs)} run folders, {figures or 'no figure'}")
    return run, logs, log, figures


def assert_ran(bench, run, logs, log, figures):
    assert run.returncode in (0, 1), f"{bench} did not run:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}"
    assert len(logs) == 1, f"{bench} left {len(logs)} run folders"
    assert not TROUBLE.findall(log), TROUBLE.findall(log)
    assert set(figures) == set(FIGURES[bench]), figures
    assert all(math.isfinite(value) for value in figures.values()), figures


@pytest.fixture(scope="module")
def plain_psrr(tmp_path_factory):
    project = project_copy(tmp_path_factory.mktemp("plain_psrr"))
    run, logs, log, figures = simulate(project, "psrr")
    assert_ran("psrr", run, logs, log, figures)
    return figures


# Offset read back from a series source

@pytest.mark.parametrize("pin, shift_mv, expected_mv", [
    ("INP", 1.0, 1.0),
    ("INN", 1.0, -1.0),
    # At exactly 1 mV a swapped quotient also reads 1, so one shift of another size is needed
    ("INP", 0.25, 0.25),
])
def test_offset_reads_a_series_source(tmp_path, pin, shift_mv, expected_mv):
    project = project_copy(tmp_path)
    deck = (project / "benches" / "offset.sp").read_text()
    deck = in_series(deck, pin, f"VSHIFT {pin}_CELL {pin} dc {shift_mv}m")
    run, logs, log, figures = simulate(project, "offset", deck)
    assert_ran("offset", run, logs, log, figures)

    # the +12 dB code, within 3 dB so that a factor of 2 shows
    assert 20 * math.log10(figures["gain_dc"]) == pytest.approx(12, abs=3)
    assert figures["vos_out_mv"] == pytest.approx(expected_mv * figures["gain_dc"], rel=0.01)
    assert figures["vos_mv"] == pytest.approx(expected_mv, rel=0.01)


# Supply gain read back from a deliberate coupling

@pytest.mark.parametrize("pin, coupling", [("OUTP", 0.01), ("OUTN", 0.02)])
def test_psrr_reads_a_coupling_from_vdd(tmp_path, plain_psrr, pin, coupling):
    project = project_copy(tmp_path)
    deck = coupled_psrr_deck(project, pin, coupling)
    run, logs, log, figures = simulate(project, "psrr", deck)
    assert_ran("psrr", run, logs, log, figures)

    # the coupling adds nothing to the differential drive
    assert figures["gain_dm_db"] == pytest.approx(plain_psrr["gain_dm_db"], abs=0.01)
    assert figures["vcm_in"] == pytest.approx(plain_psrr["vcm_in"], abs=1e-6)

    # the cell's own supply gain lies far below the coupling
    coupling_db = 20 * math.log10(coupling)
    assert figures["gain_vdd_db"] == pytest.approx(coupling_db, abs=0.2)
    assert figures["psrr_db"] == pytest.approx(plain_psrr["gain_dm_db"] - coupling_db, abs=0.2)


# Supply gain through a high-pass whose corner is the ripple frequency

RIPPLE_HZ = 50e6
HIGH_PASS_OHM = 1e3


@pytest.mark.parametrize("pin, coupling", [("OUTP", 0.02), ("OUTN", 0.01)])
def test_psrr_reads_a_high_pass_coupling_at_its_corner(tmp_path, plain_psrr, pin, coupling):
    # feed ECOUPLE through CHP and RHP, which pass the ripple of VDD and no DC
    capacitance = 1 / (2 * math.pi * RIPPLE_HZ * HIGH_PASS_OHM)
    network = (f"CHP VDD VDD_RIPPLE {capacitance:.6e}", f"RHP VDD_RIPPLE VDD_QUIET {HIGH_PASS_OHM:g}")
    project = project_copy(tmp_path)
    deck = coupled_psrr_deck(project, pin, coupling, sensed="VDD_RIPPLE", network=network)
    run, logs, log, figures = simulate(project, "psrr", deck)
    assert_ran("psrr", run, logs, log, figures)
    assert figures["gain_dm_db"] == pytest.approx(plain_psrr["gain_dm_db"], abs=0.01)
    assert figures["vcm_in"] == pytest.approx(plain_psrr["vcm_in"], abs=1e-6)

    # At its corner the high-pass passes 1/sqrt(2) of the coupling. A ripple at 1 MHz would
    # read about 31 dB below that, and one at twice the corner about 2 dB above it.
    expected_db = 20 * math.log10(coupling / math.sqrt(2))
    print(f"  gain_vdd_db {figures['gain_vdd_db']:.4f}, by hand {expected_db:.4f}", flush=True)
    assert figures["gain_vdd_db"] == pytest.approx(expected_db, abs=0.02)
    assert figures["psrr_db"] == pytest.approx(plain_psrr["gain_dm_db"] - expected_db, abs=0.02)


def test_psrr_without_mismatch_is_above_150_db(plain_psrr):
    # the 0 dB code, within 3 dB so that a factor of 2 shows
    assert plain_psrr["gain_dm_db"] == pytest.approx(0, abs=3)
    assert plain_psrr["psrr_db"] > 150
    assert plain_psrr["psrr_db"] == pytest.approx(plain_psrr["gain_dm_db"] - plain_psrr["gain_vdd_db"],
                                                  abs=1e-6)


# Broken copies must fail or print no figure

FIGURE_PRINTS = {"psrr": "print gain_vdd_db psrr_db\n",
                 "offset": "print vcm_in gain_dc vos_out_mv vos_mv\n"}
JUDGED = {"psrr": "psrr_db", "offset": "vos_mv"}


@pytest.mark.parametrize("bench", ["psrr", "offset"])
@pytest.mark.parametrize("broken", ["no_cell", "no_figure_line"])
def test_broken_deck_gives_no_figure(tmp_path, bench, broken):
    project = project_copy(tmp_path)
    deck = (project / "benches" / f"{bench}.sp").read_text()
    removed = CELL_PINS + "\n" if broken == "no_cell" else FIGURE_PRINTS[bench]
    deck = replace_once(deck, removed, "")
    run, logs, log, figures = simulate(project, bench, deck)

    failed = run.returncode not in (0, 1) or not logs
    assert failed or JUDGED[bench] not in figures, figures
    if broken == "no_cell":
        assert failed, f"{bench} ran without its cell: {figures}"
