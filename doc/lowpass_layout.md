# lowpass layout

The layout of lowpass follows the hierarchy of its schematic. designs/lowpass/lowpass.spice holds the parts as subcircuits (lp_bias, lp_gm, lp_loads, lp_cmfb), and lowpass instantiates them together with the two capacitor arrays lp_cmain and lp_ccomp. designs/lowpass/layout.py draws each part from the block's own kotprim cells (`make parts`, GDS, SPICE and LEF under build/parts) and then the block from its parts (`make lowpass`, build/gds/lowpass.gds and build/block/lowpass.lef, committed as lef/block/lowpass.lef). Each part is signed off as a cell of its own in signoff/lowpass_parts.toml (DRC in KLayout and Magic, LVS, extraction and LEF), so that a short or an open is found in a part of a few devices, and the block in signoff/lowpass.toml and signoff/lowpass_crossings.toml, where every row runs on Magic's extraction.

| Part | Holds | Instances in lowpass | Ports |
|---|---|---|---|
| lp_gm | one input pair (lp_pair) and its tail (lp_ntail) | 4 (xgr, xg1, xg2, xgo) | d1 d2 g1 g2 nb vss |
| lp_loads | every pmos load of the inputs, y and the outputs | 1 (xloads) | inp inn yp yn outp outn pb cmg1 cmg2 vdd |
| lp_cmfb | one common-mode loop: sense resistors, CMFB pair, its tail and its pmos diode | 2 (xcmfb1, xcmfb2) | p n sm cmref cmg nb vdd vss |
| lp_bias | PTAT reference, start-up, distribution to nb and pb, common-mode reference | 1 (xbias) | nb pb cmref vdd vss |
| lp_cmain | C2 and C3, the kotprim cell itself | 1 (xcm) | c2_p c2_n c3_p c3_n dummy |
| lp_ccomp | the four compensation capacitors, the kotprim cell itself | 1 (xcc) | f1_top to f4_bot |

The split keeps every device and the order in which the netlist names them, so ngspice draws the same mismatch for each device as before. The sense nodes sm1 and sm2 and the nodes yp and yn stay nets of the top, because the benches start the operating point from them and a layout fault reaches only nets labelled in the top cell.

## How a part is drawn

Every kotprim cell closes its own ring of tap, li1 and met1 around its met1 buses, so no wire may leave a cell on li1 or met1. A part is therefore two rows of its cells about one horizontal routing channel.

- The upper row stands as drawn and the lower row is mirrored about the x axis, so that the buses of both rows face the channel.
- Cells of a row stand 2 um apart, more than the 1.27 um of nwell.2a, so the wells of two pmos cells never come close. Each row stands 1 um from the channel.
- Each net of the part has one met3 track of 0.4 um in the channel, on a 0.8 um pitch.
- Each net of each cell has one met2 line of 0.3 um that takes a via1 on every bus of that net it crosses, inside the cell's ring, and a via2 onto the net's track. The via1 pads are drawn along the bus, so they stay within its 0.29 um.
- The lines of a channel are placed from left to right, each at the least x that keeps 0.52 um from every line whose vertical span it shares. Two lines may share an x where their spans do not meet. At 0.52 um the met2 pads of two via2 on one track keep m2.2 between them.
- Ports are labelled on met3 at the part's left edge, where their tracks end, and no metal leaves the part's LEF size. vdd and vss are POWER and GROUND in the LEF.
- The differential halves of lp_loads stand one above the other. The first nets of its pairs (inp, yp, outp) take the tracks from the top of the channel down and the second nets (inn, yn, outn) from the bottom up, so both halves of a pair have stubs of equal length and mirrored neighbours. In lp_gm and lp_cmfb both nets of a pair come from one cell (d1 and d2, g1 and g2, p and n), so they take neighbouring tracks of equal length, and their stubs differ by one track pitch, 0.8 um of met2.
- The placement is computed from the cells' bounding boxes and the short table of rows in layout.py (`ROWS`), never from typed coordinates.

Only lp_loads, which holds nothing but pmos, could stand in an n-tap ring of its own. It does not need one at this step, because every cell keeps its own ring and the guard-ring rule passes on it.

## Parts

Sizes are the LEF sizes of the parts from `make parts`, and areas are signoff's figures (`CELL.area_um2`) from the run below.

