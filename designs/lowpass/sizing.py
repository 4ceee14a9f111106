"""Sizing of lowpass from the operating point of its schematic.

python3 designs/lowpass/sizing.py --netlist FILE writes the schematic netlist; without it, it sizes the block.
"""
import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "build/spice/lowpass.spice"
CELLS = ROOT / "designs/lowpass/cells"

F3DB = math.sqrt(0.7e6 * 1.4e6)   # Hz, the geometric centre of the specification's window
# The unit is sized so that the extracted netlist sits on F3DB. The schematic, without the wiring, then reads this
# much higher (sizing.py --extracted at the committed unit, doc/lowpass_design.md).
SCHEMATIC_F3DB = 1.0543e6
Q = 1 / math.sqrt(2)         # maximally flat
MIM = 2e-15                  # F/um2 over (w + 0.15 um) by (l + 0.15 um), the kit's cap_mim_m3_1
MIM_GROWTH = 0.15            # um
C3_UNITS, C2_UNITS = 32, 16  # each a multiple of four, so both anti-parallel halves pair about the centre
GRID = 0.005
TRANSCONDUCTORS = ("gr", "g1", "g2", "go")
# The operating point starts from the block's own levels and steps the supplies where that fails, as in the benches.
NODESET = ".nodeset v(inp)=0.9 v(inn)=0.9 v(xdut.yp)=0.9 v(xdut.yn)=0.9 v(xdut.sm1)=0.9 v(xdut.sm2)=0.9"
OPTIONS = ".options gminsteps=0"
FINGERS = 4                  # fingers a side of lp_pair
MONTECARLO = ROOT / "designs/lowpass/montecarlo.toml"


class SizingError(RuntimeError):
    pass


