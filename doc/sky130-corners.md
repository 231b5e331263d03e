# sky130A ss and ff corners

Our ss and ff libraries miss the kit's Liberty tables, while our tt library sits near them and every
corner follows ngspice. This note traces the miss to the device models. The kit ships two model
sets for the same devices: the original micro-binned models (libs.tech/ngspice/sky130.lib.spice)
and the combined models (libs.tech/combined/sky130.lib.spice), which udcap and signoff both use. The
kit's ss and ff tables follow the corner spread of the original set. The combined set spreads its
corners differently, so a library characterised with it cannot land on the kit's ss and ff tables
however closely it follows ngspice.

We show this on sky130_fd_sc_hd__inv_2 in two ways. The cell is characterised with both model sets
at tt, ss and ff and compared with the kit's tables by signoff. Each corner is then set against the
same model set's own tt, so that the tt offset of each set drops out. Separately, the saturation
current of the cell's two transistors is taken from an operating point at each corner.

## Method

`scripts/sky130_corners/run.sh OUTDIR` runs the whole study into a new folder and prints every
figure below. It builds udcap, then `scripts/sky130_corners/study.py run OUTDIR` does the
following:

- It makes one scratch project root per model set (OUTDIR/combined, OUTDIR/original). Each holds
  links to the project's benches/, decks/, tables/ and build/extracted/, and its own
  kits/sky130A.toml, a copy of the project's file whose `spice_models` names that set's model file.
  The combined root's file differs from the project's only in that the path is written out.
- In each root it runs `udcap lib --kit sky130A --corner C --cell sky130_fd_sc_hd__inv_2 --jobs 2`
  for tt, ss and ff, from the root itself with `UDCAP_ROOT` set to it, and takes the Liberty path
  that udcap prints on stdout. udcap reads the corner's section of the named file, so the original
  set runs through the same decks with its own tt, ss or ff section.
- In each root it writes corners.toml, a signoff configuration of kind models with inv_2, the
  extracted netlist (`parasitics = "c"`) and the three libraries, and runs `signoff run corners.toml
  --only reference`. It reads the median from signoff's report.json and the entries from
  models/reference.CORNER.csv. The signed median of each table kind is taken over (own_ps -
  kit_ps) / |kit_ps| of that file. The unsigned median of the same entries must agree with
  signoff's own figure within 0.01 points, or the study stops.
- It renders decks/idsat.sp for each model set and corner and runs it in ngspice, two at a time,
  each in its own folder.

A corner's shift from tt is (1 + s_C) / (1 + s_tt) - 1, where s is the signed median of one table
kind with one model set. It is our delay over the kit's at that corner, divided by the same ratio
at tt. It is zero when our corner spread equals the kit's.

The Idsat deck applies |Vgs| = |Vds| = VDD to one finger of each transistor, with the model, W and
L read from the extracted netlist (two sky130_fd_pr__nfet_01v8 fingers of W 0.65 um, L 0.15 um,
and two sky130_fd_pr__pfet_01v8_hvt fingers of W 1 um, L 0.15 um). The body is tied to the source.
VDD and temperature come from benches/cases.toml (tt 1.80 V 25 C, ss 1.60 V 100 C, ff 1.95 V
-40 C). In the same run the whole inv_2 is held with its output at the rail that its input drives
it away from, so that both fingers of one polarity conduct at the same bias. That current must be twice the single
finger's within 1 %, or the study stops. The ratio read 1.0000 at every corner with both sets.

## Results

Every figure comes from one run at commit 8de43ae, where each point of a table is one input edge
from DC, which took 424 s on the shared machine:

    scripts/sky130_corners/run.sh build/corners-study

Two earlier runs at commits 93a8905 and f0e4894, before that change, gave the same figures, since
inv_2 has no internal node that the edge before the measured one could leave off its DC level.
`udcap lib` took 29, 50 and 42 s at tt, ss and ff with the combined models and 77, 72 and 86 s
with the original ones.

Liberty of inv_2 against the kit's tables (`signoff run corners.toml --only reference`, limit
10 %). Signed medians are positive where our value is larger, that is, slower:

| models | corner | median | entries | signoff | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|---|---|---|
| combined | tt | 6.62 % | 840 | pass | +16.1 % | -0.4 % | +9.2 % | +2.8 % |
| combined | ss | 6.06 % | 1296 | pass | +11.6 % | -22.6 % | -0.4 % | -3.5 % |
| combined | ff | 18.47 % | 884 | fail | +19.5 % | +24.8 % | +23.7 % | +1.7 % |
| original | tt | 6.52 % | 780 | pass | +8.3 % | -11.0 % | +3.9 % | -3.0 % |
| original | ss | 9.16 % | 960 | pass | +11.2 % | -8.7 % | +7.5 % | -5.6 % |
| original | ff | 4.72 % | 1152 | pass | +7.9 % | -13.1 % | +1.1 % | -3.3 % |