| Part | Width (um) | Height (um) | Area (um2) | Picture |
|---|---|---|---|---|
| lp_gm | 17.13 | 23.33 | 411.5 | ![lp_gm](lowpass_layout/lp_gm.png) |
| lp_loads | 59.93 | 20.93 | 1,258.5 | ![lp_loads](lowpass_layout/lp_loads.png) |
| lp_cmfb | 25.42 | 78.66 | 2,021.7 | ![lp_cmfb](lowpass_layout/lp_cmfb.png) |
| lp_bias | 159.42 | 88.56 | 14,156 | ![lp_bias](lowpass_layout/lp_bias.png) |
| lp_cmain | 117.20 | 122.76 | 14,387 | ![lp_cmain](lowpass_layout/lp_cmain.png) |
| lp_ccomp | 39.32 | 26.65 | 1,047.7 | ![lp_ccomp](lowpass_layout/lp_ccomp.png) |

The pictures are drawn by designs/lowpass/picture.py from build/parts (`python3 designs/lowpass/picture.py` after `make parts`), in the kit's layer colours with implants and wells left out.

- lp_gm puts the pair above the channel and its tail below. Its seven tracks carry d1, d2, g1, g2, nb, the pair's source and vss.
- lp_loads puts the p halves of the five loads above the channel and the n halves below, so each pair of loads shares its column.
- lp_cmfb puts the sense resistors (lp_rsense, 62 um tall) and the pmos diode above the channel, and the CMFB pair and its tail below.
- lp_bias puts the six pmos cells above the channel and the seven nmos cells and both resistors below. The bias resistor lp_rbias (38 um tall) and the common-mode resistor lp_rcm (71 um tall) set the height of the lower row, so most of the part's area lies below the short nmos cells. The four copies of lp_gm, the loads, both loops and the bias come to 21,100 um2 against the 9,000 um2 of the architecture's estimate, and lp_bias alone to 14,156 um2. Folding lp_rcm into two shorter groups, or standing the resistors beside the rows, would take most of that back. The area row of the specification is a stretch row, and the block's area is measured once it is assembled.

## Sign-off of the parts

`signoff run signoff/lowpass_parts.toml` on 2026-12-21, on the tree of the commit that assembled the block, with the same result at the commit that added layout.py:

| Check | Result |
|---|---|
| drc | 6 of 6 parts pass, in KLayout and in Magic |
| lvs | 6 of 6 parts match (lp_bias: 21 devices and 11 nets after parallel fingers merge) |
| pex | 6 of 6 |
| lef | 18 of 18 items |
| spec | open, a tool row of signoff/pending: signoff's analog kind needs a binding row measured by a bench, and the parts have none of their own |

Every part with a MOS device (lp_gm, lp_loads, lp_cmfb, lp_bias) passes `kotprim check`, the guard-ring rule guardring.1, in `make rules`.

The first run failed DRC on lp_cmfb and lp_loads, where two lines of one net 0.5 um apart landed on the same track. Their via2 pads, square for met3's minimum area, came 10 nm apart on met3 and 130 nm apart on met2. The via2 pads are now drawn along the track, where they merge with it, and the lines keep 0.52 um.

## The block

The block stands its parts in two columns about a vertical axis, each with its ports towards the axis. The left column (lp_bias, lp_cmain, lp_loads and lp_ccomp, from the top) is mirrored about the y axis, and the right column (both copies of lp_cmfb and the four copies of lp_gm) stands as drawn. Each column has its own channel of vertical met2 tracks beside the axis, and a met3 line runs from each port to its net's track. A net of both columns joins its two tracks with a met3 bridge below the columns, where no line runs. The whole block stands in a p-tap ring with li1 and met1 all round, tied to vss.

- Each differential pair (inp and inn, yp and yn, outp and outn, sm1 and sm2) stands between two vss shields in both channels, so both nets of a pair have the same neighbours and no other pair. The two tracks of a pair run the same height, and the two bridges of a pair have the same length.
- Beside the pairs the channels hold cmref, nb, vss, vdd, pb, cmg1 and cmg2 in that order, so that the tails' bias nb stands beside vss and the gates of the loads beside vdd (see the common-mode rows below).
- lp_cmain and lp_ccomp are reached where their met3 buses end at the array's side. The bottom plates of lp_ccomp (sm1 and sm2) end at its foot, so a staircase of met3 takes them down below the array and across to the channel.
- The ports (inp, inn, outp, outn, vdd, vss) and the inner nets of the benches (yp, yn, sm1, sm2) are labelled on met2 where their tracks of the left channel cross the ring to the block's lower edge. vss takes a via onto the ring's met1 there.
- The placement comes from the parts' bounding boxes, the two columns of `COLUMNS` and a handful of gaps in layout.py, never from typed coordinates.

