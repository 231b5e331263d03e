# Parallel plates across two stacked dielectrics, in series:
#   C = eps0 * W / (d1 / eps1 + d2 / eps2)
#   W = 4 um, d1 = 0.4 um of eps 3.9 on the ground, d2 = 0.6 um of eps 7.0 under the plate
#   C = 8.8541878188e-12 * 4 / (0.4 / 3.9 + 0.6 / 7.0) = 1.88108e-10 F/m
x = [0.0, 4.0]
z = [0.0, 1.5]
bottom = "ground"

[[band]]
z = [0.0, 0.4]
eps_r = 3.9

[[band]]
z = [0.4, 1.5]
eps_r = 7.0

[[net]]
name = "plate"
rects = [[0.0, 4.0, 1.0, 1.2]]
