# Parallel plates in one dielectric: the ground plane and a plate across the whole width.
# The side walls are Neumann, so the field between the plates is uniform:
#   C = eps0 * eps_r * W / d
#   W = x_max - x_min = 4 um, d = plate bottom - ground = 1 um, eps_r = 3.9
#   C = 8.8541878188e-12 * 3.9 * 4 / 1 = 1.38125e-10 F/m
x = [0.0, 4.0]
z = [0.0, 1.5]
bottom = "ground"

[[band]]
z = [0.0, 1.5]
eps_r = 3.9

[[net]]
name = "plate"
rects = [[0.0, 4.0, 1.0, 1.2]]
