Design review
=============

This table tracks the findings against the architecture and the library.
Rows R1 to R9 come from the design review of the architecture, rows S1 to
S3 from a second review of the same plan, rows L1 to L8 from the review of
the layout step, and rows D1 onwards from random draws, probes and fresh
reviews of the library and the block. Each row
gives the case that would fail, the fix the project takes and the test or
run that covers it. A row is closed when its named test or run exists and
passes in CI, and the row then names it. The rows of the architecture stay
open until the step that builds their test.

.. list-table::
   :header-rows: 1
   :widths: 4 14 26 7 24 20 5

   * - ID
     - Title
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - res_xhigh_po has no temperature coefficient in ngspice
     - A 1.41 um by 20 um resistor reads 29.59 kOhm at -40, 27 and 85 C
       although its card gives tc1 = -2.47e-3. A bias on it looks flat in
       the benches while f0 in silicon moves about 35 %.
     - high
     - The bias resistor is res_high_po, which keeps its coefficients.
       res_xhigh_po is used only for the CMFB sense resistors.
     - ``tests/test_kit_resistors.py``: res_xhigh_po reads 29.586,
       29.590 and 29.580 kOhm at -40, 27 and 85 C and res_high_po 4.751,
       4.884 and 5.040 kOhm. The lowpass bias takes res_high_po when the
       schematic is built.
     - closed
   * - R2
     - Passive corners leave no room for f3db and Zin
     - With gm set by a resistor, res and cap high at -40 C put f3db near
       0.6 MHz and Zin up to 7.2 kOhm. Res and cap low at 85 C put f3db
       near 1.5 MHz.
     - high
     - The bias form is chosen on the schematic by its worst margin over
       corners and crossings. Passing crossings become CI corners, and a
       2-bit trim is the fallback.
     - The bias study in doc/lowpass_design.md compared a PTAT loop near
       weak inversion with the same loop in strong inversion at every
       corner and crossing. The chosen PTAT form passes every crossing
       after its capacitors were centred (f3db 0.722 to 1.346 MHz, Zin at
       most 4.12 kOhm, supply at most 46.7 uA), and the nine crossings are
       corners of signoff/lowpass.toml, so CI holds them. No trim was
       needed.
     - closed
   * - R3
     - Realised gm is below target and Zin fails at low-gm corners
     - The 18.6 /V pair and a tail mirror at 0.18 V give 44.5 uS at tt.
       With C3 sized for 50 uS, Zin(100 kHz) reaches 6.37 kOhm at ss,
       -40 C and 1.62 V.
     - high
     - The input pair is 16/1 per side, C3 is sized from the ``.op`` gm,
       and the common mode is referred to a device Vgs.
     - ``tests/test_lowpass_sizing.py`` reads the ``.op`` gm (54.95 uS)
       and holds the committed C3 within 1 % of the sizing, and
       ``signoff run signoff/lowpass.toml`` holds Zin at ss, -40 C and
       1.62 V to 2.90 kOhm on the schematic
     - closed
   * - R4
     - CMFB loops have no dominant pole
     - The CM nodes carry only 50 to 100 fF, and a loop crosses over at 15
       to 80 MHz with negative phase margin by hand. The linear benches
       still pass, and an input step alone misses the y loop.
     - medium
     - Both loops are compensated on purpose, and the cm bench steps the
       input common mode and vdd.
     - The eight cm rows of signoff/lowpass.toml at every corner and
       crossing at -40, 27 and 85 C, on the schematic, with overshoot
       limits that the under-damped first design fails (row D7), now on
       the extracted netlist at every corner and crossing (row D17).
     - closed
   * - R5
     - Start-up bench cannot fail on a stuck reference
     - settle_us is taken against the run's own final value, so a
       reference stuck near 1 uA settles and passes. The ``.op`` of the ac
       bench can still land on the working state.
     - medium
     - The bench prints idd_end_ua and both CM voltages after a 10 us and
       a 1 ms ramp and holds them to fixed limits.
     - The eight startup rows of signoff/lowpass.toml and
       signoff/lowpass_crossings.toml on the extracted netlist, and the
       planted fault no_startup of signoff/lowpass.toml (start-up kick
       device deleted in schematic and layout), caught in CI by
       startup_supply_10u: 0.0014 uA at tt and 27 C against the patch's
       hand figure of under 2 nA.
     - closed
   * - R6
     - Planted mirror fault can lower the supply current
     - Doubling the ratio in the mirror generator also changes the loop of
       the reference. Its current halves and the supply drops to about
       15 uA, and spec:supply passes.
     - medium
     - The fault doubles only the bias-distribution mirror in
       designs/lowpass, the fingers of lp_ref_pcopy (about 65 uA at tt by
       hand).
     - The planted fault mirror_doubled of signoff/lowpass.toml, caught in
       CI by spec:supply: 65.5 uA at tt and 27 C against the patch's hand
       figure of 65 uA.
     - closed
   * - R7
     - Mismatch budget does not close
     - Each tail counts in full in f3db. A K = 4 reference gives about
       4.3 % on all gm and three small tails add 3.5 %, about 6 % against
       the 5 % limit.
     - medium
     - sizing.py budgets 3.5 % with K = 8, long strong-inversion pmos
       mirrors and tails of at least 16 um2 at gm/Id of 10 or less.
     - The 30-sample f3db_spread row on the schematic reads 2.74 %
       against sizing.py's prediction of 2.46 %. ``make montecarlo``
       is not built yet.
     - open
   * - R8
     - Crossings came after layout and steps were too large
     - A crossing missed after layout changes the bias, the tails and the
       C3 units, and schematic and layout are both redone. The first step
       held far more than one step can carry.
     - medium
     - Crossings and the bias choice move to the schematic in step 4.
       Step 1 is cut to the MOS devices, the mirror and the flow.
     - The crossings, the bias choice and the margins were settled on
       the schematic in the step before any lowpass layout, and every
       step's closing note records the wall time of its signoff runs
     - closed
   * - R9
     - CI fits in 60 minutes only on both cores
     - About 270 ngspice runs plus DRC, LVS, extraction and the fault
       copies take 50 to 60 minutes when run in series.
     - medium
     - Both configurations run at the same time, the primitives keep one
       mismatch case, and .ci/run prints each configuration's wall time.
     - Wall times in the CI log of the first landing with the block
     - open
   * - S1
     - Start-up and CM stability are not checked at -40 C or 85 C
     - At ss, 1.62 V and -40 C a start-up branch that works at 27 C can
       leave the reference at zero current, while the ``.op`` of the ac
       rows finds the working state. A CMFB loop that rings only at a
       temperature end escapes too.
     - high
     - The startup and cm rows will run at -40, 27 and 85 C at all three
       corners, and both benches run at those points in the bias study.
     - The startup and cm rows of signoff/lowpass.toml run with
       ``temp = [-40, 27, 85]`` at the three corners and the nine
       crossings, on the schematic
     - closed
   * - S2
     - No gate runs the guard-ring rule on real layouts
     - A lowpass layout with a gap in the ring around the bias passes the
       kit's DRC and LVS. The planted fault only asks that
       ``kotprim check`` fails on the patched block.
     - high
     - ``make check`` will run ``kotprim check`` on each primitive case
       with a ring and on the unpatched lowpass GDS, and fail on any
       violation.
     - ``make rules`` in ``make check`` runs ``kotprim check`` on every
       primitive case with a MOS device, and the fault
       ``diffpair_ring_removed`` in signoff/primitives.toml shows that it
       catches a missing ring. The unpatched lowpass GDS joins the step
       with the layout.
     - open
   * - S3
     - A trim search can hide the mismatch spread
     - If each of the 30 samples of f3db_spread picks its own trim code, a
       true sigma of 7 % can read about 4 % and pass the 5 % limit.
     - medium
     - The trim code is found once per process and passive corner at 27 C
       without mismatch and held for every sample, temperature and bench.
       The trim pins go in the port table.
     - No trim is built: the bias study found every crossing met without
       one (doc/lowpass_design.md), so no sample can pick its own code
     - closed
   * - D1
     - Mirror dummy ties break poly.2 at short gate length
     - A random draw of 80 mirror parameter sets (seed 20261221) found
       three mirrors with two or more dummies at each end and l under
       0.2 um that failed poly.2 in KLayout and Magic. Each dummy gate had
       its own contacted pad about 0.27 um wide on a gate pitch of
       l + 0.28 um, so neighbouring pads stood about l + 0.01 um apart.
     - high
     - The dummy gates of each end are joined by one contacted poly bar.
       A draw of 60 more sets (seed 20261222, 8 of them with l under
       0.2 um and two or more dummies) then passed DRC, LVS and LEF, and the
       old drawing failed poly.2 on those 8 and on no other set.
     - The cases mirror_n_short_dummies, mirror_n_narrow_short_dummies and
       mirror_p_short_dummies in ``signoff run signoff/primitives.toml``
     - closed
   * - D2
     - Diff pair end-gate pads break li.3 at short gate length
     - A random draw of 60 diff pair parameter sets (seed 20261223), made
       while the primitive was built, found two with l under 0.2 um whose
       end-gate contacts failed li.3 in KLayout and Magic. The li1 below
       each lone gate contact came within about 0.15 um of the li1 of the
       column beside it, where the row's top contacts reach the diff edge.
     - high
     - The li1 of a lone gate contact encloses it sideways and not below.
       The same draw then passed DRC, LVS and LEF, and so did a draw of 80
       more sets (seed 20261224).
     - The case diffpair_n_short_gate_pads in
       ``signoff run signoff/primitives.toml``
     - closed
   * - D3
     - The guard-ring rule refuses devices that share one ring
     - A review of the diff pair and the rule drew two nfet rows 2 um
       apart inside one p-tap ring 1 um from both. Each device was refused
       with the ring 13.49 um beyond it. The architecture lets a primitive
       leave its own ring off for placement inside a larger ring.
     - medium
     - No change to the rule. Every device keeps a ring of its own, and no
       primitive has an option to leave its ring off. A layout that needs
       shared rings first needs a way for the rule to accept them, which
       a block ring must not be able to use.
     - ``test_two_devices_sharing_one_ring_fail`` in tests/test_rules.py
       holds the present behaviour
     - open
   * - D4
     - A closed tap ring without contacts passed the guard-ring rule
     - The same review drew a p-tap ring with no licon, li1 or met1
       around an nfet, and ``kotprim check`` passed it. Alone the cell
       fails Magic's LU.2, but inside a block with other taps within 15 um
       nothing flagged it.
     - low
     - The rule asks for a contact on each of the ring's four sides.
     - ``test_ring_without_contacts_fails`` and
       ``test_ring_without_contacts_on_one_side_fails`` in
       tests/test_rules.py
     - closed
   * - D5
     - MOS sizes outside the models' range, and netlists that rounded
       sizes
     - The review built a diff pair with l = 20.2 um, which passed DRC,
       LVS and LEF but has no model in ngspice. A finger of 1000.005 um
       was written as w=1000 in the netlist, and one of 1009.995 um as
       w=1010, which has no model either.
     - low
     - The mirror and the diff pair refuse l over 20 um and w over
       100 um, and every netlist writes sizes with all their grid digits.
     - ``test_mirror_refuses_past_limit``,
       ``test_diffpair_refuses_past_limit`` and
       ``test_netlist_keeps_every_grid_digit``
     - closed
   * - D6
     - Wide fingers in long rows break Magic's latch-up rules
     - A random draw of 48 transistor parameter sets (seed 2026) found six
       with fingers of 30.6 um to 83.6 um in long rows that failed LU.2 or
       LU.3 in Magic, although the ring was closed. A diff pair of 40/2 um
       fingers, 8 a side, failed LU.2 as well.
     - medium
     - The transistor, the mirror and the diff pair draw the cell in
       their constructors and refuse a w that leaves any point of the
       diffusion more than 14.9 um from the ring's contacts. Magic's reach
       is 14.915 um, found by a sweep across the edge.
     - The cases fet_p_latchup, mirror_latchup and diffpair_latchup at
       the widest w their rows allow, in ``signoff run
       signoff/primitives.toml``, and the limit tests in
       tests/test_params.py and tests/test_transistor.py
     - closed
   * - D7
     - Common-mode loops rang with 25 to 34 degrees of phase margin
     - A fresh review broke each loop at the sense gate of its CMFB pair
       and found 25 to 30 degrees on the input loop and 30 to 34 on the
       y loop at tt, ss and ff. The input common mode swung +123, +10,
       +61 mV around +43 mV after the 0.5 uA step, and the cm rows passed
       it, because their overshoot limit of 150 mV also passed a loop at
       20 degrees (129 mV).
     - high
     - The 0.41 pF capacitors from each loop's pmos gate to vdd, which
       lowered the second pole, are removed (59 to 73 degrees, 20 dB of
       gain margin). The overshoot limits are now 40 mV, 4 mV, 5 mV and
       4.5 mV, which the first design fails.
     - The cm overshoot rows of signoff/lowpass.toml
     - closed
   * - D8
     - The common-mode loops' range is under 1 uA of input current
     - The same review stepped 1 uA into each input at ss, -40 C and
       1.62 V. The controlled loads fell to 1.8 nA, the input common mode
       rose to 1.123 V and the cm rows failed. At -1 uA the tails of GR
       and G1 left saturation.
     - low
     - None yet. The mixer's DC common-mode current is not given, so the
       block is held to the bench's 0.5 uA. A wider range needs a larger
       controlled share of the loads, which raises the loops' gain.
     - doc/lowpass_design.md, common-mode loops
     - open
   * - D9
     - The mismatch spread exceeds the architecture's 3.5 % aim at -40 C
     - The review's 300-sample run of the first design read 3.67 % at
       -40 C and 2.95 % at 27 C. sizing.py's budget looks at 27 C only,
       and the tail's gm over Id is 12 at -40 C, against the aim of 10.
       ``make montecarlo`` on the present design reads 3.50 % at 27 C on
       the schematic and 3.04 % on the extracted netlist.
     - low
     - None yet. The row's limit of 5 % holds, and the budget and the
       tails are taken up again with the layout, whose wiring moves the
       capacitors.
     - f3db_spread row, ``make montecarlo``
     - open
   * - D10
     - The bias distribution is drawn from transistor cells, not mirrors
     - The same review noted that the copy of the reference, the
       distribution diode and the six tails are separate transistor
       cells, so their matching depends on placement, which the
       simulation does not model, and the planted fault that doubles the
       distribution mirror's ratio has no ratio parameter.
     - low
     - The copy ratio is the finger count of lp_ref_pcopy against the
       reference mirror, and the planted fault will double that count.
       The layout step places the distribution diode among the tails or
       draws them as one mirror cell.
     - The planted mirror fault, with the layout
     - open
   * - L1
     - Wires cannot leave a kotprim cell on li1 or met1
     - Every MOS cell and resarray closes a ring of tap, li1 and met1
       around its met1 buses. A met1 wire from the pair's s bus to the
       tail's d bus crosses both rings and shorts the tail node to vss. A
       vertical met2 route across lp_cmain shorts to its bottom-plate
       tracks, and an n-tap ring around lp_cmfb or lp_bias fills their
       nfets' ground with nwell.
     - high
     - Wires between cells run on met2 and met3 and reach a cell's met1
       bus through via1 inside its ring (designs/lowpass/layout.py).
       lp_cmain and lp_ccomp are parts of their own, obstructions on met2
       to met4. No part stands in an n-tap ring.
     - ``signoff run signoff/lowpass_parts.toml`` and
       ``signoff run signoff/lowpass.toml``, in CI: DRC in KLayout and
       Magic, LVS and LEF pass on all six parts and on the block
       (doc/lowpass_layout.md).
     - closed
   * - L2
     - Two planted faults would not be caught after the split
     - The primitives always draw their rings, so dropping the block's
       outer rings leaves every device in its own ring and the rule
       passes. The top plates of lp_cmain are joined inside the cell, so
       a change to the block's placement cannot float them. A layout
       fault reaches only nets labelled in the top cell.
     - high
     - The ring fault skips the own ring of lp_pair in a patched copy of
       kotprim. The capacitor fault removes the via3 of half the units in
       caparray.py or the lp_cmain case. yp, yn, sm1 and sm2 stay nets of
       the top (kept so in the split of lowpass.spice).
     - The ring fault, pair_ring_removed, is caught in CI by ``kotprim
       check`` on the block, and the capacitor fault, half_capacitors
       (every other unit of lp_c2 and lp_c3 without its via3), by
       spec:f3db: 1.86 MHz at tt and 27 C against the patch's hand
       figure of about 1.88 MHz. Both are ``[[fault]]`` entries of
       signoff/lowpass.toml.
     - closed
   * - L3
     - A 1 % hold on the unit side spends the low-side margin of f3db
     - A unit is 2 fF/um2 times (w + 0.15 um)^2, so 1 % of the 9.54 um
       side is 2 % of capacitance and about 1.8 % of f3db, and the worst
       corner reads 0.722 MHz against 0.7 MHz on the schematic.
     - medium
     - A project row holds the extracted netlist's f3db at tt and 27 C
       within 0.5 % of 0.990 MHz.
     - The row f3db_centre of signoff/lowpass_centre.toml, on the
       extracted netlist with wire resistance, in CI. The unit is sized on that
       netlist (doc/lowpass_design.md, sizing passes).
     - closed
   * - L4
     - Every row at 36 points comes to about 330 runs
     - Three corners and nine crossings at three temperatures are 36
       points, and every bench with mismatch and faults at each comes to
       318 to 354 runs.
     - medium
     - The crossings move to signoff/lowpass_crossings.toml, so noise,
       im3 and the faults run at the specification's 9 points.
     - signoff/lowpass_crossings.toml holds the crossings, and
       signoff/lowpass.toml runs at the specification's 9 points. The
       timed ``.ci/run`` under ``taskset -c 0,1`` of each layout step is in
       doc/lowpass_layout.md.
     - closed
   * - L5
     - A finite source halves f3db
     - A source resistance near 1/gm on each input adds to GR's gm in the
       damping and brings f3db to about half at tt. Near Q = 0.707 f3db
       falls by about (1/Rs)/gm.
     - medium
     - sizing.py makes no claim to absorb it. The datasheet states the
       driving conditions from a drive study outside CI.
     - The drive study's table, with one point compared with the formula.
     - open
   * - L6
     - The mismatch budget in sizing.py weighted the tails by half
     - At Q = 0.707 a 1 % step of each tail moves f3db by -0.87 %,
       +0.85 % and +0.89 % (GR, G1, G2), where sizing.py used 0.25, 0.5
       and 0.5. It counted the nb diode once for each tail, gave the copy
       to nb 4 output fingers where lp_ref_pcopy has 8 and took 83 mV
       across lp_rbias where the operating point gives 78 mV. Its 2.72 %
       matched the 300-sample 3.4 % only loosely, and its test passed on
       a wrong model.
     - medium
     - sizing.py lists all 339 mismatch draws of the kit in the
       schematic netlist and moves each by one sigma either way in one
       ngspice run, so a source common to every tail is one source and
       each weight is measured. The budget reads 3.23 % against the
       300-sample 3.43 % of commit d090e94, 1.4 standard errors apart.
       The largest source is the reference's pmos mirror, whose diode
       also drives the copy to nb. No gap beyond the Monte Carlo
       figure's confidence is left, so no pending row is needed.
     - ``tests/test_mismatch_budget.py`` holds the budget within two
       standard errors of designs/lowpass/montecarlo.toml, which
       ``make montecarlo`` writes, fails the old 2.72 %, and compares
       the weight of lp_ref_n1 with sigma over the voltage across
       lp_rbias. The table is in doc/lowpass_design.md.
     - closed
   * - L7
     - The start-up pull-up sat in a model bin that BSIM4 rejects at ss
     - lp_su_pull (pfet_01v8, 0.42 by 20 um) falls in pshort_model.41,
       whose ss parameters give Pclm = -0.00102. BSIM4's check stops on
       it as fatal, but the kit's init sets ng_nomodcheck, so every run
       simulated it with a negative channel-length modulation, and a
       netlist without that setting could not run ss.
     - medium
     - lp_su_pull is 0.5 by 20 um, which passes the check at tt, ss, ff,
       sf and fs (the bin's Pclm turns negative below 0.47 um at ss).
       The startup rows hold at tt, ss and ff at -40, 27 and 85 C, and
       the start-up branch draws 0.31 uA at tt and 27 C, up from 0.27
       uA. signoff/lowpass.toml unsets ng_nomodcheck, so every signoff
       run of the block checks its bins.
     - ``tests/test_model_bins.py`` runs the block's operating point at
       tt, ss and ff with the check on and fails on any fatal check, and
       shows that the old device fails at ss.
     - closed
   * - L8
     - The primitives accepted input they could not draw, and a failed
       build could leave mixed views
     - A guard ring of w = 1e308 um ended in an OverflowError, 3e6 um in
       a TypeError from klayout and 1e6 um in a 732 MB GDS. A mirror
       ratio of 1e11 ran out of memory. A cell could take a kit device's
       name. A failed write deleted good views of other cells, and a
       ring with two corner cuts only passed guardring.1.
     - medium
     - Every length has a ceiling refused before drawing
       (doc/primitives.md), a ratio's p and q are checked before the order
       is made, names are at most 64 characters and may not start with
       ``sky130_fd_pr__``, any error while drawing becomes one line, views
       are staged under temporary names and moved into place only when
       all are written, and a corner cut counts for no side. sizing.py
       fails in one line and needs PDK_ROOT.
     - ``tests/test_limits.py``, ``tests/test_cli.py``,
       ``tests/test_rules.py`` (two corner cuts must fail) and the
       failure tests of ``tests/test_lowpass_sizing.py``. Each failed on
       the code before the fix.
     - closed
   * - D11
     - A mismatch sample settled on a false operating point
     - In the 300 samples of ``make montecarlo`` on the design after
       commit 9bc42e2, sample 147 did not converge from the nodeset, and
       gmin stepping settled with sm2 at 1.2 kV and a supply current of
       -746.5 uA. f3db read 13.0 MHz and the spread 67.6 %. The earlier
       3.4 % had been taken before that commit.
     - medium
     - The ac and cm benches and sizing.py set ``.options gminsteps=0``,
       so a failed start steps the supplies up from zero. Sample 147 then
       settles at 34.55 uA, the same point that a fuller nodeset finds,
       and all 300 samples lie between 30.2 and 36.7 uA.
     - ``make montecarlo`` at commit d090e94 (3.43 %). A false point in
       the 30 samples of CI moves f3db tenfold and fails the
       f3db_spread row.
     - closed
   * - D12
     - A test still probed a net that the split had moved into a part
     - After the split of lowpass.spice into parts, the hand check of the
       mismatch budget printed ``v(xdut.rs)``, which had become
       ``xdut.xbias.rs``. ngspice printed no value and the test failed,
       so make check went red (fresh review of the parts, F1).
     - high
     - The test reads ``xdut.xbias.rs``. A check that cannot read its
       value fails, so the miss showed at once.
     - ``tests/test_mismatch_budget.py``, test of the reference's weight
     - closed
   * - D13
     - Port pins of the parts reached 0.2 um outside their abstract
     - Each port track started at the part's edge and ran on by half its
       width, so every pin in the LEF started at x = -0.2 um. Two parts
       placed 0.3 um apart by their LEF sizes shorted their ports, and
       0.6 um apart broke m3.2 (fresh review, F2).
     - medium
     - Port tracks end at the part's edge.
     - ``tests/test_layout.py``: every met1 to met4 shape of every part
       lies inside its LEF size, and a shape outside is found.
     - closed
   * - D14
     - The differential nets of the parts and the block were unbalanced
     - In lp_loads the n halves stood below the channel and their stubs
       crossed it, so inp and inn had 6.8 um and 19.6 um of met2 and
       8.9 fF and 12.5 fF of wiring. In the block the channels put inn
       beside yp, which gave inn 86 fF to yp against 42 fF for inp (fresh
       review, F3, and the block's first extraction).
     - medium
     - lp_loads takes the first nets of its pairs from the top of its
       channel and the second nets from the bottom, so both halves of a
       pair have stubs of equal length and mirrored neighbours. The
       block's channels stand each pair between two vss shields. The
       pairs of lp_gm and lp_cmfb come from one cell, and their stubs
       still differ by one track pitch, 0.8 um of met2. The MIM array
       itself gives inn 52 fF and inp 38 fF to yp (doc/primitives.md),
       which stays.
     - ``tests/test_layout.py`` (equal met2 of each pair of lp_loads,
       mirrored and shielded track orders), and the block's extraction
       in doc/lowpass_layout.md.
     - closed
   * - D15
     - Supply ports of the parts were marked as signals in their LEF
     - vdd and vss were ``USE SIGNAL`` in the LEF of every part, where the
       primitives mark their body pins POWER or GROUND (fresh review, F4).
     - low
     - vdd is POWER and vss GROUND in the LEF of every part and of the
       block.
     - The LEF views under build/parts and lef/block
     - closed
   * - D16
     - A differential pair that a part lacks ended in a traceback
     - A pair in ``PAIRS`` whose nets the part does not hold raised a
       KeyError with a traceback instead of the script's one line (fresh
       review, F5).
     - low
     - The part refuses such a pair with a LayoutError.
     - ``tests/test_layout.py``, test of a pair that the part lacks
     - closed
   * - D17
     - Three common-mode overshoot rows failed on the extracted netlist
     - The first extraction of the block read 4.83 mV for the y loop after
       the inputs' common-mode step (limit 4 mV), and 13.7 mV and 10.9 mV
       after the vdd step (limits 5 mV and 4.5 mV), against 1.5 mV, 3.4 mV
       and 3.6 mV on the schematic. Runs with groups of wiring capacitors
       removed showed two causes. The 168 fF between the nets of C2 and
       those of C3 in the one MIM array carried the inputs' common-mode
       step into y. After a vdd step the wiring and the drain areas that
       Magic gives the devices held the mirror gates pg and pb back from
       vdd and pushed nb, so the tails and the loads parted for a while.
       With no wiring at all the vdd step's y overshoot still read 4.66
       mV at ss and 85 C.
     - medium
     - Three attempts, each recorded in doc/lowpass_design.md. The
       channels put nb beside vss and pb, cmg1 and cmg2 beside vdd (8.7
       mV). MOS gate capacitors of about 1.4 pF hold pg and pb to vdd and
       one of 1.7 pF holds nb to vss (about 2.3 mV). C2 and C3 are arrays of their own, lp_c2 and
       lp_c3 (y loop 2.5 mV).
     - The eight cm rows of signoff/lowpass.toml and
       signoff/lowpass_crossings.toml on the extracted netlist
     - closed
   * - D18
     - The causes first given for the missed common-mode rows were wrong
     - The pending rows blamed the bias nets' wiring for the y loop's
       overshoot, but removing that wiring made it worse (5.26 mV against
       4.83 mV at ff and -40 C), and removing the input and y nodes'
       wiring mended it. The note also planned a routing mend for the vdd
       step, which the wiring and junction runs showed could not close it
       (fresh review of the block, faults 1 and 2).
     - medium
     - The causes and mends of row D17, each taken from a run.
     - doc/lowpass_design.md, common-mode loops on the extracted netlist
     - closed
   * - D19
     - draw_block shorted nets for another order of its columns
     - With lp_ccomp above another part of its column, its staircase ran
       through lp_loads and joined nine nets, and with lp_ccomp in the
       right column the steps crossed and joined sm1 and sm2. DRC passed
       and only LVS failed, and no test drew the block (fresh review of
       the block, fault 3).
     - medium
     - A part whose nets end at its foot must stand lowest in its column,
       steps are ordered by their distance from the axis in each column,
       and pins that do not reach the left column are refused.
     - ``tests/test_layout.py``: the block's own routing joins no two nets
       and leaves none open (klayout's netlist extraction, with a planted
       short that it finds), and the refused orders.
     - closed
   * - D20
     - Claims of mirrored and shielded neighbours went beyond the layout
     - In lp_loads outp stood beside cmg1 and outn beside vdd (1.85 fF
       and 6.47 fF to vdd). In the block the bridges and the lines from
       the ports are not shielded, where inn runs 30 um beside yp (fresh
       review of the block, faults 4 and 5).
     - low
     - doc/lowpass_layout.md says which pairs have mirrored neighbours
       and where the shields end. The coupling is at the fF level.
     - doc/lowpass_layout.md
     - closed
   * - D21
     - An access point off the manufacturing grid stopped the block
     - A MIM array of 9.175 um units put the middle of a met3 bus on a
       2.5 nm step, and the block's line from it was refused as off the
       5 nm grid.
     - low
     - Lines start from the middle of a bus rounded down to the grid,
       with a width that stays inside the bus.
     - ``tests/test_layout.py``, test of the middle on the grid, and every
       re-sizing pass of the unit
     - closed
   * - D22
     - Source stepping can also settle on a false operating point
     - In sample 163 of the 300 on the extracted netlist (commit dbe92ba),
       the nodeset start failed, and source stepping settled the first
       operating point with a supply current of -502 uA. The ac
       analysis' own operating point found the block's, so f3db read
       1.017 MHz, and no row reads that run's supply current.
     - low
     - None yet. The extracted netlist names the inner nets of the parts
       as Magic joins them, so the nodeset cannot reach more of them than
       yp, yn, sm1 and sm2. A false point at a corner of CI would read as
       a negative supply current and fail spec:supply.
     - doc/lowpass_design.md, mismatch budget; on the floorplan of two
       axes, samples 69 and 228 of the 300 on the extraction settled the
       ac analysis on a false point (gain -197 dB), which stopped make
       montecarlo (doc/lowpass_design.md, The floorplan of two axes)
     - open
   * - D23
     - The model's gain could have the wrong sign and pass
     - With the outputs swapped in designs/lowpass/lowpass_model.spice
       the model's current gain read +179.2 degrees at 10 kHz against
       the block's -0.8, and every row, which compared gains in dB, was
       met (fresh review of the Verilog-A model, fault 1).
     - medium
     - benches/model.sp measures the phase of the model's gain over the
       block's at 10 kHz, 300 kHz and 1 MHz, and the row model_phase
       holds it within 10 degrees. The port test reads the line that
       places the model as well.
     - fault model_outputs_swapped in signoff/lowpass.toml,
       ``tests/test_lowpass_model.py``
     - closed
   * - D24
     - The model's Zin below 30 kHz was wrong by 2 to 17 times
     - The block's gyrator inductor has about 450 ohm of series loss, so
       |Zin| reads 441 ohm at 1 kHz and 504 ohm at 10 kHz, where the
       lossless model read 26 and 258 ohm. The same loss gives the
       block's passband gain of -0.22 dB (fault 2).
     - medium
     - The model has a series loss rloss, which sizing.py takes from the
       schematic's |Zin| at 1 kHz (452 ohm), and L and C are solved so
       that the lossy response keeps f0 and q. model_zin compares |Zin|
       at 10 kHz, 100 kHz and 1 MHz.
     - rows model_gain and model_zin, ``tests/test_lowpass_model.py``,
       test of the loss against the hand figures
     - closed
   * - D25
     - The model had no current limit
     - With 5 uA and 20 uA a side at 200 kHz the block's differential
       output swung 10.0 uA peak to peak, and the linear model 20.0 and
       79.9 uA (fault 3).
     - medium
     - Each transconductor of the model limits its side current to half
       its tail (tanh), with the tail of GO from the sizing (4.937 uA).
       On the extracted netlist of the block the model swings 9.87 uA
       against the block's 10.01 uA at 5 uA a side, and 1.945 against
       1.944 uA at 0.5 uA a side (doc/lowpass_design.md).
     - ``tests/test_lowpass_model.py``, swing at 0.1 uA and 20 uA a side
       against the hand figures
     - closed
   * - D26
     - The model ignores the supply and the outputs' voltage
     - At a 0.5 V supply the block passes nothing and draws -0.76 uA,
       while the model passes the signal and draws 33.93 uA. With the
       outputs held at 0.3 V the block loses 2.5 dB and the model
       nothing. Open outputs rail in the block (fault 4).
     - low
     - None. The model's first lines state that it holds for vdd within
       1.62 V to 1.98 V with the outputs held near 0.9 V, and that it
       does not model the supply's turn-on or the outputs' compliance and
       output resistance. A power-up or a load study needs the block's
       netlist.
     - designs/lowpass/lowpass.va, the README's views
     - open
   * - D27
     - The model's common mode was a typed value
     - vcm was 0.9 V and gcm 40 uS, where the block's inputs sit at
       0.934 V with about 85 kOhm a side (fault 5).
     - low
     - sizing.py takes vcm from the operating point and gcm from a
       second one with 0.5 uA into each input (0.9343 V, 11.83 uS).
     - ``tests/test_lowpass_model.py``, test of the defaults against the
       sizing
     - closed
   * - D28
     - A fault's stated figure was false
     - The first resonance fault lifted the gain ratio at 300 kHz to
       1.077, past the row, where its header said it stood at the edge
       (fault 6).
     - low
     - A smaller move of C2 and C3 (w0 to 0.897, Q to 0.80) keeps f3db,
       the gains and Zin inside their rows and fails model_resonance
       (0.887). Its header gives the figures of that run, including the
       phase at 1 MHz at the edge of model_phase.
     - fault model_resonance_moved in signoff/lowpass.toml
     - closed
   * - D29
     - The datasheet's worst case was that of one configuration
     - doc/lowpass_datasheet.md took its rows from signoff/lowpass.toml
       alone: its worst f3db read 0.938 MHz, while
       signoff/lowpass_centre.toml read 0.7265 MHz at ss with both
       passives high at -40 C (issue 22).
     - high
     - ``datasheet.py collect`` takes a named run of every configuration
       that signs the block off (lowpass, lowpass_crossings and
       lowpass_centre), refuses a set that lacks one, and prints for each
       row the worst over all of them with its configuration, corner and
       netlist, and the typical figure at tt and 27 C beside it.
     - ``tests/test_datasheet.py``: test of f3db as the worst over every
       configuration, test that refuses signoff/lowpass.toml alone; the
       committed sheet, from the named runs of all three
     - closed
   * - D30
     - A stretch row without a limit printed one point's value
     - rows.csv held noise from 4.834 to 6.012 nA and iip3 from 9.885 to
       14.53 uA, and the sheet printed 4.8946 nA and 10.139 uA (issue 22).
     - medium
     - Each row without a limit has its sense in datasheet.py (the
       greatest noise, the least iip3), and a row without one is refused.
     - ``tests/test_datasheet.py``: tests of the worst end of a row
       without a limit in either order, and of a row without a sense
     - closed
   * - D31
     - The supply range and the skewed corners were claimed, not run
     - The sheet said the rows hold from 1.62 V to 1.98 V, but only each
       corner's own supply ran, and sf and fs ran nowhere. fs at 85 C and
       1.98 V reads 1.014 V of start-up common mode against 1.05 V
       (issue 22).
     - medium
     - One run of signoff/lowpass_skewed.toml (sf and fs, both supply
       ends, -40, 27 and 85 C) outside CI, in doc/lowpass_design.md
       (Skewed corners). No row missed. The nearest point, fs at 1.98 V,
       is the corner fs_high_supply of signoff/lowpass_crossings.toml and
       of the drive study. The sheet lists the points it covers.
     - run of signoff/lowpass_skewed.toml at commit a8df132 (SIGNOFF
       PASS); corner fs_high_supply in CI; ``tests/test_datasheet.py``,
       test of the points that ran
     - closed
   * - D32
     - The drive limits could not be combined by a user
     - The drive study gave each condition alone; 100 kOhm and 2 pF a
       side together bring f3db to 0.604 MHz at ss, both passives high
       and -40 C (issue 22).
     - medium
     - drive.py runs one combined point (both one-at-a-time limits, then
       the typical mixer) at the condition that binds Rs, and records the
       input DC level of every ideal run. The sheet gives the per-corner
       table, the input DC level, the output compliance and the combined
       point, and states that the limits hold one at a time.
     - ``tests/test_drive.py``: tests of the combined point and of the
       input common mode; ``tests/test_datasheet.py``: test of the drive
       limits and corners; the drive study run named in the sheet
     - closed
   * - D33
     - The datasheet copied each status and took any verdict
     - A worst value outside its limit marked met, or a report whose
       verdict was FAIL, gave a sheet in which every binding row was met
       (issue 22).
     - high
     - collect computes each status from the worst value against the
       limit, takes a run only with the verdict PASS or OPEN, and refuses
       a table whose status disagrees with its values.
     - ``tests/test_datasheet.py``: tests of each verdict, of a value just
       inside and just past its limit, of the supply at its limit, and of
       a table whose status disagrees
     - closed
   * - D34
     - The drive study's provenance was a constant
     - datasheet.py printed "make drive at commit dbe92ba" whatever
       drive.json it was given, and ignored its netlist (issue 22).
     - medium
     - drive.py writes its commit, whether the tree was changed, the date,
       the configuration and the netlist into drive.json; the sheet prints
       them, refuses a study of the schematic, and needs the words of
       ``--drive-run`` for a study of a changed tree.
     - ``tests/test_drive.py``, test of the provenance of a clean and a
       changed tree; ``tests/test_datasheet.py``, tests of the commit,
       date and netlist and of a study of the schematic
     - closed
   * - D35
     - A failed collect or write left new files beside old ones
     - collect and write rewrote their files one by one, so a failure left
       a new table beside old curves, or a new sheet beside old plots
       (issue 22).
     - medium
     - Both write every file into a staging folder and move the files into
       place only when all are written. The moves themselves still run
       one file at a time, so a kill between two of them can leave a mix;
       no test covers a kill.
     - ``tests/test_datasheet.py``: tests of a collect and a write that
       fail while writing, and of a plot too large
     - closed
   * - D36
     - Inner nets drawn as pins gave a user a ten-port block
     - yp, yn, sm1 and sm2 were met2.pin labels, so Magic's extraction
       with the kit's setup gave ten ports, and netgen against the
       six-port ``.subckt lowpass`` failed pin matching (issue 22).
     - high
     - The four nets are text labels on met2 (69/5), which name the nets
       without making them ports; signoff's benches still probe them.
     - ``tests/test_user_lvs.py``: Magic and netgen with the kit's setup
       match the six ports, and a net drawn as a pin fails the match; the
       named runs of signoff/lowpass.toml, whose cm benches probe y
     - closed
   * - D37
     - The block's LEF let a router through the filter
     - lef/block/lowpass.lef obstructed only the drawn shapes (2 to 14 %
       of li1 to met4), and the GDS's psdm overhung the LEF box by
       0.125 um on every side (issue 22).
     - high
     - The block's LEF obstructs the whole box from li1 to met5, with a
       way out below each pin on met2, and its box covers every drawn
       layer (the GDS origin moves by 0.125 um). The README says that
       met5 may not pass over the block. The LEFs of the parts and of the
       cases under tests/cases still obstruct only their drawn shapes.
     - ``tests/test_abstracts.py``: every shape within the size, a shape
       just past it found, the block obstructed whole but for the ways
       out, every metal under a pin or an obstruction
     - closed for the block; open for the parts and cases
   * - D38
     - A user had only the schematic netlist
     - The datasheet, the model and the drive study are on Magic's
       extraction, while the schematic reads f3db 5.6 % higher (1.051
       against 0.995 MHz at tt and 27 C) (issue 22).
     - medium
     - ``make extracted`` writes build/extracted/lowpass.spice with
       ``signoff extract``; the README and the sheet say which netlist
       each figure comes from; designs/lowpass/ngspice/lowpass_ac.sp runs
       the block and the model in ngspice without signoff.
     - ``tests/test_ngspice_deck.py``: the deck reads signoff's figures,
       and stops without the netlist, PDK_ROOT or the kit's behaviour
     - closed
   * - D39
     - The README's main job did not build the block
     - ``make cells`` wrote only the cells of tests/cases (issue 22).
     - low
     - ``make views`` writes every view of lowpass and the cells; the
       README gives the time of ``make check``, the model library and the
       ngspice settings.
     - ``make views`` in a clean clone of commit e421561 (exit 0, 6 s,
       pinned to 2 cores)
     - closed
   * - D40
     - The sheet printed an output level above the supply as a limit
     - The drive study's greatest output level lay above vdd at every
       corner (1.825 V at ss with both passives high and -40 C, where vdd
       is 1.62 V), and the sheet printed "at most 1.82 V".
     - low
     - Where the edge lies above the supply at every corner the sheet
       gives vdd as the upper end, with the figure at which the rows held
       and how far above the supply it lies.
     - ``tests/test_datasheet.py``: an edge just above and just below
       the supply at one corner, in both orders, and a run.toml without
       the supply
     - closed
   * - D41
     - The drive study left out a corner that CI keeps
     - fs_high_supply joined signoff/lowpass_crossings.toml after the
       drive study ran, and the test that holds the study's corners to
       the configurations' failed in CI.
     - medium
     - fs_high_supply is a corner of signoff/lowpass_drive.toml, and the
       study ran again with it.
     - ``tests/test_drive.py``, test of the study's rows and corners; the
       drive study run named in the sheet
     - closed
   * - D42
     - The drive limits came from the extraction that does not bind
     - The drive study ran on the extraction with capacitance only, while
       the crossing that sets its limits (ss, both passives high, -40 C)
       is held with wire resistance. There f3db read 0.6969 MHz at
       Rs = 486 kOhm and 0.6982 MHz at Cs = 3.35 pF, both under 0.7 MHz
       (issue 23).
     - high
     - ``make drive`` also runs signoff/lowpass_drive_rc.toml, the study
       at that crossing on the extraction with wire resistance (Rs at
       least 546 kOhm, Cs at most 3.16 pF), and the datasheet takes each
       limit as the worst over both studies, naming the extraction.
       signoff/lowpass_centre.toml holds f3db at the datasheet's least Rs
       there (row f3db_drive_rs_limit, 0.70016 MHz).
     - the drive study with wire resistance at commit aa93791;
       row f3db_drive_rs_limit in CI; ``tests/test_datasheet.py``: tests
       of the worst over both studies in either order, of Rs just either
       side of the other study's edge, and of the centre row against the
       committed sheet; ``tests/test_drive.py``, test of the binding
       crossing's configuration
     - closed
   * - D43
     - The limits did not say they are per side
     - A source across the inputs needs twice the resistance and half the
       capacitance of the per-side limits, and neither the sheet nor the
       note said so. No first-order figure stood beside the study's
       (issue 23).
     - medium
     - The sheet and doc/lowpass_drive.md state the per-side rule with
       the figures for a source across the inputs, and give the
       first-order Rs, 1/(gm x margin), with the binding run's gm (47.93
       uS, 573 kOhm against the study's 546 kOhm).
     - ``tests/test_drive.py``: the first-order Rs brings the half
       circuit's f3db to the least f3db within 0.3 %, and a run without
       margin or value fails; ``tests/test_datasheet.py``, test of the
       sheet's drive section
     - closed
   * - D44
     - One limit was given as two figures
     - The datasheet gave 3.34 pF and 1.19 uA where the note gave 3.35 pF
       and 1.20 uA (issue 23).
     - low
     - The note's table of limits takes the sheet's words, each rounded
       toward the safe side, and the per-corner and input DC tables stand
       only in the sheet.
     - ``tests/test_datasheet.py``, test that every limit of the committed
       sheet stands in doc/lowpass_drive.md
     - closed
   * - D45
     - A killed build left views of one cell new and others old
     - kotprim build sent SIGTERM after four of six moves left ring_b.gds
       new, ring_b.lef old and two hidden .part files, exit -15, although
       build() said a killed build leaves the earlier views. A failed move
       also left the earlier moves in place. kotprim symbol, layout.py
       parts and datasheet.py write left .part files the same way
       (issue 23).
     - high
     - views.install stages every file, keeps each earlier one under a
       hidden .old link and moves them. An error, SIGINT, SIGTERM or SIGHUP
       puts every earlier file back and removes every new and hidden file,
       and a second signal waits for that. A stop is one line with status
       128 plus the signal. kotprim build, kotprim symbol, layout.py and
       datasheet.py write through it. What a SIGKILL leaves is written in
       the docstrings and doc/primitives.md.
     - ``tests/test_cli.py``: build, symbol and parts sent SIGTERM during
       the moves, and a failed move; ``tests/test_datasheet.py``, a write
       sent SIGTERM during the moves
     - closed
   * - D46
     - layout.py drew overlapping or off-grid cells without a word
     - A negative GAP or CLEARANCE overlapped cells of lp_bias with each
       other or with the channel, and a negative PART_GAP put lp_c3 over
       lp_bias and lp_c2 in the block. Each exited 0. A gap of 2003 nm
       placed cells off the 5 nm grid (issue 23).
     - medium
     - place() refuses a cell off the grid, and apart() refuses two
       overlapping boxes of cells, parts or channels. Boxes may abut. The
       GDS, LEF and SPICE of every case, part and the block came out byte
       for byte those of commit 71b1af6.
     - ``tests/test_layout.py``: gaps -5, 0, 2003 and 2005 nm in lp_bias,
       clearance -5 and 0 in lp_gm, and PART_GAP -5, 0 and 3003 in the
       block
     - closed
   * - D47
     - route.wire and route.tracks drew shapes under the width and area rules
     - tracks(c, "met1", ["a", "b"], 0, 5, 0) drew tracks 5 nm long, and
       wire(c, "met3", [(0, 0), (5, 0)]) drew 91,500 nm2 under m3.6's
       240,000. via_stack with 10^6 rows drew for 8.8 s, and tracks at a
       pitch of 10^8 drew past REACH (issue 23).
     - medium
     - wire refuses a merged outline under the area rule. tracks refuses
       tracks shorter than the width rule or under the area rule. Every
       helper refuses an edge past REACH before drawing. Refused rather
       than grown, so no drawn shape changed.
     - ``tests/test_route.py``: just under and at the area and width rules
       for every metal, along x and y, in both directions; reach just at
       and past for wire, tracks and via_stack; 10^6 rows
     - closed
   * - D48
     - NumPy points and folders as inputs gave wrong or multi-line errors
     - A NumPy array of points was refused with a repr over two lines, and
       NumPy integers were refused. A folder as case file, GDS or netlist
       was called missing. sizing.py --netlist at a folder said "cannot
       write" after it had built lowpass_cells (issue 23).
     - low
     - NumPy integers are taken as whole numbers, and every refusal is one
       line. Each tool names a folder as a folder. sizing.py refuses a
       folder before it builds.
     - ``tests/test_route.py`` (NumPy); ``tests/test_cli.py``,
       ``tests/test_rules.py``, ``tests/test_symbols.py`` and
       ``tests/test_lowpass_sizing.py`` (folders)
     - closed
   * - D49
     - kotprim check counted diffusion islands as MOS devices
     - mirror_n4 holds 12 devices and was reported as "1 MOS device
       checked" (issue 23).
     - low
     - The report counts gates (poly over diff) and the diffusion islands
       that hold them, for example "12 MOS devices in 1 diffusion island".
     - ``tests/test_rules.py``: mirror_n4 12, mirror_n1 10, fet_n_startup
       1, and every case against its netlist's device count
     - closed
   * - D50
     - montecarlo.py recorded any run
     - Given a values.csv with only the extracted run, it wrote
       netlist = "layout" into designs/lowpass/montecarlo.toml and exited
       0, and did the same for 1 or 299 samples and for a file without
       the unit and netlist columns; the budget test then took the record
       whatever its netlist. --help exited 1 (issue 23).
     - medium
     - --netlist, --samples and --corner (schematic, 300 and tt by
       default); signoff's five columns required; exactly one f3db_spread
       row of the netlist asked for, with its corner and count; the
       netlist named in the record. sizing.py takes only a record of the
       schematic for the budget.
     - ``tests/test_montecarlo.py``; ``tests/test_mismatch_budget.py``,
       a record without a netlist or of the layout refused
     - closed
   * - D51
     - picture.py replaced pictures before checking them
     - A picture over its size replaced the committed PNG and was then
       deleted. With build/gds/lowpass.gds missing it rewrote the parts'
       pictures and exited 1. A garbled GDS or --out beneath a file gave a
       traceback (issue 23).
     - low
     - Every GDS, the layer properties and --out are checked first.
       Pictures are drawn under temporary names and moved into place only
       when all are within their sizes.
     - ``tests/test_picture.py``
     - closed
   * - D52
     - Bad paths and values in datasheet.py, drive.py and wiring.py
     - datasheet.py write --out . gave a traceback and --out sheet left an
       empty folder. wiring.py read 1.2.3f, "." and 1..5p and a binary
       netlist with a traceback. drive.py --jobs 0 already failed in one
       line (issue 23).
     - low
     - datasheet.py takes only an --out ending in .md, checked first, and
       names a path that a file blocks. wiring.py has a stricter number
       pattern, refuses NUL bytes and reports read errors in one line.
     - ``tests/test_datasheet.py``, paths; ``tests/test_wiring.py``;
       ``tests/test_drive.py``, --jobs below one
     - closed
   * - D53
     - The parts of lowpass had no figure of their own
     - A part with a wrong own figure (a bias copy ratio of 1, a pair at
       half its current, C2 and C3 unit counts swapped) passed the parts'
       DRC, LVS and LEF and was found only in the block, and
       signoff/lowpass_parts.toml stood open on a tool row (issue 23).
     - medium
     - Benches gm, bias, cmfb, loads and capacitors give every part rows
       at tt, ss and ff, each compared with a hand figure in
       doc/lowpass_design.md. The cmfb row's window is the part's own
       figure at tt within 20 %, because the sizing has no figure for the
       loops.
     - signoff/lowpass_parts.toml in CI (SIGNOFF PASS at commit
       fe12b4d); ``tests/test_gm_bench.py``, ``test_bias_bench.py``,
       ``test_cmfb_bench.py``, ``test_loads_bench.py`` and
       ``test_capacitors_bench.py``
     - closed
   * - D54
     - The half-capacitor fault planted more than its header said
     - tests/faults/lowpass_half_capacitors.patch said that the top plates
       float, but its continue also skipped each unit's bottom-plate tab
       and via2, so both plates of 24 of 48 units floated, 25 fF and 48 fF
       of wiring on the inputs and y left with them, and LVS failed
       (issue 23).
     - medium
     - The patch leaves out only the top plates' via3 of 8 of 16 C2 units
       and 16 of 32 C3 units and keeps every other shape. Its header gives
       the hand figure, 1.81 MHz with the node capacitance that remains
       (1.99 MHz with none), beside the run's 1.841 MHz at tt and 27 C.
       The 24 floating top plates still leave the DC matrix singular, so
       ngspice takes a transient operating point and the supply reads
       31.67 uA in that fault's runs; a scratch run with
       .options rshunt=1e15 read 33.93 uA and the same f3db. The benches
       were not changed for it.
     - fault half_capacitors in signoff/lowpass.toml (caught by spec:f3db
       at all 9 points, 1.735 to 1.866 MHz, in the faults run on the tree
       of commit 766ba09)
     - closed
   * - D55
     - The no_startup fault's hand figure was a bound
     - Its header gave "under 2 nA" as a hand figure, where it was read
       from the runs (0.16 nA on the schematic, 1.4 nA on the extraction),
       and the factor of 9 between the netlists stood unexplained
       (issue 23).
     - low
     - The header calls 2 nA a bound read from the runs. doc/lowpass_design.md
       gives the leakage of the stopped state: about two thirds of the
       schematic's 0.17 nA is ngspice's gmin, and the rest about 60 pA of
       subthreshold current (lp_ref_n8 43 pA). The extraction's 1.37 nA at
       30 us is a transient in its wiring capacitance that decays to the
       schematic's 0.19 nA at 2 ms; which nets carry it was not traced.
     - scratch decks of the stopped state held to 2 ms at tt and 27 C
       (doc/lowpass_design.md); fault no_startup in signoff/lowpass.toml
     - closed
   * - D56
     - The noise hand figure took its gamma from the simulation
     - The design note's 3.74 pA/sqrt(Hz) took each device's channel
       noise from ngspice, so it checked only how the noise is referred to
       the input (issue 23).
     - low
     - The note says so and gives the long-channel figure beside it,
       2.92 pA/sqrt(Hz) from 2qId of the pairs at gm/Id = 22.5 /V and
       4kT (2/3) gm of the loads, 0.77 of the bench's 3.79.
     - ``.op`` of the schematic at commit 766ba09 (doc/lowpass_design.md)
     - closed
   * - D57
     - The two 300-sample spreads were independent draws
     - 3.50 % on the schematic and 3.04 % on the extraction differ because
       ngspice draws mismatch in the order the netlist lists its devices,
       and Magic lists them in another order, so one seed gave each device
       another draw (issue 23).
     - medium
     - designs/lowpass/reorder.py writes the extracted netlist in the
       schematic's device order, matching each device by model, size and
       connections with nets one to one. The paired 600-sample run reads
       3.328 % on the schematic and 3.321 % on the extraction over the 599
       samples that both measured, 0.007 points apart. The budget test's
       reference (3.502 % over 300 samples) still stands, but the budget
       clears it by only 0.011 points; a 600-sample reference is not
       recorded yet.
     - ``tests/test_reorder.py``; the paired runs at commit 6dcc43b
       (doc/lowpass_design.md)
     - closed; the 600-sample reference open
   * - D58
     - The note's table of margins on the schematic predated the re-sizing
     - It read 0.990 MHz, 39.89 dB and 2.509 kOhm, where the schematic now
       reads 1.051 MHz, 38.86 dB and 2.368 kOhm (issue 23).
     - low
     - The table is refreshed from runs of the schematic and dated, and the
       old one named by its run. The schematic misses the 1.4 MHz f3db
       limit at five points with both passives low, by up to 0.030 MHz,
       because the capacitors are sized on the extraction, which reads at
       most 1.344 MHz there and carries the rows.
     - ``signoff sim signoff/lowpass.toml ac --schematic`` and the same on
       signoff/lowpass_crossings.toml at commit 766ba09
       (doc/lowpass_design.md)
     - closed
   * - D59
     - Magic's extraction with wire resistance differs from run to run
     - Ten runs of the drive row of signoff/lowpass_centre.toml on one GDS
       (commit 04e1a9f) gave six different extracted netlists, whose wire
       resistors split the nets at other points, and f3db at the
       datasheet's least Rs read 0.70011 MHz eight times and 0.70016 MHz
       twice. A row held close to its limit on that extraction could pass
       in one run and fail in the next.
     - low
     - None in the design. The row f3db_drive_rs_limit keeps 0.00011 MHz
       in the worse of the two figures seen, twice the spread between
       them, and doc/lowpass_drive.md gives both. The rows f3db_centre and
       f3db_binding_crossing keep 0.0044 MHz and 0.0265 MHz. Not a fault
       of signoff's own checks, so no tool row.
     - the ten runs above (doc/lowpass_drive.md, Sweep)
     - open
   * - D60
     - The loads' row passed a load on the wrong gate
     - A fresh review of the parts' rows found that benches/loads.sp gave
       pb, cmg1 and cmg2 the same current a finger, so lp_loads with cmg1
       and cmg2 swapped, or with the inputs' fixed and controlled loads on
       each other's gate, passed load_current, while the swapped block
       missed both vdd-step overshoot rows.
     - high
     - The three gates carry 0.625, 1.25 and 0.25 uA a finger, and each
       node's target follows from its finger counts (6.25, 2.125 and
       2.5 uA). The swap now reads -32.4 % to 46.9 % and the exchange up
       to 39.8 %, against the row's 5 %.
     - ``tests/test_loads_bench.py``, loads on the wrong gate (both
       wirings); the review's two cases run again on the part
     - closed
   * - D61
     - The bias part's common-mode reference had no row
     - lp_rcm with half its segments moved cmref from 0.937 V to 0.752 V
       and passed the parts' rows, while the block's f3db fell 7.3 % on
       the schematic (review of the parts' rows).
     - medium
     - Row bias_cmref, 0.907 V to 0.967 V (the schematic's 0.937 V within
       30 mV, where a tail loses 1 % of its current at ss and -40 C).
     - ``tests/test_bias_bench.py``, half the common-mode resistor; the
       review's case run again (0.740 V to 0.762 V, caught)
     - closed
   * - D62
     - The loop part's bench could not see its sense resistors
     - benches/cmfb.sp tied p and n, so a third of lp_rsense or an open
       sense resistor passed, while the block's f3db and Zin moved
       (review of the parts' rows).
     - medium
     - The bench moves p and n 50 mV each way and prints each sense
       resistor. Row cmfb_rsense, 1.0 MOhm to 1.2 MOhm; the lower end is
       the plan's, the upper one a seventh segment (1.21 MOhm) fails.
     - ``tests/test_cmfb_bench.py``, a third of a resistor, an open one and
       each resistor in both orders
     - closed
   * - D63
     - The gm and bias rows each spent the whole budget
     - gm and the bias currents each had the 8 % window left for
       transistors, temperature and centring, so a tail of ratio 1.86 with
       a longer lp_rbias passed both while the block's f3db fell 10.7 %
       (review of the parts' rows).
     - medium
     - gm within 3 % of the bench's hand figure (53.5 uS to 56.7 uS) and
       nb and pb within 3 % of the schematic's 2.53 uA, so that the two
       shares add to less than 8 %. pb reads 2.476 uA at ss against its
       2.46 uA.
     - ``tests/test_gm_bench.py`` and ``tests/test_bias_bench.py``, the
       shared budget and the stacked errors; the review's case run again
     - closed
   * - D64
     - The capacitor row passed an array without its split
     - lp_c2 without its anti-parallel split passed, with one plate at
       111 fF to the dummy and the other at 32 fF (review of the parts'
       rows).
     - low
     - The bench drives each plate of C2 and C3 in turn; rows plates_c2
       and plates_c3 hold their difference within 10 fF, about three times
       the drawn arrays' 3.6 fF and a tenth of the unsplit array's 104 fF.
     - ``tests/test_capacitors_bench.py``, an array without its split and
       each plate in both orders
     - closed
   * - D65
     - The tests of the parts' benches passed with the benches broken
     - The square-law stand-ins had no channel-length modulation and the
       ideal arrays no plate-to-dummy capacitance, so a replica drain at
       vdd, gm's drains at 0.6 V, or C2 and C3 read from the drive current
       left every test passing (review of the parts' rows).
     - low
     - The stand-ins have lambda (0.05 nfet, 0.08 pfet) and closed forms
       that include it; the ideal arrays have capacitance to the dummy
       ring. Three tests run the benches with each broken line.
     - ``tests/test_gm_bench.py``, ``test_bias_bench.py`` and
       ``test_capacitors_bench.py``, the broken lines
     - closed
   * - D66
     - The parts' configuration departs from the plan
     - The plan has signoff/lowpass_parts.toml hold DRC, LVS and LEF with
       no spec rows, while issue 23 gave each part rows of its own (review
       of the parts' rows).
     - low
     - None in the design. signoff's analog kind needs a bench-measured
       row, a tool row may not stand at a release, and the rows catch part
       faults that the parts' DRC and LVS pass. doc/lowpass_layout.md and
       the README say that the parts carry their own rows.
     - signoff/lowpass_parts.toml in CI
     - closed
   * - D67
     - The block's area missed its stretch row by half
     - lowpass took 76,584 um2 against the row's 50,000 um2: lp_bias
       (14,680 um2) was as large as both MIM arrays, its 71 um lp_rcm set
       the height of its lower row, and the narrow right column left room
       beside it (issue 24).
     - medium
     - lp_rcm folded into 32 segments in two groups (lp_bias 176 um by
       57.28 um, 10,081 um2), and the parts about two axes, the MIM
       arrays side by side about the first and the two loops mirrored
       about the second: 60,113 um2 after the re-centring to a unit of
       9.23 um. Still 20 % over the row, which stays in signoff/pending
       with the floorplans tried and what holds it up (lp_bias's width).
     - the floorplans of doc/lowpass_layout.md (Floorplans tried); the
       named runs of signoff/lowpass.toml, lowpass_crossings.toml and
       lowpass_centre.toml on the new layout
     - open, a stretch row
   * - D68
     - Folding res_high_po by halves changes its resistance
     - Each segment of res_high_po has its own contact heads, so 32
       segments of 32.5 um read 1.8 % above 16 of 65 um (issue 24).
     - low
     - lp_rcm's segments are 31.895 um, from the card of the combined
       models that signoff and the tests use, within 0.06 % of the old
       resistor from -40 to 85 C at every corner.
     - ``tests/test_bias_bench.py``, the folded resistor against the old
       one on the kit's card
     - closed
   * - D69
     - A bridge could run through a part whose ports stand high
     - Stairs and bridges stood below the lowest port of a column, not its
       lowest part, so a floorplan with lp_bias lowest in the tallest
       column ran a bridge through its lower row and joined vdd to vss
       (issue 24, found while drawing the floorplans).
     - high
     - Stairs and bridges stand below every part's box.
     - ``tests/test_layout.py``, bridges below a lowest part whose ports
       stand high
     - closed
   * - D70
     - A pair with one net alone in a channel went unshielded
     - A floorplan with one loop about each axis left sm1 and sm2 each
       alone in a channel, without the shields and equal neighbours of a
       pair (issue 24).
     - low
     - layout.py splits a pair about an axis, each net beside it with a
       shield outside, and refuses any other lone net of a pair.
     - ``tests/test_layout.py``, a lone net and a pair across two axes
       refused
     - closed
   * - D71
     - Long bridges coupled the pairs unequally
     - On the floorplan of two axes the unshielded bridges gave inn
       27.8 fF to yp against 6.6 fF for inp (issue 24).
     - medium
     - A vss line between the bridges of every pair, and both bridges of
       a pair span the tracks of both its nets: inp and inn now have
       6.6 fF and 6.3 fF to yp.
     - ``tests/test_layout.py``, the bridges of every pair between two vss
       lines and of equal length; wiring.py on the named run's extraction
     - closed
   * - D72
     - The two loops' gates side by side coupled the loops
     - On the floorplan of two axes cmg1 and cmg2 ran side by side on the
       long bridges (30 fF), and signoff/lowpass_crossings.toml missed
       cm_step_y_overshoot at tt_split_rh_cl and -40 C, 4.229 mV against
       4 mV, at commit 5bfa9d8 (issue 24).
     - high
     - The bias nets stand in the order cmref, nb, vss, cmg2, pb, vdd,
       cmg1: the input loop's gate at the end beside vdd, the y loop's two
       nets away. An order with cmg1 far from vdd (commit 5ecf3ba) mended
       the row but missed vdd_step_input_overshoot at all 33 points
       (8.32 mV to 10.61 mV against 5 mV). The kept order read 3.412 mV
       and 4.483 mV at the two binding points in scratch runs, less margin
       than the two-column floorplan's.
     - tt_split_rh_cl, already a corner of signoff/lowpass_crossings.toml
       in CI; the named run of that configuration on the new layout
     - closed
   * - D73
     - make montecarlo failed on a clean clone
     - The target built the block but not the model, and signoff/lowpass.toml
       loads build/va/lowpass.osdi in every bench, so all 300 samples failed
       with "there is no file build/va/lowpass.osdi" (issue 24).
     - low
     - ``make montecarlo`` depends on ``make model`` as well.
     - the run of make montecarlo on a clean clone for the new layout
       (doc/lowpass_design.md)
     - closed
   * - D74
     - The drive study lacked low-supply crossings
     - ff at 1.62 V, both passives high, -40 C: Rs of 546 kOhm gave f3db
       0.6945 MHz (issue 32).
     - medium
     - Low-supply crossings added, limits restated.
     - ``tests/test_drive.py``, the named studies
     - closed
