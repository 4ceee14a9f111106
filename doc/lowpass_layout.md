# lowpass layout

The layout of lowpass follows the hierarchy of its schematic. designs/lowpass/lowpass.spice holds the parts as subcircuits (lp_bias, lp_gm, lp_loads, lp_cmfb), and lowpass instantiates them together with the two capacitor arrays lp_cmain and lp_ccomp. `make parts` runs designs/lowpass/layout.py, which draws each part from the block's own kotprim cells and writes its GDS, SPICE and LEF under build/parts. Each part is signed off as a cell of its own in signoff/lowpass_parts.toml (DRC in KLayout and Magic, LVS, extraction and LEF) before the block is assembled, so that a short or an open is found in a part of a few devices.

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
- Ports are labelled on met3 at the part's left edge, where their tracks end. The two nets of a differential pair (d1 and d2, g1 and g2, inp and inn, yp and yn, outp and outn, p and n) take neighbouring tracks of equal length, and the differential halves of lp_loads stand one above the other.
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

`signoff run signoff/lowpass_parts.toml` on 2026-12-21, at the commit that added layout.py:

| Check | Result |
|---|---|
| drc | 6 of 6 parts pass, in KLayout and in Magic |
| lvs | 6 of 6 parts match (lp_bias: 21 devices and 11 nets after parallel fingers merge) |
| pex | 6 of 6 |
| lef | 18 of 18 items |
| spec | open, a tool row of signoff/pending: signoff's analog kind needs a binding row measured by a bench, and the parts have none of their own |

Every part with a MOS device (lp_gm, lp_loads, lp_cmfb, lp_bias) passes `kotprim check`, the guard-ring rule guardring.1, in `make rules`.

The first run failed DRC on lp_cmfb and lp_loads, where two lines of one net 0.5 um apart landed on the same track. Their via2 pads, square for met3's minimum area, came 10 nm apart on met3 and 130 nm apart on met2. The via2 pads are now drawn along the track, where they merge with it, and the lines keep 0.52 um.

## Wall time

On this 8-core machine `make parts` takes under a second, and `signoff run signoff/lowpass_parts.toml` took 13 s with the other two configurations idle.
