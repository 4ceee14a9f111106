# kotprim primitives

Every primitive is a frozen dataclass whose constructor checks each parameter against the kit's rules. A value it cannot draw raises a `ValueError` that names the parameter, the value and the rule (for example `w = 0.415: is under the minimum transistor width of 0.42 um (difftap.2)`). Building it returns a `Cell` with the geometry, the `.subckt` and the LEF abstract, drawn from one description. All lengths are in um and must lie on the 0.005 um grid. The LEF's SIZE is the box of everything drawn, so it includes the psdm that stands 0.125 um outside a p-tap ring, and the lower left corner of that box is the origin of both the GDS and the LEF.

Every length has a ceiling, given below with each primitive, and a length over it is refused before anything is drawn. A guard ring's tap is at most 10 um wide in every primitive. The ring holds one row of contacts along the middle of its tap, so a wider tap adds area and no contacts.

A cell name is lower-case letters, digits and `_`, starts with a letter and has at most 64 characters. It must not start with `sky130_fd_pr__`, the prefix of the kit's own devices. A cell named after a kit device (`sky130_fd_pr__nfet_01v8`) clashes with the kit's subcircuit, and ngspice ignored the second definition and stopped with a fatal error when we included such a view after the kit's tt library.

`kotprim build` draws every case before it writes anything. It then writes every view of every cell under a hidden temporary name in its own folder (`.ring_p.lef.PID.part`), keeps each earlier view under a second hidden name (`.ring_p.lef.PID.old`, a hard link) and only then moves each new view to its final name with `os.replace`. A bad case, a failed write or move, SIGINT, SIGTERM or SIGHUP undoes the whole build. Every earlier view is put back, every view that had none before is removed, and so is every hidden file. A signal that comes while that clean-up runs waits until it is done. SIGTERM and SIGHUP end the build with one line and the exit status 128 plus the signal's number. A SIGKILL cannot be caught. It can leave the hidden files beside the views, which no glob of the views takes, and a SIGKILL during the moves leaves some views new and the others as they were. `kotprim symbol` and designs/lowpass/layout.py write their files the same way (`views.install`). An error while drawing is reported as one line, never a traceback, and `--out ""` is refused. A case file that is a folder is refused as a folder.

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
| w | 1.0 | each finger, from 0.42 (difftap.2) to 100, and no point of the diffusion more than 14.9 um from the ring's contacts (LU.2, LU.3) |
| l | 1.0 | from 0.15 (poly.1a) to 20, the longest gate the kit's models bin |
| fingers | 2 | per unit, even, 2 to 16 |
| ratio | 1 | out over in, an integer or `"p/q"`, greater than 0, with p and q at most 32 once reduced, and at most 16 when both are odd, because both counts are then doubled |
| dummies | 1 | dummy fingers at each end, 1 to 4 |
| ring_width | 0.41 | tap width of the guard ring, from 0.29 (difftap.4) to 10 |

As in the transistor, the constructor draws the cell and refuses a `w` that leaves any point of the diffusion more than 14.9 um from the ring's contacts, and the message gives the distance. A ratio past its limit is refused before the unit order is made, so even a ratio of 1e11 is refused at once. In a 4:1 mirror of 4 fingers a unit at l = 2 um (22 gates) this holds `w` to 25.92 um (mirror_latchup), while the same mirror with 2 fingers a unit (12 gates, a row 27.6 um long) takes `w` up to 100 um.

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
| w | 1.0 | each finger, from 0.42 (difftap.2) to 100, and no point of the diffusion more than 14.9 um from the ring's contacts (LU.2, LU.3) |
| l | 1.0 | from 0.15 (poly.1a) to 20, the longest gate the kit's models bin |
| fingers | 2 | per side, even, 2 to 16 |
| dummies | 1 | dummy fingers at each end, 1 to 4 |
| ring_width | 0.41 | tap width of the guard ring, from 0.29 (difftap.4) to 10 |

