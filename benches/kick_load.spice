* Charge kick load
.subckt kick_load pin vdd vss tstart=1u count=0
.param period = 1u

* phases, kicking without end when count is 0
vphi1 phi1_src vss pulse(0 {vdd} {tstart} 2n 2n 98n {period} {count})
vphi1b phi1b_src vss pulse({vdd} 0 {tstart} 2n 2n 98n {period} {count})
vphi2 phi2_src vss pulse(0 {vdd} {tstart+110n} 2n 2n 878n {period} {count})
vphi2b phi2b_src vss pulse({vdd} 0 {tstart+110n} 2n 2n 878n {period} {count})
rphi1 phi1_src phi1 100
rphi1b phi1b_src phi1b 100
rphi2 phi2_src phi2 100
rphi2b phi2b_src phi2b 100

* kick capacitor
xck kick vss mim_load cval=2e-12

* discharge gate
xmn1 kick phi1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp1 kick phi1b vss vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* dump gate
xmn2 kick phi2 pin vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2 kick phi2b pin vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends kick_load
