# Internal nodes and the edge before the measured one

Each point of a `udcap lib` table is one input edge from the DC operating point before it, as
signoff's arcs check simulates it. A pilot run finds the output's 20-80 % time and settling time;
then one timing run ramps the input up from its DC level and a second ramps it down from its DC
level. Until this change the timing run made both edges in one transient, the second 1.5 times the
first edge's settling time after the first.

That second edge starts from other internal levels than DC. In a21oi_1 the node between the A and
B pull-ups is left away from its DC level by the opposite edge and drifts back by leakage for
about 100 us, so no hold of practical length gives a table that stops moving.

## Hold study

a21oi_1 A1 to Y, output rising (A2 = 1, B1 = 0), 10 ps input transition, 0.5 fF load, extracted
netlist at tt. The input is a piecewise-linear source, high for the hold and then falling, at a
largest step of 1 ps (a 0.167 ps step moved the 256 ns reading by 0.007 ps). Run:
`cargo test --release --locked --lib a21oi_a1_rise_after_a_hold -- --nocapture`.

| input high before the fall | delay | from the DC reading |
|---|---|---|
| 0.148 ns (the old timing run at this point) | 67.851 ps | -9.00 % |
| 1 ns | 70.220 ps | -5.82 % |
| 16 ns | 72.175 ps | -3.20 % |
| 256 ns | 73.377 ps | -1.59 % |
| DC operating point | 74.562 ps | 0 |

A 16 ns hold still misses the DC reading by 3.2 %, and the review found such holds made the decks
7 to 12 times slower, so we dropped the hold and measure each edge from DC.

## Checks

| test | what it holds | reading |
|---|---|---|
| `a21oi_a1_rise_at_the_first_node_is_one_edge_from_dc` | the characteriser at 10 ps, 0.5 fF against the single-edge deck of the study, within a tenth of max(5 %, 2 ps) | 74.549 against 74.562 ps |
| the same test | the edge after the opposite one reads fast by more than the bound | 67.839 ps |
| `a21oi_a1_rise_of_the_committed_sample_holds_off_the_grid` | the committed tt sample interpolated at 59 ps, 0.66 fF against the single-edge deck, within max(5 %, 2 ps) | 95.825 against 95.857 ps (the old sample read 89.596 ps, 6.5 % off) |

## History spread

`udcap lib` still measures each arc at its smallest load with every input edge right after the
opposite one, and report.md gives the widest change from the table's DC figure. It is
information for the reader and goes in no table. From `udcap lib --kit sky130A --corner tt
--jobs 2` at 0.5 fF:

| cell | input | side state | widest spread |
|---|---|---|---|
| inv_2 | A | none | 0.0 % |
| buf_8 | A | none | -1.1 % on cell_rise at 10 ps |
| clkbuf_4 | A | none | -1.4 % on cell_rise at 10 ps |
| a21oi_1 | A1 | A2=1 B1=0 | -9.0 % on cell_rise at 10 ps |
| a21oi_1 | A2 | A1=1 B1=0 | -7.5 % on cell_rise at 10 ps |
| a21oi_1 | B1 | A1=1 A2=0 | -15.5 % on cell_fall at 1.288 ns |
| a21oi_1 | B1 | A1=0 A2=1, A1=0 A2=0 | 0.0 % |
| nand2_1 | A | B=1 | 0.0 % |
| nand2_1 | B | A=1 | -4.5 % on cell_fall at 1.5 ns |

## What moved

Against the sample committed before (edge after edge), the rebuilt tt sample moved at its own
nodes by at most 0.02 of max(5 %, 2 ps) on every table but four. a21oi_1 A1 cell_rise rose by
6.7 ps at 10 ps and 0.5 fF (1.80 of the bound), A2 cell_rise by 1.49 of the bound there, and the
A1 and A2 rise_transition fell by 1.64 and 1.12 of the bound at 0.65 ns. In `signoff run
signoff/sky130A.toml --only logic,liberty,arcs,reference` the worst arc item went from 0.72 to
0.38 of the bound (clkbuf_4 A rise delay between points, 155.0 against 158.0 ps), and the kit
median from 6.52 % to 6.56 %.
