micromixer start-up from a supply ramp
* vcc ramps from 0 V in 1 us with uic, lo and rf off; post-processed by python -m placemix.measure.startup
.param en1_v = {mode >= 2 ? vdd : 0}
.param en2_v = {mode >= 3 ? vdd : 0}

VCC vcc 0 dc {vdd} PWL(0 0 1u {vdd})
VEN1 en1 0 dc {en1_v} PWL(0 0 1u {en1_v})
VEN2 en2 0 dc {en2_v} PWL(0 0 1u {en2_v})
XDUT vcc 0 rfin lop lon ifp ifn en1 en2 micromixer

* board coupling and terminations
VRF rfsource 0 0
RRF rfsource rfcouple 50
CRF rfcouple rfin 10p
VLO losource 0 0
RLOP losource locouple_p 50
RLON losource locouple_n 50
CLOP locouple_p lop 10p
CLON locouple_n lon 10p
RLOAD ifp ifn 200

.options method=gear abstol=1e-11

.control
op
let idd_op = -i(vcc)
echo "$&idd_op" > startup_op.dat
tran 2n 7u 0 2n uic
let isupply = -i(vcc)
wrdata startup.dat isupply
.endc
.end
