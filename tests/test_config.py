import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_every_case_is_a_signed_off_cell():
    config = tomllib.loads((ROOT / "signoff/primitives.toml").read_text())
    cases = sorted(path.stem for path in (ROOT / "tests/cases").glob("*.toml"))
    assert sorted(config["library"]["cells"]) == cases


def test_every_case_has_a_committed_lef():
    cases = sorted(path.stem for path in (ROOT / "tests/cases").glob("*.toml"))
    assert sorted(path.stem for path in (ROOT / "lef").glob("*.lef")) == cases
