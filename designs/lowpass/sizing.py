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
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "build/spice/lowpass.spice"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
CELLS = ROOT / "designs/lowpass/cells"

F3DB = math.sqrt(0.7e6 * 1.4e6)   # Hz, the geometric centre of the specification's window
Q = 1 / math.sqrt(2)         # maximally flat
MIM = 2e-15                  # F/um2 over (w + 0.15 um) by (l + 0.15 um), the kit's cap_mim_m3_1
MIM_GROWTH = 0.15            # um
C3_UNITS, C2_UNITS = 32, 16  # each a multiple of four, so both anti-parallel halves pair about the centre
GRID = 0.005
TRANSCONDUCTORS = ("gr", "g1", "g2", "go")
# The operating point starts from the block's own levels, as in the benches.
NODESET = ".nodeset v(inp)=0.9 v(inn)=0.9 v(xdut.yp)=0.9 v(xdut.yn)=0.9 v(xdut.sm1)=0.9 v(xdut.sm2)=0.9"
FINGERS = 4                  # fingers a side of lp_pair

# Pelgrom coefficients of the kit (sw_mm_vth0 of models_global.spice), V um, and the size factor that its
# subcircuits apply at each drawn finger.
PELGROM = {"nfet": 3.356e-3, "pfet": 5.856e-3}
BUDGET_DEVICES = {
    "pmos_reference": "@m.xdut.xrefp.xin1.msky130_fd_pr__pfet_01v8",
    "tail": "@m.xdut.xgrt.xm1.msky130_fd_pr__nfet_01v8",
}


class SizingError(RuntimeError):
    pass


# SCHEMATIC

def write_netlist(out: Path) -> Path:
    """The block's kotprim cells, drawn under out's folder, followed by the block that instantiates them."""
    sys.path.insert(0, str(ROOT))
    from kotprim.cli import build

    folder = out.parent / "lowpass_cells"
    cells = sorted(CELLS.glob("*.toml"))
    spice = [path for path in build(cells, folder) if path.suffix == ".spice"]
    text = ["* lowpass schematic, written by designs/lowpass/sizing.py from designs/lowpass"]
    text += [path.read_text() for path in sorted(spice)]
    text.append((ROOT / "designs/lowpass/lowpass.spice").read_text())
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(text))
    return out


# OPERATING POINT

