"""xschem symbols (kotprim symbol) and the example schematic designs/lowpass/xschem/lowpass_bench.sch.

The checks here read the SPICE views and the .sym files on their own, without kotprim.symbol's parser, and every
check that cannot read its input or cannot run its tool fails.
"""
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from kotprim import cli, symbol
from simulate import MODELS, ROOT, figures, ngspice

CASES = sorted((ROOT / "tests/cases").glob("*.toml"))
SYMBOLS = ROOT / "symbols"
LOWPASS = ROOT / "build/spice/lowpass.spice"
XSCHEM_FOLDER = ROOT / "designs/lowpass/xschem"
EXAMPLE = XSCHEM_FOLDER / "lowpass_bench.sch"
RCFILE = XSCHEM_FOLDER / "xschemrc"
BENCH = ROOT / "benches/ac.sp"
GROUND = {"vss": "0"}          # the port of lowpass that the example, like benches/ac.sp, ties to node 0
NODE = re.compile(r"[A-Za-z0-9_]+\Z")
F3DB_TOLERANCE = 0.01          # relative, f3db of the example against the bench's
TOLERANCE = {"idd_ua": 0.01, "zin100k_kohm": 0.01}   # relative
DB_TOLERANCE = 0.05            # dB, the gains and the attenuation
F3DB_WINDOW = (0.7, 1.4)       # MHz, row f3db of signoff/lowpass.limits.toml
MOST_SUPPLY = 50               # uA, row supply of signoff/lowpass.limits.toml


class XschemError(RuntimeError):
    pass


# CHECKS

def require(path: Path) -> Path:
    assert path.is_file(), f"{path} is missing; make lowpass writes build/spice/lowpass.spice"
    return path


def subckt_ports(text: str, name: str) -> list[str]:
    """The ports of the one .subckt line of name, read with no continuation lines and no parameters."""
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines)
             if line.split()[:1] and line.split()[0].lower() == ".subckt" and line.split()[1:2]
             and line.split()[1].lower() == name.lower()]
    assert len(found) == 1, f".subckt {name} is defined {len(found)} times"
    index = found[0]
    following = lines[index + 1] if index + 1 < len(lines) else ""
    assert not following.lstrip().startswith("+"), f".subckt {name} goes on with a + line, which this check does " \
                                                    f"not read"
    ports = lines[index].split()[2:]
    assert ports, f".subckt {name} has no ports"
    for port in ports:
        assert NODE.match(port), f".subckt {name}: unreadable port {port!r}"
    return ports


def pins(text: str) -> list[str]:
    """The pins of a .sym file in the order of their boxes, which is the order of an instance's nodes."""
    assert text.startswith("v {xschem version="), "not an xschem file"
    found = []
    for line in text.splitlines():
        if line.startswith("B 5 "):
            match = re.fullmatch(r"B 5 (?:-?[\d.]+ ){4}\{name=(\w+) dir=(in|out|inout)\}", line)
            assert match, f"unreadable pin line {line!r}"
            found.append(match.group(1))
    assert found, "no pins"
    return found


def assert_pins_match(symbol_text: str, subckt_text: str, subckt: str):
    found, ports = pins(symbol_text), subckt_ports(subckt_text, subckt)
    assert found == ports, f"pins {found} against the ports {ports} of .subckt {subckt}"


def instance(netlist: str, subckt: str) -> tuple[str, list[str]]:
    """The name and nodes of the one instance line of subckt in an xschem netlist."""
    assert "IS MISSING" not in netlist, "xschem left out an instance whose symbol is missing"
    found = [line.split() for line in netlist.splitlines()
             if line[:1].lower() == "x" and line.split()[-1].lower() == subckt.lower()]
    assert len(found) == 1, f"{len(found)} instance lines of {subckt}"
    name, *nodes, _ = found[0]
    assert nodes, f"instance {name} of {subckt} has no nodes"
    return name, nodes


def assert_instance_matches(netlist: str, subckt_text: str, subckt: str = "lowpass"):
    _, nodes = instance(netlist, subckt)
    ports = subckt_ports(subckt_text, subckt)
    assert nodes == [GROUND.get(port, port) for port in ports], f"nodes {nodes} against ports {ports}"


