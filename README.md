# whetstone-div

A cell library and sizing loop for the IHP SG13G2 kit (ihp-sg13g2): source-
coupled-logic (SCL) divider cells for a low-jitter 32/33 dual-modulus
prescaler, and later a dense row library of 3.36 um rows. What to build and
every limit are in the whetstone-div specification (version 1); the project
keeps its own machine-readable copy of the limits it uses in
`config/limits.tcl`, each value citing its section.

Built so far: **wsd_scl_latch**, the SCL D-latch, from a Magic Tcl generator
through DRC, both LVS decks, extraction with parasitics, simulation at typ and
slow, LEF and an originality check. Everything else of the specification is on
the unmet list, `UNMET.md`, which CI prints.

## Set-up on a fresh machine

Two commands, from the top of a clone:

    make          # build wsd_scl_latch at its default sizing, sign it off, write its table
    make test     # run the tests; the run ends with "N passed, N failed"

`make` writes `cells/wsd_scl_latch/table.md`; every output lands in a run
folder under `build/` (ignored by git), one folder per step. Single steps:
`make layout`, `make drc`, `make drc-abut`, `make lvs` (`lvs-klayout`,
`lvs-netgen`), `make pex`, `make sim`, `make lef`, `make xor`;
`make lef-update` writes the regenerated LEF over the committed one after a
deliberate layout change. `.ci/run` installs the Debian packages it uses
(make, tcl, patch, diffutils), checks every tool, runs `make test` and prints
the unmet list.

The environment must give `PDK_ROOT` (the folder that holds `ihp-sg13g2`)
and `PYTHON_EXE` (a Python with the `klayout` module; `python3` is used when
it is unset). The project sets
`PDK=ihp-sg13g2` itself, whatever the machine's default. A missing tool or
kit stops `make` with a message naming it (`flow/check_tools.sh`).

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
| kit ihp-sg13g2 | 0.3.0 under `$PDK_ROOT` |

## Folders

- `cells/<cell>/`: one folder per cell: `layout.tcl` (Magic Tcl generator),
  `<cell>.cdl` (schematic written by hand, the LVS reference), `<cell>.v`
  (Verilog model), `<cell>.lef` (committed LEF), `table.md` (its figures).
- `flow/`: shared flow steps. `magic/` (drawing helpers, rule values,
  GDS, extraction, LEF), `klayout/` (EXTBLOCK over rppd, abutment array),
  `drc/`, `lvs/`, `lef/`, `xor/` (the gates), `sim/` (benches, checks,
  independent cross-check, table).
- `config/limits.tcl`: corners of §2, swing and bench input limits of §4,
  the DRC limit of §8.1 and the CI time of §8.
- `tests/`: tcltest files and their runner `tests/all.tcl`; `tests/cases/`
  holds self-made inputs (planted faults as patches), `tests/fixtures/` files
  from elsewhere (the copy of the specification that `tests/limits.test`
  reads).

## Sign-off gates (whetstone-div specification, §8)

Each gate exits non-zero on a miss, and on anything it cannot run or read.

- DRC (§8.1): the kit's `run_drc.py`, full deck with the extra rules,
  `--no_density`; violations counted from the report database, zero allowed;
  on the cell and on a 2 x 2 abutment array (upper row mirrored).
- LVS (§8.2): the kit's KLayout deck on the GDS that DRC reads, and netgen on
  Magic's extraction, both against the hand-written CDL. netgen runs through
  a wrapper that instantiates the cell by position on both sides, so a port
  swap fails; both pass only on their parsed match lines.
- Extraction and simulation (§8.3): Magic extraction with parasitic
  capacitance; ngspice at typ and slow: the latch's sampled output equals the
  Verilog model run in Icarus on the same stimulus, and the DC single-ended
  swing meets §4 at each corner. An independent bench re-measures every
  figure of the table.
- LEF (§8.5): regenerated from the layout and equal to the committed LEF;
  every committed pin lies on the labelled shape of its net in the GDS.
- Originality (§8.6): a KLayout XOR of Activ, GatPoly and Metal1 against
  every cell of the kit's standard-cell GDS finds none equal.

The planted faults of §9 that apply to this cell are patches in
`tests/cases/faults/`, each applied to a copy of the project by
`tests/faults.test` on every test run.

## wsd_scl_latch

Ports, in the fixed order of every view: `D DN CK CKN Q QN VBIAS VDD VSS`.
Transparent while CK > CKN (Q follows D), holds while CK < CKN. VBIAS (tail
bias) runs on its own Metal3 track across the cell; VDD and VSS are Metal1
rails; the cell has its own substrate taps under the VSS rail.

Default sizing (`cells/wsd_scl_latch/layout.tcl`): tail sg13_lv_nmos
16 um / 0.5 um, clock pair 6 um, tracking pair 4 um, hold pair 6 um (all
L = 0.13 um), loads rppd 0.5 x 2.3 um (about 1.32 kOhm at typ), I_B 300 uA,
so I_B*R_L = 0.40 V. The cell is 7.93 x 17.71 um. The hold pair is 6 um:
in schematic runs of the benches, a 2 um pair lost its state at typ and slow
when D changed during hold (the clock pair's off side still conducts with
0.4 V of differential clock), and a 4 um pair held but its differential
output sagged to about 0.20 V at slow; 6 um kept about 0.33 V.

Figures from `make` (run 2026-12-17, `make sim CELL=wsd_scl_latch` on the
extraction with parasitics; the table with its bench conditions and the
independent cross-check is `cells/wsd_scl_latch/table.md`): swing 0.362 V at
typ and 0.348 V at slow (limits 0.35 and 0.30 V), supply current 281 uA and
248 uA, clock-to-Q 59 ps and 64 ps, maximum toggle rate 10.1 GHz and
9.36 GHz (the highest clock at which the latch follows D, alternating every
period, over 16 sampled periods with at least 50 % of its DC differential
output; bisection in 12 steps between 1 and 40 GHz). The benches bias VBIAS from a
diode-connected replica of the tail fed with I_B; the bias cell is not built
yet.
