import errno
import os
import signal
import subprocess
import sys
from pathlib import Path

import pytest

from kotprim import GuardRing, Mirror, cli

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
GOOD = CASES / "ring_p.toml"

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


def test_folder_as_a_case(tmp_path, capsys):
    folder = tmp_path / "cases.toml"
    folder.mkdir()
    out = tmp_path / "out"
    assert cli.main(["build", str(GOOD), str(folder), "--out", str(out)]) == 1
    assert capsys.readouterr().err == f"kotprim: {folder}: is a folder, not a case file\n"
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


# CASE FILES THAT HOLD NOTHING OR START WRONG

@pytest.mark.parametrize("text", ["", "\n  \n", "# only a comment\n"])
def test_empty_case_file(tmp_path, capsys, text):
    path = tmp_path / "empty.toml"
    path.write_text(text)
    out = tmp_path / "out"
    assert cli.main(["build", str(path), "--out", str(out)]) == 1
    assert capsys.readouterr().err == f"kotprim: {path}: empty case file, with no kit, primitive or params\n"
    assert written(out) == []


def test_case_file_with_a_byte_order_mark(tmp_path, capsys):
    path = tmp_path / "marked.toml"
    path.write_bytes(b"\xef\xbb\xbf" + GOOD.read_bytes())
    out = tmp_path / "out"
    assert cli.main(["build", str(path), "--out", str(out)]) == 1
    [line] = capsys.readouterr().err.splitlines()
    assert line.startswith(f"kotprim: {path}: starts with a byte order mark")
    assert written(out) == []


@pytest.mark.parametrize("value", [["mirror"], ["mirror", "diffpair"]])
def test_primitive_that_is_no_name(tmp_path, capsys, value):
    path = tmp_path / "listed.toml"
    path.write_text(f'kit = "sky130"\nprimitive = {value!r}\n'.replace("'", '"'))
    out = tmp_path / "out"
    assert cli.main(["build", str(path), "--out", str(out)]) == 1
    [line] = capsys.readouterr().err.splitlines()
    assert line.startswith(f"kotprim: {path}: primitive = {value!r}: not one of caparray, diffpair")
    assert written(out) == []


# THE OUTPUT FOLDER

@pytest.mark.parametrize("value", ["", " "])
def test_out_that_names_no_folder(tmp_path, monkeypatch, capsys, value):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["build", str(GOOD), "--out", value]) == 1
    assert capsys.readouterr().err.startswith(f"kotprim: --out {value!r}: names no folder")
    assert written(tmp_path) == []


# ERRORS WHILE DRAWING

