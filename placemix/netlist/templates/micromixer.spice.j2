* micromixer: micromixer core, lo buffer and three-mode bias dac
.subckt micromixer VCC VSS RFIN LOP LON IFP IFN EN1 EN2
XCORE VCC VSS RFIN QBP QBN IFP IFN IBIAS VBQ mixer_core
XBUFFER VCC VSS LOP LON QBP QBN TAIL VLB lo_buffer
XDAC VCC VSS EN1 EN2 IBIAS VBQ TAIL VLB bias_dac
.ends micromixer
