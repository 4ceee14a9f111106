# lowpass drive study

The specification's rows hold lowpass with an ideal current source at each input and an ideal 0.9 V source at each output. A real mixer has a source resistance Rs and a source capacitance Cs on each side, and may push or pull a DC common-mode current, and a real load has a resistance RL and may hold the outputs at another DC voltage. We ran the ac bench with such a source and load, one condition at a time, and found how far each can go before a binding row of the specification fails at some corner. The same runs give the DC level at which the block holds its inputs, which a DC-coupled mixer must accept.

Each limit below holds with every other condition ideal, at the corners and temperatures of the study (see Sweep). The limits do not add up. Rs and Cs both at their limits together, at the condition that binds them, put f3db below its row (see Combined source).

## Bench

benches/drive.sp is the ac bench (benches/ac.sp) with a Norton source on each input and a resistor in front of each output source.

| Parameter | Default | What it is |
|---|---|---|
| rs | 1e12 (ohm) | source resistance of each input, in parallel with the AC current source |
| cs | 0 (F) | source capacitance of each input to ground |
| icm | 0 (A) | DC current into each input, positive into the block |
| rl | 0 (ohm) | load resistance between each output and its source, 1 mOhm at 0 |
| vo | 0.9 (V) | DC voltage of the sources that hold outp and outn |

Each source resistance returns to ground through a 1 F capacitor, so the source draws no DC current and the block's own loop still sets the input common mode. The capacitor is under 0.2 mOhm at 1 kHz, the bottom of the sweep. The gain, f3db and the attenuation are taken over the Norton current, which is what the mixer delivers, and Zin over the current that enters the block. With the defaults the bench printed the ac bench's figures to every digit at tt and 27 C on the extracted netlist (f3db 0.994338 MHz and idd 33.9266 uA in the study of commit 46066b0 named below, and in the named run of signoff/lowpass.toml at commit 741ff58, whose layout is the same). The bench also prints the input admittance at 100 kHz and 1 MHz (gin1m_us, bin100k_us, bin1m_us), from which the half circuit's G, C and L are taken below, and the input common mode at the operating point, (v(inp) + v(inn)) / 2 (vin_cm_v).

tests/test_drive.py runs the bench on the ideal model of lowpass (tests/cases/lowpass_ideal.spice). The defaults give the ac bench's figures, the admittance gives back G = gm, C = 2 C2 and L = 2 C3 / gm^2, and f3db with Rs, Cs or both (the typical mixer of 100 kOhm and 2 pF among them) agrees with the formula below within 0.2 %. vin_cm_v reads the model's vcm, and follows it when vcm or the supply moves. A copy of the model whose GO halves its gm below 0.5 V at the output fails the three gain rows at vo = 0.45 V and holds them at 0.55 V, so vo reaches the outputs.

## Sweep

`make drive` runs designs/lowpass/drive.py, which drives `signoff sim signoff/lowpass_drive.toml drive` on Magic's extraction. signoff/lowpass_drive.toml holds the specification's corners (tt, ss, ff), the crossings of signoff/lowpass_crossings.toml (fs_high_supply and ff at 1.62 V with both passives high among them) and three more crossings at 1.62 V (tt with both passives high, and ff and tt with res low and cap high), each at -40, 27 and 85 C, 51 conditions in all, and the specification's ac rows at their own limits on the drive bench. The other crossings of the specification's ranges of process, supply, temperature and passives are not in the study. `make drive` then runs the same study with signoff/lowpass_drive_rc.toml, whose rows name the crossing that binds Rs and Cs (ff at 1.62 V with both passives high, -40 C), on the extraction with wire resistance, as signoff/lowpass_centre.toml holds f3db there. Neither is one of the configurations of `make check`. signoff/lowpass_centre.toml holds one point of the second study in CI instead. Its row f3db_drive_rs_limit drives the block through the datasheet's least Rs (788 kOhm) at that crossing, which read 0.700164 MHz in the named run of signoff/lowpass_centre.toml at commit 741ff58, where the study read 0.70016 MHz at its edge of 787.99 kOhm. Magic's extraction with wire resistance is not the same from one run to the next. Six runs of `signoff sim signoff/lowpass_centre.toml drive --corner ff_low_supply_passives_high` at commit 741ff58 gave three different netlists and read 0.70017 MHz five times and 0.70016 MHz once, so the row holds with 0.00016 MHz to spare, about 1 kOhm of Rs. A change of the layout that moves the edge past the published limit fails that row, and tests/test_datasheet.py holds the row's Rs to the datasheet's.

