# kotprim

kotprim is a Python library that draws analog layout primitives for the SKY130 process and writes, for each cell, a SPICE subcircuit, a GDS layout and a LEF abstract from one description. The drawing uses `klayout.db` and the kit's own device names (`sky130_fd_pr__nfet_01v8`, `sky130_fd_pr__pfet_01v8`), and no kit PCell.

Today it draws:

| Primitive | What it is |
|---|---|
| mirror | nfet_01v8 or pfet_01v8 current mirror, ratio as a parameter, interleaved units on a common centroid, a dummy at each end, its own guard ring |
| diffpair | nfet_01v8 or pfet_01v8 differential pair, single fingers in ABBA order on one common centroid with a shared source, dummies at both ends, its own guard ring |
| transistor | one nfet_01v8 or pfet_01v8 device of one or more fingers, for a start-up device, a diode or a switch, its own guard ring |
| caparray | cap_mim_m3_1 unit-cap array, groups on a common centroid, optional anti-parallel halves, a ring of dummy units |
| resarray | res_xhigh_po or res_high_po strips of the kit's widths, groups in series or parallel on a common centroid, dummies at both ends, its own guard ring |
| guardring | a closed p-tap or n-tap ring with li1 and met1 all round and one tie port |

`kotprim check GDS` runs the library's own guard-ring rule, `guardring.1`, on a layout: every MOS device must lie in a closed tap ring of the right kind within 5 um.

The primitives, their ports and their limits are described in [doc/primitives.md](doc/primitives.md). The library is proved on `lowpass`, a current-mode second-order gm-C baseband filter built only from kotprim cells (designs/lowpass, [doc/lowpass_design.md](doc/lowpass_design.md)). Its schematic is held to the specification in signoff/lowpass.toml. Its parts are drawn and signed off as cells of their own in signoff/lowpass_parts.toml, and the block is assembled from them ([doc/lowpass_layout.md](doc/lowpass_layout.md)). Every row runs on Magic's extraction of the block in signoff/lowpass.toml (the specification's corners, the planted faults and the stretch benches), signoff/lowpass_crossings.toml (the crossings of the bias study) and signoff/lowpass_centre.toml (the centring of f3db, with wire resistance), and what is not met or built yet stands in `signoff/pending`.

## Use

A cell is described by a case file:

```toml
kit = "sky130"
primitive = "mirror"

[params]
device = "nfet_01v8"
w = 2.0          # um, each finger
l = 1.0          # um
fingers = 2      # per unit
ratio = 4        # out over in, or "p/q"
```

`kotprim build tests/cases/mirror_n4.toml` writes `build/gds/mirror_n4.gds`, `build/spice/mirror_n4.spice` and `build/lef/mirror_n4.lef`. A value the kit cannot draw is refused with the parameter, the value and the rule, and nothing is written.

## Views of lowpass

A group that reuses lowpass takes these views. Each is written from the project's sources by the command in the table, and the committed ones are held to their generator by a test or by signoff. `make views` writes all of them but the datasheet, which comes from a named signoff run.

| View | Where | Written by |
|---|---|---|
| SPICE subcircuit (schematic) | build/spice/lowpass.spice | `make lowpass` (designs/lowpass/sizing.py) |
| SPICE subcircuit (extracted) | build/extracted/lowpass.spice, Magic's extraction with capacitance only, as signoff/lowpass.toml signs it off | `make extracted` (`signoff extract signoff/lowpass.toml lowpass`) |
| GDS | build/gds/lowpass.gds | `make lowpass` (designs/lowpass/layout.py) |
| LEF | lef/block/lowpass.lef | `make lowpass` writes build/block/lowpass.lef and `make lef` copies it, held to the build by `[[rebuilt]]` in signoff/lowpass.toml. The LEF obstructs the whole block from li1 to met5, so a router may pass around lowpass on any layer but never over it, met5 included, because the top plates of C2 and C3 are met4 tracks on the high-impedance input and y nodes. It reaches each of the six pins only on met2 from below the block's lower edge, where each pin has a way out 0.28 um clear on either side. |
| Verilog-A model | designs/lowpass/lowpass.va, compiled to build/va/lowpass.osdi | `make model` (OpenVAF) |
| ngspice deck | designs/lowpass/ngspice/lowpass_ac.sp with its .spiceinit and [its note](designs/lowpass/ngspice/README.md) | committed, run on the extracted netlist and the model by tests/test_ngspice_deck.py |
| Datasheet | doc/lowpass_datasheet.md, its plots and its table under doc/lowpass_datasheet/ | `make datasheet`, from named runs of signoff/lowpass.toml, signoff/lowpass_crossings.toml and signoff/lowpass_centre.toml and from the two drive studies of `make drive` |
| xschem symbols | symbols/ (lowpass.sym and one for every case in tests/cases) | `make symbols` (`kotprim symbol`) |
| Example schematic | designs/lowpass/xschem/lowpass_bench.sch with its xschemrc | netlisted by `make example` into build/xschem |

The model has the block's ports and takes f0, q, gm, the supply current, the inductor's loss, the tail current and the common mode as parameters, whose defaults come from the sizing at tt and 27 C. designs/lowpass/lowpass_model.spice places it as the subcircuit lowpass_model, once ngspice has loaded build/va/lowpass.osdi (`osdi` in .spiceinit, or `pre_osdi` in the deck's control section). signoff/lowpass.toml runs it beside the extracted netlist and holds its f3db, gain, Zin, phase, the resonance of Zin and the supply current within its rows.

The ngspice deck runs the extracted netlist and the model side by side with the ac bench's sources at tt, 1.8 V and 27 C, without signoff, and prints the supply current, the gain at 100 kHz and f3db of each (`ngspice -b designs/lowpass/ngspice/lowpass_ac.sp` after `make views`, with PDK_ROOT set). It reads f3db 0.994338 MHz for the block, as the run of signoff/lowpass.toml at commit 51c18a2 does. The schematic reads 1.0543 MHz there (sizing.py's SCHEMATIC_F3DB), 6.0 % higher, because it lacks the wiring, so a user who simulates lowpass should take the extracted netlist. In xschem, point XSCHEM_LIBRARY_PATH at symbols/ (designs/lowpass/xschem/xschemrc shows how) and include build/extracted/lowpass.spice, or build/spice/lowpass.spice for the schematic, with the kit's models.

