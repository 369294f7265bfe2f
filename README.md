# whetstone-div

A cell library and sizing loop for the IHP SG13G2 kit (ihp-sg13g2): source-
coupled-logic (SCL) divider cells for a low-jitter 32/33 dual-modulus
prescaler, and a dense row library of 3.36 um rows. What to build and
every limit are in the whetstone-div specification (version 3); the project
keeps its own copy of it in `tests/fixtures/` and a machine-readable copy of
the limits it uses in `config/limits.tcl`, each value citing its section.
Version 3 changed definitions, not limits. Of those, the project applies
§4's "divides correctly" by the output's zero crossings and "amplitude" by
its half-period peaks, each junction counted once in every extracted
netlist, every stated parameter range drawable, wsd_tspc_div2's maximum
toggle rate and the template's row-end cell (§3), and CI's 2-core machine
(§8). A dynamic cell's minimum clock frequency and stopped-clock current
(§3), §5's C_L and §7's bands and modulus partition are on the unmet list.

Built so far: **wsd_scl_latch** (SCL D-latch) and **wsd_scl_div2** (SCL
divide-by-2 of two latches, a hierarchical layout), each from its
description and Magic Tcl generator through DRC, abutment DRC, both LVS
decks, extraction with parasitics, simulation at typ and slow against its
Verilog model, the table of §4 with an independent cross-check (the
divider also with its input sensitivity and self-oscillation), the
extracted capacitance of its output pair, LEF, originality and a layout
picture. And the dense rows (§3): the row template
(`config/row_template.tcl`, every row value derived from the kit's rules,
the SITE in `lib/wsd_site.lef`) and its 16 row cells, **wsd_tap**,
**wsd_tiehi**, **wsd_tielo**, **wsd_fill_1/2/4/8**, **wsd_decap_4/8**,
**wsd_inv_1/2/4**, **wsd_buf_2/4**, **wsd_and2_1** and **wsd_tspc_div2**,
each through DRC between two taps, both LVS decks (or, without a device,
a stated physical check), extraction with parasitics and simulation at typ
and slow, LEF, originality and a picture; the abutment array of every
ordered pair of them, and their area beside the kit's cells
(`lib/area.md`). Everything else of the specification (Liberty, the routed
block, the jitter model, ...) is on the unmet list, `UNMET.md`, which CI
prints.

## Set-up on a fresh machine

Two commands, from the top of a clone:

    make          # sign off every cell at its default sizing, write its table, check the row library
    make test     # check the tools, run the tests; the run ends with "N passed, N failed"

