"""Clamps and options of the whole-core decks."""

import pytest

from dll import decks, sim

CORNER = sim.Corner("tt", "tt", 1.2, 2.5, 27.0)


def test_kit_nodes_are_left_free():
    guesses = {"xdll.tap0_p": 2.35, "xdll.xrx.xq_p.t": 8.96, "xdll.xrx.xq_p.s1": 9.2e-8, "xdll.xrx.xr_p.dt": 0.0,
               "ckp_s": 2.2, "ckn_s": 2.2, "xdll.xpd.order_master_p": 2.349, "vctrl": 0.6}
    kept = decks.clamps(guesses)
    assert kept == [("xdll.tap0_p", 2.35), ("xdll.xpd.order_master_p", 2.349), ("vctrl", 0.6)]


def test_names_that_only_end_alike_stay_clamped():
    guesses = {"xdll.xwin.set": 1.2, "xdll.xpd.reset": 2.5, "xdll.xline.tail_s1x": 0.4}
    assert [node for node, _ in decks.clamps(guesses)] == list(guesses)


@pytest.mark.parametrize("top, skipped", [("core", False), ("top", True)])
def test_clamped_deck_solves_with_klu(tmp_path, top, skipped):
    initial = tmp_path / "initial.inc"
    initial.write_text(".ic v(vctrl)=0.6\n")
    text = decks.Deck(CORNER, 2.0e9, 1e-9, top=top).text("trial", "trial.txt", initial)
    options = [line for line in text.split("\n") if line.startswith(".options klu")]
    assert options == [decks.CLAMPED + (" noopiter" if skipped else "")]
    assert text.index(options[0]) < text.index(f'.include "{initial}"')


def test_deck_without_clamps_keeps_the_default_solver():
    text = decks.Deck(CORNER, 2.0e9, 1e-9).text("trial", "trial.txt")
    assert "klu" not in text
