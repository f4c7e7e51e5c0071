v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -400 -240 0 0 0.4 0.4 {}
T {WELL JUNCTIONS} -40 -240 0 0 0.4 0.4 {}
T {The multiplier's p-well to deep n-well and substrate to deep n-well
junctions. Magic extracts them only as capacitance, so they stay here
as diodes and the drawn multiplier's schematic holds none.
The extracted multiplier already holds their capacitance, so these
diodes carry conduction only (the _conduction copies of the kit's
models, with no junction capacitance and no series resistance).
Areas in um2 and perimeters in um as the layout script reports them.} -40 -200 0 0 0.25 0.25 {}
T {p-well to deep n-well} -60 110 0 0 0.2 0.2 {}
T {substrate to deep n-well} -60 260 0 0 0.2 0.2 {}
C {devices/iopin.sym} -360 -180 0 0 {name=p1 lab=N1}
C {devices/iopin.sym} -360 -140 0 0 {name=p2 lab=N2}
C {devices/iopin.sym} -360 -100 0 0 {name=p3 lab=N3}
C {devices/iopin.sym} -360 -60 0 0 {name=p17 lab=PW1}
C {devices/iopin.sym} -360 -20 0 0 {name=p18 lab=DNW1}
C {devices/iopin.sym} -360 20 0 0 {name=p4 lab=DNW2}
C {devices/iopin.sym} -360 60 0 0 {name=p5 lab=VRAIL}
C {devices/iopin.sym} -360 100 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/diode.sym} 0 60 0 0 {name=D2W model=model__parasitic__diode_pw2dn_conduction area=42.6 perim=27.0 spiceprefix=X}
C {devices/lab_pin.sym} 0 90 0 1 {name=p7 lab=N1}
C {devices/lab_pin.sym} 0 30 0 1 {name=p8 lab=DNW2}
C {sky130_fd_pr/diode.sym} 300 60 0 0 {name=D3W model=model__parasitic__diode_pw2dn_conduction area=42.6 perim=27.0 spiceprefix=X}
C {devices/lab_pin.sym} 300 90 0 1 {name=p9 lab=N2}
C {devices/lab_pin.sym} 300 30 0 1 {name=p10 lab=VRAIL}
C {sky130_fd_pr/diode.sym} 600 60 0 0 {name=D4W model=model__parasitic__diode_pw2dn_conduction area=42.6 perim=27.0 spiceprefix=X}
C {devices/lab_pin.sym} 600 90 0 1 {name=p11 lab=N3}
C {devices/lab_pin.sym} 600 30 0 1 {name=p12 lab=VRAIL}
C {sky130_fd_pr/diode.sym} 0 210 0 0 {name=D2N model=model__parasitic__diode_ps2dn_conduction area=74.6 perim=35.3 spiceprefix=X}
C {devices/lab_pin.sym} 0 240 0 1 {name=p13 lab=VSS}
C {devices/lab_pin.sym} 0 180 0 1 {name=p14 lab=DNW2}
C {sky130_fd_pr/diode.sym} 450 210 0 0 {name=D34N model=model__parasitic__diode_ps2dn_conduction area=142.6 perim=48.1 spiceprefix=X}
C {devices/lab_pin.sym} 450 240 0 1 {name=p15 lab=VSS}
C {devices/lab_pin.sym} 450 180 0 1 {name=p16 lab=VRAIL}
C {sky130_fd_pr/diode.sym} 900 60 0 0 {name=D1W model=model__parasitic__diode_pw2dn_conduction area=42.5 perim=27.0 spiceprefix=X}
C {devices/lab_pin.sym} 900 90 0 1 {name=p19 lab=PW1}
C {devices/lab_pin.sym} 900 30 0 1 {name=p20 lab=DNW1}
C {sky130_fd_pr/diode.sym} 750 210 0 0 {name=D1N model=model__parasitic__diode_ps2dn_conduction area=74.6 perim=35.3 spiceprefix=X}
C {devices/lab_pin.sym} 750 240 0 1 {name=p21 lab=VSS}
C {devices/lab_pin.sym} 750 180 0 1 {name=p22 lab=DNW1}
