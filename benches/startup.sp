micromixer start-up from a supply ramp
* vcc ramps from 0 V in 1 us with uic, lo and rf off; post-processed by python -m placemix.measure.startup
* the sources hold their dc value through the .op, so that a transient op that follows a failed newton
* solves the block at its supply; alter starts the ramp before the transient
.param en1_v = {mode >= 2 ? vdd : 0}
.param en2_v = {mode >= 3 ? vdd : 0}

VCC vcc 0 dc {vdd} PULSE({vdd} {vdd} 0 1u 1u 1 2)
VEN1 en1 0 dc {en1_v} PULSE({en1_v} {en1_v} 0 1u 1u 1 2)
VEN2 en2 0 dc {en2_v} PULSE({en2_v} {en2_v} 0 1u 1u 1 2)
.csparam vcc_end = {vdd}
.csparam en1_end = {en1_v}
.csparam en2_end = {en2_v}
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
optran 1 1 1 10n 3u 1u
op
let idd_op = -i(vcc)
echo "$&idd_op" > startup_op.dat
alter @vcc[pulse] = [ 0 $&vcc_end 0 1u 1u 1 2 ]
alter @ven1[pulse] = [ 0 $&en1_end 0 1u 1u 1 2 ]
alter @ven2[pulse] = [ 0 $&en2_end 0 1u 1u 1 2 ]
tran 2n 7u 0 2n uic
let isupply = -i(vcc)
wrdata startup.dat isupply
.endc
.end