`make -j N` signs the cells off in parallel (N the core count,
`make -j$(nproc)`; every tool runs one thread). `make row-library` checks
the row library alone: `row-site` (the SITE LEF equals the template's),
`row-abut` (the abutment array's DRC and coverage) and `row-area` (`lib/area.md`). `make help` lists the targets and the known cells
with their parameters. One step of one cell:

    make <step> CELL=<cell> [CELL_PARAMS='<key value ...>']

with the steps `signoff` (all of the following that apply to the cell),
`layout`, `schematic`, `frame` (row cells: the cell between two taps),
`drc`, `drc-abut` (SCL cells), `lvs` (`lvs-klayout`, `lvs-netgen`),
`physical` (row cells without a device), `pex`, `sim`,
`lef`, `lef-update` (writes the regenerated LEF over the committed one
after a deliberate layout change), `xor`, `png`, `caps` (SCL cells: the
extracted capacitance of Q and QN and their mismatch) and `sens`
(dividers: input sensitivity and self-oscillation, part of `sim`). Row
cells have no parameters. `CELL_PARAMS` sets the
generator's parameters, whose names, defaults, ranges and grid each cell's
description states (`make help` prints them); a bad key or value stops make
naming the valid ones. Each step keeps every drawn finger on the kit's
0.005 um grid: a four-finger width (the latch's clock pair and tail) steps
by 0.02 um, a two-finger one by 0.01 um, and the description reader
(`flow/cell/describe.tcl`) refuses a description whose step or range end
would leave the grid, and any value that would (a four-finger W of 1.21 um
cannot be drawn: it is refused, naming 1.2 and 1.22). For example

    make lvs sim CELL=wsd_scl_div2 CELL_PARAMS='pair_w 6.0 tail_w 20.0'

draws both latches of the divider at that sizing, writes its schematic from
the description and runs both LVS and the benches. Every end of every
stated range draws and passes DRC and both LVS decks:
`bash flow/sweep/range_ends.sh lib/range_ends.md JOBS` runs them all (32
ends, about 8 minutes of one core; run 2026-12-18, all pass) and writes
the report `lib/range_ends.md`, which `tests/ranges.test` compares with
the descriptions' ranges; CI itself draws the four ends issue 22 moved.
The generator refuses a transistor finger too narrow to hold a contact
(Cnt.a + 2 x Cnt.c = 0.30 um), and wsd_scl_div2 narrows three of the
latch's ranges to what its routing draws (`param_range` in its
description, with the reason).

Where the outputs land: every step works in its own run folder,
`build/<cell>/<sizing>/<step>/`, where `<sizing>` is `default` or the
parameters that differ from it (`pair_w-6.0_tail_w-20.0` above); `build/`
is ignored by git. The GDS is `layout/<cell>.gds`, the schematic
`schematic/<cell>.cdl`, the extractions `extract/<cell>_lvs.spice` and
`extract/<cell>_pex.spice`, the DRC reports `drc/` and `abut/drc/`, the LVS
reports `lvs_klayout/` and `lvs_netgen/`, the benches `sim/<corner>/`
(decks, logs, `results.tcl`; `bias.sp` solves VBIAS first) and
`simx/<corner>/` (the cross-check), for dividers `sens/<corner>/`,
`sensx/<corner>/` and the plot `sens/sensitivity.png`, the capacitance
bench and its check `caps/`, the table `sim/table.md`, the regenerated LEF `lef/<cell>.lef` and the layout
picture `png/<cell>.png` (KLayout with the kit's layer colours). A row
cell's frame (the cell between two taps, flat; the one GDS that its DRC,
both LVS decks and its extractions read) and the frame's schematic are in
`frame/`, the physical check's report in `physical/`; the row library's
run folders are `build/rows/site/`, `build/rows/abut/` (the array
`wsd_rows_abut.gds` and its DRC) and `build/rows/area/`. At the
default sizing `make sim` also installs the table as `cells/<cell>/table.md`,
only when something but its date differs, so a rerun that changes no
figure leaves the file and the date of the run that made it alone, and two
`make` runs in a row leave `git status` clean. Each step reruns when one of
its inputs changed and only then: the layout on the descriptions and
generators of the cell and its sub-cells and the drawing code; the
simulation on the extraction, the benches, the limits, the description, the
stimulus and the Verilog model.

`.ci/run` installs the Debian packages it uses (make, tcl, patch,
diffutils, gnuplot-nox), checks every tool, runs `make test` and prints the unmet list.

CI time (whetstone-div specification, §8: 60 minutes on a machine of 2
cores; `ci_minutes_max` in `config/limits.tcl`, checked by
`flow/ci_time.sh` as `.ci/run`'s last step). `make test` builds every cell
from source once (the shared build, `make all` on a clean copy) and the
test files read that build; then they run two at a time on 2 cores. A
clean clone with the shared folder beside it took 1686 s on 2 cores of
this project's machine (`HOME=$(mktemp -d) CI=true taskset -c 0,1 bash
.ci/run`, 2026-12-18, commit 10755df: the shared build 1005 s, the test
files 681 s; 1515 passed, 0 failed), 47 % of the limit: a 2-core machine
up to about 2.1 times slower than this one at that hour fits. That is a
reading of one machine at one time, not a property of the project: one
ngspice run of the benches took 6.5 s here in the morning and 8.3 s in the
afternoon of the same day, and the 2.0 GHz Xeon of issue 29 took 2.3
times as long as this machine for the commit before (3857 s against
1694 s, its run going over the limit). By those two ratios that machine
would take about 50 minutes for this commit: an estimate, not a run. On a
machine slower still `.ci/run` fails its time gate, saying so; the
project has no remedy left short of building less than every cell, which
§8 asks for.
The environment must give `PDK_ROOT` (the folder that holds `ihp-sg13g2`)
and `PYTHON_EXE` (a Python with the `klayout` module; `python3` is used when
it is unset). The project sets `PDK=ihp-sg13g2` itself, whatever the
machine's default. A missing tool or kit stops `make` and `make test` with
a message naming it (`flow/check_tools.sh`).

Tools it expects, at the versions it was run with:

| tool | version |
|---|---|
| Magic | 8.3.629 |
| netgen | 1.5.321 |
| ngspice | 45 |
| KLayout | 0.30.8 (klayout module 0.30.12 in `$PYTHON_EXE`) |
| Icarus Verilog (iverilog, vvp) | 13.0 |
| Tcl (tclsh, tcltest) | 8.6.16 |
| GNU Make | 4.4.1 |
| gnuplot (Debian gnuplot-nox) | 6.0 patchlevel 2 |
| kit ihp-sg13g2 | 0.3.0 under `$PDK_ROOT` |

## Folders

- `cells/<cell>/`: one folder per cell. `cell.tcl` is its description, the
  one place that states the cell's kind, ports (order, direction, use,
  differential pairs), behaviour, generator parameters (defaults, ranges,
  grid), rated load, bias and device list (instances of sub-cells for a
  hierarchical cell); `layout.tcl` its Magic Tcl generator; `stimulus.tcl`
  (SCL cells) the benches' stimulus in terms of its ports: the timed
  sequence, the two static states, the single clock events of the
  cross-check, the divider circuit of the toggle rate and, for dividers,
  the frequency list of the input sensitivity; `<cell>.cdl` the
  schematic: for the SCL cells written directly from the circuit, for the
  row cells written by `flow/cell/write_cdl.tcl` from the device list of
  the description, which is itself written from the circuit (never
  from the layout); tests/describe.test checks that each description
  reproduces its CDL; `<cell>.v` the Verilog model; `<cell>.lef` the
  committed LEF; `table.md` its figures. A row cell's description also
  names the kit cell of the same function and drive (`kit_cell`).
  wsd_scl_latch also keeps its sizing sweep: `sweep_points.txt` and the
  report `sweep.md`.
- `flow/`: shared flow steps, none of which names a cell. `cell/` (the
  description reader, the schematic writer, what make asks of a cell),
  `magic/` (drawing helpers, the row-drawing procs `row.tcl`, rule values,
  GDS, extraction, extraction of a frame's GDS, the parasitics gate's
  reference extraction, LEF), `klayout/` (EXTBLOCK over rppd, DigiBnd over
  row cells, a row cell's frame, the SCL and the row abutment arrays and the
  row array's coverage check, layout picture), `drc/`, `lvs/`, `lef/` (with the
  row-cell LEF check), `xor/` (the gates), `row/` (the SITE LEF writer,
  the frame's schematic, the physical check of cells without devices, the
  area table beside the kit), `sim/` (the SCL bench, its check, the
  independent cross-check, the table, the dividers' sensitivity bench and
  its cross-check and plot, the output-capacitance bench and its check,
  the parasitics comparison, the row cells' bench, its independent
  cross-check and table), `sweep/` (a sizing sweep through the flow, and
  every parameter range end through DRC and both LVS), `doc/` (the
  README's figure blocks, written from the tables).
- `config/row_template.tcl`: the row template of §3, every row value with
  its derivation from the kit's rules (`flow/magic/rules.tcl`, "SG13G2
  Layout Rules" section and rule name) and tech LEF; `lib/`: the SITE LEF
  `wsd_site.lef`, the area table `area.md` and the report of every
  parameter range end, `range_ends.md`.
- `config/limits.tcl`: corners of §2, the row height and SITE width of §3,
  the conditions of wsd_tspc_div2's maximum toggle rate (§3, `row_toggle`),
  the swing, bench input, divide-judge hysteresis and toggle-rate
  definitions of §4, the DRC limit
  of §8.1, the CI time of §8 and the cores it holds on, and the
  specification's version. `.ci/run` fails when it runs longer than that
  time (`flow/ci_time.sh`, its last step).
  `config/targets.tcl`: the project's own design targets of the SCL speed
  issue (toggle rates, swing margin, tail-current error, output-capacitance
  mismatch) and the row bench's pass levels, kept apart because they are
  not the specification's limits.
- `tests/`: tcltest files and their runner `tests/all.tcl`; `tests/cases/`
  holds self-made inputs (planted faults as patches), `tests/fixtures/` files
  from elsewhere (the copy of the specification that the tests read, and
  the cases c-div2-crossings, c-drc-options, c-ranges, c-row-figures and
  c-tspc-model-edge as they were given: waveforms of a bench written apart
  from the project, deliberate test-bug patches and their notes; since
  then c-range-grid, c-row-parasitics, c-readme-figures and
  c-abut-coverage too). `tests/all.tcl` first makes the run's one full
  build, `make all` on a clean copy in `build/tests/signoff`
  (`tests/lib/sandbox.tcl`), when a selected file reads it (the file says
  so in a line `# Reads the run's shared build`): `tests/signoff.test`
  checks that build and the tests that need built cells copy it with its
  times (`copy_built`), so their make reruns only what their own change
  touches. Then it runs each test file in a tclsh process of its own, as
  many at once as the machine has cores (`-jobs N` to say otherwise), the
  longest of the last run first, and prints each file's output and time
  when it ends.

## Sign-off gates (whetstone-div specification, §8)

Each gate exits non-zero on a miss, and on anything it cannot run or read.

- DRC (§8.1): the kit's `run_drc.py`, full deck with the extra rules,
  `--no_density` and no other rule class switched off; violations counted
  from the report database, zero allowed. The report must declare the
  categories of every rule class (`RULE_CLASSES` of `flow/drc/count_drc.py`:
  main and extra decks, FEOL, BEOL, offgrid, angle, recommended,
  forbidden layers, pins), so a run with `--no_offgrid` or another class
  off fails;
  on the cell and on a 2 x 2 abutment array (upper row mirrored), its size
  from the regenerated LEF.
- LVS (§8.2): the kit's KLayout deck on the GDS that DRC reads, and netgen on
  Magic's extraction, both against the schematic written from the cell's
  description (never from the layout). netgen runs through a wrapper that
  instantiates the cell by position on both sides, so a port swap fails;
  both pass only on their parsed match lines.
- Extraction and simulation (§8.3): Magic extraction with parasitic
  capacitance, flat: a cell holding instances (wsd_scl_div2) is flattened
  before Magic extracts the netlist the benches simulate, since a
  hierarchical extraction wrote zero junction areas on 18 of the
  divider's 40 devices and the kit's models then add their default areas
  on top (§4, version 3); netgen's netlist keeps the hierarchy it matches
  against the schematic's sub-cells. Every extracted netlist, the
  benches' and netgen's, passes `flow/magic/check_junctions.tcl` in make:
  each MOS device gives a positive as, ad, ps and pd. ngspice at typ and
  slow: in the timed sequence the cell's sampled output equals the
  Verilog model run in Icarus on the same stimulus and, between each two
  samples, V(Q) - V(QN) crosses zero exactly where the model's output
  changes (the judge below, `sequence_judge`), and the DC single-ended
  swing meets §4 at each corner. The
  maximum toggle rate is that of §4 (version 3): a sine clock, the cell's
  divider circuit (a latch: two copies wired as a divide-by-2), and it
  divides correctly by one judge (`divide_events` and `divide_verdict` of
  `flow/sim/scl_lib.tcl`, also used by the input sensitivity and both
  cross-checks): in each of 32 counted input periods, from a rising clock
  crossing to the next, V(Q) - V(QN) crosses zero exactly where and in the
  direction the Verilog model's output changes, crossings counted with a
  hysteresis of 10 % of the DC differential, and the least peak of
  |V(Q) - V(QN)| over the output's half-periods is at least 50 % of the DC
  value. The output sampled once a period at the clock's minimum is kept as
  a fixed-phase reading beside it, not judged. The swing clears §4's limit by the project's margin and the tail
  current (each static state's supply current over the devices on the bias
  port) lies within the project's target of I_B (both in
  `config/targets.tcl`). Dividers also get their input sensitivity (the
  least sine amplitude that divides, by bisection, at the frequencies of
  their stimulus up to the maximum rate) and their self-oscillation
  frequency. An independent bench re-measures every figure of the table,
  the sensitivity and self-oscillation too. `tests/sim.test` runs the case
  c-div2-crossings (three waveforms of a bench written apart from the
  project, `tests/fixtures/c-div2-crossings/`) through the judge: at
  0.5 GHz it does not divide, at 2 GHz it does.
- Output pair (issue 6 target, not a specification limit): the extracted
  capacitance of each of Q and QN (every capacitor of Magic's extraction
  on the net, coupling counted in full; device capacitance excluded),
  measured by an ngspice AC bench on the capacitor network, within
  `scl_output_cap_mismatch_max` (3 %) of each other; an independent sum of
  the netlist's values agrees within 0.5 %. One netlist, no corners.
- Parasitics (§8.3), SCL and row cells: `make pex` and every table need
  the bench netlist's capacitance to match an independent extraction of
  the same layout (`flow/magic/reference_pex.tcl`, its own Magic script:
  flat, `cthresh 0`): the bench netlist holds capacitors, every net's total
  (each capacitor on both its nets) and the netlist's total agree within
  1 % or 0.001 fF (two Magic runs agree up to ext2spice's rounding), a net
  missing on either side fails (`flow/sim/compare_parasitics.tcl`).
  `tests/parasitics.test` plants the case c-row-parasitics (row benches
  on a netlist without capacitors) and a finite `cthresh` on every
  extraction on sandbox copies: make stops at this gate.
- LEF (§8.5): regenerated from the layout and equal to the committed LEF;
  every committed pin lies on the labelled shape of its net in the GDS;
  each pin's DIRECTION and USE come from the description.
- Originality (§8.6): a KLayout XOR of Activ, GatPoly and Metal1 against
  every cell of the kit's standard-cell GDS finds none equal.

Row cells (§3) pass the same gates in their own form:

- The row template states every row value with its derivation
  (`tclsh` sourcing `config/row_template.tcl`, `::wsd::row::why NAME`);
  `tests/row_template.test` recomputes each one from the rule values it
  cites and follows a changed rule; `make row-site` checks that
  `lib/wsd_site.lef` equals the template's SITE.
- DRC: each tapless cell in its frame, flat between two wsd_tap cells; the
  tap alone; and the abutment array (`make row-abut`): for each row cell A
  one row TAP A B TAP A B' TAP ... over every row cell B, every row flipped
  against the one below and sharing its rail (no cell is mirrored left to
  right in it, which SYMMETRY X Y lets a placer do: the edge margins are
  the same on both sides, but no DRC run shows such a pair yet). DigiBnd covers every row cell
  (§8.1 of "SG13G2 Layout Rules"), so the deck checks Cnt.c.digibnd there.
  After its DRC, `flow/klayout/check_row_abut.py` reads the array's GDS
  back and holds it against the descriptions' row cells, not against the
  list make gave the array's generator: rows from y = 0 alternately
  mirrored, every cell abutted, each row between taps, every row cell
  placed and every ordered pair of tapless cells as TAP A B TAP;
  `tests/signoff.test` plants the case
  c-abut-coverage (a Makefile that leaves the first row cell out).
- LVS: both decks on the frame's GDS, the one DRC reads (Magic extracts it
  by reading that GDS back), against the frame's schematic: the cell's CDL
  instantiated by position with the description's port order, so a port
  swapped on the cell's .SUBCKT line fails both decks. A cell without a
  device (the tap, the fills) has no schematic to compare; it gets the
  stated physical check instead (`flow/row/check_physical.py`): the frame
  one row high and whole sites wide, no layer but Activ and Cont on ties,
  Metal1, pSD, NWell, DigiBnd and the boundary; ties strapped to their
  rails; both rails continuous edge to edge and apart; the wells and pSD
  band as the template draws them; each pin on its rail.
- Extraction and simulation (`flow/sim/row_bench.tcl`, typ and slow, on
  the frame's extraction with parasitics): a logic cell's outputs against
  its Verilog model in Icarus for every input combination, sample by
  sample, within 10 % of VDD (a project level, `config/targets.tcl`), with
  delays and transitions at the §10 output load of 5 fF; wsd_tspc_div2
  divides a full-swing clock by 2 over 16 sampled periods at 2 GHz, follows
  its Verilog model's clock edge (the model sampled just before every clock
  edge, rising and falling; between each change of the model's output and
  the next the circuit crosses VDD/2 once in the model's direction, and the
  delay from the model's change to that crossing agrees within 20 ps at
  2 GHz and at 1 GHz, which a model on the other edge cannot give: it moves
  by the change of the half period), and its
  maximum toggle rate by §3 (version 3: in each of 16 clock periods after
  16 run first, exactly one 50 % crossing of Q, Q at least 90 % of VDD
  after a rise and at most 10 % after a fall before the next rising clock
  edge, 10 fF on Q, clock edges 10 % of the period; `row_toggle` of
  `config/limits.tcl`, `toggle_verdict` of `flow/sim/row_lib.tcl`) by
  bisection from 2 to 12 GHz; tie cells
  their DC output level (within 1 % of VDD); decaps no DC path (supply
  current below 100 nA) and their capacitance at 10 MHz and 1 GHz.
  An independent bench, `flow/sim/crosscheck_row.tcl` (its own decks,
  sources and measures, none of the row bench's code), re-simulates every
  figure of each table at each corner and the table is written only when
  it agrees: each arc's delay and transition, one event per deck by
  ngspice .meas, within 2 % or 0.5 ps; wsd_tspc_div2's clock to output
  within 2 % or 1 ps and its toggle rate by its own reading of §3 (passing
  at the rate less 1 %, failing at the failing step plus 1 %); tie levels
  within 1 mV; decap capacitance within 2 %, supply current within 5 %.
  `tests/row_sim.test` shows it failing on a bench that doubles every delay
  (the case c-row-figures' patch on a sandbox copy: `make sim` stops and
  installs no table), on swapped rise and fall and on another corner's
  figures.
- LEF: as for the SCL cells, and `flow/lef/check_row_lef.tcl`: CLASS CORE
  (a subclass only where it fits: SPACER, WELLTAP, TIEHIGH, TIELOW),
  SITE wsd_site, SYMMETRY X Y, SIZE whole sites by one row, each pin's
  DIRECTION and USE from the description, the supply pins exactly the
  rails, each signal pin holding a Via1 landing on a Metal1 track and a
  site centre. `tests/row_lib.test` has OpenROAD read every row LEF after
  the kit's tech LEF with no warning and read back each pin's direction
  and use.

The planted faults of §9 that apply to SCL cells reach every SCL cell
(`tests/faults.test`, on every test run): a Metal1 box just inside M1.b
added to a copy of the GDS; one device's W or l just past (and just
inside) the LVS tolerance and two ports swapped on the schematic's .SUBCKT
line, on a copy of the written schematic; a LEF pin moved off its shape on
a copy of the committed LEF; and, as patches on copies of the generators
in `tests/cases/faults/`, the tail node's only contact removed and two
inputs swapped (wsd_scl_latch) or an inner node cut (wsd_scl_div2). The
faults of the row cells are in `tests/row_faults.test`, on every row
cell: a Metal1 box 0.175 um from the VSS rail (one DRC run holds every
damaged cell beside a clean one, each item placed in its cell); for a cell
with devices the only contact of a node removed (an input's gate contact,
or a tie's or decap's first gate), the first stage's output cut (both LVS
decks and the bench), the two inputs' labels swapped (the two-input cell),
the first MOS W times 1.0125 and two ports swapped on the .SUBCKT line (LVS
alone), and wsd_tspc_div2's D and clock swapped by a patch of its
generator (both LVS decks and the bench); a LEF pin moved off its shape;
for the tap and the fills, which hold no device, a GatPoly box, a gap in
the VSS rail and the tap's tie contacts removed, each caught by the
physical check. The cases run in parallel through one generated Makefile.

The checks issues 21 to 26 found passing when they should fail each have a
planted case, applied to a copy (the cases' patches in `tests/fixtures/`
or `tests/cases/`): the DRC gate run with `--no_offgrid`
(`tests/gates.test`, and a Metal1 box off the 5 nm grid); the extraction
without its flattening (`tests/junctions.test`: make stops at the junction
gate); a wsd_tspc_div2 model on the falling clock edge and a row bench
that doubles every delay (`tests/row_sim.test`); the old parameter ranges
(`tests/ranges.test`); the waveforms of the case c-div2-crossings through
the divide judge (`tests/sim.test`).

The README's figure blocks (between `<!-- figures: NAME ... -->` and
`<!-- figures: end -->`) are written from the committed tables by
`tclsh flow/doc/readme_figures.tcl --write README.md`, and
`tests/readme.test` checks them against the tables (`--check`), so a
figure that no table supports fails, named with the table's value.

