from pathlib import Path

import jinja2
import pytest

from swems.kit import library
from swems.mismatch.device import Device
from swems.spice.runner import Runner

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent

_cases = jinja2.Environment(loader=jinja2.FileSystemLoader(CASES), undefined=jinja2.StrictUndefined,
                            keep_trailing_newline=True)


def pytest_configure(config):
    config.addinivalue_line("markers", "spice: runs ngspice")


def render_case(name, **values):
    return _cases.get_template(name).render(**values)


def after_control(deck, text):
    """The deck with text run first inside its .control block."""
    head, control, tail = deck.partition(".control\n")
    assert control and ".control" not in tail
    return head + control + text + tail


@pytest.fixture(scope="session")
def runner(tmp_path_factory):
    return Runner(tmp_path_factory.mktemp("build"), workers=2, progress=False)


@pytest.fixture
def fresh_runner(tmp_path):
    return Runner(tmp_path / "build", workers=2, progress=False)


@pytest.fixture(scope="session")
def device():
    return Device("nfet_01v8", 1, 0.15)


@pytest.fixture(scope="session")
def vgs(device, runner):
    return device.bias(runner)


@pytest.fixture(scope="session")
def bias(device, runner, vgs):
    return device.bench_bias(runner, vgs)


@pytest.fixture(scope="session")
def kit_path():
    return library.library_path()


@pytest.fixture(scope="session")
def sections(kit_path):
    return library.mismatch_pair(kit_path, "tt")
