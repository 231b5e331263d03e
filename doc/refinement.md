# Mesh refinement and the table level

Capacitance tables are fitted from solves at one mesh setting, the table level. It solves the
four-line pattern (quiet, victim, aggressor, quiet) at mesh levels 0 and 1 and extrapolates each
term to zero cell size with a fixed order p = 1.5:

    c_table = c1 + (c1 - c0) / (2^1.5 - 1)

On the six sky130A layers at six geometries each, the table level lies within 0.093 % of the
three-level Richardson value of c_self and c_couple, against the design target of 0.5 %. It costs
0.15 to 1.31 s a solve on one core (median 0.28 s), against the design target of 2 s. The entry
point is `udcap::solve::table_level::pattern`, and `udcap refine` runs the study below.

## Method

Level k halves every cell of the level-0 mesh k times, so the level-1 and level-2 grids contain
every line of the coarser ones. c_self is C[1][1] and c_couple is -C[1][2] of the pattern, in F/m.
From three levels of one term we take the observed order and the Richardson value:

    p = log2((c0 - c1) / (c1 - c2))
    c_R = c2 + (c2 - c1) / (2^p - 1)

A point fails the study when its two steps differ in sign, when p is not finite and positive, or
when a step is under ten times the estimated charge error of the two levels beside it. Rows stop
by the relative change of equation (14) of "An Efficient Algorithm for the Parameter Extraction of
3-D Interconnect Structures in the VLSI Circuits: Domain-Decomposition Method" (section IV), below
delta = tol (1 - rho), under the usual sweep cap. The study's levels use tol = 1e-5, ten times
tighter than a table solve. At tol = 1e-4 (`udcap refine --kit sky130A` at commit da25d72) the
level 1 to 2 step of c_couple was only 3 to 9 times the charge error on li1 at 1/3, 4/4 and 4/8
and on met5 at 4/4 and 4/8, where c_couple is small, so those orders were not resolved.

The geometries are width and spacing as multiples of the LEF minimum: 1/1, 1.5/1, 1/3, 3/1, 4/4
and the 4/8 corner of the table range. Every figure in this note comes from one run:

    taskset -c 0 env RAYON_NUM_THREADS=1 target/release/udcap refine --kit sky130A

It prints one progress line per solve, the tables below and the worst distance per layer, and
writes build/refinement/sky130A.csv for the convergence plot. It exits non-zero when a level is
not monotone or the table level misses 0.5 % anywhere. The run took 161.4 s and passed.

## Results

Each level and the table level is given as its distance from c_R.

### c_self