## The cells

The ports, sizes and behaviour of each cell are in its description,
`cells/<cell>/cell.tcl`; its figures, with the command and date of the run
that made them, the bench conditions and the cross-check, in
`cells/<cell>/table.md`; its picture in `build/<cell>/default/png/`.

- **wsd_scl_latch**: transparent while CK > CKN, holds while CK < CKN;
  VBIAS on its own Metal3 track, VDD and VSS Metal1 rails, its own
  substrate taps (under VSS and beside the pair rows). The layout is
  mirror-symmetric about its centre line, QN's side on the left and Q's on
  the right, each output one Metal2 column; rows bottom to top: tail (4
  fingers), clock pair (common centroid, 8 fingers), hold pair and tracking
  pair (two fingers each round a shared drain), loads. 5.28 x 43.68 um at
  the default sizing (11 SITEs of 0.48 um by 13 rows of 3.36 um). The
  default (I_B 750 uA, tracking pair 10 um, hold pair 15 um, clock pair
  25 um, tail 60/0.5 um, loads rppd 0.5 x 0.74 um) was chosen by a sweep
  through the flow, `cells/wsd_scl_latch/sweep.md`
  (`bash flow/sweep/scl_sweep.sh wsd_scl_div2 cells/wsd_scl_latch/sweep_points.txt DIR 4`):
  the fastest point whose swing and tail current meet their targets (its
  figures are version 2 readings on the extraction that counted the master
  latch's junctions twice; not rerun since: unmet list). The
  hold pair is 1.5 times the tracking pair: at 1.0 and 1.3 the two-latch
  ring decays to the balanced state at slow.
- **wsd_scl_div2**: Q toggles at every rising edge of CK - CKN; master and
  slave wsd_scl_latch instances side by side, the slave mirrored, routed on
  Metal4 over them, one VBIAS track through both; 10.56 x 43.68 um at the
  default sizing.

Figures of `make` at typ and slow, each copied from its cell's table with
the command and date of the run that wrote it (the tables hold the full
conditions; the independent cross-check re-measured every figure before
its table was written):

<!-- figures: scl (written by flow/doc/readme_figures.tcl from the tables; do not edit) -->
- wsd_scl_latch (`cells/wsd_scl_latch/table.md`,
  `make sim CELL=wsd_scl_latch`, table written 2026-12-18), typ_1p20V_25C /
  slow_1p08V_125C: single-ended DC swing 0.383 / 0.403 V, swing limit >=
  0.35 / >= 0.30 V, supply current 752.2 / 762.5 uA, tail current error +0.3
  / +1.7 %, clock-to-output, Q rising 53.7 / 53.7 ps, clock-to-output, Q
  falling 53.7 / 53.7 ps, maximum toggle rate 8.02 / 7.10 GHz (2 copies of
  the cell wired as a divide-by-2, sine clock); extracted capacitance of the
  output pair (`make caps CELL=wsd_scl_latch`, in the same table) C(Q) 6.930
  fF, C(QN) 7.008 fF, mismatch 1.14 %.
- wsd_scl_div2 (`cells/wsd_scl_div2/table.md`, `make sim CELL=wsd_scl_div2`,
  table written 2026-12-18), typ_1p20V_25C / slow_1p08V_125C: single-ended
  DC swing 0.383 / 0.387 V, swing limit >= 0.35 / >= 0.30 V, supply current
  1516.0 / 1538.7 uA, tail current error +1.1 / +2.6 %, clock-to-output, Q
  rising 64.1 / 64.4 ps, clock-to-output, Q falling 63.8 / 64.2 ps, maximum
  toggle rate 7.93 / 7.06 GHz (the cell itself, sine clock); extracted
  capacitance of the output pair (`make caps CELL=wsd_scl_div2`, in the same
  table) C(Q) 8.666 fF, C(QN) 8.753 fF, mismatch 1.00 %; input sensitivity,
  the least sine amplitude per side that divides, at typ_1p20V_25C 165.62 mV
  at 1 GHz, 131.25 mV at 2 GHz, 106.25 mV at 3 GHz, 75.00 mV at 4 GHz, 37.50
  mV at 5 GHz, 34.38 mV at 6 GHz, 93.75 mV at 7 GHz, 200.00 mV at 7.928 GHz
  (maximum toggle rate), does not divide at the §4 amplitude (200 mV) at 0.5
  GHz; at slow_1p08V_125C 168.75 mV at 2 GHz, 134.38 mV at 3 GHz, 90.62 mV
  at 4 GHz, 40.62 mV at 5 GHz, 78.12 mV at 6 GHz, 190.62 mV at 7 GHz, 200.00
  mV at 7.056 GHz (maximum toggle rate), does not divide at the §4 amplitude
  (200 mV) at 0.5, 1 GHz; with no input it self-oscillates at 2.877 / 2.725
  GHz (output, typ_1p20V_25C / slow_1p08V_125C).
<!-- figures: end -->

The maximum toggle rates fall short of the issue's 10 / 8 GHz target (on
the unmet list). Where the divider does not divide at the §4 amplitude,
V(Q) - V(QN) crosses zero three times a period (on the unmet list). The
benches bias VBIAS from a replica of the current path the description
names (tracking, clock and tail device, `bias ... -replica {...}`): I_B
through copies of it, the gates but the tail's at the CML high level and
the top drain held at the design low output level by a bounded amplifier
on VBIAS, solved once per corner; every other deck drives VBIAS from an
ideal source at that value. The cross-check finds its own VBIAS by a DC
sweep of the same path. The bias cell is not built yet.

