# Vertical plates across two stacked dielectrics: the two layers carry flux side by side, in
# parallel:
#   C = eps0 * (eps1 * h1 + eps2 * h2) / d, C[left][left] = C, C[left][right] = -C
#   h1 = 0.8 um of eps 3.9, h2 = 1.2 um of eps 7.0, d = 1 um
#   C = 8.8541878188e-12 * (3.9 * 0.8 + 7.0 * 1.2) / 1 = 1.02000e-10 F/m
x = [0.0, 1.4]
z = [0.0, 2.0]
bottom = "neumann"

[[band]]
z = [0.0, 0.8]
eps_r = 3.9

[[band]]
z = [0.8, 2.0]
eps_r = 7.0

[[net]]
name = "left"
rects = [[0.0, 0.2, 0.0, 2.0]]

[[net]]
name = "right"
rects = [[1.2, 1.4, 0.0, 2.0]]
