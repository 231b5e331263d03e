# udcapsurrogate

`udcap` reads a process kit's own technology files, solves the 2-D capacitance matrix of parallel
wires in the kit's layered dielectric by finite differences, and proves the result by crosstalk
glitch and delta delay in ngspice with the kit's cells. This first build covers sky130A: the stack,
the field solver, and the glitch and delay benches on met1 with `sky130_fd_sc_hd__inv_2` driving
the victim and `sky130_fd_sc_hd__buf_8` the aggressor, signed off at three corners. The surrogate
tables, SPEF, ihp-sg13g2 and the studies are not built yet; signoff/pending lists every part of the
specification that is still open.

## Set-up and use

On a fresh machine of this kind (kits in `$PDK_ROOT`, the flow in `$FLOW_HOME`, ngspice and
`signoff` on the path), two commands do all the set-up. The first builds udcap and runs the main
job, the second builds and passes the tests:

    cargo run --release --locked -- glitch --victim sky130_fd_sc_hd__inv_2 --aggressor sky130_fd_sc_hd__buf_8 --len 500u
    cargo test --release --locked

Where HOME is not root's, set `RUSTUP_HOME=/root/.rustup CARGO_HOME=/root/.cargo` and put
`/root/.cargo/bin` on the path first, as .ci/run does.

The project needs `signoff`, the machine's sign-off command. CI runs it whole:

    target/release/udcap glitch --decks build/decks
    signoff run signoff/sky130A.toml

Only its last line `SIGNOFF PASS` is signed off.

## Commands

| command | does |
|---|---|
| `udcap stack --kit sky130A [--layer met2] [--csv FILE]` | prints every conductor and dielectric with the file, line and rule it came from, and the cross-checks |
| `udcap solve --kit sky130A --layer met1 --lines 4 --width 0.14 --space 0.14 [--level K] [--csv FILE]` | the N x N capacitance matrix in F/m and the solve statistics |
| `udcap glitch --victim CELL --aggressor CELL --len 500u [--layer L] [--width UM] [--space UM] [--corner tt]` | field solve, coupled line, glitch and delay decks, ngspice; writes build/glitch/RUN/results.csv and report.md |
| `udcap glitch --decks DIR [--case NAME]` | writes the decks of every case in benches/cases.toml at tt and runs none of them |
| `udcap closed-form` | solves the closed-form cases of tests/cases/closed_form and prints each error and the worst |
| `udcap hand --deck DECK --log LOG` | figures and hand estimates of one deck's run (signoff's post step) |
| `udcap pending [FILE]` | prints signoff/pending; fails when an accuracy gate of a built part stands on it |

`--len` is a SPICE number in metres (`500u` is 500 um), from 1 um to 10 mm, and is echoed in um.
Widths and spacings are in um, as in the kit's files. Output is SI unless a column names its unit.
An unknown kit (the tests use `nokit`) or layer fails and names the known ones.

## Method

**Stack.** kits/sky130A.toml names the kit's files and maps layer names; it holds no measured
number. Heights and thicknesses come from the Magic tech `height` lines, sheet resistance from its
nominal `resist` block, minimum width and spacing from the technology LEF. Each gap between
adjacent conductors gets one permittivity, eps_r = C_overlap x gap / eps0 from Magic's
`defaultoverlap`; below li1 it comes from `defaultareacap`. A conductor's own level takes the
permittivity of the gap above it, and above met5 the last value continues. Magic's resistance is
held within 2 % of LEF `RPERSQ` by a test; the series plate capacitance against Magic
`defaultareacap` (+1.10 % on met1) and OpenROAD's `set_layer_rc` are reported only.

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

**Bench.** The table pattern is four lines, quiet, victim, aggressor, quiet. From a fresh solve,
c_self = C[v][v], c_couple = -C[v][a], ground = c_self - c_couple and R = sheet / w build two lines
of 20 pi sections. Decks come from the templates in decks/ with named placeholders: glitch.sp holds
the quiet-low victim with a rising aggressor, the quiet-high victim with a falling one and the
driver's holding resistance; delay.sp holds the victim rising and falling with the aggressor
quiet, same direction and opposite direction, and the driver's current. Each deck is one
transient. udcap writes its own .spiceinit in every run folder and writes the kit's model section
as plain includes. The window is sized from the net before the run: the drivers' holding
resistance (a short ngspice run) times the total capacitance plus the wire's Elmore delay, times 12.

