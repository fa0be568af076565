micromixer bias dac unit current and outputs
* device probes name one unit of branch A; python -m placemix.measure.extracted renames it for an extracted dac
.param en1_v = {mode >= 2 ? vdd : 0}
.param en2_v = {mode >= 3 ? vdd : 0}

VCC vcc 0 {vdd}
VEN1 en1 0 {en1_v}
VEN2 en2 0 {en2_v}
XDUT vcc 0 rfin lop lon ifp ifn en1 en2 micromixer

* board coupling and terminations, LO off
VRF rfsource 0 0
RRF rfsource rfcouple 50
CRF rfcouple rfin 10p
VLO losource 0 0
RLOP losource locouple_p 50
RLON losource locouple_n 50
CLOP locouple_p lop 10p
CLON locouple_n lon 10p
RLOAD ifp ifn 200

.control
op
let unit_ua = abs(@n.xdut.xdac.xpa1.nsg13_hv_pmos[ids]) * 1e6
let vbq_v = v(xdut.vbq)
let vlb_v = v(xdut.vlb)
let idd_ma = -i(vcc) * 1e3
print unit_ua vbq_v vlb_v idd_ma
.endc
.end