The constructor refuses a `w` that leaves the diffusion more than 14.9 um from the ring's contacts, as in the mirror and the transistor. With 8 fingers a side at l = 2 um (18 gates) this holds `w` to 24.76 um (diffpair_latchup).

## Transistor

The transistor is one device on its own, for a start-up device, a diode or a switch. It is one row of `fingers` fingers on a shared diffusion. Source and drain columns alternate from a source at the left, so an even count ends on a source and an odd count on a drain. All gates join one poly bar above the row, contacted above every inner column, and a single finger has a pad of its own centred on its gate. Each gate contact runs up in li1 to the met1 bus of g above the row. Below the row, two met1 buses carry d and s across the whole width, d nearer the row, and each column drops to its own bus in li1. The row is closed by a guard ring of p-tap (nfet) or n-tap in the nwell (pfet), which is the body port. A diode is the same cell with d and g joined one level up.

`dummies` dummy fingers at each end have their gates on s and share one poly bar below the row at each end, as in the mirror. Every dummy column is a source, so with an even finger count every dummy has all three terminals on s. With an odd count the inner dummy at the right shares the end drain column. It is held off with its gate on its source, and the SPICE view holds it as an off device on d.

Magic's latch-up rules LU.2 and LU.3 grow the tap contacts by 14.915 um in square steps and want all diffusion inside. The ring's contacts are the cell's only taps, so a wide finger in a long row breaks the rule although the ring is closed. The constructor therefore draws the cell and refuses a `w` that leaves any point of the diffusion more than 14.9 um from the ring's contacts along x or y, and the message gives the distance. A wider ring moves its contacts away from the row, so when the same row in a ring of 0.29 um would be within reach, the message also offers a narrower ring. `ring_width` is checked against its own limit of 10 um first. In a row longer than about 30 um this holds `w` to about 25.7 um, while a short row takes `w` up to 100 um. In a scratch sweep across that edge, Magic passed every cell with the diffusion up to 14.912 um from the contacts and failed every cell from 14.917 um.

| Port | Description |
|---|---|
| d | drain |
| g | gate of every finger |
| s | source, and the gates of every dummy |
| b | body, the guard ring (substrate for nfet_01v8, the nwell for pfet_01v8) |

| Parameter | Default | Limit |
|---|---|---|
| device | nfet_01v8 | nfet_01v8 or pfet_01v8 |
| w | 1.0 | each finger, from 0.42 (difftap.2) to 100, and no point of the diffusion more than 14.9 um from the ring's contacts (LU.2, LU.3) |
| l | 1.0 | from 0.15 (poly.1a) to 20, the longest gate the kit's models bin |
| fingers | 1 | 1 to 16 |
| dummies | 0 | dummy fingers at each end, 0 to 4 |
| ring_width | 0.41 | tap width of the guard ring, from 0.29 (difftap.4) to 10 |

The SPICE view has one instance of the kit device per finger and per dummy, and no `m=`. The LEF view has every port as a met1 pin and all other li1 and met1 as obstructions. `tests/test_transistor.py` extracts the devices of the drawn layout with klayout and compares them with the SPICE view by drain and source, gate, w and l. It does this for odd and even finger counts, with and without dummies, for both devices.

## Poly resistor array

The array is one row of parallel poly strips of one of the kit's precision resistors, res_xhigh_po (2000 Ohm per square) or res_high_po (325 Ohm per square), all of one width `w` and one body length `l`. Each group has `segments` strips, joined in series or in parallel. The strips of all groups lie in a common-centroid order, by default the groups followed by their mirror image and repeated (`ABBA`, `ABBAABBA`, `ABCCBA`), so that every group shares the centre of the row. An odd segment count fits such an order only with one group. Any other order can be given as `order`, and the constructor refuses it unless every group has its segments and its centroid at the row's centre. `dummies` strips at each end are whole strips with both heads on `b`.

