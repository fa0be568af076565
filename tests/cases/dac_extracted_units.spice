* extracted bias dac pieces for the unit probe of python -m placemix.measure.extracted
.subckt bias_dac VCC VSS EN1 EN2 IBIAS VBQ TAIL VLB
X1 VCC__label0xt111 VCC__label0xt109 VCC__label0xt110 VCC__label0xt0 sg13_hv_pmos w=4u l=2u
X7 ng__a_1542_n4794t0 pg__a_1142_n8262t55 VCC__label0xt20 VCC__label0xt0 sg13_hv_pmos w=4u l=2u
X9 gn__a_2542_n4794t0 pg__a_1142_n8262t56 VCC__label0xt21 VCC__label0xt0 sg13_hv_pmos w=4u l=2u
X12 gn gn a VSS sg13_hv_nmos w=6u l=6u
.ends bias_dac
