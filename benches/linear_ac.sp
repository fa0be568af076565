micromixer linear ac, quad replaced by its linearised switching gain
* rf at 2165 MHz from 50 ohm with the lo off
* python -m placemix.measure.linear_ac writes micromixer_linear.spice into the run folder and sets the params
* switching_gain and quad_emitter_v from an lo_drive run of the real block
.param en1_v = {mode >= 2 ? vdd : 0}
.param en2_v = {mode >= 3 ? vdd : 0}
.include micromixer_linear.spice

VCC vcc 0 {vdd}
VEN1 en1 0 {en1_v}
VEN2 en2 0 {en2_v}
XDUT vcc 0 rfin lop lon ifp ifn en1 en2 micromixer_linear

* board coupling and terminations
VRF rfsource 0 dc 0 ac 1
RRF rfsource rfcouple 50
CRF rfcouple rfsense 10p
VIRF rfsense rfin 0
VLO losource 0 0
RLOP losource locouple_p 50
RLON losource locouple_n 50
CLOP locouple_p lop 10p
CLON locouple_n lon 10p
RLOAD ifp ifn 200

.control
ac lin 1 2.165e9 2.165e9
let gain = (v(ifp) - v(ifn)) / v(rfin)
let zin = v(rfin) / i(virf)
let gain_db = db(gain)
let zin_re = real(zin)
let zin_im = imag(zin)
print gain_db zin_re zin_im
.endc
.end
