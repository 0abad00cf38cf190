from pathlib import Path

from swems import signoff_config
from swems.benches import CS_LOADS, FIGURES

ROOT = Path(__file__).parent.parent


def test_committed_configuration_is_generated():
    assert (ROOT / "signoff" / "swems.toml").read_text() == signoff_config.render()


def test_every_figure_has_its_gate():
    text = signoff_config.render()
    for load in CS_LOADS:
        for figure in FIGURES:
            name = f"nfet_01v8_w1_l0p15.cs_{load}_{figure}"
            assert f'figure = "{name}.sd_error_pct"\nvalue = "abs(spec.{name}.sd / spec.{name}.mc_sd - 1) * 100"\nmax = 10' in text


def test_pending_names_no_gate():
    rows = [line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().splitlines()
            if line.strip() and not line.startswith("#")]
    assert not [row for row in rows if row.startswith("swems") and row.split(":")[1] in ("goals", "spec")]