### Row cells (§3)

Every row starts and ends with wsd_tap, the row-end cell the template
names (`end_cell`, §3 version 3): the abutment array's rows do, and the
kit's DRC passes on it. Rows of 3.36 um (8 Metal1 tracks of 0.42 um) on SITE wsd_site, 0.48 x
3.36 um; the VSS rail (0.27 um) on the bottom edge and VDD on the top,
each shared with the flipped row beside it; NMOS band at the bottom, the
NWell and an edge-to-edge pSD band over the PMOS band; gate contacts on
Metal1 track 3; every signal pin a Via1 landing on a Metal1 track at a
site centre. Every value and its rule are in `config/row_template.tcl`.
All cells use sg13_lv devices of L 0.13 um (the decaps longer); each
is tapless but the tap, legal between wsd_tap cells at most
tap_pitch_max (39.84 um, from LU.a/LU.b) apart.

| cell | sites | what |
|---|---|---|
| wsd_tap | 2 | substrate tie under VSS, NWell tie under VDD between the pSD band's stubs |
| wsd_tiehi, wsd_tielo | 3 | output held by one device whose gate a diode-connected device holds |
| wsd_fill_1/2/4/8 | 1/2/4/8 | rails, NWell and pSD band only |
| wsd_decap_4, wsd_decap_8 | 4, 7 | cross-coupled MOS capacitors (no gate on a rail), fingers of 0.34 um |
| wsd_inv_1/2/4 | 3/4/6 | 1, 2, 4 fingers of NMOS 0.74 / PMOS 1.12 um |
| wsd_buf_2, wsd_buf_4 | 5, 8 | inverter into an inverter of 2 (4) fingers |
| wsd_and2_1 | 5 | NAND2 into an inverter |
| wsd_tspc_div2 | 13 | two-inverter clock buffer, three-stage TSPC flip-flop with its inverted output fed back as data, output inverter (Q; no QN) |