def within(measured: float, expected: float, tolerance: float) -> bool:
    return math.isfinite(measured) and math.isfinite(expected) and \
        abs(measured - expected) <= tolerance * abs(expected)


def run_xschem(schematic: Path, rcfile: Path, out: Path, home: Path, path: str | None = None) -> str:
    """The SPICE netlist that xschem writes for a schematic in batch mode, with HOME set to home."""
    search = os.environ.get("PATH", "") if path is None else path
    executable = shutil.which("xschem", path=search)
    if executable is None:
        raise XschemError(f"xschem is not on PATH ({search!r}); the example schematic cannot be netlisted")
    out.mkdir(parents=True, exist_ok=True)
    home.mkdir(parents=True, exist_ok=True)
    netlist = out / f"{schematic.stem}.spice"
    netlist.unlink(missing_ok=True)      # so that no earlier netlist stands in for one that xschem did not write
    environment = {**os.environ, "HOME": str(home), "PATH": search}
    try:
        run = subprocess.run([executable, "-q", "-x", "-n", "-s", "-r", "--rcfile", str(rcfile), "-o", str(out),
                              str(schematic)], env=environment, stdin=subprocess.DEVNULL, capture_output=True,
                             text=True, timeout=120)
    except subprocess.TimeoutExpired:
        raise XschemError(f"xschem did not netlist {schematic} within 120 s") from None
    errors = [line for line in run.stderr.splitlines() if "Symbol not found" in line or line.startswith("Error")]
    if run.returncode != 0 or errors:
        raise XschemError(f"xschem exited {run.returncode} on {schematic}: "
                          f"{' | '.join(errors or run.stderr.strip().splitlines()[-3:])}")
    if not netlist.is_file():
        raise XschemError(f"xschem wrote no {netlist}")
    text = netlist.read_text()
    if "IS MISSING" in text:
        raise XschemError(f"{netlist}: an instance's symbol is missing")
    return text


def save_with_xschem(pairs: list[tuple[Path, Path]], folder: Path, rcfile: Path = RCFILE):
    """xschem loads each symbol and saves it under its target, in one batch run with HOME under folder."""
    executable = shutil.which("xschem")
    if executable is None:
        raise XschemError("xschem is not on PATH; the symbols cannot be read back")
    (folder / "home").mkdir(exist_ok=True)
    for _, target in pairs:
        target.unlink(missing_ok=True)
    script = folder / "save.tcl"
    script.write_text("".join(f"xschem load {{{source}}}\nxschem saveas {{{target}}} symbol\n"
                              for source, target in pairs))
    run = subprocess.run([executable, "-q", "-x", "-r", "--rcfile", str(rcfile), "--script", str(script)],
                         env={**os.environ, "HOME": str(folder / "home")}, stdin=subprocess.DEVNULL,
                         capture_output=True, text=True, timeout=120)
    if run.returncode != 0:
        raise XschemError(f"xschem exited {run.returncode} saving the symbols: {run.stderr.strip()[-500:]}")


def elements(text: str, title: bool = True) -> list[str]:
    """The element lines of a netlist or of a deck's circuit, before .control; comments, dot lines and, in a deck,
    the title line left out."""
    found = []
    for line in text.splitlines()[1 if title else 0:]:
        stripped = line.strip()
        if stripped.lower().startswith(".control"):
            break
        if not stripped or stripped.startswith("*") or stripped.startswith("."):
            continue
        assert not stripped.startswith("+"), f"a + line, which this check does not read: {stripped!r}"
        found.append(stripped)
    return found


def example_deck(netlist: str, lowpass: Path) -> str:
    """benches/ac.sp with its elements replaced by the example's, at tt and 27 C with the kit's models.

    The bench's own .nodeset, .options and control section then measure the example, which must hold an element
    of each name that the bench has, and no other.
    """
    assert netlist.rstrip().endswith(".end"), "the netlist does not end with .end"
    lines = BENCH.read_text().splitlines()
    theirs, ours = elements(BENCH.read_text()), elements(netlist, title=False)
    names = sorted(line.split()[0].lower() for line in theirs)
    assert ours, "the example's netlist holds no elements"
    assert sorted(line.split()[0].lower() for line in ours) == names, \
        f"the example's elements {sorted(line.split()[0] for line in ours)} are not the bench's {names}"
    body, placed = [], False
    for line in lines[1:]:
        if line.strip() in theirs:
            if not placed:
                body += ours
                placed = True
            continue
        body.append(line)
    return "\n".join(header(lines[0], lowpass) + body) + "\n"


