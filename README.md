# gastrostim

A Tcl layout library for current-mode analog blocks on IHP SG13G2 (3.3 V, thick-oxide
`sg13_hv_nmos` / `sg13_hv_pmos`), and the blocks drawn with it, for the recording path of a gastric
pacing implant on one die. It is for circuit designers who draw, simulate and sign off their own
blocks: each call places ratioed common-centroid arrays of unit devices with dummies and tap rings,
and writes a Magic cell together with its xschem schematic and symbol, so that LVS holds the drawing
to the same description that the schematic shows.

The plan is `../shared/architecture.md` (not part of this repository); the specification is the
locked `signoff/*.limits.toml`; what is not met or not built yet is listed in `signoff/pending`.

## What is here

| part | state |
|---|---|
| `lib/gastrostim/` | the Tcl package: `array`, `mirror -style cascode`, `ring`; `basic` and `wilson` stop with "not drawn yet"; `adc8` stops with "not written yet" |
| `cells/mirrors.tcl` | the cells `mirror_n_cascode` and `mirror_p_cascode` (ratio {1 1 2 4}, one dummy, ringed) |
| `benches/` | one ngspice deck per mirror cell; the measurement once, in `benches/measure/mirror.ctl` |
| `signoff/mirrors.toml` | the sign-off of the mirror cells against `signoff/mirrors.limits.toml` |
| `doc/` | cell reports, the review table, flow times |

## Set-up: the two commands

    make signoff        # builds every view into build/views and signs off the mirror cells
    make test           # the project's own tests; the last line is "N passed, N failed"

`make signoff` needs the `signoff` command (the project's sign-off tool; read `signoff help`), Magic
8.3, xschem, ngspice, KLayout and the IHP SG13G2 kit in `$PDK_ROOT` (default `/opt/pdk`). Only a last
line `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that everything that failed is on the
pending list (`signoff/pending`), which is not a sign-off.

Other targets: `make views`, `make gds BLOCK=mirrors`, `make sim BLOCK=mirrors BENCH=mirror_n_cascode
CORNER=ss` (one bench on the extracted netlist, for design work). `make mc`, `make cace`,
`make lvs-kit`, `make ringcheck` and `make datasheet` are not built yet and say so.

## Using the library in Magic

Start Magic 8.3 with the kit's rc file and load the package:

    magic -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

    % lappend auto_path /path/to/gastrostim/lib
    % package require gastrostim
    % gastrostim::output ./build/views        ;# where the cells go (default: $GASTROSTIM_VIEWS or ./build/views)
    % gastrostim::mirror -style cascode -dev sg13_hv_nmos -w 2 -l 4 -ratio {1 1 2 4} -dummies 1   ;# mirror0
    % gastrostim::array  -units 8 -pattern centroid                                                ;# array0
    % gastrostim::ring   -type ptap -around mirror0                                                ;# ring0

Each call returns the cell name and writes `CELL.mag`, `CELL.sch` and `CELL.sym` (and the kit's
device cells it places) into the output folder. `-name NAME` names the cell; without it a counter per
kind gives `mirror0`, `array0`, `ring0`, ... (for interactive use; the project's own cells always
pass `-name`). A bad option or value, or a ring around a cell that does not exist, stops the call with
one line that names it, and writes nothing.

- `gastrostim::mirror -style cascode|basic|wilson -dev sg13_hv_nmos|sg13_hv_pmos -w W -l L -ratio {r0 r1 ...} [-wc WC] [-lc LC] [-dummies D] [-pattern centroid|interdigitated|plain] [-bias K] [-name N]`:
  r0 is the diode branch, r1... the outputs, in unit devices. The cascode is a wide-swing cascode
  with its own bias branch (K units in series from the `ibias` port, default 6). Cascode units are
  WC x LC (default W x L); a short cascode carries less channel charge. Ports: the rail
  (`vss` or `vdd`), `iin`, `ibias`, `out1` ... `outN`.
- A cell becomes clean in DRC (latch-up ties) and LVS (a tied substrate) once it is ringed.
- `gastrostim::array -units N [-groups {n0 n1 ...}] [-pattern ...] [-dummies D] [-dev ...] [-w W] [-l L] [-name N]`;
  `gastrostim::array::offsets CELL` gives each group's centroid offset from the centre, in pitches.
- `gastrostim::ring -type ptap|ntap -around CELL [-net NET] [-space S] [-name N]`: a closed tap ring;
  where CELL has a port named NET (default `vss` / `vdd`), a strap joins it to the ring.

In batch: `GASTROSTIM_SCRIPT=cells/mirrors.tcl magic -dnull -noconsole -rcfile RC cells/batch.tcl`
runs a script and exits non-zero if it stops with an error.
