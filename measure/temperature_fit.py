"""Temperature from the code at the typical corner (generated file; do not edit)

Written by scripts/fit_temperature.py from the trim bench's sensor points on the schematic
(signoff sim ... trim, tt_1v80_27C, 1.8 V, no mismatch); the fit's largest residual is 0.017 C.
"""

# (temperature in C, ideal code) at each point
POINTS = [(0, 908.598), (10, 939.027), (20, 969.259), (27, 990.418), (35, 1014.519), (45, 1044.609), (55, 1074.538), (70, 1119.451)]

# temperature = C0 + C1 * code + C2 * code ** 2
C0 = -286.63246243212683
C1 = 0.3019711699509241
C2 = 1.4841339457216518e-05