The architecture puts the MIM array in the middle of a floorplan symmetric about its axis. We stand the parts in two columns about the channels instead, because every port then faces a channel and each pair runs side by side from its part to the axis. The MIM array stands in the left column, so the block is symmetric in its routing but not in its outline.

| Part | Instances | Area of each (um2) | Area (um2) |
|---|---|---|---|
| lp_bias | 1 | 14,156 | 14,156 |
| lp_cmain | 1 | 14,387 | 14,387 |
| lp_cmfb | 2 | 2,021.7 | 4,043 |
| lp_gm | 4 | 411.5 | 1,646 |
| lp_loads | 1 | 1,258.5 | 1,259 |
| lp_ccomp | 1 | 1,047.7 | 1,048 |
| parts together | | | 36,539 |
| channels, bridges, ring and the room beside the narrow right column | | | 29,401 |
| lowpass, 225.66 um by 291.64 um | | | 65,940 |

The block's area, 65,940 um2 in signoff's figure, misses the stretch row's 50,000 um2 and the architecture's estimate of 30,000 um2. lp_bias is as large as the whole MIM array, because its two tall resistors set the height of its lower row, and the right column of narrow parts leaves room beside it. It stands in signoff/pending with its figure.

![lowpass](lowpass_layout/lowpass.png)

The picture is drawn by designs/lowpass/picture.py from build/gds/lowpass.gds, like those of the parts.

### Sign-off of the block

`signoff run signoff/lowpass.toml` and `signoff run signoff/lowpass_crossings.toml` on 2026-12-21, on the tree of the commit that assembled the block:

| Check | Result |
|---|---|
| drc | passes in KLayout and Magic |
| lvs | matches (70 devices and 27 nets after parallel fingers merge) |
| pex | passes, 2,945 fF of wiring in all |
| lef | passes, and lef/block/lowpass.lef equals the build (`[[rebuilt]]`) |
| faults | pair_ring_removed, the own ring of lp_pair skipped in a patched copy of kotprim, is caught by `kotprim check` (guardring.1) |
| spec | every row of the specification met at its 9 points on the extracted netlist, three common-mode overshoot rows missed, and at the crossings f3db missed at ss with both passives high (doc/lowpass_design.md) |

`kotprim check build/gds/lowpass.gds` passes in `make rules`, with 37 MOS devices each in a closed ring of the right kind within 5 um.

The wiring capacitance of the block's nodes, from signoff's extracted netlist (build/signoff/lowpass/netlists/lowpass.spice) by `python3 designs/lowpass/wiring.py`:

| Node | Wiring (fF) | Largest share (fF) |
|---|---|---|
| inp | 583.0 | 265.8 to vss |
| inn | 596.4 | 257.5 to vss |
| yp | 661.5 | 301.6 to vss |
| yn | 663.1 | 320.1 to vss |
| outp | 40.8 | 11.0 to outn |
| outn | 40.6 | 11.0 to outp |
| sm1 | 94.6 | 37.4 to sm2 |
| sm2 | 97.2 | 39.8 to vss |
| nb | 148.9 | 74.4 to vss |
| pb | 103.5 | 56.0 to vdd |
| cmref | 117.5 | 53.1 to vss |
| cmg1 | 70.2 | 27.8 to vdd |
| cmg2 | 56.0 | 19.3 to cmg1 |

Most of the wiring on the input and y nodes is the MIM array's own, 250 fF to 320 fF from each node to its dummy net and the substrate, both on vss, and about 210 fF to 230 fF between the two nets of a pair. Within the array inn has 52 fF and inp 38 fF to yp (doc/primitives.md), which the block's shields cannot mend. Before the shields, the channels put inn beside yp and gave inn 86 fF to yp against 42 fF for inp.

## Wall time

Timed runs on this 8-core machine:

| Run | Cores | Wall time |
|---|---|---|
| `make parts` and `make lowpass` (layout only) | 1 | under 1 s each |
| `signoff run signoff/lowpass_parts.toml` | 6 (taskset -c 2-7), other runs beside it | 26 s |
| `signoff run signoff/lowpass.toml`, the block on its extraction | 6, beside the other two | 235 s |
| `signoff run signoff/lowpass_crossings.toml` | 6, beside the other two | 420 s |
| `.ci/run` on a clean clone at the commit that drew the parts (809c25b), before the block | 2 (taskset -c 0,1) | 1,315 s, of which signoff/lowpass.toml 1,094 s on the schematic at 36 points |
