* the highest VCE, 1.65 V, is on an HBT in a nested cell whose emitter is an inner net; another HBT is at 1.3 V
.subckt stack TOP BOTTOM
XQ TOP VSSI MID VSSI npn13G2 Nx=1 le=0.9u we=0.07u
RMID MID BOTTOM 1meg
RV VSSI BOTTOM 0.001
.ends stack
.subckt micromixer VCC VSS RFIN LOP LON IFP IFN EN1 EN2
R1 VCC C 1.65k
R2 C VSS 1.65k
XS C VSS stack
XQ2 RFIN VSS VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
RRF VCC RFIN 2.0k
RRF2 RFIN VSS 1.3k
RLOP LOP VSS 1meg
RLON LON VSS 1meg
RIFP IFP VSS 1meg
RIFN IFN VSS 1meg
REN1 EN1 VSS 10k
REN2 EN2 VSS 10k
.ends micromixer