@pytest.mark.parametrize("where", ["build", "constructor"])
def test_error_while_drawing_is_one_line(tmp_path, monkeypatch, capsys, where):
    def fail(*arguments):
        raise RuntimeError("Value out of range\nin Box.__init__")

    if where == "build":
        monkeypatch.setattr(GuardRing, "build", fail)
        case, name = GOOD, "ring_p"
    else:
        monkeypatch.setattr(Mirror, "draw", fail)
        case, name = CASES / "mirror_n1.toml", "mirror mirror_n1"
    out = tmp_path / "out"
    assert cli.main(["build", str(case), "--out", str(out)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err == (f"kotprim: {case}: {name}: could not be drawn (RuntimeError: Value out of range in "
                          f"Box.__init__)\n")
    assert written(out) == []


# A BUILD THAT FAILS OR IS KILLED WHILE WRITING

def ring_cases(folder: Path, w: float) -> list[Path]:
    paths = []
    for name in ("ring_a", "ring_b"):
        path = folder / f"{name}.toml"
        path.write_text(f'kit = "sky130"\nprimitive = "guardring"\n[params]\nw = {w}\nh = 3.0\n')
        paths.append(path)
    return paths


def contents(out: Path) -> dict[str, bytes]:
    return {path.relative_to(out).as_posix(): path.read_bytes() for path in out.rglob("*") if path.is_file()}


def earlier_build(tmp_path: Path) -> tuple[Path, list[Path], dict[str, bytes]]:
    """Views of two rings in out, then their cases changed so that a new build would change their GDS and LEF."""
    out = tmp_path / "out"
    cases = ring_cases(tmp_path, 4.0)
    cli.build(cases, out)
    before = contents(out)
    assert len(before) == 6
    ring_cases(tmp_path, 5.0)
    return out, cases, before


@pytest.mark.parametrize("failing", ["ring_a.spice", "ring_b.gds", "ring_b.spice", "ring_b.lef"])
def test_failed_write_keeps_earlier_views(tmp_path, monkeypatch, capsys, failing):
    out, cases, before = earlier_build(tmp_path)
    write_bytes = Path.write_bytes

    def full_disk(path, data):
        if failing in path.name:
            raise OSError(errno.ENOSPC, "No space left on device", str(path))
        return write_bytes(path, data)

    monkeypatch.setattr(Path, "write_bytes", full_disk)
    assert cli.main(["build", *map(str, cases), "--out", str(out)]) == 1
    [line] = capsys.readouterr().err.splitlines()
    assert line.startswith(f"kotprim: {out}: cannot write the views")
    assert "No space left on device" in line
    assert contents(out) == before
    assert written(out) == sorted(before)

    # Once the disk has room again, the same build replaces the GDS and LEF of both rings
    monkeypatch.undo()
    paths = cli.build(cases, out)
    after = contents(out)
    assert sorted(after) == sorted(before) == written(out) == sorted(path.relative_to(out).as_posix() for path in paths)
    changed = {name for name in after if after[name] != before[name]}
    assert changed == {f"{kind}/ring_{side}.{kind}" for kind in ("gds", "lef") for side in "ab"}


def test_failed_first_build_leaves_no_folders(tmp_path, monkeypatch, capsys):
    out = tmp_path / "new" / "out"
    write_bytes = Path.write_bytes

    def full_disk(path, data):
        if "ring_b.lef" in path.name:
            raise OSError(errno.ENOSPC, "No space left on device", str(path))
        return write_bytes(path, data)

    monkeypatch.setattr(Path, "write_bytes", full_disk)
    assert cli.main(["build", *map(str, ring_cases(tmp_path, 4.0)), "--out", str(out)]) == 1
    assert "cannot write the views" in capsys.readouterr().err
    assert not (tmp_path / "new").exists()


def test_view_folder_in_the_way_keeps_earlier_views(tmp_path, capsys):
    out, cases, before = earlier_build(tmp_path)
    (out / "lef" / "ring_b.lef").unlink()
    (out / "lef" / "ring_b.lef").mkdir()
    del before["lef/ring_b.lef"]
    assert cli.main(["build", *map(str, cases), "--out", str(out)]) == 1
    assert "ring_b.lef" in capsys.readouterr().err
    assert contents(out) == before


KILLED_BUILD = """
import os, signal, sys
from pathlib import Path
from kotprim import cli

write_bytes = Path.write_bytes

def write_then_die(path, data):
    if "ring_b.lef" in path.name:
        os.kill(os.getpid(), signal.SIGKILL)
    return write_bytes(path, data)

Path.write_bytes = write_then_die
cli.build([Path(arg) for arg in sys.argv[2:]], Path(sys.argv[1]))
"""


def test_killed_build_keeps_earlier_views(tmp_path):
    out, cases, before = earlier_build(tmp_path)
    done = subprocess.run([sys.executable, "-c", KILLED_BUILD, str(out), *map(str, cases)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == -signal.SIGKILL
    after = contents(out)
    assert {name: data for name, data in after.items() if name in before} == before
    left = [path for path in after if path not in before]
    assert left
    assert all(Path(path).name.startswith(".") and path.endswith(".part") for path in left), left


# A BUILD THAT IS STOPPED WHILE MOVING ITS VIEWS INTO PLACE
# The script's os.replace sleeps before the move that it is given, until the test sends it SIGTERM. Before the fifth
# move of a build, one cell has all its views moved and the next one some of them.

SLOW_MOVES = """
import os, runpy, sys, time
from pathlib import Path

replace = os.replace
moves = []
stop = int(sys.argv[1])

def slow_replace(source, target):
    moves.append(target)
    if len(moves) == stop:
        print("moving", flush=True)
        time.sleep(60)
    return replace(source, target)

os.replace = slow_replace
command, out, *inputs = sys.argv[2:]
if command == "parts":
    sys.argv = ["layout.py", "parts", "--out", out]
    runpy.run_path(str(Path("designs/lowpass/layout.py")), run_name="__main__")
from kotprim import cli
sys.exit(cli.main([command, *inputs, "--out", out]))
"""


def earlier_files(out: Path, names: list[str]) -> dict[str, bytes]:
    for name in names:
        (out / name).parent.mkdir(parents=True, exist_ok=True)
        (out / name).write_bytes(f"earlier {name}\n".encode())
    return contents(out)


@pytest.mark.parametrize("command,stop", [("build", 5), ("symbol", 2), ("parts", 5)])
def test_build_stopped_while_moving_keeps_earlier_views(tmp_path, command, stop):
    if command == "build":
        out, cases, before = earlier_build(tmp_path)
    else:
        out = tmp_path / "out"
        cases = ring_cases(tmp_path, 4.0) if command == "symbol" else []
        parts = ("lp_gm", "lp_loads", "lp_cmfb", "lp_bias", "lp_c2", "lp_c3", "lp_ccomp")
        names = [f"symbols/{path.stem}.sym" for path in cases] if command == "symbol" else [
            f"{view}/{part}.{view}" for part in parts for view in ("gds", "spice", "lef")]
        before = earlier_files(out, names)
    process = subprocess.Popen([sys.executable, "-c", SLOW_MOVES, str(stop), command, str(out), *map(str, cases)],
                               cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    try:
        assert process.stdout.readline() == "moving\n"
        process.send_signal(signal.SIGTERM)
        _, error = process.communicate(timeout=60)
    finally:
        process.kill()
    left = [name for name in written(out) if Path(name).name.startswith(".")]
    assert left == []
    assert contents(out) == before
    assert process.returncode == 128 + signal.SIGTERM
    [line] = error.splitlines()
    assert "stopped by SIGTERM" in line


def test_failed_move_puts_the_earlier_views_back(tmp_path, monkeypatch, capsys):
    out, cases, before = earlier_build(tmp_path)
    replace, moves = os.replace, []

    def fifth_fails(source, target):
        moves.append(target)
        if len(moves) == 5:
            raise OSError(errno.EIO, "Input/output error", str(target))
        return replace(source, target)

    monkeypatch.setattr(os, "replace", fifth_fails)
    assert cli.main(["build", *map(str, cases), "--out", str(out)]) == 1
    [line] = capsys.readouterr().err.splitlines()
    assert line.startswith(f"kotprim: {out}: cannot move the views into place")
    assert contents(out) == before
    assert written(out) == sorted(before)
