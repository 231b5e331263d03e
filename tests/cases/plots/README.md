# Plot samples

Small CSVs in the formats of `udcap fit` (samples.csv), `udcap heldout` (heldout.csv) and the refinement study (refinement/KIT.csv), laid out as under build/. Every number in them is made up. They feed the test of scripts/plots.py in tests/plots.rs.
