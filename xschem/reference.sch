v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=VRAIL}
C {devices/opin.sym} -600 -360 0 0 {name=p2 lab=VREF}
C {devices/opin.sym} -600 -320 0 0 {name=p5 lab=RAW}
C {devices/opin.sym} -600 -280 0 0 {name=p3 lab=VBN}
C {devices/ipin.sym} -600 -240 0 0 {name=p6 lab=ENABLE}
C {devices/iopin.sym} -600 -200 0 0 {name=p4 lab=VSS}
T {BETA MULTIPLIER} -400 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -200 0 0 {name=M1
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -380 -230 0 1 {name=l1 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} -380 -170 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -420 -200 0 0 {name=l3 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} -380 -200 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {VBN unit, also the 1x device} -460 -140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -250 -200 0 0 {name=M2
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -230 -230 0 1 {name=l5 sig_type=std_logic lab=DRAIN}
C {devices/lab_pin.sym} -230 -170 0 1 {name=l6 sig_type=std_logic lab=SOURCE}
C {devices/lab_pin.sym} -270 -200 0 0 {name=l7 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} -230 -200 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -140 -200 0 0 {name=M3
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -120 -230 0 1 {name=l9 sig_type=std_logic lab=DRAIN}
C {devices/lab_pin.sym} -120 -170 0 1 {name=l10 sig_type=std_logic lab=SOURCE}
C {devices/lab_pin.sym} -160 -200 0 0 {name=l11 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} -120 -200 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -30 -200 0 0 {name=M4
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -10 -230 0 1 {name=l13 sig_type=std_logic lab=DRAIN}
C {devices/lab_pin.sym} -10 -170 0 1 {name=l14 sig_type=std_logic lab=SOURCE}
C {devices/lab_pin.sym} -50 -200 0 0 {name=l15 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} -10 -200 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 80 -200 0 0 {name=M5
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 100 -230 0 1 {name=l17 sig_type=std_logic lab=DRAIN}
C {devices/lab_pin.sym} 100 -170 0 1 {name=l18 sig_type=std_logic lab=SOURCE}
C {devices/lab_pin.sym} 60 -200 0 0 {name=l19 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 100 -200 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 190 -200 0 0 {name=M6
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 210 -230 0 1 {name=l21 sig_type=std_logic lab=DRAIN}
C {devices/lab_pin.sym} 210 -170 0 1 {name=l22 sig_type=std_logic lab=SOURCE}
C {devices/lab_pin.sym} 170 -200 0 0 {name=l23 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 210 -200 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=M7
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l25 sig_type=std_logic lab=DRAIN}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l26 sig_type=std_logic lab=SOURCE}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l27 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 410 -200 0 0 {name=M8
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 430 -230 0 1 {name=l29 sig_type=std_logic lab=DRAIN}
C {devices/lab_pin.sym} 430 -170 0 1 {name=l30 sig_type=std_logic lab=SOURCE}
C {devices/lab_pin.sym} 390 -200 0 0 {name=l31 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 430 -200 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 -200 0 0 {name=M9
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -230 0 1 {name=l33 sig_type=std_logic lab=DRAIN}
C {devices/lab_pin.sym} 540 -170 0 1 {name=l34 sig_type=std_logic lab=SOURCE}
C {devices/lab_pin.sym} 500 -200 0 0 {name=l35 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 540 -200 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {eight separate units for matching} -250 -140 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -250 -40 0 0 {name=R1
L=325
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -250 -70 0 1 {name=l37 sig_type=std_logic lab=SOURCE}
C {devices/lab_pin.sym} -250 -10 0 1 {name=l38 sig_type=std_logic lab=RSEG1}
C {devices/lab_pin.sym} -270 -40 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -140 -40 0 0 {name=R2
L=325
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -140 -70 0 1 {name=l40 sig_type=std_logic lab=RSEG1}
C {devices/lab_pin.sym} -140 -10 0 1 {name=l41 sig_type=std_logic lab=RSEG2}
C {devices/lab_pin.sym} -160 -40 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -30 -40 0 0 {name=R3
L=325
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -30 -70 0 1 {name=l43 sig_type=std_logic lab=RSEG2}
C {devices/lab_pin.sym} -30 -10 0 1 {name=l44 sig_type=std_logic lab=RSEG3}
C {devices/lab_pin.sym} -50 -40 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 80 -40 0 0 {name=R4
L=325
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 80 -70 0 1 {name=l46 sig_type=std_logic lab=RSEG3}
C {devices/lab_pin.sym} 80 -10 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 60 -40 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {1.21 MOhm sets 50 nA at tt} -250 10 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -250 -420 0 0 {name=M10
W=5
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -230 -450 0 1 {name=l49 sig_type=std_logic lab=VRAIL}
C {devices/lab_pin.sym} -230 -390 0 1 {name=l50 sig_type=std_logic lab=NET}
C {devices/lab_pin.sym} -270 -420 0 0 {name=l51 sig_type=std_logic lab=NET}
C {devices/lab_pin.sym} -230 -420 0 1 {name=l52 sig_type=std_logic lab=VRAIL}
C {sky130_fd_pr/pfet_01v8.sym} -140 -420 0 0 {name=M11
W=5
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -120 -450 0 1 {name=l53 sig_type=std_logic lab=VRAIL}
C {devices/lab_pin.sym} -120 -390 0 1 {name=l54 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} -160 -420 0 0 {name=l55 sig_type=std_logic lab=NET}
C {devices/lab_pin.sym} -120 -420 0 1 {name=l56 sig_type=std_logic lab=VRAIL}
C {sky130_fd_pr/pfet_01v8.sym} -30 -420 0 0 {name=M12
W=5
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -10 -450 0 1 {name=l57 sig_type=std_logic lab=VRAIL}
C {devices/lab_pin.sym} -10 -390 0 1 {name=l58 sig_type=std_logic lab=RAW}
C {devices/lab_pin.sym} -50 -420 0 0 {name=l59 sig_type=std_logic lab=NET}
C {devices/lab_pin.sym} -10 -420 0 1 {name=l60 sig_type=std_logic lab=VRAIL}
T {Long channels for line rejection, and area against the mirror's mismatch,
the largest share of the VREF spread at W 4 um, L 8 um. From W 6 um up the
models give ten times the output conductance and VREF follows the rail.} -250 -500 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -300 0 0 {name=M13
W=16
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l61 sig_type=std_logic lab=NET}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l62 sig_type=std_logic lab=DRAIN}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l63 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {Cascode holds the drains of the eight units near 0.16 V,
so their DIBL no longer follows the rail.} 260 -300 0 0 0.25 0.25 {}
T {REFERENCE DIODE} 700 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -420 0 0 {name=M14
W=0.5
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -450 0 1 {name=l65 sig_type=std_logic lab=RAW}
C {devices/lab_pin.sym} 720 -390 0 1 {name=l66 sig_type=std_logic lab=DIODE1}
C {devices/lab_pin.sym} 680 -420 0 0 {name=l67 sig_type=std_logic lab=RAW}
C {devices/lab_pin.sym} 720 -420 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 810 -420 0 0 {name=M15
W=0.5
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 830 -450 0 1 {name=l69 sig_type=std_logic lab=DIODE1}
C {devices/lab_pin.sym} 830 -390 0 1 {name=l70 sig_type=std_logic lab=DIODE2}
C {devices/lab_pin.sym} 790 -420 0 0 {name=l71 sig_type=std_logic lab=RAW}
C {devices/lab_pin.sym} 830 -420 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 -420 0 0 {name=M16
W=0.5
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 940 -450 0 1 {name=l73 sig_type=std_logic lab=DIODE2}
C {devices/lab_pin.sym} 940 -390 0 1 {name=l74 sig_type=std_logic lab=DIODE3}
C {devices/lab_pin.sym} 900 -420 0 0 {name=l75 sig_type=std_logic lab=RAW}
C {devices/lab_pin.sym} 940 -420 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1030 -420 0 0 {name=M17
W=0.5
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1050 -450 0 1 {name=l77 sig_type=std_logic lab=DIODE3}
C {devices/lab_pin.sym} 1050 -390 0 1 {name=l78 sig_type=std_logic lab=DIODE4}
C {devices/lab_pin.sym} 1010 -420 0 0 {name=l79 sig_type=std_logic lab=RAW}
C {devices/lab_pin.sym} 1050 -420 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 -420 0 0 {name=M18
W=0.5
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 -450 0 1 {name=l81 sig_type=std_logic lab=DIODE4}
C {devices/lab_pin.sym} 1160 -390 0 1 {name=l82 sig_type=std_logic lab=DIODE5}
C {devices/lab_pin.sym} 1120 -420 0 0 {name=l83 sig_type=std_logic lab=RAW}
C {devices/lab_pin.sym} 1160 -420 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1250 -420 0 0 {name=M19
W=0.5
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1270 -450 0 1 {name=l85 sig_type=std_logic lab=DIODE5}
C {devices/lab_pin.sym} 1270 -390 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1230 -420 0 0 {name=l87 sig_type=std_logic lab=RAW}
C {devices/lab_pin.sym} 1270 -420 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {W/L = 0.5/48 in series segments, the models stop at L = 20 um.
This density puts VREF at 0.66 V, still rising about 1% from 27 to 70 C.
A lower density flattens it but takes VREF below 0.65 V.} 700 -350 0 0 0.25 0.25 {}
T {START-UP} 700 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 -100 0 0 {name=M20
W=0.6
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l89 sig_type=std_logic lab=NET}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l90 sig_type=std_logic lab=START}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l92 sig_type=std_logic lab=VRAIL}
T {Pull-up fed from NET, gate on VSS. Once the mirror runs, NET sits a PMOS gate drop
below the rail and the body effect holds the pull-up off. While the mirror is cut off, NET
rides near the rail and the leg fires, whatever charge VBN and RAW keep from before.
High threshold, because its leakage at 1.95 V and 70 C adds to M10's current.} 700 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 60 0 0 {name=M24
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 30 0 1 {name=l105 sig_type=std_logic lab=START}
C {devices/lab_pin.sym} 720 90 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 60 0 0 {name=l107 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 720 60 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {One VBN unit pulls START low once running. One unit, not two, so that the
kick of C8 wins while VBN keeps part of its charge.} 700 120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 60 0 0 {name=M26
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l113 sig_type=std_logic lab=NET}
C {devices/lab_pin.sym} 1020 90 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 60 0 0 {name=l115 sig_type=std_logic lab=START}
C {devices/lab_pin.sym} 1020 60 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {pulls the PMOS gates low while START is high,
low threshold so that a kick of 0.4 V starts it} 960 120 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 60 0 0 {name=C8 model=cap_mim_m3_1 W=20 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l200 sig_type=std_logic lab=START}
C {devices/lab_pin.sym} 1200 90 0 1 {name=l201 sig_type=std_logic lab=VRAIL}
T {Kick capacitor, about 0.2 pF from the rail to START. A rail rising at 0.15 V/us
kicks START above M26's threshold, while VBN left from before still holds M24
partly on. A rail step of 0.3 V/us in operation lifts START by 0.17 V at most,
because M24 then sinks the core's current.} 1160 120 0 0 0.25 0.25 {}
T {SOFT START} -250 200 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -250 300 0 0 {name=R5
L=1010
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -250 270 0 1 {name=l117 sig_type=std_logic lab=FILTER0}
C {devices/lab_pin.sym} -250 330 0 1 {name=l118 sig_type=std_logic lab=FILTER1}
C {devices/lab_pin.sym} -270 300 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -140 300 0 0 {name=R6
L=1010
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -140 270 0 1 {name=l120 sig_type=std_logic lab=FILTER1}
C {devices/lab_pin.sym} -140 330 0 1 {name=l121 sig_type=std_logic lab=FILTER2}
C {devices/lab_pin.sym} -160 300 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -30 300 0 0 {name=R7
L=1010
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -30 270 0 1 {name=l123 sig_type=std_logic lab=FILTER2}
C {devices/lab_pin.sym} -30 330 0 1 {name=l124 sig_type=std_logic lab=FILTER3}
C {devices/lab_pin.sym} -50 300 0 0 {name=l125 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 80 300 0 0 {name=R8
L=1010
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 80 270 0 1 {name=l126 sig_type=std_logic lab=FILTER3}
C {devices/lab_pin.sym} 80 330 0 1 {name=l127 sig_type=std_logic lab=FILTER4}
C {devices/lab_pin.sym} 60 300 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 190 300 0 0 {name=R9
L=1010
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 190 270 0 1 {name=l129 sig_type=std_logic lab=FILTER4}
C {devices/lab_pin.sym} 190 330 0 1 {name=l130 sig_type=std_logic lab=FILTER5}
C {devices/lab_pin.sym} 170 300 0 0 {name=l131 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 300 0 0 {name=R10
L=1010
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 270 0 1 {name=l132 sig_type=std_logic lab=FILTER5}
C {devices/lab_pin.sym} 300 330 0 1 {name=l133 sig_type=std_logic lab=FILTER6}
C {devices/lab_pin.sym} 280 300 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 410 300 0 0 {name=R11
L=1010
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 410 270 0 1 {name=l135 sig_type=std_logic lab=FILTER6}
C {devices/lab_pin.sym} 410 330 0 1 {name=l136 sig_type=std_logic lab=FILTER7}
C {devices/lab_pin.sym} 390 300 0 0 {name=l137 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 300 0 0 {name=R12
L=1010
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 270 0 1 {name=l138 sig_type=std_logic lab=FILTER7}
C {devices/lab_pin.sym} 520 330 0 1 {name=l139 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 500 300 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 300 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=17.065 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 250 270 0 1 {name=l141 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 250 330 0 1 {name=l142 sig_type=std_logic lab=VSS}
T {about 20 us with C1} -250 350 0 0 0.25 0.25 {}
T {C1: two 30 x 17.065 um units, 1024 um2 as one 32 x 32 um plate,
because the kit's generator stops at 30 um a side} 200 380 0 0 0.25 0.25 {}
T {drawn as strips: R1 to R4 two of 162.5 um each, R5 to R12 six of 168.335 um each} -250 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=M27
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 270 0 1 {name=l143 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 420 330 0 1 {name=l144 sig_type=std_logic lab=VRAIL}
C {devices/lab_pin.sym} 380 300 0 0 {name=l145 sig_type=std_logic lab=VRAIL}
C {devices/lab_pin.sym} 420 300 0 1 {name=l146 sig_type=std_logic lab=VRAIL}
T {empties C1 into VRAIL when the rail collapses, off in operation} 380 350 0 0 0.25 0.25 {}
T {four fingers of 4 um, as short as the unit row beside it} 260 -250 0 0 0.25 0.25 {}
T {ENABLE SWITCHES} 700 200 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 300 0 0 {name=M28
W=0.42
L=0.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 270 0 1 {name=l147 sig_type=std_logic lab=RAW}
C {devices/lab_pin.sym} 720 330 0 1 {name=l148 sig_type=std_logic lab=FILTER0}
C {devices/lab_pin.sym} 680 300 0 0 {name=l149 sig_type=std_logic lab=ENABLE}
C {devices/lab_pin.sym} 720 300 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 810 300 0 0 {name=M29
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 830 270 0 1 {name=l151 sig_type=std_logic lab=RAW}
C {devices/lab_pin.sym} 830 330 0 1 {name=l152 sig_type=std_logic lab=FILTER0}
C {devices/lab_pin.sym} 790 300 0 0 {name=l153 sig_type=std_logic lab=DISABLE}
C {devices/lab_pin.sym} 830 300 0 1 {name=l154 sig_type=std_logic lab=VRAIL}
T {Series switch from RAW to the filter. It carries no DC current once VREF has settled,
and at ss_cold, 0 C and a 1.27 V rail it still conducts, well under 1 MOhm beside the 8 MOhm.
Short channels keep the charge it leaves on RAW small when it opens. M28 is
the shortest that leaves room in the layout for a via on each strip.} 700 350 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 500 0 0 {name=M30
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 470 0 1 {name=l155 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 720 530 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 500 0 0 {name=l157 sig_type=std_logic lab=DISABLE}
C {devices/lab_pin.sym} 720 500 0 1 {name=l158 sig_type=std_logic lab=VSS}
T {Empties C1 while ENABLE is low, far under 1 us. Standard threshold and L 1 um keep
its leakage at ff_hot near 1 pA, which drops about 10 uV across the filter.} 700 550 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 680 0 0 {name=M31
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 650 0 1 {name=l159 sig_type=std_logic lab=VRAIL}
C {devices/lab_pin.sym} 720 710 0 1 {name=l160 sig_type=std_logic lab=DISABLE}
C {devices/lab_pin.sym} 680 680 0 0 {name=l161 sig_type=std_logic lab=ENABLE}
C {devices/lab_pin.sym} 720 680 0 1 {name=l162 sig_type=std_logic lab=VRAIL}
C {sky130_fd_pr/nfet_01v8.sym} 810 680 0 0 {name=M32
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 830 650 0 1 {name=l163 sig_type=std_logic lab=DISABLE}
C {devices/lab_pin.sym} 830 710 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 790 680 0 0 {name=l165 sig_type=std_logic lab=ENABLE}
C {devices/lab_pin.sym} 830 680 0 1 {name=l166 sig_type=std_logic lab=VSS}
T {Inverter for DISABLE. ENABLE moves fast and never rests near the switching point,
so a small long-channel pair draws no standing current.} 700 730 0 0 0.25 0.25 {}
