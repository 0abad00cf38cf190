import pytest

from swems.spice.runner import Runner

DECK = """* divider {index}
v1 a 0 dc {volts}
r1 a b 1k
r2 b 0 3k
.control
op
let vb = v(b)
print vb
.endc
.end
"""


@pytest.mark.spice
def test_workers_reuse_their_folders(tmp_path):
    runner = Runner(tmp_path / "build", workers=2, progress=False)
    jobs = [(DECK.format(index=index, volts=index + 1), "* no models\n", ["vb"]) for index in range(12)]
    values = runner.map(jobs)
    assert [round(found["vb"], 6) for found in values] == [0.75 * (index + 1) for index in range(12)]
    assert 1 <= len(list((tmp_path / "build" / "run").iterdir())) <= 2
    runner.close()
    assert not list((tmp_path / "build" / "run").iterdir())


@pytest.mark.spice
def test_two_runners_on_one_build_keep_apart(tmp_path):
    first, second = (Runner(tmp_path / "build", workers=1, progress=False) for _ in range(2))
    first.run(DECK.format(index=0, volts=1), "* models of the first\n", ["vb"])
    second.run(DECK.format(index=1, volts=2), "* models of the second\n", ["vb"])
    assert len(set(first.folders) | set(second.folders)) == 2


@pytest.mark.spice
def test_runner_works_after_close(tmp_path):
    runner = Runner(tmp_path / "build", workers=1, progress=False)
    runner.run(DECK.format(index=0, volts=1), "* models\n", ["vb"])
    runner.close()
    assert runner.run(DECK.format(index=1, volts=2), "* models\n", ["vb"])["vb"] == pytest.approx(1.5)