| layer | w/s | w (um) | s (um) | Richardson (pF/m) | level 0 | level 1 | level 2 | order | table level |
|---|---|---|---|---|---|---|---|---|---|
| li1 | 1/1 | 0.17 | 0.17 | 143.96 | +1.237 % | +0.420 % | +0.142 % | 1.56 | -0.028 % |
| li1 | 1.5/1 | 0.255 | 0.17 | 155.96 | +1.147 % | +0.386 % | +0.130 % | 1.57 | -0.031 % |
| li1 | 1/3 | 0.17 | 0.51 | 92.06 | +0.808 % | +0.258 % | +0.082 % | 1.65 | -0.043 % |
| li1 | 3/1 | 0.51 | 0.17 | 181.44 | +1.000 % | +0.331 % | +0.109 % | 1.60 | -0.035 % |
| li1 | 4/4 | 0.68 | 0.68 | 121.24 | +0.504 % | +0.152 % | +0.046 % | 1.73 | -0.041 % |
| li1 | 4/8 | 0.68 | 1.36 | 106.89 | +0.429 % | +0.126 % | +0.037 % | 1.77 | -0.040 % |
| met1 | 1/1 | 0.14 | 0.14 | 285.35 | +1.116 % | +0.400 % | +0.143 % | 1.48 | +0.008 % |
| met1 | 1.5/1 | 0.21 | 0.14 | 297.09 | +1.057 % | +0.376 % | +0.134 % | 1.49 | +0.004 % |
| met1 | 1/3 | 0.14 | 0.42 | 139.42 | +0.795 % | +0.268 % | +0.090 % | 1.57 | -0.020 % |
| met1 | 3/1 | 0.42 | 0.14 | 321.28 | +0.971 % | +0.342 % | +0.120 % | 1.51 | -0.002 % |
| met1 | 4/4 | 0.56 | 0.56 | 150.37 | +1.317 % | +0.460 % | +0.161 % | 1.52 | -0.009 % |
| met1 | 4/8 | 0.56 | 1.12 | 115.07 | +0.939 % | +0.317 % | +0.107 % | 1.57 | -0.024 % |
| met2 | 1/1 | 0.14 | 0.14 | 281.90 | +1.066 % | +0.380 % | +0.136 % | 1.49 | +0.005 % |
| met2 | 1.5/1 | 0.21 | 0.14 | 293.14 | +1.012 % | +0.359 % | +0.127 % | 1.50 | +0.002 % |
| met2 | 1/3 | 0.14 | 0.42 | 136.15 | +0.770 % | +0.258 % | +0.086 % | 1.58 | -0.023 % |
| met2 | 3/1 | 0.42 | 0.14 | 316.12 | +0.934 % | +0.327 % | +0.115 % | 1.51 | -0.005 % |
| met2 | 4/4 | 0.56 | 0.56 | 144.58 | +1.299 % | +0.452 % | +0.157 % | 1.52 | -0.012 % |
| met2 | 4/8 | 0.56 | 1.12 | 107.92 | +0.919 % | +0.308 % | +0.103 % | 1.58 | -0.026 % |
| met3 | 1/1 | 0.3 | 0.3 | 276.59 | +1.041 % | +0.374 % | +0.134 % | 1.48 | +0.009 % |
| met3 | 1.5/1 | 0.45 | 0.3 | 287.60 | +0.988 % | +0.352 % | +0.126 % | 1.49 | +0.005 % |
| met3 | 1/3 | 0.3 | 0.9 | 133.95 | +0.757 % | +0.256 % | +0.086 % | 1.57 | -0.019 % |
| met3 | 3/1 | 0.9 | 0.3 | 310.58 | +0.909 % | +0.320 % | +0.113 % | 1.50 | -0.001 % |
| met3 | 4/4 | 1.2 | 1.2 | 145.01 | +1.284 % | +0.457 % | +0.163 % | 1.49 | +0.005 % |
| met3 | 4/8 | 1.2 | 2.4 | 112.12 | +0.957 % | +0.331 % | +0.115 % | 1.53 | -0.011 % |
| met4 | 1/1 | 0.3 | 0.3 | 283.70 | +1.029 % | +0.364 % | +0.129 % | 1.50 | +0.001 % |
| met4 | 1.5/1 | 0.45 | 0.3 | 294.22 | +0.980 % | +0.345 % | +0.121 % | 1.51 | -0.003 % |
| met4 | 1/3 | 0.3 | 0.9 | 134.38 | +0.757 % | +0.251 % | +0.083 % | 1.59 | -0.026 % |
| met4 | 3/1 | 0.9 | 0.3 | 315.92 | +0.911 % | +0.317 % | +0.110 % | 1.52 | -0.008 % |
| met4 | 4/4 | 1.2 | 1.2 | 141.59 | +1.299 % | +0.453 % | +0.158 % | 1.52 | -0.009 % |
| met4 | 4/8 | 1.2 | 2.4 | 105.78 | +0.958 % | +0.324 % | +0.110 % | 1.56 | -0.023 % |
| met5 | 1/1 | 1.6 | 1.6 | 148.91 | +1.483 % | +0.525 % | +0.186 % | 1.50 | +0.001 % |
| met5 | 1.5/1 | 2.4 | 1.6 | 161.22 | +1.359 % | +0.478 % | +0.168 % | 1.51 | -0.004 % |
| met5 | 1/3 | 1.6 | 4.8 | 96.57 | +0.922 % | +0.311 % | +0.105 % | 1.57 | -0.024 % |
| met5 | 3/1 | 4.8 | 1.6 | 189.56 | +1.162 % | +0.404 % | +0.140 % | 1.52 | -0.011 % |
| met5 | 4/4 | 6.4 | 6.4 | 136.59 | +0.492 % | +0.159 % | +0.051 % | 1.63 | -0.024 % |
| met5 | 4/8 | 6.4 | 12.8 | 127.10 | +0.448 % | +0.141 % | +0.044 % | 1.67 | -0.027 % |

