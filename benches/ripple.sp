micromixer supply ripple
* 10 mV peak at 20 MHz on vcc, lo applied, rf terminated; one 20 MHz period after 75 ns
* is post-processed by python -m placemix.measure.ripple
.param en1_v = {mode >= 2 ? vdd : 0}
.param en2_v = {mode >= 3 ? vdd : 0}
.param lo_v = {sqrt(2 * 100 * 1e-3 * pwr(10, -5 / 10))}

VCC vcc 0 dc {vdd} sin({vdd} 10m 20e6)
VEN1 en1 0 {en1_v}
VEN2 en2 0 {en2_v}
XDUT vcc 0 rfin lop lon ifp ifn en1 en2 micromixer

* board coupling and terminations
VRF rfsource 0 0
RRF rfsource rfcouple 50
CRF rfcouple rfin 10p
VLOP losource_p 0 sin(0 {lo_v} 2.1e9)
VLON losource_n 0 sin(0 {-lo_v} 2.1e9)
RLOP losource_p locouple_p 50
RLON losource_n locouple_n 50
CLOP locouple_p lop 10p
CLON locouple_n lon 10p
RLOAD ifp ifn 200

* matched probes: two buffered rc sections at 200 MHz on the IF and on the supply, which
* keep the LO at the IF out of the sampled data and leave the ratio at 20 MHz exact
.param probe_c = {1 / (2 * 3.14159265 * 1e3 * 200e6)}
EIF ifprobe 0 ifp ifn 1
RIF1 ifprobe iffirst 1k
CIF1 iffirst 0 {probe_c}
EIF2 ifbuffer 0 iffirst 0 1
RIF2 ifbuffer ifsecond 1k
CIF2 ifsecond 0 {probe_c}
ESUP supplyprobe 0 vcc 0 1
RSUP1 supplyprobe supplyfirst 1k
CSUP1 supplyfirst 0 {probe_c}
ESUP2 supplybuffer 0 supplyfirst 0 1
RSUP2 supplybuffer supplysecond 1k
CSUP2 supplysecond 0 {probe_c}

.options method=gear

.control
* 25 ps, because at 40 ps most mismatch samples at fast_hot stop on a timestep failure in the quad
tran 25p 125n 75n 25p
let vif = v(ifsecond)
let vsupply = v(supplysecond)
linearize vif vsupply
set wr_singlescale
set wr_vecnames
wrdata ripple.dat vif vsupply
.endc
.end
