# Timed-path fixtures

report.log and path.sdf are OpenSTA's output of sta/path.tcl on the met2 gate case
(sky130A-inv2-clkbuf4-met2-w1p09-s1p14) with the committed tt sample Liberty, 30 ps input
transition and 10 fF load, made by:

    udcap glitch --decks build/decks --case sky130A-inv2-clkbuf4-met2-w1p09-s1p14
    D=build/decks/sky130A-inv2-clkbuf4-met2-w1p09-s1p14
    UDCAP_LIBERTY=libs/sky130A/udcap_bench_sky130A_tt.lib UDCAP_VERILOG=$D/bench.v \
      UDCAP_SPEF=$D/line.spef UDCAP_INPUT_TRANSITION_NS=0.03 UDCAP_LOAD_FF=10 \
      UDCAP_SDF=tests/cases/path/path.sdf sta -no_init -no_splash -exit sta/path.tcl > tests/cases/path/report.log 2>&1

The report reader's tests (src/path/report.rs) and the SDF reader's tests (src/path/sdf.rs) read
them; neither is compared with a fresh run.
