* two HBTs at 1.4 V and 1.2 V, the higher one listed first
.subckt micromixer VCC VSS RFIN LOP LON IFP IFN EN1 EN2
RB1 VCC CB 1.9k
RB2 CB VSS 1.4k
XQB CB VSS VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
RA1 VCC CA 2.1k
RA2 CA VSS 1.2k
XQA CA VSS VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
RRF RFIN VSS 1meg
RLOP LOP VSS 1meg
RLON LON VSS 1meg
RIFP IFP VSS 1meg
RIFN IFN VSS 1meg
REN1 EN1 VSS 10k
REN2 EN2 VSS 10k
.ends micromixer
