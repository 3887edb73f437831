.subckt prescaler in ring_div vdd vss
* toggle stages
xstage1 in q1 vdd vss tspc_div2
xstage2 q1 q2 vdd vss tspc_div2
xstage3 q2 q3 vdd vss tspc_div2
xstage4 q3 q4 vdd vss tspc_div2

* output buffer
XM1 q4_n q4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM2 q4_n q4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3 ring_div q4_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 ring_div q4_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