def op_deck(netlist: Path, corner: str = "tt", temp: float = 27, vdd: float = 1.8) -> str:
    probes = []
    for cell in TRANSCONDUCTORS:
        for side, letter in (("a", "A"), ("b", "B")):
            for k in range(1, FINGERS + 1):
                probes.append(f"@m.xdut.x{cell}.x{letter.lower()}{k}.msky130_fd_pr__nfet_01v8")
    lines = [
        "lowpass operating point for sizing",
        f".lib {MODELS} {corner}",
        f".temp {temp}",
        f".include {netlist}",
        f"vsupply vdd 0 {vdd}",
        "iinp 0 inp 0",
        "iinn 0 inn 0",
        "voutp outp 0 0.9",
        "voutn outn 0 0.9",
        "xdut inp inn outp outn vdd 0 lowpass",
        NODESET,
        ".control",
        "op",
    ]
    for probe in probes:
        lines.append(f'echo "gm {probe} = $&{probe}[gm]"')
        lines.append(f'echo "id {probe} = $&{probe}[id]"')
    for name, probe in BUDGET_DEVICES.items():
        lines.append(f'echo "gm {name} = $&{probe}[gm]"')
        lines.append(f'echo "id {name} = $&{probe}[id]"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ngspice(deck: str) -> str:
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
        Path(folder, "deck.sp").write_text(deck)
        run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    if run.returncode != 0:
        raise SizingError(f"ngspice failed: {run.stdout[-1500:]}{run.stderr[-500:]}")
    return run.stdout


LINE = re.compile(r"^(gm|id) @m\.xdut\.x(\w+)\.x([ab])(\d+)\.msky130_fd_pr__nfet_01v8 = (\S+)$", re.M)


BUDGET_LINE = re.compile(r"^(gm|id) (\w+) = (\S+)$", re.M)


def gm_per_id(text: str) -> dict[str, float]:
    """gm over id of the devices that the mismatch budget needs, in 1/V."""
    values = {(kind, name): value for kind, name, value in BUDGET_LINE.findall(text)}
    ratios = {}
    for name in BUDGET_DEVICES:
        try:
            gm, current = float(values["gm", name]), abs(float(values["id", name]))
        except (KeyError, ValueError):
            raise SizingError(f"no readable gm and id of {name}") from None
        if current <= 0 or gm <= 0:
            raise SizingError(f"{name} carries no current")
        ratios[name] = gm / current
    return ratios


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
        f".lib {MODELS} tt",
        ".temp 27",
        f".include {netlist}",
        "vsupply vdd 0 1.8",
        "iinp 0 inp dc 0 ac 0.5",
        "iinn 0 inn dc 0 ac -0.5",
        "voutp outp 0 0.9",
        "voutn outn 0 0.9",
        "xdut inp inn outp outn vdd 0 lowpass",
        NODESET,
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

def kit_factor(w: float, l: float, device: str) -> float:
    """The size factor that the kit's nfet_01v8 and pfet_01v8 subcircuits put on their threshold mismatch."""
    if device == "nfet":
        return (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    return 1.0


def sigma_vth(device: str, w: float, l: float, fingers: int) -> float:
    return PELGROM[device] * kit_factor(w, l, device) / math.sqrt(w * l) / math.sqrt(fingers)


def copy_error(device: str, w: float, l: float, fingers_in: int, fingers_out: int, gm_per_id: float) -> float:
    """sigma of the relative error of a current copied from one device to another of the same finger."""
    one = sigma_vth(device, w, l, 1)
    return gm_per_id * one * math.sqrt(1 / fingers_in + 1 / fingers_out)


def mismatch_budget(gm_per_id: dict[str, float]) -> dict[str, float]:
    """Predicted sigma over mean of f3db from each source, and the total.

    f0 goes as the gyrator's gm over the capacitors, and at a Q near 0.707 f3db follows f0, so every tail
    enters through its gm, which goes as its current in weak inversion. The reference moves every gm together.
    """
    reference_pair = sigma_vth("nfet", 4, 2, 1) * math.sqrt(1 + 1 / 8) / 0.083   # over the 83 mV of lp_rbias
    reference_mirror = copy_error("pfet", 2, 4, 4, 4, gm_per_id["pmos_reference"]) * 0.033 / 0.083
    copy = copy_error("pfet", 2, 4, 4, 4, gm_per_id["pmos_reference"])
    tail = copy_error("nfet", 2, 4, 1, 2, gm_per_id["tail"])
    common = math.sqrt(reference_pair ** 2 + reference_mirror ** 2 + copy ** 2)
    # f0 goes as sqrt(gm1 gm2), so each gyrator tail counts half; GR moves Q and f3db by about a quarter.
    tails = tail * math.sqrt(0.5 ** 2 + 0.5 ** 2 + 0.25 ** 2)
    return {
        "reference pair": reference_pair,
        "reference mirror": reference_mirror,
        "copy to the distribution": copy,
        "each tail": tail,
        "tails through f3db": tails,
        "total": math.sqrt(common ** 2 + tails ** 2),
    }


# COMMITTED UNIT

def committed_unit() -> float:
    params = tomllib.loads((CELLS / "lp_cmain.toml").read_text())["params"]
    if params["groups"] != {"c2": C2_UNITS, "c3": C3_UNITS} or params["w"] != params["l"]:
        raise SizingError(f"lp_cmain is not {C2_UNITS} and {C3_UNITS} square units: {params}")
    return params["w"]


def main() -> int:
    parser = argparse.ArgumentParser(description="size lowpass from its operating point")
    parser.add_argument("--netlist", type=Path, help="only write the schematic netlist to this file")
    arguments = parser.parse_args()
    if arguments.netlist:
        write_netlist(arguments.netlist)
        return 0
    if not NETLIST.is_file():
        print(f"sizing: {NETLIST} is missing; run make lowpass first", file=sys.stderr)
        return 1
    text = ngspice(op_deck(NETLIST))
    gms = pair_gm(text)
    gm = gyrator_gm(gms)
    drawn = committed_unit()
    c3_drawn, c2_drawn = C3_UNITS * unit_capacitance(drawn), C2_UNITS * unit_capacitance(drawn)
    f0_drawn = f0_of(gm, c2_drawn, c3_drawn)
    f3db_drawn = read_f3db(ngspice(f3db_deck(NETLIST)))
    f0 = f0_for(F3DB, f3db_drawn, f0_drawn)
    c3, c2 = capacitors(gm, f0)
    side = unit_side(c3)
    print("| Transconductor | gm, one side |")
    print("|---|---|")
    for cell, value in gms.items():
        print(f"| {cell} | {value * 1e6:.2f} uS |")
    print()
    print(f"gyrator gm {gm * 1e6:.2f} uS")
    print(f"committed lp_cmain: {drawn:.3f} um, C3 {c3_drawn * 1e12:.3f} pF, C2 {c2_drawn * 1e12:.3f} pF, "
          f"f0 by the formula {f0_drawn / 1e6:.3f} MHz, f3db of the schematic {f3db_drawn / 1e6:.3f} MHz")
    print(f"for f3db = {F3DB / 1e6:.3f} MHz: f0 {f0 / 1e6:.3f} MHz, C3 {c3 * 1e12:.3f} pF, C2 {c2 * 1e12:.3f} pF, "
          f"unit side {side:.3f} um")
    for f in (1e5, f0_drawn):
        value = abs(zin(f, gm, gms["gr"], c2_drawn, c3_drawn))
        print(f"Zin of the committed unit at {f / 1e6:.3f} MHz: {value / 1e3:.3f} kOhm")
    print(f"Zin at w0, 1/gm of GR: {1 / gms['gr'] / 1e3:.3f} kOhm")
    print()
    print("| Mismatch source | sigma over mean |")
    print("|---|---|")
    for source, value in mismatch_budget(gm_per_id(text)).items():
        print(f"| {source} | {100 * value:.2f} % |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