**Hand estimates** read net.toml, written from the field-solved matrix and the stack, never from
the built net. Glitch peak: lumped charge sharing through the holding resistance plus half the
wire, driven by the aggressor's measured ramp. Width: the same lumped circuit, half-peak crossing
on the ramp and decay after it, judged above 5 % of VDD. Quiet delay: the driver's current at full
swing moves half the victim's charge, plus 0.38 R C of the line. Delta delay: the coupling charge
that the aggressor's measured ramp moves before the victim's own 50 % crossing, over the victim's
half-swing charge, scales the quiet delay. Each measured figure over its estimate must lie within
0.67 to 1.5, which excludes a factor of 2 and the wrong sign; the window was fixed before the first
comparison.

## Figures

Closed-form cases, `udcap closed-form`: parallel plate 0.0023 %, two dielectrics in series
0.0053 %, vertical plates 0.011 %, vertical plates across two dielectrics 0.016 %; worst 0.016 %
against the specification's 1 %.

Four-line met1 at minimum pitch, `udcap solve --kit sky130A --layer met1 --lines 4 --width 0.14
--space 0.14`: c_self 2.885e-10 F/m, c_couple 1.285e-10 F/m, 5,782 nodes, 684 to 724 sweeps a
row. Levels 0, 1 and 2 give c_self 2.8853, 2.8649, 2.8576e-10 F/m and c_couple 1.2851, 1.2752,
1.2716e-10 F/m (`solve::tests::met1_converges_monotonically_over_three_levels`). Doubling the walls
moves them 0.011 % and 0.024 %.

Gate case (met1, width 0.182 um, spacing 0.196 um, 500 um), `udcap glitch --case
sky130A-inv2-buf8-met1-w1p3-s1p4 --corner C`, the kit's plain cell netlists:

| figure | tt (1.80 V, 25 C) | ss (1.60 V, 100 C) | ff (1.95 V, -40 C) |
|---|---|---|---|
| glitch peak, quiet low | +14.66 % of VDD | +15.92 % | +12.38 % |
| glitch peak, quiet high | -31.27 % of VDD | -30.60 % | -32.28 % |
| glitch width, quiet low | 303.8 ps | 430.8 ps | 256.3 ps |
| delay, victim rising | 472.9 ps | 643.1 ps | 426.1 ps |
| delay, victim falling | 213.4 ps | 316.0 ps | 155.4 ps |
| dd_same, rising | -272.2 ps | -370.2 ps | -248.6 ps |
| dd_opp, rising | +342.0 ps | +478.4 ps | +300.4 ps |
| dd_same, falling | -83.0 ps | -129.4 ps | -53.6 ps |
| dd_opp, falling | +140.4 ps | +223.0 ps | +82.7 ps |
| peak over estimate, low / high | 1.163 / 0.935 | 1.128 / 0.934 | 1.192 / 0.940 |
| width over estimate, low / high | 0.893 / 1.375 | 0.946 / 1.366 | 0.845 / 1.405 |
| delay over estimate, rise / fall | 1.158 / 1.107 | 1.137 / 1.107 | 1.176 / 1.112 |
| dd over estimate, same rise / opp rise | 0.960 / 0.840 | 0.968 / 0.864 | 0.954 / 0.819 |
| dd over estimate, same fall / opp fall | 0.942 / 0.872 | 0.955 / 0.820 | 0.918 / 0.958 |

signoff runs the same decks with the cells extracted from the kit's layouts; its figures are in
build/signoff/sky130A/report.json after each run.

## Budgets

| item | design target | measured | command |
|---|---|---|---|
| four-line met1 minimum-pitch solve, level 0, one core | 1 s | 0.21 s | `taskset -c 0 env RAYON_NUM_THREADS=1 udcap solve --kit sky130A --layer met1 --lines 4 --width 0.14 --space 0.14` |
| one glitch case at one corner, both decks, one core | 8 s | 7.2 to 7.9 s | `taskset -c 0 udcap glitch --victim sky130_fd_sc_hd__inv_2 --aggressor sky130_fd_sc_hd__buf_8 --len 500u` |
| CI on 2 cores | 30 min (specification: 60) | 4 min 17 s | `taskset -c 0,1 env HOME= bash .ci/run` on a clean clone of commit 2d876e7 |

In that CI run the release build took 1 min 47 s, the 125 tests 17 s after their build, signoff's
spec rows 25 s and its two faults 73 s; it ended SIGNOFF PASS.

## Notes

- Crates: clap, nalgebra, nom and rayon as the specification names them; serde and toml read the
  project's own TOML files (kits, cases, net records).
- Yosys mapping does not apply: udcap writes no cell library.
- Plots (matplotlib from CSV) come with the held-out histograms, which are not built yet.
- Design review: doc/design_review.rst.
