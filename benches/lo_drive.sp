micromixer lo drive at the quad bases
* -5 dBm available from a 100 ohm differential source at 2.1 GHz, rf terminated, no rf signal
.param en1_v = {mode >= 2 ? vdd : 0}
.param en2_v = {mode >= 3 ? vdd : 0}
.param lo_v = {sqrt(2 * 100 * 1e-3 * pwr(10, -5 / 10))}

VCC vcc 0 {vdd}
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

.options method=gear

.control
tran 2p 12n 7n 2p
let quad = v(xdut.qbp) - v(xdut.qbn)
let buffer = v(xdut.xbuffer.bp) - v(xdut.xbuffer.bn)
let input = v(lop) - v(lon)
meas tran quad_high max quad
meas tran quad_low min quad
meas tran buffer_high max buffer
meas tran buffer_low min buffer
meas tran input_high max input
meas tran input_low min input
let lo_quad_vpk = (quad_high - quad_low) / 2
let lo_buffer_vpk = (buffer_high - buffer_low) / 2
let lo_input_vpk = (input_high - input_low) / 2
print lo_quad_vpk lo_buffer_vpk lo_input_vpk
.endc
.end
