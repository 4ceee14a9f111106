import importlib.util
import subprocess
import sys

import klayout.db as kdb
import pytest

from simulate import ROOT

SCRIPT = ROOT / "designs/lowpass/picture.py"
SPEC = importlib.util.spec_from_file_location("picture", SCRIPT)
picture = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(picture)

OLD = b"the committed picture\n"
NAMES = ("lp_gm", "lp_bias")


def layout(path, name):
    """A GDS whose top cell holds a few met1 and li1 boxes."""
    drawing = kdb.Layout()
    drawing.dbu = 0.001
    top = drawing.create_cell(name)
    for layer, datatype, box in ((68, 20, kdb.Box(0, 0, 10_000, 2_000)), (67, 20, kdb.Box(0, 0, 2_000, 8_000)),
                                 (68, 20, kdb.Box(4_000, 5_000, 9_000, 8_000))):
        top.shapes(drawing.layer(layer, datatype)).insert(box)
    path.parent.mkdir(parents=True, exist_ok=True)
    drawing.write(str(path))
    return path


@pytest.fixture
def tree(tmp_path, monkeypatch):
    """Two parts and the block as GDS, and an out folder that holds the committed pictures."""
    for name in NAMES:
        layout(tmp_path / "gds" / f"{name}.gds", name)
    layout(tmp_path / "block.gds", "lowpass")
    out = tmp_path / "pictures"
    out.mkdir()
    for name in (*NAMES, "lowpass"):
        (out / f"{name}.png").write_bytes(OLD)
    monkeypatch.setattr(picture, "PARTS", NAMES)
    monkeypatch.setattr(picture, "GDS", tmp_path / "gds")
    monkeypatch.setattr(picture, "BLOCK", tmp_path / "block.gds")
    return tmp_path, out


def run(monkeypatch, *options):
    monkeypatch.setattr(sys, "argv", ["picture.py", *map(str, options)])
    return picture.main()


def failure(capsys, code):
    out, err = capsys.readouterr()
    assert code == 1 and out == "", out
    assert len(err.splitlines()) == 1 and err.startswith("picture: "), err
    return err


def untouched(out):
    assert sorted(path.name for path in out.iterdir()) == sorted(f"{name}.png" for name in (*NAMES, "lowpass"))
    assert all(path.read_bytes() == OLD for path in out.iterdir())


# ONE PICTURE

def test_picture_replaces_the_old_one(tree):
    folder, out = tree
    picture.picture(folder / "gds/lp_gm.gds", out / "lp_gm.png")
    assert (out / "lp_gm.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert len(list(out.iterdir())) == 3


def test_picture_too_large_keeps_the_old_one(tree):
    folder, out = tree
    with pytest.raises(picture.PictureError, match="over 100"):
        picture.picture(folder / "gds/lp_gm.gds", out / "lp_gm.png", 100)
    untouched(out)


# EVERY PICTURE

def test_command_line_draws_every_picture(tree, monkeypatch, capsys):
    _, out = tree
    assert run(monkeypatch, "--out", out) == 0
    assert capsys.readouterr().out.splitlines() == [str(out / f"{name}.png") for name in (*NAMES, "lowpass")]
    assert all(path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n" for path in out.iterdir())
    assert len(list(out.iterdir())) == 3


def test_missing_block_writes_nothing(tree, monkeypatch, capsys):
    folder, out = tree
    (folder / "block.gds").unlink()
    assert "block.gds" in failure(capsys, run(monkeypatch, "--out", out))
    untouched(out)


def test_missing_part_writes_nothing(tree, monkeypatch, capsys):
    folder, out = tree
    (folder / "gds/lp_bias.gds").unlink()
    assert "lp_bias.gds" in failure(capsys, run(monkeypatch, "--out", out))
    untouched(out)


def test_empty_block_writes_nothing(tree, monkeypatch, capsys):
    folder, out = tree
    empty = kdb.Layout()
    empty.create_cell("lowpass")
    empty.write(str(folder / "block.gds"))
    assert "empty" in failure(capsys, run(monkeypatch, "--out", out))
    untouched(out)


def test_garbled_block_writes_nothing(tree, monkeypatch, capsys):
    folder, out = tree
    (folder / "block.gds").write_bytes(b"not a layout\n")
    assert "block.gds" in failure(capsys, run(monkeypatch, "--out", out))
    untouched(out)


def test_missing_layer_properties_write_nothing(tree, monkeypatch, capsys):
    folder, out = tree
    monkeypatch.setenv("PDK_ROOT", str(folder / "nokit"))
    assert "layer properties" in failure(capsys, run(monkeypatch, "--out", out))
    untouched(out)


def test_picture_too_large_writes_nothing(tree, monkeypatch, capsys):
    _, out = tree
    monkeypatch.setattr(picture, "LARGEST_BLOCK", 100)
    assert "lowpass.png" in failure(capsys, run(monkeypatch, "--out", out))
    untouched(out)


@pytest.mark.parametrize("beneath", ["file/pictures", "file"])
def test_out_beneath_a_file_fails_in_one_line(tree, monkeypatch, capsys, beneath):
    folder, _ = tree
    (folder / "file").write_text("")
    assert "file" in failure(capsys, run(monkeypatch, "--out", folder / beneath))
    assert (folder / "file").read_text() == ""


def test_out_beneath_a_file_fails_in_one_line_on_the_command_line(tmp_path):
    (tmp_path / "file").write_text("")
    result = subprocess.run([sys.executable, str(SCRIPT), "--out", str(tmp_path / "file/pictures")], cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 1 and len(result.stderr.splitlines()) == 1, result.stderr
    assert result.stderr.startswith("picture: ")
