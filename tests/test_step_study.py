import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import step_study as study  # noqa: E402

DECK = "* bench\nV1 a 0 1\n.tran 20p 357.37n 0 20p\n.control\nrun\n.endc\n.end\n"


def test_step_replaces_print_step_and_limit():
    assert ".tran 100p 357.37n 0 100p\n" in study.with_step(DECK, 100)


@pytest.mark.parametrize("deck", [DECK.replace(".tran 20p 357.37n 0 20p", ".tran 20p 357.37n"),
                                  DECK.replace("0 20p", "0 10p"),
                                  DECK + ".tran 20p 1n 0 20p\n"])
def test_deck_without_one_plain_tran_fails(deck):
    with pytest.raises(study.StudyError, match="one '.tran"):
        study.with_step(deck, 100)


@pytest.mark.parametrize("value, within", [(101.99, True), (102.01, False), (97.99, False), (98.01, True)])
def test_two_percent_edge(value, within):
    results = {20: {"a": 100.0}, 50: {"a": value}}
    assert study.largest_step(results) == (50 if within else 20)


def test_worst_figure_is_named_in_both_orders():
    assert study.deviations({"a": 1.0, "b": 1.0}, {"a": 1.01, "b": 1.03}) == pytest.approx((3.0, "b"))
    assert study.deviations({"b": 1.0, "a": 1.0}, {"b": 1.01, "a": 1.03}) == pytest.approx((3.0, "a"))


def test_largest_step_stops_at_the_first_miss():
    results = {20: {"a": 1.0}, 50: {"a": 1.01}, 100: {"a": 1.05}, 200: {"a": 1.0}}
    assert study.largest_step(results) == 50


def test_missing_figure_or_zero_reference_fails():
    with pytest.raises(study.StudyError, match="one step only"):
        study.deviations({"a": 1.0, "b": 2.0}, {"a": 1.0})
    with pytest.raises(study.StudyError, match="is 0"):
        study.deviations({"a": 0.0}, {"a": 0.0})