Each strip is drawn as Magic and the kit's deck read a precision resistor. The body is poly under a poly_rs marker (66/13) of exactly `w` by `l`. Each head runs 2.08 um of poly beyond the marker and holds licon slots of 0.19 by 2.0 um (licon.1b, licon.1c) that end at the marker's edge. There is one slot at 0.35 and 0.69 um, two at 1.41, four at 2.85 and eight at 5.73, as rpm.1g to rpm.1k allow. One urpm box (res_xhigh_po) or rpm box (res_high_po) covers the row 0.2 um beyond the poly (rpm.3), one npc box 0.095 um beyond it (rpm.5), and psdm fills the inside of the ring. Magic takes the 0.08 um of marker next to each slot as contact and adds 0.16 um back to the length, so it extracts the kit's sized device, for example `sky130_fd_pr__res_xhigh_po_0p69`, with the drawn `l`. Strips stand 0.21 um apart (poly.2). At w = 0.35 they stand 0.35 um apart, because the slots of neighbouring strips would otherwise come closer than 0.51 um (licon.2c).

Each head is covered in li1. At both ends of the row, met1 tracks join the heads. The series joins come first, packed by their left ends, and then one track for each port, which spans all the groups' strips. The first four tracks at each end lie over the heads, so their mcons sit on the slots, and li1 runs beyond a head only to a further track. The port tracks run `a_1`, `b_1` and so on outwards, and then the second ports in the reverse order of the groups. The two ends of every group then lie as far from their heads in total as those of any other group. The dummy heads at each end are joined in li1 to the side of the ring. The row is closed by a p-tap guard ring 0.48 um from the poly (poly.9), which is the body port.

| Port | Description |
|---|---|
| G_1, G_2 | the two ends of group G, where a series group starts at G_1 on the lower head of its leftmost strip |
| b | body, the guard ring and every dummy strip |

| Parameter | Default | Limit |
|---|---|---|
| device | res_xhigh_po | res_xhigh_po or res_high_po |
| w | 0.69 | 0.35, 0.69, 1.41, 2.85 or 5.73 (rpm.1b to rpm.1f) |
| l | 10.0 | each segment, from 0.51 (P+ poly.1a) to 1000 |
| segments | 2 | per group, 1 to 16 |
| join | series | series or parallel |
| groups | 2 | a count, named a, b and so on, or a list of 1 to 8 names of lower-case letters and digits |
| order | none | the letters A, B and so on for the groups in turn, each group `segments` times with its centroid at the row's centre |
| dummies | 1 | dummy strips at each end, 1 to 4 |
| ring_width | 0.41 | tap width of the guard ring, from 0.29 (difftap.4) to 10 |

The kit's generators in Magic and KLayout draw these resistors down to l = 0.5 um. Magic checks the body less its two 0.08 um contact overlaps against the 0.35 um width rule of P+ poly.1a, and we found that a res_xhigh_po_0p35 of 0.5 um drawn by Magic's own generator fails Magic's full DRC. We take 0.51 um as the minimum.

The SPICE view has one instance of the kit's sized device per strip, with its `l` and no `m=`, dummies included with all three terminals on `b`. The LEF view has every port as a met1 pin and all other li1 and met1 as obstructions.

## MIM capacitor array

The array is a grid of cap_mim_m3_1 units, each a capm plate of `w` by `l` um on its own met3 bottom plate. `rows` by `columns` units are shared among the groups, and every unit left over is a dummy. A ring of dummy units surrounds the grid unless `dummies` is false. The units of each group lie in pairs placed point-symmetric about the centre of the grid, so every group shares the grid's centroid. A group with an odd unit count takes the centre unit, which only a grid with an odd number of units has. A group named in `split` is drawn as two anti-parallel halves, each itself on the common centroid. Half a has its top plate on `G_p` and its bottom plate on `G_n`, and half b the reverse, so both ports of a floating capacitor see the same bottom-plate parasitic.