- One parameter moves at a time, and the others keep their defaults.
- A coarse grid runs at every condition (Rs from 20 MOhm down to 10 kOhm, Cs from 0.5 pF to 50 pF, the common-mode current from 0.25 uA to 3 uA of each sign, RL from 10 kOhm to 10 MOhm, the output voltage from 0.85 V down to 0.2 V and from 0.95 V up to 2.6 V).
- At each condition the edge is the last value, walking out from the default, at which every row holds with every value before it holding too. Three rounds then split the bracket between the edge and the first value that fails into four (geometric steps, linear for the current and the output voltage), so each edge is known within about 1.5 % (0.004 uA for the current, 1.6 mV and 3.1 mV for the output voltage down and up).
- The upward grid of the output voltage runs past the highest supply (1.98 V), because at no condition did a row fail below the supply.
- After the sweeps, two runs are made at the worst condition of Rs with Rs and Cs set together (see Combined source).
- The input common mode is read from the runs with the ideal source and load at every condition.
- A point holds when f3db lies within 0.7 to 1.4 MHz, each of the three gains within -1.5 to 1.5 dB, the attenuation is at least 30 dB, the supply at most 50 uA and not negative, and Zin at most 5 kOhm. A run that prints no figure, or an ngspice error, counts as a point that fails. A run folder or log that is missing, two runs at one point, or an ideal or combined run that prints no figure stops the study with an error.
- The worst condition of each parameter is the one whose edge lies nearest the default.

## Driving conditions

We ran two studies on the floorplan of two axes (doc/lowpass_layout.md), both with `make drive`'s commands after `make lowpass`, side by side in one clone of commit 46066b0 with a clean tree, on 2026-12-23:

- signoff/lowpass_drive.toml on the extraction with capacitance only: `python3 designs/lowpass/drive.py --out build/drive --jobs 5`, 3277 s (10575 points and the two combined runs).
- signoff/lowpass_drive_rc.toml, the crossing that binds Rs and Cs alone (ff at 1.62 V with both passives high, -40 C) on the extraction with wire resistance: `python3 designs/lowpass/drive.py --config signoff/lowpass_drive_rc.toml --out build/drive_rc --jobs 3`, 2984 s (133 points and the two combined runs).

The wires' resistance lowers f3db at the binding crossing from 0.7214 MHz to 0.7184 MHz with the ideal source, which takes 14 % of its margin and moves the edge of Rs from 677.1 kOhm to 788.0 kOhm and that of Cs from 2.701 pF to 2.479 pF. Each limit below is the worst over the two studies, rounded to three digits toward the safe side, and reads as in the datasheet (doc/lowpass_datasheet.md, Driving conditions), which also gives the edge of every corner at its worst temperature and the input DC level at every point. The edge is the last value that held, and the last column gives the first value that failed at the same condition.

| Condition, each side | Limit | Worst condition | Extraction | First failure there |
|---|---|---|---|---|
| source resistance Rs of each input | at least 788 kOhm | ff at 1.62 V, passives high, -40 C | wire resistance | 779.5 kOhm, f3db 0.69997 MHz |
| source capacitance Cs of each input | at most 2.47 pF | ff at 1.62 V, passives high, -40 C | wire resistance | 2.515 pF, f3db 0.69988 MHz |
| DC common-mode current into each input | at most 0.89 uA | ff, passives high, -40 C | capacitance only | 0.8945 uA, gain -1.571 dB |
| DC common-mode current out of each input | at most 1.15 uA | ff at 1.62 V, passives high, -40 C | wire resistance | 1.160 uA, Zin 5.002 kOhm |
| load resistance RL in series with each output | at most 277 kOhm | ff at 1.62 V, res low and cap high, 85 C | capacitance only | 282.0 kOhm, gain -1.516 dB |
| DC level of the outputs, least | at least 0.415 V | ff, passives low, 85 C | capacitance only | 0.4125 V, gain -1.500 dB |
| DC level of the outputs, greatest | vdd (the rows held to 1.79 V, 0.17 V above its 1.62 V) | ff at 1.62 V, passives high, -40 C | wire resistance | 1.797 V, supply current -7.41 uA |

The limits are per side: Rs and Cs from each input to ground, the current into or out of each input, and RL in series with each output. A source connected across the inputs needs at least twice the resistance (1.58 MOhm) and at most half the capacitance (1.23 pF), because each side of it sees half its resistance and twice its capacitance to the virtual ground between the inputs.

