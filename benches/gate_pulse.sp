Switch-gate pulse widths from four line pulses, switch driver alone

.include ../build/xschem/switch_driver.spice
.param vdd=1.8

* line pulses: low for p_width at half supply, one stage delay apart, as the delay line
* gives them at its trimmed code; the corner sets p_width from the line's own bench
.param td=240p p_width=105p edge=50p start=1n

vsup vdd_tx 0 {vdd}
vkick kick_en 0 {vdd}

* inputs: linear 50 ps edges through 100 ohm, the same on all four
.param t1={start} t2={start+td} t3={start+2*td} t4={start+3*td}
vp1 p1_s 0 pwl(0 {vdd} {t1-edge/2} {vdd} {t1+edge/2} 0 {t1+p_width-edge/2} 0 {t1+p_width+edge/2} {vdd})
vp2 p2_s 0 pwl(0 {vdd} {t2-edge/2} {vdd} {t2+edge/2} 0 {t2+p_width-edge/2} 0 {t2+p_width+edge/2} {vdd})
vp3 p3_s 0 pwl(0 {vdd} {t3-edge/2} {vdd} {t3+edge/2} 0 {t3+p_width-edge/2} 0 {t3+p_width+edge/2} {vdd})
vp4 p4_s 0 pwl(0 {vdd} {t4-edge/2} {vdd} {t4+edge/2} 0 {t4+p_width-edge/2} 0 {t4+p_width+edge/2} {vdd})
rp1 p1_s p1_n 100
rp2 p2_s p2_n 100
rp3 p3_s p3_n 100
rp4 p4_s p4_n 100

xdut p1_n p2_n p3_n p4_n kick_en out vdd_tx 0 switch_driver

* tank stand-in: the coil and the antenna's 50 ohm, without the tank capacitor and package
lcoil vdd_tx out 0.9n
rload vdd_tx out 50

.save v(xdut.gate) v(p1_n) v(p2_n) v(p3_n) v(p4_n)
.tran 1p 2.6n

* gate pulses above half supply
.meas tran gate_up1 when v(xdut.gate)={vdd/2} rise=1
.meas tran gate_down1 when v(xdut.gate)={vdd/2} fall=1
.meas tran gate_up2 when v(xdut.gate)={vdd/2} rise=2
.meas tran gate_down2 when v(xdut.gate)={vdd/2} fall=2
.meas tran gate_up3 when v(xdut.gate)={vdd/2} rise=3
.meas tran gate_down3 when v(xdut.gate)={vdd/2} fall=3
.meas tran gate_up4 when v(xdut.gate)={vdd/2} rise=4
.meas tran gate_down4 when v(xdut.gate)={vdd/2} fall=4
.meas tran gate_width1_ps param='(gate_down1 - gate_up1) * 1e12'
.meas tran gate_width2_ps param='(gate_down2 - gate_up2) * 1e12'
.meas tran gate_width3_ps param='(gate_down3 - gate_up3) * 1e12'
.meas tran gate_width4_ps param='(gate_down4 - gate_up4) * 1e12'
.meas tran gate_width_min_ps param='min(min(gate_width1_ps, gate_width2_ps), min(gate_width3_ps, gate_width4_ps))'
.meas tran gate_width_max_ps param='max(max(gate_width1_ps, gate_width2_ps), max(gate_width3_ps, gate_width4_ps))'

* delay from each line pulse to its gate pulse, and the width the chain takes off it
.meas tran line_down1 when v(p1_n)={vdd/2} fall=1
.meas tran line_down2 when v(p2_n)={vdd/2} fall=1
.meas tran line_down3 when v(p3_n)={vdd/2} fall=1
.meas tran line_down4 when v(p4_n)={vdd/2} fall=1
.meas tran line_up1 when v(p1_n)={vdd/2} rise=1
.meas tran line_up2 when v(p2_n)={vdd/2} rise=1
.meas tran line_up3 when v(p3_n)={vdd/2} rise=1
.meas tran line_up4 when v(p4_n)={vdd/2} rise=1
.meas tran delay1_ps param='(gate_up1 - line_down1) * 1e12'
.meas tran delay2_ps param='(gate_up2 - line_down2) * 1e12'
.meas tran delay3_ps param='(gate_up3 - line_down3) * 1e12'
.meas tran delay4_ps param='(gate_up4 - line_down4) * 1e12'
.meas tran delay_spread_ps param='max(max(delay1_ps, delay2_ps), max(delay3_ps, delay4_ps)) - min(min(delay1_ps, delay2_ps), min(delay3_ps, delay4_ps))'
.meas tran loss1_ps param='(line_up1 - line_down1) * 1e12 - gate_width1_ps'
.meas tran loss2_ps param='(line_up2 - line_down2) * 1e12 - gate_width2_ps'
.meas tran loss3_ps param='(line_up3 - line_down3) * 1e12 - gate_width3_ps'
.meas tran loss4_ps param='(line_up4 - line_down4) * 1e12 - gate_width4_ps'
.end
