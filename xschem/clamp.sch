v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VRAIL}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=VBN}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=VSS}
T {PORTS} -440 -460 0 0 0.4 0.4 {}
T {SENSE STACK} -200 -720 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=M1
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l1 sig_type=std_logic lab=VRAIL}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l2 sig_type=std_logic lab=STACK}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l3 sig_type=std_logic lab=STACK}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l4 sig_type=std_logic lab=VRAIL}
C {sky130_fd_pr/nfet_01v8.sym} 0 -440 0 0 {name=M2
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l5 sig_type=std_logic lab=STACK}
C {devices/lab_pin.sym} -20 -440 0 0 {name=l6 sig_type=std_logic lab=STACK}
C {devices/lab_pin.sym} 20 -410 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -440 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {Two diodes from VRAIL to VSS. W/L = 1/4 keeps them
in weak inversion, where the stack current rises
about a decade per 0.25 V of rail.} -200 -380 0 0 0.25 0.25 {}
T {MIRROR INTO SENSE} 200 -720 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 -600 0 0 {name=M3
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 270 -630 0 1 {name=l9 sig_type=std_logic lab=VRAIL}
C {devices/lab_pin.sym} 230 -600 0 0 {name=l10 sig_type=std_logic lab=STACK}
C {devices/lab_pin.sym} 270 -570 0 1 {name=l11 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 270 -600 0 1 {name=l12 sig_type=std_logic lab=VRAIL}
C {sky130_fd_pr/pfet_01v8.sym} 400 -600 0 0 {name=M4
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -630 0 1 {name=l13 sig_type=std_logic lab=VRAIL}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l14 sig_type=std_logic lab=STACK}
C {devices/lab_pin.sym} 420 -570 0 1 {name=l15 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 420 -600 0 1 {name=l16 sig_type=std_logic lab=VRAIL}
C {sky130_fd_pr/pfet_01v8.sym} 550 -600 0 0 {name=M5
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 570 -630 0 1 {name=l17 sig_type=std_logic lab=VRAIL}
C {devices/lab_pin.sym} 530 -600 0 0 {name=l18 sig_type=std_logic lab=STACK}
C {devices/lab_pin.sym} 570 -570 0 1 {name=l19 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 570 -600 0 1 {name=l20 sig_type=std_logic lab=VRAIL}
C {sky130_fd_pr/pfet_01v8.sym} 700 -600 0 0 {name=M6
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -630 0 1 {name=l21 sig_type=std_logic lab=VRAIL}
C {devices/lab_pin.sym} 680 -600 0 0 {name=l22 sig_type=std_logic lab=STACK}
C {devices/lab_pin.sym} 720 -570 0 1 {name=l23 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 720 -600 0 1 {name=l24 sig_type=std_logic lab=VRAIL}
T {Four units copy four times the stack current into SENSE.} 200 -540 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -440 0 0 {name=C1 model=cap_mim_m3_1 W=22.6 L=22.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -470 0 1 {name=l100 sig_type=std_logic lab=STACK}
C {devices/lab_pin.sym} 900 -410 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -440 0 0 {name=C2 model=cap_mim_m3_1 W=22.6 L=22.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -470 0 1 {name=l102 sig_type=std_logic lab=STACK}
C {devices/lab_pin.sym} 1000 -410 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -440 0 0 {name=C3 model=cap_mim_m3_1 W=22.6 L=22.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -470 0 1 {name=l104 sig_type=std_logic lab=STACK}
C {devices/lab_pin.sym} 1100 -410 0 1 {name=l105 sig_type=std_logic lab=VSS}
T {3 pF (three 1 pF units) holds STACK while the rail steps, so the
mirror sees the whole step at first. 2 pF gives up step speed, 4 pF
margin at 3 mA.} 900 -380 0 0 0.25 0.25 {}
T {SINK AND PULL-DOWN} -200 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -80 0 0 {name=M7
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l35 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l36 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 150 -80 0 0 {name=M8
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 170 -110 0 1 {name=l39 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 130 -80 0 0 {name=l40 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 170 -50 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 170 -80 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -80 0 0 {name=M9
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -110 0 1 {name=l43 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 280 -80 0 0 {name=l44 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 320 -50 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -80 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 450 -80 0 0 {name=M10
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 470 -110 0 1 {name=l47 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 430 -80 0 0 {name=l48 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 470 -50 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 470 -80 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {Four VBN units (about 200 nA) and the resistor set the knee
where four times the stack current overtakes their sum. Currents
this large keep SENSE fast enough for a 3 mA step.} -200 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 -80 0 0 {name=R1
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 -110 0 1 {name=l106 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 700 -50 0 1 {name=l107 sig_type=std_logic lab=PULL1}
C {devices/lab_pin.sym} 680 -80 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 810 -80 0 0 {name=R2
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 810 -110 0 1 {name=l109 sig_type=std_logic lab=PULL1}
C {devices/lab_pin.sym} 810 -50 0 1 {name=l110 sig_type=std_logic lab=PULL2}
C {devices/lab_pin.sym} 790 -80 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 920 -80 0 0 {name=R3
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 920 -110 0 1 {name=l112 sig_type=std_logic lab=PULL2}
C {devices/lab_pin.sym} 920 -50 0 1 {name=l113 sig_type=std_logic lab=PULL3}
C {devices/lab_pin.sym} 900 -80 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1030 -80 0 0 {name=R4
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1030 -110 0 1 {name=l115 sig_type=std_logic lab=PULL3}
C {devices/lab_pin.sym} 1030 -50 0 1 {name=l116 sig_type=std_logic lab=PULL4}
C {devices/lab_pin.sym} 1010 -80 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1140 -80 0 0 {name=R5
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1140 -110 0 1 {name=l118 sig_type=std_logic lab=PULL4}
C {devices/lab_pin.sym} 1140 -50 0 1 {name=l119 sig_type=std_logic lab=PULL5}
C {devices/lab_pin.sym} 1120 -80 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1250 -80 0 0 {name=R6
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1250 -110 0 1 {name=l121 sig_type=std_logic lab=PULL5}
C {devices/lab_pin.sym} 1250 -50 0 1 {name=l122 sig_type=std_logic lab=PULL6}
C {devices/lab_pin.sym} 1230 -80 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1360 -80 0 0 {name=R7
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1360 -110 0 1 {name=l124 sig_type=std_logic lab=PULL6}
C {devices/lab_pin.sym} 1360 -50 0 1 {name=l125 sig_type=std_logic lab=PULL7}
C {devices/lab_pin.sym} 1340 -80 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1470 -80 0 0 {name=R8
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1470 -110 0 1 {name=l127 sig_type=std_logic lab=PULL7}
C {devices/lab_pin.sym} 1470 -50 0 1 {name=l128 sig_type=std_logic lab=PULL8}
C {devices/lab_pin.sym} 1450 -80 0 0 {name=l129 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1580 -80 0 0 {name=R9
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1580 -110 0 1 {name=l130 sig_type=std_logic lab=PULL8}
C {devices/lab_pin.sym} 1580 -50 0 1 {name=l131 sig_type=std_logic lab=PULL9}
C {devices/lab_pin.sym} 1560 -80 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1690 -80 0 0 {name=R10
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1690 -110 0 1 {name=l133 sig_type=std_logic lab=PULL9}
C {devices/lab_pin.sym} 1690 -50 0 1 {name=l134 sig_type=std_logic lab=PULL10}
C {devices/lab_pin.sym} 1670 -80 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 -80 0 0 {name=R11
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 -110 0 1 {name=l136 sig_type=std_logic lab=PULL10}
C {devices/lab_pin.sym} 1800 -50 0 1 {name=l137 sig_type=std_logic lab=PULL11}
C {devices/lab_pin.sym} 1780 -80 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1910 -80 0 0 {name=R12
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1910 -110 0 1 {name=l139 sig_type=std_logic lab=PULL11}
C {devices/lab_pin.sym} 1910 -50 0 1 {name=l140 sig_type=std_logic lab=PULL12}
C {devices/lab_pin.sym} 1890 -80 0 0 {name=l141 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2020 -80 0 0 {name=R13
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2020 -110 0 1 {name=l142 sig_type=std_logic lab=PULL12}
C {devices/lab_pin.sym} 2020 -50 0 1 {name=l143 sig_type=std_logic lab=PULL13}
C {devices/lab_pin.sym} 2000 -80 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2130 -80 0 0 {name=R14
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2130 -110 0 1 {name=l145 sig_type=std_logic lab=PULL13}
C {devices/lab_pin.sym} 2130 -50 0 1 {name=l146 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2110 -80 0 0 {name=l147 sig_type=std_logic lab=VSS}
T {Fourteen 100 um strips, 1.3 MOhm. The string holds the shunt off while VBN
is still low. A larger resistor lowers the rail at 3 mA but moves the knee
toward the fast and hot end.} 700 -20 0 0 0.25 0.25 {}
T {SHUNT} -200 100 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=M11
W=300
L=0.15
nf=30
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 190 0 1 {name=l66 sig_type=std_logic lab=VRAIL}
C {devices/lab_pin.sym} -20 220 0 0 {name=l67 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 20 250 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 220 0 1 {name=l69 sig_type=std_logic lab=VSS}
T {30 fingers of 10 um. Minimum length, so 3 mA needs
only about 0.75 V on SENSE at ss_cold.} 100 160 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 220 0 0 {name=C5 model=cap_mim_m3_1 W=22.6 L=22.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 190 0 1 {name=l148 sig_type=std_logic lab=LEAD}
C {devices/lab_pin.sym} 600 250 0 1 {name=l149 sig_type=std_logic lab=VRAIL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 220 0 0 {name=C6 model=cap_mim_m3_1 W=22.6 L=22.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 190 0 1 {name=l150 sig_type=std_logic lab=LEAD}
C {devices/lab_pin.sym} 700 250 0 1 {name=l151 sig_type=std_logic lab=VRAIL}
C {sky130_fd_pr/res_high_po_0p35.sym} 850 220 0 0 {name=R15
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 850 190 0 1 {name=l152 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 850 250 0 1 {name=l153 sig_type=std_logic lab=LEAD1}
C {devices/lab_pin.sym} 830 220 0 0 {name=l154 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 220 0 0 {name=R16
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 960 190 0 1 {name=l155 sig_type=std_logic lab=LEAD1}
C {devices/lab_pin.sym} 960 250 0 1 {name=l156 sig_type=std_logic lab=LEAD}
C {devices/lab_pin.sym} 940 220 0 0 {name=l157 sig_type=std_logic lab=VSS}
T {LEAD NETWORK} 600 100 0 0 0.4 0.4 {}
T {2 pF (two 1 pF units) in series with 190 kOhm from VRAIL to SENSE.
The rail capacitor is an integrator in the clamp loop, so SENSE must follow
the rail with little phase lag over the whole crossover range, 20 kHz to
1 MHz. The resistor lets SENSE swing about twice the rail near the
crossover instead of a capacitive fraction of it, which holds the margin
at light pump currents and speeds the step. Bottom plates on VRAIL.} 600 290 0 0 0.25 0.25 {}
T {RAIL BYPASS} 1200 100 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 220 0 0 {name=C9 model=cap_mim_m3_1 W=22.6 L=22.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 190 0 1 {name=l162 sig_type=std_logic lab=VRAIL}
C {devices/lab_pin.sym} 1200 250 0 1 {name=l163 sig_type=std_logic lab=VSS}
T {1 pF from VRAIL to VSS, top plate on VRAIL. The lead network no longer
couples the carrier ripple onto the shunt's gate, so the rail ripple at
+10 dBm grew from 66 to 97 mV peak to peak and the reverse voltage of the
multiplier's last diode rose by 20 mV at ss_cold. This unit takes it back.} 1200 290 0 0 0.25 0.25 {}
