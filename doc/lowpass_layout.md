# lowpass layout

The layout of lowpass follows the hierarchy of its schematic. designs/lowpass/lowpass.spice holds the parts as subcircuits (lp_bias, lp_gm, lp_loads, lp_cmfb), and lowpass instantiates them together with the capacitor arrays lp_c2, lp_c3 and lp_ccomp. designs/lowpass/layout.py draws each part from the block's own kotprim cells (`make parts`, GDS, SPICE and LEF under build/parts) and then the block from its parts (`make lowpass`, build/gds/lowpass.gds and build/block/lowpass.lef, committed as lef/block/lowpass.lef). Each part is signed off as a cell of its own in signoff/lowpass_parts.toml (DRC in KLayout and Magic, LVS, extraction, LEF and the part's own figures at tt, ss and ff), so that a short or an open is found in a part of a few devices, and the block in signoff/lowpass.toml and signoff/lowpass_crossings.toml, where every row runs on Magic's extraction.

| Part | Holds | Instances in lowpass | Ports |
|---|---|---|---|
| lp_gm | one input pair (lp_pair) and its tail (lp_ntail) | 4 (xgr, xg1, xg2, xgo) | d1 d2 g1 g2 nb vss |
| lp_loads | every pmos load of the inputs, y and the outputs | 1 (xloads) | inp inn yp yn outp outn pb cmg1 cmg2 vdd |
| lp_cmfb | one common-mode loop: sense resistors, CMFB pair, its tail and its pmos diode | 2 (xcmfb1, xcmfb2) | p n sm cmref cmg nb vdd vss |
| lp_bias | PTAT reference, start-up, distribution to nb and pb, common-mode reference, gate capacitors on pg, pb and nb | 1 (xbias) | nb pb cmref vdd vss |
| lp_c2, lp_c3 | C2 and C3, each a kotprim cell itself | 1 each (xc2, xc3) | c2_p c2_n dummy, c3_p c3_n dummy |
| lp_ccomp | the four compensation capacitors, the kotprim cell itself | 1 (xcc) | f1_top to f4_bot |

The split keeps every device and the order in which the netlist names them, so ngspice draws the same mismatch for each device as before. The sense nodes sm1 and sm2 and the nodes yp and yn stay nets of the top, because the benches start the operating point from them and a layout fault reaches only nets labelled in the top cell. They are labelled there but are not ports of the block (see Labels, pins and the abstract).

## How a part is drawn

Every kotprim cell closes its own ring of tap, li1 and met1 around its met1 buses, so no wire may leave a cell on li1 or met1. A part is therefore two rows of its cells about one horizontal routing channel.

- The upper row stands as drawn and the lower row is mirrored about the x axis, so that the buses of both rows face the channel.
- Cells of a row stand 2 um apart, more than the 1.27 um of nwell.2a, so the wells of two pmos cells never come close. Each row stands 1 um from the channel.
- Each net of the part has one met3 track of 0.4 um in the channel, on a 0.8 um pitch.
- Each net of each cell has one met2 line of 0.3 um that takes a via1 on every bus of that net it crosses, inside the cell's ring, and a via2 onto the net's track. The via1 pads are drawn along the bus, so they stay within its 0.29 um.
- The lines of a channel are placed from left to right, each at the least x that keeps 0.52 um from every line whose vertical span it shares. Two lines may share an x where their spans do not meet. At 0.52 um the met2 pads of two via2 on one track keep m2.2 between them.
- Ports are labelled on met3 at the part's left edge, where their tracks end. vdd and vss are POWER and GROUND in the LEF.
- The LEF size holds everything drawn. The psdm around a p-tap ring stands 0.125 um outside the ring, so a part whose cells have such rings at its edge is up to 0.25 um wider and taller than the box of the rings that the placement uses. Every kotprim cell is written the same way, with the corner of everything drawn at the origin of its GDS and LEF.
- The differential halves of lp_loads stand one above the other. The first nets of its pairs (inp, yp, outp) take the tracks from the top of the channel down and the second nets (inn, yn, outn) from the bottom up, so both halves of a pair have stubs of equal length and mirrored neighbours. In lp_gm and lp_cmfb both nets of a pair come from one cell (d1 and d2, g1 and g2, p and n), so they take neighbouring tracks of equal length, and their stubs differ by one track pitch, 0.8 um of met2.
- The placement is computed from the cells' bounding boxes and the short table of rows in layout.py (`ROWS`), never from typed coordinates.
- layout.py refuses a placement in which the boxes of two cells, or a cell's box and the channel, overlap, and a cell that would stand off the 5 nm grid. Boxes may abut. The block is held to the same rule for its parts and its channels.

Only lp_loads, which holds nothing but pmos, could stand in an n-tap ring of its own. It does not need one at this step, because every cell keeps its own ring and the guard-ring rule passes on it.

## Parts

Sizes are the LEF sizes of the parts from `make parts`, and areas are signoff's figures (`CELL.area_um2`) from the run below.