Each unit's top plate reaches a met4 track over its column through a column of via3, and its bottom plate reaches a met2 track below its row through a met3 tab and a via2. Every track runs the whole column or row and ends on a met3 bus outside the array, above it for the top plates and to the right of it for the bottom plates. A net with both top and bottom plates (the two nets of a split group, and `dummy`) joins its two buses at the corner, and these nets take the outermost buses, so that no bus crosses another. Wherever the array has a dummy net, a dummy track runs before, between and after the groups' tracks, which keeps one group's wiring away from the next. Bottom plates stand 1.2 um apart (capm.2b), and every met3 of another net at least 1.34 um from a capm, which is Magic's form of the rule.

| Port | Description |
|---|---|
| G_top, G_bot | top and bottom plate of group G |
| G_p, G_n | the two ports of a split group G |
| dummy | every dummy unit, top and bottom plate joined, and the shield tracks; tie it to ground |

| Parameter | Default | Limit |
|---|---|---|
| w, l | 5.0 | each unit, from 1.0 (capm.1) to 30, the largest unit that the kit's Magic generator draws (its wmax and lmax), and w wide enough for the met4 tracks of a column (0.48 um plus 0.7 um for each track after the first) |
| rows, columns | 2 | units shared among the groups, 1 to 40 each, at most 400 units with the ring |
| groups | a = 2, b = 2 | a table of names and unit counts, at most rows times columns units in all |
| split | none | groups drawn as two anti-parallel halves, each with an even unit count |
| dummies | true | a ring of dummy units |

The SPICE view has one cap_mim_m3_1 instance per unit, top plate first, dummies included. The LEF view has every port as a met3 pin and all other met2, met3 and met4 as obstructions.

## Guard ring

The guard ring is a closed ring of tap around an inner box of `w` by `h` um, with contacts, li1 and met1 all round and the single port `b` on met1. A `ptap` ring is p+ tap on the substrate. An `ntap` ring is n+ tap inside an nwell that covers the ring with 0.18 um to spare (difftap.10). The inner box must be at least 1.0 um each way, so that every side holds a contact, and at most 1000 um, the same ceiling as a resistor segment's. The tap width `width` must be from 0.29 um to 10 um.

The lone ring has no device, and signoff's LVS refuses a cell whose schematic holds no device. That item stands open in `signoff/pending` as a tool row, and `tests/test_ring.py` checks the ring's connectivity in its place.

## Guard-ring rule

`kotprim check GDS [GDS ...] [--cell NAME]` runs the library's own layout rule, `guardring.1`, which the kit's deck does not have. Every MOS device region (a merged piece of diff touched by poly, a diffusion island that can hold many devices) must lie in the hole of a closed tap ring of the right kind. An nfet needs p-tap (tap in psdm outside nwell) and a pfet, which is any device region over nwell, needs n-tap (tap in nsdm inside nwell). The ring's inner edge must lie within 5.0 um of the device's bounding box on each of the four sides, and the ring's tap must hold a contact on each of its four sides. A side runs between the corners of the hole, and a contact counts for it only when the contact lies wholly in that side's tap. A cut in a corner counts for no side, because it would otherwise count for both sides it joins, and two cuts at opposite corners would pass as a contact on all four. Every kotprim primitive draws its ring's inner edge within 2.74 um of its row, and the limit keeps a ring drawn around a whole block from counting as a device's own guard ring. The rule reads only the GDS, so a removed ring, a gap in its tap or a side without contacts is flagged even where the kit's DRC and LVS pass. Each device needs a ring of its own. Two devices that share one ring pass only while the ring lies within 5 um of each of them, so a primitive's ring cannot yet be left out for placement inside a larger ring.

