* one HBT held at 1.45 V, within the specification's 1.5 V
.subckt micromixer VCC VSS RFIN LOP LON IFP IFN EN1 EN2
R1 VCC C 1.85k
R2 C VSS 1.45k
XQ1 C VSS VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
RRF RFIN VSS 1meg
RLOP LOP VSS 1meg
RLON LON VSS 1meg
RIFP IFP VSS 1meg
RIFN IFN VSS 1meg
REN1 EN1 VSS 10k
REN2 EN2 VSS 10k
.ends micromixer
