# gastrostim

A Tcl layout library for current-mode analog blocks on IHP SG13G2 (3.3 V, thick-oxide
`sg13_hv_nmos` and `sg13_hv_pmos`), and the blocks drawn with it, for the recording path of a
gastric pacing implant on one die. Each call places ratioed common-centroid arrays of unit devices
with dummies and tap rings, and writes a Magic cell together with its xschem schematic and symbol,
so that LVS holds the drawing to the same description that the schematic shows.

The specification is the locked `signoff/*.limits.toml`. What is not met or not built yet is
listed in `signoff/pending`, which CI prints. Design notes are in `doc/` (the converter in
`doc/adc8.md`, the cell reports in `doc/cells/`, the review table in `doc/design_review.rst`), and
the benches are described in `benches/README.md`.

## Set-up: the two commands

    make signoff        # builds every view into build/views and signs off the mirror cells
    make test           # the project's own tests; the last line is "N passed, N failed"

Both need Magic 8.3, xschem, ngspice, KLayout, netgen and the IHP SG13G2 kit in `$PDK_ROOT`
(default `/opt/pdk`). `make signoff` also needs `signoff`, the project's sign-off tool (`signoff
help`). Only a last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything
that failed is on the pending list, which is not a sign-off.

Other targets:
- `make signoff BLOCK=comparator` signs off the comparator cells. CI runs both sign-offs.
- `make views` and `make gds BLOCK=mirrors`.
- `make sim BLOCK=mirrors BENCH=mirror_n_cascode CORNER=ss` runs one bench on the extracted
  netlist, for design work.
- `make mc BLOCK=mirrors BENCH=mirror_n_basic RUNS=400 [SEED=1]` runs more mismatch samples of a
  bench at tt on the extracted netlist (seeds SEED … SEED+RUNS−1, one ngspice thread a run) and
  prints the mean, σ and worst of each figure. It is a study, not a gate. Over seeds 1 … 40 it
  gives the sign-off's own σ.
- `make cace`, `make lvs-kit`, `make ringcheck` and `make datasheet` are not built yet and say so.

## What is here

| part | state |
|---|---|
| `lib/gastrostim/` | the Tcl package: `array`, `mirror -style basic\|cascode\|wilson`, `comparator ?-bias?`, `ring`. `adc8` stops with "not written yet" |
| `cells/mirrors.tcl` | the six mirror cells `mirror_{n,p}_{basic,cascode,wilson}` (ratio {1 1 2 4}, one dummy, ringed) |
| `cells/comparator.tcl` | the converter's comparator `comparator` and its bias cell `comparator_bias`, ringed |
| `cells/bounds.tcl` | cells at the least and greatest unit sizes the library draws, held to DRC and LVS in the mirrors' sign-off |
| `benches/` | the sign-off decks of the mirror and comparator cells with their measurement control files in `benches/measure/`, the whole-ladder ramp bench and the study decks (`benches/README.md`) |
| `signoff/mirrors.toml` | the sign-off of the mirror and bound cells against `signoff/mirrors.limits.toml`, with our own IREF step rows of the two Wilson cells |
| `signoff/comparator.toml` | the sign-off of the two comparator cells against rows of our own (`doc/cells/comparator.md`) |

## Using the library in Magic

Start Magic 8.3 with the kit's rc file and load the package:

    magic -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

    % lappend auto_path /path/to/gastrostim/lib
    % package require gastrostim
    % gastrostim::output ./build/views
    % gastrostim::mirror -style cascode -dev sg13_hv_nmos -w 2 -l 4 -ratio {1 1 2 4} -dummies 1   ;# mirror0
    % gastrostim::array  -units 8 -pattern centroid                                                ;# array0
    % gastrostim::ring   -type ptap -around mirror0                                                ;# ring0

Each call returns the cell name and writes `CELL.mag`, `CELL.sch` and `CELL.sym`, with the kit's
device cells that it places, into the output folder (`gastrostim::output DIR`, else
`$GASTROSTIM_VIEWS`, else `./build/views`). In batch, `GASTROSTIM_SCRIPT=cells/mirrors.tcl magic
-dnull -noconsole -rcfile RC cells/batch.tcl` runs a script and exits non-zero if it stops with an
error.

| call | options (default) | draws |
|---|---|---|
| `gastrostim::mirror` | see the option table below | a ratioed mirror on one array, in one of the styles below. Ports: the rail (`vss` or `vdd`), `iin`, `ibias` (cascode only), `out1` ... `outN`. |
| `gastrostim::array` | `-units N`, `-groups {n0 n1 ...}` (one group), `-pattern centroid`, `-dummies 1`, `-dev`, `-w -l`, `-name`, `-replace` | N units in one row, group k with its gates on `g<k>` and drains on `d<k>`, sources on the rail |
| `gastrostim::ring` | `-type ptap\|ntap`, `-around CELL`, `-net` (vss or vdd), `-space 1.5`, `-name`, `-replace` | a new cell holding CELL and a closed tap ring, CELL's ports in place, the ring strapped to the port of its net |
| `gastrostim::comparator` | `-wf -lf` (1, 1), `-wl -ll` (8.8, 10), `-wp1 -lp1` (0.44, 1), `-wn1 -ln1` (0.44, 10), `-wp2 -lp2` and `-wn2 -ln2` (0.44, 0.64), `-name`, `-replace` | the converter's comparator: the follower (WF x LF) from `vdd` to `nk` with its gate on `vclamp`, the first inverter on `nk` (a p switch WP1 x LP1 under the limiter WL x LL gated by `vlim`, over a stack of two n devices WN1 x LN1) and the output inverter (WP2 x LP2, WN2 x LN2) to `dk`. Ports: `vdd vss vclamp vlim nk dk`. |
| `gastrostim::comparator -bias` | `-wl -ll`, `-wp1 -lp1`, `-wn1 -ln1` as above, `-ws -ls` (0.44, 10), `-wr -lr` (10, 1), `-replicas 30`, `-name`, `-replace` | the comparator's bias cell: the limiter's diode and its copy over a copy of the switch and of the n stack (the trip replica), and a source pair WS x LS gated by `vlim` feeding REPLICAS follower replicas WR x LR in one row from `vclamp`. Ports: `vdd vss vlim vclamp`. |
| `gastrostim::array::offsets CELL` | | each group's centroid offset from the array's centre, in pitches |

Options of `gastrostim::mirror`:

| option | default | meaning |
|---|---|---|
| `-style` | `cascode` | `basic`, `cascode` or `wilson` |
| `-dev` | `sg13_hv_nmos` | the kit device of every unit |
| `-w -l` | 3, 10 | W and L of a unit, in um |
| `-wc -lc` | W and L of a unit | W and L of the cascode or upper devices. Not taken by `basic` |
| `-ratio` | `{1 1 2 4}` | units per branch. The first entry is the diode branch, the others are the outputs |
| `-dummies` | 1 | dummy columns at each row end, with a dummy row below and above. 0 draws none |
| `-pattern` | `centroid` | the placement of the groups in the row (see Patterns) |
| `-bias` | 6 | units in series in the bias stack. `cascode` only |
| `-name` | `mirror0`, `mirror1` ... | the cell's name |
| `-replace` | | redraws a cell of that name |

Styles:
- `basic`: one row of units, gates on `iin`.
- `cascode`: a wide-swing cascode, cascode units WC x LC over the units, and a bias stack of
  `-bias` units in series from `ibias` to the rail.
- `wilson`: the improved Wilson, upper devices WC x LC over the units. The diode branch's upper
  device is on `iin`, output 1 is the Wilson's own output, and every further output lies under an
  upper device on `iin`.

The comparator cells hold n rows and p rows. A description row may carry its own device (`dev`)
and body besides its own W and L, and the comparator's rows each take their own column pitch. A
run of adjacent p rows lies in one n-well band as wide as the cell, which holds an ntap strip of
its own across the cell, joined to `vdd` by a spine. The band encloses the strip and the p
diffusions by the kit's 0.62 um (NW.e1, NW.c1) and keeps 0.62 um from every n diffusion (NW.d1).
Such a cell takes a ptap ring for its substrate, at a `-space` of at least 0.62 um from the well
(NW.f1). The ring call accepts it only when every pmos device lies in an n-well rect that holds an
ntap contact within 20 um of the device's farthest corner (LU.a), and it refuses an ntap ring
around any cell with nmos devices.

Patterns:
- `centroid` is common-centroid: every group's centroid lies within half a pitch of the centre,
  and exactly on it for a group of even size. A row with more than two groups of odd size cannot
  hold that in one row, and two-row patterns are not drawn yet.
- `interdigitated` and `plain` are not common-centroid. An interdigitated {3 5} puts its groups
  1.5 and 0.9 pitches off the centre.

Every mirror and array call prints one line with its pattern, whether it is common-centroid, and
each group's offset.

Rules that a call keeps:
- W and L lie within the kit's range for the device (its PCell library's stated sizes and its Magic
  generator's `lmin` and `wmin`: W 0.3 to 10 um, L 0.45 to 10 um for nmos and 0.4 to 10 um for
  pmos), and within what the library's wiring fits (W at least 0.44 um for the strips' Metal1
  area, L at least 0.64 um for the Metal2 space beside the gate stub).
- A ptap ring goes around nmos units and an ntap ring around pmos units. Every device inside must
  lie within the kit's latch-up distance of the ring (20 um), because the ring is the only tie.
- A name already drawn, in the session or in the output folder, is refused unless the call gives
  `-replace`. A replaced cell names the cells that hold it, which must be drawn again, and kit
  device cells that nothing places any more are removed from the output folder.
- Without `-name`, a counter per kind gives `mirror0`, `array0`, `ring0` for interactive use. The
  project's own cells always pass `-name`.
- A bad option or value stops the call with one line that names it and its bound, and writes
  nothing.

A cell becomes clean in DRC (latch-up ties) and LVS (a tied body) once it is ringed.
