micromixer two-tone
* rf 2165 and 2175 MHz at -25 dBm each from 50 ohm, lo 2100 MHz at -5 dBm from 100 ohm differential;
* the 200 ns window after 40 ns is post-processed by python -m placemix.measure.twotone
.param en1_v = {mode >= 2 ? vdd : 0}
.param en2_v = {mode >= 3 ? vdd : 0}
.param lo_v = {sqrt(2 * 100 * 1e-3 * pwr(10, -5 / 10))}
.param rf_v = {sqrt(8 * 50 * 1e-3 * pwr(10, -25 / 10))}

VCC vcc 0 {vdd}
VEN1 en1 0 {en1_v}
VEN2 en2 0 {en2_v}
XDUT vcc 0 rfin lop lon ifp ifn en1 en2 micromixer

* board coupling and terminations
VRF1 rfsource rftone 0 sin(0 {rf_v} 2.165e9)
VRF2 rftone 0 0 sin(0 {rf_v} 2.175e9)
RRF rfsource rfcouple 50
CRF rfcouple rfsense 10p
VIRF rfsense rfin 0
VLOP losource_p 0 sin(0 {lo_v} 2.1e9)
VLON losource_n 0 sin(0 {-lo_v} 2.1e9)
RLOP losource_p locouple_p 50
RLON losource_n locouple_n 50
CLOP locouple_p lop 10p
CLON locouple_n lon 10p
RLOAD ifp ifn 200

.options method=gear

.control
tran 20p 240n 40n 20p
let vif = v(ifp) - v(ifn)
let vrf = v(rfin)
let irf = i(virf)
let vsource = v(rfsource)
let isupply = -i(vcc)
linearize vif vrf irf vsource isupply
set wr_singlescale
set wr_vecnames
wrdata twotone.dat vif vrf irf vsource isupply
.endc
.end