### c_couple

| layer | w/s | w (um) | s (um) | Richardson (pF/m) | level 0 | level 1 | level 2 | order | table level |
|---|---|---|---|---|---|---|---|---|---|
| li1 | 1/1 | 0.17 | 0.17 | 55.37 | +1.527 % | +0.524 % | +0.180 % | 1.54 | -0.025 % |
| li1 | 1.5/1 | 0.255 | 0.17 | 60.32 | +1.411 % | +0.480 % | +0.163 % | 1.56 | -0.030 % |
| li1 | 1/3 | 0.17 | 0.51 | 26.36 | +1.188 % | +0.384 % | +0.124 % | 1.63 | -0.057 % |
| li1 | 3/1 | 0.51 | 0.17 | 69.50 | +1.249 % | +0.417 % | +0.139 % | 1.58 | -0.038 % |
| li1 | 4/4 | 0.68 | 0.68 | 29.81 | +0.867 % | +0.261 % | +0.079 % | 1.73 | -0.070 % |
| li1 | 4/8 | 0.68 | 1.36 | 16.17 | +0.924 % | +0.267 % | +0.077 % | 1.79 | -0.093 % |
| met1 | 1/1 | 0.14 | 0.14 | 126.96 | +1.221 % | +0.440 % | +0.159 % | 1.47 | +0.013 % |
| met1 | 1.5/1 | 0.21 | 0.14 | 132.42 | +1.156 % | +0.414 % | +0.148 % | 1.48 | +0.008 % |
| met1 | 1/3 | 0.14 | 0.42 | 52.58 | +0.984 % | +0.336 % | +0.114 % | 1.55 | -0.019 % |
| met1 | 3/1 | 0.42 | 0.14 | 143.08 | +1.065 % | +0.377 % | +0.134 % | 1.50 | +0.001 % |
| met1 | 4/4 | 0.56 | 0.56 | 52.84 | +1.767 % | +0.621 % | +0.218 % | 1.51 | -0.006 % |
| met1 | 4/8 | 0.56 | 1.12 | 30.44 | +1.477 % | +0.499 % | +0.168 % | 1.57 | -0.036 % |
| met2 | 1/1 | 0.14 | 0.14 | 126.26 | +1.156 % | +0.416 % | +0.149 % | 1.48 | +0.011 % |
| met2 | 1.5/1 | 0.21 | 0.14 | 131.61 | +1.097 % | +0.392 % | +0.140 % | 1.49 | +0.006 % |
| met2 | 1/3 | 0.14 | 0.42 | 52.62 | +0.931 % | +0.316 % | +0.107 % | 1.56 | -0.021 % |
| met2 | 3/1 | 0.42 | 0.14 | 142.20 | +1.014 % | +0.358 % | +0.126 % | 1.50 | -0.001 % |
| met2 | 4/4 | 0.56 | 0.56 | 53.65 | +1.678 % | +0.587 % | +0.205 % | 1.52 | -0.010 % |
| met2 | 4/8 | 0.56 | 1.12 | 32.28 | +1.352 % | +0.457 % | +0.155 % | 1.56 | -0.032 % |
| met3 | 1/1 | 0.3 | 0.3 | 123.30 | +1.136 % | +0.411 % | +0.148 % | 1.47 | +0.014 % |
| met3 | 1.5/1 | 0.45 | 0.3 | 128.27 | +1.080 % | +0.388 % | +0.139 % | 1.48 | +0.009 % |
| met3 | 1/3 | 0.3 | 0.9 | 50.15 | +0.942 % | +0.321 % | +0.110 % | 1.55 | -0.018 % |
| met3 | 3/1 | 0.9 | 0.3 | 137.96 | +1.001 % | +0.355 % | +0.126 % | 1.50 | +0.002 % |
| met3 | 4/4 | 1.2 | 1.2 | 49.66 | +1.760 % | +0.628 % | +0.224 % | 1.49 | +0.009 % |
| met3 | 4/8 | 1.2 | 2.4 | 28.13 | +1.523 % | +0.526 % | +0.182 % | 1.53 | -0.020 % |
| met4 | 1/1 | 0.3 | 0.3 | 127.87 | +1.111 % | +0.396 % | +0.141 % | 1.49 | +0.005 % |
| met4 | 1.5/1 | 0.45 | 0.3 | 132.80 | +1.058 % | +0.375 % | +0.133 % | 1.50 | +0.001 % |
| met4 | 1/3 | 0.3 | 0.9 | 52.16 | +0.911 % | +0.306 % | +0.103 % | 1.57 | -0.025 % |
| met4 | 3/1 | 0.9 | 0.3 | 142.54 | +0.987 % | +0.345 % | +0.121 % | 1.52 | -0.006 % |
| met4 | 4/4 | 1.2 | 1.2 | 52.08 | +1.695 % | +0.594 % | +0.208 % | 1.51 | -0.008 % |
| met4 | 4/8 | 1.2 | 2.4 | 30.86 | +1.439 % | +0.489 % | +0.166 % | 1.56 | -0.031 % |
| met5 | 1/1 | 1.6 | 1.6 | 55.77 | +1.912 % | +0.679 % | +0.241 % | 1.49 | +0.004 % |
| met5 | 1.5/1 | 2.4 | 1.6 | 59.77 | +1.766 % | +0.624 % | +0.220 % | 1.50 | -0.001 % |
| met5 | 1/3 | 1.6 | 4.8 | 23.23 | +1.496 % | +0.505 % | +0.171 % | 1.57 | -0.036 % |
| met5 | 3/1 | 4.8 | 1.6 | 66.74 | +1.586 % | +0.554 % | +0.194 % | 1.52 | -0.010 % |
| met5 | 4/4 | 6.4 | 6.4 | 24.25 | +0.979 % | +0.314 % | +0.101 % | 1.64 | -0.049 % |
| met5 | 4/8 | 6.4 | 12.8 | 11.65 | +1.040 % | +0.317 % | +0.097 % | 1.71 | -0.077 % |

