# kotprim primitives

Every primitive is a frozen dataclass whose constructor checks each parameter against the kit's rules. A value it cannot draw raises a `ValueError` that names the parameter, the value and the rule (for example `w = 0.415: is under the minimum transistor width of 0.42 um (difftap.2)`). Building it returns a `Cell` with the geometry, the `.subckt` and the LEF abstract, drawn from one description. All lengths are in um and must lie on the 0.005 um grid.

## Current mirror

The mirror is one row of fingers on a shared diffusion. Fingers are grouped in units of `fingers` each, and a unit belongs to the input device (A, diode-connected) or the output device (B). Within a unit the fingers share their drains, so every unit begins and ends on a source column and units can abut on a common source. The units are placed as a palindrome (`BBABB` for 4:1, `ABBA` for 1:1), so both devices share the row's centre. When both unit counts are odd they are doubled, because an odd count of each cannot be mirrored about one centre. A dummy finger at each end (more with `dummies`) has its gate, source and drain on `s`. The dummy gates of each end are joined by one poly bar below the row, contacted under the outer source columns, whose li1 runs down across it. A pad of its own on each dummy gate would leave neighbouring pads closer than poly.2 at a gate length under about 0.2 um.

The active gates join a poly bar above the row, contacted above every inner column. The input drains run up in li1 to that bar, which makes the diode connection without metal. Below the row, three met1 buses carry `in`, `out` and `s` across the whole width, each column dropping to its own bus in li1. The row is closed by a guard ring of p-tap (nfet) or n-tap in the nwell (pfet), which is the body port.

| Port | Description |
|---|---|
| in | input current, diode-connected drains and every active gate |
| out | output current |
| s | common source, and every dummy |
| b | body, the guard ring (substrate for nfet_01v8, the nwell for pfet_01v8) |

| Parameter | Default | Limit |
|---|---|---|
| device | nfet_01v8 | nfet_01v8 or pfet_01v8 |
| w | 1.0 | each finger, at least 0.42 (difftap.2) |
| l | 1.0 | at least 0.15 (poly.1a) |
| fingers | 2 | per unit, even, 2 to 16 |
| ratio | 1 | out over in, an integer or `"p/q"`, with p and q at most 16 once reduced, greater than 0 |
| dummies | 1 | dummy fingers at each end, 1 to 4 |
| ring_width | 0.41 | tap width of the guard ring, at least 0.29 (difftap.4) |

The SPICE view has one instance of the kit device per finger, dummies included, and no `m=`. The LEF view has every port as a met1 pin and all other li1 and met1 as obstructions.

## Differential pair

The pair is one row of single fingers on a shared diffusion, in the order `ABBA` repeated (`ABBA` for two fingers a side, `ABBAABBA` for four), where A is side 1 and B side 2. The order is a palindrome, so both sides share the row's centre. Columns alternate drain and source from a drain at each end. The two fingers beside each inner drain column belong to the same side, so every drain column serves one side and every source column is `s`. The end drain columns are side 1's, which gives d1 one drain column more than d2 (three against two for four fingers a side), a few fF of extra drain capacitance on d1. An odd finger count on each side cannot be placed this way and is refused.

A dummy finger at each end (more with `dummies`) has its gate on `s`. The inner dummy of each end shares the end drain column, so it sits between d1 and s and is held off with its gate on its source, while any further dummies have all three terminals on `s`. The dummy gates are joined below the row as in the mirror. The SPICE view holds every dummy, so the two inner ones appear as off devices on d1.

Each end finger is contacted alone above the row. Each pair of fingers around an inner drain column shares one poly bar with its contact above that column. Every gate contact runs up in li1 to its met1 bus, g1 below g2. Below the row, three met1 buses carry d1, d2 and s across the whole width. The row is closed by a guard ring of p-tap (nfet) or n-tap in the nwell (pfet), which is the body port.

| Port | Description |
|---|---|
| d1, d2 | drains of side 1 and side 2 |
| g1, g2 | gates of side 1 and side 2 |
| s | common source, and the gates of every dummy |
| b | body, the guard ring |

| Parameter | Default | Limit |
|---|---|---|
| device | nfet_01v8 | nfet_01v8 or pfet_01v8 |
| w | 1.0 | each finger, at least 0.42 (difftap.2) |
| l | 1.0 | at least 0.15 (poly.1a) |
| fingers | 2 | per side, even, 2 to 16 |
| dummies | 1 | dummy fingers at each end, 1 to 4 |
| ring_width | 0.41 | tap width of the guard ring, at least 0.29 (difftap.4) |

## Guard ring

