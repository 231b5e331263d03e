# Vertical plates in one dielectric, each over the full height between Neumann bottom and top
# walls, so the field between them is uniform and horizontal:
#   C = eps0 * eps_r * H / d, C[left][left] = C, C[left][right] = -C
#   H = z_max - z_min = 2 um, d = right plate x0 - left plate x1 = 1 um, eps_r = 3.9
#   C = 8.8541878188e-12 * 3.9 * 2 / 1 = 6.90627e-11 F/m
x = [0.0, 1.4]
z = [0.0, 2.0]
bottom = "neumann"

[[band]]
z = [0.0, 2.0]
eps_r = 3.9

[[net]]
name = "left"
rects = [[0.0, 0.2, 0.0, 2.0]]

[[net]]
name = "right"
rects = [[1.2, 1.4, 0.0, 2.0]]