def bench_deck(lowpass: Path) -> str:
    lines = BENCH.read_text().splitlines()
    return "\n".join(header(lines[0], lowpass) + lines[1:]) + "\n"


def header(title: str, lowpass: Path) -> list[str]:
    return [title, f".lib {MODELS} tt", ".temp 27", ".param vdd=1.8", f".include {lowpass}"]


def printed(text: str) -> dict[str, list[float]]:
    names = ("idd_ua", "gain_db", "f3db_mhz", "atten10m_db", "zin100k_kohm")
    return {name: figures(text, name) for name in names}


def assert_figures_agree(example: dict, bench: dict):
    assert example.keys() == bench.keys()
    for name, values in bench.items():
        assert len(example[name]) == len(values), f"{name}: {example[name]} against {values}"
        for got, want in zip(example[name], values):
            if name == "f3db_mhz":
                assert within(got, want, F3DB_TOLERANCE), f"f3db {got} MHz against the bench's {want} MHz"
            elif name in TOLERANCE:
                assert within(got, want, TOLERANCE[name]), f"{name}: {got} against the bench's {want}"
            else:
                assert abs(got - want) <= DB_TOLERANCE, f"{name}: {got} dB against the bench's {want} dB"


def assert_in_specification(figures: dict[str, list[float]]):
    """f3db and the supply current inside the rows f3db and supply of signoff/lowpass.limits.toml, so that two runs
    that agree are also two runs of a working block."""
    [f3db], [idd] = figures["f3db_mhz"], figures["idd_ua"]
    assert F3DB_WINDOW[0] <= f3db <= F3DB_WINDOW[1], f"f3db {f3db} MHz outside {F3DB_WINDOW}"
    assert 0 < idd <= MOST_SUPPLY, f"supply current {idd} uA outside 0 to {MOST_SUPPLY} uA"


def written(folder: Path) -> list[str]:
    return sorted(path.relative_to(folder).as_posix() for path in folder.rglob("*") if path.is_file())


def generate(out: Path) -> Path:
    """Every symbol as the recipe of make symbols writes it, from the project's folder, under out/symbols."""
    cases = [path.relative_to(ROOT).as_posix() for path in CASES]
    here = Path.cwd()
    os.chdir(ROOT)
    try:
        status = cli.main(["symbol", *cases, "--subckt", "build/spice/lowpass.spice", "--name", "lowpass",
                           "--out", str(out)])
    finally:
        os.chdir(here)
    assert status == 0
    return out / "symbols"


# EVERY CASE

@pytest.mark.parametrize("case", CASES, ids=lambda path: path.stem)
def test_case_symbol_has_the_pins_of_its_subckt_line(tmp_path, case):
    views = cli.build([case], tmp_path / "views")
    [spice] = [path for path in views if path.suffix == ".spice"]
    [path] = symbol.write([case], None, None, tmp_path / "out")
    assert path == tmp_path / "out/symbols" / f"{spice.stem}.sym"
    assert_pins_match(path.read_text(), spice.read_text(), spice.stem)


def test_lowpass_symbol_has_the_pins_of_its_subckt_line(tmp_path):
    [path] = symbol.write([], require(LOWPASS), "lowpass", tmp_path)
    assert_pins_match(path.read_text(), LOWPASS.read_text(), "lowpass")
    assert pins(path.read_text()) == ["inp", "inn", "outp", "outn", "vdd", "vss"]


def test_symbol_properties(tmp_path):
    [path] = symbol.write([ROOT / "tests/cases/mirror_n4.toml"], None, None, tmp_path)
    text = path.read_text()
    assert "K {type=subcircuit\n" in text
    assert '\nformat="@name @pinlist @symname"\n' in text
    assert '\ntemplate="name=x1"\n' in text
    assert "written by kotprim symbol from tests/cases/mirror_n4.toml" in text.replace(str(ROOT) + "/", "")
    assert "do not edit" in text


# THE COMMITTED SYMBOLS

