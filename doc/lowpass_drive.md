# lowpass drive study

The specification's rows hold lowpass with an ideal current source at each input and an ideal 0.9 V source at each output. A real mixer has a source resistance Rs and a source capacitance Cs on each side, and may push or pull a DC common-mode current, and a real load has a resistance RL. We ran the ac bench with such a source and load, one condition at a time, and found how far each can go before a binding row of the specification fails at some corner.

## Bench

benches/drive.sp is the ac bench (benches/ac.sp) with a Norton source on each input and a resistor in front of each 0.9 V output source.

| Parameter | Default | What it is |
|---|---|---|
| rs | 1e12 (ohm) | source resistance of each input, in parallel with the AC current source |
| cs | 0 (F) | source capacitance of each input to ground |
| icm | 0 (A) | DC current into each input, positive into the block |
| rl | 0 (ohm) | load resistance between each output and its 0.9 V source, 1 mOhm at 0 |

Each source resistance returns to ground through a 1 F capacitor, so the source draws no DC current and the block's own loop still sets the input common mode. The capacitor is under 0.2 mOhm at 1 kHz, the bottom of the sweep. The gain, f3db and the attenuation are taken over the Norton current, which is what the mixer delivers, and Zin over the current that enters the block. With the defaults the bench printed the ac bench's figures to every digit at tt and 27 C on the extracted netlist (f3db 0.99522 MHz). The bench also prints the input admittance at 100 kHz and 1 MHz (gin1m_us, bin100k_us, bin1m_us), from which the half circuit's G, C and L are taken below.

tests/test_drive.py runs the bench on the ideal model of lowpass (tests/cases/lowpass_ideal.spice). The defaults give the ac bench's figures, the admittance gives back G = gm, C = 2 C2 and L = 2 C3 / gm^2, and f3db with Rs, Cs or both agrees with the formula below within 0.2 %.

## Sweep

`make drive` runs designs/lowpass/drive.py, which drives `signoff sim signoff/lowpass_drive.toml drive` on Magic's extraction. signoff/lowpass_drive.toml holds the specification's corners (tt, ss, ff) and the crossings of signoff/lowpass_crossings.toml, each at -40, 27 and 85 C, 36 conditions in all, and the specification's ac rows at their own limits on the drive bench. It is not one of the configurations of `make check`.

- One parameter moves at a time, and the others keep their defaults.
- A coarse grid runs at every condition (Rs from 20 MOhm down to 10 kOhm, Cs from 0.5 pF to 50 pF, the common-mode current from 0.25 uA to 3 uA of each sign, RL from 10 kOhm to 10 MOhm).
- At each condition the edge is the last value, walking out from the default, at which every row holds with every value before it holding too. Three rounds then split the bracket between the edge and the first value that fails into four (geometric steps, linear for the current), so each edge is known within about 1.5 % (0.004 uA for the current).
- A point holds when f3db lies within 0.7 to 1.4 MHz, each of the three gains within -1.5 to 1.5 dB, the attenuation is at least 30 dB, the supply at most 50 uA and Zin at most 5 kOhm. A run that prints no figure, or an ngspice error, counts as a point that fails. A run folder or log that is missing stops the study with an error.
- The worst condition of each parameter is the one whose edge lies nearest the default.

## Driving conditions

From `make drive` in a copy of the working tree of commit dbe92ba under /tmp on 2026-12-22 (5094 points, build/drive/drive.json). The edge is the last value that held, and the next column gives the first value that failed at the same condition.

| Condition, each side | Limit | Worst condition | First failure there |
|---|---|---|---|
| source resistance Rs | at least 486 kOhm | ss, passives high, -40 C | 479 kOhm, f3db 0.6996 MHz |
| source capacitance Cs | at most 3.35 pF | ss, passives high, -40 C | 3.40 pF, f3db 0.6998 MHz |
| DC common-mode current into the inputs | at most 0.89 uA | ff, passives high, -40 C | 0.895 uA, gain -1.58 dB |
| DC common-mode current out of the inputs | at most 1.20 uA | ss, passives high, -40 C | 1.203 uA, Zin 5.010 kOhm |
| load resistance RL | 0 to 286 kOhm | tt, res low and cap high, 85 C | 290 kOhm, gain -1.509 dB |

