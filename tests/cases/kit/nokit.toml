name = "nokit"

magic_tech = "tests/cases/kit/nokit.tech"
tech_lef = "tests/cases/kit/nokit.tlef"
openroad_rc = "tests/cases/kit/nokit_setRC.tcl"
openroad_liberty = "tests/cases/kit/nokit.lib"

folder = "tests/cases/kit"
spiceinit = "tests/cases/kit/absent.spinit"
spice_models = "tests/cases/kit/absent.lib.spice"
spice_cells = "tests/cases/kit/absent.spice"
cell_prefix = "nokit__"

[ground]
magic_type = "pwell"
magic_plane = "well"
rule = "z = 0 is the bottom of the well plane"

[[layers]]
name = "m1"
magic_type = "allm1"
magic_plane = "metal1"
lef = "m1"
openroad = "m1"

[[layers]]
name = "m2"
magic_type = "allm2"
magic_plane = "metal2"
lef = "m2"
openroad = "m2"

[[layers]]
name = "m3"
magic_type = "allm3"
magic_plane = "metal3"
lef = "m3"
openroad = "m3"