def test_committed_symbols_equal_the_generator(tmp_path):
    require(LOWPASS)
    fresh = generate(tmp_path)
    expected = sorted([f"{path.stem}.sym" for path in CASES] + ["lowpass.sym"])
    assert written(fresh) == expected
    assert written(SYMBOLS) == expected, "symbols/ holds other files than make symbols writes"
    stale = [name for name in expected if (SYMBOLS / name).read_bytes() != (fresh / name).read_bytes()]
    assert not stale, f"symbols/ differs from kotprim symbol in {stale}; run make symbols"


def test_committed_symbols_say_they_are_generated():
    paths = sorted(SYMBOLS.glob("*.sym"))
    assert len(paths) == len(CASES) + 1
    for path in paths:
        header = path.read_text().split("\n}\n", 1)[0]
        assert "written by kotprim symbol from" in header and "do not edit" in header, path.name


def test_xschem_saves_the_symbols_as_written(tmp_path):
    """xschem reads every committed symbol and saves it back byte for byte, the comment in the v { } record too."""
    pairs = [(path, tmp_path / "saved" / path.name) for path in sorted(SYMBOLS.glob("*.sym"))]
    assert pairs
    (tmp_path / "saved").mkdir()
    save_with_xschem(pairs, tmp_path)
    changed = [source.name for source, target in pairs
               if not target.is_file() or target.read_bytes() != source.read_bytes()]
    assert not changed


def test_xschem_drops_a_comment_outside_the_header(tmp_path):
    """A * line outside a record does not survive xschem's save, which is why the comment is in v { }."""
    source = tmp_path / "noted.sym"
    source.write_text((SYMBOLS / "ring_p.sym").read_text() + "* a loose comment\n")
    save_with_xschem([(source, tmp_path / "saved.sym")], tmp_path)
    saved = (tmp_path / "saved.sym").read_text()
    assert "a loose comment" not in saved
    assert saved == (SYMBOLS / "ring_p.sym").read_text()


# THE EXAMPLE SCHEMATIC

@pytest.fixture(scope="module")
def example_netlist(tmp_path_factory):
    folder = tmp_path_factory.mktemp("xschem")
    return run_xschem(EXAMPLE, RCFILE, folder / "out", folder / "home")


def test_example_instance_reads_like_the_subckt_line(example_netlist):
    name, nodes = instance(example_netlist, "lowpass")
    assert name == "xdut"
    assert_instance_matches(example_netlist, require(LOWPASS).read_text())
    assert nodes == ["inp", "inn", "outp", "outn", "vdd", "0"]


def test_example_netlists_from_a_copy_of_the_project(tmp_path):
    """The rc file finds symbols/ from its own place, in a copy of the two folders elsewhere, with an empty HOME."""
    copy = tmp_path / "clone"
    shutil.copytree(SYMBOLS, copy / "symbols")
    shutil.copytree(XSCHEM_FOLDER, copy / "designs/lowpass/xschem")
    netlist = run_xschem(copy / "designs/lowpass/xschem/lowpass_bench.sch", copy / "designs/lowpass/xschem/xschemrc",
                         tmp_path / "out", tmp_path / "home")
    assert_instance_matches(netlist, require(LOWPASS).read_text())
    assert str(ROOT) not in netlist


def test_example_simulates_like_the_bench(tmp_path, example_netlist):
    """The netlisted example, measured by the bench's own op and ac, prints the bench's figures at tt and 27 C."""
    lowpass = require(LOWPASS)
    for folder in ("example", "bench"):
        (tmp_path / folder).mkdir()
    example = ngspice(tmp_path / "example", example_deck(example_netlist, lowpass))
    bench = ngspice(tmp_path / "bench", bench_deck(lowpass))
    ours, theirs = printed(example), printed(bench)
    assert_figures_agree(ours, theirs)
    assert_in_specification(ours)


# BAD INPUTS OF THE CHECKS

def test_missing_lowpass_netlist_fails(tmp_path):
    with pytest.raises(AssertionError, match="make lowpass"):
        require(tmp_path / "lowpass.spice")


def test_symbol_with_a_missing_pin_fails():
    text = (SYMBOLS / "lowpass.sym").read_text()
    assert_pins_match(text, require(LOWPASS).read_text(), "lowpass")
    dropped = "".join(line for line in text.splitlines(keepends=True) if "{name=vdd " not in line)
    assert dropped != text
    with pytest.raises(AssertionError, match="against the ports"):
        assert_pins_match(dropped, LOWPASS.read_text(), "lowpass")


