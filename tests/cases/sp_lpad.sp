L-pad written as the sp bench writes its files: series 100 ohm, 50 ohm to ground at one port
* K and mu known in closed form (tests/test_sp_post.py): with the shunt at port 2, S11 = 1/7,
* S22 = -3/7, S21 = S12 = 2/7, K = 5, mu = 2; with the ports swapped (the cm files), mu = 5.
* ngspice needs Rbase in every new plot before wrs2p, so it is set after each sp.
.param swap=0
V1 p1 0 dc 0 ac 1 portnum 1 z0=100
R1 p1 p2 100
R2a p2 0 {swap ? 1e12 : 50}
R2b p1 0 {swap ? 50 : 1e12}
V2 p2 0 dc 0 ac 0 portnum 2 z0=100
.control
sp lin 1 1.75e9 1.75e9
let Rbase = 100
wrs2p sp_gain.s2p
sp dec 50 1e8 1e10
let Rbase = 100
wrs2p sp_dm.s2p
sp lin 1 1.75e9 1.75e9
let Rbase = 100
wrs2p sp_dm_f0.s2p
alterparam swap=1
reset
sp dec 50 1e8 1e10
let Rbase = 100
wrs2p sp_cm.s2p
sp lin 1 1.75e9 1.75e9
let Rbase = 100
wrs2p sp_cm_f0.s2p
.endc
.end
