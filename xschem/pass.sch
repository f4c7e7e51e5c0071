v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=VRAIL}
C {devices/ipin.sym} -400 -160 0 0 {name=p2 lab=GATE}
C {devices/opin.sym} -400 -120 0 0 {name=p3 lab=VOUT}
C {devices/ipin.sym} -400 -80 0 0 {name=p4 lab=EN}
T {PORTS} -440 -260 0 0 0.4 0.4 {}
T {PASS DEVICE} -200 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1
W=10
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l5 sig_type=std_logic lab=VRAIL}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 20 30 0 1 {name=l7 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 20 0 0 1 {name=l8 sig_type=std_logic lab=VRAIL}
T {L = 1 um cuts the off leakage at ff_hot, so the gate
sits 0.2 V below VRAIL at no load and the OTA output
stays saturated. The gate capacitance budget is 50 fF, which
the extraction exceeds (note on the pass device's layout).
Four fingers of 2.5 um, so VOUT has two strips and VRAIL three.} 100 -90 0 0 0.25 0.25 {}
T {DISABLE PULL-UP} -200 100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M2
W=0.5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 0 1 {name=l9 sig_type=std_logic lab=VRAIL}
C {devices/lab_pin.sym} -20 200 0 0 {name=l10 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 20 230 0 1 {name=l11 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 20 200 0 1 {name=l12 sig_type=std_logic lab=VRAIL}
T {W/L = 0.5/0.5, a weak pull-up. It holds GATE at VRAIL
while EN is low and adds little to the gate capacitance.} 100 170 0 0 0.25 0.25 {}
