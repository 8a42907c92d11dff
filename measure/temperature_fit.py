"""Fixed transfer from code to temperature (generated file; do not edit)

Written by scripts/fit_temperature.py from the model bench at the typical corner (signoff sim ...
model, tt_1v80_27C, no mismatch): the model's ideal code 2048 mu at 1.8 V, with its parameters from
the corner's block runs and res_xhigh_po's coefficient as the kit states it. The fit's largest
residual is 0.002 C.
"""

# (temperature in C, ideal code) at each point
POINTS = [(0, 921.365), (5, 936.754), (10, 952.113), (15, 967.442), (20, 982.742), (25, 998.013), (30, 1013.256), (35, 1028.471), (40, 1043.659), (45, 1058.819), (50, 1073.953), (55, 1089.061), (60, 1104.143), (65, 1119.199), (70, 1134.230)]

# temperature = C0 + C1 * code + C2 * code ** 2
C0 = -282.5674579318002
C1 = 0.2886639655253085
C2 = 1.9555451288845823e-05
