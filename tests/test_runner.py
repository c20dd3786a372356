import math
import shutil

import pytest

from sizing import runner

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")

RC_DECK = """* rc step and divider
V1 in 0 DC 0 PULSE(0 1 1u 1n 1n 1 2)
R1 in out {resistance}
C1 out 0 1n
V2 top 0 DC 2
R2 top mid 1k
R3 mid 0 3k
.control
op
let vmid = v(mid)
print vmid
tran 5n 12u
meas tran thalf when v(out)=0.5 rise=1
echo "threads = $num_threads"
.endc
.end
"""


def rc_deck(resistance="1k"):
    return RC_DECK.format(resistance=resistance)


def test_rc_deck_gives_known_values(tmp_path):
    folder = tmp_path / "rc"
    [figures] = runner.run_decks([(folder, rc_deck(), ["vmid", "thalf"])], workers=1)
    assert figures["vmid"] == [pytest.approx(1.5, rel=1e-6)]
    assert figures["thalf"][0] == pytest.approx(1e-6 + 1e-6 * math.log(2.0), rel=5e-3)
    assert figures["threads"] == [1.0]
    assert (folder / runner.LOG_NAME).exists()
    assert (folder / runner.DECK_NAME).read_text() == rc_deck()
    assert "set num_threads=1" in (folder / ".spiceinit").read_text()


def test_results_keep_job_order(tmp_path):
    resistances = [1e3, 2e3, 500.0, 4e3]
    jobs = [(tmp_path / f"run{index}", rc_deck(f"{value:g}"), ["thalf"]) for index, value in enumerate(resistances)]
    results = runner.run_decks(jobs, workers=2)
    for value, figures in zip(resistances, results):
        assert figures["thalf"][0] == pytest.approx(1e-6 + value * 1e-9 * math.log(2.0), rel=5e-3)


def test_failing_measure_raises(tmp_path):
    deck = rc_deck().replace("v(out)=0.5", "v(out)=2")
    with pytest.raises(runner.SimulationError) as caught:
        runner.run_decks([(tmp_path / "measure", deck, ["thalf"])])
    assert str(tmp_path / "measure") in str(caught.value)
    assert caught.value.log.exists()


def test_syntax_error_raises(tmp_path):
    deck = rc_deck().replace("R1 in out {resistance}".format(resistance="1k"), "R1 in out 1k zz")
    with pytest.raises(runner.SimulationError):
        runner.run_decks([(tmp_path / "syntax", deck, ["vmid"])])


def test_missing_expected_name_raises(tmp_path):
    with pytest.raises(runner.SimulationError, match="missing figures: vlost"):
        runner.run_decks([(tmp_path / "missing", rc_deck(), ["vmid", "vlost"])])


def test_garbled_value_raises(tmp_path):
    deck = rc_deck().replace(".endc", 'echo "vgarbled = 1.2.3x"\n.endc')
    with pytest.raises(runner.SimulationError, match="not a number"):
        runner.run_decks([(tmp_path / "garbled", deck, ["vgarbled"])])


def test_missing_ngspice_raises(tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(runner.SimulationError, match="not on PATH"):
        runner.run_decks([(tmp_path / "nopath", rc_deck(), ["vmid"])])


def test_failure_in_one_job_raises_after_every_job(tmp_path):
    jobs = [
        (tmp_path / "bad", rc_deck(), ["vlost"]),
        (tmp_path / "good", rc_deck(), ["vmid"]),
    ]
    with pytest.raises(runner.SimulationError, match="vlost") as caught:
        runner.run_decks(jobs, workers=1)
    assert caught.value.folder == tmp_path / "bad"
    assert "vmid = " in (tmp_path / "good" / runner.LOG_NAME).read_text()


def test_shared_folder_is_refused(tmp_path):
    with pytest.raises(ValueError, match="share"):
        runner.run_decks([(tmp_path / "same", rc_deck(), []), (tmp_path / "same", rc_deck(), [])])


def test_parse_figures():
    text = "vout = 1.0e+00\n tdelay = 2.5e-09 targ= 3e-09 trig= 5e-10\nvout = 0.9\nDoing analysis at TEMP = 27\n"
    assert runner.parse_figures(text) == {"vout": [1.0, 0.9], "tdelay": [2.5e-9]}
