* drive: on-current per um of the macro's device types

* bias each device at |Vgs| = |Vds| = vdd, W = 1 um, at the bitcell's lengths
Vdn dn 0 {vdd}
Vdl dl 0 {vdd}
Vg g 0 {vdd}
Xn dn g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xl dl g 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vs s 0 {vdd}
Vdp dp 0 0
Xp dp 0 s s sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.control
* print the currents as magnitudes
op
let in_ua_um = -i(vdn)*1e6
let lvt_ua_um = -i(vdl)*1e6
let ip_ua_um = i(vdp)*1e6
print in_ua_um lvt_ua_um ip_ua_um
quit
.endc
.end