The guard ring is a closed ring of tap around an inner box of `w` by `h` um, with contacts, li1 and met1 all round and the single port `b` on met1. A `ptap` ring is p+ tap on the substrate. An `ntap` ring is n+ tap inside an nwell that covers the ring with 0.18 um to spare (difftap.10). The inner box must be at least 1.0 um each way, so that every side holds a contact, and the tap width at least 0.29 um.

The lone ring has no device, and signoff's LVS refuses a cell whose schematic holds no device. That item stands open in `signoff/pending` as a tool row, and `tests/test_ring.py` checks the ring's connectivity in its place.

## Guard-ring rule

`kotprim check GDS [GDS ...] [--cell NAME]` runs the library's own layout rule, `guardring.1`, which the kit's deck does not have. Every MOS device region (a merged piece of diff touched by poly) must lie in the hole of a closed tap ring of the right kind. An nfet needs p-tap (tap in psdm outside nwell) and a pfet, which is any device region over nwell, needs n-tap (tap in nsdm inside nwell). The ring's inner edge must lie within 5.0 um of the device's bounding box on each of the four sides. Every kotprim primitive draws its ring's inner edge within 2.74 um of its row, and the limit keeps a ring drawn around a whole block from counting as a device's own guard ring. The rule reads only the GDS, so a removed or broken ring is flagged even where the kit's DRC and LVS pass.

Each violation is one line, `guardring.1: PATH CELL: nfet device at (X, Y) um: WHAT`, where WHAT says which ring is missing, whether a ring of the wrong kind encloses the device, or on which side and how far the nearest closed ring lies. The command exits 1 on any violation. A missing, unreadable or non-GDS file, a layout with no cell or no shapes, an unknown `--cell`, several top cells without `--cell`, and a layout with no MOS device are failures that exit 2 and are never a pass.

`make rules` runs the rule on every case in tests/cases that holds a MOS device, and `make check` runs it before signoff. The fault `diffpair_ring_removed` in signoff/primitives.toml applies tests/faults/diffpair_no_ring.patch, a deliberate test bug that leaves the pair's ring out, to a copy of the project, and `make rules` must then print `no closed p-tap ring around it`.

## Cases

| Case | Primitive | Size |
|---|---|---|
| mirror_n1 | mirror | nfet_01v8, 2/1 um fingers, 2 per unit, 1:1 (ABBA) |
| mirror_n4 | mirror | nfet_01v8, 2/1 um fingers, 2 per unit, 4:1 (BBABB) |
| mirror_n32 | mirror | nfet_01v8, 1/0.5 um fingers, 4 per unit, 3:2, 2 dummies at each end |
| mirror_p2 | mirror | pfet_01v8, 2/2 um fingers, 2 per unit, 2:1 (BAB) |
| mirror_p14_min | mirror | pfet_01v8, 0.42/0.15 um fingers (the minimum), 2 per unit, 1:4, ring of 0.29 um |
| mirror_n_short_dummies | mirror | nfet_01v8, 1.69/0.17 um fingers, 6 per unit, 2:1, 3 dummies at each end, ring of 0.70 um |
| mirror_n_narrow_short_dummies | mirror | nfet_01v8, 0.865/0.165 um fingers, 2 per unit, 2:1, 3 dummies at each end, ring of 0.31 um |
| mirror_p_short_dummies | mirror | pfet_01v8, 3.495/0.15 um fingers, 4 per unit, 1:4, 3 dummies at each end, ring of 0.505 um |
| diffpair_n2 | diffpair | nfet_01v8, 2/0.5 um fingers, 2 a side (ABBA) |
| diffpair_n16 | diffpair | nfet_01v8, 4/1 um fingers, 4 a side (ABBAABBA), the lowpass input pair of 16/1 um a side |
| diffpair_p2 | diffpair | pfet_01v8, 2/0.5 um fingers, 2 a side (ABBA) |
| diffpair_p6_min | diffpair | pfet_01v8, 0.42/0.15 um fingers (the minimum), 6 a side, 2 dummies at each end, ring of 0.29 um |
| diffpair_n_short_gate_pads | diffpair | nfet_01v8, 2.695/0.17 um fingers, 2 a side, 2 dummies at each end, ring of 0.605 um |
| ring_p | guardring | ptap around 4 by 3 um |

## Mirror ratio bench

`benches/mirror.sp` feeds each mirror its input current, 1.25 uA per input finger, and holds the output at half the supply. It prints `ratio_err_pct`, the output current over the drawn ratio times the input current, less one, in percent, once for each of mirror_n1, mirror_n4 and mirror_p2 in that order. These are sized for bias distribution (L of 1 um and more), and the row holds them.

