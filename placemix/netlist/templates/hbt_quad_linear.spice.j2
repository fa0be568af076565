* hbt_quad_linear: the quad as its linearised switching gain, emitters held at the measured dc level
.subckt hbt_quad_linear IFP IFN LOP LON RFP RFN VSS
* emitter hold and current sense
VEP EP VSS {quad_emitter_v}
VEN EN VSS {quad_emitter_v}
VIP EP RFP 0
VIN EN RFN 0
* collector currents
FPP IFP VSS VIP {(1 + switching_gain) / 2}
FPN IFP VSS VIN {(1 - switching_gain) / 2}
FNP IFN VSS VIP {(1 - switching_gain) / 2}
FNN IFN VSS VIN {(1 + switching_gain) / 2}
.ends hbt_quad_linear