A passing layout prints one line with the count of MOS devices, each a gate (a merged piece of poly over diff), and the count of diffusion islands that hold them, for example `12 MOS devices in 1 diffusion island checked` for mirror_n4. Each violation is one line, `guardring.1: PATH CELL: nfet device at (X, Y) um: WHAT`, where the device is the diffusion island and WHAT says which ring is missing, whether a ring of the wrong kind encloses the device, on which side and how far the nearest closed ring lies, or which sides of the ring have no contact. The command exits 1 on any violation. A missing, unreadable or non-GDS file, a folder, a cyclic cell hierarchy, a layout with no cell or no shapes, an unknown `--cell`, several top cells without `--cell`, and a layout with no MOS device are failures that exit 2 and are never a pass. The cell references are read from the stream before klayout reads it, because klayout stops on a cycle with an internal error of its own.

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
| cap_small | caparray | 5 by 5 um units, 2 by 2 with a ring of dummies, groups a and b of 2 units |
| lp_c2, lp_c3 | caparray | 9.245 by 9.245 um units, 4 by 4 and 4 by 8 with a ring of dummies each, c2 of 16 units and c3 of 32, both split: lowpass's own C2 and C3, links to designs/lowpass/cells so that the bench follows the block's sizing |
| res_sense_xhigh | resarray | res_xhigh_po, 0.69/55 um strips, 6 in series a group, groups p and n (ABBA repeated), 1.04 MOhm each, the CMFB sense pair |
| res_bias_high | resarray | res_high_po, 1.41/42 um strips, 4 in series, one group, 39.8 kOhm |
| res_small | resarray | res_high_po, 0.35/0.51 um strips (the minimum), 2 in parallel a group, groups a and b (ABBA), 735 Ohm each |
| res_wide | resarray | res_xhigh_po, 5.73/2 um strips, 3 in series, one group, 2 dummies at each end, ring of 0.29 um, 2.21 kOhm |
| mirror_latchup | mirror | nfet_01v8, 25.92/2 um fingers, 4 a unit, ratio 4, the widest finger that LU.2 allows in this row |
| diffpair_latchup | diffpair | nfet_01v8, 24.76/2 um fingers, 8 a side, the widest finger that LU.2 allows in this row |
| fet_n_startup | transistor | nfet_01v8, one 1/4 um finger, a start-up device |
| fet_p_min | transistor | pfet_01v8, 0.42/0.15 um fingers (the minimum), 2 fingers |
| fet_n_wide | transistor | nfet_01v8, 5/0.5 um fingers, 6 fingers, 2 dummies at each end |
| fet_p_latchup | transistor | pfet_01v8, 25.705/2.19 um fingers, 16 fingers, 4 dummies at each end, ring of 0.605 um, the widest finger that LU.3 allows in this row |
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


## Capacitor bench

`benches/caparray.sp` drives one port of each group with 1 V at 1 MHz, holds every other port at 0 V, and takes the capacitance from the current into the group's other port. It prints `cap_err_pct`, the capacitance over the kit's nominal for the group's drawn units, less one, in percent, for cap_small's a and b and for lp_c2's c2 and lp_c3's c3 in that order, and the capacitances themselves as `*_pf`. The kit's cap_mim_m3_1 is 2 fF/um2 over (w + 0.15 um) by (l + 0.15 um), so lowpass's 9.245 um unit is 176.5 fF, C2 of 16 units 2.825 pF and C3 of 32 units 5.649 pF. The bench holds the unit's nominal as a number, so a change of the block's unit side must change it too, and tests/test_caparray.py fails until it does.

The row `cap_value` holds the error from 0 % to 6 %. The configuration has no cap corner, so the kit's model gives exactly the nominal at tt, ss and ff, and on the extracted netlist every difference is wiring between the group's two nets, which can only add. The upper limit keeps that wiring under 6 %, so that a design sized from the nominal is off by no more than that, and the lower limit fails an array with a unit missing (C2 reads 6.3 % low and C3 3.1 % low, before the wiring).

| Group | Nominal | Extracted, tt | Error |
|---|---|---|---|
| cap_small a | 0.1061 pF | 0.1074 pF | 1.23 % |
| cap_small b | 0.1061 pF | 0.1074 pF | 1.25 % |
| lp_c2 c2 | 2.825 pF | 2.899 pF | 2.64 % |
| lp_c3 c3 | 5.649 pF | 5.786 pF | 2.43 % |