mirror_n32 and mirror_p14_min are in the cases to cover the drawing (odd unit counts, four fingers per unit, two dummies, minimum sizes and ring width) in DRC, LVS and LEF. Their errors are printed as `sweep_n32_err_pct` and `sweep_p14_min_err_pct`, which no row judges, so that a user can see what a short mirror does. The three `*_short_dummies` cases hold several dummies at a gate length under 0.2 um, where the dummy gate ties once broke poly.2, and no bench runs them.

The row holds the error within plus or minus 5 %. Every tail of lowpass is fed through one bias-distribution mirror, so a systematic ratio error moves every gm together and f0 with it. The architecture leaves about 8 % of the f0 window for temperature, transistors and centring once the passive corners are taken, and 5 % is the share we give to the mirrors. The error at half the supply is mostly channel-length modulation, because the output sits 0.16 V to 0.38 V away from the diode's own drain voltage (the `vin_*` figures of the same runs).

The figures below are from the `signoff run signoff/primitives.toml` that `.ci/run` made on a clean clone on 2026-12-21, on the extracted netlists (build/signoff/primitives/spec/mirror/CORNER/run.log).

| Corner | mirror_n1 | mirror_n4 | mirror_p2 |
|---|---|---|---|
| tt, 1.8 V, 27 C | 3.29 % | 3.29 % | -0.32 % |
| ss, 1.62 V, 27 C | 1.97 % | 1.97 % | -0.45 % |
| ff, 1.98 V, 27 C | 4.61 % | 4.61 % | -0.19 % |

| Corner | mirror_n32 (sweep) | mirror_p14_min (sweep) |
|---|---|---|
| tt, 1.8 V, 27 C | 5.64 % | 16.3 % |
| ss, 1.62 V, 27 C | 3.41 % | 2.50 % |
| ff, 1.98 V, 27 C | 7.99 % | 43.2 % |

A 0.15 um pfet mirror is no bias mirror. At ff its diode has 0.59 V across it and the output 0.99 V (`vin_p14_min` of the same run), and at minimum length that 0.40 V of difference gives the 43 %. At ss the two differ by 0.05 V and the error is 2.5 %.

mirror_n1 and mirror_n4 read the same because both run 1.25 uA per finger into the same output voltage. The ff corner leaves 0.39 points of margin on the nfet mirrors, where the output sits 0.38 V above the diode.

The bench is compared with a second simulation in `tests/test_mirror_bench.py`. It runs the bench on the schematic views at tt and 27 C, and separately a single diode finger and a single output finger of each device at the same current per finger and the same output voltage. The unit pair shows the channel-length error alone, so the drawn ratio must add nothing, and the two agree within 0.5 points. A ratio off by two would read about +100 % or -50 %, and in and out swapped on the 4:1 mirror would read -94 %.

## Pair offset bench

`benches/offset.sp` runs diffpair_n16, the lowpass input pair, at 2.5 uA a side from an ideal 5 uA tail, with both drains held at 1.2 V and g2 at 0.9 V. A behavioural source drives g1 from the difference of the two drain currents with a loop gain of about 5000, so both sides carry the same current and `offset_mv` is v(g1) - v(g2). The row `pair_offset` takes the sigma of 30 fixed-seed mismatch samples at tt and holds it at 1.7 mV or less.

The kit gives nfet_01v8 a threshold mismatch alone, 3.356 mV um over the square root of the finger's area, times a size factor of 1.098 at 4/1 um (the `delvto` of the kit's subcircuit). One finger then has 1.84 mV, a side of four fingers 0.92 mV, and the difference of two sides 1.30 mV. A 30-sample sigma scatters about 13 % around its true value, so 1.7 mV is about 2.4 of those steps above the hand figure. A pair drawn with half the gate area (2/1 um fingers) would have a true sigma of 1.98 mV, above the limit.

| Source | sigma | mean |
|---|---|---|
| hand figure from the kit's parameters | 1.30 mV | 0 |
| 100 copies of the bench on the schematic view in one ngspice run (`tests/test_offset_bench.py`, seed 20261221) | 1.33 mV | -0.07 mV |
| `signoff run signoff/primitives.toml`, 30 samples on the extracted netlist at tt | 1.43 mV | -0.33 mV |

The signoff figures are from the run made on 2026-12-21 while this step was built (build/signoff/primitives/spec/offset/tt_sample_*/run.log). The test holds the 100 copies within 20 % of the hand figure, where half the gate area would read 41 % high and twice the area 29 % low, and 100 copies scatter about 7 %.
