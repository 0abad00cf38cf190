import io

import pytest

from swems.spice import runner as spice
from swems.spice.runner import RunError, cache_key, parse

DIVIDER = """* divider
v1 a 0 dc 1 ac 1
r1 a b 1k
r2 b 0 3k
.control
op
let vb = v(b)
{tail}
.endc
.end
"""


def test_parse_picks_values():
    text = "Circuit: * x\nc0_gm = 1.234560000e-04\nc0_av = -2.5E+01\nnote = text\n"
    assert parse(text, ["c0_gm", "C0_AV"]) == {"c0_gm": 1.23456e-4, "C0_AV": -25.0}


@pytest.mark.parametrize("line", ["Error: measure  y  when(WHEN) : out of interval", "could not find a valid modelname",
                                  "doAnalyses: TRAN:  Timestep too small", "Warning: singular matrix:  check node b"])
def test_parse_refuses_error_lines(line):
    with pytest.raises(RunError, match="ngspice: "):
        parse(f"vb = 0.75\n{line}\n", ["vb"])


def test_parse_refuses_an_error_said_apart():
    with pytest.raises(RunError, match="ngspice: Error: no such vector vx"):
        parse("vb = 0.75\n", ["vb"], "Note: a note\nError: no such vector vx\n")
    assert parse("vb = 0.75\n", ["vb"], "Note: a note\n") == {"vb": 0.75}


def test_parse_takes_values_only_from_the_printed_text():
    with pytest.raises(RunError, match="1 measure missing, first vb"):
        parse("note = text\n", ["vb"], "vb = 0.75\n")


def test_parse_refuses_missing_measure():
    with pytest.raises(RunError, match="1 measure missing, first c0_rout"):
        parse("c0_gm = 1e-4\n", ["c0_gm", "c0_rout"])


SHOW = """k0_cell_rise = 2.0403050000e-10
 BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.x_k0.x11.msky130_fd m.x_k0.x10.msky130_fd m.x_k0.x9.msky130_fd_
      model x_k0.x11:nshort_model x_k0.x10:phighvt_mode x_k0.x9:nshort_model.
     delvto            -0.0223655            -0.0211514             0.0669039

 BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.x_k1.x8.msky130_fd_
      model x_k1.x8:nshort_model.
     delvto             1.2e-05

Note: Simulation executed from .control section
"""


def test_parse_reads_show_tables():
    wanted = ["k0_cell_rise", "delvto:m.x_k0.x10.msky130_fd", "DELVTO:M.X_K0.X9.MSKY130_FD_",
              "delvto:m.x_k1.x8.msky130_fd_"]
    assert parse(SHOW, wanted) == {"k0_cell_rise": 2.040305e-10, "delvto:m.x_k0.x10.msky130_fd": -0.0211514,
                                   "DELVTO:M.X_K0.X9.MSKY130_FD_": 0.0669039, "delvto:m.x_k1.x8.msky130_fd_": 1.2e-05}


def test_parse_refuses_a_missing_show_cell():
    with pytest.raises(RunError, match="1 measure missing, first delvto:m.x_k1.x7.msky130_fd_"):
        parse(SHOW, ["delvto:m.x_k0.x9.msky130_fd_", "delvto:m.x_k1.x7.msky130_fd_"])


@pytest.mark.parametrize("cell, garbled", [("            -0.0211514", ""), ("0.0669039", "0.0669039 0.1"),
                                           ("-0.0211514", "-0.02115l4")])
def test_parse_refuses_a_garbled_show_table(cell, garbled):
    with pytest.raises(RunError, match="a show table row does not give one number for each of its 3 devices"):
        parse(SHOW.replace(cell, garbled), ["delvto:m.x_k0.x9.msky130_fd_"])


