micromixer input match, lo off
.param en1_v = {mode >= 2 ? vdd : 0}
.param en2_v = {mode >= 3 ? vdd : 0}

VCC vcc 0 {vdd}
VEN1 en1 0 {en1_v}
VEN2 en2 0 {en2_v}
XDUT vcc 0 rfin lop lon ifp ifn en1 en2 micromixer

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
let zin = v(rfin) / i(virf)
let zin_re = real(zin)
let zin_im = imag(zin)
print zin_re zin_im
.endc
.end