We note the following.

- Level 0 reads 0.43 to 1.91 % high and level 1 reads 0.13 to 0.68 % high, at every point and on
  both terms. Level 1 alone misses 0.5 % on every layer (table below).
- The observed orders lie between 1.47 and 1.79, with a median of 1.52. They are highest for the
  wide lines on li1 and met5 (4/4 and 4/8), where level 0 is only 0.43 to 1.04 % high. These
  lines are thin against their width (t/w of 0.15 and 0.20, against 0.64 to 0.70 on met1 to
  met4). The edge cell follows the thickness, so the mesh is finer against the width and spacing
  there, which is the likely reason.
- Level 2 is within 0.25 % everywhere, but its own solve, started from level 1, costs 1.39 to
  13.41 s, which is 5.5 to 13.8 times the table level at the same point.

## Choice of the table level

We use the two-level extrapolation from levels 0 and 1. Its order is the median of the 72
observed orders, 1.52, rounded to 1.5 (`TABLE_ORDER` in src/solve/table_level.rs). One fixed order
serves every layer and geometry, because a third level to measure it per solve would cost as
much as level 2. The mesh graded further at conductor edges was not tried, since the
extrapolation meets both targets.

The extrapolation is only trusted while the level 0 to level 1 step has the sign the study shows.
Level 0 read high on every term at all 36 points, so `pattern` fails when any step of c_self,
c_couple or c_aggressor_self is not negative. It also fails when either level reaches its sweep
cap.

| layer | level 1, c_self | level 1, c_couple | table level, c_self | table level, c_couple | table level min / median / max (s) |
|---|---|---|---|---|---|
| li1 | +0.420 % | +0.524 % | -0.043 % | -0.093 % | 0.42 / 0.83 / 1.31 |
| met1 | +0.460 % | +0.621 % | -0.024 % | -0.036 % | 0.21 / 0.26 / 0.39 |
| met2 | +0.452 % | +0.587 % | -0.026 % | -0.032 % | 0.22 / 0.32 / 0.39 |
| met3 | +0.457 % | +0.628 % | -0.019 % | -0.020 % | 0.23 / 0.26 / 0.39 |
| met4 | +0.453 % | +0.594 % | -0.026 % | -0.031 % | 0.15 / 0.24 / 0.28 |
| met5 | +0.525 % | +0.679 % | -0.027 % | -0.077 % | 0.21 / 0.35 / 0.81 |

