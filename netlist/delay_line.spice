.subckt delay_line in0 o1 o2 o3 o4 p1_n p2_n p3_n p4_n en12 en34 vbn vbp vdd vss
* lead unit
xunit0 in0 line_start p0_n vdd vbn vbp vdd vss delay_unit

* firing units
xunit1 line_start o1 p1_n en12 vbn vbp vdd vss delay_unit
xunit2 o1 o2 p2_n en12 vbn vbp vdd vss delay_unit
xunit3 o2 o3 p3_n en34 vbn vbp vdd vss delay_unit
xunit4 o3 o4 p4_n en34 vbn vbp vdd vss delay_unit

* load unit
xunit5 o4 line_end p5_n vdd vbn vbp vdd vss delay_unit

* merge input copies on the unused pulses
XM1 vss p0_n vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XM2 vss p0_n vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XM3 vdd p0_n vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XM4 vss p5_n vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XM5 vss p5_n vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XM6 vdd p5_n vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* mux input copies on the inner outputs
* o1 to o4 carry the real mux inputs, so line_start and line_end get the same gates
XM7 vss line_start vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM8 vdd line_start vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9 vss line_end vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM10 vdd line_end vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* stands in for the wire load that o1 to o4 carry between blocks
XM11 vss line_start vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
.ends