These are from `signoff run signoff/primitives.toml` on 2026-12-22, on the tree after commit dc682e1 with the unit of 9.245 um (build/signoff/primitives/spec/caparray/tt/run.log), and ss and ff read the same. In the netlists that run extracted, the wiring between c2_p and c2_n is 75 fF and between c3_p and c3_n 138 fF, each net has 82 fF to 86 fF (C2) and 148 fF to 153 fF (C3) to the dummy net, which the lowpass layout ties to ground, and 19 fF to 36 fF to the substrate. About 1.8 fF of the wiring between the two nets comes from each unit, where Magic puts the fringe of the met4 track over the unit onto the met3 bottom plate below the capm.

The block's first array, lp_cmain, held C2 and C3 side by side in one common centroid. Its extraction gave each net of C2 38 fF to 52 fF to each net of C3, 168 fF in all, and an earlier drawing without the dummy tracks gave 162 fF between c2_p and c3_n but 34 fF between c2_n and c3_p, because the tracks of c2_p and c3_n lay side by side in every column. With the two arrays apart, a step of the block's input common mode no longer reaches y through them.

`tests/test_caparray.py` runs the same bench on the schematic views, where no wiring exists, and holds each group within 0.1 % of the hand figure from the case file. Half or twice the units, or C2 and C3 swapped, would read 50 % off or more.

## Resistor bench

`benches/resistor.sp` feeds each group of the four resistor cases a small current from the supply, with the group's second port and the body at ground, so that each group drops 0.15 V to 0.22 V. It prints the resistance of each group as `r_CASE_GROUP` in Ohm, and `res_err_pct`, the resistance over the kit's nominal for the drawn size at 27 C, less one, in percent. The order is sense p, sense n, bias, small a, small b and wide. The deck computes each nominal from the kit's cards, as the squares of the effective body times the sheet resistance, plus the heads.

| Device | Nominal of one strip, w and l in um |
|---|---|
| res_xhigh_po | 2000 (l - 0.0592) / weff + 2 x 188.2 / (weff + 1.41), with weff = w - 0.056 - 0.0672 max(0.69 - w, 0) |
| res_high_po | 325 (l + 0.247) / weff x (1 - 3 x 0.514e-3 + 9 x 0.122e-5) + 345.83 / (weff + 0.1558), with weff = w - 0.001 - 0.0672 max(0.69 - w, 0) |

The row `resistor_value` holds the error within plus or minus 4 %. The configuration's corners reach these resistors only through the poly width of the models (sw_polycd, 5.5 nm a side). That moves res_high_po by -2.76 % at ss and +2.93 % at ff at w = 0.35 um, and by 0.78 % at 1.41 um, and it leaves res_xhigh_po within 0.03 %. The limit holds the narrowest strip's corners with a point to spare. A drawn size that the extraction reads otherwise moves far more. A width one step off reads about -50 % or +100 %, a segment more or less in the bias resistor 25 %, the bias resistor joined in parallel -94 %, and a 0.51 um strip extracted with its 0.16 um of contact overlap 11 % high.

The figures below are from `signoff run signoff/primitives.toml --only drc,lvs,lef,pex,spec` on the extracted netlists, made on 2026-12-21 in a scratch copy of the project that held only the four resistor cases (/tmp/resarray-check, build/signoff/primitives/spec/resistor/CORNER/run.log).

| Corner | sense p | sense n | bias | small a | small b | wide |
|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | -0.006 % | -0.006 % | 0.000 % | 0.000 % | 0.000 % | -0.021 % |
| ss, 1.62 V, 27 C | -0.006 % | -0.006 % | -0.77 % | -2.76 % | -2.76 % | -0.021 % |
| ff, 1.98 V, 27 C | -0.006 % | -0.006 % | 0.79 % | 2.93 % | 2.93 % | -0.021 % |

