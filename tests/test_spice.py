import pytest

from kontrip import spice

BAD_DECK = "* a deck with a device of no model\nm1 d g 0 0 nokit_nmos w=1u l=1u\nvd d 0 1\nvg g 0 1\n.op\n.end\n"
GOOD_DECK = "* a divider\nr1 a 0 1k\nr2 b a 1k\nvb b 0 2\n.control\nop\nlet half = v(a)\necho \"half = $&half\"\n.endc\n.end\n"


@pytest.fixture
def failed(tmp_path, monkeypatch):
    folder = tmp_path / "failed"
    monkeypatch.setattr(spice, "FAILED", folder)
    return folder


def test_failed_deck_is_named_quoted_and_kept(failed):
    with pytest.raises(spice.SpiceError) as error:
        spice.run_texts({"tt_27": BAD_DECK}, workers=1)
    message = str(error.value)
    assert message.startswith("tt_27: ngspice ")
    assert "'a deck with a device of no model'" in message
    assert "could not find a valid modelname" in message
    kept = [path for path in failed.iterdir()]
    assert len(kept) == 1 and str(kept[0]) in message
    assert (kept[0] / "deck.sp").read_text() == BAD_DECK
    assert "could not find a valid modelname" in (kept[0] / "deck.log").read_text()


def test_good_deck_keeps_nothing(failed):
    text = spice.run_texts({"tt_27": GOOD_DECK}, workers=1)["tt_27"]
    assert spice.parse(text, ["half"], "tt_27")["half"] == pytest.approx(1.0)
    assert not failed.exists()


@pytest.mark.parametrize("text, said", [
    ("Note: x\nError on line 3 or its substitute:\nm1 d g 0 0 nmos\ncould not find a valid modelname\n",
     "Error on line 3 or its substitute: could not find a valid modelname"),
    ("Warning: Dynamic gmin stepping failed\ndoAnalyses: TRAN:  Timestep too small\nrun simulation(s) aborted\n",
     "doAnalyses: TRAN:  Timestep too small"),
    ("Circuit: x\nsomething odd\n", "something odd"),
    ("", "no output"),
])
def test_failure_line(text, said):
    assert spice.failure_line(text) == said