def test_symbol_with_an_extra_pin_fails():
    text = (SYMBOLS / "ring_p.sym").read_text()
    assert_pins_match(text, ".subckt ring_p b\n", "ring_p")
    extra = text.replace("{name=b dir=inout}\n", "{name=b dir=inout}\nB 5 57.5 -2.5 62.5 2.5 {name=c dir=inout}\n")
    with pytest.raises(AssertionError, match="against the ports"):
        assert_pins_match(extra, ".subckt ring_p b\n", "ring_p")


def test_symbol_with_its_pins_swapped_fails():
    text = (SYMBOLS / "mirror_n4.sym").read_text()
    first, second = "{name=in dir=inout}", "{name=out dir=inout}"
    swapped = text.replace(first, "@").replace(second, first).replace("@", second)
    with pytest.raises(AssertionError, match="against the ports"):
        assert_pins_match(swapped, ".subckt mirror_n4 in out s b\n", "mirror_n4")


@pytest.mark.parametrize("line", ["B 5 -62.5 -2.5 -57.5 2.5 {dir=inout}", "B 5 -62.5 -2.5 {name=inp dir=inout}",
                                  "B 5 -62.5 -2.5 -57.5 2.5 {name=inp dir=sideways}"])
def test_garbled_pin_line_fails(line):
    text = (SYMBOLS / "lowpass.sym").read_text().replace("B 5 -62.5 -2.5 -57.5 2.5 {name=inp dir=inout}", line)
    with pytest.raises(AssertionError, match="unreadable pin line"):
        pins(text)


@pytest.mark.parametrize("text", ["", "K {type=subcircuit}\n", "v {xschem version=3.4.7 file_version=1.2}\n"])
def test_file_without_pins_fails(text):
    with pytest.raises(AssertionError):
        pins(text)


@pytest.mark.parametrize("text, message", [
    (".subckt lowpass inp inn outp outn vdd vss\n.subckt lowpass a b\n", "2 times"),
    (".subckt highpass a b\n", "0 times"),
    (".subckt lowpass\n", "no ports"),
    (".subckt lowpass inp inn\n+ outp outn vdd vss\n", r"\+ line"),
    (".subckt lowpass inp inn{ outp\n", "unreadable port"),
])
def test_unreadable_subckt_line_fails(text, message):
    with pytest.raises(AssertionError, match=message):
        subckt_ports(text, "lowpass")


NETLIST = "** sch_path: x.sch\nxdut inp inn outp outn vdd 0 lowpass\nvsupply vdd 0 1.8\n.end\n"
SUBCKT = ".subckt lowpass inp inn outp outn vdd vss\n.ends\n"


def test_instance_line_matches():
    assert_instance_matches(NETLIST, SUBCKT)


@pytest.mark.parametrize("nodes", ["inp inn outp outn vdd", "inp inn outp outn vdd 0 vss", "inn inp outp outn vdd 0",
                                   "inp inn outp outn vdd vss"])
def test_instance_line_off_by_a_node_fails(nodes):
    with pytest.raises(AssertionError, match="against ports"):
        assert_instance_matches(NETLIST.replace("inp inn outp outn vdd 0", nodes), SUBCKT)


@pytest.mark.parametrize("netlist, message", [
    (NETLIST.replace("lowpass", "highpass"), "0 instance lines"),
    (NETLIST + "xtwo inp inn outp outn vdd 0 lowpass\n", "2 instance lines"),
    ("*  xdut -  lowpass  IS MISSING !!!!\n.end\n", "symbol is missing"),
    ("xdut lowpass\n", "no nodes"),
])
def test_netlist_without_one_lowpass_fails(netlist, message):
    with pytest.raises(AssertionError, match=message):
        instance(netlist, "lowpass")


def test_within_one_percent():
    assert within(1.0099, 1.0, F3DB_TOLERANCE)
    assert within(0.9901, 1.0, F3DB_TOLERANCE)
    assert not within(1.0101, 1.0, F3DB_TOLERANCE)
    assert not within(0.9899, 1.0, F3DB_TOLERANCE)
    assert not within(math.nan, 1.0, F3DB_TOLERANCE)
    assert not within(1.0, math.inf, F3DB_TOLERANCE)