Each takes no more sites than the kit cell of the same function and drive
(`lib/area.md`, `make row-area`; wsd_tspc_div2 beside sg13g2_dfrbp_1 wired
as a toggle), most by the rows' height ratio alone. Figures of `make`, each
copied from its table with the command and date of the run that wrote it
(the independent cross-check re-simulated every figure of a table before
the table was written); delays at the rated load of 5 fF with 18.6 ps
input edges, wsd_tspc_div2's maximum toggle rate by §3 (version 3), the
decaps' capacitance from VDD to VSS with their DC supply current (the
tables hold the full conditions):

<!-- figures: row (written by flow/doc/readme_figures.tcl from the tables; do not edit) -->
Area over that of the kit cell of the same function and drive
(`lib/area.md`, `make row-area`, table written 2026-12-17): 0.889
(wsd_and2_1, wsd_buf_2, wsd_buf_4, wsd_decap_4, wsd_decap_8, wsd_fill_1,
wsd_fill_2, wsd_fill_4, wsd_fill_8, wsd_inv_1, wsd_inv_2, wsd_inv_4); 0.667
(wsd_tiehi, wsd_tielo); 0.398 (wsd_tspc_div2); no kit cell for wsd_tap.

- wsd_and2_1 (`cells/wsd_and2_1/table.md`, `make sim CELL=wsd_and2_1`, table
  written 2026-12-18), typ_1p20V_25C / slow_1p08V_125C: delay (input 50 % to
  output 50 %) A -> X rise 85.18 / 134.43 ps, A -> X fall 67.56 / 103.45 ps,
  B -> X rise 88.92 / 139.63 ps, B -> X fall 72.16 / 110.13 ps.