As a first-order check of the Rs limit, Rs lowers Q by the fraction 1/(gm Rs), and near a Q of 0.707 f3db falls by the same fraction, so Rs must be at least 1/(gm x margin), where the margin is the fraction by which f3db may fall. At the binding crossing on the extraction with wire resistance the ideal run reads gm (the real part of the input admittance at 1 MHz) as 47.36 uS and f3db as 0.7184 MHz, a margin of 2.56 % above 0.7 MHz, which gives 824 kOhm against the study's 788 kOhm. The estimate is 5 % high because the rest of the block also shapes the response (see Source resistance against the formula). tests/test_drive.py holds the estimate to the formula of the half circuit within 0.3 % at a margin of 3 %.

- Rs and Cs are both limited by the low side of f3db where the passives are high, which is where the ideal source leaves only 0.0184 MHz of margin with wire resistance (0.0214 MHz with capacitance only). At the same temperature and passives the edge of Rs is 677 kOhm at ff and 569 kOhm at tt with the 1.62 V supply, against 493 kOhm at ss, 340 kOhm at tt with 1.8 V and 270 kOhm at ff with 1.98 V, because the low supply lowers f3db at the fast and typical corners. Rs adds damping and lowers Q. Cs adds to C2, which lowers f0 faster than the rise of Q lifts f3db.
- The common-mode current moves the input loop, which drives only a quarter of the load current. Into the inputs the gain falls by several dB within a few tenths of a uA past the edge (-7.1 dB at 1.25 uA at tt and -40 C), so the edge is the end of the loop's range rather than a slow drift. Out of the inputs f3db fails first, and Zin with both passives high at 1.62 V (ss, tt and ff). Both signs clear the 0.5 uA a side of the cm bench. The range is least at -40 C at every corner, except ss with both passives low, which held the whole grid into the inputs.
- RL forms a divider with the output resistance of GO and its loads, so the gain reaches -1.5 dB. The edge is least at 85 C at every corner, where it lies between 278 kOhm (res low and cap high at 1.62 V) and 370 kOhm (res high and cap low).

## Output compliance

The outputs were held at vo instead of 0.9 V, with the ideal source and no load resistance. Going down, the three gains fail first at every condition. Going up, no row fails below the supply, and the first to fail is the supply current, which turns negative.

The datasheet gives the least and the greatest level at every corner. In the study with capacitance only of commit 46066b0 the greatest lies above the supply by these amounts at -40 C, where it is least:

| Corner | Supply (V) | greatest vo over the supply (V) |
|---|---|---|
| tt | 1.8 | 0.216 |
| ss | 1.62 | 0.221 |
| ff | 1.98 | 0.214 |
| ff at 1.62 V | 1.62 | 0.208 |
| ss, passives high | 1.62 | 0.205 |
| tt, passives high | 1.8 | 0.203 |
| ff, passives high | 1.98 | 0.201 |
| ss, passives low | 1.62 | 0.239 |
| tt, passives low | 1.8 | 0.234 |
| ff, passives low | 1.98 | 0.233 |
| tt, res high and cap low | 1.8 | 0.203 |
| tt, res low and cap high | 1.8 | 0.234 |
| ff at 1.62 V, passives high | 1.62 | 0.196 |
| tt at 1.62 V, passives high | 1.62 | 0.199 |
| ff at 1.62 V, res low and cap high | 1.62 | 0.227 |
| tt at 1.62 V, res low and cap high | 1.62 | 0.233 |
| fs at 1.98 V | 1.98 | 0.220 |

- The least voltage is highest at 85 C at every corner, and lies between 0.242 V and 0.273 V at -40 C. It follows the common source node of GO's pair (xgo_s). A scratch copy of the bench that also printed that node, run at commit 51c18a2 (the same layout) with the outputs at 0.9 V, read it 13 mV to 36 mV below the edge at tt, at ss with the passives high and at ff with the passives low, each at -40, 27 and 85 C (0.2439 V against 0.2578 V at tt and -40 C, 0.3778 V against 0.4141 V at ff, passives low and 85 C). At tt the edge rises by 1.09 mV/K and the node by 0.94 mV/K. The node sits a gate-source voltage below the y common mode, which its loop holds at the level of the input common mode.
- Above the supply the outputs feed current into vdd through GO's pmos sources, which connect them to vdd. The edge is where that current outweighs the rest of the supply current. It lies 0.20 V to 0.24 V above the supply at -40 C and moves with it, so ss, tt and ff read 1.841 V, 2.016 V and 2.194 V for supplies 0.18 V apart.
- The supply current falls well before that, which we read as GO's pmos sources leaving saturation, and no binding row catches it. It stays within 1.7 % of its value at 0.9 V up to 0.2 V below the supply (1.4 V, 1.6 V and 1.8 V on the grid), and has fallen by 11 % to 15 % at 1.6 V with the 1.62 V supply and at 1.8 V with the 1.8 V supply. We therefore do not read the upper edge as a level at which the outputs may be held. It only shows that the ac rows hold up to the supply.