def test_figures_just_past_their_tolerance_fail():
    bench = {"idd_ua": [33.9], "gain_db": [-0.22], "f3db_mhz": [1.05], "atten10m_db": [38.9], "zin100k_kohm": [2.37]}
    assert_figures_agree({name: [value * 1.0099 if name == "f3db_mhz" else value for value in values]
                          for name, values in bench.items()}, bench)
    faults = [
        {"f3db_mhz": [1.05 * 1.0101]},
        {"idd_ua": [33.9 * 1.0101]},
        {"gain_db": [-0.22 - 0.051]},
        {"atten10m_db": [38.9 + 0.051]},
        {"zin100k_kohm": [2.37 * 0.9899]},
        {"gain_db": []},
    ]
    for fault in faults:
        with pytest.raises(AssertionError):
            assert_figures_agree({**bench, **fault}, bench)


def test_example_deck_needs_the_bench_elements():
    netlist = "** sch_path: x.sch\nxdut inp inn outp outn vdd 0 lowpass\nvsupply vdd 0 1.8\n.end\n"
    with pytest.raises(AssertionError, match="are not the bench's"):
        example_deck(netlist, LOWPASS)
    with pytest.raises(AssertionError, match=".end"):
        example_deck(netlist.replace(".end\n", ""), LOWPASS)
    with pytest.raises(AssertionError, match="no elements"):
        example_deck("** nothing\n.end\n", LOWPASS)


@pytest.mark.parametrize("f3db, idd", [(0.6999, 33.9), (1.4001, 33.9), (1.05, 50.001), (1.05, 0.0),
                                       (math.nan, 33.9)])
def test_figures_outside_the_specification_fail(f3db, idd):
    assert_in_specification({"f3db_mhz": [0.7], "idd_ua": [50]})
    assert_in_specification({"f3db_mhz": [1.4], "idd_ua": [33.9]})
    with pytest.raises(AssertionError):
        assert_in_specification({"f3db_mhz": [f3db], "idd_ua": [idd]})


def test_figures_printed_twice_fail():
    with pytest.raises(ValueError):
        assert_in_specification({"f3db_mhz": [1.0, 1.1], "idd_ua": [33.9]})


def test_continuation_line_in_the_elements_fails():
    with pytest.raises(AssertionError, match=r"a \+ line"):
        elements("title\nvsupply vdd 0\n+ 1.8\n.end\n")
    assert elements("xdut a b lowpass\n.end\n", title=False) == ["xdut a b lowpass"]
    assert elements("xdut a b lowpass\n.end\n") == []


def test_missing_ngspice_figure_fails():
    with pytest.raises(AssertionError, match="no f3db_mhz printed"):
        printed("idd_ua = 33.9\ngain_db = -0.2\natten10m_db = 38\nzin100k_kohm = 2.3\nf3db_mhz = \n")


# BAD INPUTS OF XSCHEM

