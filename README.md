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
- `make views` builds every view into `build/views`. `make gds BLOCK=mirrors` writes the GDS of
  every cell in the `[library]` cells list of `signoff/mirrors.toml` into `build/gds`.
- `make sim BLOCK=mirrors BENCH=mirror_n_cascode CORNER=ss` runs one bench on the extracted
  netlist, for design work.
- `make mc BLOCK=mirrors BENCH=mirror_n_basic RUNS=400 [SEED=1] [JOBS=N]` runs more mismatch
  samples of a bench at tt on the extracted netlist (seeds SEED … SEED+RUNS−1, one ngspice thread
  a run, JOBS runs at a time, by default one a core). For each figure it prints the mean, σ, the
  least and greatest samples with their seeds, and the worst sample where a row of the
  configuration bounds the figure in every sample (the least under a min, the greatest under a
  max). It is a study, not a gate. Over seeds 1 … 40 it gives the sign-off's own σ.
- `make cace`, `make lvs-kit`, `make ringcheck` and `make datasheet` are not built yet and say so.

## What is here

| part | state |
|---|---|
| `lib/gastrostim/` | the Tcl package: `array`, `mirror -style basic\|cascode\|wilson`, `comparator ?-bias?`, `ring`. `adc8` stops with "not written yet" |
| `cells/mirrors.tcl` | the six mirror cells `mirror_{n,p}_{basic,cascode,wilson}` (ratio {1 1 2 4}, one dummy, ringed) |
| `cells/comparator.tcl` | the converter's comparator `comparator` and its bias cell `comparator_bias`, ringed |
| `cells/adc8_units.tcl` | the converter's unit array `adc8_units` (38 units in two rows on the gate line `p`, ringed), held to DRC, LVS and PEX in the mirrors' sign-off |
| `cells/bounds.tcl` | cells at the bounds of the library's calls (least and greatest units, least ring space, longest bias stack, widest rows), held to DRC and LVS in the mirrors' sign-off |
| `benches/` | the sign-off decks of the mirror and comparator cells with their measurement control files in `benches/measure/`, the whole-ladder ramp bench and the study decks (`benches/README.md`) |
| `tools/lu_b.py` | the KLayout script that measures LU.b on every part of each N+ area of a cell's GDS |
| `signoff/mirrors.toml` | the sign-off of the mirror and bound cells and the unit array against `signoff/mirrors.limits.toml`, with our own IREF step rows of the two Wilson cells |
| `signoff/comparator.toml` | the sign-off of the two comparator cells against rows of our own (`doc/cells/comparator.md`) |

## Using the library in Magic

Start Magic 8.3 with the kit's rc file and load the package:

    magic -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

    % lappend auto_path /path/to/gastrostim/lib
    % package require gastrostim
    % gastrostim::output ./my_views
    % gastrostim::mirror -style cascode -dev sg13_hv_nmos -w 2 -l 4 -ratio {1 1 2 4} -dummies 1   ;# mirror0
    % gastrostim::array  -units 8 -pattern centroid                                                ;# array0
    % gastrostim::ring   -type ptap -around mirror0                                                ;# ring0

Each call returns the cell name and writes `CELL.mag`, `CELL.sch` and `CELL.sym`, with the kit's
device cells that it places, into the output folder (`gastrostim::output DIR`, else
`$GASTROSTIM_VIEWS`, else `./build/views`). Cells drawn by hand belong in a folder of their own,
because `make views` empties `build/views`. In batch, `cells/batch.tcl` runs a script and exits non-zero if it stops with
an error. This line draws the mirror cells into `./my_views`, which must not hold them yet:

    GASTROSTIM_VIEWS=./my_views GASTROSTIM_SCRIPT=cells/mirrors.tcl magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc cells/batch.tcl </dev/null