def test_parse_refuses_a_device_named_twice():
    twice = SHOW.replace("m.x_k1.x8.msky130_fd_\n", "m.x_k0.x9.msky130_fd_\n")
    with pytest.raises(RunError, match="the show tables give delvto:m.x_k0.x9.msky130_fd_ twice"):
        parse(twice, ["delvto:m.x_k0.x9.msky130_fd_"])


def test_show_tables_are_read_only_where_asked():
    assert parse(SHOW.replace("0.0669039", "garbled"), ["k0_cell_rise"]) == {"k0_cell_rise": 2.040305e-10}


def test_cache_key_follows_deck_models_and_version(monkeypatch):
    monkeypatch.setattr(spice, "ngspice_version", lambda: "45")
    first = cache_key("deck", "models")
    assert first == cache_key("deck", "models")
    assert cache_key("deck ", "models") != first
    assert cache_key("deck", "models ") != first
    assert cache_key("deckmodels", "") != cache_key("deck", "models")
    monkeypatch.setattr(spice, "ngspice_version", lambda: "0-other")
    assert cache_key("deck", "models") != first


@pytest.mark.spice
@pytest.mark.parametrize("tail", ["print vb nothere", "ac lin 3 1k 10k\nmeas ac vx when v(b)=5\nprint vx"])
def test_failed_measure_keeps_deck(fresh_runner, tail):
    deck = DIVIDER.format(tail=tail)
    with pytest.raises(RunError, match="deck kept in"):
        fresh_runner.run(deck, "* no models\n", ["vb", "vx"] if "meas" in tail else ["vb"])
    kept = list((fresh_runner.build / "failed").iterdir())
    assert len(kept) == 1
    assert (kept[0] / "deck.sp").read_text() == deck
    assert (kept[0] / "models.spice").read_text() == "* no models\n"
    assert (kept[0] / "ngspice.log").read_text()
    assert (kept[0] / "ngspice.err").is_file()
    assert not (fresh_runner.build / "cache").exists()


@pytest.mark.spice
def test_second_run_is_a_cache_hit(fresh_runner):
    deck = DIVIDER.format(tail="print vb")
    assert fresh_runner.run(deck, "", ["vb"]) == {"vb": pytest.approx(0.75)}
    assert (fresh_runner.runs, fresh_runner.hits) == (1, 0)
    assert fresh_runner.run(deck, "", ["vb"]) == {"vb": pytest.approx(0.75)}
    assert (fresh_runner.runs, fresh_runner.hits) == (1, 1)
    fresh_runner.run(deck, "* other models\n", ["vb"])
    assert (fresh_runner.runs, fresh_runner.hits) == (2, 1)


@pytest.mark.spice
def test_map_keeps_job_order(fresh_runner):
    jobs = [(DIVIDER.replace("3k", value).format(tail="print vb"), "", ["vb"]) for value in ("1k", "3k", "9k")]
    assert [values["vb"] for values in fresh_runner.map(jobs)] == pytest.approx([0.5, 0.75, 0.9])


class Stream(io.StringIO):
    def __init__(self, terminal):
        super().__init__()
        self.terminal = terminal

    def isatty(self):
        return self.terminal


def test_progress_in_a_log_is_a_line_a_tenth():
    stream = Stream(terminal=False)
    progress = spice.Progress("reference", 1456, stream)
    for done in range(1, 1457):
        progress.show(done)
    progress.close()
    lines = stream.getvalue().splitlines()
    assert "\r" not in stream.getvalue()
    assert len(lines) == 11
    assert lines[0] == "reference: 1/1456 decks" and lines[-1] == "reference: 1456/1456 decks"
    assert max(map(len, lines)) < 80


def test_progress_on_a_terminal_redraws_one_bar():
    stream = Stream(terminal=True)
    progress = spice.Progress("fit", 40, stream)
    for done in range(1, 41):
        progress.show(done)
    progress.close()
    text = stream.getvalue()
    assert text.count("\r") == 21 and text.endswith("[####################] 40/40 decks\n")