The row does not see the kit's resistance corners, because no corner of the configuration sets `res`. At those corners the kit moves the sheet resistance of res_high_po by +14 % and -15 %, that of res_xhigh_po by 15 % either way, and the heads by 12.5 %. We did not run them.

signoff extracts these cells with capacitance only, so the row sees no wiring resistance either. In a scratch run with `parasitics = "rc"` on 2026-12-21 (/tmp/resarray-check/rc), Magic put 24 Ohm to 44 Ohm between each port and each head of res_small, and at tt the groups read +0.02 % (sense), +0.14 % (bias), +4.6 % (small) and +0.81 % (wide) over the nominal. The two groups of res_small agreed within 0.04 %, and so did the two of res_sense_xhigh. A drawing with every track beyond the heads and the port tracks in group order read +14.3 % and +17.1 % for the two groups of res_small in the same kind of run. A resistor under about 1 kOhm must be sized with its wiring. We did not find out how much of that wiring is Magic counting the slot contact, which the kit's head resistance already holds.

The bench is compared with a hand calculation in `tests/test_resarray.py`. The test runs the bench on the schematic views at tt and 27 C and takes a hand figure for each group from its case file and the kit's cards. It reads the sheet resistances and the temperature coefficients from the kit and checks that the cards still hold every other term it uses. Each group must lie within 1 % of its hand figure, where a factor of two reads +100 % or -50 % and a segment more or less in the bias resistor 25 %.

| Group | Hand figure | Bench, schematic, tt | Bench, extracted, tt |
|---|---|---|---|
| res_sense_xhigh p and n | 1.04099 MOhm | 1.04095 MOhm | 1.04094 MOhm |
| res_bias_high a | 39.803 kOhm | 39.803 kOhm | 39.803 kOhm |
| res_small a and b | 735.4 Ohm | 735.4 Ohm | 735.4 Ohm |
| res_wide r | 2211.7 Ohm | 2211.3 Ohm | 2211.3 Ohm |

res_xhigh_po reads up to 0.02 % under its hand figure through its voltage coefficient and the temperature coefficient of its heads, which the hand figure leaves out.

## Poly resistors over temperature in ngspice

`tests/test_kit_resistors.py` simulates one res_xhigh_po and one res_high_po, both w = 1.41 um and l = 20 um, at 10 uA in one ngspice run at -40, 27 and 85 C. The second column is our hand figure from the coefficients on the card of res_xhigh_po.

| Temperature | res_xhigh_po in ngspice | res_xhigh_po by its card | res_high_po in ngspice |
|---|---|---|---|
| -40 C | 29.586 kOhm | 34.65 kOhm | 4.751 kOhm |
| 27 C | 29.590 kOhm | 29.45 kOhm | 4.884 kOhm |
| 85 C | 29.580 kOhm | 25.50 kOhm | 5.040 kOhm |

The card of res_xhigh_po writes the body as a resistor whose value is an expression of v(t1,t2), for its voltage coefficient, and puts tc1 = -2.47e-3 per K and tc2 = 2.7e-6 per K2 on its model. ngspice turns such a resistor into a behavioural source (`b.xxhigh.x0.brbody` in its expanded listing), which takes no coefficient from the model. Only the heads keep theirs. res_xhigh_po therefore reads the same within 0.04 % from -40 C to 85 C, where the card means +17 % at -40 C and -14 % at 85 C against the simulated value. res_high_po follows its card's 0.514e-3 per K and 0.122e-5 per K2. The test holds res_xhigh_po flat within 0.1 % and res_high_po within 0.1 % of its card, so a kit or an ngspice that restores the coefficient fails it and tells us.

A current set by a res_xhigh_po shows no drift from that resistor in simulation, though by its card the resistor moves by about 30 % over the range. The CMFB sense pair divides by a ratio of two equal res_xhigh_po and does not care. A bias current from a res_xhigh_po does, and lowpass's temperature benches must allow for it, for instance by biasing from res_high_po, which ngspice does move with temperature.