def models() -> Path:
    """The kit's ngspice library under PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SizingError("PDK_ROOT is not set; it must name the folder that holds sky130A")
    path = Path(root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not path.is_file():
        raise SizingError(f"no kit library {path} under PDK_ROOT")
    return path


# SCHEMATIC

def write_netlist(out: Path) -> Path:
    """The block's kotprim cells, drawn under out's folder, followed by the block that instantiates them."""
    sys.path.insert(0, str(ROOT))
    from kotprim import views
    from kotprim.cli import CaseError, build

    if out.suffix != ".spice":
        raise SizingError(f"--netlist {out}: the schematic netlist must be a .spice file")
    if out.is_dir():
        raise SizingError(f"--netlist {out}: is a folder; give the .spice file to write")
    folder = out.parent / "lowpass_cells"
    cells = sorted(CELLS.glob("*.toml"))
    try:
        spice = [path for path in build(cells, folder) if path.suffix == ".spice"]
        text = ["* lowpass schematic, written by designs/lowpass/sizing.py from designs/lowpass"]
        text += [path.read_text() for path in sorted(spice)]
        text.append((ROOT / "designs/lowpass/lowpass.spice").read_text())
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text("\n".join(text))
    except CaseError as error:
        raise SizingError(str(error)) from None
    except views.Stopped as stop:
        raise SizingError(f"{stop}; the earlier cells in {folder} are as they were") from None
    except OSError as error:
        raise SizingError(f"cannot write {out} ({error.strerror or error})") from None
    return out


# OPERATING POINT

def op_deck(netlist: Path, corner: str = "tt", temp: float = 27, vdd: float = 1.8) -> str:
    probes = []
    for cell in TRANSCONDUCTORS:
        for side in "ab":
            for k in range(1, FINGERS + 1):
                probes.append(f"@m.xdut.x{cell}.xpair.x{side}{k}.msky130_fd_pr__nfet_01v8")
    lines = [
        "lowpass operating point for sizing",
        f".lib {models()} {corner}",
        f".temp {temp}",
        f".include {netlist.resolve()}",
        f"vsupply vdd 0 {vdd}",
        "iinp 0 inp dc 0 ac 0.5",
        "iinn 0 inn dc 0 ac -0.5",
        "voutp outp 0 0.9",
        "voutn outn 0 0.9",
        "xdut inp inn outp outn vdd 0 lowpass",
        NODESET,
        OPTIONS,
        ".control",
        "op",
        "let supply = -i(vsupply)",
        'echo "supply = $&supply"',
        "let input_cm = (v(inp) + v(inn)) / 2",
        'echo "input_cm = $&input_cm"',
    ]
    for probe in probes:
        lines.append(f'echo "gm {probe} = $&{probe}[gm]"')
        lines.append(f'echo "id {probe} = $&{probe}[id]"')
    lines += MODEL_LINES + [".endc", ".end"]
    return "\n".join(lines) + "\n"


# The Verilog-A model's inductor loss from |Zin| at 1 kHz, where the input is resistive, and its common-mode
# conductance from the input common mode with 0.5 uA into each input
MODEL_LINES = [
    "ac lin 1 1e3 1e3",
    "let zin_low = mag(v(inp) - v(inn))",
    'echo "zin_low = $&zin_low"',
    "alter iinp dc=0.5u",
    "alter iinn dc=0.5u",
    "op",
    "let loaded_cm = (v(inp) + v(inn)) / 2",
    'echo "loaded_cm = $&loaded_cm"',
]
CM_CURRENT = 0.5e-6          # A into each input for the common-mode conductance


def ngspice(deck: str) -> str:
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
        Path(folder, "deck.sp").write_text(deck)
        try:
            run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                 timeout=1800)
        except FileNotFoundError:
            raise SizingError("no ngspice on PATH") from None
        except subprocess.TimeoutExpired:
            raise SizingError("ngspice did not finish within 30 minutes") from None
    if run.returncode != 0:
        last = (run.stdout + run.stderr).strip().splitlines()[-3:]
        raise SizingError(f"ngspice failed: {' / '.join(last)}")
    return run.stdout


LINE = re.compile(r"^(gm|id) @m\.xdut\.x(\w+)\.xpair\.x([ab])(\d+)\.msky130_fd_pr__nfet_01v8 = (\S+)$", re.M)


def pair_gm(text: str) -> dict[str, float]:
    """gm of one side of each transconductor, the sum over its fingers of side a, in S."""
    values = {}
    for kind, cell, side, finger, value in LINE.findall(text):
        try:
            values[kind, cell, side, int(finger)] = float(value)
        except ValueError:
            raise SizingError(f"unreadable {kind} of x{cell}.x{side}{finger}: {value!r}") from None
    gms = {}
    for cell in TRANSCONDUCTORS:
        sides = []
        for side in "ab":
            fingers = [values.get(("gm", cell, side, k)) for k in range(1, FINGERS + 1)]
            if None in fingers:
                raise SizingError(f"no gm for every finger of side {side} of x{cell}")
            sides.append(sum(fingers))
        if min(sides) <= 0:
            raise SizingError(f"x{cell} has a side without gm: {sides}")
        gms[cell] = sum(sides) / 2
    return gms


def printed(text: str, name: str) -> float:
    found = re.findall(rf"^{name} = (\S+)$", text, re.M)
    if len(found) != 1:
        raise SizingError(f"{len(found)} values of {name} in the operating point")
    try:
        return float(found[0])
    except ValueError:
        raise SizingError(f"unreadable {name} {found[0]!r}") from None


def tail_current(text: str, cell: str) -> float:
    """Drain current of both sides of a transconductor, the sum over its fingers, in A."""
    total = 0.0
    for kind, found, side, finger, value in LINE.findall(text):
        if kind == "id" and found == cell:
            try:
                total += float(value)
            except ValueError:
                raise SizingError(f"unreadable id of x{cell}.x{side}{finger}: {value!r}") from None
    if total <= 0:
        raise SizingError(f"no drain current of x{cell}")
    return total


def model_defaults(text: str) -> dict[str, float]:
    """The defaults of the Verilog-A model (designs/lowpass/lowpass.va) from op_deck's run at tt and 27 C.

    The half circuit's inductor has a series loss r, in parallel with G = gm at the input, so |Zin| at 1 kHz,
    where the inductor's reactance is 26 ohm, is r / (1 + gm r).
    """
    gm = pair_gm(text)["gr"]
    zin_low = printed(text, "zin_low")
    if not 0 < gm * zin_low < 1:
        raise SizingError(f"|Zin| at 1 kHz of {zin_low:.4g} ohm is not below 1/gm")
    input_cm, loaded_cm = printed(text, "input_cm"), printed(text, "loaded_cm")
    if loaded_cm <= input_cm:
        raise SizingError(f"the input common mode did not rise with current into the inputs ({input_cm:.4g} V, "
                          f"{loaded_cm:.4g} V)")
    return {"f0": F3DB, "q": Q, "gm": gm, "isupply": printed(text, "supply"), "rloss": zin_low / (1 - gm * zin_low),
            "itail": tail_current(text, "go"), "vcm": input_cm, "gcm": CM_CURRENT / (loaded_cm - input_cm)}


# FILTER

def gyrator_gm(gms: dict[str, float]) -> float:
    return math.sqrt(gms["g1"] * gms["g2"])


def capacitors(gm: float, f0: float, q: float = Q) -> tuple[float, float]:
    """C3 and C2 in F for the half circuit 2 C2, gm, L = 2 C3 / gm^2: w0 = gm / (2 sqrt(C2 C3)), Q = sqrt(C2 / C3)."""
    w0 = 2 * math.pi * f0
    c3 = gm / (2 * q * w0)
    return c3, q * q * c3


def unit_side(c3: float, units: int = C3_UNITS) -> float:
    """Side in um of a square cap_mim_m3_1 unit that gives C3 over `units`, on the grid."""
    side = math.sqrt(c3 / units / MIM) - MIM_GROWTH
    return round(side / GRID) * GRID


def unit_capacitance(side: float) -> float:
    return MIM * (side + MIM_GROWTH) ** 2


def zin(f: float, gm: float, g: float, c2: float, c3: float) -> complex:
    """Single-side input impedance of the half circuit: (s/C) / (s^2 + s G/C + 1/(L C))."""
    s = 2j * math.pi * f
    c, l = 2 * c2, 2 * c3 / gm ** 2
    return (s / c) / (s * s + s * g / c + 1 / (l * c))


def f0_of(gm: float, c2: float, c3: float) -> float:
    return gm / (2 * math.sqrt(c2 * c3)) / (2 * math.pi)


def ac_deck(netlist: Path, title: str, control: list[str]) -> str:
    """The block at tt and 27 C with the ac bench's sources, and these lines in its control section."""
    return "\n".join([
        title,
        f".lib {models()} tt",
        ".temp 27",
        f".include {netlist.resolve()}",
        "vsupply vdd 0 1.8",
        "iinp 0 inp dc 0 ac 0.5",
        "iinn 0 inn dc 0 ac -0.5",
        "voutp outp 0 0.9",
        "voutn outn 0 0.9",
        "xdut inp inn outp outn vdd 0 lowpass",
        NODESET,
        OPTIONS,
        ".control",
        *control,
        ".endc",
        ".end",
    ]) + "\n"


