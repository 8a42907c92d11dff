* int2 second integrator

* Everything of int2 but ota2, so that a bench can break the loop at the OTA outputs
.subckt int2_core x1p x1n vcm ibias vref rst rstb phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db
+ x2p x2n s2p s2n cmc VDD VSS
xsc x1p x1n vcm s2p s2n x2p x2n phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db rst rstb VDD VSS int2_sc
xcmfb x2p x2n cmc vcm vref phi1 phi1b phi2 phi2b rst VDD VSS cmfb2
xwires x1p x1n vcm ibias vref s2p s2n x2p x2n cmc VSS int2_wires
.ends int2_core

.subckt int2 x1p x1n vcm ibias rst rstb phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db x2p x2n VDD VSS
xota s2n s2p x2p x2n cmc ibias vref VDD VSS ota2
xcore x1p x1n vcm ibias vref rst rstb phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db
+ x2p x2n s2p s2n cmc VDD VSS int2_core
.ends int2

.include int2_wires.spice