| call | options (default) | draws |
|---|---|---|
| `gastrostim::mirror` | see the option table below | a ratioed mirror on one array, in one of the styles below. Ports: the rail (`vss` or `vdd`), `iin`, `ibias` (cascode only), `out1` ... `outN`. |
| `gastrostim::array` | `-units N`, `-groups {n0 n1 ...}` (one group), `-pattern centroid`, `-rows auto\|1\|2` (auto), `-gate NET`, `-drains {NET ...}`, `-dummies 1`, `-dev`, `-w -l`, `-name`, `-replace` | N units in one row or two (see Patterns), group k with its gates on `g<k>` and drains on `d<k>`, sources on the rail. `-gate` puts every gate on one net, and `-drains` names each group's drain net, so a group whose drain is the gate net is a diode. Ports: the rail, then each gate net and each drain net once, in group order. |
| `gastrostim::ring` | `-type ptap\|ntap`, `-around CELL`, `-net` (the body net of the devices inside), `-space 1.5`, `-name`, `-replace` | a new cell holding CELL and a closed tap ring, CELL's ports in place, the ring strapped to the port of its net |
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
  and exactly on it for a group of even size. The even part of each group is placed in pairs
  that mirror each other about the centre. Each odd group has one single unit left, which moves
  its group's centroid by the single's distance from the centre over the group's size, so the
  singles take the positions nearest the centre, smallest group first.
- One row of N positions holds 2t positions within t pitches of the centre for an odd N and
  2t + 1 for an even N. It therefore takes at most two groups of one (one for an odd N), and
  {1 1 1 3} cannot be common-centroid in one row.
- Two rows of M columns hold 4t positions within t pitches of the centre in x for an odd M and
  4t + 2 for an even M. Position (c, r) pairs with (M − 1 − c, 1 − r), so every pair sits on
  the centre in both directions, and a single of a group of g units lies 0.5/g rows off in y.
  The rows take N/2 columns, rounded up, or one column more where that count is odd and leaves
  too few positions near the centre (the converter's 38 units take 20 columns). A spare position
  holds a dummy. Spare pairs take the outer corners, and an odd spare goes beside the largest
  odd group's single, as far out as that group allows. Of every grouping of up to five groups
  of 1 to 6 units, only {1 1 1 1 1} cannot be common-centroid in two rows, because its five
  singles need five positions within half a pitch and two rows hold four at most.
- `interdigitated` and `plain` are not common-centroid. An interdigitated {3 5} puts its groups
  1.5 and 0.9 pitches off the centre.

An array takes two rows only where one row cannot be common-centroid and two rows can (`-rows
auto`, the default), so every pattern that one row holds stays in one row. `-rows 1` and `-rows
2` set the count, and `-rows 2` takes the centroid pattern only. The mirrors draw their units in
one row.

In a two-row array the lower unit row reaches its tracks in the channel below it and the upper
row in the channel above, where the tracks lie in the reverse order, so that each net's track
is as far from both rows. Spines right of the last column join the two channels. With dummies,
each unit row has its dummies at both ends, with a dummy row below and above as in the mirrors.

Every mirror and array call prints one line with its pattern, whether it is common-centroid, and
each group's offset, which `gastrostim::array::offsets` returns. A two-row array prints the
offsets in x, in column pitches, and then in y, in row pitches, and returns them as {x y} for
each group.

Rules that a call keeps:
- Sizes and counts are plain decimal numbers (`2.5`, `.5`, `10`). Hex, exponent and
  leading-zero forms such as `0x5`, `1e1` and `010` are refused, because Tcl would read them as
  other values.
- W and L lie within the kit's range for the device (its PCell library's stated sizes and its Magic
  generator's `lmin` and `wmin`: W 0.3 to 10 um, L 0.45 to 10 um for nmos and 0.4 to 10 um for
  pmos), and within what the library's wiring fits (W at least 0.44 um for the strips' Metal1
  area, L at least 0.64 um for the Metal2 space beside the gate stub).
- A ptap ring goes around nmos units and an ntap ring around pmos units. Every part of each
  diffusion inside must lie within the kit's latch-up distance of the ring (20 um, LU.a for pmos
  and LU.b for nmos), because the ring is the only tie. An array of the kit's greatest unit, 10 x
  10 um, meets this only while it stays two rows high (a cascode of ratio {1 1} without dummies).
- A cell that no ring could tie is refused before it is drawn: one with a device past the
  latch-up distance from a ring at 0.43 um, the least space that every cell of one device type
  can take (0.62 um around a cell of n and p rows, and only its n devices count). Every node of a
  cascode's bias stack takes a track, so a long stack pushes the units away from the edge; the
  refusal then names the longest stack that fits (36 units at 3/10 nmos, 28 at 3/10 pmos, ratio
  {1 1 2 4}).
- The ring's net is the body net of the devices that it ties, read from the cell's description
  or, for a cell read from the output folder, from its saved schematic. That net must be a
  Metal3 port of the cell, where the ring's strap lands. A `-net` that names another net is
  refused, and without `-net` the ring takes the body's net.
