# lowpass in plain ngspice

`lowpass_ac.sp` runs lowpass on Magic's extraction with capacitance only, the netlist that signoff/lowpass.toml signs off, and its Verilog-A model beside it, without signoff. Each gets the ac bench's sources (0.5 uA of ac current into each input, each output held at 0.9 V) at tt, 1.8 V and 27 C. The deck prints the supply current, the gain at 100 kHz and f3db of the block and of the model.

```sh
make extracted model     # build/extracted/lowpass.spice and build/va/lowpass.osdi
ngspice -b designs/lowpass/ngspice/lowpass_ac.sp
```

## What the deck takes

The deck uses the same model library and settings as signoff's runs, read from the deck, the .spiceinit and the log of `signoff sim signoff/lowpass.toml ac --corner tt` under build/signoff/.

| Setting | In the deck | In signoff's runs |
|---|---|---|
| models | `.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt` | the files of that section, included one by one with its five .param lines |
| kit init | .spiceinit beside the deck: `set ngbehavior=hsa`, `set ng_nomodcheck` | the same two lines, first in the run's .spiceinit |
| signoff's init | `set num_threads=1`, `unset ng_nomodcheck`, `set norefvalue`, `set numdgt=10` | the same, so BSIM4's parameter check is on |
| options | `.options gminsteps=0`, `.temp 27`, `.param vdd=1.8` | the ac bench's option, and signoff's temperature and supply of the corner |
| Verilog-A model | `pre_osdi ../../../build/va/lowpass.osdi` and `.include ../lowpass_model.spice` | `osdi` in the run's .spiceinit and the same include |
| netlist | `.include ../../../build/extracted/lowpass.spice` | a copy of the same extraction, cells.spice |

The log of both shows the compatibility modes hs and a. signoff's runs also set `.option seed=1`, which matters only to mismatch samples, and set the kit's mismatch switches to zero once more after the deck, as the tt section of the .lib does.

ngspice 45, the one on this machine, does the following, which the deck relies on:

- It reads PDK_ROOT from the environment in the .lib line and stops with "Cannot read environmental variable PDK_ROOT" when it is not set. The control language does not see environment variables, so `$PDK_ROOT` could not be set there.
- It reads the .spiceinit in the deck's folder before one in the folder where it starts or in the home folder, so the deck runs from any folder. An older ngspice that looks only in the starting folder and the home folder needs the .spiceinit copied there.
- It resolves the relative paths of .include and pre_osdi from the deck's folder.

The kit's ngbehavior=hsa must be set before the deck is read, so it cannot come from the deck itself. `pre_set ngbehavior=hsa` in the control section sets the variable, but the log then prints none of the notes on the kit's `.option scale` that the hs mode prints, so the deck does not rely on it. The deck stops with a message when ngbehavior is not hsa, and ngspice stops on a missing netlist or model.

## Figures

`ngspice -b designs/lowpass/ngspice/lowpass_ac.sp`, on the tree of the commit that added the deck with the extraction of `make extracted`, read the figures below on 2026-12-22, against signoff's of `signoff run signoff/lowpass.toml` at commit 4adf023 (the ac bench and the model bench at tt and 27 C, build/signoff/lowpass/spec/). The model's figures from signoff are its f3db as printed by the model bench and its supply current as the row model_supply's ratio times the block's.

| Figure | Block, deck | Block, signoff | Model, deck | Model, signoff |
|---|---|---|---|---|
| f3db | 0.995221 MHz | 0.995221 MHz | 0.988802 MHz | 0.988802 MHz |
| gain at 100 kHz | -0.220619 dB | -0.220619 dB | -0.21543 dB | -0.21543 dB |
| supply current | 33.9267 uA | 33.9267 uA | 33.93 uA | 33.93 uA (1.0001 times the block's) |

tests/test_ngspice_deck.py runs the deck in a temporary folder at every `make check` and holds its f3db, supply current and the model's f3db within 0.1 % of signoff's, and its gain within 0.001 dB.

The extraction with wire resistance (`signoff extract signoff/lowpass_centre.toml`) is written to the same build/extracted/lowpass.spice. On it the deck read 0.989465 MHz, against 0.989463 MHz of the row f3db_centre in the base run of signoff/lowpass_centre.toml at commit 4adf023. `make extracted` writes the capacitance-only netlist again, and the test refuses a netlist that holds wire resistors.

## Other corners

Change `tt` in the .lib line to `ss` or `ff`, `.param vdd` to 1.62 or 1.98 and `.temp` as needed. The model's defaults are those of tt at 27 C, so the model's figures hold only there.