The distances are the worst over the layer's six geometries. Level 1 is worst at 4/4 on met1 to
met4 and at 1/1 on li1 and met5. The table level is worst at 4/8 for c_couple on every layer.

## Cost

A table-level solve runs on the calling thread and never uses the rayon pool, so `fit` and
`heldout` can put one solve on each of their threads. Its seconds cover both levels, and its node
count is the sum of both meshes (26,987 to 70,409). The following keep the discrete system and the
stopping rule as they were:

- Only the victim and aggressor rows are solved. They give C[1][1], C[1][2], C[2][1] and C[2][2],
  which hold every value the callers need, and C[1][2] against C[2][1] is the symmetry check.
- Both rows are relaxed in one pass over the stencil weights. Each row gets exactly the arithmetic
  it would get alone (test `paired_rows_match_rows_relaxed_apart_bit_for_bit`).
- Level 1 starts from the level-0 potential, interpolated bilinearly onto the finer grid. On met5
  at 1/1 this takes level 1 from 900 and 908 sweeps to 596 and 608, and the values agree with a
  cold start within the error estimate (test
  `a_coarse_start_changes_no_value_beyond_the_error_estimate`).
- The Lanczos steps that measure the Jacobi radius run as whole-grid passes with split sums.

The slowest solves are the largest meshes, li1 at 4/8 (1.31 s) and 4/4 (1.16 s). Timings depend
on the other jobs of the machine. The same command at commit dafe48c, which computes the same
values, gave 0.13 to 2.02 s (li1 at 4/8 the slowest) while another process was pinned to core 0.

## ihp-sg13g2

The same study on the seven ihp-sg13g2 metals, with the stack from the kit's ITF and z = 0 at the
top of Trench:

    taskset -c 4 env RAYON_NUM_THREADS=1 target/release/udcap refine --kit ihp-sg13g2

The run took 389.3 s and passed. Level 0 reads 0.46 to 1.51 % above the Richardson value of
c_self and 0.92 to 1.85 % above that of c_couple. The 84 observed orders run from 1.37 to 1.59
(median 1.51), so the table level's fixed order of 1.5 holds here too. The worst table-level
distance per layer is:

| layer | c_self % | c_couple % | table-level solve, s |
|---|---|---|---|
| Metal1 | -0.022 | -0.030 | 0.64 to 1.25 |
| Metal2 | -0.024 | -0.028 | 0.75 to 1.17 |
| Metal3 | -0.027 | -0.033 | 0.64 to 1.13 |
| Metal4 | -0.027 | -0.033 | 0.93 to 1.23 |
| Metal5 | -0.030 | -0.040 | 0.91 to 1.43 |
| TopMetal1 | +0.019 | -0.029 | 0.49 to 1.87 |
| TopMetal2 | +0.064 | +0.075 | 0.29 to 1.31 |

Every layer stays within the design target of 0.5 % at up to 1.87 s a solve on one core (median
0.93 s), against the target of 2 s. TopMetal2, whose 3 um conductor runs through two bands, has
the lowest orders (1.37 and 1.38 at 1/1, 1.5/1 and 3/1) and the largest distances, and it still
stays well inside the target. We have not traced why its order is lower.

## Tests

| test | holds |
|---|---|
| `richardson_recovers_a_known_order_and_limit` | order and limit of c = L + a h^p for three sequences |
| `two_levels_with_the_right_order_reach_the_limit` | the two-level formula at the right order and at a wrong one |
| `a_non_finite_or_non_positive_order_fails` | steps that do not shrink, a missing step, NaN and infinite levels, bad orders |
| `a_level_that_is_not_monotone_fails` | steps of opposite sign, in both orders |
| `a_step_against_the_study_sign_fails` | a rising or flat level 0 to 1 step |
| `the_table_level_is_within_half_a_percent_of_level_two` | met5 at its minimum pitch, the fastest layer, against a level-2 solve |
| `a_distance_just_past_the_target_is_a_miss` | 0.499 % passes, 0.501 % of either sign and NaN are misses |
| `a_step_under_ten_charge_errors_fails` | the resolution check just past its limit and with NaN |