def f3db_deck(netlist: Path) -> str:
    return ac_deck(netlist, "lowpass -3 dB frequency for sizing", [
        "ac dec 200 1e4 1e7",
        "let gain = db(i(voutp) - i(voutn))",
        "meas ac reference find gain at=1e5",
        "let corner = reference - 3",
        "meas ac f3db when gain=$&corner fall=1 from=1e5",
        'echo "f3db = $&f3db"',
    ])


def read_f3db(text: str) -> float:
    found = re.findall(r"^f3db = (\S+)$", text, re.M)
    if len(found) != 1:
        raise SizingError("no -3 dB frequency in the run")
    try:
        return float(found[0])
    except ValueError:
        raise SizingError(f"unreadable -3 dB frequency {found[0]!r}") from None


def f0_for(f3db_target: float, f3db_drawn: float, f0_drawn: float) -> float:
    """The formula's f0 that puts the schematic's f3db on the target.

    The devices add capacitance at the nodes beyond C2 and C3, so the schematic's f3db falls short of the formula's
    f0 by a ratio that one .ac of the drawn block measures; the capacitors are sized for the target over that ratio.
    """
    return f3db_target * f0_drawn / f3db_drawn


# MISMATCH BUDGET
# Every draw of the kit's mismatch model in the block is a source: the threshold of each MOS finger, the area
# capacitance of each MIM unit, and the body and the heads of each poly resistor segment. Each source is moved
# by one sigma either way in one ngspice run, and the budget is the root sum of squares of the moves of f3db.