- wsd_buf_2 (`cells/wsd_buf_2/table.md`, `make sim CELL=wsd_buf_2`, table
  written 2026-12-18), typ_1p20V_25C / slow_1p08V_125C: delay (input 50 % to
  output 50 %) A -> X rise 62.51 / 96.40 ps, A -> X fall 70.85 / 107.27 ps.
- wsd_buf_4 (`cells/wsd_buf_4/table.md`, `make sim CELL=wsd_buf_4`, table
  written 2026-12-18), typ_1p20V_25C / slow_1p08V_125C: delay (input 50 % to
  output 50 %) A -> X rise 54.07 / 82.38 ps, A -> X fall 61.61 / 92.10 ps.
- wsd_inv_1 (`cells/wsd_inv_1/table.md`, `make sim CELL=wsd_inv_1`, table
  written 2026-12-18), typ_1p20V_25C / slow_1p08V_125C: delay (input 50 % to
  output 50 %) A -> Y fall 28.74 / 42.60 ps, A -> Y rise 32.66 / 47.35 ps.
- wsd_inv_2 (`cells/wsd_inv_2/table.md`, `make sim CELL=wsd_inv_2`, table
  written 2026-12-18), typ_1p20V_25C / slow_1p08V_125C: delay (input 50 % to
  output 50 %) A -> Y fall 21.83 / 30.99 ps, A -> Y rise 24.06 / 33.75 ps.