def test_xschem_missing_from_path_raises(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    with pytest.raises(XschemError, match="xschem is not on PATH"):
        run_xschem(EXAMPLE, RCFILE, tmp_path / "out", tmp_path / "home", path=str(empty))


def test_saving_without_xschem_raises(tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(XschemError, match="xschem is not on PATH"):
        save_with_xschem([(SYMBOLS / "ring_p.sym", tmp_path / "saved.sym")], tmp_path)


def test_saving_with_a_missing_rc_file_raises(tmp_path):
    with pytest.raises(XschemError, match="exited 1"):
        save_with_xschem([(SYMBOLS / "ring_p.sym", tmp_path / "saved.sym")], tmp_path, tmp_path / "absent_rc")
    assert not (tmp_path / "saved.sym").exists()


def test_missing_symbol_raises(tmp_path):
    """Without symbols/lowpass.sym xschem exits 10 and names the symbol, and the netlist is refused."""
    copy = tmp_path / "clone"
    shutil.copytree(SYMBOLS, copy / "symbols")
    shutil.copytree(XSCHEM_FOLDER, copy / "designs/lowpass/xschem")
    (copy / "symbols/lowpass.sym").unlink()
    with pytest.raises(XschemError, match="Symbol not found: lowpass.sym"):
        run_xschem(copy / "designs/lowpass/xschem/lowpass_bench.sch", copy / "designs/lowpass/xschem/xschemrc",
                   tmp_path / "out", tmp_path / "home")


def test_missing_schematic_or_rc_file_raises(tmp_path):
    with pytest.raises(XschemError, match="exited 1"):
        run_xschem(tmp_path / "absent.sch", RCFILE, tmp_path / "out", tmp_path / "home")
    with pytest.raises(XschemError, match="exited 1"):
        run_xschem(EXAMPLE, tmp_path / "absent_rc", tmp_path / "out", tmp_path / "home")


def test_symbol_with_a_missing_pin_changes_the_instance(tmp_path):
    """A lowpass symbol without its vdd pin netlists, and the instance line then fails the check."""
    copy = tmp_path / "clone"
    shutil.copytree(SYMBOLS, copy / "symbols")
    shutil.copytree(XSCHEM_FOLDER, copy / "designs/lowpass/xschem")
    path = copy / "symbols/lowpass.sym"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True) if "{name=vdd " not in line))
    netlist = run_xschem(copy / "designs/lowpass/xschem/lowpass_bench.sch", copy / "designs/lowpass/xschem/xschemrc",
                         tmp_path / "out", tmp_path / "home")
    assert instance(netlist, "lowpass")[1] == ["inp", "inn", "outp", "outn", "0"]
    with pytest.raises(AssertionError, match="against ports"):
        assert_instance_matches(netlist, require(LOWPASS).read_text())


# THE COMMAND

def one_error(capsys) -> str:
    [line] = capsys.readouterr().err.splitlines()
    assert line.startswith("kotprim: ")
    return line


@pytest.mark.parametrize("text, message", [
    ("* no subcircuits\n", "no .subckt lowpass (it defines no subcircuit)"),
    (".subckt other a b\n.ends\n", "no .subckt lowpass (it defines other)"),
    (".subckt lowpass a b\n.ends\n.SUBCKT LOWPASS c d\n.ends\n", "defined 2 times, on lines 1, 3"),
    (".subckt lowpass\n.ends\n", "has no ports"),
    (".subckt\n.ends\n", "names no subcircuit"),
    (".subckt lowpass a b[0:1] c\n.ends\n", "port 'b[0:1]' is not letters"),
    (".subckt lowpass a {b}\n.ends\n", "port '{b}' is not letters"),
    (".subckt lowpass a b w=1 c\n.ends\n", "'c' after the ports is no name=value parameter"),
    (".subckt lowpass a b params:\n.ends\n", "'params:' after the ports"),
    (".subckt lowpass a b a\n.ends\n", "port 'a' is listed twice"),
    (".subckt low-pass a b\n.ends\n", "no .subckt lowpass"),
    ("+ a b\n.subckt lowpass a b\n", "a + continuation with no statement before it"),
])
def test_bad_netlist(tmp_path, capsys, text, message):
    netlist = tmp_path / "bad.spice"
    netlist.write_text(text)
    out = tmp_path / "out"
    assert cli.main(["symbol", "--subckt", str(netlist), "--name", "lowpass", "--out", str(out)]) == 1
    line = one_error(capsys)
    assert str(netlist) in line
    assert message in line
    assert not out.exists()


@pytest.mark.parametrize("text, ports", [
    (".subckt lowpass inp inn\n* a comment\n+ outp outn\n+ vdd vss\n.ends\n", ["inp", "inn", "outp", "outn", "vdd",
                                                                           "vss"]),
    (".SUBCKT LowPass a b params: w=1 l=2\n.ends\n", ["a", "b"]),
    (".subckt lowpass a b w=1\n.ends\n", ["a", "b"]),
    (".subckt lowpass_core x y\n.ends\n.subckt lowpass a\n.ends\n", ["a"]),
])
def test_readable_netlist(tmp_path, text, ports):
    netlist = tmp_path / "good.spice"
    netlist.write_text(text)
    [path] = symbol.write([], netlist, "lowpass", tmp_path / "out")
    assert pins(path.read_text()) == ports


def test_missing_netlist(tmp_path, capsys):
    assert cli.main(["symbol", "--subckt", str(tmp_path / "absent.spice"), "--name", "lowpass", "--out",
                     str(tmp_path / "out")]) == 1
    assert "no such netlist" in one_error(capsys)