KIT_MISMATCH = ("sw_mm_vth0_sky130_fd_pr__nfet_01v8", "sw_mm_vth0_sky130_fd_pr__pfet_01v8", "sw_mm_cmim",
                "sw_mm_sky130_fd_pr__res_high_po", "sw_mm_sky130_fd_pr__res_xhigh_po",
                "sw_mm_sky130_fd_pr__res_generic_po_head")
BUDGET_SWEEP = "ac dec 200 1e5 2e6"
CONFIDENCE = 2               # sigmas of a sample sigma within which the budget must meet the Monte Carlo figure


@dataclass(frozen=True)
class Source:
    device: str              # path in the block, for example xgr.xtail.xm1
    kind: str
    sigma: float             # one sigma: V for a threshold, relative for a capacitance or a resistance
    probes: tuple            # (ngspice instance parameter, how one sigma moves it), one draw for all of them


def kit_mismatch(text: str) -> dict[str, float]:
    """The matching constants of the kit's models_global.spice that the block's devices use."""
    constants = {}
    for name in KIT_MISMATCH:
        found = re.findall(rf"^\+\s*{name}\s*=\s*(\S+)", text, re.M)
        if len(found) != 1:
            raise SizingError(f"no single matching constant {name} in the kit's models")
        try:
            constants[name] = float(found[0])
        except ValueError:
            raise SizingError(f"unreadable matching constant {name} = {found[0]!r}") from None
    return constants


def kit_factor(w: float, l: float) -> float:
    """The size factor that the kit's nfet_01v8 puts on its threshold, mismatch included."""
    return (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)


def subcircuits(text: str) -> dict[str, list[tuple[str, str, dict[str, float]]]]:
    """Instances of every subcircuit in the netlist: name, subcircuit or kit model, and sizes."""
    cells, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            name = words[1]
            cells[name] = []
        elif head == ".ends":
            name = None
        elif name and head.startswith("x"):
            sizes = {}
            for word in words:
                key, equal, value = word.partition("=")
                if equal:
                    try:
                        sizes[key.lower()] = float(value)
                    except ValueError:
                        raise SizingError(f"unreadable size {word!r} in {name}") from None
            model = [word for word in words if "=" not in word][-1]
            cells[name].append((head, model, sizes))
    return cells


def kit_devices(text: str) -> list[tuple[str, str, dict[str, float]]]:
    """Every kit device under lowpass, in netlist order: its path in the block, kit model and sizes."""
    cells = subcircuits(text)
    if "lowpass" not in cells:
        raise SizingError("no lowpass subcircuit in the netlist")
    devices = []

    def walk(cell: str, prefix: str, above: tuple[str, ...]):
        for instance, model, sizes in cells[cell]:
            path = f"{prefix}{instance}"
            if model.startswith("sky130_fd_pr__"):
                devices.append((path, model, sizes))
            elif model not in cells:
                raise SizingError(f"{path} is a {model}, which the netlist does not define")
            elif model in above:
                raise SizingError(f"{path} is a {model}, which contains itself")
            else:
                walk(model, f"{path}.", above + (model,))

    walk("lowpass", "", ("lowpass",))
    return devices


