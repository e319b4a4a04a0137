# Bench deck tests: every deck writes its vectors at full double precision

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def writers():
    # Every deck of the benches and the model that writes its vectors to a file
    decks = sorted(ROOT.glob("benches/*.sp")) + sorted(ROOT.glob("model/*.sp"))
    return [deck for deck in decks if re.search(r"^\s*wrdata\s", deck.read_text(), re.M)]


def digits_before_first_write(text):
    # The numdgt setting in force at the first wrdata, or None when none is set before it
    digits = None
    for line in text.splitlines():
        setting = re.match(r"\s*set\s+numdgt\s*=\s*(\d+)", line)
        if setting:
            digits = int(setting.group(1))
        if re.match(r"\s*wrdata\s", line):
            return digits
    raise AssertionError("no wrdata line")


def test_writing_decks_are_found():
    names = {deck.name for deck in writers()}
    assert {"wake.sp", "threshold.sp", "startup.sp", "blocks.sp"} <= names


@pytest.mark.parametrize("deck", writers(), ids=lambda deck: deck.name)
def test_decks_keep_full_precision(deck):
    # A time step under 1e-15 s must not print as a repeated time
    digits = digits_before_first_write(deck.read_text())
    assert digits is not None and digits >= 16


def test_digits_reader():
    assert digits_before_first_write("set numdgt=16\ntran 1n 1u\nwrdata a.txt v(a)\n") == 16
    assert digits_before_first_write("tran 1n 1u\nwrdata a.txt v(a)\nset numdgt=16\n") is None
    assert digits_before_first_write("set numdgt=8\ntran 1n 1u\nwrdata a.txt v(a)\n") == 8
    with pytest.raises(AssertionError):
        digits_before_first_write("tran 1n 1u\n")


def decks():
    return sorted(ROOT.glob("benches/*.sp")) + sorted(ROOT.glob("model/*.sp"))


def transients(text):
    # Each tran line's arguments, continuation lines joined
    return [line.split()[1:] for line in text.splitlines() if re.match(r"\s*tran\s", line)]


@pytest.mark.parametrize("deck", decks(), ids=lambda deck: deck.name)
def test_transients_name_their_largest_step(deck):
    # tran TSTEP TSTOP TSTART TMAX: without TMAX ngspice picks one from the other arguments
    for arguments in transients(deck.read_text()):
        assert len(arguments) >= 4, f"{deck.name}: tran {' '.join(arguments)}"


@pytest.mark.parametrize("deck", decks(), ids=lambda deck: deck.name)
def test_xspice_decks_set_their_truncation_tolerance(deck):
    # ngspice cuts trtol to 1 for a circuit with XSPICE devices unless xtrtol is set before the transient
    text = deck.read_text()
    if not re.search(r"^A\w+\s", text, re.M) or not transients(text):
        return
    before = text[:re.search(r"^\s*tran\s", text, re.M).start()]
    assert re.search(r"^\s*set\s+xtrtol\s*=", before, re.M), deck.name


def test_transient_reader():
    assert transients("tran 100p 1u 0 100p\n  tran $&a $&b\n* tran 1n\n") == [["100p", "1u", "0", "100p"], ["$&a", "$&b"]]


def test_every_deck_has_one_threshold_current():
    # ITH is the pin's nominal value, so every bench must feed the same one
    values = {deck.name: re.findall(r"^\.param ith=(\S+)", deck.read_text(), re.M) for deck in decks()}
    given = {tuple(found) for found in values.values() if found}
    assert len(given) == 1 and len(next(iter(given))) == 1, values
