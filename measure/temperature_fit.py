"""Fixed transfer from code to temperature (generated file; do not edit)

Written by scripts/fit_temperature.py from the model bench at the typical corner (signoff sim ...
model, tt_1v80_27C, no mismatch): the model's ideal code 2048 mu at 1.8 V, with its parameters from
the corner's block runs and res_xhigh_po's coefficient as the kit states it. The fit's largest
residual is 0.001 C.
"""

# (temperature in C, ideal code) at each point
POINTS = [(0, 909.956), (5, 924.991), (10, 939.992), (15, 954.958), (20, 969.891), (25, 984.791), (30, 999.658), (35, 1014.493), (40, 1029.296), (45, 1044.067), (50, 1058.808), (55, 1073.518), (60, 1088.198), (65, 1102.847), (70, 1117.467)]

# temperature = C0 + C1 * code + C2 * code ** 2
C0 = -282.07779253510176
C1 = 0.28771514410474036
C2 = 2.4478181723283308e-05