| Part | Width (um) | Height (um) | Area (um2) | Picture |
|---|---|---|---|---|
| lp_gm | 17.255 | 23.575 | 406.8 | ![lp_gm](lowpass_layout/lp_gm.png) |
| lp_loads | 59.930 | 20.930 | 1,254.3 | ![lp_loads](lowpass_layout/lp_loads.png) |
| lp_cmfb | 25.420 | 78.910 | 2,005.9 | ![lp_cmfb](lowpass_layout/lp_cmfb.png) |
| lp_bias | 176.000 | 57.280 | 10,081 | ![lp_bias](lowpass_layout/lp_bias.png) |
| lp_c2 | 68.150 | 78.975 | 5,382.1 | ![lp_c2](lowpass_layout/lp_c2.png) |
| lp_c3 | 111.050 | 78.975 | 8,770.2 | ![lp_c3](lowpass_layout/lp_c3.png) |
| lp_ccomp | 39.320 | 26.645 | 1,047.7 | ![lp_ccomp](lowpass_layout/lp_ccomp.png) |

The pictures are drawn by designs/lowpass/picture.py from build/parts (`python3 designs/lowpass/picture.py` after `make parts` and `make lowpass`), in the kit's layer colours with implants and wells left out. The script checks every GDS before it draws, and the committed pictures are replaced only when all eight are drawn within their sizes (150 kB for a part, 200 kB for the block).