## Input DC level

The block holds its inputs at its own common mode, so a DC-coupled source must accept this level. The datasheet gives vin_cm_v of the ideal runs of the study with capacitance only at every corner and temperature.

- The level spans 0.863 V (ff at 1.62 V with both passives high, -40 C) to 1.014 V (fs at 1.98 V and 85 C), and rises by 0.51 mV/K to 0.56 mV/K at every corner. The resistors move it by 22 mV from high to low and the capacitors not at all, which fits a level set by the replica standing on lp_rcm.
- The startup bench prints the same common mode at the end of its ramps, from a transient. The named run of signoff/lowpass.toml at commit 741ff58 read 0.902686 V, 0.934178 V and 0.969074 V at tt and -40, 27 and 85 C (startup_input_cm_10u), against 0.902682 V, 0.934242 V and 0.969101 V here.

## Combined source

At the worst condition of Rs (ff at 1.62 V, passives high, -40 C) each study ran Rs and Cs together, once at its own two limits and once at 100 kOhm and 2 pF, a typical mixer. The formula is that of the next section with Cs added to C, taking G, C and L from the ideal run of the same study at the same condition (G 47.2 uS with capacitance only, 47.4 uS with wire resistance), and each shift is taken from its own value with the ideal source. The runs are those of commit 46066b0 above.

| Extraction | Source | Rs (kOhm) | Cs (pF) | f3db of the bench (MHz) | f3db of the formula (MHz) | Rows missed |
|---|---|---|---|---|---|---|
| capacitance only | ideal | - | 0 | 0.7214 | 0.6935 | none |
| capacitance only | both limits | 677.1 | 2.701 | 0.6851 (-5.0 %) | 0.6634 (-4.3 %) | f3db |
| capacitance only | typical mixer | 100 | 2 | 0.5964 (-17.3 %) | 0.5702 (-17.8 %) | f3db |
| wire resistance | ideal | - | 0 | 0.7184 | 0.6872 | none |
| wire resistance | both limits | 788.0 | 2.479 | 0.6871 (-4.4 %) | 0.6623 (-3.6 %) | f3db |
| wire resistance | typical mixer | 100 | 2 | 0.5944 (-17.3 %) | 0.5651 (-17.8 %) | f3db |

- Each limit takes the whole margin of f3db alone, so both together put f3db 0.013 MHz to 0.015 MHz below its row. The limits of the table hold one at a time and only then.
- The typical mixer misses f3db by 0.106 MHz at this condition with wire resistance. Every other row held in every run.
- The shifts of the bench and the formula agree within 0.8 points.

## Source resistance against the formula

In the half circuit of doc/lowpass_design.md the source resistance stands in parallel with C, G and L, so G becomes gm + 1/Rs and

    Hi = 1 / (s^2 L C + s L (gm + 1/Rs) + 1)       Q = sqrt(C / L) / (gm + 1/Rs) = sqrt(C2 / C3) gm / (gm + 1/Rs)

while f0 = 1 / (2 pi sqrt(L C)) is unchanged. We took G, C and L from the input admittance that the bench printed with the ideal source at tt and 27 C in the run named above (G is its real part at 1 MHz, and C and L follow from its imaginary part at 100 kHz and 1 MHz), and computed f3db from Hi, 3 dB below its value at 100 kHz, as the bench does.

| Quantity | Ideal source | Rs = 200 kOhm |
|---|---|---|
| G (uS) | 57.75 | 62.75 |
| C, L | 6.271 pF, 4.145 mH | same |
| Q of the formula | 0.674 | 0.620 |
| f3db of the formula (MHz) | 0.9380 | 0.8531 (-9.1 %) |
| f3db of the bench (MHz) | 0.9943 | 0.9122 (-8.3 %) |

The formula reads 5.7 % below the bench with the ideal source, because it takes only the input node and the rest of the block shapes the response too. The offset stays nearly the same at 200 kOhm (6.5 %). The shift that Rs causes agrees within 0.8 points. The fitted C is 11 % above 2 C2 (5.63 pF) because of the devices and the wiring of the input nodes, and G is 4 % above the 55.44 uS of GR that sizing.py reads on the schematic.

## Runs

At commit 46066b0 the study with capacitance only took 3277 s inside drive.py with five signoff runs at a time, and the one with wire resistance 2984 s with three, each with one ngspice thread a run, both at once on a machine of 8 cores. `signoff sim` extracted the layout itself in every call. Every run's deck and log is under build/drive (build/drive_rc for wire resistance)/PARAMETER/grid, round1 to round3 and ideal, by corner, and the two combined runs are under combined/limits and combined/mixer.
