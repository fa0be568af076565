* input pair at 0.5 V and 0.3 V, quad at 0.9 V and 0.7 V, in a core and a quad named as in the block
.subckt hbt_quad IFP IFN RFP VSS
XQ5A IFP CQ5 RFP VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQ6A IFN CQ6 RFP VSS npn13G2 Nx=1 le=0.9u we=0.07u
RQ5 IFP CQ5 1meg
RQ6 IFN CQ6 1meg
.ends hbt_quad
.subckt mixer_core VCC VSS IFP IFN
XQUAD IFP IFN RFP VSS hbt_quad
XQ1A RFP B1 E1 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQ4A RFN B4 E4 VSS npn13G2 Nx=1 le=0.9u we=0.07u
VRFP RFP VSS 1.2
VRFN RFN VSS 1.2
VE1 E1 VSS 0.7
VE4 E4 VSS 0.9
VB1 B1 VSS 0.2
VB4 B4 VSS 0.2
.ends mixer_core
.subckt micromixer VCC VSS RFIN LOP LON IFP IFN EN1 EN2
XCORE VCC VSS IFP IFN mixer_core
VIFP IFP VSS 2.1
VIFN IFN VSS 1.9
RRF RFIN VSS 1meg
RLOP LOP VSS 1meg
RLON LON VSS 1meg
REN1 EN1 VSS 10k
REN2 EN2 VSS 10k
.ends micromixer