Shift of each corner from the same model set's tt:

| models | corner | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|
| combined | ss | -3.9 % | -22.3 % | -8.8 % | -6.2 % |
| combined | ff | +2.9 % | +25.3 % | +13.4 % | -1.1 % |
| original | ss | +2.7 % | +2.7 % | +3.4 % | -2.7 % |
| original | ff | -0.4 % | -2.3 % | -2.7 % | -0.3 % |

Idsat of one finger (decks/idsat.sp, `op`):

| models | corner | VDD | temp | nfet Idsat | pfet Idsat | nfet / tt | pfet / tt |
|---|---|---|---|---|---|---|---|
| combined | tt | 1.80 V | 25 C | 296.2 uA | 133.7 uA | 1.000 | 1.000 |
| combined | ss | 1.60 V | 100 C | 172.9 uA | 84.9 uA | 0.584 | 0.635 |
| combined | ff | 1.95 V | -40 C | 457.4 uA | 164.0 uA | 1.544 | 1.227 |
| original | tt | 1.80 V | 25 C | 335.7 uA | 148.3 uA | 1.000 | 1.000 |
| original | ss | 1.60 V | 100 C | 161.8 uA | 78.0 uA | 0.482 | 0.526 |
| original | ff | 1.95 V | -40 C | 520.4 uA | 222.7 uA | 1.550 | 1.502 |

## Reading

With the original models every table kind of inv_2 moves from tt to ss and to ff within 3.4 % of
the kit's own move, and the library passes signoff's reference check at all three corners. With the
combined models cell_fall, the nfet-driven delay, comes out 22 % fast at ss against the kit's
spread, and at ff cell_fall and rise_transition come out 25 % and 13 % slow. The Idsat ratios show
the same split. At ss the combined nfet keeps 0.58 of its tt current and the pfet 0.64, against
0.48 and 0.53 with the original models, so our ss cells are faster than the kit's. At ff the two
sets agree on the nfet (1.54 and 1.55), but the combined pfet gains only 1.23 against 1.50, so our
rising edges are slow. Note that an inverter's cell_fall also depends on the pfet at slow input
ramps, since the pfet conducts until the input passes its threshold, which is how a weak ff pfet
can slow a falling output too.

The original models cannot replace the combined ones. signoff asks for the combined set (`signoff
help models`) and its arcs check simulates every arc with it, so an original-model library would
be judged against the wrong ngspice. We therefore keep the combined models, leave the ss and ff
libraries out of the written library and do not use signoff's `unlike_kit` to pass them.

inv_2 alone with the combined models passes the reference check at ss (6.06 %), while the
five-cell library misses it. The whole-library medians on signoff/pending come from `udcap lib
--kit sky130A --corner C --jobs 2` with one edge from DC (ss and ff at commit 630bafe) and `signoff
run` on a scratch copy of signoff/sky130A.toml that gives all three corners their lib, `--only
reference,arcs`: 13.00 % over 6900 entries at ss, signed -8.9 % with buf_8 furthest at 22.6 %, and
16.18 % over 7380 entries at ff, signed +14.1 % with nand2_1 furthest at 20.6 %. The arcs check
held every arc of both libraries within 0.36 of max(5 %, 2 ps) of ngspice.

## What was run and what was not

- Only inv_2 was characterised with the original models. The other four cells were not.
- Only signoff's reference check was run on these libraries. The logic, liberty and arcs checks
  were not, because the arcs check would hold the original-model library against combined-model
  ngspice.
- udcap refines each corner's grid on its own, so the medians of different corners are taken over
  different entries (780 to 1296 here). The shifts from tt compare medians, not matched entries.
- The original models print one warning in every Idsat run ("m=xx on .subckt line will override
  multiplier m hierarchy"). The kit's 20 V device subcircuits, which the original corner files
  include, carry m= on their .subckt lines (sky130_fd_pr__nfet_20v0__subcircuit.pm3.spice, for
  example), and the deck uses none of those devices. The combined runs print no warning.
- ngspice takes 28.7 to 31.1 s to read the original models and solve one operating point, against
  6.2 to 7.4 s for the combined ones, and `udcap lib` of inv_2 takes 1.3 to 2.2 times as long with
  them.

## Rerunning

The study is meant to be rerun after the characterisation changes, with a new folder each time:

    scripts/sky130_corners/run.sh build/corners-study-N

It needs the extracted netlist (`signoff extract signoff/sky130A.toml sky130_fd_sc_hd__inv_2`),
ngspice and signoff on the path, and runs at most two ngspice processes at a time. It stops on any
failed run, a missing or unreadable signoff figure, or a whole-cell current outside 1 % of its
fingers. figures.md and figures.json in the folder hold what it printed. The readers are tested by
`cargo test --release --locked --test sky130_corners` on the cases in tests/cases/sky130_corners.