- wsd_inv_4 (`cells/wsd_inv_4/table.md`, `make sim CELL=wsd_inv_4`, table
  written 2026-12-18), typ_1p20V_25C / slow_1p08V_125C: delay (input 50 % to
  output 50 %) A -> Y fall 18.81 / 25.94 ps, A -> Y rise 20.35 / 27.87 ps.
- wsd_tspc_div2 (`cells/wsd_tspc_div2/table.md`,
  `make sim CELL=wsd_tspc_div2`, table written 2026-12-18), typ_1p20V_25C /
  slow_1p08V_125C: clock to output CLK rise -> Q rise 197.77 / 311.33 ps,
  CLK rise -> Q fall 213.99 / 330.22 ps; maximum toggle rate 3.758 / 2.332
  GHz, the next step failing at 3.777 / 2.352 GHz.
- wsd_decap_4 (`cells/wsd_decap_4/table.md`, `make sim CELL=wsd_decap_4`,
  table written 2026-12-18), typ_1p20V_25C / slow_1p08V_125C: supply current
  0.293 / 0.0765 nA, capacitance 16.98 / 16.23 fF at 10 MHz and 16.41 /
  15.08 fF at 1e+03 MHz.
- wsd_decap_8 (`cells/wsd_decap_8/table.md`, `make sim CELL=wsd_decap_8`,
  table written 2026-12-18), typ_1p20V_25C / slow_1p08V_125C: supply current
  0.577 / 0.15 nA, capacitance 33.21 / 31.72 fF at 10 MHz and 32.13 / 29.56
  fF at 1e+03 MHz.
- wsd_tiehi (`cells/wsd_tiehi/table.md`, `make sim CELL=wsd_tiehi`, table
  written 2026-12-18), typ_1p20V_25C / slow_1p08V_125C: output HI at 1.2000
  / 1.0800 V, off the model's level by 0.00 / 0.00 mV.
- wsd_tielo (`cells/wsd_tielo/table.md`, `make sim CELL=wsd_tielo`, table
  written 2026-12-18), typ_1p20V_25C / slow_1p08V_125C: output LO at 0.0000
  / 0.0000 V, off the model's level by 0.00 / 0.00 mV.
<!-- figures: end -->

wsd_tspc_div2 divides at the check frequency of 2 GHz at both corners, and
both tie cells hold their output at the rail within 1 % of VDD.
