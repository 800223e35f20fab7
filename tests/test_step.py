"""Tests of the step bench."""

import math

import pytest

from spicetext import ROOT, TROUBLE, printed_figures, project_copy, replace_once, signoff_sim

STANDIN = ROOT / "tests" / "cases" / "step" / "second_order.spice"
FIGURES = ("vcm_in", "cm_overshoot_pct", "dm_overshoot_pct", "dm_step_mv")
CODES = (0, 1, 2, 3, 4)


def second_order_overshoot_pct(zeta):
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))


def run_standin(folder, standin_text):
    """Run the project's step bench at tt on a stand-in of gaincell6, and read each code's run.log."""
    project = project_copy(folder)
    (project / "cells" / "gaincell6.spice").write_text(standin_text)
    print(f"running step on the stand-in in {folder.name}", flush=True)
    run, logs = signoff_sim(project, "step")
    assert run.returncode in (0, 1), f"step did not run:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}"

    # one run folder for each code
    results = {}
    for code in CODES:
        found = [log for log in logs if log.parent.name.endswith(f"code_{code}")]
        assert len(found) == 1, f"code {code} left {len(found)} run folders"
        log = found[0].read_text()
        figures = printed_figures(log)
        print(f"  code {code}: {figures or 'no figure'}", flush=True)
        results[code] = (log, figures)
    return results


def with_damping(zeta):
    return replace_once(STANDIN.read_text(), "standin_zeta=0.5 ", f"standin_zeta={zeta} ")


@pytest.fixture(scope="module")
def half_damped(tmp_path_factory):
    return run_standin(tmp_path_factory.mktemp("half_damped"), with_damping(0.5))


# Overshoots of a known second-order response

@pytest.mark.parametrize("code", CODES)
def test_second_order_overshoot_reads_back(half_damped, code):
    log, figures = half_damped[code]
    assert not TROUBLE.findall(log), TROUBLE.findall(log)
    assert set(figures) == set(FIGURES), figures

    # 16.30 % from damping 0.5, to a tenth of a point
    expected = second_order_overshoot_pct(0.5)
    assert expected == pytest.approx(16.30, abs=0.005)
    assert figures["cm_overshoot_pct"] == pytest.approx(expected, abs=0.1)
    assert figures["dm_overshoot_pct"] == pytest.approx(expected, abs=0.1)
    assert figures["dm_step_mv"] == pytest.approx(20, abs=0.01)
    assert figures["vcm_in"] == pytest.approx(0.2, abs=1e-6)


def test_overshoot_follows_the_damping(tmp_path):
    # damping 0.7 gives 4.60 %, so the figure is no constant of the bench
    expected = second_order_overshoot_pct(0.7)
    assert expected == pytest.approx(4.60, abs=0.005)
    results = run_standin(tmp_path, with_damping(0.7))
    for code in (0, 4):
        log, figures = results[code]
        assert not TROUBLE.findall(log), TROUBLE.findall(log)
        assert figures["cm_overshoot_pct"] == pytest.approx(expected, abs=0.1)
        assert figures["dm_overshoot_pct"] == pytest.approx(expected, abs=0.1)


def test_stand_in_without_node_s_gives_no_figure(tmp_path):
    standin = replace_once(STANDIN.read_text(), "BS s 0 V", "BS s_moved 0 V")
    results = run_standin(tmp_path, standin)
    for code in CODES:
        _, figures = results[code]
        assert "cm_overshoot_pct" not in figures and "dm_overshoot_pct" not in figures, figures