- `-space` is at least the least space that the kit's rule deck allows between the ring and the
  cell's own layers (the ring's pSD to n gates by pSD.j1 and to n diffusion by pSD.d, the pSD of
  p devices to an ntap by pSD.i1 and pSD.c, diffusion to poly and diffusion by Gat.d and Act.b,
  contacts and Metal1 by Cnt.b, Cnt.e, Cnt.f and M1.b, the strap by Mn.b, a ptap to an n-well by
  NW.f1). It is worked out from how deep each layer lies inside the cell's box. Around nmos
  units this gives 0.25 um (pSD.j1), and around a comparator cell 0.62 um (NW.f1). No rule holds
  an ntap ring off pmos units, which lie 0.6 um inside their n-well, so any space above 0 will do.
- A ringed cell is at most 912.1 um on a side. Magic's GDS writer joins a cell's layers to its
  subcells' in squares of that size (20 times its halo, 2 x 22.8 um of seal-ring grow plus 5 nm,
  read from the kit's tech file), and past one square the ThickGateOx rule's grow-min leaves
  slivers inside the ring (TGO.e, TGO.f). The ring call refuses a larger ring, and `-units` and
  `-replicas` are refused past the most whose ring at the default `-space` fits: 77 nmos or 76
  pmos units of 3 x 10 um in one row, 152 nmos units in two rows, 362 follower replicas of
  10 x 1 um.
- A name already drawn, in the session or in the output folder, is refused unless the call gives
  `-replace`. A replaced cell names the cells that hold it, which must be drawn again, and kit
  device cells that nothing places any more are removed from the output folder.
- A name that the kit holds is refused. These names are read from the kit: its xschem symbols,
  xschem's own symbols (`iopin`, `lab_pin`), which the kit's xschemrc puts on the symbol path,
  the cells of its LEF libraries and of `sg13g2_pr.gds`, the devices of its Magic extraction,
  and every `TYPE_HASH` that one of its Magic generators can make. Such a name would be resolved
  to the kit's symbol or device, or written over a kit device cell.
- A name is at most 125 characters long, because Magic 8.3 crashes when it places a cell with a
  longer name. On a file system whose longest file name is shorter than 136 bytes, the file
  system's limit (`getconf NAME_MAX`) less `.xschem.log`, the longest suffix of a cell's views,
  is the bound.
- `gastrostim::output` refuses a path that is a file or lies under one.
- Without `-name`, a counter per kind gives `mirror0`, `array0`, `ring0` for interactive use. The
  project's own cells always pass `-name`.
- A bad option or value stops the call with one line that names it and its bound, and writes
  nothing.

A cell is clean in DRC and LVS only once it is ringed, because the ring is the only tie of its
body. The ring call refuses a space below the rules' least, a net other than the body's and the
kit's names, each of which breaks one of the checks. The cells of `cells/mirrors.tcl` and
`cells/bounds.tcl` are held to both checks in the mirrors' sign-off, and the comparator cells in
their own. The bound cells include rings at the least space around the least nmos and pmos
units (`bounds_n_space` at 0.25 um, `bounds_p_space` at one grid step, 0.005 um), and the longest
cascode stacks at 0.43 um (`bounds_n_stack` with 36 units, `bounds_p_stack` with 28), and the widest
rows whose ring fits the GDS writer's square (`bounds_n_wide` with 77 units, `bounds_bias_wide`
with 362 follower replicas).

The kit's KLayout deck, which the sign-off runs, flags an N+ area for LU.b only when no part of it
lies within 20 um of a substrate tie. `tools/lu_b.py` measures the rule as written, the largest
distance from any part of an N+ area outside an n-well to a substrate tie, in a straight line
across any well:

    klayout -b -r tools/lu_b.py -rd files="build/gds/mirror_n_basic.gds build/gds/comparator.gds"

It prints one line a cell with the distance and the place of the farthest N+, and exits 1 when a
cell lies past the kit's `LU_b` or cannot be read. `make test` runs it on every cell that `make
gds` writes for both sign-offs. On 2026-12-25 (`make gds` for both blocks, then the script on
each GDS) the farthest N+ lay 19.63 um from its ring in `bounds_n_stack`, 18.42 um in
`adc8_units`, 18.30 um in `mirror_n_wilson` and 17.07 um in `bounds_n_greatest`. The p mirror
cells hold no N+ outside their n-well.