- lp_gm puts the pair above the channel and its tail below. Its seven tracks carry d1, d2, g1, g2, nb, the pair's source and vss.
- lp_loads puts the p halves of the five loads above the channel and the n halves below, so each pair of loads shares its column. inp and inn, and yp and yn, have mirrored neighbours. outp and outn border the middle nets of the channel, outp beside cmg1 and outn beside vdd, so only their stubs are matched.
- lp_cmfb puts the sense resistors (lp_rsense, 62 um tall) and the pmos diode above the channel, and the CMFB pair and its tail below.
- lp_bias puts its short cells above the channel (the start-up pull-ups and kick device, the reference's pmos mirror, the copy to nb, the nb diode, the pb unit and the pb diode), none taller than 6.9 um. Below stand the reference's nmos, lp_rbias, the start-up sense device, the three gate capacitors and the common-mode replica with its pmos and lp_rcm. lp_rcm (38.7 um tall) and lp_rbias (37.9 um) set the height of the lower row, and the gate capacitors stand 28.5 um tall beside them. Before the fold lp_rcm stood 70.9 um tall (Folding lp_bias, below).
- lp_c2 and lp_c3 are the two MIM arrays of C2 and C3, each with its own ring of dummy units. They were one array (lp_cmain), where the units of C2 and C3 stood side by side and coupled about 170 fF from the inputs to y, which a step of the inputs' common mode carried into the y loop (doc/lowpass_design.md).

### Folding lp_bias

lp_bias was 165.525 um by 88.685 um, because lp_rcm, 16 segments of res_high_po 1.41 by 65 um in series, stood 70.9 um tall under nmos cells of 8 um. lp_rcm is now 32 segments of 1.41 by 31.895 um in two groups of 16 (r1 and r2), which resarray interleaves (ABBA) between one dummy strip at each end. The part joins the groups in series at the net crm, which takes a track of its own in the channel. The rows were re-balanced so that both are about 174 um long.

| lp_bias | Commit | Width (um) | Height (um) | Area (um2) |
|---|---|---|---|---|
| before | 71e7e0d | 165.525 | 88.685 | 14,679.6 |
| after | 8bfb9b7 | 176.000 | 57.280 | 10,081.3 |

Sizes are the LEF sizes from `make parts`, and areas are `lp_bias.area_um2` of `signoff run signoff/lowpass_parts.toml -j 2` on the tree of each commit, on 2026-12-22.

The part is 10.5 um wider than before. No two rows of these cells can be as narrow as lp_c3 (111.05 um). The cells other than the resistors are 240.3 um wide together, so with 2 um between cells two rows need at least 134 um each before any resistor is placed, and at least 160 um with the resistors unfolded. We searched every split of the 18 cells into two rows from their boxes, for each of several folds, and compared the area of the best split:

| lp_rcm | lp_rbias | Width (um) | Height (um) | Area (um2) |
|---|---|---|---|---|
| 16 segments of 65 um | 8 of 32 um | 162.9 | 88.8 | 14,450 |
| 32 of 31.895 um, two groups | 8 of 32 um | 176.1 | 57.4 | 10,110 |
| 48 of 20.86 um, three groups | 12 of 20.93 um | 191.8 | 50.2 | 9,620 |

These are sums of the cells' boxes, gaps and channel, and the drawn part of the second fold came out as in the table above. The third saves another 490 um2 in the part but is 16 um wider, and lp_bias sets the width of the block's left column, so we took the second. lp_rbias keeps its 8 segments of 32 um, because it is no taller than lp_rcm at 32 segments, and folding it would only lengthen the lower row. With the block's placement as it stands, `make lowpass` at 8bfb9b7 drew the block 242.490 um by 298.675 um. We did not sign the block off.

Each segment of res_high_po has a head of its own besides the body (rhead_ps on the kit's card), so 32 segments need 1,020.6 um of body where 16 needed 1,040 um. The length was computed from the card in libs.tech/combined, which signoff and the tests use, and checked in ngspice with one current source into each resistor:

| Corner | Temperature | 16 by 65 um (kOhm) | 32 by 31.895 um (kOhm) | Difference |
|---|---|---|---|---|
| tt | 27 C | 243.966 | 243.953 | -0.005 % |
| tt | -40 C | 237.110 | 237.198 | +0.037 % |
| tt | 85 C | 252.030 | 251.899 | -0.052 % |
| ss | 27 C | 242.078 | 242.069 | -0.004 % |
| ss | -40 C | 235.276 | 235.366 | +0.039 % |
| ss | 85 C | 250.081 | 249.953 | -0.051 % |
| ff | 27 C | 245.882 | 245.867 | -0.006 % |
| ff | -40 C | 238.973 | 239.059 | +0.036 % |
| ff | 85 C | 254.010 | 253.875 | -0.053 % |

The two forms part by under 0.06 % from -40 C to 85 C at every corner. tests/test_bias_bench.py holds lp_rcm within 0.2 % of its former resistance at tt from -40 C to 85 C. The card in libs.tech/ngspice has another head (rcon) and gives the new form 0.11 % less at l = 31.895 um.

In the same two runs cmref fell by 0.014 mV to 0.023 mV, and nb and pb read the same to every printed digit:

| Row | Corner | Before (71e7e0d) | After (8bfb9b7) |
|---|---|---|---|
| bias_cmref (V) | tt | 0.936582 | 0.936563 |
| bias_cmref (V) | ss | 0.941944 | 0.941930 |
| bias_cmref (V) | ff | 0.930201 | 0.930178 |
| bias_nb (uA) | tt, ss, ff | 2.5321, 2.50824, 2.55277 | 2.5321, 2.50824, 2.55277 |
| bias_pb (uA) | tt, ss, ff | 2.52305, 2.47586, 2.56403 | 2.52305, 2.47586, 2.56403 |

LVS of lp_bias now matches 91 devices where it matched 75, and its extraction holds 559.9 fF of wiring against 508.9 fF.

lp_rcm now holds 32 segments where it held 16, so the Monte Carlo samples of the block will draw their mismatch onto other devices than before.

## Sign-off of the parts

`signoff run signoff/lowpass_parts.toml` on 2026-12-21, on the tree of the commit that assembled the block, with the same result at the commit that added layout.py:

| Check | Result |
|---|---|
| drc | 6 of 6 parts pass, in KLayout and in Magic |
| lvs | 6 of 6 parts match (lp_bias: 21 devices and 11 nets after parallel fingers merge) |
| pex | 6 of 6 |
| lef | 18 of 18 items |
| spec | open, a tool row of signoff/pending: signoff's analog kind needs a binding row measured by a bench, and the parts have none of their own |

Since commit fe12b4d each part has rows of its own, measured by a bench at tt, ss and ff (doc/lowpass_design.md, Figures of the parts), and the tool row has left signoff/pending. After the review of those rows added the rows on cmref, the sense resistors and the plates of C2 and C3 and narrowed the gm and bias windows, `signoff run signoff/lowpass_parts.toml -j 2` on the tree of commit 59960ba, on 2026-12-22, ended in SIGNOFF PASS, with spec 13 of 13 items and drc, lvs, pex and lef as above.

On 2026-12-22, on the tree of the commit that obstructed the whole block in its LEF (265c2cf), `signoff run signoff/lowpass_parts.toml --only lef,rebuilt,lvs,drc,pex` passed lef (21 of 21 items), lvs, pex and drc on all seven parts, with the areas of the table above.

On 2026-12-22, on the tree of commit 8bfb9b7, which folded lp_rcm, `signoff run signoff/lowpass_parts.toml -j 2` ended in SIGNOFF PASS, with lef 21 of 21 items, drc, lvs and pex on all seven parts and spec 13 of 13 items (bias_nb, bias_pb and bias_cmref among them).

Every part with a MOS device (lp_gm, lp_loads, lp_cmfb, lp_bias) passes `kotprim check`, the guard-ring rule guardring.1, in `make rules`.

The first run failed DRC on lp_cmfb and lp_loads, where two lines of one net 0.5 um apart landed on the same track. Their via2 pads, square for met3's minimum area, came 10 nm apart on met3 and 130 nm apart on met2. The via2 pads are now drawn along the track, where they merge with it, and the lines keep 0.52 um.

## The block

The block stands its parts in pairs of columns about two vertical axes, each column with its ports towards its axis. The left column of each pair is mirrored about the y axis, and the right column stands as drawn. `COLUMNS` in layout.py lists the instances:

| Axis | Left column, from the top | Right column, from the top |
|---|---|---|
| 1 | xc2 (lp_c2), xloads (lp_loads), xcc (lp_ccomp) | xc3 (lp_c3), xbias (lp_bias) |
| 2 | xcmfb1 (lp_cmfb), xgr, xg2 (lp_gm) | xcmfb2 (lp_cmfb), xg1, xgo (lp_gm) |

The two MIM arrays thus stand side by side about the first axis, with the loads and the compensation array below C2 and the bias below C3. The second axis holds the two common-mode loops as mirror images, the loop of the inputs with GR and G2 on its left and the loop of y with G1 and GO on its right, so the transconductors stand on the input and y sides as the architecture places them.

Each column has its own channel of vertical met2 tracks beside its axis, and a met3 line runs from each port to its net's track. A net of more than one channel joins its tracks with a met3 bridge below the columns, where no line runs. The whole block stands in a p-tap ring with li1 and met1 all round, tied to vss.

- Each differential pair (inp and inn, yp and yn, outp and outn, sm1 and sm2) stands between two vss shields in every channel that holds it, so both nets of a pair have the same neighbours along the tracks. Beside the pairs the channels hold cmref, nb, vss, cmg2, pb, vdd and cmg1 in that order. nb stands beside vss, so that a step of vdd does not reach the tails' bias, cmg1, the gate of the input loads, stands at the end beside vdd, which a step of vdd must reach so that those loads follow it, and cmg2, the gate of the y loads, two nets away from cmg1. The two-column floorplan held cmref, nb, vss, vdd, pb, cmg1 and cmg2. On the long bridges of two axes that order coupled cmg1 and cmg2 by 30 fF, and the first run of signoff/lowpass_crossings.toml on this floorplan (commit 5bfa9d8) missed cm_step_y_overshoot at tt_split_rh_cl and -40 C, 4.229 mV against 4 mV, where the two-column floorplan read 3.208 mV: a step of the inputs' common mode moved cmg1 and, through that coupling, the y loop. Moving cmg1 away from cmg2 and from vdd (cmg1, cmref, nb, vss, vdd, pb, cmg2, commit 5ecf3ba) mended that row but missed vdd_step_input_overshoot at all 33 points, 8.32 mV to 10.61 mV against 5 mV, because cmg1 no longer followed vdd. We then ran the two binding points, the common-mode step at tt_split_rh_cl and -40 C and the vdd step at ff_passives_low and 85 C, with `signoff sim signoff/lowpass_crossings.toml cm` on scratch copies of commit fff52e6 with other orders:

| Order beside the pairs | cm step, y overshoot (mV), at most 4 | vdd step, input overshoot (mV), at most 5 | vdd step, y overshoot (mV), at most 4.5 |
|---|---|---|---|
| cmref, nb, vss, vdd, pb, cmg1, cmg2 (two columns) | 4.229 | 3.362 | 2.384 |
| cmref, nb, vss, vdd, cmg1, pb, cmg2 | 3.934 | 3.344 | 2.377 |
| cmref, nb, vss, pb, cmg1, vdd, cmg2 | 3.810 | 4.813 | 2.472 |
| cmref, nb, vss, vdd, cmg2, pb, cmg1 | 3.900 | 4.549 | 2.428 |
| cmref, nb, vss, cmg1, vdd, pb, cmg2 | 3.429 | 5.601 | 2.408 |
| cmref, nb, vss, cmg1, vdd, cmg2, pb | 3.453 | 5.828 | 2.450 |
| cmg2, cmref, nb, vss, pb, vdd, cmg1 | 3.559 | 7.871 | 5.543 |
| cmref, nb, vss, cmg2, pb, vdd, cmg1 (kept) | 3.412 | 4.483 | 2.381 |

The kept order leaves 0.59 mV and 0.52 mV on the two rows at those points, less than the two-column floorplan's 0.79 mV and 1.71 mV. The long bridges that join the two axes carry both gates, so no order gives both the margins of the two-column floorplan.
- sm1 and sm2 are the one pair whose nets come from different parts of a column pair, one from each loop. They are split about the second axis, each on the track next to the axis with a shield on its outer side, so the two loops and their tracks mirror each other. Any other pair must have both nets in one channel, and layout.py refuses a floorplan that leaves one net of a pair alone in a channel. The two loops must therefore stand about one axis.
- The bridges stand in the order of a channel, each pair between two vss lines, and both bridges of a pair span the tracks of both its nets, so they have the same length and the same neighbours. The two tracks of a pair run the same height, in one channel or split about an axis. The bridges run about 220 um across the block, and before the vss lines were added between them the extraction gave inn 27.8 fF to yp against 6.6 fF for inp, yn 22.6 fF to outp and sm1 21.4 fF to outn. With the lines, inp and inn have 6.6 fF and 6.3 fF to yp. The lines from the ports are not shielded.
- lp_c2, lp_c3 and lp_ccomp are reached where their met3 buses end at the array's side. The bottom plates of lp_ccomp (sm1 and sm2) end at its foot, so a staircase of met3 takes them down below the array and across to the channel. A part with such feet must stand lowest in its column, and layout.py refuses any other order.
- The stairs and the bridges stand below the lowest part of every column, because a part's ports may stand far above its foot (lp_bias has them 72 um up, at its channel). When they stood only below the lowest port, a floorplan with lp_bias lowest in the tallest column ran a bridge through its lower row, and the routing test found vdd joined to vss.
- The ports (inp, inn, outp, outn, vdd, vss) and the inner nets of the benches (yp, yn, sm1, sm2) are labelled on met2 where their tracks of the first channel, beside lp_c2, cross the ring to the block's lower edge. Only the ports take a pin there. vss takes a via onto the ring's met1 there.
- The placement comes from the parts' bounding boxes, `COLUMNS` and a handful of gaps in layout.py, never from typed coordinates. Each column hangs from a common top against its channel, and the columns of the two axes stand 3 um apart (`PART_GAP`). layout.py refuses overlapping or off-grid boxes of parts and channels as before. Tests draw the block and check with klayout's netlist extraction that its own routing joins no two nets and leaves none in pieces, that both nets of every pair have tracks and bridges of equal length, and that every pair of bridges stands between two vss lines.

The architecture puts the MIM array in the middle of a floorplan symmetric about its axis. Here the arrays stand about the first axis and the loops mirror each other about the second, and every port faces a channel.

### Floorplans tried

We drew each floorplan with layout.py (commit 8c9fef1, on 2026-12-22) twice: with the parts as they are now, and with lp_bias replaced by a box of 110 um by 55 um with its ports at its side, the size that the smaller lp_bias is being drawn to. The stand-in was swapped in by a script outside the project before draw_block placed the parts. Areas are the block's LEF size, with the vss lines between the bridges.

| Floorplan | Parts as now (um2) | lp_bias of 110 by 55 um (um2) | Result |
|---|---|---|---|
| A: two columns about one axis, as before (lp_bias, lp_c3, lp_c2, lp_loads, lp_ccomp beside both loops and the four transconductors) | 77,512 | 61,673 | dropped, because the left column alone (273 um with the small lp_bias) sets the height and the narrow right column leaves room beside it |
| B: two axes, C2 with the loads, GR and lp_ccomp, C3 with lp_bias and G2, both loops in one column, G1 and GO in the last | 76,970 | 55,082 | dropped, because the stacked loops (161 um) and C3, lp_bias and G2 (164 um) set the height, and the last column costs a channel of its own |
| C: as B, with the four transconductors in the last column | 67,353 | 53,623 | dropped, because the stacked loops set the height to 161 um and the four columns with their channels are 284 um wide |
| D: three columns, both loops in one, the transconductors spread over all three | 70,812 | 55,897 | dropped, because the columns grow to 187 um |
| E: C2 and C3 about the first axis, the loops split about the second, each with two transconductors | 69,299 | 48,622 | kept |
| F: as E, with C2 and C3 swapped | 77,850 | 55,559 | dropped, because lp_c3 and lp_bias then widen both columns of the first axis |
| G: one loop about each axis | refused | refused | sm1 and sm2 would each stand alone in a channel |

We did not draw the narrow parts of A's right column two abreast. The outer part's ports would then face the back of the inner part rather than a channel. Before the vss lines between the bridges were added, A came to 76,584 um2 as before, and E to 67,908 um2 with the parts as now and 47,449 um2 with the stand-in.

E stays under 50,000 um2 while lp_bias is no larger than about 111 um by 59 um. With the stand-in at 111.05 um wide it came to 47,324 um2 at 40 um tall and 50,089 um2 at 60 um tall, and at 130 um by 55 um to 51,763 um2. A wider lp_bias widens the first axis, and a taller one sets the height once C3 and lp_bias stand higher than the 133 um of the columns beside them.

lp_bias was then folded (Folding lp_bias above) to 176.000 um by 57.280 um. It is lower than the stand-in but 65 um wider, because the cells other than its resistors are 240 um wide together, so no split into two rows is narrower than about 134 um before a resistor goes in, and the split of least area with lp_rcm folded once is 176 um wide. E with that lp_bias, and with the unit of 9.23 um to which the block was then re-centred (doc/lowpass_design.md, Sizing), comes to 358.170 um by 167.835 um, 60,113 um2. We drew the other arrangements of the folded lp_bias in E's axes with layout.py as well (on the tree of commit b523d19, `COLUMNS` changed by a script outside the project):

| Floorplan with the folded lp_bias | Area (um2) | Result |
|---|---|---|
| E: lp_bias below C3 | 60,161 | kept (60,113 um2 after the re-centring) |
| E with lp_bias above C3 | 60,161 | dropped, no smaller and the arrays no longer face each other at the top |
| E with lp_bias at the top of the first axis's left column | 88,183 | dropped, the left column grows to 220 um |
| E with lp_bias in the second axis, at the top or the foot of its right column | 97,243 | dropped, that column widens to 176 um |
| E with lp_bias about a third axis of its own | 76,780 | dropped, the axis costs two channels |
| E with G1 moved to the second axis's left column | 66,343 | dropped, the left column grows taller than C3 and lp_bias |
| E with lp_loads below lp_bias | refused | outp, outn and vdd must reach the first axis's left column, where the pins stand |

| Part | Instances | Area of each (um2) | Area (um2) |
|---|---|---|---|
| lp_bias | 1 | 10,081.3 | 10,081 |
| lp_c3 | 1 | 8,748.3 | 8,748 |
| lp_c2 | 1 | 5,368.9 | 5,369 |
| lp_cmfb | 2 | 2,005.9 | 4,012 |
| lp_gm | 4 | 406.8 | 1,627 |
| lp_loads | 1 | 1,254.3 | 1,254 |
| lp_ccomp | 1 | 1,047.7 | 1,048 |
| parts together | | | 32,139 |
| channels, bridges, ring and the room beside the shorter columns | | | 27,974 |
| lowpass, 358.170 um by 167.835 um | | | 60,113 |

Sizes are the LEF sizes of `make parts` and `make lowpass` at commit 5bfa9d8. The block misses the stretch row's 50,000 um2 by 20 % and stays in signoff/pending with this figure, after the floorplans above (A to G, and E's arrangements with the folded lp_bias), which are our recorded attempts. What holds it up:

- lp_bias is the widest part. In E it stands below C3 and sets the width of the first axis's right column, 176 um against C3's 111 um, which leaves 65 um by 57 um beside C3 and 65 um by 79 um beside lp_bias's foot empty. E would come to about 48,600 um2 with an lp_bias of 110 um by 55 um.
- An lp_bias that narrow needs more than two rows about one channel: two pairs of rows about two channels, joined at the part's side, would be about 90 um wide and 115 um tall, which in E's column would set the block's height (about 66,000 um2, estimated from the boxes and not drawn). The next step is therefore an lp_bias whose rows wrap around C3's foot, or a part split in two (the reference with its start-up, and the distribution with the common-mode reference), each in a column of its own.
- The parts alone fill 64 % of 50,000 um2, and the two axes' channels, the bridges and the ring take 28,000 um2, so any floorplan under 50,000 um2 must also keep the overhead below 18,000 um2.

![lowpass](lowpass_layout/lowpass.png)

The picture is drawn by designs/lowpass/picture.py from build/gds/lowpass.gds, like those of the parts.

### Labels, pins and the abstract

Each port has a pin shape (met2.pin, 69/16) under its text (69/5), 0.4 um wide and 1 um tall where its track meets the lower edge. The inner nets yp, yn, sm1 and sm2 have the text alone at the same place. The kit's Magic tech file (sky130A.tech) reads 69/5 text with no pin shape under it as a text label on met2, and Magic's extraction gives the net the label's name without making it a port, so the benches' `.nodeset` on v(xdut.yp), v(xdut.yn), v(xdut.sm1) and v(xdut.sm2) still finds them.

tests/test_user_lvs.py extracts build/gds/lowpass.gds as a user would, with the kit's sky130A.magicrc, `extract all` and `ext2spice lvs`, and runs `netgen -batch lvs` with the kit's sky130A_setup.tcl against `lowpass` in build/spice/lowpass.spice. The extraction has the six ports of the schematic and netgen matches the circuits uniquely, with nothing beyond the kit's setup file. The same run on the GDS with pins under the four inner labels, as the block was first drawn, extracted ten ports and ended in "Top level cell failed pin matching".

lef/block/lowpass.lef is written for a router that must not touch the block:

| Layer | In the LEF |
|---|---|
| met2 | the six pins, each 0.4 um by 1 um at the lower edge, and an obstruction of the whole block but for each pin's way out |
| li1, met1, met3, met4, met5 | an obstruction of the whole block |

A pin's way out runs from the pin down to the block's lower edge and is 0.28 um wider than the pin on either side. The kit's technology LEF sets USEMINSPACING OBS OFF, so a router keeps from the obstruction the spacing of its own width, and at over 3 um that is the 0.28 um of m2.3ab. The writer refuses an abstract whose ways out would pass any other metal. met5 is obstructed too, although the block draws none, because the top plates of C2 and C3 are met4 on the high-impedance input and y nodes. A user's router may therefore route around the block outside its LEF size on any layer, and reach each pin only on met2 from below the block's lower edge.

The LEF size, 358.170 um by 167.835 um, is the box of everything drawn, whose lower left corner is the origin of the GDS. It includes the psdm that stands 0.125 um outside the block's p-tap ring. When the LEF size was first made to hold it, the two-column layout moved by 0.125 um in x and y, and apart from that shift and the four pin shapes taken from the inner nets its GDS stayed the same (an XOR of every layer).

### Sign-off of the block

`signoff run` of signoff/lowpass.toml, signoff/lowpass_crossings.toml and signoff/lowpass_centre.toml on the tree of commit 741ff58 (2026-12-23, with 3, 4 and 1 cores at once on one machine), the floorplan of two axes with the folded lp_bias and the unit of 9.23 um, each ended in SIGNOFF PASS, in 672 s, 730 s and 227 s:

| Check | Result |
|---|---|
| drc | passes in KLayout and Magic |
| lvs | matches, 6 ports |
| pex | passes |
| lef | passes, 358.17 um by 167.835 um, and lef/block/lowpass.lef equals the build (`[[rebuilt]]`) |
| faults | 7 of 7 caught (the four of the block and the three of the model) |
| spec | every binding row met at the specification's 9 points and at every crossing of signoff/lowpass_crossings.toml and temperature on the extracted netlist; f3db_centre 0.9893 MHz and f3db_binding_crossing 0.7184 MHz (ff at 1.62 V with both passives high, -40 C) with wire resistance; the area stretch row missed at 60,113 um2 |

At the crossings that the two-column floorplan's runs held too, the worst figures moved little: f3db 0.7295 MHz at ss with both passives high and -40 C (0.7298 MHz before), the supply 46.74 uA, cm_step_y_overshoot 3.412 mV (3.208 mV) and vdd_step_input_overshoot 4.483 mV (3.295 mV), both at the points of the table of orders above. The crossing ff at 1.62 V with both passives high, which the two-column floorplan's runs did not hold, reads the least f3db, 0.7214 MHz at -40 C. f3db_spread reads 3.73 % over its 30 samples, within 5 %; lp_rcm's 32 segments and the new floorplan's device order give the samples other draws. The datasheet gives every row's worst.

The wiring capacitance of the block's nodes, from signoff's extracted netlist of the lowpass run at 51c18a2 by `python3 designs/lowpass/wiring.py`, against the first drawing of the floorplan of two axes (commit 8c9fef1, lp_bias as before and the unit of 9.245 um) and the two-column floorplan (the run of the re-centring commit, below):

| Node | Wiring (fF) | Largest share (fF) | Two axes at 8c9fef1 (fF) | Two columns (fF) |
|---|---|---|---|---|
| inp | 330.1 | 164.9 to vss | 343.1 | 309.2 |
| inn | 338.6 | 167.6 to vss | 351.5 | 318.4 |
| yp | 485.3 | 249.2 to vss | 503.4 | 454.1 |
| yn | 489.2 | 256.0 to vss | 507.3 | 457.1 |
| outp | 88.9 | 37.3 to vss | 96.7 | 46.8 |
| outn | 88.9 | 37.7 to vss | 96.6 | 46.6 |
| sm1 | 119.3 | 54.4 to vss | 129.2 | 100.6 |
| sm2 | 120.7 | 56.9 to vss | 130.7 | 103.1 |
| nb | 176.9 | 92.8 to vss | 181.0 | 175.5 |
| pb | 122.8 | 61.4 to vdd | 120.9 | 122.1 |
| cmref | 122.6 | 58.9 to vss | 135.8 | 130.4 |
| cmg1 | 84.1 | 41.4 to vdd | 97.6 | 76.2 |
| cmg2 | 91.9 | 43.8 to vss | 88.6 | 60.6 |

At 8c9fef1 `signoff run signoff/lowpass.toml --only drc,lvs,pex,lef -j 2` passed all four checks on the first drawing of the floorplan of two axes (347.66 um by 199.33 um, 69,299.1 um2, lvs 305 devices and 6 ports), `make rules` passed guardring.1, and tests/test_layout.py, tests/test_user_lvs.py and tests/test_abstracts.py passed.

Against the two-column floorplan the longer bridges add about 21 fF to each input, 31 fF to each y node and 42 fF to each output, most of it to the vss lines beside them, and the re-centring took the unit from 9.245 um to 9.23 um for it. nb and cmref, neighbours on the bridges, have 45.4 fF between them, and cmg1 and cmg2 3.7 fF, where they had 30.9 fF side by side at 8c9fef1. inp and inn have 6.6 fF and 6.3 fF to yp.

The runs below are of the two-column floorplan (232.015 um by 330.080 um). `signoff run` of signoff/lowpass.toml, signoff/lowpass_crossings.toml and signoff/lowpass_centre.toml on 2026-12-22, on the tree of the commit that re-centred the block on its extraction, each ended in SIGNOFF PASS:

| Check | Result |
|---|---|
| drc | passes in KLayout and Magic |
| lvs | matches (73 devices and 27 nets after parallel fingers merge) |
| pex | passes, 2,474 fF of wiring in all |
| lef | passes, and lef/block/lowpass.lef equals the build (`[[rebuilt]]`) |
| faults | all four caught: pair_ring_removed by `kotprim check` (guardring.1), half_capacitors by spec:f3db, mirror_doubled by spec:supply and no_startup by startup_supply_10u (doc/lowpass_design.md) |
| spec | every row met at the specification's 9 points and at every crossing and temperature, on the extracted netlist (doc/lowpass_design.md); the area stretch row missed |

`kotprim check build/gds/lowpass.gds` passes in `make rules`. We ran it on the tree of the commit that makes it count devices rather than diffusion islands (branch i23-kotprim, 2026-12-22), and it counted 145 MOS devices in 40 diffusion islands, each island in a closed ring of the right kind within 5 um.

The wiring of the two-column floorplan is the last column of the table above, from signoff's extracted netlist of that run by `python3 designs/lowpass/wiring.py`. Its largest shares were 150.5 fF and 152.2 fF from inp and inn to vss, 229.4 fF and 236.9 fF from yp and yn to vss, and 13.8 fF from outp to outn.

Most of the wiring on the input and y nodes is the MIM arrays' own: about 150 fF (C2) and 230 fF (C3) from each node to its array's dummy net and the substrate, both on vss, and 75 fF and 138 fF between the two nets of each array. With C2 and C3 in one array, as first drawn, each input had 250 fF to 270 fF to vss and each net of C2 38 fF to 52 fF to each net of C3, and before the shields the channels put inn beside yp, which gave inn 86 fF to yp against 42 fF for inp.

On 2026-12-22, on the tree of the commit that obstructed the whole block in its LEF (265c2cf), after those that dropped the inner nets' pins and made the LEF size hold every drawn layer, `signoff run signoff/lowpass.toml --only lef,rebuilt,lvs,drc,pex` passed all five checks, with lowpass.area_um2 at 76,583.5 um2 and 2,473.6 fF of wiring, both as before. Magic's extraction holds the same devices and the same capacitance between every pair of nets as the base run of signoff/lowpass.toml at 4adf023, except that the shared source area on vdd falls to another of the pfets whose source and body are both on vdd. `signoff sim signoff/lowpass.toml ac cm --corner tt` gave the same 45 figures as that run, digit for digit. Only f3db_spread moved, from 0.0290 to 0.0324, still within its 0.05. The shift of 0.125 um changes the order in which Magic lists the devices, so the 30 samples draw their mismatch onto other devices. `signoff sim signoff/lowpass.toml ac --corner tt` on a copy of the project whose new GDS was moved back by 0.125 um gave 0.0290 again.

## Wall time

Timed runs on this 8-core machine:

| Run | Cores | Wall time |
|---|---|---|
| `make parts` and `make lowpass` (layout only) | 1 | under 1 s each |
| `signoff run signoff/lowpass_parts.toml` | 6 (taskset -c 2-7), other runs beside it | 22 s |
| `signoff run signoff/lowpass_parts.toml -j 2`, at 71b1af6 (no rows of the parts) and at 3f6db2a and fe12b4d (with them), on 2026-12-22 | 2 (taskset -c 6,7), other runs beside it | 6.1 s to 6.3 s before, 7.9 s to 9.3 s with the first rows, of which spec 7 s to 8 s, and 12.4 s with the 13 rows at 59960ba (8.9 s at 505baf2) |
| `signoff run signoff/lowpass.toml`, with its four faults | 6, beside the other two | 495 s, and 434 s with the noise and im3 benches added, run by itself |
| `signoff run signoff/lowpass_crossings.toml` | 6, beside the other two | 470 s |
| `signoff run signoff/lowpass_centre.toml`, with wire resistance | 6, beside the other two | 86 s |
| `.ci/run` on a clean clone at the commit that drew the parts (809c25b) | 2 (taskset -c 0,1) | 1,315 s, of which signoff/lowpass.toml 1,094 s on the schematic at 36 points |
| `.ci/run` on a clean clone at the commit that assembled the block (9a017ff) | 2 (taskset -c 0,1) | 1,400 s: signoff/lowpass.toml 686 s, signoff/lowpass_crossings.toml 1,172 s, signoff/lowpass_parts.toml 36 s, run at the same time |
| `.ci/run` on a clean clone at the commit that re-centred the block (dbe92ba) | 2 (taskset -c 0,1) | 1,830 s: signoff/lowpass.toml 1,187 s with its four faults, signoff/lowpass_crossings.toml 1,512 s, signoff/lowpass_centre.toml 130 s, signoff/lowpass_parts.toml 46 s and signoff/primitives.toml 102 s, run at the same time |
| `signoff run` of signoff/lowpass.toml, signoff/lowpass_parts.toml and signoff/primitives.toml with `--only lef,rebuilt,lvs,drc,pex`, at 265c2cf | 2 (taskset -c 4,5) | 10 s, 7 s and 11 s |
| `signoff sim signoff/lowpass.toml ac cm --corner tt`, at 265c2cf | 2 (taskset -c 4,5) | 42 s |
| `python3 -m pytest -q tests/test_user_lvs.py`, at 265c2cf | 1 (taskset -c 4) | 14 s, of which magic and netgen on the block 5.6 s |
| `make cells lowpass parts`, at 8c9fef1 | 2 (taskset -c 6,7) | 3.5 s |
| `signoff run signoff/lowpass.toml --only drc,lvs,pex,lef -j 2`, at 8c9fef1 | 2 (taskset -c 6,7) | 7.4 s |
| `python3 -m pytest -q tests/test_layout.py tests/test_user_lvs.py tests/test_abstracts.py`, at 8c9fef1 | 2 (taskset -c 6,7) | 16 s |
| `signoff run signoff/lowpass_parts.toml -j 2`, at 71e7e0d and at 8bfb9b7 | 2 (taskset -c 4,5) | 7.8 s and 7.2 s |