def mismatch_sources(text: str, constants: dict[str, float]) -> list[Source]:
    """Every mismatch draw of the block's schematic netlist, with its sigma from the kit's own expressions."""
    head = constants["sw_mm_sky130_fd_pr__res_generic_po_head"]
    sources = []
    for path, model, sizes in kit_devices(text):
        where = f"xdut.{path}"
        kind = model.removeprefix("sky130_fd_pr__")
        w, l = sizes.get("w"), sizes.get("l")
        if kind in ("nfet_01v8", "pfet_01v8"):
            sigma = constants[f"sw_mm_vth0_{model}"] / math.sqrt(w * l)
            if kind == "nfet_01v8":
                sigma *= kit_factor(w, l)
            probe = f"@m.{where}.m{model}[delvto]"
            sources.append(Source(path, f"{kind} threshold", sigma, ((probe, "shift"),)))
        elif kind == "cap_mim_m3_1":
            sigma = constants["sw_mm_cmim"] / math.sqrt((w + MIM_GROWTH) * (l + MIM_GROWTH))
            sources.append(Source(path, "cap_mim_m3_1 area", sigma, ((f"@c.{where}.c1[capacitance]", "scale"),)))
        elif re.fullmatch(r"res_x?high_po_\d+p\d+", kind):
            base, _, suffix = kind.rpartition("_")
            w = float(suffix.replace("p", "."))
            body = constants[f"sw_mm_sky130_fd_pr__{base}"] / math.sqrt(w * l)
            if base == "res_high_po":
                sources.append(Source(path, f"{base} body", body, ((f"@r.{where}.x0.rbody[resistance]", "scale"),)))
                sources.append(Source(path, f"{base} head", head / math.sqrt(w),
                                      ((f"@r.{where}.x0.rhead[resistance]", "scale"),)))
            else:
                # The body is a behavioural source whose current is multiplied by m, so m = 1 / (1 + s).
                sources.append(Source(path, f"{base} body", body, ((f"@b.{where}.x0.brbody[m]", "inverse"),)))
                heads = tuple((f"@r.{where}.x0.{end}[resistance]", "scale") for end in ("rend1", "rend2"))
                sources.append(Source(path, f"{base} heads", head / math.sqrt(w), heads))
        else:
            raise SizingError(f"{path} is a {model}, whose mismatch the budget does not know")
    return sources


def f3db_lines(label: str) -> list[str]:
    return [
        BUDGET_SWEEP,
        "let gain = db(i(voutp) - i(voutn))",
        "meas ac reference find gain at=1e5",
        "let corner = reference - 3",
        "meas ac f3db when gain=$&corner fall=1 from=1e5",
        f'echo "{label} = $&f3db"',
        "destroy all",
    ]


def moved(how: str, value: str, sign: int, sigma: float) -> str:
    """An ngspice expression of a saved value moved by one sigma in the sign's direction."""
    step = f"{sign * sigma:.6e}"
    if how == "shift":
        return f"{value} + {step}"
    if how == "scale":
        return f"{value} * (1 + {step})"
    return f"{value} / (1 + {step})"


def budget_deck(netlist: Path, sources: list[Source]) -> str:
    """One run: f3db of the block as drawn, then with each source one sigma up and one sigma down."""
    control = f3db_lines("budget nominal")
    for k, source in enumerate(sources):
        for sign, name in ((1, "up"), (-1, "down")):
            for j, (probe, how) in enumerate(source.probes):
                control += [f"let saved{j} = {probe}",
                            f"alter {probe} = {moved(how, f'saved{j}', sign, source.sigma)}"]
            control += f3db_lines(f"budget {k} {name}")
            control += [f"alter {probe} = saved{j}" for j, (probe, _) in enumerate(source.probes)]
    return ac_deck(netlist, "lowpass mismatch budget", control)


BUDGET_FIGURE = re.compile(r"^budget (nominal|\d+ up|\d+ down) = (\S+)$", re.M)