The worst temperature of each corner:

| Corner | least Rs (kOhm) | largest Cs (pF) | largest current in (uA) | largest current out (uA) | largest RL (kOhm) |
|---|---|---|---|---|---|
| tt | 59.5 | 14.6 | 1.11 | 1.51 | 330 |
| ss | 63.5 | 14.3 | 1.88 | 1.48 | 330 |
| ff | 55.7 | 14.9 | 1.04 | 1.56 | 330 |
| ff at 1.62 V | 67.0 | 14.1 | 1.64 | 1.45 | 325 |
| ss, passives high | 486 | 3.35 | 1.01 | 1.20 | 355 |
| tt, passives high | 340 | 4.33 | 0.95 | 1.32 | 355 |
| ff, passives high | 266 | 5.11 | 0.89 | 1.36 | 350 |
| ss, passives low | 26.3 | 20.3 | 3 or more | 1.80 | 290 |
| tt, passives low | 24.8 | 20.9 | 1.38 | 1.79 | 294 |
| ff, passives low | 23.8 | 21.5 | 1.24 | 1.85 | 290 |
| tt, res high and cap low | 67.7 | 12.8 | 0.95 | 1.32 | 376 |
| tt, res low and cap high | 44.6 | 17.6 | 1.38 | 1.79 | 286 |

- Rs and Cs are both limited by the low side of f3db where the passives are high, which is where the ideal source leaves only 0.030 MHz of margin. Rs adds damping and lowers Q. Cs adds to C2, which lowers f0 faster than the rise of Q lifts f3db.
- The common-mode current moves the input loop, which drives only a quarter of the load current. Into the inputs the gain falls by several dB within a few tenths of a uA past the edge (-7.1 dB at 1.25 uA at tt and -40 C), so the edge is the end of the loop's range rather than a slow drift. Out of the inputs f3db fails first, and Zin at ss with both passives high. Both signs clear the 0.5 uA a side of the cm bench. The range is least at -40 C at every corner, except ss with both passives low, which held the whole grid into the inputs.
- RL forms a divider with the output resistance of GO and its loads, so the gain reaches -1.5 dB at 286 kOhm to 376 kOhm. The edge is least at 85 C at every corner.

## Source resistance against the formula

In the half circuit of doc/lowpass_design.md the source resistance stands in parallel with C, G and L, so G becomes gm + 1/Rs and

    Hi = 1 / (s^2 L C + s L (gm + 1/Rs) + 1)       Q = sqrt(C / L) / (gm + 1/Rs) = sqrt(C2 / C3) gm / (gm + 1/Rs)

while f0 = 1 / (2 pi sqrt(L C)) is unchanged. We took G, C and L from the input admittance that the bench printed with the ideal source at tt and 27 C (G is its real part at 1 MHz, and C and L follow from its imaginary part at 100 kHz and 1 MHz), and computed f3db from Hi, 3 dB below its value at 100 kHz, as the bench does.

| Quantity | Ideal source | Rs = 200 kOhm |
|---|---|---|
| G (uS) | 57.75 | 62.75 |
| C, L | 6.260 pF, 4.142 mH | same |
| Q of the formula | 0.673 | 0.620 |
| f3db of the formula (MHz) | 0.9387 | 0.8537 (-9.1 %) |
| f3db of the bench (MHz) | 0.9952 | 0.9129 (-8.3 %) |

The formula reads 5.7 % below the bench with the ideal source, because it takes only the input node and the rest of the block shapes the response too. The offset stays nearly the same at 200 kOhm (6.5 %). The shift that Rs causes agrees within 0.8 points. The fitted C is 11 % above 2 C2 (5.65 pF) because of the devices and the wiring of the input nodes, and G is 4 % above the 55.44 uS of GR that sizing.py reads on the schematic.

## Runs

`make drive` ran in 28 min 19 s (1699 s inside drive.py) on cores 2 to 7, with six signoff runs at a time and one ngspice thread each, while other jobs loaded the machine. Each call of signoff took about 6 s before its first run, and an ac run took about 1.5 s under that load. Every run's deck and log is under build/drive/PARAMETER/grid, round1 to round3 and ideal, by corner.
