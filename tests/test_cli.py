from pathlib import Path

import pytest

from kotprim import cli

GOOD = Path(__file__).parent / "cases" / "ring_p.toml"

BAD = {
    "garbled": ('kit = "sky130"\nprimitive = "guardring\n', "not readable as TOML"),
    "primitive": ('kit = "sky130"\nprimitive = "resistor"\n', "primitive = 'resistor'"),
    "kit": ('kit = "nokit"\nprimitive = "guardring"\n[params]\nw = 4.0\nh = 3.0\n', "kit = 'nokit'"),
    "parameter": ('kit = "sky130"\nprimitive = "mirror"\n[params]\nwidht = 2.0\n', "widht"),
    "value": ('kit = "sky130"\nprimitive = "mirror"\n[params]\nw = 0.415\n', "w = 0.415"),
    "infinite": ('kit = "sky130"\nprimitive = "guardring"\n[params]\nw = inf\nh = 3.0\n', "w = inf"),
}


def written(out: Path) -> list[str]:
    return sorted(path.relative_to(out).as_posix() for path in out.rglob("*") if path.is_file())


def bad_case(folder: Path, kind: str) -> Path:
    path = folder / f"bad_{kind}.toml"
    path.write_text(BAD[kind][0])
    return path


# REFUSED CASES

def test_missing_case(tmp_path, capsys):
    out = tmp_path / "out"
    missing = tmp_path / "absent.toml"
    assert cli.main(["build", str(missing), "--out", str(out)]) == 1
    error = capsys.readouterr().err
    assert str(missing) in error
    assert "no such case file" in error
    assert written(out) == []


@pytest.mark.parametrize("kind", sorted(BAD))
def test_bad_case(tmp_path, capsys, kind):
    out = tmp_path / "out"
    path = bad_case(tmp_path, kind)
    assert cli.main(["build", str(path), "--out", str(out)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("kotprim: ")
    assert str(path) in error
    assert BAD[kind][1] in error
    assert written(out) == []


def test_good_with_bad_writes_nothing(tmp_path, capsys):
    out = tmp_path / "out"
    path = bad_case(tmp_path, "value")
    assert cli.main(["build", str(GOOD), str(path), "--out", str(out)]) == 1
    assert str(path) in capsys.readouterr().err
    assert written(out) == []

    with pytest.raises(cli.CaseError):
        cli.build([GOOD, path], out)
    assert written(out) == []


def test_repeated_name_writes_nothing(tmp_path, capsys):
    out = tmp_path / "out"
    assert cli.main(["build", str(GOOD), str(GOOD), "--out", str(out)]) == 1
    assert "ring_p" in capsys.readouterr().err
    assert written(out) == []


def test_unwritable_out_leaves_nothing(tmp_path, capsys):
    out = tmp_path / "out"
    out.mkdir()
    (out / "lef").write_text("a file where the lef folder goes")
    assert cli.main(["build", str(GOOD), "--out", str(out)]) == 1
    assert "cannot write the views" in capsys.readouterr().err
    assert written(out) == ["lef"]


# GOOD CASE

def test_good_case(tmp_path, capsys):
    out = tmp_path / "out"
    assert cli.main(["build", str(GOOD), "--out", str(out)]) == 0
    expected = ["gds/ring_p.gds", "lef/ring_p.lef", "spice/ring_p.spice"]
    assert written(out) == expected
    assert capsys.readouterr().err == ""


def test_build_returns_views(tmp_path):
    out = tmp_path / "out"
    paths = cli.build([GOOD], out)
    assert sorted(path.relative_to(out).as_posix() for path in paths) == written(out)
    assert len(paths) == 3