def source_moves(text: str, count: int) -> tuple[float, list[float]]:
    """f3db as drawn, and the move of f3db over it for one sigma of each source, from the run's output."""
    values = {}
    for key, value in BUDGET_FIGURE.findall(text):
        if key in values:
            raise SizingError(f"budget {key} printed twice")
        try:
            values[key] = float(value)
        except ValueError:
            raise SizingError(f"unreadable f3db of budget {key}: {value!r}") from None
    expected = ["nominal"] + [f"{k} {name}" for k in range(count) for name in ("up", "down")]
    missing = [key for key in expected if key not in values]
    if missing or len(values) != len(expected):
        raise SizingError(f"the budget run printed {len(values)} of {len(expected)} figures; first missing: "
                          f"{missing[:3]}")
    nominal = values["nominal"]
    if not nominal > 0:
        raise SizingError(f"f3db as drawn is {nominal}")
    return nominal, [(values[f"{k} up"] - values[f"{k} down"]) / (2 * nominal) for k in range(count)]


def budget_table(sources: list[Source], moves: list[float]) -> list[tuple[str, int, float]]:
    """Each cell instance of the block with its count of sources and their root sum of squares, largest first."""
    groups = {}
    for source, move in zip(sources, moves, strict=True):
        instance = source.device.rpartition(".")[0]
        count, squares = groups.get(instance, (0, 0.0))
        groups[instance] = (count + 1, squares + move * move)
    table = [(instance, count, math.sqrt(squares)) for instance, (count, squares) in groups.items()]
    return sorted(table, key=lambda row: (-row[2], row[0]))


def budget_total(moves: list[float]) -> float:
    return math.sqrt(sum(move * move for move in moves))


def mismatch_budget(netlist: Path) -> tuple[float, list[Source], list[float]]:
    """f3db as drawn, every mismatch source of the netlist and the relative move of f3db for one sigma of each."""
    global_models = models().parent / "continuous/models_global.spice"
    try:
        text = global_models.read_text()
    except OSError as error:
        raise SizingError(f"cannot read the kit's matching constants ({error})") from None
    constants = kit_mismatch(text)
    sources = mismatch_sources(netlist.read_text(), constants)
    nominal, moves = source_moves(ngspice(budget_deck(netlist, sources)), len(sources))
    return nominal, sources, moves


