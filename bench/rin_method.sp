* rin_method: Re(Zin) methods of the startup and sparam benches on a known network
* ------------------------------------------------------------------
* rin_method.sp  known answer for the two Re(Zin) methods
* ------------------------------------------------------------------
* Three copies of one kit network (res_high_po of about 51 ohm, a MIM
* of about 117 fF and the 300 fF pad) stand in for the macro's input.
* The first is driven exactly as in startup.sp, the second by the ports
* and band sweep of sparam_measure.sp, the third by an AC current for
* the true impedance.

* The startup deck runs with trtol=1, which ngspice sets for its XSPICE
* devices, so the time step here follows the same rule.
.option reltol=1e-4 trtol=1

* ------------------------------------------------------------------
* Transient copy, source and stimulus of startup.sp
* ------------------------------------------------------------------
vgate     tone_gate 0 pwl(0 0 939n 0 940n 1 961n 1 962n 0 3.099u 0 3.1u 1)
btone     emf 0 v = 0.001*sin(2*pi*1.6e9*time)*v(tone_gate)
rsource   emf src_r 50
vsense    src_r src 0
csource   src rf_in 47p
cpad      rf_in 0 300f
vpace     pace_gate 0 pwl(0 0 948n 0 949n 1 961n 1 962n 0 3.108u 0 3.109u 1)
bpace     pace 0 v = sin(2*pi*1.6e9*time)*v(pace_gate)
rpace     pace pace_c 1k
cpace     pace_c 0 1p

xrt1      rf_in 0 0 sky130_fd_pr__res_high_po w=5.5 l=3.1
xrt2      rf_in 0 0 sky130_fd_pr__res_high_po w=5.5 l=3.1
xrt3      rf_in 0 0 sky130_fd_pr__res_high_po w=5.5 l=3.1
xrt4      rf_in 0 0 sky130_fd_pr__res_high_po w=5.5 l=3.1
xrt5      rf_in 0 0 sky130_fd_pr__res_high_po w=5.5 l=3.1
xct       rf_in 0 sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5

* ------------------------------------------------------------------
* Port copy, ports of sparam_measure.sp
* ------------------------------------------------------------------
vport1    port1 0 dc 0 ac 1 portnum 1 z0 50
cport1    port1 port_in 47p
cpadp     port_in 0 300f
vport2    port2 0 dc 0 ac 0 portnum 2 z0 50
rport2    port2 0 50

xrp1      port_in 0 0 sky130_fd_pr__res_high_po w=5.5 l=3.1
xrp2      port_in 0 0 sky130_fd_pr__res_high_po w=5.5 l=3.1
xrp3      port_in 0 0 sky130_fd_pr__res_high_po w=5.5 l=3.1
xrp4      port_in 0 0 sky130_fd_pr__res_high_po w=5.5 l=3.1
xrp5      port_in 0 0 sky130_fd_pr__res_high_po w=5.5 l=3.1
xcp       port_in 0 sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5

.csparam Rbase=50

* ------------------------------------------------------------------
* Current-driven copy for the true impedance
* ------------------------------------------------------------------
idrive    0 drive_in dc 0 ac 1
cpadd     drive_in 0 300f

xrd1      drive_in 0 0 sky130_fd_pr__res_high_po w=5.5 l=3.1
xrd2      drive_in 0 0 sky130_fd_pr__res_high_po w=5.5 l=3.1
xrd3      drive_in 0 0 sky130_fd_pr__res_high_po w=5.5 l=3.1
xrd4      drive_in 0 0 sky130_fd_pr__res_high_po w=5.5 l=3.1
xrd5      drive_in 0 0 sky130_fd_pr__res_high_po w=5.5 l=3.1
xcd       drive_in 0 sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5

.control
set wr_vecnames
set wr_singlescale

sp lin 33 0.8g 2.4g
wrs2p band.s2p

ac lin 3 1.5g 1.7g
let truth = real(v(drive_in))
wrdata truth.dat truth

save v(src) i(vsense)
tran 2n 3.121u
wrdata rin_method.dat v(src) i(vsense)
.endc

.end
