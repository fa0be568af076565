micromixer bias dac operating point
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

.options method=gear

.control
* where gmin and source stepping fail, a transient with the supply ramped in 1 us, as at power-up, finds the op;
* gear, as a trapezoidal transient op left one fast_hot sample 2 % off its dc point
optran 1 1 1 10n 3u 1u
op

* one reference unit, PA1 of branch A
let unit = abs(@n.xdut.xdac.xpa1.nsg13_hv_pmos[ids])
let unit_gm = @n.xdut.xdac.xpa1.nsg13_hv_pmos[gm]

* the sums hold the unit counts of [dac.counts] and must be edited with them
let ibias = 0
let ibias = ibias + @n.xdut.xdac.xpc1.nsg13_hv_pmos[ids] + @n.xdut.xdac.xpc2.nsg13_hv_pmos[ids] + @n.xdut.xdac.xpc3.nsg13_hv_pmos[ids] + @n.xdut.xdac.xpc4.nsg13_hv_pmos[ids]
let ibias = ibias + @n.xdut.xdac.xpc5.nsg13_hv_pmos[ids] + @n.xdut.xdac.xpc6.nsg13_hv_pmos[ids] + @n.xdut.xdac.xpc7.nsg13_hv_pmos[ids] + @n.xdut.xdac.xpc8.nsg13_hv_pmos[ids]
let ibias = ibias + @n.xdut.xdac.xpc9.nsg13_hv_pmos[ids] + @n.xdut.xdac.xpc10.nsg13_hv_pmos[ids] + @n.xdut.xdac.xpc11.nsg13_hv_pmos[ids] + @n.xdut.xdac.xpc12.nsg13_hv_pmos[ids]
let ibias = ibias + @n.xdut.xdac.xsw1.nsg13_hv_pmos[ids] + @n.xdut.xdac.xsw2.nsg13_hv_pmos[ids]
let tail = @n.xdut.xdac.xsw3.nsg13_hv_nmos[ids] + @n.xdut.xdac.xsw4.nsg13_hv_nmos[ids]
let tail = tail + @n.xdut.xdac.xnt1.nsg13_hv_nmos[ids] + @n.xdut.xdac.xnt2.nsg13_hv_nmos[ids] + @n.xdut.xdac.xnt3.nsg13_hv_nmos[ids] + @n.xdut.xdac.xnt4.nsg13_hv_nmos[ids]
let tail = tail + @n.xdut.xdac.xnt5.nsg13_hv_nmos[ids] + @n.xdut.xdac.xnt6.nsg13_hv_nmos[ids] + @n.xdut.xdac.xnt7.nsg13_hv_nmos[ids] + @n.xdut.xdac.xnt8.nsg13_hv_nmos[ids]
let tail = tail + @n.xdut.xdac.xnt9.nsg13_hv_nmos[ids] + @n.xdut.xdac.xnt10.nsg13_hv_nmos[ids] + @n.xdut.xdac.xnt11.nsg13_hv_nmos[ids] + @n.xdut.xdac.xnt12.nsg13_hv_nmos[ids]
let tail = tail + @n.xdut.xdac.xnt13.nsg13_hv_nmos[ids] + @n.xdut.xdac.xnt14.nsg13_hv_nmos[ids] + @n.xdut.xdac.xnt15.nsg13_hv_nmos[ids] + @n.xdut.xdac.xnt16.nsg13_hv_nmos[ids]
let tail = tail + @n.xdut.xdac.xnt17.nsg13_hv_nmos[ids] + @n.xdut.xdac.xnt18.nsg13_hv_nmos[ids] + @n.xdut.xdac.xnt19.nsg13_hv_nmos[ids] + @n.xdut.xdac.xnt20.nsg13_hv_nmos[ids]
let tail = tail + @n.xdut.xdac.xnt21.nsg13_hv_nmos[ids] + @n.xdut.xdac.xnt22.nsg13_hv_nmos[ids]

* figures
let unit_ua = unit * 1e6
let unit_gmid = unit_gm / unit
let ibias_ua = ibias * 1e6
let ibias_units = ibias / unit
let tail_ma = tail * 1e3
let vbq_v = v(xdut.vbq)
let vlb_v = v(xdut.vlb)
let vce_q1_v = v(xdut.xcore.rfp) - v(xdut.xcore.e1)
let vce_q4_v = v(xdut.xcore.rfn) - v(xdut.xcore.c3)
let vce_quad_v = min(v(ifp), v(ifn)) - max(v(xdut.xcore.rfp), v(xdut.xcore.rfn))
let vbq_shift_v = v(xdut.vbq) - v(xdut.ibias)
let idd_ma = -i(vcc) * 1e3
let follower_ua = @n.xdut.xdac.xnf.nsg13_hv_nmos[ids] * 1e6
let replica_ua = @n.xdut.xdac.xnc.nsg13_hv_nmos[ids] * 1e6
let k_v = v(xdut.xdac.k)
let kick_pa = @n.xdut.xdac.xnk.nsg13_hv_nmos[ids] * 1e12
print unit_ua unit_gmid ibias_ua ibias_units tail_ma vbq_v vbq_shift_v vlb_v vce_q1_v vce_q4_v vce_quad_v idd_ma
print follower_ua replica_ua k_v kick_pa
.endc
.end
