# udcapsurrogate

The project is udcapsurrogate and its program is `udcap`. udcap reads a process kit's own
technology files, solves the 2-D capacitance matrix of parallel wires in the kit's layered
dielectric by finite differences, fits width-by-spacing tables of c_self and c_couple per unit
length from a handful of those solves, and proves the result by crosstalk glitch and delta delay in
ngspice with the kit's cells. This build covers sky130A: the stack, the field solver, committed
tables for li1 and met1 to met5 scored at points they never saw, and glitch and delay benches that
build their lines from those tables and hold them against freshly solved lines on every layer,
with `sky130_fd_sc_hd__inv_2` and `sky130_fd_sc_hd__a21oi_1` driving victims and
`sky130_fd_sc_hd__buf_8` and `sky130_fd_sc_hd__clkbuf_4` aggressors, signed off at three corners.
The table-built line reaches the decks through a SPEF file that OpenSTA reads with the kit's
Liberty at every corner. `udcap lib` writes a Liberty of the bench cells and nand2_1 from its own
ngspice runs, and signoff holds the tt library to ngspice and to the kit's tables. The ss and ff
libraries miss the kit's tables and are left out of what is signed and committed. Each gate
case's path, from the victim driver's input through the SPEF's line to the receiver's output, is
timed in OpenSTA with udcap's Liberty of the corner and held to ngspice within 10 % at three
corners, and its SDF is written and read back. Yosys maps a small design onto each corner's
Liberty. On ihp-sg13g2 the stack comes from the kit's ITF, the solver runs on it, and seven
committed tables, Metal1 to Metal5, TopMetal1 and TopMetal2, are scored at points they never saw
and signed off by signoff/ihp-sg13g2.toml. That kit's glitch bench, its Liberty and the remaining
studies are not built yet, and signoff/pending lists every part of the specification that is
still open.

## Set-up and use

On a fresh machine of this kind (kits in `$PDK_ROOT`, the flow in `$FLOW_HOME`, ngspice and
`signoff` on the path), two commands do all the set-up. The first builds udcap and runs the main
job, and the second builds and passes the tests:

    cargo run --release --locked -- glitch --victim sky130_fd_sc_hd__inv_2 --aggressor sky130_fd_sc_hd__buf_8 --len 500u
    cargo test --release --locked

The cells that `udcap lib` and the Liberty tests characterise are extracted from the kit's layouts
into build/extracted when that folder lacks them, by `signoff extract signoff/sky130A.toml
CELL...` run from the project root. One extraction runs at a time, under a lock on that folder,
and the five sky130A cells take a few seconds.

Where HOME is not root's, set `RUSTUP_HOME=/root/.rustup CARGO_HOME=/root/.cargo` and put
`/root/.cargo/bin` on the path first, as .ci/run does.

