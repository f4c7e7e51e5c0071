v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -400 -240 0 0 0.4 0.4 {}
T {Each deep n-well is a port of its own, tied outside the block
(DNW1 to VSS, DNW2 to N2, DNW4 to VRAIL). D1's p-well PW1 is a
port too, tied to VSS at the top, so a netlist scan can tell
it from the substrate. The well junctions are in the wells leaf.} -400 280 0 0 0.25 0.25 {}
T {DIODES} -40 -240 0 0 0.4 0.4 {}
T {All four diodes are identical, so each stage drops the same V_d.
Two stages suit a V_d near 0.5 V: three or four stages need more
input power at the sensitivity point, and the width is flat
between 20 and 40 um (see the multiplier sizing note).
Each p-well sits on its own diode's anode, so the well junctions
conduct only in the diode's forward direction.} -40 -200 0 0 0.25 0.25 {}
T {deep n-well DNW1 on VSS, p-well PW1 on VSS;
N1 swings below VSS, and the well collects
what its n+ injects} -60 60 0 0 0.2 0.2 {}
T {deep n-well DNW2} 240 60 0 0 0.2 0.2 {}
T {shared deep n-well DNW4} 540 60 0 0 0.2 0.2 {}
T {CAPACITORS} -40 180 0 0 0.4 0.4 {}
T {Bottom plate (c1, metal 3) on RF_IN or VSS, so its substrate
parasitic lands on a driven node. 20 x 20 um would cost about
0.1 dB of sensitivity (match bench estimate with 30 um diodes).} -40 210 0 0 0.25 0.25 {}
T {coupling} -60 380 0 0 0.2 0.2 {}
T {hold} 260 380 0 0 0.2 0.2 {}
T {coupling} 560 380 0 0 0.2 0.2 {}
T {reservoir} 860 380 0 0 0.2 0.2 {}
C {devices/iopin.sym} -360 -180 0 0 {name=p1 lab=RF_IN}
C {devices/iopin.sym} -360 -140 0 0 {name=p2 lab=VRAIL}
C {devices/iopin.sym} -360 -100 0 0 {name=p3 lab=VSS}
C {devices/iopin.sym} -360 -60 0 0 {name=p48 lab=N1}
C {devices/iopin.sym} -360 -20 0 0 {name=p49 lab=N2}
C {devices/iopin.sym} -360 20 0 0 {name=p50 lab=N3}
C {devices/iopin.sym} -360 60 0 0 {name=p53 lab=PW1}
C {devices/iopin.sym} -360 100 0 0 {name=p54 lab=DNW1}
C {devices/iopin.sym} -360 140 0 0 {name=p51 lab=DNW2}
C {devices/iopin.sym} -360 180 0 0 {name=p52 lab=DNW4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1
W=20
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=p4 lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=p5 lab=VSS}
C {devices/lab_pin.sym} 20 30 0 1 {name=p6 lab=N1}
C {devices/lab_pin.sym} 20 0 0 1 {name=p7 lab=PW1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M2
W=20
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 1 {name=p8 lab=N1}
C {devices/lab_pin.sym} 280 0 0 0 {name=p9 lab=N1}
C {devices/lab_pin.sym} 320 30 0 1 {name=p10 lab=N2}
C {devices/lab_pin.sym} 320 0 0 1 {name=p11 lab=N1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M3
W=20
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 1 {name=p12 lab=N2}
C {devices/lab_pin.sym} 580 0 0 0 {name=p13 lab=N2}
C {devices/lab_pin.sym} 620 30 0 1 {name=p14 lab=N3}
C {devices/lab_pin.sym} 620 0 0 1 {name=p15 lab=N2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=M4
W=20
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -30 0 1 {name=p16 lab=N3}
C {devices/lab_pin.sym} 880 0 0 0 {name=p17 lab=N3}
C {devices/lab_pin.sym} 920 30 0 1 {name=p18 lab=VRAIL}
C {devices/lab_pin.sym} 920 0 0 1 {name=p19 lab=N3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=C1 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 1 {name=p20 lab=N1}
C {devices/lab_pin.sym} 0 330 0 1 {name=p21 lab=RF_IN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 300 0 0 {name=C2 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 270 0 1 {name=p22 lab=N2}
C {devices/lab_pin.sym} 300 330 0 1 {name=p23 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 300 0 0 {name=C3 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 270 0 1 {name=p24 lab=N3}
C {devices/lab_pin.sym} 600 330 0 1 {name=p25 lab=RF_IN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 300 0 0 {name=C4 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 270 0 1 {name=p26 lab=VRAIL}
C {devices/lab_pin.sym} 900 330 0 1 {name=p27 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 300 0 0 {name=C5 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 270 0 1 {name=p28 lab=VRAIL}
C {devices/lab_pin.sym} 1000 330 0 1 {name=p29 lab=VSS}
