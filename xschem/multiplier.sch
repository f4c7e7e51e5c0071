v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -400 -240 0 0 0.4 0.4 {}
T {DIODES} -40 -240 0 0 0.4 0.4 {}
T {All four diodes are identical, so each stage drops the same V_d.
W = 20 um sets R_c near 1/(omega C_p) at about 15 uA of pump current.
Each p-well sits on its own diode's anode, so the well junctions
conduct only in the diode's forward direction.} -40 -200 0 0 0.25 0.25 {}
T {substrate, body on VSS} -60 60 0 0 0.2 0.2 {}
T {deep n-well on N2} 240 60 0 0 0.2 0.2 {}
T {shared deep n-well on VRAIL} 540 60 0 0 0.2 0.2 {}
T {CAPACITORS} -40 180 0 0 0.4 0.4 {}
T {Bottom plate (c1, metal 3) on RF_IN or VSS, so its substrate
parasitic lands on a driven node.} -40 210 0 0 0.25 0.25 {}
T {coupling} -60 380 0 0 0.2 0.2 {}
T {hold} 260 380 0 0 0.2 0.2 {}
T {coupling} 560 380 0 0 0.2 0.2 {}
T {reservoir} 860 380 0 0 0.2 0.2 {}
T {WELL DIODES} -40 480 0 0 0.4 0.4 {}
T {Areas in um2 and perimeters in um. Each p-well is the diode's
active area (2.7 um x 5 um for four 5 um fingers) grown 3 um on
every side. Each deep n-well is grown 3 um beyond its p-wells.
The kit's junction models with their series resistance removed,
which ngspice scales to about 1e-11 Ohm (build/models/junctions.spice).} -40 510 0 0 0.25 0.25 {}
T {ESTIMATED WIRE LOADS} -40 900 0 0 0.4 0.4 {}
T {Estimated wire loads, removed once the block is drawn.} -40 930 0 0 0.25 0.25 {}
C {devices/iopin.sym} -360 -180 0 0 {name=p1 lab=RF_IN}
C {devices/iopin.sym} -360 -140 0 0 {name=p2 lab=VRAIL}
C {devices/iopin.sym} -360 -100 0 0 {name=p3 lab=VSS}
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
C {devices/lab_pin.sym} 20 0 0 1 {name=p7 lab=VSS}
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
C {sky130_fd_pr/diode.sym} 300 660 0 0 {name=D2W model=model__parasitic__diode_pw2dn_no_rs area=96 perim=39 spiceprefix=X}
C {devices/lab_pin.sym} 300 690 0 1 {name=p30 lab=N1}
C {devices/lab_pin.sym} 300 630 0 1 {name=p31 lab=N2}
C {sky130_fd_pr/diode.sym} 600 660 0 0 {name=D3W model=model__parasitic__diode_pw2dn_no_rs area=96 perim=39 spiceprefix=X}
C {devices/lab_pin.sym} 600 690 0 1 {name=p32 lab=N2}
C {devices/lab_pin.sym} 600 630 0 1 {name=p33 lab=VRAIL}
C {sky130_fd_pr/diode.sym} 900 660 0 0 {name=D4W model=model__parasitic__diode_pw2dn_no_rs area=96 perim=39 spiceprefix=X}
C {devices/lab_pin.sym} 900 690 0 1 {name=p34 lab=N3}
C {devices/lab_pin.sym} 900 630 0 1 {name=p35 lab=VRAIL}
C {sky130_fd_pr/diode.sym} 300 800 0 0 {name=D2N model=model__parasitic__diode_ps2dn_no_rs area=250 perim=63 spiceprefix=X}
C {devices/lab_pin.sym} 300 830 0 1 {name=p36 lab=VSS}
C {devices/lab_pin.sym} 300 770 0 1 {name=p37 lab=N2}
C {sky130_fd_pr/diode.sym} 750 800 0 0 {name=D34N model=model__parasitic__diode_ps2dn_no_rs area=449 perim=87 spiceprefix=X}
C {devices/lab_pin.sym} 750 830 0 1 {name=p38 lab=VSS}
C {devices/lab_pin.sym} 750 770 0 1 {name=p39 lab=VRAIL}
T {p-well to deep n-well} 240 710 0 0 0.2 0.2 {}
T {substrate to deep n-well} 240 850 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1040 0 0 {name=CW1 value=10f m=1}
C {devices/lab_pin.sym} 0 1010 0 1 {name=p40 lab=RF_IN}
C {devices/lab_pin.sym} 0 1070 0 1 {name=p41 lab=VSS}
C {devices/capa.sym} 200 1040 0 0 {name=CW2 value=5f m=1}
C {devices/lab_pin.sym} 200 1010 0 1 {name=p42 lab=N1}
C {devices/lab_pin.sym} 200 1070 0 1 {name=p43 lab=VSS}
C {devices/capa.sym} 400 1040 0 0 {name=CW3 value=5f m=1}
C {devices/lab_pin.sym} 400 1010 0 1 {name=p44 lab=N2}
C {devices/lab_pin.sym} 400 1070 0 1 {name=p45 lab=VSS}
C {devices/capa.sym} 600 1040 0 0 {name=CW4 value=5f m=1}
C {devices/lab_pin.sym} 600 1010 0 1 {name=p46 lab=N3}
C {devices/lab_pin.sym} 600 1070 0 1 {name=p47 lab=VSS}