## Netlists and simulation settings

Every simulated figure in the project comes from ngspice (version 45 on this machine) with the kit's combined models, $PDK_ROOT/sky130A/libs.tech/combined. Each signoff run includes the files of the corner's section of sky130.lib.spice one by one (for a crossing with the passives high or low, the rescap files of that corner). Its .spiceinit holds the kit's init, `set ngbehavior=hsa` and `set ng_nomodcheck`, followed by signoff's `set num_threads=1`, `set norefvalue` and `set numdgt=10` and the configurations' `unset ng_nomodcheck`, which turns BSIM4's parameter check back on. designs/lowpass/ngspice/.spiceinit holds the same lines. The block's benches other than the start-up bench add `.options gminsteps=0` and a .nodeset on the block's inner nodes. sizing.py and the tests load the same library with `.lib` and set ngbehavior=hsa and one thread.

The figures belong to these netlists:

| Figures | Netlist |
|---|---|
| the specification's rows and the project's rows in signoff/lowpass.toml and signoff/lowpass_crossings.toml, the datasheet's rows from those two, the drive study of signoff/lowpass_drive.toml | Magic's extraction with capacitance only (`make extracted`) |
| the rows of signoff/lowpass_centre.toml (f3db_centre, f3db_binding_crossing and f3db_drive_rs_limit), the drive study of signoff/lowpass_drive_rc.toml at the crossing that binds Rs and Cs, and the capacitor unit of the sizing | Magic's extraction with wire resistance (`signoff extract signoff/lowpass_centre.toml`) |
| the model's rows model_* | the Verilog-A model beside the extraction with capacitance only, at tt and 27 C |
| the gm of the sizing, the model's defaults and the mismatch budget (designs/lowpass/sizing.py) | the schematic, build/spice/lowpass.spice |
| the parts' own rows in signoff/lowpass_parts.toml (gm, bias, cmfb, loads and capacitors benches) | each part's extraction with capacitance only, at tt, ss and ff |

`signoff extract signoff/lowpass_centre.toml` writes its netlist to build/extracted/lowpass.spice as well, and `make extracted` writes the one with capacitance only back.

## Set-up and checks

The machine must have `signoff`, ngspice, Magic, Netgen, OpenVAF, xschem and Python 3.11 with `klayout`. make and patch come from Debian's packages. Two commands do all the set-up, one runs the main job and one runs the tests:

```sh
apt-get update && apt-get install -y make patch   # Debian's tools that the flow uses
make setup    # installs kotprim, pytest and matplotlib
make views    # the main job: every view of lowpass above, and the cells of every case in tests/cases, under build/
make check    # pytest, a fresh build, the guard-ring rule, and signoff run on every configuration under signoff/ (primitives, lowpass, lowpass_crossings, lowpass_centre, lowpass_parts)
```

`make check` takes about 35 minutes on 2 cores. The last timed `.ci/run` on a clean clone of commit ee91b8b with an empty HOME, pinned to 2 cores of an otherwise idle machine, took 2,007 s: pytest 425 s, then the signoff runs side by side, signoff/primitives.toml 121 s, signoff/lowpass.toml 1,250 s, signoff/lowpass_crossings.toml 1,567 s, signoff/lowpass_parts.toml 69 s and signoff/lowpass_centre.toml 312 s. `.ci/run` on a clean clone of commit bef3623, the commit before the crossing ff_low_supply_passives_high joined signoff/lowpass_crossings.toml, took 2,052 s on the same machine right after. The same run of commit e04a16c took 1,165 s on an earlier machine, so the longer time is that of the machine and not of the added crossing. `make views` on a clean clone of commit ee91b8b took 7 s.

`make` alone does `make setup` and `make views`. `make cells` writes only the GDS, SPICE and LEF of every case in tests/cases. `make lowpass` writes the lowpass schematic netlist, build/spice/lowpass.spice, from its kotprim cells, and `python3 designs/lowpass/sizing.py --extracted build/extracted/lowpass.spice`, after `signoff extract signoff/lowpass_centre.toml`, sizes its capacitors on the extracted netlist with wire resistance. `make montecarlo` runs 300 mismatch samples on the schematic and on the extracted netlist, and `make drive` the drive studies of the conditions under which a source and a load keep every row, first at every corner on the extraction with capacitance only, then at the crossing that binds Rs and Cs with wire resistance ([doc/lowpass_drive.md](doc/lowpass_drive.md)), both outside CI. `make parts` draws the parts of lowpass under build/parts with designs/lowpass/layout.py, and `make lowpass` also draws the block from them (build/gds/lowpass.gds, build/block/lowpass.lef). `make lef` refreshes the committed LEF views under `lef/` after a change to the drawing. `.ci/run` does the same set-up, runs `make check` and prints `signoff/pending`.

## Sign-off

`signoff` is installed on the machine and is the project's sign-off: it runs DRC in KLayout and Magic, LVS with Magic and Netgen, extraction, the LEF check and the benches over corners. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason, and is not a sign-off. `.ci/run` prints that list after each run.