def test_netlist_that_is_a_folder(tmp_path, capsys):
    (tmp_path / "lowpass.spice").mkdir()
    assert cli.main(["symbol", "--subckt", str(tmp_path / "lowpass.spice"), "--name", "lowpass", "--out",
                     str(tmp_path / "out")]) == 1
    assert one_error(capsys) == f"kotprim: {tmp_path / 'lowpass.spice'}: is a folder, not a netlist"
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("arguments, message", [
    ([], "give case files, or --subckt NETLIST --name SUBCIRCUIT"),
    (["--subckt", "build/spice/lowpass.spice"], "--subckt and --name go together"),
    (["--name", "lowpass"], "--subckt and --name go together"),
])
def test_incomplete_command(tmp_path, capsys, arguments, message):
    assert cli.main(["symbol", *arguments, "--out", str(tmp_path / "out")]) == 1
    assert message in one_error(capsys)
    assert not (tmp_path / "out").exists()


def test_bad_case_writes_nothing(tmp_path, capsys):
    bad = tmp_path / "bad.toml"
    bad.write_text('kit = "nokit"\nprimitive = "guardring"\n[params]\nw = 4.0\nh = 3.0\n')
    out = tmp_path / "out"
    assert cli.main(["symbol", str(ROOT / "tests/cases/ring_p.toml"), str(bad), "--out", str(out)]) == 1
    line = one_error(capsys)
    assert str(bad) in line and "kit = 'nokit'" in line
    assert not out.exists()


def test_missing_case_writes_nothing(tmp_path, capsys):
    out = tmp_path / "out"
    assert cli.main(["symbol", str(tmp_path / "absent.toml"), "--out", str(out)]) == 1
    assert "no such case file" in one_error(capsys)
    assert not out.exists()


def test_name_taken_twice_writes_nothing(tmp_path, capsys):
    netlist = tmp_path / "ring.spice"
    netlist.write_text(".subckt ring_p b\n.ends\n")
    out = tmp_path / "out"
    assert cli.main(["symbol", str(ROOT / "tests/cases/ring_p.toml"), "--subckt", str(netlist), "--name", "ring_p",
                     "--out", str(out)]) == 1
    assert "name 'ring_p' is taken" in one_error(capsys)
    assert not out.exists()


def test_bad_netlist_after_good_cases_leaves_earlier_symbols(tmp_path, capsys):
    out = tmp_path / "out"
    assert cli.main(["symbol", str(ROOT / "tests/cases/ring_p.toml"), "--out", str(out)]) == 0
    before = (out / "symbols/ring_p.sym").read_bytes()
    netlist = tmp_path / "bad.spice"
    netlist.write_text(".subckt lowpass a a\n")
    assert cli.main(["symbol", str(ROOT / "tests/cases/ring_p.toml"), "--subckt", str(netlist), "--name", "lowpass",
                     "--out", str(out)]) == 1
    capsys.readouterr()
    assert written(out) == ["symbols/ring_p.sym"]
    assert (out / "symbols/ring_p.sym").read_bytes() == before


def test_command_prints_the_symbols(tmp_path, capsys):
    out = tmp_path / "out"
    assert cli.main(["symbol", str(ROOT / "tests/cases/ring_p.toml"), str(ROOT / "tests/cases/mirror_n4.toml"),
                     "--out", str(out)]) == 0
    captured = capsys.readouterr()
    assert captured.out.splitlines() == [str(out / "symbols/ring_p.sym"), str(out / "symbols/mirror_n4.sym")]
    assert captured.err == ""


# SIDES OF THE PINS

@pytest.mark.parametrize("ports, left", [
    (["inp", "inn", "outp", "outn", "vdd", "vss"], 2),
    (["vdd", "vss", "inp", "inn", "outp", "outn"], 2),
    (["a_top", "a_bot", "b_top", "b_bot", "dummy"], 2),
    (["dummy", "a_top", "a_bot", "b_top", "b_bot"], 3),
    (["p_1", "p_2", "n_1", "n_2", "b"], 2),
    (["d", "g", "s", "b"], 2),
    (["b"], 1),
])
def test_pairs_stay_on_one_side(ports, left):
    assert symbol.split(ports) == left