The project needs `signoff`, the machine's sign-off command, OpenSTA as `sta`, and matplotlib for
the system Python (Debian's `python3-matplotlib`, which .ci/run installs), and Yosys. CI runs the
tests, which extract the cells they characterise, then fits the tables afresh, runs the
refinement study, writes the decks and the Liberty of all three corners, maps a design onto each,
builds the fault profile's dependencies, runs signoff whole on both kits and draws the plots:

    cargo test --release --locked
    target/release/udcap fit --kit sky130A --all
    target/release/udcap fit --kit ihp-sg13g2 --all
    target/release/udcap refine --kit sky130A
    target/release/udcap glitch --decks build/decks
    target/release/udcap lib --kit sky130A --all --jobs 2
    UDCAP_USE_LIBERTY=build/lib/sky130A/tt/udcap_bench_sky130A_tt.lib cargo test --release --locked --test liberty_use
    cargo test --release --locked --test yosys_map -- --ignored
    cargo build --profile fault --locked
    signoff run signoff/sky130A.toml
    signoff run signoff/ihp-sg13g2.toml
    /usr/bin/python3 scripts/plots.py build

Only signoff's last line `SIGNOFF PASS` is signed off. `udcap fit` writes build/tables and never
tables/; signoff's [[rebuilt]] check holds the committed tables equal to the ones just built. A table
is meant to change only by this copy, after a fit:

    cp build/tables/sky130A/*.csv tables/sky130A/

The tt Liberty is committed as a sample under libs/sky130A/ and held to the one just built in the
same way.

## A first run

The main command builds a 500 um coupled line on met1 from the committed table, drives the victim
with inv_2 and the aggressor with buf_8, and runs the glitch and delay decks at tt in about 11 s:

    $ udcap glitch --victim sky130_fd_sc_hd__inv_2 --aggressor sky130_fd_sc_hd__buf_8 --len 500u
    udcap glitch: sky130_fd_sc_hd__inv_2 and sky130_fd_sc_hd__buf_8 on sky130A met1, width 0.1820 um, spacing 0.1960 um, length 500 um, corner tt
    udcap glitch: field solve done, c_self 2.3064e-10 F/m, c_couple 9.9123e-11 F/m
    udcap glitch: tables/sky130A/met1.csv, c_self 2.3131e-10 F/m, c_couple 9.9226e-11 F/m
    udcap glitch: decks hold the table-built line
    glitch table              peak_low_pct               14.59 % of VDD
    glitch table              peak_ratio_low             0.965
    glitch table              width_low                  301.12 ps
    glitch table              peak_high_pct              -31.12 % of VDD
    delay  table              delay_rise_quiet           468.59 ps
    delay  table              dd_same_rise               -268.80 ps
    delay  table              dd_opp_rise                337.53 ps
    delay  table              dd_same_fall               -81.67 ps
    delay  table              dd_opp_fall                138.35 ps
    ...
    udcap glitch: results in PROJECT/build/glitch/sky130A-inv_2-buf_8-met1-w0p182-s0p196-500u-tt/results.csv and report.md

Nine of its 58 figure lines are shown, and PROJECT stands for the project root. The second column
names the line that made the figure, table-built or field-solved. A figure named `*_ratio_*` is a
measured figure over its hand estimate (see Method). report.md gives every figure with its unit
and meaning.

The run folder also holds the line's SPEF (line.spef) with the bench Verilog it names
(bench.v), and OpenSTA's reading of both (sta.log). The table-built line of the decks is read back
from line.spef, and the run fails unless OpenSTA reads the file cleanly with the corner's kit
Liberty and its victim wire capacitance is c_self x L of the table within 0.1 %.

Results go to build/glitch/RUN/ under the project root, with RUN made of the geometry and every
option that changes the result (corner, `-segN` when `--segments` is not 20, `-field` for a
reported case built with `--net field`). A run is written in RUN.partial and takes the place of
RUN only when whole. A run that fails removes its own RUN.partial, leaves the earlier whole run in
RUN as it was, and says both.

Without `--layer`, `--width` and `--space` a run takes met1 at 1.3 x the minimum width and 1.4 x
the minimum spacing, the geometry of the first gate case. `--layer L` alone keeps those multiples
of L's minima. The cases of benches/cases.toml, run by `udcap glitch --case NAME`, are:

| case | layer | victim | aggressor | width x space (um) | length | role |
|---|---|---|---|---|---|---|
| sky130A-inv2-buf8-met1-minpitch | met1 | inv_2 | buf_8 | 0.14 x 0.14 | 500 um | reported |
| sky130A-inv2-buf8-met1-w1p3-s1p4 | met1 | inv_2 | buf_8 | 0.182 x 0.196 | 500 um | gate |
| sky130A-inv2-buf8-met1-w3p8-s7 | met1 | inv_2 | buf_8 | 0.532 x 0.98 | 1 mm | gate |
| sky130A-a21oi1-buf8-li1-w1p04-s1p14 | li1 | a21oi_1 | buf_8 | 0.1768 x 0.1938 | 150 um | gate |
| sky130A-inv2-clkbuf4-met2-w1p09-s1p14 | met2 | inv_2 | clkbuf_4 | 0.1526 x 0.1596 | 500 um | gate |
| sky130A-inv2-buf8-met3-w1p04-s1p14 | met3 | inv_2 | buf_8 | 0.312 x 0.342 | 500 um | gate |
| sky130A-inv2-buf8-met4-w1p09-s1p14 | met4 | inv_2 | buf_8 | 0.327 x 0.342 | 500 um | gate |
| sky130A-inv2-buf8-met5-w1p07-s1p14 | met5 | inv_2 | buf_8 | 1.712 x 1.824 | 1 mm | gate |

## Project root

udcap reads kits/, tables/, benches/ and decks/ from the project root. That is the nearest folder,
from the working folder upward, that holds all four. Outside a project `$UDCAP_ROOT` names the
root, and it must hold the same four folders, or else udcap stops and names the folder it
searched. Default outputs (build/tables, build/fit, build/refinement, build/glitch, build/lib) and `udcap
pending`'s default list and configurations are taken under that root. A path given on the command
line (`--out`, `--decks`, `--csv`, `--deck`, `--log`, pending's FILE and CONFIGS) is taken from the
working folder, as usual.

## Commands

| command | does |
|---|---|
| `udcap stack --kit sky130A\|ihp-sg13g2 [--layer met2] [--csv FILE]` | prints every conductor and dielectric with the file, line and rule it came from, and the cross-checks; fails when a held check misses |
| `udcap stack --kit sky130A --worst` | the worst overlap and plate errors as `name = value` lines (signoff's stack bench) |
| `udcap solve --kit sky130A --layer met1 --lines 4 --width 0.14 --space 0.14 [--level K] [--csv FILE]` | the N x N capacitance matrix in F/m and the solve statistics; 1 to 64 lines |
| `udcap glitch --victim CELL --aggressor CELL --len 500u [--layer L] [--width UM] [--space UM] [--corner tt] [--net table\|field]` | coupled line from the committed table (default) or a fresh solve, glitch and delay decks, ngspice; writes build/glitch/RUN/results.csv and report.md, each figure with the path that made it |
| `udcap glitch --case NAME [--corner tt]` | one case of benches/cases.toml; a gate case holds both lines |
| `udcap glitch --decks DIR [--case NAME]` | writes the decks (glitch.sp, delay.sp, path.sp), line.spef and bench.v of every case in benches/cases.toml at tt with 20 segments and runs none of them; refuses options that would change them |
| `udcap refine --kit sky130A [--layer L]` | the mesh refinement study: levels 0, 1 and 2, their Richardson value and the table level at six geometries a layer; writes build/refinement/KIT.csv |
| `udcap fit --kit sky130A (--layer L \| --all) [--budget 24] [--jobs N]` | fits the table of a layer from field solves at the table level; writes build/tables/KIT/LAYER.csv and build/fit/KIT/LAYER/samples.csv |
| `udcap table --kit sky130A --layer met1 --width 0.2 --space 0.3` | looks up c_self and c_couple in the committed table |
| `udcap heldout --kit sky130A [--layer L] [--seed N] [--points K] [--jobs N]` | solves 16 points a layer off every node and training point, scores the committed tables, writes build/fit/KIT/LAYER/heldout.csv |
| `udcap closed-form` | solves the closed-form cases of tests/cases/closed_form and prints each error and the worst |
| `udcap sta --decks DIR [--case NAME] [--out DIR]` | reads each case's line.spef with udcap's own SPEF reader, then with its bench.v in OpenSTA, with the kit's Liberty at every corner of benches/cases.toml, in OUT/CASE-CORNER (build/sta by default); prints `spef_cap_ratio_CASE = value` per case, the corner's value farthest from 1; fails when udcap's reader refuses the file, when any reading warns, errs or leaves a driver unannotated, and when a ratio lies off 1 by more than 0.1 % (after printing it) |
| `udcap lib --kit sky130A (--corner C \| --all) [--cell NAME]... [--jobs N]` | characterises the bench cells and nand2_1 on the netlists in build/extracted, writing a missing one first with `signoff extract signoff/KIT.toml CELL...`; `--jobs` defaults to the cores the process may run on (its taskset); without `--cell` writes build/lib/KIT/CORNER/udcap_bench_KIT_CORNER.lib and report.md, with it cells/CELL.lib and cells/CELL.md in that folder (see Liberty runs) |
| `udcap hand --deck DECK --log LOG` | figures and hand estimates of one deck's run (signoff's post step) |
| `udcap path --deck DIR/path.sp --log LOG [--corner C] [--liberty FILE] [--out DIR]` | times the case's path in OpenSTA with udcap's Liberty of the corner (build/lib/KIT/CORNER by default; the corner from `$SIGNOFF_CORNER` under signoff), line.spef and bench.v, writes its SDF and reads it back in a second session, and prints `sta_EDGE`, `err_EDGE_pct` against the path delay of the deck's run, `sta_wire_EDGE` and `elmore_EDGE` (signoff's post step of the path benches) |
| `udcap pending [FILE] [CONFIGS]` | prints signoff/pending; fails when an accuracy gate stands on it once its rows exist in signoff/*.toml, or with a reason other than `not built:` |

`--len` is read as ngspice reads a number, in metres: a number, an optional scale factor (f, p, n,
u, m, k, meg, g, t, mil or a) and letters that are ignored, so `500u` and `500um` are both 500 um.
An `e` must begin an exponent (ngspice reads `5e` as 5, udcap refuses it). The length runs from
1 um to 10 mm and is echoed in um. Widths and spacings are in um, as in the kit's files, and must
be finite and positive. The field solver's section holds a pitch up to about 900 times its
smallest feature, because the walls stand 25 pitches out, and a value past that fails and names
the largest that fits. At the other value's minimum that is 89.1 um on li1, 124.8 um on met1 and
met2, 267.5 um on met3 and met4, and 1123 um on met5. Output is SI unless a column names its unit.
An unknown kit (the tests use `nokit`) or layer fails and names the known ones. On ihp-sg13g2,
`stack`, `solve`, `refine`, `fit`, `table` and `heldout` run; its cells, `glitch` and `lib` fail as
not built yet. Output into a closed pipe ends udcap quietly by SIGPIPE, as it does
`cat`.


## Method

**Stack.** kits/sky130A.toml names the kit's files and maps layer names; it holds no measured
number. Heights and thicknesses come from the Magic tech `height` lines, sheet resistance from its
nominal `resist` block, minimum width and spacing from the technology LEF. Each gap between
adjacent conductors gets one permittivity, eps_r = C_overlap x gap / eps0 from Magic's
`defaultoverlap`; below li1 it comes from `defaultareacap`. A conductor's own level takes the
permittivity of the gap above it, and above met5 the last value continues. Three checks are held
before a table rests on the stack: Magic's resistance within 2 % of LEF `RPERSQ`; each adjacent
pair's overlap capacitance, the series plate through the stack's own bands, within 0.5 % of
Magic's `defaultoverlap`; and each conductor's series plate capacitance to the substrate within 6 %
of Magic's `defaultareacap`. The plate bound is wider because the derived stack keeps one
permittivity per gap and Magic's area capacitance does not (measured +0.00 to +4.52 %). OpenROAD's
`set_layer_rc` is reported only.

**Stack from an ITF.** kits/ihp-sg13g2.toml names the kit's ITF (sg13g2_typ.itf), the Magic
extract file, the technology LEF and OpenROAD's set-up, and maps the seven metals. The ITF lists
its layers top to bottom and declares oxTopMetal2 twice, so udcap reads it as an ordered list and
names every band by its line (oxTopMetal2:22 and oxTopMetal2:24). z = 0 is the top of Trench. Walking
up from there, each dielectric is a band of its own ER, and each conductor sits on the top of the
band below it and runs up through the bands above. TopMetal2 (3 um) runs through both
oxTopMetal2 bands, and `udcap stack` prints that as bands_spanned. The ground is supported by the
ITF's Trench line and by Magic, whose defaultareacap of every metal equals its defaultoverlap over
pwell, the substrate. Sheet resistance is the ITF's RPSQ, held within 2 % of Magic's nominal
`resist`. The series plate capacitance through the ITF's bands is held within 1 % of Magic's
`defaultareacap` on Metal2 to Metal5 and reported on the other three layers. The LEF's RPERSQ,
which is the high-resistance corner, and OpenROAD's set_layer_rc, a design-correlation fit that
sets Metal1 to Metal5 only, are reported in their own terms. Minimum width and spacing come from
the LEF (TopMetal1 1.64 um, not the ITF's WMIN of 1.5 um).

**Solver.** Lines of width w and spacing s sit in the stack with the substrate at z = 0 and
Neumann walls 25 x max(pitch, thickness) to each side and 15 x above the stack. The tensor mesh puts
every edge and interface on a grid line, with cells at conductor edges of min(w, s, t)/8 growing
by at most 1.25. Gauss's law is integrated over each node's dual cell; one row is solved per
conductor at 1 V by lexicographic SOR. Omega is 2 / (1 + sqrt(1 - mu^2)), with mu the Jacobi radius
from Lanczos steps (Gauss-Seidel change ratios over the first sweeps read far too low on these
graded meshes, see doc/design_review.rst). A row stops by equation (14) of "An Efficient Algorithm
for the Parameter Extraction of 3-D Interconnect Structures in the VLSI Circuits:
Domain-Decomposition Method", section IV, with delta = tol x (1 - rho) and tol = 1e-4. Reaching the
sweep cap (three times the predicted sweeps) is an error and writes no matrix. Charges are the
Gauss residuals summed over each conductor; asymmetry above 1 % fails, then the matrix is
symmetrised and its signs checked.

**Table level.** Level 0 reads 0.43 to 1.91 % above the Richardson value of three levels, and
level 1 alone still misses 0.5 % on every layer, while level 2 costs 1.4 to 13 s a solve. Every
table solve, held-out solve and bench net is therefore made at the table level: the victim and
aggressor rows at levels 0 and 1, level 1 started from level 0's potential prolonged onto its
mesh, and each term extrapolated with the fixed order 1.5 (the median of the 72 orders that the
study observed, 1.47 to 1.79). The extrapolation fails unless level 1 reads below level 0, as it
did at all 36 geometries of the study. doc/refinement.md holds the study.

**Tables.** `udcap fit` spans width from the LEF minimum to 4 times it and spacing from the minimum
to 8 times it, both logarithmic. It solves the four corners and the centre, then one point at a
time where the estimated error is largest over a fixed 17 x 17 candidate grid, until 24 solves are
spent. The estimate is the larger gap, over ln c_self and ln c_couple, between two interpolants of
the same solves (a thin-plate spline and a cubic radial basis); scores are rounded to 4 digits and
ties go to the lower candidate, so a rebuild gives the same bytes. The model of each term is
ln c over (ln w, ln s): a linear trend plus a thin-plate spline through every solve. The table
starts from the training lines and adds grid lines where its bilinear lookup of ln c in
(ln w, ln s) differs from the model by more than 0.5 %, up to 1,000 nodes. A node carries the
model's value, a training node its own solve, both to 6 significant digits. The header names the
generator, the kit lines of the layer, one standard command line, the range and the units, and
no date or commit.

Every reader of a table (`table`, the model path of `glitch`, `heldout`) and `fit` before it
writes hold the table to rules that every correct table satisfies, and a table that breaks one
fails with its file, line and rule. Every value is finite, the axes rise, and their ends match the
header's range, minima and counts. At every node 0 < c_couple < c_self. c_couple falls with
spacing and rises with width. c_self rises with width and grows no faster than width between
adjacent width lines, because it is a plate term proportional to width plus positive fringe and
coupling terms (the committed tables reach at most 0.39 of that growth). c_couple likewise grows no
faster than width. These rules catch any single node of a committed table set 30 % or 10 times off
in either direction (`surrogate::table_rules::tests::every_node_off_by_30_percent_or_10x_fails`).
A whole table or block scaled alike keeps its shape and is not caught on reading; signoff's
[[rebuilt]] and held-out rows catch it in CI, and signoff/pending lists the gap. A fit whose model
dips between too few solves breaks the rise of c_self near the minimum width, and `fit` then writes
nothing and asks for a larger `--budget`. In `udcap fit --kit sky130A --all --budget B` every
budget from 5 to 10 failed on some layer (met3 and met4 at 5, met1 to met4 at 6 to 8, met2 and met4
at 9, met4 at 10), while 12 and the default 24 pass on every layer.

**Held-out points.** `udcap heldout` scores each committed table at 16 points that lie off every
grid line and training point: the log-midpoints of the first and last interval of each axis, the
centres of the four corner cells, and 8 points of a Halton sequence (bases 2 and 3) under a
nested scramble, in which each digit's permutation is drawn by SplitMix64 from the seed, the axis,
the digit's position and the digits above it (seed 1). Each is solved at the table level. The worst
error of c_self and of c_couple per layer must be at most 5 % (specification); the design target
is 2 %, because 5 % on both terms in opposite directions moves a minimum-pitch glitch by about
2.7 % of VDD. Another `--seed` moves every scrambled point in both axes and is a score, never the
gate. The seed pairs 1 and 5, 1 and 90417, and 2 and 4 share at most one width and no spacing
within 1 % among the scrambled met1 points; over 1,000 seed pairs, 7 share four widths and none
more.

**Bench.** The table pattern is four lines, quiet, victim, aggressor, quiet. A line of 20 pi
sections is built from R = sheet / w, ground = c_self - c_couple and coupling = c_couple per metre.
On the model path (the default) c_self and c_couple come from the committed table, interpolated
bilinearly in (ln w, ln s) on ln c; a geometry outside the table's range fails and names it. On the
reference path (`--net field`) they come from a fresh four-line solve at the table level. Decks
come from the templates in decks/ with named placeholders: glitch.sp holds the quiet-low victim
with a rising aggressor, the quiet-high victim with a falling one, and the victim driver forced
off each rail in steps of 1 to 50 % of VDD; delay.sp holds the victim rising and falling with the
aggressor quiet, same direction and opposite direction, and the victim driver's current at its
starting rail and at half of VDD. Each deck is one transient, factored with KLU. udcap writes its
own .spiceinit in every run folder and writes the kit's model section as plain includes.

A gate case's decks hold both lines, `coupled_line_table` and `coupled_line_field`, as separate
instances with the same drivers, receivers and stimulus, and `udcap hand` prints the bound
figures, each non-negative:

| figure | definition | bound (specification) |
|---|---|---|
| `peak_diff_low_pct`, `peak_diff_high_pct` | abs(peak_table - peak_field), % of VDD | 2 % of VDD |
| `dd_bound_same_rise`, `dd_bound_opp_rise`, `dd_bound_same_fall`, `dd_bound_opp_fall` | abs(dd_table - dd_field) / max(5 % of abs(dd_field), 2 ps) | 1 |

A failed measure on either line is an error. `glitch` fails a gate case that lies within 1e-6 in
ln of a grid line of its table. The window, the hand estimates and the hand ratios come from the
field-built line only, so a wrong table-built line is simulated over the same time. The window is
sized before the decks are written: a short run (window.sp) drives each driver, rising and
falling, into the net's total capacitance through the line's total resistance, and the stop time
is the edge start plus 4 times the latest 90 % crossing after it. A run whose edges have not
settled is repeated at twice the stop, at most 12 times.

A run is built in `NAME.partial`, which holds an `owner` file with the process id and its start
time. When the run is whole the earlier run in `NAME` is moved to `NAME.previous`, the new run is
renamed to `NAME` and the earlier one is removed. A run that fails removes its staging folder,
leaves `NAME` as it was, says both, and quotes the failing lines of an ngspice log. A staging folder
whose owner no longer runs (an interrupted run) is removed at the next start, and one whose owner
still runs makes the new run fail. Unknown and unmapped cells fail before any field solve.

**Cells and gate cases.** benches/cells.toml maps each cell's input, output, sense and side
inputs; the port order is read from the kit's cell netlist. a21oi_1 is driven on A1 with A2 tied
high and B1 tied low, so Y = !A1; every port must be the input, the output, a power pin or a side
pin with a level. Every sky130A table has a gate case near minimum pitch, off every grid line and
training point, and met1 has a second one in the last cell of both axes. At each gate length the
larger glitch peak is at least 20 % of VDD at tt, so that a table 5 % off could move it past the
2 % of VDD bound. benches/cases.toml gives each case's peak and the reason for its length.

**SPEF.** Every run folder and every case folder of `--decks` holds bench.v, the four cells as
instances vd, ad, vr and ar with nets vin, ain, victim, aggressor, vout and aout (and side_high and
side_low for a21oi_1's tied inputs), and line.spef, an IEEE 1481-1998 file of the line in fF and
ohm with 7 significant digits. The SPEF has a *D_NET for every net of bench.v. The two lines carry
the pi sections, with the ground capacitance of every node and each coupling capacitor listed in
both nets. The other nets have no capacitance and a 0 ohm *RES from driver to each load, because
OpenSTA leaves four drivers unannotated when only the two lines are given. The model path writes
its line to line.spef and builds the deck's `coupled_line_table` from `spef::read` of that file, so
a fault in the writer or reader reaches the glitch and delay figures. The field-solved line is
built from the matrix directly. The reader parses with nom, scales by the header's units, resolves
*NAME_MAP, and fails with file and line on anything it does not understand, such as a coupling
capacitor listed in one net only, a total that is not the sum of its capacitors, or a node off the
line. The decks that `udcap glitch --decks build/decks` wrote after the change were byte-identical
to those written before it.

**OpenSTA.** sta/read_spef.tcl reads the corner's Liberty from the kit, the bench Verilog and the
SPEF, links module `bench`, and reports units, parasitic annotation and both nets with six digits of
fF, because the default report of two digits of a pF reads a 20.418 fF net as 0.02 pF. udcap runs
one `sta` process a run folder, on one thread, and keeps its output as sta.log. A reading fails on
any line that starts with Warning or Error, on an unannotated or partially unannotated driver, on a
missing section or end line, on a capacitance unit other than 1fF and on any line it cannot parse.
An extra pin that bench.v lacks gives Warning 1647 while the annotation report still reads 0 and 0,
so both rules are needed. spef_cap_ratio is OpenSTA's wire capacitance of the victim over
c_self x L, with c_self looked up afresh in the committed table at the geometry of net.toml.
OpenSTA's min and max must agree to 1e-6 of their value, and their mean is taken. The design target
holds the ratio to 1 within 0.1 %. `udcap glitch` fails a run outside it, and in CI signoff's spef
bench (`udcap sta --decks build/decks`) prints the ratio of each case, the corner's value farthest
from 1, for eight [[spec]] rows. signoff runs a command bench once for each corner, side by side,
so the bench gives each copy its own run folders under $SIGNOFF_DIR.

**Liberty.** `udcap lib` characterises sky130_fd_sc_hd__inv_2, buf_8, clkbuf_4, a21oi_1 and
nand2_1 at each corner of benches/cases.toml, which are the locked corners. nand2_1 is there so that
ABC has a two-input gate. Every run uses the netlist that `signoff extract` writes, the netlist
that signoff simulates too, with the kit's combined models, one ngspice thread a run and one run
folder a worker (see Liberty runs).
- The function of each output comes from a DC run of every input state. An output within 10 % of
  neither rail fails.
- Every input is an arc, under every side state that lets it move the output. The timing group
  without `when` carries the slowest state, and the others carry `when` and `sdf_cond`.
- Input ramps are straight, 0 to 100 % in the transition over 0.6. Delays run from 50 % to 50 % and
  transitions from 20 % to 80 %, as in the kit's Liberty.
- Each point of an arc is a pilot transient followed by two timing runs. The pilot finds each
  output edge's 20-80 % time and settling time. Each timing run then makes one input edge from the
  DC operating point before it, as signoff's arcs check does, and steps at the faster output slew
  over 20. Halving that step moved delays by at most 0.18 % (0.70 ps) on inv_2 and 0.09 % on buf_8
  (measured when both edges shared one run). An edge that follows the opposite one starts from other
  internal levels: a21oi_1 A1 rising at 10 ps and 0.5 fF reads 67.85 ps after a 0.148 ns hold
  against 74.56 ps from DC, and still 73.38 ps after 256 ns. report.md gives each arc's widest such
  spread at its smallest load, for information only. doc/internal-nodes.md holds the study.
- Tables start from 7 x 7 points, geometric inside the range of the kit's own index for the cell.
  Only the index is read from the kit, never a value. A line is added wherever a simulated midpoint
  of a cell or edge misses bilinear interpolation by more than half of max(5 %, 2 ps), up to 24
  lines a side. inv_2 needed 18 x 18 at ss.
- Pin capacitance is the charge of a ramped input over its swing, the largest over the side
  states. Leakage is taken per input state. Internal energy is the supply charge times VDD, less
  leakage over the window and less the load's C V^2 where the supply charges it.

**Liberty runs.** Every path and lock of `udcap lib` is keyed by kit and corner. Only a run of
the kit's whole cell list writes the library. A run with `--cell` writes one Liberty a cell, which
holds that cell alone, and never touches the library. The corner folder build/lib/KIT/CORNER
contains:

| path | written by |
|---|---|
| udcap_bench_KIT_CORNER.lib | the last run of the whole cell list |
| report.md | that run |
| runs/wN | that run's decks and ngspice logs, one folder a worker |
| cells/CELL.lib | the last `--cell` run that named CELL |
| cells/CELL.md | that run, for CELL alone |
| cells/CELL.runs/wN | that run's decks and logs for CELL, one folder a worker |

A `--cell` run characterises its cells one after another, so that each cell's logs have folders of
their own.

A run is staged whole in build/lib/KIT/CORNER.partial with the glitch run folder's owner marker
(process id and start time), and that folder is also the lock. A second run of the same kit and
corner fails and names the process of the first while the first is alive. `--all` takes the lock of
every corner before it simulates any. When its own files are written, a run copies in every entry of
the earlier corner folder that it did not write, taking cells/ entry by entry, and only then takes
the place of the earlier folder. The library therefore outlives `--cell` runs, and the files of a
cell outlive library runs and `--cell` runs of other cells. The entries are copied rather than
moved, so a run stopped at any point leaves the earlier folder whole.

The kit, the corners, the cells (each once, of the kit and of benches/cells.toml), `--jobs` (1 to
64) and every kit file and extracted netlist that the run reads are checked before any thread,
file or folder is made. A refused or failed run leaves the earlier library, cells/ files, reports
and logs as they were, byte for byte. An unknown kit (nokit) is refused with the same message as
`udcap stack` and `udcap fit` give, and ihp-sg13g2, whose bench cells are not built yet, says so.

report.md gives the command, the kit, the corner's process (the section of the kit's combined
models), VDD and temperature, the cells, the run folders and the time taken. A table follows with
one row a timing group: the cell, the output, the input, its side state, its `when` (none for the
slowest side state), its sense, the grid (transitions x loads), the rounds of arc decks and the
points simulated. Its last column, history spread, reads "not measured" until that figure is
built. Progress lines on stderr count the cells whose fact decks are done and the arc states done,
k of n.

**Timed path.** path.sp, beside each case's other decks, holds the path from the victim driver's
input through the driver, the table-built line that line.spef carried and the receiver to the
receiver's output, which drives a 10 fF capacitor (`path_load` in benches/cases.toml). The
aggressor's input is held low, and each input edge is its own scenario, with the bench's straight
50 ps ramp. The deck measures 50 % of the input to 50 % of the receiver's output (`path_rise`,
`path_fall`), and the driver's and the wire's parts. signoff runs it at every corner with the
extracted cells, and its post step, `udcap path`, runs sta/path.tcl: the corner's Liberty that
`udcap lib` wrote, bench.v and line.spef, the side inputs of a21oi_1 at their deck levels by
`set_case_analysis`, `set_input_transition` of 30 ps (the ramp's 20 to 80 % part, the Liberty's
slew thresholds with a derate of 1), `set_load` of 10 fF, and `report_checks -unconstrained` from
each input edge with six digits of ns. OpenSTA's default delay calculator (dmp_ceff_elmore) times
the wire. udcap reads the report whole. A line it does not know, a Warning, Error or Critical line,
a missing path ("No paths found."), a report cut short, a time unit other than 1ns, a first point
on the other edge or an arrival that is not the last point's time fails. The same session writes
the SDF (`write_sdf -digits 6`), and a second session, sta/sdf.tcl, reads it back with the same
design and constraints and no SPEF. That session must print no warning and give both arrivals
within 5 fs, and the SDF's INTERCONNECT of the victim net must equal the report's wire increment.
The error is |OpenSTA - ngspice| / ngspice, and 14 [[spec]] rows, timed_path_CASE_rise and _fall,
hold it within 10 % at three corners. The ss and ff Liberty that these rows use are the ones that
`udcap lib` writes and signoff's reference check does not sign, because they miss the kit's
tables; the rows hold them to ngspice only.

**Hand estimates** read net.toml (written from the field-solved matrix and the stack) and measures
of scenarios that hold no coupled line, so no hand figure reads a node of the built line. The
aggressor's ramp comes from a lumped scenario in the same deck: the aggressor cell drives a
capacitor of the net's total through the line's total resistance, and the ramp is taken through
the 20 and 80 % crossings at the capacitor. In the delay deck that capacitor carries the Miller
factors 0 and 2 (Ct - Cc beside a victim switching the same way, Ct + Cc beside one switching the
opposite way).

| figure | estimate |
|---|---|
| glitch peak | lumped charge sharing through the holding resistance plus half the wire, driven by the lumped ramp; the holding resistance is the driver's chord resistance at the peak's own excursion, solved by bisection over the forced steps |
| glitch width | the same lumped circuit, half-peak crossing on the ramp and decay after it |
| quiet delay | the mean of the driver's current at its starting rail and at half of VDD moves half the victim's charge, plus 0.38 R C of the line |
| delta delay | the coupling charge that the lumped ramp moves before the victim's own 50 % crossing, over the victim's half-swing charge, scales the hand quiet delay |

Each measured figure over its estimate must lie within 0.67 to 1.5, which excludes a factor of 2
and the wrong sign. signoff's rows hold the ratios of the two original met1 cases (minimum pitch
and the 1.3 x / 1.4 x gate case); the gate cases of the other layers print theirs as a report.
Two of those miss 0.75 to 1.34 and stand on signoff/pending with their values: the li1 case with
the a21oi_1 victim (quiet-low peak and width) and the met2 case with the clkbuf_4 aggressor
(dd_opp_fall at ff). A ratio is judged only above its floor (`benches/cases.toml` [bench]): peak
ratios above 1 % of VDD, width ratios above a 5 % peak, delay and delta-delay ratios above 1 ps. A
ratio under its floor is written down in report.md and results.csv as not judged and printed to
signoff as no figure, so a spec row on it fails. A non-finite figure is an error.

The history of the window and the estimates, as git shows it: the estimates came first (commit
c1d6372), the delta-delay estimate was replaced once by the charge-based crossing (0c2b5a2), and
the window 0.67 to 1.5 entered with the signoff rows and the drive-current delay estimate
(2d876e7). The history does not record the comparisons behind those changes. After the first
review four more estimates were changed after a comparison with ngspice, each for a physical
reason: the quiet-high width ratio ran 1.37 to 1.41 because the pmos was taken at 10 uA (2.1 kohm
on the gate case) where its chord resistance near the glitch is about 3.3 kohm, so the holding
resistance is now taken at the glitch's own excursion; the ramp runs 20 to 80 % (the kit's
Liberty slew points) because the quiet-low width ratio fell to 0.70 to 0.74 at ff with 10 to 90 %;
the quiet delay takes the mean of two drive currents because the full-swing current alone left
dd_same_rise at 1.35 to 1.38; and the Miller factors of the lumped aggressor came in because
dd_opp_fall reached 0.69 to 0.74 at ff without them.

## Figures

Closed-form cases, `udcap closed-form`: parallel plate 0.0023 %, two dielectrics in series
0.0053 %, vertical plates 0.011 %, vertical plates across two dielectrics 0.016 %; worst 0.016 %
against the specification's 1 %.

Four-line met1 at minimum pitch, `udcap solve --kit sky130A --layer met1 --lines 4 --width 0.14
--space 0.14`: c_self 2.885e-10 F/m, c_couple 1.285e-10 F/m, 5,782 nodes, 684 to 724 sweeps a
row. Levels 0, 1 and 2 give c_self 2.8853, 2.8649, 2.8576e-10 F/m and c_couple 1.2851, 1.2752,
1.2716e-10 F/m (`solve::tests::met1_converges_monotonically_over_three_levels`). Doubling the walls
moves them 0.011 % and 0.024 %.

Stack checks, `udcap stack --kit sky130A`: the overlap of every adjacent pair agrees with Magic's
`defaultoverlap` to 2e-14 % (the bands are derived from those lines, and the check sums them the
way the solver sees them); the plates read +0.00 % (li1), +1.10 % (met1), +2.41 % (met2),
+4.52 % (met3), +3.25 % (met4) and +2.64 % (met5) against `defaultareacap`. Halving the band that
fills met1's own level moves the met2-over-met1 overlap by -50 % (`kit::tests::sky130a_halved_permittivity_of_a_level_fails_the_overlap_check`).

Refinement, `taskset -c 0 env RAYON_NUM_THREADS=1 udcap refine --kit sky130A` (doc/refinement.md):
the table level lies within 0.093 % of the Richardson value on every layer and geometry, worst
c_self -0.043 % and worst c_couple -0.093 % (both li1). One table-level solve takes 0.15 to 1.31 s
on one core, median 0.28 s.

Tables, `taskset -c 5 udcap fit --kit sky130A --layer L --jobs 1` for each layer (24 training
solves each), and `taskset -c 2,3 udcap heldout --kit sky130A --jobs 2` on the committed tables
(16 solves a layer, seed 1 of the nested scramble, 21 s):

| layer | range width x space (um) | nodes | size | fit, one core | held-out worst c_self | held-out worst c_couple |
|---|---|---|---|---|---|---|
| li1 | 0.17-0.68 x 0.17-1.36 | 21 x 12 | 12.7 KB | 23.7 s | 0.32 % | 0.34 % |
| met1 | 0.14-0.56 x 0.14-1.12 | 11 x 10 | 8.7 KB | 6.4 s | 0.44 % | 0.17 % |
| met2 | 0.14-0.56 x 0.14-1.12 | 10 x 11 | 8.7 KB | 7.6 s | 0.39 % | 0.16 % |
| met3 | 0.3-1.2 x 0.3-2.4 | 13 x 12 | 10.0 KB | 8.1 s | 0.33 % | 0.19 % |
| met4 | 0.3-1.2 x 0.3-2.4 | 10 x 11 | 8.7 KB | 8.7 s | 0.43 % | 0.15 % |
| met5 | 1.6-6.4 x 1.6-12.8 | 23 x 14 | 14.6 KB | 20.7 s | 0.29 % | 0.44 % |

Every held-out worst lies under the 2 % design target and the specification's 5 %. The same fits
with `--all --jobs 2` on two cores took 31 s and gave the same bytes; scripts/plots.py draws the
histograms, the samples over the (w, s) plane and the refinement study under build/plots/.

ihp-sg13g2 stack checks, `udcap stack --kit ihp-sg13g2`: the ITF's RPSQ equals Magic's nominal
`resist` on all seven metals (0.00 %, limit 2 %). The series plate from the top of Trench reads
-0.18 % (Metal2), -0.12 % (Metal3), -0.08 % (Metal4) and -0.06 % (Metal5) against
`defaultareacap` (limit 1 %). Metal1 reads -4.04 %, TopMetal1 -0.06 % and TopMetal2 -0.02 %, all
reported. From the bottom of Trench the held plates would read -8.64 to -3.57 %
(`kit::tests::ihp_ground_at_the_bottom_of_trench_misses_the_plate_check`). The ITF's RPSQ lies
14.3 to 24.1 % below the LEF's RPERSQ, and the resistance per um of minimum-width wire lies 30 to
92 % below OpenROAD's, both reported.

The specification's ihp-sg13g2 command, `udcap solve --kit ihp-sg13g2 --layer Metal3 --lines 3
--width 0.5 --space 0.5`, gives a symmetric 3 x 3 matrix with c11 = 1.70851e-10 F/m and
c12 = -7.37068e-11 F/m for the middle line, and c02 = -1.06576e-11 F/m between the outer two. The
same pattern with a fourth line raises the middle line's total to 1.71368e-10 F/m, by less than
its new coupling of 7.99e-12 F/m to the added line, and lowers its couplings to its neighbours
(`solve_cmd::tests::ihp_metal3_with_a_fourth_line_moves_the_victim_as_the_line_explains`).

ihp-sg13g2 refinement, `taskset -c 4 env RAYON_NUM_THREADS=1 udcap refine --kit ihp-sg13g2`
(doc/refinement.md): the table level lies within 0.075 % of the Richardson value on every layer
and geometry (worst TopMetal2 c_couple +0.075 %). One table-level solve takes 0.29 to 1.87 s on
one core, median 0.93 s. The study took 389 s.

ihp-sg13g2 tables, `taskset -c 7 udcap fit --kit ihp-sg13g2 --all --jobs 1` (24 training solves a
layer, 167 s in all), and `taskset -c 5,6 udcap heldout --kit ihp-sg13g2 --jobs 2` on the
committed tables (16 solves a layer, seed 1, 55 s):

| layer | range width x space (um) | nodes | size | fit, one core | held-out worst c_self | held-out worst c_couple |
|---|---|---|---|---|---|---|
| Metal1 | 0.16-0.64 x 0.18-1.44 | 18 x 13 | 11.0 KB | 24.5 s | 0.40 % | 0.24 % |
| Metal2 | 0.2-0.8 x 0.21-1.68 | 13 x 12 | 8.7 KB | 21.8 s | 0.38 % | 0.34 % |
| Metal3 | 0.2-0.8 x 0.21-1.68 | 21 x 13 | 12.0 KB | 24.3 s | 0.21 % | 0.12 % |
| Metal4 | 0.2-0.8 x 0.21-1.68 | 21 x 13 | 12.1 KB | 24.4 s | 0.28 % | 0.08 % |
| Metal5 | 0.2-0.8 x 0.21-1.68 | 19 x 12 | 10.8 KB | 24.9 s | 0.26 % | 0.10 % |
| TopMetal1 | 1.64-6.56 x 1.64-13.12 | 19 x 11 | 10.3 KB | 23.9 s | 0.27 % | 0.70 % |
| TopMetal2 | 2-8 x 2-16 | 21 x 14 | 12.5 KB | 18.6 s | 0.53 % | 0.44 % |

Every held-out worst lies under the 2 % design target and the specification's 5 %. The same fits
with `--all --jobs 2` took 86 s and gave the same bytes. signoff/ihp-sg13g2.toml holds the 14
held-out rows and the two stack rows, and scripts/plots.py draws this kit's histograms beside
sky130A's.

Glitch cases, `udcap glitch --case NAME --corner C` with the kit's plain cell netlists, the line
solved at the table level. The gate
case is met1 at 1.3 x the minimum width and 1.4 x the minimum spacing (0.182 um, 0.196 um), the
minimum-pitch case 0.14 um and 0.14 um, both 500 um long. Measured figures, tt / ss / ff:

| figure | gate case | minimum pitch |
|---|---|---|
| glitch peak, quiet low (% of VDD) | 14.62 / 15.87 / 12.34 | 15.86 / 17.05 / 13.63 |
| glitch peak, quiet high (% of VDD) | -31.18 / -30.52 / -32.19 | -32.61 / -32.02 / -33.53 |
| glitch width, quiet low (ps) | 300.3 / 425.8 / 253.4 | 372.0 / 524.6 / 314.4 |
| glitch width, quiet high (ps) | 359.1 / 491.7 / 306.4 | 452.2 / 614.6 / 388.7 |
| quiet delay, victim rising (ps) | 467.3 / 635.4 / 421.2 | 570.0 / 775.2 / 513.6 |
| quiet delay, victim falling (ps) | 211.0 / 312.2 / 153.6 | 257.3 / 380.7 / 187.7 |
| dd_same, rising (ps) | -268.3 / -364.8 / -245.1 | -341.3 / -465.6 / -310.6 |
| dd_opp, rising (ps) | 337.2 / 471.7 / 296.2 | 430.3 / 601.8 / 378.1 |
| dd_same, falling (ps) | -81.4 / -126.9 / -52.5 | -113.2 / -174.8 / -75.0 |
| dd_opp, falling (ps) | 138.2 / 219.6 / 81.3 | 179.9 / 283.5 / 109.4 |

Measured over hand estimate, same runs, tt / ss / ff:

| ratio | gate case | minimum pitch |
|---|---|---|
| peak, quiet low | 0.966 / 0.908 / 1.027 | 1.007 / 0.935 / 1.075 |
| peak, quiet high | 0.885 / 0.867 / 0.898 | 0.907 / 0.884 / 0.923 |
| width, quiet low | 0.933 / 0.994 / 0.883 | 0.889 / 0.958 / 0.837 |
| width, quiet high | 0.971 / 0.993 / 0.927 | 0.943 / 0.968 / 0.901 |
| quiet delay, rise | 1.057 / 1.047 / 1.061 | 1.031 / 1.025 / 1.034 |
| quiet delay, fall | 1.051 / 1.049 / 1.050 | 1.014 / 1.018 / 1.006 |
| dd_same, rise | 0.966 / 0.959 / 0.964 | 0.946 / 0.940 / 0.945 |
| dd_opp, rise | 0.887 / 0.905 / 0.868 | 0.875 / 0.894 / 0.855 |
| dd_same, fall | 1.029 / 1.024 / 1.034 | 0.973 / 0.975 / 0.964 |
| dd_opp, fall | 1.081 / 0.976 / 1.156 | 1.030 / 0.920 / 1.119 |

Every ratio lies within 0.75 to 1.34, where the window of 0.67 to 1.5 still catches a factor of 2
either way. signoff runs the same decks with the cells extracted from the kit's layouts; in
`signoff run signoff/sky130A.toml` on the commit that brought these estimates every row lay within
0.846 to 1.164, and its figures are in build/signoff/sky130A/report.json after each run.

Model path against reference path, `udcap glitch --case NAME --corner C` on every gate case with
the kit's plain cells, tt / ss / ff. The larger peak is that of the field-built line; the peak
differences are quiet low, quiet high; the delta-delay column is the worst of the four bound
figures:

| gate case | larger peak (% of VDD) | peak difference (% of VDD) | worst dd bound figure |
|---|---|---|---|
| met1 1.3 x / 1.4 x, 500 um | 31.18 / 30.52 / 32.19 | 0.028, 0.061 / 0.032, 0.057 / 0.022, 0.061 | 0.070 / 0.068 / 0.076 |
| met1 last cell, 1 mm | 20.10 / 19.54 / 20.85 | 0.032, 0.071 / 0.035, 0.070 / 0.027, 0.075 | 0.036 / 0.032 / 0.042 |
| li1, a21oi_1 victim, 150 um | 20.28 / 21.33 / 19.71 | 0.012, 0.017 / 0.013, 0.017 / 0.012, 0.016 | 0.024 / 0.021 / 0.022 |
| met2, clkbuf_4 aggressor, 500 um | 24.03 / 21.54 / 26.42 | 0.006, 0.015 / 0.006, 0.013 / 0.005, 0.016 | 0.039 / 0.041 / 0.040 |
| met3, 500 um | 32.95 / 31.98 / 34.36 | 0.013, 0.026 / 0.013, 0.029 / 0.010, 0.029 | 0.038 / 0.037 / 0.041 |
| met4, 500 um | 33.50 / 32.51 / 34.93 | 0.010, 0.022 / 0.010, 0.019 / 0.007, 0.020 | 0.037 / 0.036 / 0.040 |
| met5, 1 mm | 26.88 / 25.99 / 28.08 | 0.029, 0.066 / 0.032, 0.063 / 0.022, 0.066 | 0.050 / 0.048 / 0.055 |

The bounds are 2 % of VDD and 1, so the worst case uses 3.8 % of the peak bound and 7.6 % of the
delta-delay bound. The met1 last-cell case peaks at 19.54 % of VDD at ss, just under 20 %; the
rule is read at tt. signoff holds the same figures with extracted cells at every corner.

Faults, from the last whole `signoff run signoff/sky130A.toml` (extracted cells; the CI run named
under Budgets, and for the two SPEF faults a `signoff run signoff/sky130A.toml --only faults` on
the same design). Each is a patch in tests/faults/ that signoff applies to a copy:

| fault | row | clean | faulted | bound |
|---|---|---|---|---|
| coupling lumped to ground (`coupling_to_ground`) | `udcap glitch --decks build/decks --case` of the met1 gate case | decks written | refused: "line.spef:38: a second ground capacitor on vd:Y" | must refuse |
| coupling lumped to ground on the reference line only (`coupling_to_ground_field`) | `model_met1_peak_diff_low` | 0.020 to 0.028 % of VDD | 14.66 % of VDD at tt with plain cells (`udcap hand` on the faulted gate deck) | 2 % of VDD |
| aggressor edge swapped (`aggressor_edge_swapped`) | `gate_dd_ratio_opp_rise` | 0.87 to 0.91 | -0.684 to -0.711 | 0.67 to 1.5 |
| permittivity of the met1-met2 band halved (`permittivity_halved`) | `model_met1_peak_diff_high` | 0.054 to 0.059 % of VDD | 3.66 to 3.80 % of VDD | 2 % of VDD |
| the same patch (`permittivity_halved_stack`) | `stack_overlap_worst` | 2e-14 % | 50 % | 0.5 % |
| SPEF capacitance written 1000 times too large (`spef_cap_x1000`) | `model_met1_peak_diff_low` | 0.020 to 0.028 % of VDD | 11.41 to 15.00 % of VDD | 2 % of VDD |
| the same patch (`spef_cap_x1000_ratio`) | `gate_spef_cap_ratio` | 1.000000 at every corner | 1000.0 | 0.999 to 1.001 |

Before the SPEF step the coupling-to-ground fault reached the decks and `gate_peak_ratio_low`
caught it (0.90 to 1.02 clean, no value when faulted). The specification asks that this fault push
glitch or delta delay past its bound, so a second patch lumps the coupling into ground on the
reference line only, which the SPEF does not carry. There the field-built line's quiet-low peak
falls to 1e-8 % of VDD while the table-built line keeps 14.66 %. The patch ties the coupling capacitors of
both lines to ground, so the table-built line now reaches the SPEF reader with two ground
capacitors a node and no coupling, and the reader refuses it while the decks are written. The
SPEF fault's glitch deck runs over the window of the field-built line and finishes. Run by
ngspice with the kit's plain cells at tt, the faulted deck gave a quiet-low peak of 0.52 % of VDD
on the table-built line against 14.69 % on the field-built one. The clean peak difference sits 1.97
points under the 2 % bound and the faulted one 9.4 to 13.0 points over it. The ratio row's clean
figure is 1 to the 7 digits printed, 0.1 % inside either bound, and the faulted one is 1000.

The halved band fills met1's own level, so the fresh solve of the met1 gate case loses 39 % of
c_self and 42 % of c_couple while the committed table keeps its values. The peak moves less than
the capacitances because their ratio barely changes: the clean figure sits 1.94 points under the
bound and the faulted one 1.66 to 1.80 points over it. The stack row catches the same patch even
when the tables are fitted with it present.

Other lengths, same cells and met1 gate geometry at tt (`udcap glitch --victim
sky130_fd_sc_hd__inv_2 --aggressor sky130_fd_sc_hd__buf_8 --len L`): every length from 1 um to
10 mm runs. The estimates are built for the gate lengths and drift outside them. At 1 um every
ratio is under its floor and not judged. At 10 um to 100 um the peak ratios read 0.57 to 0.79
and the width and delay ratios up to 5.2 to 6.7 (10 um), because the estimates leave out the
cells' own capacitance and delay. At 1 mm all ten ratios lie within 0.805 to 1.109. At 10 mm the
peak ratios read 2.0 and 1.7 and the widths 0.43 and 0.49, because a lumped victim no longer
stands for the distributed line. No gate case sits at those lengths; signoff/pending lists the
weakness as `udcap:hand:length-range`.

Liberty, `udcap lib --kit sky130A --corner C --jobs 2` with one edge from DC (ss and ff at commit
630bafe, tt at ffe7249, which differ only in the writer's new lines) and
`signoff run` on a scratch copy of signoff/sky130A.toml that gives all three corners their lib,
`--only reference,arcs`; logic and liberty were run on tt only, with the committed sample. The
signed median is taken over signoff's models/reference.CORNER.csv, furthest cell as signoff names
it:

| corner | arcs: worst against ngspice | kit median (limit 10 %) | signed median, furthest cell |
|---|---|---|---|
| tt | 0.38 of the bound, clkbuf_4 A rise delay between points, 155.0 against 158.0 ps | 6.56 %, 5572 entries | +2.8 %, buf_8 8.9 % |
| ss | 0.35 of the bound, a21oi_1 A1 fall delay between points, 172.4 against 175.5 ps | 13.00 %, 6900 entries (missed) | -8.9 %, buf_8 22.6 % |
| ff | 0.26 of the bound, clkbuf_4 A fall slew between points, 32.45 against 32.96 ps | 16.18 %, 7380 entries (missed) | +14.1 %, nand2_1 20.6 % |

The bound of an arc is max(5 %, 2 ps) of ngspice. Before one edge from DC the same checks read
0.72, 0.75 and 0.46 of the bound and medians of 6.52, 13.02 and 16.10 %. Our tables follow ngspice
on the extracted cells at every corner, and our tt sits near the kit. At ss our cells are faster
than the kit's tables and at ff slower. doc/sky130-corners.md traces this to the device models:
the kit's ss and ff tables follow the corner spread of its original micro-binned models, not that
of the combined models which signoff and udcap use. The ss and ff libraries are left out, and
signoff/pending lists them with these figures. Capacitance, leakage and energy lay within
signoff's factor of 1.35. At tt, for example, inv_2's A reads 4.697 fF against 4.698 to 4.700 fF
of charge over swing in ngspice.

Timed paths, the path benches of signoff/sky130A.toml run by `signoff run` on a scratch copy that
holds only them and their rows, with the Liberty of each corner from `udcap lib --kit sky130A
--corner C --jobs 2` (tt equal to the committed sample byte for byte), before commit. Every SDF
read back with no warning and the same arrivals. The worst error is 4.11 % (li1, input rise, ss):

| case | corner | input rise: OpenSTA / ngspice (ps), error | input fall: OpenSTA / ngspice (ps), error |
|---|---|---|---|
| sky130A-inv2-buf8-met1-w1p3-s1p4 | tt | 385.16 / 383.45, 0.45 % | 584.08 / 579.68, 0.76 % |
| sky130A-inv2-buf8-met1-w1p3-s1p4 | ss | 584.56 / 586.55, 0.34 % | 871.00 / 863.13, 0.91 % |
| sky130A-inv2-buf8-met1-w1p3-s1p4 | ff | 277.81 / 275.39, 0.88 % | 470.99 / 469.12, 0.40 % |
| sky130A-inv2-buf8-met1-w3p8-s7 | tt | 389.98 / 390.47, 0.12 % | 594.10 / 592.34, 0.30 % |
| sky130A-inv2-buf8-met1-w3p8-s7 | ss | 593.32 / 598.47, 0.86 % | 887.45 / 883.36, 0.46 % |
| sky130A-inv2-buf8-met1-w3p8-s7 | ff | 280.18 / 279.67, 0.18 % | 478.65 / 478.93, 0.06 % |
| sky130A-a21oi1-buf8-li1-w1p04-s1p14 | tt | 563.21 / 580.20, 2.93 % | 720.16 / 714.63, 0.77 % |
| sky130A-a21oi1-buf8-li1-w1p04-s1p14 | ss | 810.80 / 845.52, 4.11 % | 1080.06 / 1073.20, 0.64 % |
| sky130A-a21oi1-buf8-li1-w1p04-s1p14 | ff | 449.33 / 455.27, 1.30 % | 544.14 / 546.33, 0.40 % |
| sky130A-inv2-clkbuf4-met2-w1p09-s1p14 | tt | 420.21 / 408.45, 2.88 % | 637.90 / 624.06, 2.22 % |
| sky130A-inv2-clkbuf4-met2-w1p09-s1p14 | ss | 637.86 / 623.70, 2.27 % | 952.04 / 926.87, 2.72 % |
| sky130A-inv2-clkbuf4-met2-w1p09-s1p14 | ff | 302.97 / 293.32, 3.29 % | 515.63 / 507.26, 1.65 % |
| sky130A-inv2-buf8-met3-w1p04-s1p14 | tt | 401.64 / 399.68, 0.49 % | 615.25 / 612.54, 0.44 % |
| sky130A-inv2-buf8-met3-w1p04-s1p14 | ss | 615.02 / 615.45, 0.07 % | 923.08 / 916.00, 0.77 % |
| sky130A-inv2-buf8-met3-w1p04-s1p14 | ff | 286.62 / 284.58, 0.72 % | 495.21 / 494.91, 0.06 % |
| sky130A-inv2-buf8-met4-w1p09-s1p14 | tt | 409.57 / 407.43, 0.53 % | 628.24 / 625.49, 0.44 % |
| sky130A-inv2-buf8-met4-w1p09-s1p14 | ss | 627.40 / 627.57, 0.03 % | 942.80 / 935.54, 0.78 % |
| sky130A-inv2-buf8-met4-w1p09-s1p14 | ff | 292.03 / 289.89, 0.74 % | 505.94 / 505.50, 0.09 % |
| sky130A-inv2-buf8-met5-w1p07-s1p14 | tt | 435.27 / 434.26, 0.23 % | 671.44 / 670.35, 0.16 % |
| sky130A-inv2-buf8-met5-w1p07-s1p14 | ss | 668.42 / 670.13, 0.25 % | 1009.20 / 1004.10, 0.51 % |
| sky130A-inv2-buf8-met5-w1p07-s1p14 | ff | 309.11 / 307.93, 0.38 % | 540.71 / 541.83, 0.21 % |

On the inv_2 cases OpenSTA reads 0.1 to 0.9 % slow, except met2, whose clkbuf_4 aggressor adds
2 to 3 %. A first run with the kit's schematic cells in place of the extracted ones read ngspice
2 to 3 % faster on every case, so the deck must be run with the netlists that the Liberty was
characterised on, as signoff does.

Hand checks, `cargo test --release --locked --test timed_path`, on the li1 case with the committed
tt sample:
- The path against a hand sum: the Liberty's a21oi_1 delay into the whole net and the receiver's
  pin, the line's Elmore delay R (C/2 + C_pin) from net.toml, and the receiver's delay into 10 fF at
  the driver's slew widened by ln 4 Elmore delays. Input rise: 625.44 ps (162.46 + 139.31 + 323.67)
  against OpenSTA's 563.21 ps. Input fall: 793.99 ps (428.72 + 139.31 + 225.96) against 720.16 ps.
  The sum lies 0.447 and 0.530 of the Elmore delay above OpenSTA's path, because OpenSTA takes the
  driver into the net's effective capacitance, which is smaller than the whole. The window, 0.1 to
  0.75 of the Elmore delay, was set after this run; a doubled or halved wire in either figure falls
  outside it.
- The SDF's INTERCONNECT of the victim net, 126.404 ps (load pin falling) and 131.502 ps (rising),
  against the closed-form Elmore delay R (C/2 + C_pin) of 139.27 and 139.31 ps: 0.908 and 0.944 of
  it, inside ln 2 to 1, where a single pole of that time constant driven by a ramp must lie. udcap's
  Elmore delay from the SPEF's 20 segments equals the closed form.
- The victim's resistors in line.spef doubled: OpenSTA's wire delay goes from 126.40 to 237.45 ps
  (1.88 times) and from 131.50 to 257.19 ps (1.96 times), and udcap's Elmore delay doubles.

Yosys mapping, `cargo test --release --locked --test yosys_map` (and `-- --ignored` on the
libraries just built, tt, ss and ff): tests/cases/map/compare4.v, a 4-bit comparator with
equality, both orders and the parity of its inputs, is synthesised with `synth -noabc` and
`abc -liberty` on each corner's Liberty. On each of the three it maps onto 49 nand2_1, 13 inv_2 and
9 a21oi_1, and `stat -liberty` gives 277.7664 um², the sum of the cells' Liberty areas. The mapped netlist, read with the kit's functional Verilog models of the
cells, is proved equal to the RTL by `miter -equiv` and `sat -prove-asserts` (no model found). The
proof fails with a21oi_1's A1 and B1 swapped and with nand2_1 replaced by nor2_1. Without nand2_1
ABC stops with status 6. ABC's default script runs with `scorr` left out, because on a design
without latches it prints a warning that the test would count.

Use in OpenSTA, `cargo test --release --locked --test liberty_use` on the committed tt sample, or
on the library that `UDCAP_USE_LIBERTY` names. The power templates run over
input_transition_time, because OpenSTA 3.1.0 stops `report_power` with Critical 226 on a power
table over input_net_transition. With two inv_2 in series, a 100 ps input on a 10 ns clock and a
10 fF load, `report_power` gives a total of 3.28e-7 W with no warning. Every input pin carries a
max_transition, the last transition index that all of its tables reach. Every output carries a
max_capacitance, the last load index of its tables, and a max_transition, the slowest edge of its
own transition tables, because OpenSTA would otherwise hold it to default_max_transition. That
default is the smallest input max_transition. In the tt sample:

| cell | input max_transition (ns) | output max_transition (ns) | max_capacitance (pF) |
|---|---|---|---|
| inv_2 | 1.5 | 1.7525 | 0.3314 |
| buf_8 | 5.0 | 6.5690 | 5.0 |
| clkbuf_4 | 1.5 | 1.3707 | 0.5173 |
| a21oi_1 | 1.5 | 1.6108 | 0.07417 |
| nand2_1 | 1.5 | 1.7786 | 0.1666 |

One instance of every cell, each input driven 0.1 % past its max_transition and each output
loaded past its max_capacitance by 0.1 % or 2 fF, whichever is larger, has every pin flagged by
`report_check_types -max_slew -max_capacitance -violators`. At 0.1 % inside both limits nothing is
flagged. The 2 fF step is needed because OpenSTA takes a capacitance slack under 1 fF as zero
(0.9 fF past inv_2's limit was not flagged, 1.1 fF was). inv_2's internal energy at 100 ps and
10 fF from the characterisation deck is held within 5 % of a separate ngspice deck
(tests/cases/liberty_use/energy.sp): 11.648 against 11.656 fJ rising and -2.917 against -2.916 fJ
falling. The two edges differ in sign, so a swap or a factor of 2 would miss by far.

## Budgets

| item | design target | measured | command |
|---|---|---|---|
| four-line met1 minimum-pitch solve, level 0, one core | 1 s | 0.21 s | `taskset -c 0 env RAYON_NUM_THREADS=1 udcap solve --kit sky130A --layer met1 --lines 4 --width 0.14 --space 0.14` |
| one table-level solve, one core | 2 s | 0.15 to 1.31 s | `taskset -c 0 env RAYON_NUM_THREADS=1 udcap refine --kit sky130A` |
| sky130A fit and held-out solves, 2 cores | 5 min | 31 s fit, 16 s held-out | `taskset -c 0,1 udcap fit --kit sky130A --all --jobs 2`, then `udcap heldout --kit sky130A --jobs 2` |
| ihp-sg13g2 fit and held-out solves, 2 cores | 5 min | 86 s fit, 55 s held-out | `taskset -c 5,6 udcap fit --kit ihp-sg13g2 --all --jobs 2`, then `udcap heldout --kit ihp-sg13g2 --jobs 2` |
| one gate case at one corner, both decks and both lines, one core | 10 s | 11.9 to 12.1 s (missed: field solve 0.17 s, window run 0.94 s, glitch deck 2.70 s, delay deck 7.74 s, which holds 12 line scenarios with 720 transistors) | `taskset -c 6 env RAYON_NUM_THREADS=1 udcap glitch --case sky130A-inv2-buf8-met1-w1p3-s1p4 --corner tt` |
| `udcap lib`, one corner of five cells, 2 workers | 3 min on one core | tt 204 s, ss 305 s, ff 481 s (missed; the grids grow to 18 x 16 on buf_8 at ff) | `udcap lib --kit sky130A --all --jobs 2` in the CI run below |
| CI on 2 cores | 55 min with both kits (specification: 60) | 39 min 16 s | `taskset -c 6,7 env HOME= bash .ci/run` on a clean clone of commit 7128d48 |

That CI run ended SIGNOFF PASS on both configurations, with 644 tests passed before it. .ci/run
stamps each phase:

| phase | seconds |
|---|---|
| release build | 133 |
| tests, with their build and the extraction of the five cells | 277 |
| fits of both kits, the sky130A refinement study, the decks | 314 |
| `udcap lib` of tt, ss and ff, the Liberty-use tests and three mappings | 995 |
| the fault profile's dependencies | 61 |
| signoff sky130A (spec rows 274, faults 136) | 412 |
| signoff ihp-sg13g2 (stack and held-out rows) | 138 |
| plots | 25 |

The faults took 494 s at commit f0fff62 and 136 s here, because each fault now builds its binary
under the fault profile (about 25 s a build against about 90 s). The ss and ff libraries, which
only the timed paths and the mappings at those corners use, took 786 s of the Liberty phase (ss 305 s,
ff 481 s, tt 204 s).
A local run of the faults shared two other cores for the first four minutes; the machine was
otherwise idle.

The ihp-sg13g2 glitch bench, its faults and its Liberty are not built yet. With today's costs
measured on sky130A they would add, roughly: 300 s of spec rows at three corners, 250 s for a tt
library of three cells (the five-cell sky130A one took 204 to 250 s, and ihp decks run no slower), 150 s
for four faults, 60 s for the decks and 40 s for timed paths at tt, about 800 s in all. That
projects CI to about 3150 s (53 minutes), inside the design target of 55. If it does not fit, the
first to give are the sky130A ss and ff libraries, which are left out of the release anyway: they
could cover only the four cells of the timed paths (nand2_1 serves the mappings alone), or the ss
and ff timed paths and mappings could move to a second, nightly configuration, which the
specification does not provide for. The refinement study (about 160 s) could run only when the
solver changes.

## Notes

- Crates: clap, nalgebra, nom and rayon as the specification names them; serde and toml read the
  project's own TOML files (kits, cases, net records).
- Yosys reads every written Liberty in signoff's liberty check, and tests/yosys_map.rs maps a
  design onto it (see Figures).
- Plots: scripts/plots.py (matplotlib from the CSVs under build/) writes PNGs to build/plots/; none
  is committed. It needs samples.csv and heldout.csv of every layer that has a folder under
  build/fit, so run `udcap fit` and then `udcap heldout` for the kit first; a missing file fails and
  names the command that writes it.
- Design review: doc/design_review.rst.