def montecarlo_figure(path: Path) -> dict:
    """The sigma over mean of f3db and its sample count, as make montecarlo recorded them."""
    try:
        data = tomllib.loads(path.read_text())
        figure, samples = data["sigma_over_mean"], data["samples"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise SizingError(f"{path}: no Monte Carlo figure ({error})") from None
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 2:
        raise SizingError(f"{path}: samples = {samples!r} is no sample count")
    if isinstance(figure, bool) or not isinstance(figure, float) or not 0 < figure < 1:
        raise SizingError(f"{path}: sigma_over_mean = {figure!r} is no relative spread")
    if data.get("netlist") != "schematic":
        raise SizingError(f"{path}: netlist = {data.get('netlist')!r}, where the budget is the schematic's")
    return data


def agrees(budget: float, figure: float, samples: int) -> bool:
    """The budget lies within CONFIDENCE standard errors of a Monte Carlo sigma of this many samples."""
    return abs(budget - figure) <= CONFIDENCE * figure / math.sqrt(2 * (samples - 1))


# COMMITTED UNIT

def committed_unit() -> float:
    """The side of the square unit that lp_c2 and lp_c3 share."""
    sides = set()
    for cell, group, units in (("lp_c2", "c2", C2_UNITS), ("lp_c3", "c3", C3_UNITS)):
        params = tomllib.loads((CELLS / f"{cell}.toml").read_text())["params"]
        if params["groups"] != {group: units} or params["w"] != params["l"]:
            raise SizingError(f"{cell} is not {units} square units of {group}: {params}")
        sides.add(params["w"])
    if len(sides) != 1:
        raise SizingError(f"lp_c2 and lp_c3 have units of different sides: {sorted(sides)}")
    return sides.pop()


def size(extracted: Path | None = None) -> None:
    """Sizes the unit from the schematic's gm and the f3db of the schematic, or of the extracted netlist where one
    is given, and prints the mismatch budget after a sizing on the schematic."""
    models()
    for path in (NETLIST, extracted):
        if path is not None and path.is_dir():
            raise SizingError(f"{path} is a folder, not a netlist")
        if path is not None and not path.is_file():
            raise SizingError(f"{path} is missing; run make lowpass (and signoff extract for the layout) first")
    operating_point = ngspice(op_deck(NETLIST))
    gms = pair_gm(operating_point)
    gm = gyrator_gm(gms)
    drawn = committed_unit()
    c3_drawn, c2_drawn = C3_UNITS * unit_capacitance(drawn), C2_UNITS * unit_capacitance(drawn)
    f0_drawn = f0_of(gm, c2_drawn, c3_drawn)
    f3db_drawn = read_f3db(ngspice(f3db_deck(extracted or NETLIST)))
    f0 = f0_for(F3DB, f3db_drawn, f0_drawn)
    c3, c2 = capacitors(gm, f0)
    side = unit_side(c3)
    print("| Transconductor | gm, one side |")
    print("|---|---|")
    for cell, value in gms.items():
        print(f"| {cell} | {value * 1e6:.2f} uS |")
    print()
    print(f"gyrator gm {gm * 1e6:.2f} uS")
    print(f"committed unit of lp_c2 and lp_c3: {drawn:.3f} um, C3 {c3_drawn * 1e12:.3f} pF, C2 {c2_drawn * 1e12:.3f} pF, "
          f"f0 by the formula {f0_drawn / 1e6:.3f} MHz, f3db of the {'extracted netlist' if extracted else 'schematic'} "
          f"{f3db_drawn / 1e6:.4f} MHz")
    print(f"for f3db = {F3DB / 1e6:.3f} MHz: f0 {f0 / 1e6:.3f} MHz, C3 {c3 * 1e12:.3f} pF, C2 {c2 * 1e12:.3f} pF, "
          f"unit side {side:.3f} um")
    for f in (1e5, f0_drawn):
        value = abs(zin(f, gm, gms["gr"], c2_drawn, c3_drawn))
        print(f"Zin of the committed unit at {f / 1e6:.3f} MHz: {value / 1e3:.3f} kOhm")
    print(f"Zin at w0, 1/gm of GR: {1 / gms['gr'] / 1e3:.3f} kOhm")
    defaults = model_defaults(operating_point)
    print(f"defaults of the Verilog-A model: f0 {defaults['f0'] / 1e6:.4f} MHz, q {defaults['q']:.4f}, "
          f"gm {defaults['gm'] * 1e6:.2f} uS, isupply {defaults['isupply'] * 1e6:.2f} uA, "
          f"rloss {defaults['rloss']:.1f} ohm, itail {defaults['itail'] * 1e6:.3f} uA, vcm {defaults['vcm']:.4f} V, "
          f"gcm {defaults['gcm'] * 1e6:.2f} uS")
    print()
    if extracted:
        return

    nominal, sources, moves = mismatch_budget(NETLIST)
    print(f"mismatch budget: {len(sources)} sources, f3db as drawn {nominal / 1e6:.4f} MHz")
    print()
    print("| Instance | Sources | sigma over mean of f3db |")
    print("|---|---|---|")
    for instance, count, value in budget_table(sources, moves):
        print(f"| {instance} | {count} | {100 * value:.3f} % |")
    total = budget_total(moves)
    print(f"| total | {len(sources)} | {100 * total:.3f} % |")
    figure = montecarlo_figure(MONTECARLO)
    print()
    print(f"make montecarlo: {100 * figure['sigma_over_mean']:.3f} % over {figure['samples']} samples; the budget "
          f"{'agrees' if agrees(total, figure['sigma_over_mean'], figure['samples']) else 'does not agree'} "
          f"within {CONFIDENCE} standard errors")


def main() -> int:
    parser = argparse.ArgumentParser(description="size lowpass from its operating point")
    parser.add_argument("--netlist", type=Path, help="only write the schematic netlist to this file")
    parser.add_argument("--extracted", type=Path, help="take f3db from this extracted netlist (signoff extract)")
    arguments = parser.parse_args()
    try:
        if arguments.netlist:
            write_netlist(arguments.netlist)
        else:
            size(arguments.extracted)
    except SizingError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
